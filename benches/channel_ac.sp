JOIDS channel with an AC-coupled source
.include circuits/transconductor.sp
.include circuits/joids_i.sp

.param emf = 8.944m
.param flo = 2G
.param frf = 2.02G
.param tclk = 30p

* supply and code
VDD vdd 0 {vdd}
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 {vdd}

* clock with real edges behind 50 ohm
VCP clk_src_p 0 PULSE(0 {vdd} 0 {tclk} {tclk} {0.5/flo-tclk} {1/flo})
VCN clk_src_n 0 PULSE({vdd} 0 0 {tclk} {tclk} {0.5/flo-tclk} {1/flo})
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* RF source, 2 x 50 ohm, -40 dBm available, coupled through 10 pF with its centre tap at ground
VRP rf_src_p 0 SIN(0 {emf/2} {frf})
VRN rf_src_n 0 SIN(0 {-emf/2} {frf})
RSP rf_src_p rf_cp 50
RSN rf_src_n rf_cn 50
CCP rf_cp rf_p 10p
CCN rf_cn rf_n 10p

XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i
CLP out_p 0 0.5p
CLN out_n 0 0.5p

.options method=gear reltol=1e-4
.control
set filetype=binary
save v(rf_p) v(rf_n) v(out_p) v(out_n) v(vcm) v(xdut.vref) v(xdut.lo_p) v(xdut.lo_n) i(vdd)

* pins must sit at vcm through the bias resistors alone
op
let pin_dc_error = 1000*abs((v(rf_p)+v(rf_n))/2 - v(vcm))
let out_cm = (v(out_p)+v(out_n))/2
echo "pin_dc_error_mv = $&pin_dc_error"
echo "out_cm_v = $&out_cm"

* run the converter and hand the record to the FFT
* The model never reads this deck, so it takes a coarser step than the channel (see Bench settings).
tran 6p 60n 0 6p
write channel.raw v(rf_p) v(rf_n) v(out_p) v(out_n) v(xdut.lo_p) v(xdut.lo_n) i(vdd)
.endc
.end
