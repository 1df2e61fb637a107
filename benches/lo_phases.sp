JOIDS IQ LO phases into both quads

* A 4 GHz differential clock with 20 ps edges behind 50 ohm, as an unswitched unit clock (ck) that
* run passes to the pins; with run low the pins sit at park (1: clk_p high, 0: clk_p low), and run
* changes only while ck equals park, so the clock stops and starts on whole half periods.
*   0 to 0.3 ns      lo_rst set with the clock parked high, which gives the operating point its state
*   0.55 ns          the clock runs
*   2.5 to 4.5 ns    four LO periods measured by measurement/lophases.py (duty, edges, overlap, gap, power)
*   4.8 ns           parked high in whatever state the divider holds; lo_rst set at 5.0 ns, read at 7.0 ns
*   7.3 ns           lo_rst released, the clock runs again from 7.3 ns
*   8.42 ns          parked low; lo_rst set at 8.6 ns, read at 10.6 ns
.param fclk = 4G
.param tedge = 20p

* supply of the cell alone, whose current gives the LO power
VDD vdd 0 {vdd}
VCM vcm 0 {0.21*vdd}

VCK ck 0 PULSE(0 1 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
VRUN run 0 PWL(0 0 0.55n 0 0.57n 1 4.8n 1 4.82n 0 7.3n 0 7.32n 1 8.42n 1 8.44n 0)
VPARK park 0 PWL(0 1 7.6n 1 7.62n 0)
BCP clk_src_p 0 V = {vdd}*(v(run)*v(ck) + (1-v(run))*v(park))
BCN clk_src_n 0 V = {vdd}*(1 - v(run)*v(ck) - (1-v(run))*v(park))
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50
VRST lo_rst 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0 5.0n 0 5.02n {vdd} 7.0n {vdd} 7.02n 0 8.6n 0 8.62n {vdd})

XDUT clk_p clk_n lo_rst lo0 lo90 lo180 lo270 vdd 0 lo_quadrature

* both quads as wired in the IQ mode, sharing the RF pins; pins and basebands at vcm through resistors
XQI rf_p rf_n lo0 lo180 bbi_p bbi_n 0 mixer_quad
XQQ rf_p rf_n lo270 lo90 bbq_p bbq_n 0 mixer_quad
RRP rf_p vcm 50
RRN rf_n vcm 50
RBIP bbi_p vcm 50
RBIN bbi_n vcm 50
RBQP bbq_p vcm 50
RBQN bbq_n vcm 50

* Switch threshold vcm + Vth at the corner: the gate voltage at which one switch of a third quad, its
* channel at vcm with 10 mV across it, passes 1.5 uA (0.15 mS, under 1/200 of its on-conductance).
* This criterion gives the architecture's 0.65 VDD at ss_cold and 0.45 VDD at ff, 85 C, 1.08 V; the
* script takes the crossing from the sweep.
VGTH gth 0 0
VTHS ths_src vcm 10m
VTHI ths_src ths_p 0
XTH ths_p vcm gth 0 vcm vcm 0 mixer_quad

.options method=gear
.control
set filetype=binary
set appendwrite
dc VGTH 0 1.4 2m
write lo_phases.raw v(gth) i(vthi)
tran 1p 10.6n
write lo_phases.raw v(lo0) v(lo90) v(lo180) v(lo270) i(vdd)
.endc
.end
