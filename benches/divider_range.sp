JOIDS IQ divider range: clock frequency stepped until the divider stops dividing

* clock with 20 ps edges behind 50 ohm, parked low until 0.3 ns
.param fclk = 4G
.param tedge = 20p

VDD vdd 0 {vdd}
VCM vcm 0 {0.21*vdd}
VCP clk_src_p 0 PULSE(0 {vdd} 0.3n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
VCN clk_src_n 0 PULSE({vdd} 0 0.3n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* lo_rst sets the divider while the clock is parked, and lets go before the first edge
VRST lo_rst 0 PWL(0 {vdd} 0.15n {vdd} 0.17n 0)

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

.options method=gear
.control
set filetype=binary
set appendwrite
* 4 to 8 GHz in 0.5 GHz steps, 28 clock periods each, of which measurement/divider.py judges the last
* 16: the latches' outputs xm and xs must change in turn, once a clock period each (fmax_ghz), and the
* four phases must rise in turn a quarter of the LO period apart (fmax_phases_ghz)
foreach f 4e9 4.5e9 5e9 5.5e9 6e9 6.5e9 7e9 7.5e9 8e9
  alterparam fclk = $f
  reset
  let tstop = 0.3e-9 + 28/$f
  tran 2p $&tstop
  write divider_range.raw v(clk_p) v(lo0) v(lo90) v(lo180) v(lo270) v(xdut.xm) v(xdut.xs)
end
.endc
.end
