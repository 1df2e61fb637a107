JOIDS lo_buffer edge time into the quad gates

.param flo = 2G
.param tclk = 30p

* Size the load as two quad switch gates per line. The kit model's gate charge of one
* 35u/0.13u ng=7 switch, gate from 0 to 1.2 V with source and drain at vcm (0.25 V), is 49.6 fC
* at tt, or 41.3 fF over the swing (37.6 fF at ss and 1.08 V, 45.1 fF at ff and 1.32 V).
.param cquad = 83f

* supply
VDD vdd 0 {vdd}

* clock with real edges behind 50 ohm, as in the channel bench
VCP clk_src_p 0 PULSE(0 {vdd} 0 {tclk} {tclk} {0.5/flo-tclk} {1/flo})
VCN clk_src_n 0 PULSE({vdd} 0 0 {tclk} {tclk} {0.5/flo-tclk} {1/flo})
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

XDUT clk_p clk_n lo_p lo_n vdd 0 lo_buffer
CLP lo_p 0 {cquad}
CLN lo_n 0 {cquad}

.options method=gear
.control
save v(lo_p) v(lo_n) v(vdd)
tran 0.5p 2.6n

* take the 10% and 90% levels from the supply
let supply = v(vdd)
let low = 0.1*supply[0]
let high = 0.9*supply[0]

* time the fourth edges of each line
meas tran p_rise trig v(lo_p) val=$&low rise=4 targ v(lo_p) val=$&high rise=4
meas tran p_fall trig v(lo_p) val=$&high fall=4 targ v(lo_p) val=$&low fall=4
meas tran n_rise trig v(lo_n) val=$&low rise=4 targ v(lo_n) val=$&high rise=4
meas tran n_fall trig v(lo_n) val=$&high fall=4 targ v(lo_n) val=$&low fall=4
let lo_p_rise_ps = 1e12*p_rise
let lo_p_fall_ps = 1e12*p_fall
let lo_n_rise_ps = 1e12*n_rise
let lo_n_fall_ps = 1e12*n_fall
echo "lo_p_rise_ps = $&lo_p_rise_ps"
echo "lo_p_fall_ps = $&lo_p_fall_ps"
echo "lo_n_rise_ps = $&lo_n_rise_ps"
echo "lo_n_fall_ps = $&lo_n_fall_ps"

* report the slowest of the four
let edge = lo_p_rise_ps
if lo_p_fall_ps > edge
  let edge = lo_p_fall_ps
end
if lo_n_rise_ps > edge
  let edge = lo_n_rise_ps
end
if lo_n_fall_ps > edge
  let edge = lo_n_fall_ps
end
echo "edge_ps = $&edge"
.endc
.end
