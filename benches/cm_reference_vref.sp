JOIDS cm_reference level

* supply, and pbias from a cgm_bias diode (XMP3) at the core's 47 uA
VDD vdd 0 {vdd}
XMPD pbias pbias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
IPB pbias 0 47u

XDUT pbias vref vdd 0 cm_reference

* the cmfb reference divider as the load
XRT vref ref_div 0 rppd w=0.5u l=152u
XRB ref_div 0 0 rppd w=0.5u l=190u

.control
op
let vref = v(vref)
let pbias = v(vdd) - v(pbias)
echo "vref_v = $&vref"
echo "pbias_vsg_v = $&pbias"
.endc
.end
