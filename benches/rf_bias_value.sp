JOIDS rf_bias resistor values

* vcm at 0.21 VDD, each pin 10 mV above it
VCM vcm 0 {0.21*vdd}
VP rf_p_src vcm 10m
VN rf_n_src vcm 10m
VIP rf_p_src rf_p 0
VIN rf_n_src rf_n 0

XDUT rf_p rf_n vcm 0 rf_bias

.control
op
let rp = 1e-2/i(vip)/1e3
let rn = 1e-2/i(vin)/1e3
let smaller = rp
if rn < smaller
  let smaller = rn
end
echo "rp_kohm = $&rp"
echo "rn_kohm = $&rn"
echo "min_kohm = $&smaller"
.endc
.end
