JOIDS operating point
.include benches/joids_i_probed.inc
.param brk = 0
.param inj = 0

* supply ramp, code 4, clock parked, pins at rest
VDD vdd 0 PWL(0 0 1u {vdd})
VCP clk_src_p 0 PWL(0 0 1u {vdd})
VCN clk_src_n 0 0
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 PWL(0 0 1u {vdd})
RSP tap rf_p 50
RSN tap rf_n 50
RTAP tap vcm 1m

* four thermal voltages at the run temperature
BKT four_vt 0 V = 4*1.380649e-23*(temper + 273.15)/1.602177e-19

XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i_probed
CLP out_p 0 0.5p
CLN out_n 0 0.5p

* Read saturation voltages and currents on replicas whose terminals copy the cells' nets,
* because the devices of drawn cells are renumbered in their extracted netlists.
EPB r_pbias 0 xdut.pbias 0 1
ETM r_tail_main 0 xdut.tail_main_src 0 1
ED2 r_d2 0 xdut.xtails.d2 0 1
ESG r_sink_gate 0 xdut.xcm.sink_gate 0 1
ESP r_sink_p 0 xdut.sink_p 0 1
ESN r_sink_n 0 xdut.sink_n 0 1
ERD r_ref_div 0 xdut.xcm.ref_div 0 1
ECT r_cmfb_tail 0 xdut.xcm.tail 0 1
ETG r_tail_gate 0 xdut.xcm.tail_gate 0 1
EVR r_vref 0 xdut.vref 0 1
ESE r_sense 0 xdut.xbias.sense 0 1
XRTM r_tail_main r_pbias vdd vdd sg13_lv_pmos w=1350u l=0.5u ng=108
XRU2A r_d2 r_pbias vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1
XRSINKP r_sink_p r_sink_gate 0 0 sg13_lv_nmos w=160u l=2u ng=8
XRSINKN r_sink_n r_sink_gate 0 0 sg13_lv_nmos w=160u l=2u ng=8
XRPREF r_sink_gate r_ref_div r_cmfb_tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XRPTAIL r_cmfb_tail r_tail_gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XRCLAMP 0 0 r_vref r_vref sg13_lv_pmos w=6u l=0.5u ng=1
XRP4 r_vref r_pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
XRPULL r_sense 0 vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1

* settle from a ramp, then read the last point
.options method=gear reltol=1e-4
.tran 5n 4u 0 10n
.control
save all @n.xrtm.nsg13_lv_pmos[vdss] @n.xru2a.nsg13_lv_pmos[vdss]
+ @n.xrsinkp.nsg13_lv_nmos[vdss] @n.xrsinkn.nsg13_lv_nmos[vdss] @n.xrpref.nsg13_lv_pmos[vdss]
+ @n.xrptail.nsg13_lv_pmos[vdss] @n.xrclamp.nsg13_lv_pmos[ids] @n.xrp4.nsg13_lv_pmos[ids]
+ @n.xrpull.nsg13_lv_pmos[ids]
run
let last = length(time) - 1

* common mode against the reference
let out_cm = (v(out_p)[last] + v(out_n)[last])/2
let vref = v(xdut.vref)[last]
let vcm_node = v(vcm)[last]
echo "out_cm_v = $&out_cm"
echo "vref_v = $&vref"
echo "vcm_v = $&vcm_node"

* sinks
let sink_p_ua = 1e6*i(v.xdut.vbrkp)[last]
let sink_n_ua = 1e6*i(v.xdut.vbrkn)[last]
let tail_ua = 1e6*i(v.xdut.vtailm)[last]
let aux_ua = 1e6*i(v.xdut.vtaila)[last]
let sink_share = (sink_p_ua + sink_n_ua)/(tail_ua + aux_ua)
let sink_p_margin = v(out_p)[last] - @n.xrsinkp.nsg13_lv_nmos[vdss][last]
let sink_n_margin = v(out_n)[last] - @n.xrsinkn.nsg13_lv_nmos[vdss][last]
echo "sink_p_ua = $&sink_p_ua"
echo "sink_n_ua = $&sink_n_ua"
echo "sink_share = $&sink_share"
let sink_p_vds = v(out_p)[last]
echo "sink_p_vds_v = $&sink_p_vds"
let sink_margin = sink_p_margin
if sink_n_margin < sink_p_margin
  let sink_margin = sink_n_margin
end
echo "sink_margin_v = $&sink_margin"

* error amplifier output device, which leaves saturation first when the sink gate rises
let sink_gate = v(xdut.xcm.sink_gate)[last]
let amp_out_margin = v(xdut.xcm.tail)[last] - sink_gate - @n.xrpref.nsg13_lv_pmos[vdss][last]
echo "sink_gate_v = $&sink_gate"
echo "amp_out_margin_v = $&amp_out_margin"

* error pair tail
let cmfb_tail_vds = v(vdd)[last] - v(xdut.xcm.tail)[last]
let cmfb_tail_margin = cmfb_tail_vds - @n.xrptail.nsg13_lv_pmos[vdss][last]
echo "cmfb_tail_vds_v = $&cmfb_tail_vds"
echo "cmfb_tail_margin_v = $&cmfb_tail_margin"

* reference clamp and start-up pull-up
let clamp_share = @n.xrclamp.nsg13_lv_pmos[ids][last]/@n.xrp4.nsg13_lv_pmos[ids][last]
let pullup_ua = 1e6*abs(@n.xrpull.nsg13_lv_pmos[ids][last])
echo "clamp_share = $&clamp_share"
echo "pullup_ua = $&pullup_ua"

* tails
let tail_main_vds = v(vdd)[last] - v(xdut.tail_main_src)[last]
let tail_main_margin = tail_main_vds - @n.xrtm.nsg13_lv_pmos[vdss][last]
let tail_aux_vds = v(vdd)[last] - v(xdut.xtails.d2)[last]
let tail_aux_margin = tail_aux_vds - @n.xru2a.nsg13_lv_pmos[vdss][last]
echo "tail_ua = $&tail_ua"
echo "aux_ua = $&aux_ua"
echo "tail_main_margin_v = $&tail_main_margin"
echo "tail_aux_margin_v = $&tail_aux_margin"
let base_switch_mv = 1000*(v(xdut.xtails.db)[last] - v(xdut.tail_aux_src)[last])
echo "base_switch_mv = $&base_switch_mv"

* pairs, from node voltages because the drawn core's devices are renumbered
let main_vsd = v(xdut.tail_main)[last] - v(out_n)[last]
let aux_vsd = v(xdut.tail_aux)[last] - v(out_p)[last]
let aux_budget = aux_vsd - v(four_vt)[last] - 0.05
echo "main_vsd_v = $&main_vsd"
echo "aux_vsd_v = $&aux_vsd"
echo "aux_budget_margin_v = $&aux_budget"
.endc
.end
