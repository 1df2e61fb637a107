JOIDS LO buffer into the quad
.param flo = 2G
.param tclk = 30p

* buffer on its own supply so that its current can be read
VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}
XBIAS pbias nbias vcm vdd 0 cgm_bias

* clock with real edges behind 50 ohm, as in the channel
VCP clk_src_p 0 PULSE(0 {vdd} 0 {tclk} {tclk} {0.5/flo-tclk} {1/flo})
VCN clk_src_n 0 PULSE({vdd} 0 0 {tclk} {tclk} {0.5/flo-tclk} {1/flo})
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* quad as the load, its channels at vcm
XLO clk_p clk_n lo_p lo_n vdd_lo 0 lo_buffer
XMIX vcm vcm lo_p lo_n vcm vcm 0 mixer_quad

.options method=gear reltol=1e-4
.end
