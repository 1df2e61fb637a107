JOIDS start-up
.include benches/joids_i_probed.inc
.param brk = 0
.param inj = 0
.param ramp = 100u

* supply and parked clock ramp together from zero
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VCP clk_src_p 0 PWL(0 0 {ramp} {vdd})
VCN clk_src_n 0 0
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 0
RSP tap rf_p 50
RSN tap rf_n 50
RTAP tap vcm 1m

XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i_probed
CLP out_p 0 0.5p
CLN out_n 0 0.5p

.options method=gear reltol=1e-4
.tran {ramp/500} {ramp+5u} 0 {ramp/200}

* injector and bias diode at the end of the ramp
.meas tran startup_a find @n.xdut.xbias.xmskick.nsg13_lv_nmos[ids] at={ramp+4u}
.meas tran core_a find @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids] at={ramp+4u}
.control
save v(out_p) v(out_n) i(v.xdut.vtailm) @n.xdut.xbias.xmskick.nsg13_lv_nmos[ids] @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
run
let tail = 1e6*i(v.xdut.vtailm)
let last = length(tail) - 1
let tail_ua = tail[last]
let out_cm = (v(out_p)[last]+v(out_n)[last])/2
echo "tail_ua = $&tail_ua"
echo "out_cm_v = $&out_cm"
.endc
.end
