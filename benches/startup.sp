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

* Read the injector and the bias diode on replicas whose terminals copy the cell's nets,
* because the devices of a drawn cell are renumbered in its extracted netlist.
EGP r_gate_p 0 xdut.xbias.gate_p 0 1
ESE r_sense 0 xdut.xbias.sense 0 1
ENB r_nbias 0 xdut.nbias 0 1
XRKICK r_gate_p r_sense 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XRN2 r_nbias r_nbias 0 0 sg13_lv_nmos w=8u l=2u ng=2

.options method=gear reltol=1e-4
.tran {ramp/500} {ramp+5u} 0 {ramp/200}

* injector and bias diode at the end of the ramp
.meas tran startup_a find @n.xrkick.nsg13_lv_nmos[ids] at={ramp+4u}
.meas tran core_a find @n.xrn2.nsg13_lv_nmos[ids] at={ramp+4u}
.control
save v(out_p) v(out_n) i(v.xdut.vtailm) @n.xrkick.nsg13_lv_nmos[ids] @n.xrn2.nsg13_lv_nmos[ids]
run
let tail = 1e6*i(v.xdut.vtailm)
let last = length(tail) - 1
let tail_ua = tail[last]
let out_cm = (v(out_p)[last]+v(out_n)[last])/2
echo "tail_ua = $&tail_ua"
echo "out_cm_v = $&out_cm"
.endc
.end
