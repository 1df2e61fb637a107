Two-injection loop gain of a known loop
.param vi = 1
.param ii = 0

* amplifier of gain 100 with a 1 MHz pole, 600 ohm out, 20 kOhm and 1 pF in
E1 e 0 y 0 -100
R1 e f 1k
C1 f 0 159.155p
E2 g 0 f 0 1
RO g x 600
RIN y 0 20k
CIN y 0 1p

* break, load side positive, current into the load side
VI y x DC 0 AC {vi}
II 0 y DC 0 AC {ii}

.control
set filetype=binary
ac dec 10 1e3 1e9
let voltage_gain = -v(x)/v(y)
alterparam vi = 0
alterparam ii = 1
reset
ac dec 10 1e3 1e9
let current_gain = i(vi)/(1-i(vi))
let voltage_gain = ac1.voltage_gain
write tian_loop.raw voltage_gain current_gain
.endc
.end
