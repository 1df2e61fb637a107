JOIDS transconductor two-tone block for the model
.include circuits/transconductor.sp
.param bit0 = 0 bit1 = 0 bit2 = 0
.param tone = 2m
.param tone_low = 10meg tone_high = 11meg
.param ron = 30

* supply, code, bias and CMFB as in the channel
VDD vdd 0 {vdd}
VA0 aux0 0 {bit0*vdd}
VA1 aux1 0 {bit1*vdd}
VA2 aux2 0 {bit2*vdd}
XBIAS pbias nbias vcm vdd 0 cgm_bias
XREF pbias vref vdd 0 cm_reference
XGM bb_p bb_n out_p out_n aux0 aux1 aux2 pbias vdd 0 transconductor
XCM out_p out_n out_p out_n vref nbias vdd 0 cmfb
CLP out_p 0 0.5p
CLN out_n 0 0.5p

* two tones per side behind 50 ohm and a resistor for the on switch, quad off beside it
VP1 rf_src_p mid_p SIN(0 {tone/2} {tone_low})
VP2 mid_p tap SIN(0 {tone/2} {tone_high})
VN1 rf_src_n mid_n SIN(0 {-tone/2} {tone_low})
VN2 mid_n tap SIN(0 {-tone/2} {tone_high})
RSP rf_src_p rf_p 50
RSN rf_src_n rf_n 50
RTAP tap vcm 1m
XPIN rf_p rf_n vcm 0 rf_bias
XMIX rf_p rf_n 0 0 bb_p bb_n 0 mixer_quad
RONP rf_p bb_p {ron}
RONN rf_n bb_n {ron}

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.end
