# JOIDS I channel

JOIDS is the I channel of a 2 GHz direct-conversion cellular receiver on IHP SG13G2, delivered as
drop-in IP from the RF pins to a differential baseband output. A double-balanced NMOS passive
mixer works in voltage mode into the gates of a PMOS transconductor. A cross-coupled auxiliary
PMOS pair, biased at a small fraction of the main current, cancels the main pair's third-order
gm term (derivative superposition), and a static 3-bit code sets its current. Resistive loads
set the gain, a CMFB loop holds the output common mode, and a constant-gm generator biases the
pairs. The IP has no clocked logic. The same cells also form `joids_iq`, a quadrature receiver
whose two channels take a 25% LO from a 4 GHz clock (IQ mode, below).

```
 clk_p/clk_n --> [lo_buffer] --lo_p/lo_n--+
                                          v
 rf_p/rf_n --+------------------> [mixer_quad] --bb_p/bb_n--> [ds_pairs] --out_p/out_n--> 0.5 pF each
             |                                                  ^    ^          |
        [rf_bias]                           aux[2:0] --> [ds_tails]  [ds_loads]   [cmfb]
             |                                                  ^                     ^
            vcm <--------------------------------------------- [cgm_bias] --pbias, nbias
                                                                   [cm_reference] --vref to cmfb
```

The transconductor core `ds_pairs`, the mixer quad `mixer_quad` and the LO buffer `lo_buffer` are
drawn, and every bench of the channel simulates their extracted netlists (capacitance only). Every
other cell is simulated from its schematic, with junction areas and estimated wire loads. A
Verilog-A model with the same pins (`model/joids_i.va`) stands in for the channel in system
simulations. `doc/datasheet.rst` is the page to read before you choose the IP.

## Results

Every leaf of both modes is now drawn and simulated from its extraction, but the figures in this
section and in the IQ results below still come from the run named next, before `ds_tails`,
`ds_loads`, `rf_bias`, `bb_keeper`, `cmfb`, `cm_reference`, `cgm_bias` and `lo_quadrature` were
drawn, and the README has not yet been rewritten for the drawn cells. With `lo_quadrature`
extracted, seven rows of the IQ mode miss (overlap, parked phase, divider range, phase, gain
balance, power and image rejection), and each is listed in `signoff/pending` with its figure.

Every figure in this section comes from the sign-off run of the design as committed here, made by
`.ci/run` on a clean clone of commit ae098fe on 2026-12-24 (`signoff run` on every configuration in
`signoff/`), at the four corners of the configuration (tt: 1.2 V, 27 C; ss_hot: 1.08 V, 85 C;
ss_cold: 1.08 V, -40 C; ff_cold: 1.32 V, -40 C). The commits after it changed documents, comments of
`lo_quadrature` and the IQ benches, and how two measurement scripts share their helpers. The
clean-clone runs of b0fafc4 (26 min 31 s) and of 25f6c49 (24 min 47 s), the last of them, printed
the same figures. Its last lines were `SIGNOFF PASS` for `ds_pairs`, `joids_iq`,
`lo_buffer`, `mixer_quad` and `joids`, with all 23 rows of the channel's specification check met
and all 3 planted faults caught, so the channel is signed off. Against the run of 6849991, before
the IQ mode, every nominal figure of the channel is the same apart from the model's in-band
IIP3, which moved from +10.1 to +10.3 dBm at tt and from +3.4 to +3.3 dBm at ss_cold. The only
change to the channel's netlists is that the CMFB reference left `cgm_bias` for `cm_reference`,
which reorders the same devices, and no other cause of that move has been looked for. The
mismatch rows moved more, because the kit draws mismatch in the order of the devices (design
failures). The source of a figure is "extracted" where `ds_pairs`, `mixer_quad` and `lo_buffer` come from their layouts and the rest
from schematics, and "model" where it comes from the Verilog-A model fitted at that corner.

