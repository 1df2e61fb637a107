* Quadrature LO
.subckt lo_quadrature clk_p clk_n lo_rst lo0 lo90 lo180 lo270 vdd vss
* Assert lo_rst whenever the clock is parked. A holding latch also has a DC solution at its trip
* point, which an operating point can find with every phase near ground. With the set, clk_p parked
* high leaves lo0 high and clk_p parked low leaves lo90 high.

* Divider: two differential clocked-inverter latches, clock devices at the rails and data devices
* at the outputs. Master M = xm (xbm its complement) follows the slave while clk_p is high,
* slave S = xbs (xs its complement) follows the master while clk_n is high; the crossed feedback
* (xm from xbs, xbm from xs) makes it toggle. M and S are the LO's 0 and 90 degree square waves.
* The clocked inverters are twice their first size, because at 1x the extracted node wiring (9 to
* 11 fF) slows each latch until the ring settles with xm = xbm and stops dividing at the slow corners.
* Clock devices at the rails reach 5.5 GHz at ss_cold, at the outputs 4.5 GHz.
XPCM1 M1_p clk_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2     $ doubled to drive the drawn node wiring
XPDM1 xm xbs M1_p vdd sg13_lv_pmos w=6u l=0.13u ng=2        $ doubled to drive the drawn node wiring
XNDM1 xm xbs M1_n vss sg13_lv_nmos w=3u l=0.13u             $ doubled to drive the drawn node wiring
XNCM1 M1_n clk_p vss vss sg13_lv_nmos w=4u l=0.13u          $ doubled to drive the drawn node wiring
XPCM2 M2_p clk_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2     $ doubled to drive the drawn node wiring
XPDM2 xbm xs M2_p vdd sg13_lv_pmos w=6u l=0.13u ng=2        $ doubled to drive the drawn node wiring
XNDM2 xbm xs M2_n vss sg13_lv_nmos w=3u l=0.13u             $ doubled to drive the drawn node wiring
XNCM2 M2_n clk_p vss vss sg13_lv_nmos w=4u l=0.13u          $ doubled to drive the drawn node wiring
XPCS1 S1_p clk_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2     $ doubled to drive the drawn node wiring
XPDS1 xs xm S1_p vdd sg13_lv_pmos w=6u l=0.13u ng=2         $ doubled to drive the drawn node wiring
XNDS1 xs xm S1_n vss sg13_lv_nmos w=3u l=0.13u              $ doubled to drive the drawn node wiring
XNCS1 S1_n clk_n vss vss sg13_lv_nmos w=4u l=0.13u          $ doubled to drive the drawn node wiring
XPCS2 S2_p clk_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2     $ doubled to drive the drawn node wiring
XPDS2 xbs xbm S2_p vdd sg13_lv_pmos w=6u l=0.13u ng=2       $ doubled to drive the drawn node wiring
XNDS2 xbs xbm S2_n vss sg13_lv_nmos w=3u l=0.13u            $ doubled to drive the drawn node wiring
XNCS2 S2_n clk_n vss vss sg13_lv_nmos w=4u l=0.13u          $ doubled to drive the drawn node wiring
* keepers: minimum cross-coupled inverters, which hold a latch while its clocked inverters are off
XPKM1 xbm xm vdd vdd sg13_lv_pmos w=0.2u l=0.13u            $ weak, so that the clocked inverters flip it at once
XNKM1 xbm xm vss vss sg13_lv_nmos w=0.15u l=0.13u
XPKM2 xm xbm vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XNKM2 xm xbm vss vss sg13_lv_nmos w=0.15u l=0.13u
XPKS1 xbs xs vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XNKS1 xbs xs vss vss sg13_lv_nmos w=0.15u l=0.13u
XPKS2 xs xbs vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XNKS2 xs xbs vss vss sg13_lv_nmos w=0.15u l=0.13u
* set: each latch is forced only while it holds, so the set never fights a clocked inverter.
* Master: xbm low (M high) while clk_n is high. Slave: xbs low (S low) while clk_p is high.
* Parked high, the slave is set to S low and the master follows (M high): lo0. Parked low, the
* master is set to M high and the slave follows (S high): lo90. Dummy stacks with their gates at vss
* give xm and xs the same junctions as xbm and xbs.
XNRM xbm lo_rst rm vss sg13_lv_nmos w=0.5u l=0.13u          $ beats the keeper's 0.2 um PMOS at every corner
XNRMC rm clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XNRMD xm vss rmd vss sg13_lv_nmos w=0.5u l=0.13u            $ dummy
XNRMDC rmd clk_p vss vss sg13_lv_nmos w=0.5u l=0.13u        $ dummy
XNRS xbs lo_rst rs vss sg13_lv_nmos w=0.5u l=0.13u
XNRSC rs clk_p vss vss sg13_lv_nmos w=0.5u l=0.13u
XNRSD xs vss rsd vss sg13_lv_nmos w=0.5u l=0.13u            $ dummy
XNRSDC rsd clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u        $ dummy

