JOIDS two-tone simulator floor
.param tone = 4m
.param tone_low = 10meg tone_high = 11meg

* two tones per side behind 50 ohm, centre tap held
VP1 rf_src_p mid_p SIN(0 {tone/2} {tone_low})
VP2 mid_p tap SIN(0 {tone/2} {tone_high})
VN1 rf_src_n mid_n SIN(0 {-tone/2} {tone_low})
VN2 mid_n tap SIN(0 {-tone/2} {tone_high})
RSP rf_src_p rf_p 50
RSN rf_src_n rf_n 50
VTAP tap 0 0.25

* linear network of similar gain and poles, so the floor is the simulator's own
CIP rf_p 0 1.5p
CIN rf_n 0 1.5p
EGM drive 0 rf_p rf_n -4.2
RG drive out_n 630
CGN out_n 0 1p
EGP drive_p 0 rf_p rf_n 4.2
RGP drive_p out_p 630
CGP out_p 0 1p

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
.end
