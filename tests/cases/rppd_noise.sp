Bare rppd resistor noise
.lib cornerRES.lib res_typ
.temp 27

* one kit resistor fed by a current source
XR a 0 0 rppd w=1u l=20u
IB 0 a DC 10u AC 1

.control
op
let r_ohm = v(a)/10u
echo "r_ohm = $&r_ohm"

* read the flicker region and the thermal floor
noise v(a) ib dec 1 1meg 100meg
setplot noise1
let vn_1meg_nv = 1e9*onoise_spectrum[0]
let vn_100meg_nv = 1e9*onoise_spectrum[2]
let high_hz = frequency[2]
echo "high_hz = $&high_hz"
echo "vn_1meg_nv = $&vn_1meg_nv"
echo "vn_100meg_nv = $&vn_100meg_nv"
.endc
.end
