JOIDS transconductor block for the model
.include circuits/transconductor.sp
.param drive_bb = 1 drive_rf = 0 drive_out = 0 drive_vcm = 0

* supply, code 4, bias and CMFB as in the channel
VDD vdd 0 {vdd}
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 {vdd}
XBIAS pbias nbias vcm vdd 0 cgm_bias
XREF pbias vref vdd 0 cm_reference
XGM bb_p bb_n out_p out_n aux0 aux1 aux2 pbias vdd 0 transconductor
XCM out_p out_n out_p out_n vref nbias vdd 0 cmfb
CLP out_p 0 0.5p
CLN out_n 0 0.5p

* quad attached with both diagonals off, pins held by the pin bias
XMIX rf_p rf_n 0 0 bb_p bb_n 0 mixer_quad
XPIN rf_p rf_n vcm 0 rf_bias

* differential drives about vcm at the baseband nodes and the pins, into the outputs, and into vcm
EBP bb_p_ref 0 vcm 0 1
EBN bb_n_ref 0 vcm 0 1
VBP bb_p bb_p_ref DC 0 AC {0.5*drive_bb}
VBN bb_n bb_n_ref DC 0 AC {0.5*drive_bb} 180
ERP rf_p_ref 0 vcm 0 1
ERN rf_n_ref 0 vcm 0 1
VRP rf_p_drive rf_p_ref DC 0 AC {0.5*drive_rf}
VRN rf_n_drive rf_n_ref DC 0 AC {0.5*drive_rf} 180
RRP rf_p_drive rf_p 1m
RRN rf_n_drive rf_n 1m
IOP 0 out_p DC 0 AC {0.5*drive_out}
ION 0 out_n DC 0 AC {0.5*drive_out} 180
IVCM 0 vcm DC 0 AC {drive_vcm}
.end
