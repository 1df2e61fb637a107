JOIDS channel conversion gain
.include circuits/transconductor.sp
.include circuits/joids_i.sp

.param emf = 8.944m
.param flo = 2G
.param frf = 2.02G
.param tclk = 30p
.param rtap = 1m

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

* RF source, 2 x 50 ohm, -40 dBm available, centre tap on vcm
VRP rf_src_p tap SIN(0 {emf/2} {frf})
VRN rf_src_n tap SIN(0 {-emf/2} {frf})
RSP rf_src_p rf_p 50
RSN rf_src_n rf_n 50
RTAP tap vcm {rtap}

XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i
CLP out_p 0 0.5p
CLN out_n 0 0.5p

* Guess the baseband nodes near vcm. An LO buffer whose phases park together leaves them
* floating at DC, and the transient's operating point then failed at ff_cold.
.nodeset v(xdut.bb_p)=0.25 v(xdut.bb_n)=0.25

.options method=gear reltol=1e-4
.control
set filetype=binary
save v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(out_p) v(out_n) v(vcm) v(xdut.vref) v(xdut.lo_p) v(xdut.lo_n) v(clk_p) v(clk_n) i(vdd)

* find vcm without the source, then with it
alter rtap = 1e12
op
let vcm_open = v(vcm)
alter rtap = 1m
op
echo "vcm_v = $&v(vcm)"
let vcm_shift = 1000*(v(vcm) - op1.vcm_open)
let out_cm = (v(out_p)+v(out_n))/2
let supply_ma = -1000*i(vdd)
echo "vcm_shift_mv = $&vcm_shift"
echo "vref_v = $&v(xdut.vref)"
echo "out_cm_v = $&out_cm"
echo "idle_ma = $&supply_ma"

* run the converter and hand the record to the FFT
* Keep the 2 ps step. A coarser one moves the LO edges, and the IF phase with them, by more
* than the model's phase and vector rows can spare.
tran 2p 60n 0 2p
write channel.raw v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(out_p) v(out_n) v(xdut.lo_p) v(xdut.lo_n) v(clk_p) v(clk_n) i(vdd)
.endc
.end
