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

The transconductor core `ds_pairs` is drawn, and every bench of the channel simulates its
extracted netlist (capacitance only). Every other cell is simulated from its schematic, with
junction areas and estimated wire loads. A Verilog-A model with the same pins (`model/joids_i.va`)
stands in for the channel in system simulations. `doc/datasheet.rst` is the page to read before
you choose the IP.

## Results

Every figure in this section comes from the sign-off run `signoff run signoff/joids.toml` of
2026-12-23 on the design as committed here, at the four corners of the configuration (tt:
1.2 V, 27 C; ss_hot: 1.08 V, 85 C; ss_cold: 1.08 V, -40 C; ff_cold: 1.32 V, -40 C). Its last line
was SIGNOFF PASS, and so was that of `signoff/ds_pairs.toml`. The source of a figure is "extracted
core" where `ds_pairs` comes from its layout and the rest from schematics, and "model" where it
comes from the Verilog-A model fitted at that corner.

| Row | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Conversion gain, pins to baseband, -40 dBm | at least 8 dB | 13.57 dB | 12.38 dB (ss_hot) | met | extracted core |
| Baseband -3 dB bandwidth | at least 150 MHz | 285 MHz | 235 MHz (ss_cold) | met | extracted core |
| Baseband OIP3 at the best code | at least +3 dBVpeak | +19.9 dBV (code 2) | +15.4 dBV (ss_cold) | met | extracted core |
| OIP3 gain over the auxiliary pair off | at least 4 dB | 12.4 dB | 9.0 dB (ss_cold) | met | extracted core |
| Noise at 1 MHz, baseband input, LO static (.noise estimate) | at most 4 nV/rtHz | 3.41 nV/rtHz | 3.99 nV/rtHz (ss_hot) | met | extracted core |
| CMFB phase margin | at least 55 deg | 87.5 deg | 85.9 deg (ff_cold) | met | extracted core |
| Power with the LO buffers | at most 8 mW | 5.21 mW | 6.56 mW (ff_cold) | met | extracted core |
| Main tail current after a 1 us and a 100 us ramp | at least 100 uA | 2617 uA | 1553 uA (ss_cold) | met | extracted core |
| Output offset sigma, 30 mismatch samples (stretch) | at most 8 mV | 1.39 mV (mean 0.05 mV) | | met | extracted core |
| Model against transistors, conversion gain | at most 0.5 dB | 0.02 dB | 0.10 dB (ss_cold) | met | model against extracted core |
| In-band IIP3 at the best code (stretch) | at least +1 dBm | +9.9 dBm | +5.0 dBm (ss_cold) | met | model |

Noise and power are rows at tt alone. Their figures at the other corners come from the same run,
where the channel bench and a printed-only noise row run at every corner. The gain, bandwidth,
noise and operating-point benches use code 4, and the OIP3 rows use each corner's best code.

The same run holds rows of the project's own, which keep cases found in the design review. All
of them come from the extracted core.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| Auxiliary pair Vsd less 4kT/q and 50 mV, code 4 | at least 0 V | 0.109 V | 0.070 V (ss_hot) |
| Main tail Vds less Vdsat | at least 0 V | 0.195 V | 0.085 V (ss_hot) |
| CMFB sinks' Vds less Vdsat | at least 0 V | 0.222 V | 0.197 V (ss_hot) |
| Conversion gain with a 10 pF coupled source | at least 8 dB | 13.59 dB | 12.41 dB (ss_hot) |
| Pins' DC error against vcm, coupled source | at most 10 mV | 0.007 mV | 0.015 mV (ff_cold) |
| OIP3 gain predicted from the DC sweep at the best code | at least 4.5 dB | 11.4 dB | 10.9 dB (ff_cold) |
| The same, lowest of 30 mismatch samples at tt and at ss_cold | at least 4 dB | | 8.5 dB (ss_cold) |

### Auxiliary code

