* JOIDS I channel with probe sources
* Same wiring as joids_i and transconductor, plus zero-volt sources on the tails and
* a common-mode break between the CMFB sinks and the outputs. A test compares the two.
.subckt joids_i_probed rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd vss
XLO clk_p clk_n lo_p lo_n vdd vss lo_buffer
XMIX rf_p rf_n lo_p lo_n bb_p bb_n vss mixer_quad
XPIN rf_p rf_n vcm vss rf_bias
XPAIRS bb_p bb_n out_p out_n tail_main tail_aux vdd ds_pairs
XTAILS tail_main_src tail_aux_src aux0 aux1 aux2 pbias vdd vss ds_tails
XLOADS out_p out_n vss ds_loads
XCM out_p out_n sink_p sink_n vref nbias vdd vss cmfb
XBIAS pbias nbias vcm vdd vss cgm_bias
XREF pbias vref vdd vss cm_reference

* tail ammeters
VTAILM tail_main_src tail_main 0
VTAILA tail_aux_src tail_aux 0

* loop break, output side positive, current injected into the outputs
VBRKP out_p sink_p DC 0 AC {brk}
VBRKN out_n sink_n DC 0 AC {brk}
IINJP vss out_p DC 0 AC {inj}
IINJN vss out_n DC 0 AC {inj}
.ends joids_i_probed
