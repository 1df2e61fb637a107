JOIDS ds_loads value and match

* outputs held at the typical output common mode
VP out_p_src 0 0.41
VN out_n_src 0 0.41
VIP out_p_src out_p 0
VIN out_n_src out_n 0

XDUT out_p out_n 0 ds_loads

.control
op
let rp = 0.41/i(vip)
let rn = 0.41/i(vin)
let match = 200*(rp-rn)/(rp+rn)
echo "rp_ohm = $&rp"
echo "rn_ohm = $&rn"
echo "match_pct = $&match"
.endc
.end