The code is static, so you choose it once. The table gives the best code that the two-tone search
finds at each corner, and the OIP3 gain that the typical corner's best code (2) keeps at the
others, which is what a part trimmed at room temperature gives over temperature.

| Corner | Best code | OIP3 gain at the best code | Residual a3 | OIP3 gain at code 2 |
|---|---|---|---|---|
| tt | 2 | 12.4 dB | 4.7% | 12.4 dB |
| ss_hot | 4 | 12.7 dB | 4.0% | 4.3 dB |
| ss_cold | 2 | 9.0 dB | 10.3% | 9.0 dB |
| ff_cold | 1 | 9.1 dB | 10.4% | 2.9 dB |

The residual a3 is the best code's a3 over that of code 0, against a budget of 23%. On the
schematic of `ds_pairs` (`signoff sim signoff/joids.toml twotone --corner tt,ss_hot,ss_cold,ff_cold
--schematic`) it is 4.7%, 4.0%, 10.4% and 10.4%, so the drawn core moves it by under 0.1 points.

### Noise budget

The noise bench prints the five largest contributors at 1 MHz, referred to the baseband input.
Magic extracts each finger of `ds_pairs` as a device, so the bench sums the drawn core's fingers
under the cell.

| Contributor at tt | Input noise | Share of the power |
|---|---|---|
| ds_pairs, both pairs | 2.75 nV/rtHz | 65.2% |
| source resistor RSN | 0.90 nV/rtHz | 7.0% |
| source resistor RSP | 0.90 nV/rtHz | 7.0% |
| mixer switch XM2 | 0.70 nV/rtHz | 4.2% |
| mixer switch XM1 | 0.70 nV/rtHz | 4.2% |
| all others | 1.20 nV/rtHz | 12.4% |
| total | 3.41 nV/rtHz | 100% |

### Model

The model bench fits the model at each corner from block runs of the extracted channel, then runs
the model and the transistor channel on the stimulus of the channel bench.

| Corner | cg, transistors | cg, model | Difference | Noise, model (transistors) | Best code | In-band IIP3 |
|---|---|---|---|---|---|---|
| tt | 13.57 dB | 13.59 dB | 0.02 dB | 3.40 (3.41) nV/rtHz | 2 | +9.9 dBm |
| ss_hot | 12.38 dB | 12.30 dB | 0.08 dB | 3.98 (3.99) nV/rtHz | 4 | +9.8 dBm |
| ss_cold | 12.98 dB | 12.88 dB | 0.10 dB | 3.07 (3.08) nV/rtHz | 2 | +5.0 dBm |
| ff_cold | 14.74 dB | 14.80 dB | 0.06 dB | 2.83 (2.83) nV/rtHz | 1 | +6.8 dBm |

The IIP3 comes from tones of 5 to 14 mV of EMF, where the fitted cubic holds. The model has no
fifth-order term, so at larger signals the transistors give more intermodulation than it does.
How to use the model, and what it leaves out, is in `doc/datasheet.rst`.

The only item in `signoff/pending` is the auxiliary pair's headroom at the crossing corner
ff_hot_low (9 mV short at code 4), which four recorded designs show to trade against the OIP3 gain
there. The design review and its coverage are in `doc/design_review.rst`, each failure
met while designing is in `doc/design_failures.rst`, and the crossing corners are in
`doc/crossings.rst`.

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, KLayout, Python 3 with the packages of
`requirements.txt`, GNU Make, and the sign-off command `signoff`, which is a required tool. Only
a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is on the pending list, and that is not a sign-off.

To simulate the channel at the typical corner:

    make channel

To run the tests and the whole sign-off, as CI does:

    make check

To compile the model into `build/model/joids_i.osdi`, and to redraw the datasheet's plots and
table from a finished sign-off run:

    make model
    make datasheet

To hold both configurations to the release bars, under which nothing may be open:

    make release

