Design review
=============

The plan of the channel was reviewed before design by readers who had no part in it. The table
keeps each finding that a simulation can show, with the test or run that covers it and its result
on the current design. R1 to R9 come from the first review and C1 to C3 from a second review of
the plan. N1 to N5 were measured on the first cut, V1 to V4 come from the review of the revision
that followed it, W1 and W2 from the review of the auxiliary current law before it was built, and
M1 to M4 from the review of the model's plan. That reviewer built throwaway prototypes of the
model's mixer and ran mixer-only transients, wide DC sweeps and noise runs at tt and ss_cold, but
not the full channel with the model in it. S1 to S9 come from the review of the signed-off
channel, which read its netlists, logs and waveforms and the model bench's run folders and ran
scratch decks at tt, ss_cold and ff_cold. T1 to T3 come from the review of the drawn RF path,
which timed the clean-clone sign-off and ran the channel with the schematics and with the drawn
cells side by side. Q1 to Q5 come from the review of the IQ mode's plan, which worked hand
calculations and ran scratch decks of a plain static divider, the LO buffer into one quad, the
bias generator with one and two reference dividers, and two quads driven by 50% and 25% phases.

A result names the run that made it. "Release run" is ``signoff run signoff/joids.toml`` of
2026-12-23 on the design released before ``mixer_quad`` and ``lo_buffer`` were drawn, with
``ds_pairs`` extracted and every other cell from its schematic. "Sign-off run" is the run of
``signoff run`` on every
configuration in ``signoff/``, made by ``.ci/run`` on a clean clone on 2026-12-23, at the four
corners of the sign-off configuration, with ``ds_pairs`` (then 220 fingers of 10 um),
``mixer_quad`` and ``lo_buffer`` extracted from their layouts and every other cell from its
schematic. "Run of 2026-12-24" is the same on the design before the IQ mode, with ``ds_pairs``
redrawn with 13 um fingers and the shortened transients. "IQ run" is the same on the design as
committed here, which adds the IQ mode and its configuration ``signoff/joids_iq.toml``. "Crossing run" is ``make crossings`` on the release design, whose figures are in
``doc/crossings.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - The CMFB sensed the output divided toward 0.25 V but compared it with a 0.45 V reference,
       so the loop aimed at 0.81 V and cut the sinks off.
     - high
     - Sense and reference pass through the same rppd ratio (0.555) before the PMOS error pair.
     - ``cmfb_loop`` at every corner; ``oppoint`` prints the output common mode, the reference
       and each sink's Vds and current.
     - Release run: crossover at all four corners, phase margin 85.9 to 91.1 deg. Output common
       mode within 3 mV of vref at every corner.
   * - R2
     - A one-sided CMFB against a common mode that follows temperature cut the sinks off at
       ff_cold and pushed them toward triode at ss_hot.
     - high
     - vref comes from a replica branch (tail-type PMOS into rppd) with a PMOS clamp, so the
       sinks carry a share of the branch current at every corner.
     - ``oppoint`` at all four corners; row ``sink_headroom`` at least 0.
     - Release run: sink share 0.14 (ss_cold) to 0.36 (ff_cold), sink Vds minus Vdsat 0.197 V
       or more.
   * - R3
     - Hold-mode mixer gain differs from 2/pi, so gain must be taken at the pins.
     - high
     - ``channel`` divides the output IF bin by the pins' RF bin, both by FFT.
     - ``channel`` at every corner prints ``pin_mv``; the model comparison comes with the model.
     - Release run: pin amplitude 6.40 mV of an 8.94 mV source at tt. Model row pending.
   * - R4
     - An auxiliary pair at 4% of the current cancels only a third of a3.
     - high
     - Auxiliary pair 300/0.13 um a side, DAC of a base and equal steps, DC sweep of the
       transfer at every code (see N2).
     - ``aux_dc`` at every corner; row ``aux_gain`` on the predicted OIP3 gain at the best code.
     - Release run: the a3 zero lies between codes 0 and 7 at the four corners, predicted OIP3
       gain 10.9 dB (ff_cold) to 13.7 dB.
   * - R5
     - The auxiliary pair's drain capacitance was left out of the output pole.
     - medium
     - Budget 1.0 pF a side.
     - ``bandwidth`` at every corner, on the extracted core.
     - Release run: 235 MHz (ss_cold) to 332 MHz.
   * - R6
     - Fifth order and a single-amplitude search can pick a sweet spot that is not an intercept,
       and a stale run can pass.
     - high
     - Two amplitudes (2 and 4 mV a tone), OIP3 from the fitted cubic term, slope within
       3 +- 0.3 dB/dB, fresh runs only, floor shown from a linear network.
     - ``twotone`` at every corner; unit tests of the fit with a known fifth-order term.
     - Release run: every code has a valid slope at the four corners, floor at least 127 dB
       under the best code.
   * - R7
     - A tail sized at ss_cold leaves saturation at ss_hot.
     - medium
     - Main tail 1350/0.5 um at 2 uA/um, sized at ss_hot.
     - ``oppoint`` at ss_hot and ss_cold; row ``tail_headroom`` at least 0.
     - Release run: main tail Vds minus Vdsat 0.085 V at ss_hot, 0.142 V at ss_cold.
   * - R8
     - A stuck or missing start-up device is invisible in every operating point, and a fast ramp
       can start the core without it.
     - medium
     - The injector releases on a long-channel sensor of the bias diode's type, and a 300 kOhm
       pull-up holds the core off without it.
     - ``startup`` at both ramps and every corner prints the injector current; the planted fault
       ``no_startup`` must fail the start-up row.
     - Release run: injector 0.28 nA at tt against 47 uA in the bias diode, at most 0.55 nA at
       every corner. The faults check of the run passes.
   * - R9
     - A centre tap carrying DC would pull the ``vcm`` divider.
     - low
     - The source's centre tap must carry no DC.
     - ``channel`` prints the shift of ``vcm`` with the source attached.
     - Release run: shift of about 5 nV at tt.
   * - C1
     - At ss_hot the output common mode of 0.58 V left the auxiliary pair about 0.06 V of Vsd.
     - high
     - The vref replica is clamped by a PMOS diode, so the hot common mode is 0.41 V.
     - ``oppoint`` at all four corners; row ``aux_headroom`` (auxiliary Vsd less 4kT/q and
       50 mV of swing) at least 0.
     - Release run: auxiliary Vsd 0.243 V at ss_hot, 0.070 V over the budget. See W2 for the
       crossing.
   * - C2
     - An AC-coupled LNA leaves the pins and pair gates without DC bias.
     - high
     - The leaf ``rf_bias`` ties each pin to ``vcm`` through 5 kOhm of rppd.
     - ``channel_ac`` with 10 pF coupling and the source's tap at ground; rows on its conversion
       gain (at least 8 dB) and on the pins' DC error (at most 10 mV).
     - Release run: conversion gain 13.59 dB at tt and 12.41 dB at ss_hot. Pins within 15 uV of
       vcm.
   * - C3
     - The plan's 30% residual a3 gives 3.0 dB of OIP3 improvement, not 4 dB.
     - high
     - Budget below 23% for the code error and all other sources together.
     - ``twotone`` at every corner prints the residual a3 at the best code
       (``a3_residual_pct``).
     - Release run: residual 4.0% (ss_hot) to 10.4% (ff_cold) on the extracted core, OIP3 gain
       9.0 dB (ss_cold) to 12.7 dB.
   * - N1
     - Noise at 1 MHz was 6.06 nV/rtHz at tt, 64% of it the main pair's flicker noise.
     - high
     - Main pair 780/0.65 um (507 um^2) at 2.65 mA, loads 0.47 kOhm, CMFB sinks 160/2 um.
     - ``noise`` at tt (row ``noise``), and a printed-only row at every corner.
     - Release run: 3.41 nV/rtHz at tt, 2.83 to 3.99 nV/rtHz over the corners.
   * - N2
     - The DC a3 zero fell near code 2 in the cold and past code 7 at ss_hot, and no code
       reached it at ff, 85 C, 1.08 V.
     - high
     - DAC unit from a bias core whose degenerated device is a replica of the main pair, a
       shorter auxiliary pair, and a base of two units under codes 1 to 7 (see V3 and V4).
     - ``aux_dc`` at every corner and crossing; ``twotone`` at every corner.
     - Release run: best codes 1 (ff_cold) to 4 (ss_hot) by ``twotone``. Crossing run:
       code 7 at ff_hot_low, 1 at ss_bcs and 4 at ff_wcs.
   * - N3
     - The cancellation depends on the match of the two pairs and of the DAC units, and only
       the offset had a mismatch run.
     - medium
     - The DC sweep runs 30 fixed-seed mismatch samples at tt and at ss_cold.
     - Row ``aux_gain_mismatch``: each sample's best code keeps at least 4 dB of predicted
       OIP3 gain.
     - Release run: lowest sample 8.5 dB (ss_cold, sample 26). The offset row has sigma
       1.39 mV and mean 0.05 mV over its 30 samples.
   * - N4
     - ``make channel`` ran without installing the Python packages that its scripts import.
     - low
     - One ``deps`` target, on which every simulating and testing target depends.
     - ``make channel`` in a clean clone with an empty HOME and a Python without numpy;
       ``.ci/run`` in a clean clone.
     - Both ran and installed numpy, scipy and pytest first.
   * - N5
     - The two-tone decks were built from strings inside the search script.
     - low
     - ``benches/twotone.sp`` and ``benches/twotone_floor.sp`` are plain decks with the code and
       the tone amplitude as parameters. The script runs them and measures.
     - Unit tests of the driver deck; ``twotone`` at every corner.
     - Release run: ``twotone`` passes at the four corners.
   * - V1
     - Quieter sinks at a lower gm/Id raise their gate past 0.6 V, where the error amplifier's
       output device leaves saturation at ss_hot.
     - high
     - Sinks grew in area at a lower current density, so their gate falls. The error pair's
       mirror keeps the sinks' L and density.
     - ``oppoint`` prints ``sink_gate_v`` and ``amp_out_margin_v``; ``cmfb_loop`` at every
       corner.
     - Release run: sink gate 0.36 to 0.40 V, output device 0.19 V or more over its Vdsat,
       crossover at every corner.
   * - V2
     - At the planned sizes the noise budget closed only 5% under the limit.
     - medium
     - Main pair above 450 um^2, quieter sinks.
     - ``noise`` prints its five largest contributors.
     - Sign-off run at tt: the drawn core 2.75 nV/rtHz (65% of the power), each source
       resistor 0.90, each switch of the conducting diagonal 0.70.
   * - V3
     - A PTAT share cannot give the auxiliary current its temperature law, and a difference of
       two currents multiplies every error in the cold.
     - high
     - The DAC copies pbias from a bias core whose degenerated device has the main pair's L and
       current density, built from one resistor type and one mirror. The shorter auxiliary pair
       needs a ratio to the main current that rises 2.0 times from ss_cold to ss_hot, where the
       first cut's pair needed about 4 times.
     - ``aux_dc`` at every corner and crossing, and its mismatch row at tt and ss_cold.
     - Release run: see N2 and N3.
   * - V4
     - One code from either end is too weak a rule, because the auxiliary pair's own a1 loss
       tightens the residual a3 budget.
     - high
     - Every corner and crossing is judged on OIP3 gain. Code 000 stays off and codes 1 to 7
       are a base of two units plus one unit a step.
     - Row ``aux_gain`` (at least 4.5 dB predicted) at every corner, ``twotone`` (at least
       4 dB) at every corner, ``make crossings``.
     - Release run: predicted 10.9 dB or more, ``twotone`` 9.0 dB or more. Crossing run:
       predicted 5.2 dB or more, ``twotone`` 5.1 dB or more (ff_hot_low). On the schematic the
       prediction reads up to 4.7 dB high beside the a3 zero (see the design failures and M2).
   * - W1
     - At ff, 85 C and 1.08 V the main pair's a3 with the auxiliary pair off was 3.5 times that of
       tt, and code 7 predicted only 2.0 dB of OIP3 gain.
     - high
     - The vref clamp was doubled, so the output sits 30 mV lower there, and the sinks and the
       DAC unit grew.
     - ``aux_dc`` and ``twotone`` in the crossing run.
     - Crossing run: a3 with the pair off -76 at ff_hot_low, OIP3 gain 5.1 dB at code 7 with
       20% residual a3, lowest of 30 mismatch samples 4.4 dB predicted.
   * - W2
     - At ff, 85 C and 1.08 V the short auxiliary pair had 0.125 V of Vsd at code 4, 48 mV under
       the headroom budget.
     - medium
     - The same lower hot common mode.
     - ``oppoint`` in the crossing run.
     - Crossing run: auxiliary Vsd 0.164 V, 9 mV under the budget at code 4. A lower common mode
       met it and cost OIP3 gain there (design failures), so it is listed as out of reach.
   * - M1
     - The planned model two-tone levels (50 to 200 mV of EMF a tone) drive the baseband nodes to
       277 mV, far outside the +-40 mV that a3 was fitted over. Beside the best code the fifth
       order takes over above about 12 mV a tone at the baseband (a quasi-static analysis of a
       +-0.4 V DC sweep gives -0.6 to -5.6 dBm at tt against +9.0 dBm from the cubic), and the
       slope check cannot see it on a pure cubic.
     - high
     - The model's tones are 5, 10 and 14 mV of EMF a tone. The bench fails if both tones
       together reach past the DC sweep at the baseband, and if the model's floor (the same run
       with every a3 at zero) is within 20 dB of the product.
     - ``model`` prints ``tone_bb_peak_mv`` and ``tone_floor_margin_db``;
       ``test_model_gives_its_polynomial`` runs the compiled model against a known cubic.
     - Release run: peak 18.5 to 20.3 mV against the +-40 mV sweep, floor 35 dB or more under
       the product, IM3 slope 2.96 to 2.99. The datasheet states where the fifth order takes over.
   * - M2
     - Beside the a3 zero the DC sweep's a3 at the best code is not the one that the channel shows
       with the mixer's source impedance (4.73 against 1.68 at ss_cold), so the model's IIP3
       would be mostly fit error.
     - medium
     - The best code's a3 comes from two tones of 2 and 4 mV through the transconductor behind
       50 ohm and a resistor equal to the fitted switch resistance, with the quad attached and
       off, referred to the baseband by the DC sweep's a1. The other codes keep the DC sweep.
     - ``model`` prints ``a3_dc_best`` and ``a3_tones_best``.
     - Release run: a3 -1.79 (tt), -1.47 (ss_hot), 4.92 (ss_cold) and 4.36 (ff_cold) against
       -2.22, -1.59, 1.68 and 2.90 from the DC sweep. Run by hand on the same netlists, the
       stand-in gave -1.727 at tt and 4.762 at ss_cold against -1.731 and 4.726 from
       ``twotone``.
   * - M3
     - The first-order LO lag gives the right conversion gain but a slightly wider conduction
       window, so the model loads its pins too much (0.800 against 0.828 of the EMF at ss_cold in
       the reviewer's mixer-only runs) and an IIP3 quoted against the EMF reads a little high.
     - low
     - None. The error on the row is 0.1 dB or less, and the pins' shortfall is given in the
       datasheet.
     - Row ``model_cg`` at the four corners; ``model`` prints both pin amplitudes.
     - Release run: cg error 0.02 to 0.10 dB, model pins 1.8 to 3.8% under the transistors'.
   * - M4
     - Under the planned fault (lo_n in phase with lo_p) every switch conducts with the LO
       static, so a noise fit referred through the channel's baseband nodes would divide two
       leftovers of 1e-14 V.
     - low
     - The transconductor's input noise is fitted on its own block run (ideal drive at the
       baseband, no mixer), and the model's noise is referred by its own a1.
     - Fault ``tests/faults/lo_extra_inverter.patch`` must fail ``model_cg``, which needs every
       block run and fit to finish.
     - Release run: under the fault cg_error_db reads 11.9 to 21.2 dB at the four corners, and
       every block run and fit finished. By hand at tt
       (``signoff sim signoff/joids.toml model --corner tt`` on a patched copy) the transistor
       channel fell to -3.39 dB, the model kept 13.61 dB, and cg_error_db read 17.0 dB. The
       model's noise matches the ``noise`` bench within 0.3% at the four corners.
   * - S1
     - The model switched its LO phases at the clock's zero crossing, while the buffer delays the
       clock by 127 to 279 ps, so the model's IF output was 82 to 179 degrees away from the
       transistors' while the magnitude-only row read under 0.1 dB.
     - high
     - Four continuous stages of a logistic and a lag in the model's LO path, the last one with
       its own threshold, rise and fall, fitted at each corner to the LO block run's rising and
       falling delays and edges. A second transconductor pole fitted in magnitude and phase.
     - Rows ``model_phase`` (at most 5 deg) and ``model_vector`` (at most 6%) at every corner;
       the model bench prints both LO delays on the channel stimulus.
     - Sign-off run: LO delay 114 to 261 ps on transistors, model within 0.7 ps; phase error 1.5 to 3.0 deg, vector error 2.7 to 5.4%.
   * - S2
     - Referred to each run's own pins, the model row hid its heavier pin loading. The model's pins
       read 2 to 4% low and its output over the source EMF was 0.18 to 0.41 dB low.
     - medium
     - The last LO stage's own rise, fall and threshold narrow the model's conduction window as
       the buffer's does (design failures), and the model bench prints output over EMF for both.
     - Row ``model_cg_emf`` (at most 0.5 dB, aim 0.2) at every corner.
     - Sign-off run: output over EMF within 0.03 to 0.12 dB of the transistors', model pins 0.5 to 0.8% under theirs.
   * - S3
     - The model's switches followed V(lo, vcm), so its mixer was linear, and no transistor run
       checked the in-band IIP3. A scratch run gave 7 to 10 dB more IM3 on transistors at code 2.
     - medium
     - Each model switch conducts on its gate against the mean of its own channel terminals, with
       a body factor fitted from gate sweeps at two channel voltages. A transistor in-band
       two-tone bench at tt (tones 20 and 30 MHz above the LO) runs beside the model.
     - Row ``model_iip3`` at tt (at most 1 dB), with the auxiliary pair off; the best code's
       transistor intercept in ``signoff/pending``.
     - Sign-off run: code 0 at tt, transistors -2.5 dBm, model -3.0 dBm, 0.50 dB apart, slopes 3.10 and 3.00 dB/dB. At code 2 the transistors give no intercept with a 3 dB/dB
       slope above the bench's -92 dBc floor. The product at the baseband nodes stands 23 to
       28 dB under the output's, so the extra IM3 is the transconductor's fifth order, which the
       model leaves out (three attempts in the design failures).
   * - S4
     - The model fault was caught by the gain row anyway, and a fault that only adds LO delay
       passed every model row.
     - medium
     - The first fault is kept and now patches both the schematic and the layout of
       ``lo_buffer``. A second fault adds an inverter pair on both LO lines between the buffer and
       the quad, which the LO block run does not see.
     - Faults ``lo_extra_inverter`` (``model_cg``) and ``lo_delay_pair`` (``model_phase``).
     - Sign-off run: ``lo_delay_pair`` failed ``model_phase`` at every corner
       with 27 to 64 deg while ``model_cg`` read 0.03 to 0.08 dB. Under ``lo_extra_inverter``
       the gain error read 12.9 to 22.3 dB, but the ss_hot run exited on the model's stretch
       IIP3 check, so the run counted that fault as not caught. The model bench now refuses that
       stretch figure alone.
   * - S5
     - ``cout`` subtracted a load typed into the script, the best code's a3 came from two tones
       and the others from the DC sweep, and two tests only inverted their own construction.
     - low
     - The load is read from the block deck, every code's a3 comes from transconductor tones 20
       and 30 MHz behind the source and switch resistance, and the phase and EMF gain are tested
       against phasors of known answer.
     - ``test_phasor_comparison_with_known_answers``, ``test_phase_wraps_and_keeps_its_sign``,
       ``test_output_load_is_read_from_the_bench``, ``test_compiled_lo_chain_matches_its_fit``.
     - Passed in the sign-off run's pytest. The model bench prints each code's a3 both ways.
   * - S6
     - IIP2 was never checked, and the auxiliary pair lowers it (27.2 dBm worst at ss_cold,
       code 4).
     - high
     - ``aux_dc`` prints IIP2 at each sample's best code and with the pair off. The auxiliary
       pair's area was not changed.
     - Stretch rows ``iip2`` (worst sample) and ``iip2_mean`` at tt and ss_cold.
     - Sign-off run: worst +36.6 dBm (tt) and +32.6 dBm (ss_cold), median +49.6 and +47.3 dBm,
       pair off worst +44.2 and +42.5 dBm. The worst sample misses the +40 dBm aim and is listed.
   * - S7
     - Unequal last-stage edges and a 0.42 VDD crossing put about -41.5 dBm of 2xLO common mode
       on each pin.
     - medium
     - The channel bench prints LO and 2xLO, differential and common mode. Two last-stage sizes
       that equalised the edges moved the crossing to or above mid-rail and were not kept.
     - Stretch row ``lo2_emission`` (at most -55 dBm).
     - Sign-off run: 2xLO common mode -44.7 dBm (tt) to -42.1 dBm (ss_hot), LO common mode
       -85.5 dBm or less, LO differential -68.6 dBm or less from the drawn cells' asymmetry.
       Listed as missed.
   * - S8
     - Four device comments contradicted the runs, and the CMFB tail headroom and the sinks' share
       had no row.
     - low
     - The comments give the figures of ``oppoint``. The CMFB tail read -23 mV at ss_hot once
       printed, so it grew from 4/1 to 16/1 um.
     - Rows ``cmfb_tail_headroom`` and ``sink_share`` in ``oppoint``.
     - Sign-off run: CMFB tail margin 0.094 V (ss_hot) or more, sink share 0.14 (ss_cold) to
       0.36 (ff_cold), clamp 20 to 25% of the replica at three corners, start-up pull-up 1.0 to
       2.7 uA, base switch 18 to 36 mV.
   * - S9
     - The sign-off's values table reads "schematic" for rows simulated on extracted cells.
     - tool
     - A pending row whose reason starts with "tool:". The datasheet script reads each run's
       ``cells.spice`` and names the extracted cells in its source column.
     - ``values_netlist_column`` in ``signoff/pending``; ``test_core_source``.
     - Sign-off run: every ``cells.spice`` holds ``ds_pairs``, ``mixer_quad`` and ``lo_buffer``
       as Magic extracted them.
   * - T1
     - The channel transients ran 130 ns at a fixed 2 ps step, three times the record that their
       figures need, in ``channel``, ``channel_ac`` and the model bench at every corner and again
       in each LO fault.
     - high
     - The channel transients settle 10 ns and keep one IF period (60 ns at 2 ps), and the code
       search settles 100 ns at a 0.5 ns step, from a convergence study that holds each figure's
       change to a tenth of its margin. The step stays at 2 ps, because 3 ps already moved the IF
       phase by 0.075 deg at ss_cold, over twice what the vector error row can spare.
     - ``make convergence``; the study in Bench settings; the CI time in the README.
     - Study on this design: the chosen channel setting moved every figure by 0.0019 deg and
       0.0012 dB at most over the four corners and ran in 104 to 116 s against 222 to 243 s. The
       code search moved the OIP3 gain by 0.13 dB at most in half the time. Run of 2026-12-24:
       the whole ``.ci/run`` took 19 min 3 s against 71 min in the sign-off run, with SIGNOFF PASS on every
       configuration, and 21 min 19 s with the same figures on the last code commit; the
       15-minute aim is missed by 4 to 6 minutes (README).
   * - T2
     - The fingers of ``ds_pairs`` were 220 of the channel's 323 MOS devices, and the transient's
       cost follows the device count.
     - high
     - ``ds_pairs`` is drawn with 13 um main and 12.5 um auxiliary fingers (172 devices). Fingers
       of 26 and 25 um (88 devices) raised the PMOS threshold in the kit's model and left the main
       tail 5 mV over its Vdsat at ss_hot, so they were not kept (design failures). The gate
       resistance is stated beside each device (0.78 ohm a main device, 9.3 ohm an auxiliary
       device, 39 ohm a switch).
     - The extracted device count; the channel's time at tt before and after.
     - ``signoff sim signoff/joids.toml channel --corner tt`` alone: 343 s before, 242 s after the
       redraw, both with the 130 ns record. Run of 2026-12-24: 275 MOS devices in the channel's
       ``cells.spice``, ``ds_pairs`` signed off with its LVS fault caught.
   * - T3
     - Each LO fault reran the whole model bench (811 and 774 s).
     - medium
     - The locked limits hold ``model_cg`` as ``model.cg_error_db`` and the stretch in-band IIP3
       as ``model.iip3_dbm``, so the model's two tones cannot leave the bench named ``model``, and
       the model fault, aimed at ``model_cg``, still reruns it whole. A second bench for the phase
       rows would add a transistor channel run at every corner of the sign-off to spare the phase
       fault the model's tones. The bench is shortened instead: its transistor and model channel runs take the 60 ns record,
       and its transconductor tones settle 50 ns in place of 100 ns (Bench settings). The channel
       bench also gives the baseband nodes a nodeset, since under ``lo_extra_inverter`` the
       transistor channel lost its operating point at ff_cold (design failures).
     - Both LO faults caught at every corner; the phase fault leaves the gain rows met.
     - Run of 2026-12-24: ``lo_extra_inverter`` failed ``model_cg`` at every corner with 13.1 to
       22.0 dB, and ``lo_delay_pair`` failed ``model_phase`` at every corner with 27 to 64 deg
       while ``model_cg`` read 0.03 to 0.08 dB. The faults check took 419 s.
   * - Q1
     - A parked clock gives a holding static latch a DC solution at its trip point, which the
       operating point can find without a warning, with every phase near ground and both quads
       open.
     - high
     - ``lo_quadrature`` has a static set input ``lo_rst``, gated so that it acts only on the
       latch that is holding. With it asserted, the clock parked high leaves lo0 high and the
       clock parked low leaves lo90 high. Every IQ bench asserts it at the start, and the
       image-rejection deck runs one operating point for each channel.
     - Rows ``lo_park_chosen`` (at least 0.95 VDD) and ``lo_park_others`` (at most 0.05 VDD) at
       every corner, read from a transient 2 ns after the set; the image-rejection deck refuses
       a sample whose parked phases are not so.
     - IQ run: the chosen phase at 1.00 VDD and the others at most 6e-8 VDD at every corner. All
       30 image-rejection samples parked as required.
   * - Q2
     - The LO power budget left out the buffers' own capacitance, and a 40 ps edge would take the
       IQ mode past 12 mW.
     - high
     - The LO's edges are held at about 60 ps at ss_cold by the gap, and the IQ power has a row
       at tt.
     - Row ``iq_power`` at tt (at most 12 mW); ``lo_phases`` prints edges, overlap, gap and the
       LO's own power at every corner.
     - IQ run: 11.84 mW at tt, of which the LO cell takes 5.03 mW (the plan had 4.2). The slowest
       edge is 57.6 ps at ss_cold and 63.6 ps at ss_hot, the gap 3.6 to 19.7 ps and the overlap
       margin 97 mV or more.
   * - Q3
     - The 25% LO raises the gain over the source EMF by about 2.5 dB but the gain from the pins by
       only 0.2 to 0.6 dB.
     - medium
     - The aim at the worst corner is 12.5 dB from the pins, and the gain over the EMF is printed
       beside it.
     - ``iq_channel`` prints both gains of each channel at every corner; rows ``iq_cg_i`` and
       ``iq_cg_q`` (at least 8 dB) and stretch rows at 12.5 dB.
     - IQ run: from the pins 13.71 dB at tt and 12.83 dB at the worst corner (ss_hot), over the EMF
       12.92 and 12.33 dB. The I channel reads 13.63 and 10.59 dB at tt in the same run.
   * - Q4
     - The full IQ transient is too long to rerun at every corner for a planted fault.
     - high
     - The swapped-LO fault is aimed at ``iq_sign``, a 20 ns transient with the tone 250 MHz above
       the LO at a 5 ps step. ``iq_channel`` keeps the I channel's 60 ns record and saves only the
       nodes that the script reads.
     - Fault ``iq_swapped_lo`` (``spec:iq_sign``); the run times in the README.
     - IQ run: ``iq_swapped_lo`` failed ``iq_sign`` at every corner with -90.07 to -90.00 deg, in
       113 s. ``iq_channel`` took 363 to 380 s a corner and ``iq_sign`` 76 to 123 s.
   * - Q5
     - Two CMFB reference dividers on one replica pull vref down by 32 mV at tt and 65 mV at
       ss_cold.
     - medium
     - ``cm_reference`` is its own leaf, one for each CMFB, in ``joids_i`` too.
     - ``iq_channel`` prints each channel's output common mode against its own vref; the I
       channel's rows at every corner.
     - IQ run: each channel's output common mode within 2.2 to 2.8 mV of its own vref at every
       corner, vref 0.4103 V at tt as in the I channel. Every row of the I channel held.
