* Mixer quad
.subckt mixer_quad rf_p rf_n lo_p lo_n bb_p bb_n vss
XM1 rf_p lo_p bb_p vss sg13_lv_nmos w=35u l=0.13u ng=7    $ Ron 29 ohm tt (two in the path give 1.0 nV/rtHz), 46 ohm ss_cold
XM2 rf_n lo_p bb_n vss sg13_lv_nmos w=35u l=0.13u ng=7    $ same as XM1
XM3 rf_p lo_n bb_n vss sg13_lv_nmos w=35u l=0.13u ng=7    $ same as XM1
XM4 rf_n lo_n bb_p vss sg13_lv_nmos w=35u l=0.13u ng=7    $ same as XM1

* Wire estimate, bb lines to the transconductor
CW1 bb_p vss 20f
CW2 bb_n vss 20f
.ends mixer_quad
