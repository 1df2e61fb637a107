Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and its fix. The open
ones are also listed in ``signoff/pending``.

LO phases overlapped at ff_cold
-------------------------------
The first LO chain crossed at 0.57 of VDD, so both mixer diagonals conducted together at ff_cold.
The third-stage NMOS was cut from 5 to 4 um. The ``channel`` bench now prints the duty cycle and
the crossing level at the quad, and ``signoff sim signoff/joids.toml channel`` at the four corners
gives a crossing at 0.42 to 0.46 of VDD and a duty cycle of 48.1 to 49.6%. A cut to 2.5 um was
tried in a block bench and dropped, because lo_p then missed 90% of VDD at ss_cold.

Mixer gain above 0 dB
---------------------
In a block bench of the mixer alone, which is not kept in the project, 50 um switches gave +0.45 dB
from the pins to the baseband at ff_cold, because a low switch resistance loads the pins harder
than it raises the baseband. The switches are 35 um (29 ohm at tt), which still meets the
switches' 1.0 nV/rtHz noise share. The same bench read +0.11 dB at ff_cold with them.

CMFB loop dead in the first cut
-------------------------------
Sinks of 20/1 um needed 0.62 V of gate drive, which pushed the error pair's output device into
triode, and the output sat 0.1 V under vref. The sinks are 40/1 um, and the error pair's bulk is
tied to VDD to raise its sources.

Reference collapsed under the CMFB divider
------------------------------------------
A 44 kOhm reference divider in ``cmfb`` loaded the replica branch and pulled vref to 0.25 V. The
divider is 180 kOhm at the same ratio as the sense divider.

Bias core started without its injector
--------------------------------------
At low supply the leakage of the NMOS mirror beat the PMOS diode and started the core by itself,
so a missing start-up device would have passed. A 300 kOhm rppd pull-up holds the PMOS gates at
VDD while the core is off, and the degeneration resistor was shortened to win back the current.

Hot output common mode too high
-------------------------------
A plain replica reference followed the branch current up to 0.45 V at fast, hot and low supply,
which squeezes the auxiliary pair. A PMOS diode clamp on vref follows |Vth| down, so the common
mode is 0.42 V at ss_hot. The clamp leaves only 40 mV between tt and the hot corners.

Main tail in triode at the first current density
------------------------------------------------
In block development runs at 12.5 uA/um the tail's Vdsat was 0.33 V at tt and 0.37 V at ss_hot,
against 0.22 V of headroom.
The tail density is 2 uA/um (900/0.5 um), and the pbias diode in ``cgm_bias`` is 24/0.5 um to
match it.

DC sweep disagreed with the two-tone runs
-----------------------------------------
With the outputs held at a fixed voltage, the a3 zero fell two codes below the two-tone optimum,
because the output's own nonlinearity was missing. ``aux_dc`` now sweeps the transconductor with
its real loads, CMFB and bias. In the sign-off run its predicted OIP3 at tt agrees with ``twotone``
within 0.15 dB at every code but the two beside the a3 zero, where it differs by up to 0.5 dB.

Loop-gain bench could not open the loop
---------------------------------------
The CMFB senses and sinks at the same output pins, so a break at the outputs crossed the loop
twice and read nothing. The sinks' drains are now the ports ``sink_p`` and ``sink_n`` of ``cmfb``,
which ``joids_i`` ties to the outputs, and ``cmfb_loop`` breaks the loop there.

Start-up fault crashed its bench
--------------------------------
The start-up bench read the injector's current by a device probe, which is an error when the
planted fault removes the injector, and a crash is no catch. The injector current is now a
``.meas`` that the bench may fail, so the row fails on the tail current alone.

OIP3 improvement short in the cold
----------------------------------
With a 40 uA DAC unit the optimum auxiliary current fell near code 1 at ss_cold and ff_cold. Code 1
cancelled so deeply that the fifth order set its slope and it was refused, and code 2
over-cancelled, so the improvement was 3.0 dB at ss_cold and 3.2 dB at ff_cold. The unit is
20 uA, which puts the cold optimum near code 2, and the two-tone amplitudes are 4 and 8 mV, where
the fifth order moves the slope less. The improvement is now 5.1 dB or more at the four corners.
The optimum still lies past code 7 at ss_hot, where code 7 gives 5.9 dB.

OIP3 improvement short at fast, hot and low supply (open)
--------------------------------------------------------
At ff, 85 C and 1.08 V, a crossing corner run outside CI, the main pair's a3 with the auxiliary
pair off is about twice that of the other corners, and the largest code cancels only 64% of it,
so the improvement is 1.8 dB. The auxiliary pair there has only 20 mV of Vsd over its budget.

Noise over the limit (open)
---------------------------
The input-referred noise at 1 MHz is 6.1 nV/rtHz at tt. Flicker noise, mostly of the 240/0.3 um
main pair, adds about 5 nV in quadrature to a thermal floor of about 3.5 nV, read at 100 MHz. Both the main pair's
gate area and its gm must grow, which moves the baseband capacitance and the auxiliary sizing.