* Isolation: four inverters a divider node, P/N 2, the first two alike and then growing about
* threefold, so that the divider sees 1.8 um of gate and each NOR input gets sharp edges. The even count keeps each level, and
* pairs of like stages cancel their rise and fall delays between the complementary signals.
XPI1xm i1xm xm vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ doubled to drive its lane to the chain
XNI1xm i1xm xm vss vss sg13_lv_nmos w=0.6u l=0.13u          $ doubled with the PMOS
XPI2xm i2xm i1xm vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNI2xm i2xm i1xm vss vss sg13_lv_nmos w=0.6u l=0.13u
XPI3xm i3xm i2xm vdd vdd sg13_lv_pmos w=3.6u l=0.13u
XNI3xm i3xm i2xm vss vss sg13_lv_nmos w=1.8u l=0.13u
XPI4xm i4xm i3xm vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=2   $ drives two NOR inputs
XNI4xm i4xm i3xm vss vss sg13_lv_nmos w=4.8u l=0.13u
XPI1xbm i1xbm xbm vdd vdd sg13_lv_pmos w=1.2u l=0.13u       $ doubled to drive its lane to the chain
XNI1xbm i1xbm xbm vss vss sg13_lv_nmos w=0.6u l=0.13u       $ doubled with the PMOS
XPI2xbm i2xbm i1xbm vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNI2xbm i2xbm i1xbm vss vss sg13_lv_nmos w=0.6u l=0.13u
XPI3xbm i3xbm i2xbm vdd vdd sg13_lv_pmos w=3.6u l=0.13u
XNI3xbm i3xbm i2xbm vss vss sg13_lv_nmos w=1.8u l=0.13u
XPI4xbm i4xbm i3xbm vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=2
XNI4xbm i4xbm i3xbm vss vss sg13_lv_nmos w=4.8u l=0.13u
XPI1xs i1xs xs vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ doubled to drive its lane to the chain
XNI1xs i1xs xs vss vss sg13_lv_nmos w=0.6u l=0.13u          $ doubled with the PMOS
XPI2xs i2xs i1xs vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNI2xs i2xs i1xs vss vss sg13_lv_nmos w=0.6u l=0.13u
XPI3xs i3xs i2xs vdd vdd sg13_lv_pmos w=3.6u l=0.13u
XNI3xs i3xs i2xs vss vss sg13_lv_nmos w=1.8u l=0.13u
XPI4xs i4xs i3xs vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=2
XNI4xs i4xs i3xs vss vss sg13_lv_nmos w=4.8u l=0.13u
XPI1xbs i1xbs xbs vdd vdd sg13_lv_pmos w=1.2u l=0.13u       $ doubled to drive its lane to the chain
XNI1xbs i1xbs xbs vss vss sg13_lv_nmos w=0.6u l=0.13u       $ doubled with the PMOS
XPI2xbs i2xbs i1xbs vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNI2xbs i2xbs i1xbs vss vss sg13_lv_nmos w=0.6u l=0.13u
XPI3xbs i3xbs i2xbs vdd vdd sg13_lv_pmos w=3.6u l=0.13u
XNI3xbs i3xbs i2xbs vss vss sg13_lv_nmos w=1.8u l=0.13u
XPI4xbs i4xbs i3xbs vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=2
XNI4xbs i4xbs i3xbs vss vss sg13_lv_nmos w=4.8u l=0.13u

