JOIDS output offset
.include circuits/transconductor.sp
.include circuits/joids_i.sp

* supply ramp, code 4, clock parked, pins at rest
VDD vdd 0 PWL(0 0 1u {vdd})
VA0 aux0 0 0
VA1 aux1 0 0
VA2 aux2 0 {vdd}
VCP clk_src_p 0 {vdd}
VCN clk_src_n 0 0
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50
RSP tap rf_p 50
RSN tap rf_n 50
RTAP tap vcm 1m

XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i
CLP out_p 0 0.5p
CLN out_n 0 0.5p

* settle from a ramp, since a failed operating point would pass unseen
.options method=gear reltol=1e-4
.control
tran 5n 4u 0 5n
linearize v(out_p) v(out_n)
let offset = 1000*(v(out_p)-v(out_n))
let last = length(offset) - 1
let offset_mv = offset[last]
let drift_mv = offset[last] - offset[last-40]
echo "offset_mv = $&offset_mv"
echo "offset_drift_mv = $&drift_mv"
.endc
.end
