JOIDS cgm_bias start-up

.param ramp = 100u

* supply ramp from zero
VDD vdd 0 PWL(0 0 {ramp} {vdd})

XDUT pbias nbias vcm vdd 0 cgm_bias

* copy of the core current, an XMN2 twin behind an ammeter
XMCOPY copy nbias 0 0 sg13_lv_nmos w=8u l=2u ng=2
VCOPY vdd copy 0

.options method=gear
.tran {ramp/500} {ramp+5u} 0 {ramp/200}
.control
save i(vcopy) v(pbias) v(nbias) v(vcm) v(vdd)
run
let last = length(time) - 1
let core_ua = 1e6*i(vcopy)[last]
let vcm_ratio = v(vcm)[last]/v(vdd)[last]
let nbias_v = v(nbias)[last]
let pbias_vsg = v(vdd)[last] - v(pbias)[last]
echo "core_ua = $&core_ua"
echo "vcm_ratio = $&vcm_ratio"
echo "nbias_v = $&nbias_v"
echo "pbias_vsg_v = $&pbias_vsg"
.endc
.end
