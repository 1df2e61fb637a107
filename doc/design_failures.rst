Design failures
===============

Each entry is a failure met while the channel was built, with its cause and its fix. The first
group comes from the first cut, the second from the revision that brought the noise down and drew
the transconductor core. The open ones are also listed in ``signoff/pending``.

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

Noise over the limit
--------------------
The first cut gave 6.1 nV/rtHz at 1 MHz at tt. Flicker noise of the 240/0.3 um main pair made 64%
of the output noise power, and its channel noise another 18%. The main pair is now 780/0.65 um a
device (507 um^2 of gate) at 2.65 mA of tail current, which keeps the first cut's W/L per unit of
current, and the loads fell from 0.69 to about 0.47 kOhm to hold the output common mode. The CMFB
sinks grew to 160/2 um. The noise bench gives 3.4 nV/rtHz at tt on the drawn core (see the README
for the run and the contributors).

Smaller sink share starved the sinks in the cold
------------------------------------------------
With loads of 0.42 kOhm the sinks carried 23% of the branch current at tt, but only 4.4% (36 uA a
side) at ss_cold, where the loop gain fell to 15 dB and the output sat 7 mV under vref. The replica
reference does not hold the sink share constant over temperature, because the vref clamp and the
reference divider take part of the replica current. The loads are 0.47 kOhm, which keeps the share
near a third at tt and 0.14 at ss_cold, and the sinks' noise falls with their area instead. These
figures come from ``signoff sim signoff/joids.toml oppoint`` at tt and ss_cold on the two load
values.

Auxiliary pair ran out of range after the main pair grew
--------------------------------------------------------
The longer main pair runs nearer weak inversion, so its a3 with the auxiliary pair off rose from
about -32 to -44. The 175/0.3 um auxiliary pair entered moderate inversion as its current rose,
and 140 uA only brought a3 to -17. A DC sweep with an ideal auxiliary current, in a block bench
that is not kept in the project, compared 175/0.3,
500/0.3, 300/0.13 and 600/0.13 um pairs. The 300/0.13 um pair reaches the a3 zero at 64 uA at tt,
and the current it needs rises only 2.0 times against the main tail current from ss_cold to
ss_hot, where the first cut's pair needed about 4 times.

DC sweep stalled at ff_wcs
--------------------------
After the bias core became a replica of the main pair, the ``aux_dc`` sweep at ff_wcs and in a
few mismatch samples failed gmin and source stepping at every point and took minutes. Its
tolerances (reltol 1e-6, abstol 1e-14, vntol 1e-9) were tighter than the PSP model converges to.
At reltol 1e-5, abstol 1e-12 and vntol 1e-7 every corner runs in about two seconds, and the fitted
a3 at tt agrees with the tight run to four digits at every code (``signoff sim`` of ``aux_dc`` at
the four corners and the crossings, with both tolerance sets at tt).

Wire estimates refused by LVS
-----------------------------
LVS of ``ds_pairs`` refuses the ideal capacitors that stood in for its wiring. The channel now
simulates the extracted core, whose own wiring replaces them, so they were removed.

Extracted core slowed the transients
------------------------------------
Magic extracts each of the 220 fingers that ``ds_pairs`` then had as a device, so a channel transient at tt
takes about five minutes where the schematic took one (``signoff sim signoff/joids.toml channel
--corner tt``, timed on both). The two-tone search now runs its codes in
two single-threaded decks at once, which halves its time at each corner.

Deep cancellation refused by the slope check
--------------------------------------------
Next to the a3 zero the fifth-order term sets the third-order product, so the IM3 slope between 4
and 8 mV left 3 +- 0.3 dB/dB and the code was refused, even though its fitted OIP3 was the
highest. In the sign-off run after the vref clamp and sink change, code 1 at ff_cold cancelled a3
to 10% with a slope of 2.36, and the next valid code left 40%, so the OIP3 gain fell to 2.9 dB.
The tones are now 2 and 4 mV, which cuts the fifth-order share of the product four times. In
``signoff sim signoff/joids.toml twotone`` at the four corners every code then has a slope within
the rule, and the fitted a3 of each code moved by under 1%. The slope rule itself is unchanged.

