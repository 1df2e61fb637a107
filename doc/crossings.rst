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

All figures below come from one ``make crossings`` run on the schematic of 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Conversion gain (dB)
     - 11.23
     - 11.59
     - 12.39
   * - Power (mW)
     - 3.78
     - 4.34
     - 4.05
   * - Bandwidth (MHz)
     - 373
     - 396
     - 340
   * - OIP3 at the best code (dBV)
     - 5.2 (code 7)
     - 17.6 (code 3)
     - 16.6 (code 6)
   * - OIP3 gain over code 0 (dB)
     - **1.8**
     - 10.3
     - 10.0
   * - Noise at 1 MHz (nV/rtHz)
     - 6.6
     - 6.2
     - 5.9
   * - CMFB phase margin (deg)
     - 80.5
     - 80.7
     - 76.7
   * - Main tail after both ramps (uA)
     - 1859
     - 1918
     - 1614
   * - Auxiliary Vsd less 4kT/q and 50 mV (V)
     - 0.020
     - 0.135
     - 0.104
   * - Main tail Vds less Vdsat (V)
     - 0.125
     - 0.120
     - 0.229

The OIP3 gain misses at ff_hot_low. There the main pair's a3 with the auxiliary pair off is
-56.7 against about -31 at the other corners, and at the largest code the auxiliary pair still
cancels only 64% of it. Its Vsd exceeds 4kT/q and the swing by only 20 mV. The case is listed in
``signoff/pending`` as ``crossing_ff_hot_low``. Noise misses at every corner, as at tt.
