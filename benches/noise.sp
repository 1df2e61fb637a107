JOIDS input-referred noise
.include circuits/transconductor.sp
.include circuits/joids_i.sp

* supply, code 4, clock parked
VDD vdd 0 {vdd}
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 {vdd}
VCP clk_src_p 0 {vdd}
VCN clk_src_n 0 0
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* RF source, 2 x 50 ohm, centre tap on vcm
VRP rf_src_p tap DC 0 AC 0.5
VRN rf_src_n tap DC 0 AC 0.5 180
RSP rf_src_p rf_p 50
RSN rf_src_n rf_n 50
RTAP tap vcm 1m

XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i
CLP out_p 0 0.5p
CLN out_n 0 0.5p

* LO static, so this is a .noise estimate of a clocked circuit
.control
set filetype=binary
op
ac dec 10 100k 100meg
let gain_bb = mag((v(out_p)-v(out_n))/(v(xdut.bb_p)-v(xdut.bb_n)))
let gain_rf = mag((v(out_p)-v(out_n))/(v(rf_p)-v(rf_n)))

* pick the 1 MHz point of the grid, which measurement.noise also checks
let at_1meg = abs(frequency - 1e6) lt 1
let gain_bb_1meg = vecmax(gain_bb*at_1meg)
let gain_rf_1meg = vecmax(gain_rf*at_1meg)
echo "gain_bb = $&gain_bb_1meg"
echo "gain_rf = $&gain_rf_1meg"

* keep every device's share, with the gain that refers them to the input
noise v(out_p,out_n) vrp dec 10 100k 100meg 1
setplot noise1
let gain_bb = ac1.gain_bb
let at_1meg = ac1.at_1meg
let vn_spectrum = onoise_spectrum/gain_bb
let out_nv = 1e9*vecmax(onoise_spectrum*at_1meg)
let vn_nv = 1e9*vecmax(vn_spectrum*at_1meg)
echo "out_nv = $&out_nv"
echo "vn_nv = $&vn_nv"

* drop the scalars, which write would pad to the sweep
unlet out_nv vn_nv
write noise.raw
.endc
.end