DC prediction reads high beside the a3 zero
-------------------------------------------
On the schematic the DC sweep and ``twotone`` agree within 0.4 dB on the OIP3 of codes that leave
20% or more of a3, and at ss_hot within 0.34 dB at the best code. At the best code of tt the DC
sweep reads 0.95 dB high, and at ss_cold 4.7 dB high (``signoff sim`` of both benches with
``--schematic`` at the four corners). The two-tone a3 sits about 3% (tt) to 6% (ss_cold) of the
pair-off a3 above the DC one at every code. The DC sweep drives the pair's gates from ideal
sources, so it leaves out what the 10 MHz tones see through the mixer's source impedance and the
pair's nonlinear gate capacitance. Beside the zero that small offset sets the result. The binding
row is the two-tone one, and it holds with 9 dB or more at the four corners and 5.1 dB or more at
the crossings. The predicted rows screen the corners, crossings and mismatch samples. The mismatch
samples were not run through ``twotone``.

The same offset would carry into the model's in-band IIP3, which is taken at the best code. The
model bench therefore takes that code's a3 from a two-tone run of the transconductor behind the
50 ohm source and a resistor equal to the fitted switch resistance, with the quad attached and off.
Run by hand on the sign-off run's netlists, this stand-in gave -1.727 at tt and 4.762 at ss_cold
against -1.731 and 4.726 from ``twotone``, where the DC sweep gives -2.217 and 1.68. The DC sweep
keeps the other codes' a3 and every a1, and the predicted rows keep screening corners and samples
with the gap stated beside them.

OIP3 improvement short at fast, hot and low supply
--------------------------------------------------
At ff, 85 C and 1.08 V, a crossing corner outside CI, the main pair's a3 with the auxiliary pair
off is two to three times that of the other corners. The cause is headroom. The low threshold
there lowers the main tail node, while the output common mode stays near 0.4 V, and the CMFB sinks
carry 40% of the branch near their saturation edge. The same block bench with a higher input common
mode showed the pair's a3 falling from -139 to -72 for 60 mV more of Vsd, and wider sinks alone took it
to -107. Three attempts are recorded:

#. First cut, binary DAC of 20 uA units: OIP3 gain 1.8 dB from ``twotone`` (``make crossings``
   of the first cut).
#. Auxiliary pair 300/0.13 um, DAC from the replica bias with a base of two units: the a3 zero
   needs about 350 uA against 121 uA at code 7, and the DC sweep predicts 2.0 dB at code 7
   (``signoff sim benches/crossings.toml aux_dc`` on the design of that commit).
#. The vref clamp doubled to 6/0.5 um, which holds the output at 0.37 V there, sinks of 160/2 um
   and a DAC unit of 6.5 um: the main pair's a3 falls to about -72 and the DC sweep predicts
   5.2 dB at code 7. The two-tone result of this design is in ``doc/crossings.rst``.

Auxiliary headroom at fast, hot and low supply
----------------------------------------------
At ff, 85 C and 1.08 V the auxiliary pair's Vsd at code 4 is 9 mV short of 4kT/q plus 50 mV of
swing. The auxiliary tail node follows the low threshold down while the output common mode is
held by the vref clamp, so the only handle is the output common mode, and that also sets the main
pair's a3 and the sinks' share there. Each design so far gave this pair of figures at that corner
(``make crossings``, or the operating point and DC sweep named):

#. First cut: headroom +20 mV, OIP3 gain 1.8 dB from ``twotone``.
#. Auxiliary pair 300/0.13 um before the clamp change: headroom -48 mV, OIP3 gain 2.0 dB predicted.
#. Clamp 6/0.5 um, the committed design: headroom -9 mV, OIP3 gain 5.1 dB from ``twotone``,
   5.2 dB predicted, lowest of 30 predicted mismatch samples 4.4 dB.
