JOIDS auxiliary pair DC sweep
.include circuits/transconductor.sp

* supply and code
VDD vdd 0 {vdd}
VA0 aux0 0 {bit0*vdd}
VA1 aux1 0 {bit1*vdd}
VA2 aux2 0 {bit2*vdd}
.param bit0 = 0 bit1 = 0 bit2 = 0

* bias, pairs, tails with ammeters, loads and CMFB as in the channel
XBIAS pbias nbias vcm vdd 0 cgm_bias
XREF pbias vref vdd 0 cm_reference
XPAIRS in_p in_n out_p out_n tail_main tail_aux vdd ds_pairs
XTAILS tail_main_src tail_aux_src aux0 aux1 aux2 pbias vdd 0 ds_tails
VTAILM tail_main_src tail_main 0
VTAILA tail_aux_src tail_aux 0
XLOADS out_p out_n 0 ds_loads
XCM out_p out_n out_p out_n vref nbias vdd 0 cmfb

* differential drive around vcm
VD vd 0 0
EP in_p 0 vol='v(vcm) + 0.5*v(vd)'
EN in_n 0 vol='v(vcm) - 0.5*v(vd)'

.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7
.control
set filetype=binary
set appendwrite
setplot const
let code = 0

* sweep every code, one plot each in code order
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  reset
  dc vd -0.04 0.04 0.005
  write aux_dc.raw v(out_p) v(out_n) i(vtaila) i(vtailm) v(aux0) v(aux1) v(aux2)
  setplot const
  let code = code + 1
end
.endc
.end
