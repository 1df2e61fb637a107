Bench settings
==============

The channel's transients set the sign-off's run time, so their records and steps come from a
convergence study. A setting is kept when each figure that a row holds moves by under a tenth of
that row's margin at its worst corner, against a reference with a longer record, more settling and
the finest step.

.. list-table::
   :header-rows: 1

   * - Transient
     - Benches
     - Tran line
     - Window
   * - Channel, LO running
     - ``channel``, ``channel_ac``, and the transistor and model channel runs of ``model``
     - ``tran 2p 60n 0 2p``
     - 10 to 60 ns, one IF period
   * - Code search, clock parked
     - ``twotone``, every code and its floor
     - ``tran 0.1n 1.1u 0 0.5n``
     - 100 ns to 1.1 us, one period of the 1 MHz tone spacing
   * - Transconductor tones, every code
     - ``model`` and ``model_inband`` (block runs)
     - ``tran 0.1n 150n 0 0.1n``
     - 50 to 150 ns, one period of the 10 MHz spacing
   * - Model's in-band tones
     - ``model``
     - ``tran 5p 1.2u 0 5p``
     - 200 ns to 1.2 us, one period of the 1 MHz spacing
   * - Transistor in-band tones
     - ``model_inband``
     - ``tran 2p 130n 0 2p``
     - 30 to 130 ns, one period of the 10 MHz spacing

A window must hold whole cycles of every tone that it measures, so the channel's 50 ns window
(20 MHz IF, 2 GHz LO, 2.02 GHz RF and 4 GHz) and the code search's 1 us window (10 and 11 MHz)
are the shortest ones. Only the settling and the step were free. The model's and the
transistors' in-band tones kept their settings, because the study found nothing shorter that
held their figures. The model bench's other block runs (switch sweep, LO, AC and noise, DC sweep)
take under 10 s each and were not studied.

Study
-----

The study of the channel and the code search ran on this design on 2026-12-24. ``signoff sim signoff/joids.toml channel channel_ac
--corner tt,ss_hot,ss_cold,ff_cold -j 8`` and ``signoff sim signoff/joids.toml twotone`` at the
same corners wrote the decks, and ``python3 -m measurement.convergence`` reran each deck with every
tran line below, 8 runs at a time, one thread each. ``make convergence`` repeats these steps for
every study on this page. The
tables give the largest change of each figure over the four corners against the reference's last
window. Times are of one ngspice run with 8 running side by side.

Channel (``channel`` at the four corners, reference ``tran 2p 130n 0 2p`` from 80 ns)

.. list-table::
   :header-rows: 1

   * - Figure
     - Tenth of its margin
     - 60 ns, 2 ps, from 10 ns
     - 60 ns, 3 ps
     - 60 ns, 4 ps
     - 60 ns, 6 ps
   * - Conversion gain
     - 0.44 dB
     - 0.0012 dB
     - 0.0007 dB
     - 0.0010 dB
     - 0.0014 dB
   * - Output over EMF (model rows)
     - 0.038 dB
     - 0.0012 dB
     - 0.0017 dB
     - 0.0049 dB
     - 0.012 dB
   * - IF phase against the EMF (model rows)
     - 0.032 deg
     - 0.0019 deg
     - 0.075 deg
     - 0.19 deg
     - 0.40 deg
   * - Supply current
     - 0.24 mA
     - 0.0004 mA
     - 0.0015 mA
     - 0.0023 mA
     - 0.0022 mA
   * - 2xLO common mode at the pins
     - printed
     - 0.0013 dB
     - 0.099 dB
     - 0.21 dB
     - 0.28 dB
   * - Wall time of one run
     -
     - 104 to 116 s
     - 80 to 84 s
     - 66 to 69 s
     - 51 to 63 s

The reference took 222 to 243 s. The IF phase is the tightest figure. A step above 2 ps moves the
LO edges at the quad by a fraction of a picosecond, and the IF phase follows them at 0.72 deg a
picosecond. The model's vector error row has 0.56% of margin at ss_hot, and a tenth of it is
0.032 deg of phase, which only the 2 ps step keeps. Settling from 5 ns in place of 10 ns moved the
phase by 0.009 deg at ss_hot, so the window starts at 10 ns. The LO common mode at the pins
(-85 to -90 dBm, printed only) moved by up to 0.26 dB with the window's start. The
capacitively coupled source of ``channel_ac`` moved its gain by 0.0004 dB at most at the chosen
setting.