`make release` on this design, run on 2026-12-23 in 16 min 41 s, ended both runs with SIGNOFF PASS.
Its last lines were `SIGNOFF PASS ds_pairs: 6 passed; not applicable: lef, rebuilt, goals` and
`SIGNOFF PASS joids: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`,
and its figures equal those of the sign-off run above. It ran before the model took its pin bias
resistance from the block run, a change that moved the model's figures only in the fourth digit. The crossing-corner headroom in
`signoff/pending` is an item of the project's own, outside the sign-off's corners, and the
release runs passed with it listed.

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
| aux0, aux1, aux2 | in | static CMOS code of the auxiliary current, 000 turns the pair off, 1 to 7 give 3 to 9 DAC units |
| out_p, out_n | out | baseband, 0.41 V common mode at tt, 0.35 to 0.41 V over the corners, 0.5 pF each |
| vdd, vss | supply | 1.08 to 1.32 V |

A static clock with clk_p high and clk_n low parks the mixer with one diagonal on.

## Benches

| Bench | Analysis | Run time at tt |
|---|---|---|
| channel | transient, LO 2 GHz, RF 2.02 GHz, FFT of pins and output | 344 s |
| channel_ac | the same with a capacitively coupled source | 335 s |
| twotone | transients, codes 0 to 7 at 2 and 4 mV a tone in two decks, and a linear-network floor | 167 s |
| bandwidth | AC, clock parked | 4.9 s |
| noise | .noise, clock parked, and the five largest contributors | 5.3 s |
| cmfb_loop | AC, Tian's two injections at the sink drains | 4.9 s |
| startup | supply ramps of 1 us and 100 us | 10.5 s |
| offset | ramp and settle, 30 mismatch samples | 21.6 s |
| oppoint | ramp and settle, headroom of tails, pairs, sinks and the error amplifier | 4.9 s |
| aux_dc | DC sweep of the baseband at every code, and 30 mismatch samples | 38.2 s |
| model | block runs, fit, OpenVAF, model and transistor channel, model two-tone and noise | 298 s |

Run times are wall-clock times of `signoff sim signoff/joids.toml BENCH --corner tt` on 8 cores,
where the runs of one bench go in parallel, and the three long benches ran side by side. They
include extracting `ds_pairs`, whose 212 fingers make the transients about five times slower than
on the schematic. The model bench's time is from the sign-off run, where it ran beside the other
benches. `make signoff`, both configurations with their planted faults, took 15 min 50 s on the
same machine, against the 30-minute aim for CI.

## Layout

`ds_pairs` is one row of PMOS units in a shared n-well inside an ntap ring at vdd. Each main
device is six units of 13 fingers (10 um by 0.65 um) and each auxiliary device is two units of
15 fingers (10 um by 0.13 um). The main units are interleaved ABBA-wise, the auxiliary units sit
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

The sign-off of the drawn core is `signoff run signoff/ds_pairs.toml`. Its run of 2026-12-23 on
this design ended with SIGNOFF PASS and took about 22 s on two cores, planted fault included.

| Item | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 4 devices and 7 ports match |
| Wiring capacitance, all nets (`ds_pairs.wiring_fF`) | 593 fF |
| Wiring capacitance on out_p, out_n, summed from the extracted netlist | 139 fF, 138 fF |
| Differential gm, 2.7 mA main tail, auxiliary tail off (at least 6.7 mS) | 11.52 mS tt, 8.16 mS worst (ss_hot) |
| Area | 3833 um^2 |
| Auxiliary drain on the wrong output (planted fault) | refused by LVS |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per cell; `joids_i` and `transconductor` only wire leaves |
| model | the Verilog-A model of `joids_i` |
| benches | ngspice decks, and `joids_i_probed.inc`, the channel with zero-volt probes |
| measurement | raw-file reader, coherent FFT, two-tone fit and code search, bench scripts |
| layout | KLayout scripts that draw `ds_pairs` and its picture |
| tests | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configurations of the channel and of `ds_pairs`, the locked limits and the pending list |
| doc | datasheet and its plots, design review, design failures, crossing corners and the layout picture |