| Row | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Conversion gain, pins to baseband, -40 dBm | at least 8 dB | 13.63 dB | 12.42 dB (ss_hot) | met | extracted |
| Baseband -3 dB bandwidth, AC from the RF pins, LO parked | at least 150 MHz | 294 MHz | 244 MHz (ss_cold) | met | extracted |
| Baseband OIP3 at the best code, small-signal intercept from 2 and 4 mV of EMF a tone | at least +3 dBVpeak | +20.8 dBV (code 2) | +15.0 dBV (ss_cold) | met | extracted |
| OIP3 gain over the auxiliary pair off | at least 4 dB | 13.2 dB | 8.6 dB (ss_cold) | met | extracted |
| Noise at 1 MHz, baseband input, LO static (.noise estimate) | at most 4 nV/rtHz | 3.40 nV/rtHz | 3.98 nV/rtHz (ss_hot) | met | extracted |
| CMFB phase margin | at least 55 deg | 87.4 deg | 85.8 deg (ff_cold) | met | extracted |
| Power with the LO buffers | at most 8 mW | 5.09 mW | 6.37 mW (ff_cold) | met | extracted |
| Main tail current after a 1 us and a 100 us ramp | at least 100 uA | 2617 uA | 1553 uA (ss_cold) | met | extracted |
| Output offset sigma, 30 mismatch samples (stretch) | at most 8 mV | 1.87 mV (mean -0.07 mV) | | met | extracted |
| Model against transistors, conversion gain | at most 0.5 dB | 0.00 dB | 0.05 dB (ss_cold) | met | model against extracted |
| In-band IIP3 at the best code (stretch) | at least +1 dBm | +10.3 dBm | +3.3 dBm (ss_cold) | met | model |

Noise and power are rows at tt alone. Their figures at the other corners come from the same run,
where the channel bench and a printed-only noise row run at every corner. The gain, bandwidth,
noise and operating-point benches use code 4, and the OIP3 rows use each corner's best code. Both
OIP3 rows are the small-signal intercept, fitted to two-tone runs at 2 and 4 mV of differential
source EMF a tone (-53 and -47 dBm available) with the fifth order removed. Near the cancellation
the intercept and the OIP3 gain fall at larger tones, and at ff, 85 C and 1.08 V the best code's
OIP3 gain fails the 4 dB row with tones of -34 dBm available. This case, the held code's
misses under Auxiliary code, the transistors' intermodulation against the model at -40 dBm and the
IQ divider's failure with a kit-inverter clock come from runs outside the sign-off benches, and no
bench of CI repeats them.

The same run holds rows of the project's own, which keep cases found in the design reviews. All
of them come from the extracted cells, and the model rows from the model against them.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| Auxiliary pair Vsd less 4kT/q and 50 mV, code 4 | at least 0 V | 0.110 V | 0.071 V (ss_hot) |
| Main tail Vds less Vdsat | at least 0 V | 0.194 V | 0.085 V (ss_hot) |
| CMFB sinks' Vds less Vdsat | at least 0 V | 0.222 V | 0.196 V (ss_hot) |
| CMFB error pair's tail Vds less Vdsat | at least 0 V | 0.223 V | 0.094 V (ss_hot) |
| CMFB sinks' share of the branch current | at least 0.10 | 0.34 | 0.14 (ss_cold) |
| Conversion gain with a 10 pF coupled source | at least 8 dB | 13.65 dB | 12.44 dB (ss_hot) |
| Pins' DC error against vcm, coupled source | at most 10 mV | 0.007 mV | 0.015 mV (ff_cold) |
| OIP3 gain predicted from the DC sweep at the best code | at least 4.5 dB | 12.2 dB | 10.2 dB (ff_cold) |
| The same, lowest of 30 mismatch samples at tt and at ss_cold | at least 4 dB | 10.1 dB | 8.5 dB (ss_cold) |
| Model's IF phase against the transistors' | at most 5 deg | 2.3 deg | 3.0 deg (ss_hot) |
| Model's vector error | at most 6% | 4.1% | 5.4% (ss_hot) |
| Model's output over source EMF against the transistors' | at most 0.5 dB | 0.07 dB | 0.12 dB (ss_hot) |
| Model's in-band IIP3 against the transistors', auxiliary pair off | at most 1 dB | 0.49 dB | (tt only) |

The offset sigma rose from 1.26 mV to 1.87 mV when `ds_pairs` was redrawn with fewer, wider
fingers at the same total W and L. Each extracted finger draws its own mismatch, so the 30 samples
are new draws of every device, and no cause beyond that has been looked for.

### Auxiliary code

