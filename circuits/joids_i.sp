* JOIDS I channel
.subckt joids_i rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd vss
XLO clk_p clk_n lo_p lo_n vdd vss lo_buffer
XMIX rf_p rf_n lo_p lo_n bb_p bb_n vss mixer_quad
XPIN rf_p rf_n vcm vss rf_bias
XGM bb_p bb_n out_p out_n aux0 aux1 aux2 pbias vdd vss transconductor
XCM out_p out_n out_p out_n vref nbias vdd vss cmfb
XBIAS pbias nbias vcm vdd vss cgm_bias
XREF pbias vref vdd vss cm_reference
.ends joids_i
