# JOIDS I channel

JOIDS is the I channel of a 2 GHz direct-conversion cellular receiver on IHP SG13G2, delivered as
drop-in IP from the RF pins to a differential baseband output. A double-balanced NMOS passive
mixer works in voltage mode into the gates of a PMOS transconductor. A cross-coupled auxiliary
PMOS pair, biased at a small fraction of the main current, cancels the main pair's third-order
gm term (derivative superposition), and a static 3-bit code sets its current. Resistive loads
set the gain, a CMFB loop holds the output common mode, and a constant-gm generator biases the
pairs. The IP has no clocked logic.

```
 clk_p/clk_n --> [lo_buffer] --lo_p/lo_n--+
                                          v
 rf_p/rf_n --+------------------> [mixer_quad] --bb_p/bb_n--> [ds_pairs] --out_p/out_n--> 0.5 pF each
             |                                                  ^    ^          |
        [rf_bias]                           aux[2:0] --> [ds_tails]  [ds_loads]   [cmfb]
             |                                                  ^                     ^
            vcm <--------------------------------------------- [cgm_bias] --pbias, nbias, vref
```

This is a first cut on transistors. It is simulated from the schematic with junction areas and
estimated wire loads. Only the transconductor core `ds_pairs` is drawn, the channel still
simulates its schematic, and the design is not signed off.

## Results

Every figure comes from the sign-off run `signoff run signoff/joids.toml` of 2026-12-23 on the
schematic, at the four corners of the configuration (tt: 1.2 V, 27 C; ss_hot: 1.08 V, 85 C;
ss_cold: 1.08 V, -40 C; ff_cold: 1.32 V, -40 C). They predate the resize of the pairs in
`ds_pairs` to their drawn sizes (main 780/0.65 um, auxiliary 260/0.3 um), with which the channel
has not been run yet.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Conversion gain, pins to baseband, -40 dBm | at least 8 dB | 12.00 dB | 11.13 dB (ss_hot) | met, schematic |
| Baseband -3 dB bandwidth | at least 150 MHz | 366 MHz | 313 MHz (ss_cold) | met, schematic |
| Baseband OIP3 at the best code | at least +3 dBVpeak | +16.1 dBV (code 7) | +11.9 dBV (ss_hot) | met, schematic |
| OIP3 gain over the auxiliary pair off | at least 4 dB | 9.2 dB | 5.1 dB (ff_cold) | met, schematic |
| Noise at 1 MHz, baseband input, LO static (.noise estimate) | at most 4 nV/rtHz | 6.1 nV/rtHz | 6.9 nV/rtHz (ss_hot) | missed, schematic |
| CMFB phase margin | at least 55 deg | 78.5 deg | 74.3 deg (ff_cold) | met, schematic |
| Power with the LO buffers | at most 8 mW | 4.18 mW | 5.36 mW (ff_cold) | met, schematic |
| Main tail current after a 1 us and a 100 us ramp | at least 100 uA | 1760 uA | 1055 uA (ss_cold) | met, schematic |
| Output offset sigma, 30 mismatch samples (stretch) | at most 8 mV | 3.35 mV | | met, schematic |
| Model against transistors, conversion gain | at most 0.5 dB | | | not built |
| In-band IIP3 from the model (stretch) | at least +1 dBm | | | not built |

Noise and power are rows at tt alone. Their figures at the other corners come from the same run,
where the channel bench and a printed-only noise row run at every corner. The gain, bandwidth,
noise and operating-point benches use code 4, and the OIP3 rows use each corner's best code.

The same run holds rows of the project's own, which keep cases found in the design review.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| Auxiliary pair Vsd less 4kT/q and 50 mV, code 4 | at least 0 V | 0.117 V | 0.070 V (ss_hot) |
| Main tail Vds less Vdsat | at least 0 V | 0.174 V | 0.070 V (ss_hot) |
| CMFB sinks' Vds less Vdsat | at least 0 V | 0.227 V | 0.199 V (ss_hot) |
| Conversion gain with a 10 pF coupled source | at least 8 dB | 12.03 dB | 11.15 dB (ss_hot) |
| Pins' DC error against vcm, coupled source | at most 10 mV | 0.003 mV | 0.009 mV (ff_cold) |
| DC optimum of the auxiliary current inside the DAC range (stretch) | 1 | 1 (code 5.3) | 0 (ss_hot) |

Every unmet row, and every part of the IP not built yet, is listed in `signoff/pending` with its
figure and reason. The design review and its coverage are in `doc/design_review.rst`, and each
failure met while designing is in `doc/design_failures.rst`.

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, KLayout, Python 3 with the packages of
`requirements.txt`, GNU Make, and the sign-off command `signoff`, which is a required tool. Only
a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is on the pending list, and that is not a sign-off.

