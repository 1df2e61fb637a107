* LO buffer
.subckt lo_buffer clk_p clk_n lo_p lo_n vdd vss
* Fingers as drawn, 5 um at most, so that the extracted cell adds few devices to the transients

* Drive chain for lo_p
XP1 p1 clk_p vdd vdd sg13_lv_pmos w=1u l=0.13u         $ small input load on the clock pin
XN1 p1 clk_p vss vss sg13_lv_nmos w=0.5u l=0.13u       $ P/N 2 for a mid-rail trip point
XP2 p2 p1 vdd vdd sg13_lv_pmos w=3u l=0.13u            $ taper 3
XN2 p2 p1 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ taper 3
XP3 p3 p2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2      $ taper 3.3, drives the last stage gate
XN3 p3 p2 vss vss sg13_lv_nmos w=4u l=0.13u            $ under-sized on purpose, crossing 0.41-0.44 VDD in the channel bench, extracted, so diagonals never overlap
XP4 lo_p p3 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6    $ rise 43 ps tt, 61 ps ss_hot in the channel bench, extracted
XN4 lo_p p3 vss vss sg13_lv_nmos w=15u l=0.13u ng=3    $ fall 34 ps tt, 50 ps ss_hot in the channel bench, extracted

* Drive chain for lo_n
XP5 n1 clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u         $ mirror of XP1
XN5 n1 clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u       $ mirror of XN1
XP6 n2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u            $ mirror of XP2
XN6 n2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ mirror of XN2
XP7 n3 n2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2      $ mirror of XP3
XN7 n3 n2 vss vss sg13_lv_nmos w=4u l=0.13u            $ mirror of XN3
XP8 lo_n n3 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6    $ mirror of XP4
XN8 lo_n n3 vss vss sg13_lv_nmos w=15u l=0.13u ng=3    $ mirror of XN4

* Phase latch between p3 and n3
XP9 n3 p3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u          $ a quarter of XP3, pulls 30 ps of clock skew to 18 ps
XN9 n3 p3 vss vss sg13_lv_nmos w=1.2u l=0.13u          $ P/N 2 as in the chain
XP10 p3 n3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u         $ mirror of XP9
XN10 p3 n3 vss vss sg13_lv_nmos w=1.2u l=0.13u         $ mirror of XN9
.ends lo_buffer
