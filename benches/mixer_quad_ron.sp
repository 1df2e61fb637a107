JOIDS mixer switch on-resistance

* supply, vcm at 0.21 VDD
VDD vdd 0 {vdd}
VCM vcm 0 {0.21*vdd}

* XM1 on, 1 mV across it, its current read in VRON
VLOP lo_p 0 {vdd}
VLON lo_n 0 0
VRF rf_src vcm 1m
VRON rf_src rf_p 0
VRFN rf_n vcm 0
VBBP bb_p vcm 0
VBBN bb_n vcm 0

XDUT rf_p rf_n lo_p lo_n bb_p bb_n 0 mixer_quad

.control
op
let ron = 1e-3/i(vron)
echo "ron_ohm = $&ron"
.endc
.end