Code search (``twotone`` at the four corners, reference ``tran 0.1n 1.2u 0 0.2n`` from 200 ns)

.. list-table::
   :header-rows: 1

   * - Figure
     - Tenth of its margin
     - 1.2 us, 0.2 ns, from 100 ns
     - 1.1 us, 0.5 ns, from 100 ns
     - 1.1 us, 0.5 ns, from 50 ns
     - 1.1 us, 1 ns, from 100 ns
   * - OIP3 gain at the best code
     - 0.46 dB
     - 0.024 dB
     - 0.13 dB
     - 0.15 dB
     - 0.37 dB
   * - Best code's IM3 slope
     - 0.013
     - 0.0006
     - 0.026, toward 3
     - 0.018
     - 0.082
   * - Best code
     -
     - same
     - same
     - same
     - same
   * - Wall time of the longer deck (4 codes, 2 levels)
     -
     - 127 to 131 s
     - 60 to 69 s
     -
     - 38 to 41 s

The slope's margin is that of the best code at tt (3.17 against 3.3). Every change of a slope in
the chosen setting was under 0.003, except at ss_hot, where the best code's slope moved from 3.16
toward 3.0. The best code's OIP3 moved by 0.13 dB at most, against a tenth of its margin of 1.2 dB.
The floor run is a linear network, whose product lies at -195 to -250 dBc, the arithmetic floor of
the FFT, so its margin moves by tens of dB with any setting. It stood 86 dB or more over the best
code's product in every run, against the 20 dB that the bench asks.

Model bench and in-band bench (``python3 -m measurement.convergence`` on the ``model`` run folders
at the four corners and the ``model_inband`` run folder at tt of a clean-clone ``.ci/run`` of this
design, 8 runs at a time)

.. list-table::
   :header-rows: 1

   * - Runs
     - Setting tried
     - Largest change against the reference
     - Wall time of one deck
   * - Transconductor tones, reference ``tran 0.1n 200n 0 0.1n`` from 100 ns
     - 150 ns at 0.1 ns, from 50 ns (kept)
     - best code's a3 by 0.25% (ss_cold), predicted OIP3 gain by 0.012 dB, same best codes
     - 10 to 13 s for 200 ns
   * -
     - 150 ns at 0.25 ns
     - best code's a3 by 7% (ss_hot), predicted OIP3 gain by 0.30 dB
     - 4 to 5 s
   * -
     - 150 ns at 0.5 ns
     - best code's a3 by 11% (tt), predicted OIP3 gain by 0.52 dB
     - 3 to 5 s
   * - Model's tones, reference ``tran 5p 1.2u 0 5p`` from 200 ns
     - 1.1 us at 5 ps, from 100 ns
     - IIP3 by 0.023 dB, floor margin by -1.1 to +2.3 dB
     - 12 to 25 s against 13 to 26 s
   * -
     - 1.1 us at 10 ps and at 20 ps
     - IIP3 by 0.13 and 0.23 dB, floor margin by up to 15 dB
     - 12 to 27 s
   * - Transistor in-band tones, reference ``tran 2p 130n 0 2p`` from 30 ns
     - 110 ns, from 10 ns
     - IIP3 by 0.53 dB, floor margin by -0.89 dB
     - 273 s for 130 ns
   * -
     - 130 ns at 3 ps
     - IIP3 by 0.055 dB, floor margin by -0.09 dB
     - 224 s

A coarser step than 0.1 ns moves the transconductor's a3 beside its zero by more than the model's
stretch IIP3 can spare, whose margin is 2.3 dB at ss_cold, and a shorter settling than 50 ns was not
needed. Against the clean-clone run before the change, the clean-clone run of 2026-12-24 with the
50 ns settling moved the model's IIP3 by +0.10 dB at ss_cold and -0.08 dB at tt, more than the a3
alone predicts, because the model's
switches add their own product to the residual cubic at the best code. The model's tones take their step from the LO edges of the model's own buffer stages, so a
larger maximum step does not shorten them, and 100 ns less settling would save only 8%. The
transistors' in-band floor is set by the drift of ``vcm`` over the record and stands only 20.4 dB
over the product at 10 mV a tone, against the bench's limit of 20 dB, so 10 ns of settling would
fail it. A 3 ps step moves the transistors' intercept by more than a tenth of the margin of the
model's in-band row (1 dB, 0.49 dB used) and saves 18% of one bench at tt.