#. Clamp 10/0.5 um, which lowers the output to 0.35 V there: headroom +13 mV, but OIP3 gain
   4.1 dB from ``twotone``, 4.4 dB predicted (under the 4.5 dB row) and a lowest mismatch sample
   of 3.3 dB (under the 4 dB row), with the sinks at 50% of the branch. The clamp went back to
   6/0.5 um.

A lower common mode buys headroom at the cost of OIP3 gain at this corner, and no setting of the
clamp met both in these runs. The headroom stays listed as out of reach with its best figure,
-9 mV. The OIP3 gain, which is the specification's row, holds there.

Model read 0.9 dB high with vcm floating
----------------------------------------
The first model drove the RF pins' bias resistors from its vcm pin but did not drive vcm itself.
In the channel deck vcm only meets the source's centre tap, so it sat near 0 V, the switches saw
0.25 V more overdrive, and the model read a conversion gain of 14.46 dB against 13.57 dB at tt,
with the pins at 5.31 mV against 6.40 mV. The model now drives vcm from kvcm times the supply
through rvcm and cvcm, all three taken from the transconductor block run. The model bench at tt
then gave 13.59 dB (``signoff sim signoff/joids.toml model --corner tt``). A plain cbb at the
20 MHz value was also replaced by a fixed part and a Miller branch that falls with the output
pole, because the baseband node's capacitance drops from 5.43 pF at 20 MHz to 4.3 pF at 2 GHz.
That change moved the model by 0.06 dB.

CMFB error pair's tail out of saturation at slow and hot
--------------------------------------------------------
Once the operating-point bench printed the CMFB error pair's tail, its Vds less Vdsat read
-23 mV at ss_hot, where the core current is highest and the pair's sources sit highest. The tail
and its mirror diode were 4/1 um. They are 16/1 um, and the same bench
(``signoff sim signoff/joids.toml oppoint --corner tt,ss_hot,ss_cold,ff_cold``) gives +94 mV at
ss_hot and 0.17 V or more elsewhere, with the loop's phase margin unchanged (85.8 to 91.1 deg
from ``cmfb_loop``). The margin is now the row ``cmfb_tail_headroom``.

Model output 119 degrees away from the transistors
--------------------------------------------------
The first model switched its LO phases at the clock's zero crossing, while the transistor buffer
delays the clock by 182 ps at tt. At a 2 GHz LO that turns the IF output by 131 degrees, and the
model bench at tt measured -118.8 degrees on the channel stimulus while the magnitude-only row
read 0.02 dB. The LO path of the model is now four stages of a logistic and a lag, with the last
stage's threshold and its rise and fall fitted to the buffer's rising and falling delays and
edges in the LO block run. Three steps were taken at tt, each measured by the model bench
(``signoff sim signoff/joids.toml model --corner tt``) against the same transistor run:

#. Four equal-edged stages: delay 182.7 against 182.0 ps, phase error 2.3 degrees, vector error
   4.4%, but the model's pins 2.3% under the transistors' and its gain from the source 0.18 dB
   low.
#. The last stage's own rise, fall and threshold: the model's LO matches within 0.7 ps at
   mid-rail and 0.1 ps in its edges, the pins come within 0.7% and the gain from the source
   within 0.07 dB, because the conduction window narrows as the transistors' does. The phase
   error rose to 3.2 degrees.
#. A second pole in the transconductor's path, fitted with the output pole in magnitude and phase
   on the transconductor's own AC run up to 300 MHz: the transistors lag 4.2 degrees at 20 MHz
   where one pole gave 3.5. The phase error fell to 2.4 degrees and the vector error to 4.2%.

A first version of the slewed last stage put its changing time constant on the capacitive term,
and ngspice stalled in the channel transient. The time constant now sits in the stage's
conductance, as an inverter's pull-up and pull-down do.

Model's two-tone product with switches of their own
---------------------------------------------------
With each switch conducting on its own channel voltage, the model's mixer makes products of its
own. The floor run, which zeroed only the cubic, then stood 2 dB under the product at tt and
failed. The floor run now also freezes each switch's threshold at vcm. At the best code the
model's product fell at 2.66 dB/dB from 5 to 14 mV of EMF, where the switches' products meet the
small residual cubic, so the model's own in-band tones are 10, 14 and 20 mV, where the slope is
2.9 dB/dB (scratch runs of the model decks of the model bench at tt).

