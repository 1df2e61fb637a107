JOIDS lo_quadrature quarter widths into lumped quad loads

.param fclk = 4G
.param tedge = 20p

* Load each phase with one quad side, two switch gates (see lo_buffer_edge.sp)
.param cquad = 83f

* supply
VDD vdd 0 {vdd}

* clock with real edges behind 50 ohm, parked low until 0.3 ns
VCP clk_src_p 0 PULSE(0 {vdd} 0.3n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
VCN clk_src_n 0 PULSE({vdd} 0 0.3n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* set the divider while the clock is parked, and release the set before the first edge
VRST lo_rst 0 PWL(0 {vdd} 0.15n {vdd} 0.17n 0)

XDUT clk_p clk_n lo_rst lo0 lo90 lo180 lo270 vdd 0 lo_quadrature
CL0 lo0 0 {cquad}
CL90 lo90 0 {cquad}
CL180 lo180 0 {cquad}
CL270 lo270 0 {cquad}

.options method=gear
.control
save v(lo0) v(lo90) v(lo180) v(lo270) v(vdd) i(vdd)
tran 1p 6n

let supply = v(vdd)
let half = 0.5*supply[0]
let t0 = 3.5e-9

* time three pulses of each phase at half the supply, from 3.5 ns on
meas tran r0a when v(lo0)=$&half rise=1 td=$&t0
meas tran f0a when v(lo0)=$&half fall=1 td=$&r0a
meas tran r0b when v(lo0)=$&half rise=1 td=$&f0a
meas tran f0b when v(lo0)=$&half fall=1 td=$&r0b
meas tran r0c when v(lo0)=$&half rise=1 td=$&f0b
meas tran f0c when v(lo0)=$&half fall=1 td=$&r0c
meas tran r90a when v(lo90)=$&half rise=1 td=$&t0
meas tran f90a when v(lo90)=$&half fall=1 td=$&r90a
meas tran r90b when v(lo90)=$&half rise=1 td=$&f90a
meas tran f90b when v(lo90)=$&half fall=1 td=$&r90b
meas tran r90c when v(lo90)=$&half rise=1 td=$&f90b
meas tran f90c when v(lo90)=$&half fall=1 td=$&r90c
meas tran r180a when v(lo180)=$&half rise=1 td=$&t0
meas tran f180a when v(lo180)=$&half fall=1 td=$&r180a
meas tran r180b when v(lo180)=$&half rise=1 td=$&f180a
meas tran f180b when v(lo180)=$&half fall=1 td=$&r180b
meas tran r180c when v(lo180)=$&half rise=1 td=$&f180b
meas tran f180c when v(lo180)=$&half fall=1 td=$&r180c
meas tran r270a when v(lo270)=$&half rise=1 td=$&t0
meas tran f270a when v(lo270)=$&half fall=1 td=$&r270a
meas tran r270b when v(lo270)=$&half rise=1 td=$&f270a
meas tran f270b when v(lo270)=$&half fall=1 td=$&r270b
meas tran r270c when v(lo270)=$&half rise=1 td=$&f270b
meas tran f270c when v(lo270)=$&half fall=1 td=$&r270c

* gather the twelve widths in ps
let widths = vector(12)
let widths[0] = 1e12*(f0a - r0a)
let widths[1] = 1e12*(f0b - r0b)
let widths[2] = 1e12*(f0c - r0c)
let widths[3] = 1e12*(f90a - r90a)
let widths[4] = 1e12*(f90b - r90b)
let widths[5] = 1e12*(f90c - r90c)
let widths[6] = 1e12*(f180a - r180a)
let widths[7] = 1e12*(f180b - r180b)
let widths[8] = 1e12*(f180c - r180c)
let widths[9] = 1e12*(f270a - r270a)
let widths[10] = 1e12*(f270b - r270b)
let widths[11] = 1e12*(f270c - r270c)
let width_min_ps = vecmin(widths)
let width_max_ps = vecmax(widths)
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"

* report the LO period and the supply power over the same window
let period = 1e12*(r0c - r0a)/2
echo "lo0_period_ps = $&period"
meas tran supply_current avg i(vdd) from=$&r0a to=$&r0c
let power_mw = -1e3*supply[0]*supply_current
echo "power_mw = $&power_mw"
.endc
.end