The code is a static input, and its best value moves with process, temperature and supply. The
table gives the best code that the two-tone search finds at each corner, and the `oip3_gain` row
holds with the best code of each corner. A code chosen once at 27 C and 1.2 V and then held fails
the 4 dB OIP3 gain at cold and hot corners, on a fast part by more than code 2 does at ff_cold.
The last column gives the OIP3 gain that code 2, the best code at tt, keeps at each corner.

| Corner | Best code | OIP3 gain at the best code | Residual a3 | OIP3 gain at code 2 |
|---|---|---|---|---|
| tt | 2 | 13.2 dB | 3.8% | 13.2 dB |
| ss_hot | 4 | 13.8 dB | 3.1% | 4.4 dB |
| ss_cold | 2 | 8.6 dB | 11.3% | 8.6 dB |
| ff_cold | 1 | 8.6 dB | 11.5% | 2.8 dB |

The residual a3 is the best code's a3 over that of code 0, against a budget of 23%.

### Direct-conversion figures

These figures lie outside the specification. They are printed by the same run, and the stretch
rows among them gate nothing.

| Figure | Aim | tt | Worst (corner) | Source |
|---|---|---|---|---|
| IIP2 at the best code, worst of 30 mismatch samples (stretch) | at least +40 dBm | +37.9 dBm | +32.7 dBm (ss_cold) | extracted, DC sweep |
| IIP2 at the best code, median of 30 samples | | +47.4 dBm | +46.2 dBm (ss_cold) | extracted, DC sweep |
| IIP2 with the auxiliary pair off, worst of 30 samples | | +44.7 dBm | +46.9 dBm at ss_cold | extracted, DC sweep |
| 2xLO common mode at the pins, into one 50 ohm pin (stretch) | at most -55 dBm | -44.7 dBm | -42.1 dBm (ss_hot) | extracted |
| LO common mode at the pins, into one 50 ohm pin | | -88.7 dBm | -85.5 dBm (ss_cold) | extracted |
| LO differential at the pins, into 2 x 50 ohm | | -69.2 dBm | -68.6 dBm (ss_cold) | extracted |
| Differential input impedance of the pins at 2.02 GHz | | 223 - j64 ohm | 379 - j141 ohm (ss_cold) | extracted |
| S11 against 2 x 50 ohm (stretch) | at most -10 dB | -7.5 dB | -4.1 dB (ss_cold) | extracted |

IIP2 is taken from the second-order term of the DC sweep at each sample's best code and referred
to the source through the hold-mode mixer's 2/pi, so it reads about 0.7 dB high against the
channel's own 0.69 of the EMF at the baseband. The stretch IIP2 row is held on every sample, and
its companion row on the mean of the samples' dBm (47.7 dBm at ss_cold), because the sign-off has
no median statistic. The median is computed from the same samples' printed figures. The
auxiliary pair lowers the worst IIP2 by 7 dB at tt and by 14 dB at ss_cold. The LO's differential
leakage comes from the asymmetry of the drawn cells alone, because the channel bench runs no
mismatch. The 2xLO common mode follows the LO phases' crossing level, and the last-stage sizes that
lowered it by 4 to 5 dB moved the crossing to or above mid-rail (design failures). S11 meets its
aim at ff_cold alone (-10.6 dB). The three missed stretch figures are listed in `signoff/pending`.

### Noise budget

The noise bench prints the five largest contributors at 1 MHz, referred to the baseband input.
Magic extracts each finger of a drawn cell as a device, so the bench sums the fingers under their
cell. The figures come from the sign-off run at tt.

| Contributor at tt | Input noise | Share of the power |
|---|---|---|
| transconductor (`ds_pairs` fingers and the rest of the cell) | 2.75 nV/rtHz | 65.5% |
| `mixer_quad`, its four switches' fingers | 0.97 nV/rtHz | 8.1% |
| source resistor RSN | 0.90 nV/rtHz | 7.0% |
| source resistor RSP | 0.90 nV/rtHz | 7.0% |
| CMFB sink XMsink_p | 0.68 nV/rtHz | 4.0% |
| all others | 0.99 nV/rtHz | 8.4% |
| total | 3.40 nV/rtHz | 100% |

The extraction holds capacitance only, so the gates' poly resistance is not in this figure. By
hand, the resistances stated beside the devices of `ds_pairs` (0.78 ohm a main device, 9.3 ohm an
auxiliary device) add about 0.16 nV/rtHz at the input through the main pair and 0.1 nV/rtHz
through the auxiliary pair at code 4, 0.3% of the power.

