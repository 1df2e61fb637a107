JOIDS bb_keeper resistor values

* vcm at 0.21 VDD, each pin 10 mV above it
VCM vcm 0 {0.21*vdd}
VP bb_p_src vcm 10m
VN bb_n_src vcm 10m
VIP bb_p_src bb_p 0
VIN bb_n_src bb_n 0

XDUT bb_p bb_n vcm 0 bb_keeper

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
