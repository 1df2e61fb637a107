JOIDS in-band two-tone test
.include circuits/transconductor.sp
.include circuits/joids_i.sp

.param flo = 2G
.param tclk = 30p
.param tone = 100m
.param tone_low = 10meg tone_high = 11meg
.param bit0 = 0 bit1 = 0 bit2 = 0

* supply and code
VDD vdd 0 {vdd}
VA0 aux0 0 {bit0*vdd}
VA1 aux1 0 {bit1*vdd}
VA2 aux2 0 {bit2*vdd}

* clock with real edges behind 50 ohm
VCP clk_src_p 0 PULSE(0 {vdd} 0 {tclk} {tclk} {0.5/flo-tclk} {1/flo})
VCN clk_src_n 0 PULSE({vdd} 0 0 {tclk} {tclk} {0.5/flo-tclk} {1/flo})
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* two RF tones above the LO per side behind 50 ohm, centre tap on vcm
VP1 rf_src_p mid_p SIN(0 {tone/2} {flo+tone_low})
VP2 mid_p tap SIN(0 {tone/2} {flo+tone_high})
VN1 rf_src_n mid_n SIN(0 {-tone/2} {flo+tone_low})
VN2 mid_n tap SIN(0 {-tone/2} {flo+tone_high})
RSP rf_src_p rf_p 50
RSN rf_src_n rf_n 50
RTAP tap vcm 1m

XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i
CLP out_p 0 0.5p
CLN out_n 0 0.5p

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.end