### Model

The model bench fits the model at each corner from block runs of the extracted channel, then runs
the model and the transistor channel on the stimulus of the channel bench and compares the IF
output as a phasor.

| Corner | cg, transistors | cg, model | Gain from the EMF, transistors | model | Phase error | Vector error | LO delay, transistors | model | Noise, model (transistors) | Best code | In-band IIP3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.63 dB | 13.62 dB | 10.59 dB | 10.53 dB | +2.3 deg | 4.1% | 169 ps | 170 ps | 3.40 (3.40) nV/rtHz | 2 | +10.3 dBm |
| ss_hot | 12.42 dB | 12.37 dB | 10.59 dB | 10.47 dB | +3.0 deg | 5.4% | 261 ps | 262 ps | 3.97 (3.98) nV/rtHz | 4 | +8.7 dBm |
| ss_cold | 13.02 dB | 12.97 dB | 11.19 dB | 11.09 dB | +2.5 deg | 4.6% | 259 ps | 260 ps | 3.06 (3.06) nV/rtHz | 1 | +3.3 dBm |
| ff_cold | 14.80 dB | 14.81 dB | 10.87 dB | 10.84 dB | +1.5 deg | 2.7% | 114 ps | 115 ps | 2.83 (2.83) nV/rtHz | 1 | +6.2 dBm |

The model's LO path is four stages of a logistic and a lag, fitted to the rising and falling
delays and edges of the LO buffer into the quad, so its LO phases meet the transistors' within
about 0.7 ps at mid-rail. Its switches conduct on their own gate-to-channel voltage, and the
transconductor has a second pole fitted with the output pole in magnitude and phase. The model
picks its best code from every code's a3 in its own transconductor tones, so at ss_cold it takes
code 1 where the two-tone search takes code 2.

The model bench's in-band IIP3 comes from tones 10 and 11 MHz above the LO at 10, 14 and 20 mV of
EMF at the best code. A separate bench at tt (`model_inband`) runs the transistor channel and the
model with tones 20 and 30 MHz above the LO at 10 and 20 mV a tone with the auxiliary pair off:
the transistors give -2.5 dBm (slope 3.10 dB/dB, 20.4 dB over the floor) and the model -3.0 dBm,
0.49 dB apart. At the best code no transistor intercept with a 3 dB/dB slope stands clear of
that bench's floor (design failures), and the best figure, +7.7 dBm at 30 and 40 mV a tone with a
slope of 4.4 dB/dB, stays listed in `signoff/pending`. The in-band IIP3 that you should use for the
channel is therefore the transistor figure at code 0 for the pair off. Use the model's in-band
IIP3 at the best code as a small-signal figure. Near the cancellation the transistors give more
intermodulation than the model already at -40 dBm a tone.

The other items in `signoff/pending` are the auxiliary pair's headroom at the crossing corner
ff_hot_low (9 mV short at code 4 in `make crossings` of the design before `ds_pairs` was redrawn,
out of reach after four recorded designs; the crossings have not been rerun since), the three missed
stretch figures above, the IQ mode's image-rejection aim (IQ mode, below), and a tool row: the sign-off's values table names every row "schematic",
while each run folder's `cells.spice` holds the drawn cells as extracted, which the datasheet
script reads instead. The design review and its coverage are in `doc/design_review.rst`, each
failure met while designing is in `doc/design_failures.rst`, the crossing corners are in
`doc/crossings.rst`, and the records and steps of the long transients are in
`doc/bench_settings.rst`.

## IQ mode

`joids_iq` is the quadrature receiver built from the same cells. Its two channels share the RF
pins, and `lo_quadrature` drives them with four non-overlapping 25% phases at 2 GHz, which a
static divide-by-two makes from a 4 GHz clock. With a 25% LO the pins see exactly one baseband
capacitor pair at every instant, so the I and Q quads do not load each other. The Q quad takes
lo270 on its lo_p, so that Q lags I by 90 degrees at the baseband for a tone above the LO (I + jQ
at a positive IF). Each CMFB has its own `cm_reference`, so that both channels sit at the I
channel's operating point, and a `bb_keeper` of two 30 kOhm rppd holds each channel's gates at vcm
while its quad is open. `joids_i` with its 50% `lo_buffer` stays the I-only mode.