To simulate the channel at the typical corner:

    make channel

To run the tests and the whole sign-off, as CI does:

    make check

To draw `ds_pairs` into `build/gds/ds_pairs.gds`, or to redraw its picture in `doc`:

    make layout
    make snapshot

The crossing corners (fast and hot at low supply, passives crossed against transistors) run
outside CI with `make crossings`. Their results are in `doc/crossings.rst`.

## Ports

| Port | Direction | Level |
|---|---|---|
| rf_p, rf_n | in | RF pins, DC at vcm through the internal 5 kOhm bias resistors |
| vcm | out | 0.21 VDD, return for the source's centre tap, which must carry no DC |
| clk_p, clk_n | in | CMOS clock, 0 to VDD, 50% duty, complementary |
| aux0, aux1, aux2 | in | static CMOS code of the auxiliary current, 000 turns the pair off |
| out_p, out_n | out | baseband, 0.43 V common mode at tt, 0.36 to 0.43 V over the corners, 0.5 pF each |
| vdd, vss | supply | 1.08 to 1.32 V |

A static clock with clk_p high and clk_n low parks the mixer with one diagonal on.

## Benches

| Bench | Analysis | Run time at tt |
|---|---|---|
| channel | transient, LO 2 GHz, RF 2.02 GHz, FFT of pins and output | 64 s |
| channel_ac | the same with a capacitively coupled source | 66 s |
| twotone | transients, codes 0 to 7 at 4 and 8 mV a tone, and a linear-network floor | 71 s |
| bandwidth | AC, clock parked | 1.1 s |
| noise | .noise, clock parked, and the five largest contributors | 1.4 s |
| cmfb_loop | AC, Tian's two injections at the sink drains | 1.3 s |
| startup | supply ramps of 1 us and 100 us | 1.8 s |
| offset | ramp and settle, 30 mismatch samples | 4.4 s |
| oppoint | ramp and settle, headroom of tails, pairs and sinks | 1.2 s |
| aux_dc | DC sweep of the baseband at every code | 2.6 s |

Run times are wall-clock times of `signoff sim signoff/joids.toml BENCH --corner tt` on 8 cores,
where the runs of one bench go in parallel. The whole sign-off run, planted fault included, took
3 min 7 s on the same machine (19 min of CPU time), against the 30-minute aim for CI.

## Layout

`ds_pairs` is one row of PMOS units in a shared n-well inside an ntap ring at vdd. Each main
device is six units of 13 fingers (10 um by 0.65 um) and each auxiliary device is two units of
13 fingers (10 um by 0.3 um). The main units are interleaved ABBA-wise, the auxiliary units sit
at the centre, and the right half mirrors the left, so that every device has its centroid at the
middle of the row. A dummy of two fingers, with gate, source and drain at vdd, closes each end.
Sources and drains rise to Metal2 tracks that run over the fingers, with the two outputs between
the tails and each auxiliary tail track on the outside, so that both outputs see the same
neighbours. The gates are strapped above the row and join two Metal2 buses.

![ds_pairs layout](doc/ds_pairs_layout.png)

| Port | Pin |
|---|---|
| in_p, in_n | Metal2 gate buses, left end |
| out_p, out_n | Metal2 tracks, left end |
| tail_main, tail_aux | Metal2 tracks, left end |
| vdd | Metal1 of the ntap ring, left side |

The sign-off of the drawn core is `signoff run signoff/ds_pairs.toml`. Its run took 16 s
(25 s of CPU time on two cores), planted fault included.

| Item | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 4 devices and 7 ports match |
| Wiring capacitance, all nets | 584 fF |
| Wiring capacitance on out_p, out_n | 127 fF, 126 fF |
| Differential gm, 2.7 mA main tail, auxiliary tail off (at least 6.7 mS) | 11.57 mS tt, 7.99 mS worst (ss_hot) |
| Area | 3918 um^2 |
| Auxiliary drain on the wrong output (planted fault) | refused by LVS |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per cell; `joids_i` and `transconductor` wire leaves, and `transconductor` holds the wire estimates of `ds_pairs` |
| benches | ngspice decks, and `joids_i_probed.inc`, the channel with zero-volt probes |
| measurement | raw-file reader, coherent FFT, two-tone fit and code search, bench scripts |
| layout | KLayout scripts that draw `ds_pairs` and its picture |
| tests | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configurations of the channel and of `ds_pairs`, the locked limits and the pending list |
| doc | design review and design failures |
