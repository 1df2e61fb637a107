JOIDS baseband bandwidth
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

.control
set filetype=binary
op
ac dec 40 1meg 10g
write bandwidth.raw v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
.end