Transistor in-band intercept at the best code
---------------------------------------------
The transistor channel at tt, code 2, with tones 20 and 30 MHz above the LO (``benches/inband.sp``)
gave no intercept with a slope of 3 +- 0.3 dB/dB. Its floor, the 10 and 40 MHz bins of a run with
the lower tone alone, is about -92 dBc, set by vcm, which still drifts by about 0.5 mV across the
record. The product at code 2 clears that floor by 20 dB only from about 25 mV a tone, where the
fifth order of the transconductor sets the slope. The product at the baseband nodes stood 23 to
28 dB under the output's, so the mixer switches are not the source. Three attempts are recorded:

#. 10 and 20 mV: slope 2.84 dB/dB, the 10 mV product at the floor, +12.85 dBm.
#. 20 to 40 mV in pairs: slopes 4.35 to 4.43 dB/dB, +10.6 to +7.7 dBm, floor margin 25 dB at 30
   and 40 mV.
#. 230 ns of record with 130 ns of settling: the floor fell only to -99 dBc, and 10 and 20 mV gave
   a slope of 3.43 dB/dB with 2.4 dB of margin.

Subtracting the single-tone leakage offline gave a slope of 3.76 dB/dB and about +9.4 dBm at 10
and 20 mV, beside the model's +9.9 dBm. The comparison with the model therefore runs with the
auxiliary pair off, where the cubic stands clear of the floor, and the best code's transistor
intercept stays listed in ``signoff/pending``.

LO buffer's last stage against the 2xLO emission
------------------------------------------------
The 4 GHz common mode on the RF pins follows the level at which the LO phases cross, and the last
stage's unequal rise and fall set that level (0.42 to 0.47 VDD). Two last-stage PMOS sizes were
tried on the extracted ``lo_buffer``, each with the channel bench at the four corners
(``signoff sim signoff/joids.toml channel``):

#. 40/0.13 um in 8 fingers: the common mode fell by 4 to 5 dB to -49.2 dBm at tt and -45.9 dBm at
   ss_hot, but the crossing rose to 0.53 VDD at tt and ff_cold.
#. 35/0.13 um in 7 fingers, at tt only: -46.3 dBm, with the crossing at 0.50 VDD.

A crossing at or above mid-rail lets both diagonals conduct together, which the first cut's
failure above showed, so the 30 um stage was kept and the emission stays listed.

LO buffer layout refused by DRC and LVS
---------------------------------------
The first ``signoff run signoff/lo_buffer.toml`` reported pSD.e and 88 Cnt.g1 errors, and LVS
found a parasitic PNP. The pSD cover over each PMOS row had been offset by a variable that a via
loop overwrote, so it reached over the ntap rail. The cover is now taken from the placed PMOS
instances' own pSD. The stacked vias at the latch gates also had Metal2 pads of 0.084 um^2, under
the 0.144 um^2 minimum area, and are now 0.4 by 0.4 um.