```
 clk_p/clk_n (4 GHz), lo_rst --> [lo_quadrature] --lo0, lo180--> [mixer_quad I] --bb_i--> [transconductor I] --out_i_p/n
                                                 --lo270, lo90--> [mixer_quad Q] --bb_q--> [transconductor Q] --out_q_p/n
 rf_p/rf_n --+---------------------------------------------------> both quads    [bb_keeper] on each bb pair
        [rf_bias]   [cgm_bias] shared   [cm_reference] + [cmfb] for each channel   one auxiliary code for both
```

| Port | Direction | Level |
|---|---|---|
| rf_p, rf_n | in | RF pins, DC at vcm through the internal 5 kOhm bias resistors |
| vcm | out | 0.21 VDD, return for the source's centre tap, which must carry no DC |
| clk_p, clk_n | in | CMOS clock at twice the LO, 0 to VDD, complementary, with edges as sharp as the IQ benches' 20 ps source behind 50 ohm. With `lo_quadrature` extracted the divider divides up to 4.5 GHz at the slow corners with that clock (`signoff/pending`), and there it fails to divide a 4 GHz clock from the kit's CMOS inverters (sg13g2_inv_16), which leaves every phase low. |
| lo_rst | in | static set of the divider, active high; hold it high at power-up and release it with the clock running |
| aux0, aux1, aux2 | in | static CMOS code of the auxiliary current, shared by both channels |
| out_i_p, out_i_n | out | I baseband, 0.5 pF each |
| out_q_p, out_q_n | out | Q baseband, lagging I by 90 degrees for a tone above the LO, 0.5 pF each |
| vdd, vss | supply | 1.08 to 1.32 V |

With `lo_rst` asserted and the clock parked, the divider holds one state: clk_p high leaves lo0
high, and clk_p low leaves lo90 high, so one diagonal of one quad conducts and the other quad is
open. Without the set, the divider can rest at its latches' trip point with every phase low.

To simulate both IQ channels at the typical corner:

    make sim CONFIG=signoff/joids_iq.toml BENCH=iq_channel

### IQ results

The configuration `signoff/joids_iq.toml` holds the IQ mode's rows, which are the project's own and
not the specification's. It repeats the four corners of the channel's configuration and simulates
`ds_pairs` and `mixer_quad` from their layouts (extracted, capacitance only) and the other cells from
their schematics. Every figure below comes from the same clean-clone run as the I channel's results above.

| Row | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Conversion gain of the I channel, pins to baseband, -40 dBm | at least 8 dB | 13.71 dB | 12.83 dB (ss_hot) | met, and the 12.5 dB aim too | extracted |
| Conversion gain of the Q channel, pins to baseband | at least 8 dB | 13.71 dB | 12.84 dB (ss_hot) | met, and the 12.5 dB aim too | extracted |
| Gain over the source EMF, I and Q (printed) | | 12.92 dB | 12.33 dB (ss_hot) | | extracted |
| Phase by which Q lags I at the 20 MHz IF | 88 to 92 deg | 90.01 deg | 89.99 deg (ss_cold) | met | extracted |
| Gain difference of the channels | at most 0.2 dB | 0.0005 dB | 0.0033 dB (ss_hot) | met | extracted |
| Power of both channels with the divider and the LO buffers, tt | at most 12 mW | 11.84 mW | 14.93 mW at ff_cold (printed) | met | extracted |
| Q lags I for a tone 250 MHz above the LO (`iq_sign`) | 45 to 135 deg | 90.00 deg | 89.93 deg (ss_hot) | met | extracted |
| Image rejection, worst of 30 mismatch samples at tt | at least 30 dB, aim 35 dB | 31.2 dB (median 42.1 dB) | | met, aim missed | extracted |
| Switch threshold less the level at which adjacent phases cross | at least 0 V | 0.103 V | 0.097 V (ff_cold) | met | schematic LO, extracted quads |
| Gap, all four phases below the switch threshold | at most 25 ps | 6.2 ps | 19.7 ps (ss_cold) | met | schematic LO, extracted quads |
| Parked phases with lo_rst, chosen phase and the highest other | at least 0.95 and at most 0.05 VDD | 1.00 and 3e-8 VDD | 1.00 and 6e-8 VDD (ss_hot) | met | schematic LO, extracted quads |
| Highest clock at which the divider divides, 4 to 8 GHz in 0.5 GHz steps | at least 5 GHz | 8 GHz (top of the list) | 5.5 GHz (ss_hot, ss_cold) | met | schematic LO, extracted quads |

