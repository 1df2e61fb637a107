Crossing corners
================

The sign-off corners pair slow process with low supply and fast process with high supply and
cold. The shortest benches also run once, outside CI, at the crossings that the specification's
ranges allow:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typ
   * - ss_bcs
     - ss
     - 1.20 V
     - 27 C
     - bcs
   * - ff_wcs
     - ff
     - 1.20 V
     - 27 C
     - wcs

You run them with ``make crossings``, which calls ``signoff sim`` on ``benches/crossings.toml``.
That file includes the sign-off configuration and adds the three corners, and it lies outside
``signoff/`` so that CI does not run it.

Results
-------

The figures below come from ``signoff sim benches/crossings.toml oppoint startup cmfb_loop
bandwidth twotone channel noise aux_dc --corner ff_hot_low,ss_bcs,ff_wcs`` of 2026-12-24, the I
channel's part of ``make crossings``, with every leaf of ``joids_i`` extracted from its layout. The
bandwidth, noise and operating-point benches use code 4, as in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Conversion gain (dB)
     - 12.86
     - 13.04
     - 14.13
   * - Power (mW)
     - 4.78
     - 5.39
     - 4.86
   * - LO duty cycle and lowest crossing
     - 48.6%, 0.41 VDD
     - 48.8%, 0.43 VDD
     - 49.1%, 0.43 VDD
   * - Bandwidth (MHz)
     - 282
     - 304
     - 271
   * - OIP3 at the best code (dBV)
     - 9.1 (code 7)
     - 30.2 (code 1)
     - 17.8 (code 4)
   * - OIP3 gain over code 0 (dB)
     - 5.3
     - 22.2
     - 10.5
   * - Residual a3 at the best code
     - 19%
     - 0.5%
     - 7%
   * - OIP3 gain at the fixed code 2 (dB)
     - 1.9
     - 4.8
     - 5.4
   * - OIP3 gain predicted from the DC sweep (dB)
     - 5.5
     - 15.7
     - 10.9
   * - Lowest predicted OIP3 gain, 30 mismatch samples (dB)
     - 4.6
     - 12.4
     - 10.2
   * - IIP2 at the best code, worst and mean of 30 samples (dBm)
     - 35.9, 48.6
     - 39.7, 53.6
     - 37.6, 54.8
   * - Noise at 1 MHz (nV/rtHz)
     - 3.78
     - 3.44
     - 3.37
   * - CMFB phase margin (deg)
     - 87.1
     - 87.9
     - 86.1
   * - Main tail after both ramps (uA)
     - 2871
     - 2871
     - 2406
   * - Auxiliary Vsd less 4kT/q and 50 mV (V)
     - **-0.006**
     - 0.148
     - 0.086
   * - Main tail Vds less Vdsat (V)
     - 0.139
     - 0.140
     - 0.249
   * - CMFB sinks' Vds less Vdsat (V)
     - 0.114
     - 0.255
     - 0.180
   * - CMFB error pair's tail Vds less Vdsat (V)
     - 0.170
     - 0.153
     - 0.297
   * - CMFB sinks' share of the branch current
     - 0.47
     - 0.29
     - 0.41
   * - Sink gate (V)
     - 0.364
     - 0.391
     - 0.332
   * - Error amplifier output device Vds less Vdsat (V)
     - 0.136
     - 0.288
     - 0.226

Every binding row holds at the crossings. The auxiliary pair's headroom still misses its budget
at ff_hot_low, by 6 mV at code 4 (9 mV before the remaining cells were drawn), and it stays listed
in ``signoff/pending`` as ``crossing_ff_hot_low``, out of reach after four recorded designs
(design failures). The worst IIP2 sample misses the +40 dBm aim at every crossing, as it does at
the sign-off corners. The wider sink fingers lowered the sink gate by 30 to 40 mV, which moved
the error amplifier's output margin up by 33 to 37 mV.

IQ mode
-------

``make crossings`` also runs the LO cell's benches of the IQ mode on ``benches/crossings_iq.toml``,
which includes ``signoff/joids_iq.toml`` and adds the same three corners. The figures below come
from ``signoff sim benches/crossings_iq.toml lo_phases divider_range --corner
ff_hot_low,ss_bcs,ff_wcs`` of 2026-12-24 on the design of the IQ run, with ``mixer_quad``
extracted as the quads' gate load. The I channel's part of ``make crossings`` was not rerun for
the IQ mode, whose changes to the I channel move only the order of its bias devices. This part has
not been rerun since ``lo_quadrature`` was drawn and its divider doubled, so its figures are those
of the schematic LO cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Switch threshold (VDD)
     - 0.455
     - 0.569
     - 0.472
   * - Level at which adjacent phases cross (VDD)
     - 0.365
     - 0.463
     - 0.403
   * - Threshold less crossing, at least 0 (V)
     - 0.098
     - 0.127
     - 0.083
   * - Gap, at most 25 ps (ps)
     - 6.8
     - 9.0
     - 4.2
   * - Slowest 10-90% edge at the quad gates (ps)
     - 45.4
     - 49.6
     - 37.7
   * - LO cell's power (mW)
     - 4.19
     - 4.86
     - 5.25
   * - Highest clock at which the divider divides, at least 5 GHz (GHz)
     - 8 (top of the list)
     - 7.5
     - 8 (top of the list)

The divider divides at every step of the bench's list, up to 8 GHz, at ff, 85 C and 1.08 V, and
the parked phases meet their row at all three crossings.
