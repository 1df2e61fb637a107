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
estimated wire loads. Nothing is drawn yet, and the design is not signed off.

## Results

Every figure comes from the sign-off run `signoff run signoff/joids.toml` of 2026-12-23 on the
schematic, at the four corners of the configuration (tt: 1.2 V, 27 C; ss_hot: 1.08 V, 85 C;
ss_cold: 1.08 V, -40 C; ff_cold: 1.32 V, -40 C).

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

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with the packages of
`requirements.txt`, GNU Make, and the sign-off command `signoff`, which is a required tool. Only
a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is on the pending list, and that is not a sign-off.

To simulate the channel at the typical corner:

    make channel

To run the tests and the whole sign-off, as CI does:

    make check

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

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per cell; `joids_i` and `transconductor` only wire leaves |
| benches | ngspice decks, and `joids_i_probed.inc`, the channel with zero-volt probes |
| measurement | raw-file reader, coherent FFT, two-tone fit and code search, bench scripts |
| tests | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review and design failures |
