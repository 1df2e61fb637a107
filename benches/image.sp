JOIDS IQ image rejection
.include circuits/transconductor.sp
.include circuits/joids_iq.sp

.param fclk = 4G
.param tclk = 20p
.param trst = 0.3n

* supply and code
VDD vdd 0 {vdd}
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 {vdd}

* 4 GHz clock with real edges behind 50 ohm
* The DC values park the clock for the operating points, and the transient runs the pulses.
VCP clk_src_p 0 DC {vdd} PULSE(0 {vdd} 0 {tclk} {tclk} {0.5/fclk-tclk} {1/fclk})
VCN clk_src_n 0 DC 0 PULSE({vdd} 0 0 {tclk} {tclk} {0.5/fclk-tclk} {1/fclk})
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* hold the divider set in every operating point and release it in the transient
VRST rst_src 0 DC {vdd} PWL(0 {vdd} {trst} {vdd} {trst+tclk} 0)
RRST rst_src lo_rst 50

* RF source, 2 x 50 ohm, 1 V differential EMF in AC, centre tap on vcm
VRP rf_src_p tap 0 AC 0.5
VRN rf_src_n tap 0 AC 0.5 180
RSP rf_src_p rf_p 50
RSN rf_src_n rf_n 50
RTAP tap vcm 1m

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
set appendwrite
save v(vdd) v(rf_src_p) v(rf_src_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270)

* read the I channel with clk_p parked high for lo0
op
let supply = v(vdd)
set supply = "$&supply"
write image_i.raw v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270)
ac lin 1 20meg 20meg
write image_i.raw v(rf_src_p) v(rf_src_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* park clk_n high for lo90 and read the Q channel
alter vcp dc = 0
alter vcn dc = $supply
op
write image_q.raw v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270)
ac lin 1 20meg 20meg
write image_q.raw v(rf_src_p) v(rf_src_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* run the divider for the LO skew
* Keep the 2 ps step. A 5 ps step moved the skew of a mismatch sample by 0.02 deg, and 1 ps
* and 0.5 ps steps moved it by under 0.001 deg.
tran 2p 3.3n 0 2p
write image_lo.raw v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270)
.endc
.end