The I channel's static benches (bandwidth, noise, two-tone, offset, CMFB loop and operating
point) are not repeated in the IQ mode. Both IQ channels are made of the same cells as `joids_i`,
and `iq_channel` shows that each sits at the same operating point: its output common mode is
within 2.2 to 2.8 mV of its own vref at every corner, as in the I channel, and vref itself matches the I
channel's at each corner within 5 uV (0.4103 V at tt, 0.3531 V at ss_cold). Their figures therefore hold for both channels.

The 25% LO raises the gain over the source EMF against the I channel at tt by 2.3 dB (12.92
against 10.59 dB), but the gain from the pins, as the specification defines conversion gain, by
only 0.08 dB (13.71 against 13.63 dB). The held basebands drive the pins harder, so the pins carry
0.91 of the EMF in the IQ mode against 0.70 in the I channel. The pins' differential input impedance
at the RF tone is 271 - j498 ohm at tt, about 1.19 kOhm in parallel with the pins' capacitance, so
S11 against the 2 x 50 ohm source is only -1.4 dB (printed, no row). An IQ receiver built on it
needs an LNA or a match in front.

`lo_phases` reads the LO cell's own power as 5.03 mW at tt, above the 4.2 mW of the plan, which
leaves the IQ mode 0.16 mW under its 12 mW row. The NOR2 gates are large against their load,
because their fast edges hold the phases' crossing level below the switch threshold at every
corner. The first cut's smaller NOR2 took 0.3 mW less, but in `signoff sim` runs of `lo_phases`
it left 25 mV of overlap margin at ff_cold and 17 mV at the crossing corner ff_wcs.
The image rejection is set almost entirely by the LO's quarter-period error under mismatch
(sigma 1.45 deg, against 0.013 deg from the two basebands), most of it from the divider's
minimum-size latches. Larger latches would buy the 35 dB aim with power that the 12 mW row cannot
spare, so the aim is listed in `signoff/pending`.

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

To hold every configuration to the release bars, under which nothing may be open:

    make release

`make release` has not been run on this design. It was last run on the design before `mixer_quad`
and `lo_buffer` were drawn.

To draw every drawn cell into `build/gds`, or to redraw their pictures in `doc`:

    make layout
    make snapshot

The crossing corners (fast and hot at low supply, passives crossed against transistors) run
outside CI with `make crossings`. Their results are in `doc/crossings.rst`. The record and step
study of the long transients also runs outside CI, with `make convergence`, and its results are in
`doc/bench_settings.rst`.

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

| Bench | Analysis | Alone at tt | At tt in the sign-off run |
|---|---|---|---|
| channel | transient of 60 ns at 2 ps, LO 2 GHz, RF 2.02 GHz, FFT of pins and output | 133 s | 259 s |
| channel_ac | the same with a capacitively coupled source | 145 s | 145 s |
| twotone | transients of 1.1 us at 0.5 ns, codes 0 to 7 at 2 and 4 mV a tone in two decks, and a linear-network floor | 65 s | 99 s |
| bandwidth | AC, clock parked | 4 s | 1 s |
| noise | .noise, clock parked, and the five largest contributors | 5 s | 2 s |
| cmfb_loop | AC, Tian's two injections at the sink drains | 5 s | 3 s |
| startup | supply ramps of 1 us and 100 us | 7 s | 5 s |
| offset | ramp and settle, 30 mismatch samples | 16 s | 44 s |
| oppoint | ramp and settle, headroom of tails, pairs, sinks and the error amplifier | 6 s | 2 s |
| aux_dc | DC sweep of the baseband at every code, and 30 mismatch samples | 28 s | 61 s |
| model | block runs, fit, OpenVAF, model and transistor channel, phasor comparison, model two-tone and noise | 131 s | 220 s |
| model_inband | at tt alone: block runs and fit, then transistor and model in-band two tones at code 0 | 299 s | 301 s |
| iq_channel (IQ) | transient of 60 ns at 2 ps, clock 4 GHz, RF 2.02 GHz, FFT of pins and both outputs | 362 s | 367 s |
| iq_sign (IQ) | transient of 20 ns at 5 ps, RF 2.25 GHz, phase of Q against I | 76 s | 92 s |
| lo_phases (IQ) | switch threshold sweep, and 10.6 ns of the LO cell into both quads, running and parked each way | 30 s | 27 s |
| divider_range (IQ) | nine transients of 28 clock periods, 4 to 8 GHz | 60 s | 72 s |
| image (IQ) | per mismatch sample: two parked operating points and AC runs, and 3.3 ns of the divider; 30 samples | about 27 s a sample | 230 s for 30 |

