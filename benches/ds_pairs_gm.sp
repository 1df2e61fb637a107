JOIDS ds_pairs differential gm

* supply and tails, auxiliary tail off
VDD vdd 0 {vdd}
ITM vdd tail_main 2.7m
ITA vdd tail_aux 0

* inputs at 0.25 V, 1 V differential
VIP in_p 0 DC 0.25 AC 0.5
VIN in_n 0 DC 0.25 AC 0.5 180

XDUT in_p in_n out_p out_n tail_main tail_aux vdd ds_pairs

* rppd loads near 0.4 kOhm behind current probes
VSP out_p load_p 0
VSN out_n load_n 0
XRP load_p 0 0 rppd w=4u l=6.2u
XRN load_n 0 0 rppd w=4u l=6.2u

.control
op
let load_kohm = v(load_p)/i(vsp)/1e3
let out_cm = (v(out_p) + v(out_n))/2
let tail_v = v(tail_main)
echo "load_kohm = $&load_kohm"
echo "out_cm_v = $&out_cm"
echo "tail_main_v = $&tail_v"

* differential output current over differential input at 1 MHz
ac lin 1 1meg 1meg
let gm = 1e3*mag(i(vsp) - i(vsn))
echo "gm_ms = $&gm"
.endc
.end
