JOIDS cmfb sink current at balance

* supply, and nbias from a cgm_bias diode (XMN2) at the core's 47 uA
VDD vdd 0 {vdd}
INB vdd nbias 47u
XMND nbias nbias 0 0 sg13_lv_nmos w=8u l=2u ng=2

* outputs and reference at the output common mode of 0.41 V, sinks behind ammeters
VREF vref 0 0.41
VOP out_p 0 0.41
VON out_n 0 0.41
VSP out_p sink_p 0
VSN out_n sink_n 0

XDUT out_p out_n sink_p sink_n vref nbias vdd 0 cmfb

.control
op
let sink_p_ua = 1e6*i(vsp)
let sink_n_ua = 1e6*i(vsn)
let sinks_ua = sink_p_ua + sink_n_ua
let sink_gate = v(xdut.sink_gate)
let tail_ua = -1e6*i(vdd)
echo "sink_p_ua = $&sink_p_ua"
echo "sink_n_ua = $&sink_n_ua"
echo "sinks_ua = $&sinks_ua"
echo "sink_gate_v = $&sink_gate"
echo "supply_ua = $&tail_ua"
.endc
.end