IQ mode
-------

``iq_channel`` takes the channel's record, 60 ns with the window from 10 to 60 ns, because its IF,
LO and RF tone are those of the channel and one 50 ns IF period is again the shortest coherent
window. It runs at a 6 ps step (below), and it saves only the nodes that ``measurement/iq.py``
reads.

``iq_sign`` reads only the sign of the Q-to-I phase, so its tone sits 250 MHz above the LO, where
a window of three IF periods (8 to 20 ns) holds whole cycles of the IF, the LO and the RF tone, and
it runs at a 5 ps step. In the IQ run it read 90.00 deg at tt, against 90.01 deg from
``iq_channel`` with the full record and the 2 ps step, and the row's band is 45 deg wide on either
side.

The image-rejection deck runs the divider for 3.3 ns at 2 ps and reads four LO periods from 1.3 ns.
On one mismatch sample, a 5 ps step moved the LO phase error by 0.02 deg (0.27 dB of rejection)
against a 0.5 ps step, and 2 ps moved it by 0.0003 deg. The script refuses a record whose LO
phase differs by more than 0.2 deg between the two halves of its window, which shows that the
divider has settled.

``lo_phases`` runs at a 1 ps step. Its ss_cold and ff_cold decks of the IQ run, rerun with a
0.25 ps step, moved the slowest edge by at most 0.04 ps, the gap by 0.02 ps and the overlap margin
by 0.4 mV (the margins are 5.3 ps and 97 mV), and a 2 ps step moved the overlap margin at ff_cold
by 0.8 mV. The 1 ps step is kept, since the bench takes under half a minute a corner.

``divider_range`` runs each clock frequency at a 2 ps step. Its ss_cold deck of the IQ run, rerun
with a 1 ps step, gave the same pass or fail at each of the nine frequencies (5.5 GHz for the
latches, 5.0 GHz for the phases).

Steps with every leaf drawn
---------------------------

Once every leaf but ``lo_quadrature`` was simulated from its extraction, ``iq_channel`` and
``channel_ac`` were rerun at coarser steps, because no model row reads them. The model bench
compares its phase with a transient of ``benches/channel.sp``, so ``channel`` keeps its 2 ps step.
Each deck was copied with only its tran line changed and run with ``signoff sim`` at tt and
ss_cold on 2026-12-24, two runs side by side beside other work. The table gives the larger change
of the two corners against the 2 ps run. ff_cold and ss_hot were not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tenth of its margin
     - 4 ps
     - 6 ps
   * - ``iq_channel`` gain, I and Q
     - 0.033 dB (aim at ss_hot)
     - 0.003 dB
     - 0.004 dB
   * - ``iq_channel`` Q lag
     - 0.2 deg
     - 0.095 deg
     - 0.001 deg
   * - ``iq_channel`` gain difference
     - 0.02 dB
     - 0.0011 dB
     - 0.0001 dB
   * - ``iq_channel`` power
     - 0.016 mW
     - 0.003 mW
     - 0.004 mW
   * - ``channel_ac`` gain
     - 0.44 dB
     - 0.002 dB
     - 0.003 dB
   * - ``channel_ac`` supply power
     - printed
     - 0.0012 mW
     - 0.0024 mW
   * - ``channel_ac`` pins' DC error
     - 1 mV
     - 0 mV
     - 0 mV

Both benches run at 6 ps. The printed 2xLO common mode of ``iq_channel`` (-107 to -109 dBm, no
row) read -80.9 dBm at ss_cold with the 4 ps step and moved by 1.5 dB with 6 ps. The 6 ps runs took
112 s (``channel_ac``) and 481 s (``iq_channel``, both corners) against 237 s and 691 s (ss_cold
alone) at 2 ps, on a loaded machine.
