Design review
=============

The plan of the channel was reviewed before design by readers who had no part in it. The table
keeps each finding that a simulation can show, with the test or run that covers it and its result
on the current schematic. R1 to R9 come from the first review, C1 to C3 from a second review of the
plan. A result names the bench and the run that made it. "CI run" is ``signoff run
signoff/joids.toml`` on this commit, at the four corners of the sign-off configuration.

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
     - Crossover found at all four corners, phase margin 74.3 to 84.1 deg. Output common mode
       within 7 mV of vref at every corner.
   * - R2
     - A one-sided CMFB against a common mode that follows temperature cut the sinks off at
       ff_cold and pushed them toward triode at ss_hot.
     - high
     - vref comes from a replica branch (tail-type PMOS into rppd) with a PMOS clamp, so the
       sinks carry a share of the branch current at every corner.
     - ``oppoint`` at all four corners; goal ``oppoint.sink_p_margin_v`` at least 0.
     - Sink share 0.15 (ss_cold) to 0.35 (ff_cold), sink Vds minus Vdsat 0.199 V or more.
   * - R3
     - Hold-mode mixer gain differs from 2/pi, so gain must be taken at the pins.
     - high
     - ``channel`` divides the output IF bin by the pins' RF bin, both by FFT.
     - ``channel`` at every corner prints ``pin_mv``; model comparison comes with the model.
     - Pin amplitude 6.71 mV of an 8.94 mV source at tt. Model row pending.
   * - R4
     - An auxiliary pair at 4% of the current cancels only a third of a3.
     - high
     - Auxiliary pair 175/0.3 um a side, DAC unit 20 uA, DC sweep of the transfer at every code.
     - ``aux_dc`` at every corner prints a1, a3 and the optimum current against the DAC range.
     - The a3 zero lies at code 5.3 at tt, 2.3 at ss_cold and 1.9 at ff_cold, and past code 7 at
       ss_hot (``opt_in_range`` 0, a printed-only row). See C3.
   * - R5
     - The auxiliary pair's drain capacitance was left out of the output pole.
     - medium
     - Budget 1.0 pF a side.
     - ``bandwidth`` at every corner.
     - 313 MHz (ss_cold) to 420 MHz on the schematic. The extracted core comes with the layout.
   * - R6
     - Fifth order and a single-amplitude search can pick a sweet spot that is not an intercept,
       and a stale run can pass.
     - high
     - Two amplitudes (4 and 8 mV a tone), OIP3 from the fitted cubic term, slope within
       3 +- 0.3 dB/dB, fresh runs only, floor shown from a linear network.
     - ``twotone`` at every corner; unit tests of the fit with a known fifth-order term.
     - Slope refuses codes 5 and 6 at tt and code 2 in the cold. Floor more than 127 dB under
       the best code at every corner.
   * - R7
     - A tail sized at ss_cold leaves saturation at ss_hot.
     - medium
     - Main tail 900/0.5 um at 2 uA/um, sized at ss_hot.
     - ``oppoint`` at ss_hot and ss_cold; goal ``oppoint.tail_main_margin_v`` at least 0.
     - Main tail Vds minus Vdsat 0.070 V at ss_hot, 0.120 V at ss_cold.
   * - R8
     - A stuck or missing start-up device is invisible in every operating point, and a fast ramp
       can start the core without it.
     - medium
     - The injector releases on a long-channel sensor of the bias diode's type, and a 300 kOhm
       pull-up holds the core off without it.
     - ``startup`` at both ramps and every corner prints the injector current; the planted fault
       ``no_startup`` must fail the start-up row.
     - Injector 0.27 nA at tt against 47.5 uA in the bias diode. With the fault applied to a copy,
       ``signoff sim`` of ``startup`` at tt leaves the tail at 0.2 to 0.3 uA after both ramps,
       and the faults check of the CI run passes.
   * - R9
     - A centre tap carrying DC would pull the ``vcm`` divider.
     - low
     - The source's centre tap must carry no DC.
     - ``channel`` prints the shift of ``vcm`` with the source attached.
     - Shift of about 1 nV at tt.
   * - C1
     - At ss_hot the output common mode of 0.58 V left the auxiliary pair about 0.06 V of Vsd.
     - high
     - The vref replica is clamped by a PMOS diode, so the hot common mode is 0.42 V.
     - ``oppoint`` at all four corners; goal ``oppoint.aux_budget_margin_v`` (auxiliary Vsd less
       4kT/q and 50 mV of swing) at least 0.
     - Auxiliary Vsd 0.24 V at ss_hot, margin 0.070 V over the budget. At the crossing corner
       ff_hot_low the margin is 0.020 V.
   * - C2
     - An AC-coupled LNA leaves the pins and pair gates without DC bias.
     - high
     - The leaf ``rf_bias`` ties each pin to ``vcm`` through 5 kOhm of rppd.
     - ``channel_ac`` with 10 pF coupling and the source's tap at ground; goals on its
       conversion gain (at least 8 dB) and on the pins' DC error (at most 10 mV).
     - Conversion gain 12.03 dB at tt and 11.15 dB at ss_hot. Pins within 9 uV of vcm.
   * - C3
     - The plan's 30% residual a3 gives 3.0 dB of OIP3 improvement, not 4 dB.
     - high
     - Budget below 23% for the code error and all other sources together.
     - ``twotone`` at every corner; ``aux_dc`` prints where the optimum falls in the DAC range.
     - Holds for the plan. With a 40 uA unit the cold optimum fell near code 1 and the cold
       corners gave 3.0 and 3.2 dB. With a 20 uA unit the improvement is 5.1 dB (ff_cold) to
       9.2 dB (tt). The crossing corner ff_hot_low gives 1.8 dB and is listed as pending.
