* JOIDS IQ receiver
.subckt joids_iq rf_p rf_n vcm clk_p clk_n lo_rst aux0 aux1 aux2 out_i_p out_i_n out_q_p out_q_n vdd vss

* four 25% phases from the 4 GHz clock
XLO clk_p clk_n lo_rst lo0 lo90 lo180 lo270 vdd vss lo_quadrature

* quads on the shared pins
* The Q quad takes lo270 on its lo_p, so that its LO leads the I quad's by a quarter period
* and Q lags I at the baseband for a tone above the LO (I + jQ at a positive IF).
XMIXI rf_p rf_n lo0 lo180 bb_i_p bb_i_n vss mixer_quad
XMIXQ rf_p rf_n lo270 lo90 bb_q_p bb_q_n vss mixer_quad
XPIN rf_p rf_n vcm vss rf_bias

* keepers hold the gates of a channel whose quad is open
XKEEPI bb_i_p bb_i_n vcm vss bb_keeper
XKEEPQ bb_q_p bb_q_n vcm vss bb_keeper

* I channel
XGMI bb_i_p bb_i_n out_i_p out_i_n aux0 aux1 aux2 pbias vdd vss transconductor
XCMI out_i_p out_i_n out_i_p out_i_n vref_i nbias vdd vss cmfb
XREFI pbias vref_i vdd vss cm_reference

* Q channel
XGMQ bb_q_p bb_q_n out_q_p out_q_n aux0 aux1 aux2 pbias vdd vss transconductor
XCMQ out_q_p out_q_n out_q_p out_q_n vref_q nbias vdd vss cmfb
XREFQ pbias vref_q vdd vss cm_reference

* shared bias
XBIAS pbias nbias vcm vdd vss cgm_bias
.ends joids_iq
