JOIDS IQ channels conversion gain and balance
.include circuits/transconductor.sp
.include circuits/joids_iq.sp

.param emf = 8.944m
.param fclk = 4G
.param frf = 2.02G
.param tclk = 20p
.param trst = 0.3n
.param rtap = 1m

* supply and code
VDD vdd 0 {vdd}
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 {vdd}

* 4 GHz clock with real edges behind 50 ohm
VCP clk_src_p 0 PULSE(0 {vdd} 0 {tclk} {tclk} {0.5/fclk-tclk} {1/fclk})
VCN clk_src_n 0 PULSE({vdd} 0 0 {tclk} {tclk} {0.5/fclk-tclk} {1/fclk})
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* Hold the divider set through the operating point and the first clock periods, so that the
* phases start from one known state when it is released.
VRST rst_src 0 PWL(0 {vdd} {trst} {vdd} {trst+tclk} 0)
RRST rst_src lo_rst 50

* RF source, 2 x 50 ohm, -40 dBm available, centre tap on vcm
VRP rf_src_p tap SIN(0 {emf/2} {frf})
VRN rf_src_n tap SIN(0 {-emf/2} {frf})
RSP rf_src_p rf_p 50
RSN rf_src_n rf_n 50
RTAP tap vcm {rtap}

XDUT rf_p rf_n vcm clk_p clk_n lo_rst aux0 aux1 aux2 out_i_p out_i_n out_q_p out_q_n vdd 0 joids_iq
CLIP out_i_p 0 0.5p
CLIN out_i_n 0 0.5p
CLQP out_q_p 0 0.5p
CLQN out_q_n 0 0.5p

* Guess the baseband nodes near vcm, since a quad left open holds them through its keeper alone.
.nodeset v(xdut.bb_i_p)=0.25 v(xdut.bb_i_n)=0.25 v(xdut.bb_q_p)=0.25 v(xdut.bb_q_n)=0.25

.options method=gear reltol=1e-4
.control
set filetype=binary
save v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(vcm) v(xdut.vref_i) v(xdut.vref_q) i(vdd)

* read the operating point of both channels
op
let out_cm_i = (v(out_i_p)+v(out_i_n))/2
let out_cm_q = (v(out_q_p)+v(out_q_n))/2
let idle_ma = -1000*i(vdd)
echo "vcm_v = $&v(vcm)"
echo "vref_i_v = $&v(xdut.vref_i)"
echo "vref_q_v = $&v(xdut.vref_q)"
echo "out_cm_i_v = $&out_cm_i"
echo "out_cm_q_v = $&out_cm_q"
echo "idle_ma = $&idle_ma"

* run both channels and hand the record to the FFT
* The record is the I channel's, and the step comes from its own study (see Bench settings).
tran 6p 60n 0 6p
write iq_channel.raw v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(xdut.vref_i) v(xdut.vref_q) i(vdd)
.endc
.end
