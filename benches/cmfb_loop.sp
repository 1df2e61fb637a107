JOIDS common-mode loop gain
.include benches/joids_i_probed.inc
.param brk = 1
.param inj = 0

* supply, code 4, clock parked
VDD vdd 0 {vdd}
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 {vdd}
VCP clk_src_p 0 {vdd}
VCN clk_src_n 0 0
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50
RSP tap rf_p 50
RSN tap rf_n 50
RTAP tap vcm 1m

XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i_probed
CLP out_p 0 0.5p
CLN out_n 0 0.5p

* Tian's injections, voltage then current, both sides in common mode
.control
set filetype=binary
op
let out_cm = (v(out_p)+v(out_n))/2
echo "out_cm_v = $&out_cm"
echo "vref_v = $&v(xdut.vref)"
ac dec 40 1k 10g
let vx = (v(xdut.sink_p)+v(xdut.sink_n))/2
let vy = (v(out_p)+v(out_n))/2
let voltage_gain = -vx/vy
alterparam brk = 0
alterparam inj = 1
reset
ac dec 40 1k 10g
let ix = (i(v.xdut.vbrkp)+i(v.xdut.vbrkn))/2
let current_gain = ix/(1-ix)
let voltage_gain = ac1.voltage_gain
write cmfb_loop.raw voltage_gain current_gain
.endc
.end
