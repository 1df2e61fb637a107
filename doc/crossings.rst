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

The figures below come from ``make crossings`` of 2026-12-23 on the design of the sign-off run named
in the README (the model's stretch-IIP3 refusal came after it and touches no bench of this table),
with ``ds_pairs``, ``mixer_quad`` and ``lo_buffer`` extracted from their layouts. The bandwidth,
noise and operating-point benches use code 4, as in the sign-off run. In that run the channel
bench did not finish at any crossing within its 30-minute limit, because it ran at the lowest
priority beside the sign-off of the same design. It was run again on its own with
``signoff sim benches/crossings.toml channel --corner ff_hot_low,ss_bcs,ff_wcs``, and its
figures come from that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Conversion gain (dB)
     - 12.89
     - 13.09
     - 14.16
   * - Power (mW)
     - 4.78
     - 5.39
     - 4.86
   * - LO duty cycle and lowest crossing
     - 48.6%, 0.41 VDD
     - 48.8%, 0.43 VDD
     - 49.1%, 0.43 VDD
   * - Bandwidth (MHz)
     - 283
     - 304
     - 272
   * - OIP3 at the best code (dBV)
     - 8.7 (code 7)
     - 24.1 (code 1)
     - 19.1 (code 4)
   * - OIP3 gain over code 0 (dB)
     - 5.1
     - 16.2
     - 11.8
   * - Residual a3 at the best code
     - 20%
     - 2%
     - 5%
   * - OIP3 gain at the fixed code 2 (dB)
     - 1.9
     - 5.1
     - 5.2
   * - OIP3 gain predicted from the DC sweep (dB)
     - 5.2
     - 13.4
     - 12.4
   * - Lowest predicted OIP3 gain, 30 mismatch samples (dB)
     - 4.4
     - 10.9
     - 10.6
   * - IIP2 at the best code, worst and mean of 30 samples (dBm)
     - 31.3, 45.2
     - 37.3, 52.6
     - 34.6, 47.1
   * - Noise at 1 MHz (nV/rtHz)
     - 3.78
     - 3.44
     - 3.37
   * - CMFB phase margin (deg)
     - 87.7
     - 88.3
     - 86.6
   * - Main tail after both ramps (uA)
     - 2871
     - 2871
     - 2406
   * - Auxiliary Vsd less 4kT/q and 50 mV (V)
     - **-0.009**
     - 0.146
     - 0.083
   * - Main tail Vds less Vdsat (V)
     - 0.139
     - 0.140
     - 0.249
   * - CMFB sinks' Vds less Vdsat (V)
     - 0.117
     - 0.257
     - 0.183
   * - CMFB error pair's tail Vds less Vdsat (V)
     - 0.169
     - 0.152
     - 0.297
   * - CMFB sinks' share of the branch current
     - 0.46
     - 0.29
     - 0.40
   * - Sink gate (V)
     - 0.397
     - 0.429
     - 0.364
   * - Error amplifier output device Vds less Vdsat (V)
     - 0.103
     - 0.251
     - 0.193

Every binding row holds at the crossings, with the figures of the drawn cells within a few tenths
of those that the release design gave. The auxiliary pair's headroom still misses its budget at
ff_hot_low by 9 mV at code 4, and it stays listed in ``signoff/pending`` as
``crossing_ff_hot_low``, out of reach after four recorded designs (design failures). The worst
IIP2 sample misses the +40 dBm aim at every crossing, as it does at the sign-off corners.

IQ mode
-------

``make crossings`` also runs the LO cell's benches of the IQ mode on ``benches/crossings_iq.toml``,
which includes ``signoff/joids_iq.toml`` and adds the same three corners. The figures below come
from ``signoff sim benches/crossings_iq.toml lo_phases divider_range --corner
ff_hot_low,ss_bcs,ff_wcs`` of 2026-12-24 on the design of the IQ run, with ``mixer_quad``
extracted as the quads' gate load. The I channel's part of ``make crossings`` was not rerun for
the IQ mode, whose changes to the I channel move only the order of its bias devices.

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
