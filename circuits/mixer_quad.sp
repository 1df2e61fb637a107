* Mixer quad
.subckt mixer_quad rf_p rf_n lo_p lo_n bb_p bb_n vss
XM1 rf_p lo_p bb_p vss sg13_lv_nmos w=35u l=0.13u ng=4    $ Ron 27.3 ohm tt (two in the path give 0.95 nV/rtHz), 40.7 ohm ss_cold, from the ron row of signoff run signoff/mixer_quad.toml, gate 39 ohm (8.75 um fingers strapped at one end)
XM2 rf_n lo_p bb_n vss sg13_lv_nmos w=35u l=0.13u ng=4    $ same as XM1
XM3 rf_p lo_n bb_n vss sg13_lv_nmos w=35u l=0.13u ng=4    $ same as XM1
XM4 rf_n lo_n bb_p vss sg13_lv_nmos w=35u l=0.13u ng=4    $ same as XM1
.ends mixer_quad