* NOR2 of adjacent phases and a two-stage buffer a phase. lo0 = NOR(S, Mb), lo90 = NOR(Mb, Sb),
* lo180 = NOR(Sb, M), lo270 = NOR(M, S). The input that starts the pulse drives the PMOS next to
* the output, the one that ends it the PMOS at vdd. The NOR is large against its load, because its
* fast edges keep the phases' crossing level alike over the corners, and the NMOS of the start input
* is larger than the other: the pulse starts only once that input has fallen near the NMOS threshold,
* which raises the crossing where Vth is high (ss_cold) and lowers it where Vth is low (ff), as the
* switches' threshold moves. The last stage's PMOS is weak against its NMOS, so that each rising
* edge is slower than the falling edge of the phase before, and adjacent phases cross below the
* switches' threshold at every corner.
* lo0
XPG0a g0_i i4xbs vdd vdd sg13_lv_pmos w=14.6u l=0.13u ng=3  $ ends the pulse
XPG0b g0 i4xbm g0_i vdd sg13_lv_pmos w=14.6u l=0.13u ng=3   $ starts the pulse
XNG0a g0 i4xbs vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2
XNG0b g0 i4xbm vss vss sg13_lv_nmos w=12u l=0.13u ng=3      $ holds the pulse off until its start input falls near Vth
XPB1_0 b0 g0 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2        $ P/N 2
XNB1_0 b0 g0 vss vss sg13_lv_nmos w=5u l=0.13u
XPB2_0 lo0 b0 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=5       $ drives two switch gates, 83 fF
XNB2_0 lo0 b0 vss vss sg13_lv_nmos w=18u l=0.13u ng=4
* lo90
XPG90a g90_i i4xbm vdd vdd sg13_lv_pmos w=14.6u l=0.13u ng=3
XPG90b g90 i4xs g90_i vdd sg13_lv_pmos w=14.6u l=0.13u ng=3
XNG90a g90 i4xbm vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2
XNG90b g90 i4xs vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XPB1_90 b90 g90 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XNB1_90 b90 g90 vss vss sg13_lv_nmos w=5u l=0.13u
XPB2_90 lo90 b90 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=5
XNB2_90 lo90 b90 vss vss sg13_lv_nmos w=18u l=0.13u ng=4
* lo180
XPG180a g180_i i4xs vdd vdd sg13_lv_pmos w=14.6u l=0.13u ng=3
XPG180b g180 i4xm g180_i vdd sg13_lv_pmos w=14.6u l=0.13u ng=3
XNG180a g180 i4xs vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2
XNG180b g180 i4xm vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XPB1_180 b180 g180 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XNB1_180 b180 g180 vss vss sg13_lv_nmos w=5u l=0.13u
XPB2_180 lo180 b180 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=5
XNB2_180 lo180 b180 vss vss sg13_lv_nmos w=18u l=0.13u ng=4
* lo270
XPG270a g270_i i4xm vdd vdd sg13_lv_pmos w=14.6u l=0.13u ng=3
XPG270b g270 i4xbs g270_i vdd sg13_lv_pmos w=14.6u l=0.13u ng=3
XNG270a g270 i4xm vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2
XNG270b g270 i4xbs vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XPB1_270 b270 g270 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XNB1_270 b270 g270 vss vss sg13_lv_nmos w=5u l=0.13u
XPB2_270 lo270 b270 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=5
XNB2_270 lo270 b270 vss vss sg13_lv_nmos w=18u l=0.13u ng=4
.ends lo_quadrature
