JOIDS mixer switch conductance

* supply and the bias that sets vcm
VDD vdd 0 {vdd}
XBIAS pbias nbias vcm vdd 0 cgm_bias

* one diagonal's gates swept, the other off
VLOP lo_p 0 0
VLON lo_n 0 0

* every channel node at vcm plus a shift, 1 mV across XM1
.param shift = 0
ERP rf_p 0 vol='v(vcm) + shift + 1m'
ERN rf_n 0 vol='v(vcm) + shift'
EBP bb_ref 0 vol='v(vcm) + shift'
VSENSE bb_ref bb_p 0
EBN bb_n 0 vol='v(vcm) + shift'
XMIX rf_p rf_n lo_p lo_n bb_p bb_n 0 mixer_quad

.options method=gear reltol=1e-5
.end