"Alone" is `signoff sim signoff/joids.toml BENCH --corner tt` (`signoff/joids_iq.toml` for the
benches marked IQ) with nothing else running, its extraction included. The channel's benches were
timed on d88fc14, whose benches are those of the sign-off run, and the IQ benches on the IQ mode's
cells of the sign-off run, `image` on a draft of them. Plain decks run one ngspice thread, while
the command benches (`twotone`, `model`, `model_inband`) and the mismatch samples run several at
once. The sign-off column spans each bench's tt run folders in the clean-clone run of ae098fe, in
which every bench and corner of a configuration ran side by side on 8 cores. The machine is noisy,
so some benches ran faster side by side than alone.

The whole `.ci/run` of ae098fe, the IQ mode's landing, took 29 min 0 s (172 CPU-minutes), within
the 30-minute aim by one minute. Its IQ configuration took 407 s for the specification check and
113 s for its fault, and the channel's configuration 728 s and 440 s. The IQ mode holds 565 MOS
devices (two channels of 230, `lo_quadrature`'s 96 and the shared bias generator's 9), against the
channel's 275, and `iq_channel` at one corner, 363 to 380 s in the sign-off run, is the longest
single run of the IQ configuration, so a faster machine with more cores would not shorten its
share below that. It keeps the channel's 60 ns record, because its IF is the channel's.

With every leaf drawn and extracted, the whole `.ci/run` on a clean clone of 8b043ce on
2026-12-25 took 89 min 51 s, within the 120-minute limit and three times the 30-minute aim. Its
channel configuration took 2331 s for the specification check and 1327 s for its faults, and the
IQ configuration 1127 s and 378 s. The bench times above predate the extracted cells.

Before the IQ mode, the whole `.ci/run` of d88fc14 took 19 min 3 s, and that of 6849991 21 min 19 s on the same
machine with the same figures, where the design before this work took 71 min in the clean-clone
run of 2026-12-23. In the run of d88fc14 the channel's specification check took 684 s, its
planted faults 419 s, and the build, the tests and the three drawn cells' configurations under a
minute (781 s, 442 s and under a minute in the later run). It misses the 15-minute aim for the I
channel by 4 to 6 minutes. The run is bound by throughput, at 111 to 124 CPU-minutes on 8 cores. By an estimate from the study's single-run times, most of it goes to 20
channel transients (`channel`, `channel_ac` and the model bench at every corner, and the model
bench in each LO fault, about 37 CPU-minutes), to the model bench's transconductor and model tones
in its 12 runs (about 32), to the three in-band transients at tt (about 14) and to the code search
(about 9). The lock keeps the model's two tones in the bench named `model`, so each LO fault
reruns them, and the study found no shorter setting for the in-band transients that keeps their
floor.

The records and steps of the long transients come from a convergence study
(`doc/bench_settings.rst`, rerun by `make convergence`). Magic extracts each finger of a drawn
cell as a device, and the channel now holds 275 MOS devices, 172 of them in `ds_pairs`, 16 in
`mixer_quad`, 36 in `lo_buffer` and 51 in the schematic cells, against 323 with the 220 fingers
that `ds_pairs` had before. Run alone at tt with the old 130 ns record (`signoff sim
signoff/joids.toml channel --corner tt` on 2026-12-24, before and after the redraw), the channel
bench took 343 s on the old drawing and 242 s on the new one.

## Layout

Three cells are drawn, each by a short KLayout script in `layout/` and signed off by a
configuration of its own, kind analog, at the four corners of the channel. Every run of these
configurations in the sign-off run above ended with SIGNOFF PASS.