Mixer switches drawn with fewer fingers
---------------------------------------
The quad is drawn with each switch as two units of two 8.75 um fingers, four in all where the
schematic had seven, so that the extracted channel carries fewer devices. The wider fingers lower
the on-resistance from 28.9 to 27.3 ohm at tt and from 44.5 to 40.7 ohm at ss_cold
(``signoff run signoff/mixer_quad.toml``). A lower switch resistance loads the pins harder, and
the pins-to-baseband gain of the channel bench now reads +0.38 dB at ff_cold, -0.17 dB at tt and
-0.67 dB at ss_cold (the baseband nodes of the sign-off run's channel records), so ff_cold sits
0.38 dB over the mixer's budget of 0 to -2 dB. No row depends on it, and the conversion gain at
ff_cold is 14.82 dB against 14.74 dB before.

Model fault lost to the model's own stretch figure
--------------------------------------------------
In the clean-clone sign-off run the fault ``lo_extra_inverter`` was not counted as caught. At
ss_hot under the fault the model's best code changed, its two-tone product stood only 9.6 dB over
its floor, and the model bench exited on that check after it had printed a gain error of 12.9 dB,
so ``model_cg`` had no value there. A check on the stretch IIP3 had been allowed to void the
bench's comparison rows. The bench now prints the reason and leaves out ``iip3_dbm`` alone when
the model's tones fail a check, and a stretch row that is not measured is reported as such.

Wide fingers raised the main pair's threshold
---------------------------------------------
To cut the extracted device count, ``ds_pairs`` was redrawn with main fingers of 26 um and
auxiliary fingers of 25 um (88 devices in place of 220). It passed DRC, LVS and its gm row in
``signoff run signoff/ds_pairs.toml``, but the kit's PSP model raises the PMOS threshold with the
width of a finger above about 12 um, by 84 mV at 26 um and L = 0.65 um and by 130 mV at 25 um and
L = 0.13 um. The main pair's sources rose with it, and ``signoff sim signoff/joids.toml oppoint``
on that drawing left the main tail 5 mV over its Vdsat at ss_hot, against 85 mV before. It also
moved the best code at tt from 2 to 1. The fingers are now 13 um (main) and 12.5 um (auxiliary),
where the threshold moves by under 1 mV, which gives 172 devices, and the layout script keeps
every finger at 13 um or less.

Model fault lost to a floating baseband at ff_cold
--------------------------------------------------
In the clean-clone ``.ci/run`` of the redrawn ``ds_pairs`` the fault ``lo_extra_inverter`` was not
counted as caught, because the model bench's transistor channel stopped at ff_cold. Under the
fault the parked clock at the start of the run holds both LO phases low, so no switch conducts and
the baseband nodes have no DC path. The first operating point put them at 0.95 V with the main pair
off, and the transient's operating point then failed with "timestep too small". The channel bench
now gives the baseband nodes a nodeset of 0.25 V, and the model bench drops nodesets from the
model's copy of the deck, which has no such nodes. On a copy with the fault applied,
``signoff sim signoff/joids.toml model --corner ff_cold`` then printed a ``model_cg`` of 22.0 dB,
and the clean model bench at tt printed the same figures as before the change.

IQ mode
-------

Divider too slow with transmission-gate latches
"""""""""""""""""""""""""""""""""""""""""""""""
A first ``lo_quadrature`` with transmission-gate master-slave latches took about 100 ps a latch at
ss_cold and stopped dividing below 4 GHz at the slow corners. Clocked-inverter latches replaced
them. With the clock devices at the outputs the bare divider still stopped at 4.5 GHz at ss_cold,
and with the clock devices at the rails it reaches 5.5 GHz there (``divider_range``).

Quarter pulses lost in the gates
""""""""""""""""""""""""""""""""
Small NOR2 gates followed by two to four buffer stages lost the 125 ps pulses at ss_cold, and at
tt above 4.5 GHz. Each divider node now drives a chain of four inverters that grows about
threefold, into a large NOR2 and a two-stage buffer, which keeps the fanout of the pulse path low.

Phase crossing moved against the switch threshold
"""""""""""""""""""""""""""""""""""""""""""""""""
With a moderate NOR2 the adjacent phases crossed at 0.44 VDD at ss_cold but at 0.61 VDD at
ff_cold, where the switch threshold is lowest, so adjacent switches overlapped at ff and the gap
was wide at ss. The NOR2 is now large against its load, and the NMOS of the input that starts a
pulse is the larger one, so that a pulse starts only once that input has fallen near the NMOS
threshold. The crossing then follows the threshold, at 0.41 to 0.46 VDD over the four corners of
``signoff sim signoff/joids_iq.toml lo_phases`` and 0.37 to 0.46 VDD with the crossing corners.

Parked phases read too early
""""""""""""""""""""""""""""
In the first working divider the master's set input was not gated by the clock and fought the
clocked inverters, and the parked reads failed. The set is now gated so that it acts only on a
latch that is holding. Only the keeper's 0.2 um PMOS then lifts the complementary node, which
takes about 0.7 ns at tt, so ``lo_phases`` reads the parked levels 2 ns after the set.

A dollar comment parsed as a model name
"""""""""""""""""""""""""""""""""""""""
A device line ending in ``ng=3$ comment`` was read as a subcircuit named after the comment's
first word, because the netlist reader drops a ``$`` comment only after whitespace. Every ``$``
comment now follows a space.

Mismatch draws moved with the replica
"""""""""""""""""""""""""""""""""""""
The kit draws mismatch in the order in which the devices are expanded. Taking the reference
replica out of ``cgm_bias`` into ``cm_reference`` hands new draws to the bias generator's devices,
so the I channel's mismatch rows moved although its nominal figures did not. In
``signoff sim signoff/joids.toml aux_dc`` the lowest sample of the predicted OIP3 gain went from
10.04 to 10.10 dB at tt and from 8.20 to 8.50 dB at ss_cold, and the worst IIP2 at ss_cold from
+32.9 to +32.75 dBm. The old cells with the replica moved to the end of ``cgm_bias`` give the new
figures exactly, which shows that the order alone moved them. No order of a separate leaf can
restore the old draws.

Image rejection set by the divider's matching
"""""""""""""""""""""""""""""""""""""""""""""
In the first image-rejection run the LO phase error carried almost all of the rejection, with a
sigma of 1.7 deg against 0.012 deg for the baseband phase difference. Scratch runs that kept the
mismatch of one group of ``lo_quadrature`` at a time gave an rms phase error of 1.21 deg from the
minimum-size latches, 0.66 deg from the NOR2 gates and 0.53 deg from the buffers.
A latch with three times the area would take about a third more of the divider's share of the LO
power, while ``iq_channel`` at tt reads 11.84 mW against the IQ mode's 12 mW, so the divider is
kept as it is. The row of 30 dB holds (31.2 dB at the worst of 30 samples in
``signoff sim signoff/joids_iq.toml image --corner tt``), and the aim of 35 dB is listed in
``signoff/pending``.

Remaining cells drawn
---------------------

Load match short with the schematic's area
""""""""""""""""""""""""""""""""""""""""""
``ds_loads`` was first drawn as two parallel 2/7 um units a load, the schematic's 28 um^2 of
rppd, in ABBA between dummies. Its row on 30 mismatch samples read a sigma of 0.47% between the
loads against 0.42% (``signoff run signoff/ds_loads.toml``). The units are now 3/10.6 um, 2.25
times the area at the same 0.47 kOhm, and the row reads 0.30%.

Bias voltage shorted to the supply in the tail array
""""""""""""""""""""""""""""""""""""""""""""""""""""
The first ``ds_tails`` layout tied pbias to vdd. The PMOS PCell holds more than one GatPoly shape a
finger, so the finger that the script took as the first working one was a dummy's, and its strap
merged with the pbias strap. The script now groups the poly shapes by their position and checks
the finger count. Its enable buses on Metal3 then stood 0.20 um apart against 0.21 um (M3.b), and
they are now 0.3 um apart.

Degeneration resistor shorted in the bias layout
""""""""""""""""""""""""""""""""""""""""""""""""
In the first ``cgm_bias`` layout the Metal2 return from the far end of XRdeg crossed the via pad of
source_deg at the same height. The core ran at 415 uA, and LVS reported a missing rppd. The return
now runs along the top of the resistor's head. The TopVia1 cuts of the decoupling capacitors sat
under the edge of their TopMetal1 strap (TV1.d), and single-cut Metal2 pads on the via stacks were
under the minimum area (M2.d), in ``cgm_bias`` and in ``cmfb``. The cuts were moved inwards, and
the pads are 0.45 um squares.

Sink fingers widened
""""""""""""""""""""
The CMFB sinks were 32 fingers of 5 um each. The kit's model makes a wider NMOS finger stronger,
and the sinks sit inside the loop, so the loop sets their current and only their gate moves. With
8 fingers of 20 um (16 extracted devices in place of 64) the sink gate fell from 0.36 to 0.40 V to
0.33 to 0.37 V, the sink share stayed at 14 to 37%, and the loop's phase margin at tt went from
87.5 to 87.4 deg (``signoff sim signoff/joids.toml oppoint cmfb_loop`` at the four corners on the
schematic). The lower gate adds a little mirror offset, so the output common mode at ss_cold fell
from 0.351 to 0.348 V against its vref of 0.353 V.

Device probes lost on the extracted cells
"""""""""""""""""""""""""""""""""""""""""
``oppoint`` and ``startup`` read saturation voltages and currents from named devices of
``ds_tails``, ``cmfb``, ``cm_reference`` and ``cgm_bias``. Their extracted netlists renumber the
devices, and every ``oppoint`` run stopped with an ngspice error. Each read now comes from a
replica of the device in the deck, whose terminals copy the cell's nets through voltage sources,
which the extraction keeps under their schematic names. With every cell from its schematic
(``signoff sim signoff/joids.toml oppoint --corner tt,ss_hot --schematic``), the replicas print
exactly the figures of the device probes, to the five digits printed.

Start-up fault hidden by the extracted bias cell
""""""""""""""""""""""""""""""""""""""""""""""""
The planted fault ``no_startup`` removed the injector from the schematic of ``cgm_bias`` only. Once
the cell is simulated from its layout the fault no longer reaches the simulation, and the removed
device would only show in LVS. The fault now ties the injector's gate to vss in the schematic and
in the layout script alike, and builds the layout. On a copy with the fault applied, ``signoff sim
signoff/joids.toml startup --corner ss_cold`` read a main tail of 0.003 uA against the row's 100 uA.

lo_quadrature drawn in three attempts
"""""""""""""""""""""""""""""""""""""
The first layout drew ``lo_quadrature`` as one row with the divider nodes on Metal3 buses 40 to
65 um long. Each node carried 14 to 18 fF of wiring, and the extracted divider stopped dividing at
4 GHz at tt, ss_hot and ss_cold (``signoff run signoff/lo_quadrature.toml``). On the schematic at
ss_cold, 3 to 6 fF added to each node still divided and 10 fF did not. The second layout placed the
clocked inverters in ring order with each first chain stage beside its node, which brought the
nodes to 9 to 11 fF, but the ring still settled with both nodes of a latch equal, and unequal first
stage lanes skewed the chains until lo90 never rose at tt. The third doubled the clocked inverters
and the first chain stages in the schematic and gave the lanes one length. The cell's own row then
passes at the four corners (narrowest quarter 112 ps or more), but with the cell extracted in
``signoff run signoff/joids_iq.toml`` the quarters are 22.9 to 30.3% wide, adjacent phases overlap
at ss_hot, ss_cold and ff_cold, the divider reaches only 4.5 GHz at the slow corners, and seven IQ
rows miss (``signoff/pending``). The cell's row times only the narrowest pulse, so it cannot see
the overlap, which the IQ mode's ``lo_overlap`` row reads. A compact divider, with a low gate band
and the set, dummy and keeper stacks drawn as two-finger devices, is still to be drawn.

CMFB sinks beyond the latch-up reach
""""""""""""""""""""""""""""""""""""
The ``cmfb`` layout tied its NMOS row to the substrate only through the ptap rail under the row. The
tops of the sinks' 20 um fingers stood 21 um from that rail, past the kit's 20 um reach from any
part of N+ Activ to a substrate tie (LU.b), at one place in each of the eight sink units. The kit's
KLayout deck, which ``signoff run signoff/cmfb.toml`` runs, did not flag them: its LU.b flags only
an N+ Activ shape that has no tie within 20 um anywhere, and each unit's shape has the rail within
reach at its foot. A ptap stripe as tall as the fingers now stands on each side of every sink unit
and joins the rail. Measured on the drawn cell with a KLayout script kept outside the project, the
farthest N+ Activ now lies 6.6 um from a tie; ``signoff run signoff/cmfb.toml`` passes, the wiring
capacitance it extracts rose from 308.0 to 311.3 fF, and ``signoff sim signoff/joids.toml
cmfb_loop --corner tt`` gave a phase margin of 86.9 deg, as before, and a unity-gain frequency of
4.8755 MHz against 4.8762 MHz.
