JOIDS ds_tails DAC code steps

* supply and a pbias diode of cgm_bias's size at its nominal current (2 uA/um)
VDD vdd 0 {vdd}
XREF pbias pbias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
IREF pbias 0 47u

* Hold the tails at each corner's operating voltage. The values are the oppoint bench's
* out_cm_v plus main_vsd_v and aux_vsd_v at code 4 (signoff sim signoff/joids.toml oppoint
* --schematic), picked by supply and temperature: tt, ss_hot, ss_cold, ff_cold.
BTM hold_main 0 V = v(vdd) > 1.25 ? 0.849 : (v(vdd) > 1.15 ? 0.832 : (temper > 0 ? 0.804 : 0.811))
BTA hold_aux 0 V = v(vdd) > 1.25 ? 0.708 : (v(vdd) > 1.15 ? 0.676 : (temper > 0 ? 0.653 : 0.737))
VTM tail_main hold_main 0
VTA tail_aux hold_aux 0

* code from one swept source, bits rounded from it
VCODE code 0 0
BA0 aux0 0 V = v(vdd)*(floor(v(code) + 0.5) - 2*floor(v(code)/2 + 0.25))
BA1 aux1 0 V = v(vdd)*(floor(v(code)/2 + 0.25) - 2*floor(v(code)/4 + 0.125))
BA2 aux2 0 V = v(vdd)*floor(v(code)/4 + 0.125)

XDUT tail_main tail_aux aux0 aux1 aux2 pbias vdd 0 ds_tails

.control
dc vcode 0 7 1
let aux = 1e6*i(vta)
let main = 1e6*i(vtm)
let main_ua = main[4]
echo "main_ua = $&main_ua"

* print each code's auxiliary current
let code = 0
while code < 8
  let value = aux[code]
  echo "code $&code: aux_ua = $&value"
  let code = code + 1
end

* compare the six steps from code 1 to code 7 with their mean
let mean = (aux[7] - aux[1])/6
let worst = 0
let code = 2
while code < 8
  let error = abs(aux[code] - aux[code - 1] - mean)
  if error > worst
    let worst = error
  end
  let code = code + 1
end
let step_error_pct = 100*worst/mean
let base_steps = aux[1]/mean
let share_pct = 100*aux[4]/main_ua
echo "mean_step_ua = $&mean"
echo "base_steps = $&base_steps"
echo "aux_share_code4_pct = $&share_pct"
echo "step_error_pct = $&step_error_pct"
.endc
.end