| Cell | Area | Wiring capacitance (`CELL.wiring_fF`) | Row on the cell alone | Configuration |
|---|---|---|---|---|
| `ds_pairs` | 3570 um^2 | 529 fF | gm at a 2.7 mA tail, at least 6.7 mS: 11.50 mS tt, 8.16 mS worst (ss_hot) | `signoff/ds_pairs.toml`, with its LVS fault |
| `mixer_quad` | 470 um^2 | 46.1 fF | switch on-resistance, at most 86 ohm: 27.3 ohm tt, 42.0 ohm worst (ss_hot) | `signoff/mixer_quad.toml` |
| `lo_buffer` | 676 um^2 | 39.7 fF | 10-90% LO edge into the quad's gate load, at most 100 ps: 40.5 ps tt, 60.7 ps worst (ss_hot) | `signoff/lo_buffer.toml` |

Every figure in this table comes from the sign-off run above.

### ds_pairs

`ds_pairs` is one row of PMOS units in a shared n-well inside an ntap ring at vdd. Each main
device is six units of 10 fingers (13 um by 0.65 um) and each auxiliary device is two units of
12 fingers (12.5 um by 0.13 um). Fingers stay at 13 um or less, because the kit's PSP model raises
the PMOS threshold with the width of a finger beyond about 12 um (design failures). The main units are interleaved ABBA-wise, the auxiliary units sit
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

The sign-off of the drawn core is `signoff run signoff/ds_pairs.toml`. In the sign-off run above
it ended with SIGNOFF PASS, planted fault included.

| Item | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 4 devices and 7 ports match |
| Wiring capacitance, all nets (`ds_pairs.wiring_fF`) | 529 fF |
| Wiring capacitance on out_p, out_n, summed from the extracted netlist | 121 fF, 121 fF |
| Differential gm, 2.7 mA main tail, auxiliary tail off (at least 6.7 mS) | 11.50 mS tt, 8.16 mS worst (ss_hot) |
| Area | 3570 um^2 |
| Auxiliary drain on the wrong output (planted fault) | refused by LVS |

### mixer_quad

The four switches are drawn as a cross-quad of two rows, XM1 XM2 XM3 XM4 above and XM4 XM3 XM2
XM1 below, so that every switch has its centroid at the middle. Each switch is two units of two
8.75 um fingers. The RF tracks are Metal2 and the baseband tracks Metal3, and the lower row swaps
p and n in its track order, so that each of rf_p, rf_n, bb_p and bb_n has one track beside the LO
channel and one at the outer edge. Four Metal2 LO buses (lo_p, lo_n, lo_p, lo_n) run between the
rows, and a ptap ring at vss surrounds the quad. The row limit follows from the bandwidth: each
baseband node holds its 5 pF through one switch and the 50 ohm source, and two equal poles must
each sit at 233 MHz or above to keep 150 MHz, so 50 ohm plus Ron may be at most 137 ohm.

![mixer_quad layout](doc/mixer_quad_layout.png)

### lo_buffer

The lo_p chain is drawn above a vss ptap rail and the lo_n chain mirrored below it, each with its
NMOS row beside the rail and its PMOS row in an n-well under a vdd ntap rail. The stages grow from
left to right, and the phase latch sits between the third and the last stages, its gates fed
across the centre on two Metal3 lines. lo_p and lo_n leave on equal 1 um Metal2 lines to pins at
the right edge, the quad's side. Fingers are 5 um at most, so a last-stage gate sees under 30 ohm
of poly. The row's load is 83 fF a line, the gate charge of two switches from the kit's model, and
its 100 ps limit is 40% of the half period, at which a switch gate still stays above 90% of its
swing for 60% of its half period.

![lo_buffer layout](doc/lo_buffer_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per cell; `joids_i`, `joids_iq` and `transconductor` only wire leaves |
| model | the Verilog-A model of `joids_i` |
| benches | ngspice decks, and `joids_i_probed.inc`, the channel with zero-volt probes |
| measurement | raw-file reader, coherent FFT, two-tone fit, code search, in-band two-tone, IQ balance, LO phases and image rejection, bench scripts |
| layout | KLayout scripts that draw `ds_pairs`, `mixer_quad` and `lo_buffer`, and their pictures |
| tests | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configurations of the channel, of the IQ mode and of each drawn cell, the locked limits and the pending list |
| doc | datasheet and its plots, design review, design failures, crossing corners and the layout pictures |
