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

All figures below come from one ``make crossings`` run of 2026-12-23, on the design of the
sign-off run named in the README, with ``ds_pairs`` extracted from its layout. The bandwidth, noise
and operating-point benches use code 4, as in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Conversion gain (dB)
     - 12.82
     - 13.01
     - 14.09
   * - Power (mW)
     - 4.89
     - 5.48
     - 5.00
   * - Bandwidth (MHz)
     - 280
     - 300
     - 270
   * - OIP3 at the best code (dBV)
     - 8.7 (code 7)
     - 23.8 (code 1)
     - 19.2 (code 4)
   * - OIP3 gain over code 0 (dB)
     - 5.1
     - 15.9
     - 11.9
   * - Residual a3 at the best code
     - 20%
     - 2%
     - 5%
   * - OIP3 gain at the fixed code 2 (dB)
     - 1.9
     - 5.1
     - 5.1
   * - OIP3 gain predicted from the DC sweep (dB)
     - 5.2 (code 7)
     - 13.3 (code 1)
     - 12.5 (code 4)
   * - Lowest predicted OIP3 gain, 30 mismatch samples (dB)
     - 4.4
     - 10.8
     - 10.6
   * - Noise at 1 MHz (nV/rtHz)
     - 3.78
     - 3.45
     - 3.38
   * - CMFB phase margin (deg)
     - 87.8
     - 88.4
     - 86.7
   * - Main tail after both ramps (uA)
     - 2871
     - 2871
     - 2406
   * - Auxiliary Vsd less 4kT/q and 50 mV (V)
     - **-0.009**
     - 0.145
     - 0.083
   * - Main tail Vds less Vdsat (V)
     - 0.139
     - 0.140
     - 0.249
   * - Sink gate (V)
     - 0.397
     - 0.429
     - 0.364
   * - Error amplifier output device Vds less Vdsat (V)
     - 0.101
     - 0.250
     - 0.192

The OIP3 gain now holds at every crossing. At ff_hot_low the best code is the top one, and the
residual a3 there is 20%, so that corner has little range left above it. The auxiliary pair's
headroom misses its budget at ff_hot_low by 9 mV at code 4. A fourth design, with a vref clamp
of 10/0.5 um, met it there (+13 mV) but cut the OIP3 gain to 4.1 dB and the lowest predicted
mismatch sample to 3.3 dB in its own ``make crossings`` run, so the clamp stayed at 6/0.5 um. The
headroom is listed in ``signoff/pending`` as ``crossing_ff_hot_low``, out of reach. The first cut's crossing run gave an OIP3 gain of 1.8 dB at ff_hot_low,
and the three attempts that raised it are in ``doc/design_failures.rst``.
