"""Behavioural model fitted and checked at one corner"""

import math
import os
import sys
import shutil
import subprocess
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares
from scipy.signal import lfilter

from . import auxdc, inband, rawfile, spectrum, trim, twotone
from .bandwidth import corner_frequency
from .channel import conversion_gain, output_phasor, source_emf
from .bench import corner_vdd, fail, guarded, report, run_folder
from .decks import bench_body, fresh, simulate, write_spiceinit

SOURCE = Path("model/joids_i.va")
MODULE = "joids_i"
CARD = "joids_corner"
LINEAR_CARD = "joids_linear"
PARAMETERS = "model.inc"

CHANNEL = Path("benches/channel.sp")
NOISE = Path("benches/noise.sp")
TWOTONE = Path("benches/model_twotone.sp")
SWITCH = Path("benches/model_switch.sp")
LO = Path("benches/model_lo.sp")
GM = Path("benches/model_gm.sp")
AUX_DC = Path("benches/aux_dc.sp")
GM_TONES = Path("benches/model_gm_tones.sp")
CIRCUITS = ("circuits/transconductor.sp", "circuits/joids_i.sp")

# channel stimulus, as in the channel bench
CHANNEL_TRAN = "tran 2p 60n 0 2p"

# block runs
SWITCH_STEPS = 100
SWITCH_DRIVE = 1e-3
SWITCH_SHIFT = 0.1
LO_TRAN = "tran 1p 6n 0 1p"
LO_SETTLE = 2e-9
FLO = 2e9
CLOCK_WIDTH = 0.02
STAGE_WIDTH = 0.02
CHAIN_STEP = 0.2e-12
SLEW_WIDTH = 0.01
BASEBAND_FIT = (1e6, 4e9)
GAIN_FIT = (1e6, 300e6)
NOISE_SWEEP = "dec 10 100k 100meg"
NOISE_FIT = (1e5, 31.6e6)
NOISE_CHECK = 1e6
CHANNEL_CODE = 4

# transconductor two tones for every code's a3
# Tones 10 MHz apart give whole periods in a 100 ns window. The block has no LO and settles
# within 50 ns, and a coarser step than 0.1 ns moved the a3 beside its zero (see Bench settings).
BLOCK_LOW, BLOCK_HIGH = 20e6, 30e6
BLOCK_START, BLOCK_LENGTH = 50e-9, 100e-9
BLOCK_TRAN = f"tran 0.1n {BLOCK_START + BLOCK_LENGTH:.6g} 0 0.1n"

# in-band two-tone test through the model
TONE_LOW, TONE_HIGH = 10e6, 11e6
# Per-tone EMF levels that keep both tones together inside the DC sweep at the baseband nodes.
# Below about 10 mV the model's product at the best code falls slower than 3 dB/dB (2.66 dB/dB
# from 5 to 14 mV at tt), where the switches' own products meet the small residual cubic.
TONE_LEVELS = (10e-3, 14e-3, 20e-3)
FLOOR_MARGIN_DB = 20.0
TONE_START, TONE_LENGTH = 200e-9, 1e-6
TONE_TRAN = f"tran 5p {TONE_START + TONE_LENGTH:.6g} 0 5p"
TONE_SAMPLES = 2 ** 17
SOURCE_RESISTANCE = 100.0
INBAND_CORNER = "tt"
MODEL_BASEBAND = ("v(ndut#bb_p)", "v(ndut#bb_n)")


@dataclass
class SwitchLaw:
    """g = beta * width * ln(1 + exp((gate - nbody * channel - vt0) / width))"""
    beta: float
    vt0: float
    nbody: float
    width: float

    def conductance(self, gate, channel):
        return switch_conductance((gate, channel), self.beta, self.vt0, self.nbody, self.width)


def switch_conductance(terminals, beta, vt0, nbody, width):
    gate, channel = terminals
    return beta * width * np.logaddexp(0.0, (gate - nbody * channel - vt0) / width)


def fit_switch(gate, conductance, channel):
    """Fit the smooth switch law to conductances swept against the gate at two or more channel voltages."""
    gate, conductance = np.asarray(gate, dtype=float), np.asarray(conductance, dtype=float)
    channel = np.broadcast_to(np.asarray(channel, dtype=float), gate.shape)
    if gate.size < 20 or gate.size != conductance.size:
        raise ValueError("the switch sweep is too short or its vectors differ in length")
    if np.ptp(channel) < 1e-3:
        raise ValueError("the switch sweeps share one channel voltage, so the body factor is not defined")
    if conductance.max() <= 0:
        raise ValueError("the switch never conducts in its gate sweep")
    low = channel == channel.min()
    guess_vt0 = gate[low][np.argmax(conductance[low] > 0.1 * conductance.max())] - channel.min()
    guess_beta = conductance.max() / max(gate.max() - channel.min() - guess_vt0, 0.05)
    weights = 1.0 / np.maximum(conductance, 0.01 * conductance.max())
    (beta, vt0, nbody, width), _ = curve_fit(switch_conductance, (gate, channel), conductance,
                                             p0=(guess_beta, guess_vt0, 1.2, 0.04), sigma=weights, maxfev=20000)
    if beta <= 0 or width <= 0 or nbody <= 0:
        raise ValueError(f"switch fit gave beta {beta:.4g}, body factor {nbody:.4g} and width {width:.4g}, "
                         "which are not all positive")
    law = SwitchLaw(float(beta), float(vt0), float(nbody), float(width))
    worst = np.max(np.abs(law.conductance(gate, channel) - conductance)) / conductance.max()
    if worst > 0.05:
        raise ValueError(f"switch law misses the sweep by {100 * worst:.1f}% of its largest conductance")
    return law


def edge_times(time, wave, supply):
    """Mean 10-90% rise and fall times of a logic wave."""
    crossings = {}
    for name, level in (("low", 0.1 * supply), ("high", 0.9 * supply)):
        above = wave > level
        index = np.nonzero(above[1:] != above[:-1])[0]
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        crossings[name] = (time[index] + fraction * (time[index + 1] - time[index]), above[index + 1])
    low_times, low_up = crossings["low"]
    high_times, high_up = crossings["high"]
    rises = [later[0] - moment for moment, up in zip(low_times, low_up) if up
             for later in [high_times[(high_times > moment) & high_up]] if later.size]
    falls = [later[0] - moment for moment, up in zip(high_times, high_up) if not up
             for later in [low_times[(low_times > moment) & ~low_up]] if later.size]
    if not rises or not falls:
        raise ValueError(f"the LO wave has {len(rises)} rising and {len(falls)} falling edges, so it is not switching")
    return float(np.mean(rises)), float(np.mean(falls))


def crossings(time, wave, level):
    """Times at which a wave crosses a level, and whether each crossing rises."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def buffer_delays(time, clock_difference, lo, supply, settle=0.0):
    """Mean delays of the rising and falling LO edges at mid-rail from the clock pins' zero crossing of the same sense."""
    clock_times, clock_up = crossings(time, clock_difference, 0.0)
    lo_times, lo_up = crossings(time, lo, supply / 2)
    delays = {True: [], False: []}
    for moment, up in zip(lo_times, lo_up):
        earlier = clock_times[(clock_times < moment) & (clock_up == up)]
        if moment >= settle and earlier.size:
            delays[bool(up)].append(moment - earlier[-1])
    if not delays[True] or not delays[False]:
        raise ValueError(f"{len(delays[True])} rising and {len(delays[False])} falling LO edges follow a clock edge "
                         "of the same sense, so the buffer is not switching")
    return float(np.mean(delays[True])), float(np.mean(delays[False]))


def buffer_delay(time, clock_difference, lo, supply, settle=0.0):
    return float(np.mean(buffer_delays(time, clock_difference, lo, supply, settle)))


def lag(target, tau, step):
    decay = np.exp(-step / tau)
    return lfilter([1 - decay], [1, -decay], target, zi=[decay * target[0]])[0]


def slewed_lag(target, tau_rise, tau_fall, step):
    """A lag whose time constant blends from tau_fall to tau_rise as the target rises above the node."""
    wave = np.empty_like(target)
    level = target[0]
    for index, aim in enumerate(target):
        tau = tau_fall + (tau_rise - tau_fall) / (1 + math.exp(max(-40.0, min(40.0, -(aim - level) / SLEW_WIDTH))))
        level = aim + (level - aim) * math.exp(-step / tau)
        wave[index] = level
    return wave


def logistic(value, centre, width):
    return 1 / (1 + np.exp(np.clip(-(value - centre) / width, -40, 40)))


def chain_response(time, clock_difference, supply, tau_stage, kthreshold, tau_rise, tau_fall, step=CHAIN_STEP):
    """The model's LO node: three stages of a logistic and a lag, and a last stage with its own threshold
    and rise and fall, driven by the clock pins."""
    grid = np.arange(time[0], time[-1], step)
    stage = lag(supply * logistic(np.interp(grid, time, clock_difference), 0.0, CLOCK_WIDTH), tau_stage, step)
    for _ in range(2):
        stage = lag(supply * logistic(stage, supply / 2, STAGE_WIDTH), tau_stage, step)
    return grid, slewed_lag(supply * logistic(stage, kthreshold * supply, STAGE_WIDTH), tau_rise, tau_fall, step)


def fit_lo_chain(time, clock_difference, supply, delays, edges, settle=0.0):
    """Stage time constant, last-stage threshold and last-stage rise and fall time constants that give the
    model's LO node the measured rising and falling delays and 10-90% edges."""
    def misses(values):
        tau_stage, threshold, tau_rise, tau_fall = np.exp(values[0]), values[1], *np.exp(values[2:])
        grid, wave = chain_response(time, clock_difference, supply, tau_stage, threshold, tau_rise, tau_fall)
        late = grid >= settle
        got = buffer_delays(grid, np.interp(grid, time, clock_difference), wave, supply, settle)
        got += edge_times(grid[late], wave[late], supply)
        return 1e12 * (np.array(got) - np.array([*delays, *edges]))
    start = [np.log(max(np.mean(delays) / 2.5, 2e-12)), 0.5, *np.log(np.maximum(np.array(edges) / 2.2, 2e-12))]
    low = [np.log(0.5e-12), 0.3, np.log(0.5e-12), np.log(0.5e-12)]
    high = [np.log(300e-12), 0.7, np.log(200e-12), np.log(200e-12)]
    result = least_squares(misses, start, bounds=(low, high), x_scale=[0.3, 0.05, 0.3, 0.3], diff_step=1e-3)
    worst = np.max(np.abs(misses(result.x)))
    if worst > 0.5:
        raise ValueError(f"the LO chain misses the buffer's delays {1e12 * np.array(delays)} ps and edges "
                         f"{1e12 * np.array(edges)} ps by {worst:.2f} ps")
    return {"tau_stage": float(np.exp(result.x[0])), "kthreshold": float(result.x[1]),
            "tau_rise": float(np.exp(result.x[2])), "tau_fall": float(np.exp(result.x[3]))}


def baseband_admittance(frequency, cbb, cmiller, rmiller):
    s = 2j * np.pi * frequency
    return s * cbb + s * cmiller / (1 + s * cmiller * rmiller)


def fit_baseband(frequency, admittance):
    """cbb, cmiller and rmiller of one baseband node's admittance, whose Miller part falls with the output pole."""
    keep = (frequency >= BASEBAND_FIT[0]) & (frequency <= BASEBAND_FIT[1])
    frequency, admittance = frequency[keep], admittance[keep]
    if frequency.size < 10:
        raise ValueError(f"only {frequency.size} points of the baseband admittance lie in the fitted range")

    def misses(values):
        cbb, cmiller, rmiller = values
        error = (baseband_admittance(frequency, 1e-12 * cbb, 1e-12 * cmiller, rmiller) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    low = admittance[0].imag / (2 * np.pi * frequency[0]) * 1e12
    high = admittance[-1].imag / (2 * np.pi * frequency[-1]) * 1e12
    result = least_squares(misses, [high, max(low - high, 0.01), 1 / max(admittance[-1].real, 1e-6)],
                           bounds=([0, 0, 0], [np.inf, np.inf, np.inf]))
    worst = np.max(np.abs(misses(result.x)))
    if not result.success or worst > 0.05:
        raise ValueError(f"the baseband admittance fit misses by {100 * worst:.1f}%")
    cbb, cmiller, rmiller = result.x
    return 1e-12 * cbb, 1e-12 * cmiller, rmiller


def two_poles(frequency, tau_output, tau_gm):
    s = 2j * np.pi * frequency
    return 1 / ((1 + s * tau_output) * (1 + s * tau_gm))


def fit_two_poles(frequency, gain):
    """Output and inner time constants of a transconductor's gain, fitted in magnitude and phase."""
    keep = (frequency >= GAIN_FIT[0]) & (frequency <= GAIN_FIT[1])
    frequency, response = frequency[keep], gain[keep] / gain[keep][0]
    if frequency.size < 10:
        raise ValueError(f"only {frequency.size} points of the transconductor's gain lie in the fitted range")

    def misses(logs):
        error = two_poles(frequency, *np.exp(logs)) - response
        return np.concatenate([error.real, error.imag])

    corner = frequency[np.argmin(np.abs(np.abs(response) - 1 / np.sqrt(2)))]
    start = np.log([1 / (2 * np.pi * corner), 0.1 / (2 * np.pi * corner)])
    result = least_squares(misses, start, bounds=(np.log([1e-13, 1e-14]), np.log([1e-7, 1e-7])))
    worst = np.max(np.abs(misses(result.x)))
    if worst > 0.03:
        raise ValueError(f"two poles miss the transconductor's gain by {100 * worst:.1f}% of its low-frequency value")
    slow, fast = sorted(np.exp(result.x), reverse=True)
    return float(slow), float(fast)


def white_and_flicker(frequencies, densities):
    """sw and sf of sw + sf/f through two (frequency, V^2/Hz) points."""
    (low, high), (at_low, at_high) = frequencies, densities
    flicker = (at_low - at_high) / (1.0 / low - 1.0 / high)
    white = at_high - flicker / high
    if white <= 0 or flicker <= 0:
        raise ValueError(f"noise at {low:.3g} and {high:.3g} Hz gives white {white:.3g} and flicker {flicker:.3g}, "
                         "which are not both positive")
    return white, flicker


def iip3_dbm(intercept):
    """Per-tone IIP3 as power available from the 2 x 50 ohm source, from a fit against the source EMF."""
    amplitude = intercept.oip3 / abs(intercept.a1)
    return 10 * np.log10(amplitude ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def code_bits(code):
    return {"bit0": code & 1, "bit1": (code >> 1) & 1, "bit2": (code >> 2) & 1}


# decks

def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}"]


def transistor_deck(title, bench, root, control=()):
    lines = [title] + header() + [f".include {os.environ['SIGNOFF_NETLIST']}", "", f"* {bench}"]
    lines += bench_body(root / bench, root)
    if control:
        lines += [".control", "set filetype=binary", *control, ".endc"]
    return "\n".join(lines + [".end"]) + "\n"


def swap_in_model(body, bench, card=CARD):
    """The bench's netlist with the model in place of the transistor channel and no control block."""
    lines, inside, swapped = [], False, 0
    for line in body:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".control":
            inside = True
        # The model has none of the transistor channel's inner nodes, so nodesets on them go too.
        dropped = first == ".nodeset" or (first == ".include" and any(words[1].endswith(name) for name in CIRCUITS))
        if not inside and not dropped:
            if first == "xdut":
                if words[-1] != MODULE:
                    fail(f"{bench}: XDUT is a {words[-1]}, not the channel {MODULE}")
                line = " ".join(["NDUT"] + words[1:-1] + [card])
                swapped += 1
            lines.append(line)
        if first == ".endc":
            inside = False
    if swapped != 1:
        fail(f"{bench} holds {swapped} channel instances XDUT, not one")
    return lines


def model_deck(title, bench, root, control, card=CARD):
    lines = [title] + header() + [f".include {PARAMETERS}", "", f"* {bench} with the model"]
    lines += swap_in_model(bench_body(root / bench, root), bench, card)
    lines += [".control", "set filetype=binary", *control, ".endc"]
    return "\n".join(lines + [".end"]) + "\n"


def check_channel_stimulus(root):
    if CHANNEL_TRAN not in (root / CHANNEL).read_text().splitlines():
        fail(f"{CHANNEL} no longer runs '{CHANNEL_TRAN}', so the model would see another stimulus")


def block_decks(root, supply):
    step = supply / SWITCH_STEPS
    switch = transistor_deck("JOIDS model block: switch", SWITCH, root, [
        f"dc vlop 0 {supply:.6g} {step:.6g}",
        "write switch.raw v(lo_p) i(vsense) v(bb_p)",
        f"alterparam shift = {SWITCH_SHIFT:g}", "reset",
        f"dc vlop 0 {supply:.6g} {step:.6g}",
        "write switch_shift.raw v(lo_p) i(vsense) v(bb_p)"])
    lo = transistor_deck("JOIDS model block: LO buffer", LO, root, [
        LO_TRAN, "write lo.raw v(clk_p) v(clk_n) v(lo_p) v(lo_n) i(vddlo)"])
    gm = transistor_deck("JOIDS model block: transconductor", GM, root, [
        "op", "write gm_op.raw v(out_p) v(out_n) v(vcm) i(vdd)",
        "ac dec 20 100k 10g", "write gm_bb.raw v(out_p) v(out_n) i(vbp)",
        "alterparam drive_bb = 0", "alterparam drive_rf = 1", "reset",
        "ac dec 1 1meg 1g", "write gm_rf.raw i(vrp)",
        "alterparam drive_rf = 0", "alterparam drive_out = 1", "reset",
        "ac lin 1 100k 100k", "write gm_out.raw v(out_p) v(out_n)",
        "alterparam drive_out = 0", "alterparam drive_vcm = 1", "reset",
        "ac dec 1 1k 100meg", "write gm_vcm.raw v(vcm)",
        "alterparam drive_vcm = 0", "alterparam drive_bb = 1", "reset",
        f"ac {NOISE_SWEEP}", "write gm_gain.raw v(out_p) v(out_n)",
        f"noise v(out_p,out_n) vbp {NOISE_SWEEP}", "setplot previous", "write gm_noise.raw onoise_spectrum"])
    sweep = transistor_deck("JOIDS model block: DC sweep of every code", AUX_DC, root)
    return [("block_switch.sp", switch), ("block_lo.sp", lo), ("block_gm.sp", gm), ("block_aux_dc.sp", sweep)]


# fits

def output_load(bench):
    """Capacitance of the CLP load on out_p in a bench, in farads."""
    for line in bench.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper() == "CLP" and words[1].lower() == "out_p":
            return spice_number(words[3])
    raise ValueError(f"{bench} has no load CLP on out_p")


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    text = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SCALES[suffix]
    return float(text)


def fit_blocks(folder, root, started, supply):
    parameters = {}

    # switch law against the gate at two channel voltages, the mean of its drain and source
    sweeps = [fresh(folder / name, started) for name in ("switch.raw", "switch_shift.raw")]
    gate = np.concatenate([plot["v(lo_p)"] for plot in sweeps])
    conductance = np.concatenate([np.abs(plot["i(vsense)"]) / SWITCH_DRIVE for plot in sweeps])
    channel = np.concatenate([plot["v(bb_p)"] + SWITCH_DRIVE / 2 for plot in sweeps])
    law = fit_switch(gate, conductance, channel)
    parameters.update(beta=law.beta, vt0=law.vt0, nbody=law.nbody, vwidth=law.width)
    vcm = float(np.mean(sweeps[0]["v(bb_p)"]))
    report("switch_ron_ohm", 1 / law.conductance(supply, vcm))

    # LO delay and edges at the quad, and the buffer's mean current
    plot = fresh(folder / "lo.raw", started)
    time = plot["time"]
    late = time >= LO_SETTLE
    clock = plot["v(clk_p)"] - plot["v(clk_n)"]
    rise, fall = edge_times(time[late], plot["v(lo_p)"][late], supply)
    delays = buffer_delays(time, clock, plot["v(lo_p)"], supply, LO_SETTLE)
    report("lo_rise_ps", 1e12 * rise)
    report("lo_fall_ps", 1e12 * fall)
    report("lo_block_delay_rise_ps", 1e12 * delays[0])
    report("lo_block_delay_fall_ps", 1e12 * delays[1])
    window = 2 / FLO
    _, current = spectrum.uniform(time, plot["i(vddlo)"], time[-1] - window, window, 4096)
    lo_current = -float(np.mean(current))
    report("lo_buffer_ma", 1e3 * lo_current)
    parameters["vclk"] = CLOCK_WIDTH
    parameters["vstage"] = STAGE_WIDTH
    parameters["vslew"] = SLEW_WIDTH
    parameters.update(fit_lo_chain(time, clock, supply, delays, (rise, fall), LO_SETTLE))

    # operating point, input, pin and output of the transconductor
    plot = fresh(folder / "gm_op.raw", started)
    parameters["vocm"] = float(0.5 * (plot["v(out_p)"][0] + plot["v(out_n)"][0]))
    parameters["kvcm"] = float(plot["v(vcm)"][0]) / supply
    parameters["idd"] = -float(plot["i(vdd)"][0]) + lo_current
    plot = fresh(folder / "gm_bb.raw", started)
    frequency = np.real(plot["frequency"])
    gain = plot["v(out_p)"] - plot["v(out_n)"]
    parameters.update(zip(("cbb", "cmiller", "rmiller"), fit_baseband(frequency, -plot["i(vbp)"] / 0.5)))
    pole = corner_frequency(frequency, gain)
    tau_output, parameters["tau_gm"] = fit_two_poles(frequency, gain)
    plot = fresh(folder / "gm_rf.raw", started)
    admittance, frequency = -plot["i(vrp)"] / 0.5, np.real(plot["frequency"])
    if frequency.size != 4:
        raise ValueError(f"gm_rf.raw holds {frequency.size} points, not the four decades of the pin run")
    parameters["rpin"] = 1 / float(admittance[0].real)
    parameters["cpin"] = float(admittance[-1].imag) / (2 * np.pi * frequency[-1])
    plot = fresh(folder / "gm_out.raw", started)
    parameters["rout"] = float(np.abs(plot["v(out_p)"][0] - plot["v(out_n)"][0]))
    plot = fresh(folder / "gm_vcm.raw", started)
    impedance, frequency = plot["v(vcm)"], np.real(plot["frequency"])
    parameters["rvcm"] = float(np.abs(impedance[0]))
    parameters["cvcm"] = float((1 / impedance[-1]).imag) / (2 * np.pi * frequency[-1])
    parameters["cout"] = tau_output / parameters["rout"] - output_load(root / GM)
    report("gm_pole_mhz", pole / 1e6)
    report("gm_output_pole_mhz", 1e-6 / (2 * np.pi * tau_output))
    report("gm_second_pole_mhz", 1e-6 / (2 * np.pi * parameters["tau_gm"]))
    for name in ("rpin", "cbb", "cpin", "cout", "cvcm"):
        if parameters[name] <= 0:
            raise ValueError(f"{name} came out at {parameters[name]:.4g} F, which is not positive")

    # transconductor noise at its input
    gain_plot = fresh(folder / "gm_gain.raw", started)
    noise_plot = fresh(folder / "gm_noise.raw", started)
    noise_frequency = np.real(noise_plot["frequency"])
    density = (noise_plot["onoise_spectrum"] / np.abs(gain_plot["v(out_p)"] - gain_plot["v(out_n)"])) ** 2
    at = [float(np.interp(np.log(f), np.log(noise_frequency), density)) for f in NOISE_FIT]
    parameters["sw"], parameters["sf"] = white_and_flicker(NOISE_FIT, at)
    report("gm_vn_nv", 1e9 * np.sqrt(np.interp(np.log(NOISE_CHECK), np.log(noise_frequency), density)))

    # a1 and a3 of every code from the DC sweep
    plots = rawfile.read(folder / "aux_dc.raw")
    if len(plots) != 8:
        raise ValueError(f"expected 8 codes in aux_dc.raw, found {len(plots)}")
    for code, plot in enumerate(plots):
        a1, a3 = auxdc.odd_terms(plot["v(v-sweep)"], plot["v(out_p)"] - plot["v(out_n)"])
        parameters[f"a1_{code}"], parameters[f"a3_{code}"] = a1, a3
    return parameters


def linear_parameters(parameters, supply):
    """The model with no cubic and with each switch's threshold frozen at vcm, so that it makes no intermodulation."""
    linear = {name: 0.0 if name.startswith("a3_") else value for name, value in parameters.items()}
    vcm = parameters["kvcm"] * supply
    linear["vt0"] = parameters["vt0"] + parameters["nbody"] * vcm
    linear["nbody"] = 0.0
    return linear


def write_parameters(folder, parameters, corner, supply):
    names = sorted(parameters)
    lines = [f"* JOIDS model parameters at {corner}, fitted from the block runs in this folder"]
    for card, values in ((CARD, parameters), (LINEAR_CARD, linear_parameters(parameters, supply))):
        if card == LINEAR_CARD:
            lines.append("* the same without the cubic and with switches that ignore their channel, for the two-tone floor")
        lines.append(f".model {card} {MODULE}")
        lines += [f"+ {name}={values[name]:.9g}" for name in names]
    (folder / PARAMETERS).write_text("\n".join(lines) + "\n")
    for name in names:
        report(f"param_{name}", parameters[name])


def compile_model(folder, root):
    if shutil.which("openvaf") is None:
        fail("openvaf is not on the PATH, so the model can't be compiled")
    output = folder / f"{MODULE}.osdi"
    result = subprocess.run(["openvaf", str(root / SOURCE), "-o", str(output)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        fail(f"openvaf failed on {SOURCE}; see openvaf.log")
    return output


# model runs

def best_code(parameters):
    best, _ = auxdc.best_gain([parameters[f"a1_{code}"] for code in range(8)],
                              [parameters[f"a3_{code}"] for code in range(8)])
    return best


def switch_resistance(parameters, supply):
    law = SwitchLaw(parameters["beta"], parameters["vt0"], parameters["nbody"], parameters["vwidth"])
    return 1 / law.conductance(supply, parameters["kvcm"] * supply)


def tone_block_decks(root, resistance, codes=range(8)):
    """One deck a code, each running the transconductor's two tones at every amplitude."""
    decks = []
    for code in codes:
        control = []
        for amplitude in trim.AMPLITUDES:
            settings = {**code_bits(code), "tone": amplitude, "ron": resistance,
                        "tone_low": BLOCK_LOW, "tone_high": BLOCK_HIGH}
            control += [f"alterparam {name} = {value:g}" for name, value in settings.items()]
            control += ["reset", BLOCK_TRAN, f"write {block_tone_name(code, amplitude)} v(out_p) v(out_n)", "destroy all"]
        decks.append((f"block_tones_c{code}.sp",
                      transistor_deck("JOIDS model block: transconductor two-tone", GM_TONES, root, control)))
    return decks


def block_tones(plot, amplitude, start=BLOCK_START):
    output = plot["v(out_p)"] - plot["v(out_n)"]
    return twotone.measure(plot["time"], output, start, BLOCK_LENGTH, BLOCK_LOW, BLOCK_HIGH, amplitude)


def block_tone_name(code, amplitude):
    return f"block_tones_c{code}_{amplitude * 1e3:g}mv.raw"


def cubic_from_tones(intercept, linear):
    """a3 at the baseband nodes from a two-tone fit against the source EMF and the DC sweep's a1."""
    scale = abs(intercept.a1) / abs(linear)
    return np.sign(linear) * intercept.a3 / scale ** 3


def model_decks(root, code):
    decks = [("model_channel.sp", model_deck("JOIDS model: channel", CHANNEL, root, [
        CHANNEL_TRAN, "write model_channel.raw v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(out_p) v(out_n) "
        "v(clk_p) v(clk_n) ndut#lo_p"]))]
    decks.append(("model_noise.sp", model_deck("JOIDS model: noise", NOISE, root, [
        f"noise v(out_p,out_n) vrp {NOISE_SWEEP}", "setplot previous", "write model_noise.raw onoise_spectrum"])))
    runs = [(level, CARD, tone_name(level)) for level in TONE_LEVELS]
    runs.append((TONE_LEVELS[-1], LINEAR_CARD, "model_tone_floor.raw"))
    for level, card, raw in runs:
        settings = {"tone": level, **code_bits(code)}
        control = [f"alterparam {name} = {value:g}" for name, value in settings.items()]
        control += ["reset", TONE_TRAN, f"write {raw} v(out_p) v(out_n)"]
        decks.append((raw.replace(".raw", ".sp"), model_deck("JOIDS model: two tones", TWOTONE, root, control, card)))
    return decks


@dataclass
class PhasorError:
    transistor_db: float
    model_db: float
    phase_deg: float
    vector: float


def compare_phasors(transistor, transistor_emf, model, model_emf):
    """Output over source EMF of both, the model's phase against the transistors' and the vector error."""
    if abs(transistor) == 0 or abs(transistor_emf) == 0 or abs(model_emf) == 0:
        raise ValueError("a phasor of the transistor channel or a source EMF is zero")
    transistor_gain = transistor / transistor_emf
    model_gain = model / model_emf
    phase = np.degrees(np.angle(model_gain / transistor_gain))
    return PhasorError(float(20 * np.log10(abs(transistor_gain))), float(20 * np.log10(max(abs(model_gain), 1e-30))),
                       float(phase), float(abs(model_gain - transistor_gain) / abs(transistor_gain)))


def tone_name(level):
    return f"model_tone_{level * 1e3:g}mv.raw"


def tones(plot, level, start=TONE_START):
    output = plot["v(out_p)"] - plot["v(out_n)"]
    values = spectrum.phasors(plot["time"], output, start, TONE_LENGTH,
                              [TONE_LOW, TONE_HIGH, 2 * TONE_LOW - TONE_HIGH, 2 * TONE_HIGH - TONE_LOW],
                              samples=TONE_SAMPLES)
    return twotone.Tones(level, *values)


def sweep_half_range(folder):
    plots = rawfile.read(folder / "aux_dc.raw")
    return min(float(np.max(np.abs(plot["v(v-sweep)"]))) for plot in plots)


def start_run():
    """Run folder, project root, supply and start time, with the model compiled into the folder."""
    folder = run_folder()
    root = Path.cwd()
    for old in folder.glob("*.raw"):
        old.unlink()
    started = clock.time() - 1

    # compile first, since every deck's .spiceinit loads the model
    write_spiceinit(folder, [compile_model(folder, root)])
    return folder, root, corner_vdd(), started


def fit_corner(pool, folder, root, supply, started):
    """Run the block decks, fit every parameter, write the model cards and return them with the best code."""
    list(pool.map(lambda deck: simulate(folder, *deck), block_decks(root, supply)))
    parameters = fit_blocks(folder, root, started, supply)

    # take every code's a3 from two tones behind the source and switch resistance
    resistance = switch_resistance(parameters, supply)
    list(pool.map(lambda deck: simulate(folder, *deck), tone_block_decks(root, resistance)))
    intercepts = {}
    for code in range(8):
        runs = [block_tones(fresh(folder / block_tone_name(code, amplitude), started), amplitude)
                for amplitude in trim.AMPLITUDES]
        intercepts[code] = twotone.fit(runs)
        report(f"a3_dc_c{code}", parameters[f"a3_{code}"])
        parameters[f"a3_{code}"] = cubic_from_tones(intercepts[code], parameters[f"a1_{code}"])
        report(f"a3_tones_c{code}", parameters[f"a3_{code}"])
    code = best_code(parameters)
    report("best_code", code)
    if not intercepts[code].slope_ok:
        fail(f"the transconductor's two-tone slope at code {code} is {intercepts[code].slope:.2f} dB/dB, "
             "outside 3 +- 0.3")
    write_parameters(folder, parameters, os.environ.get("SIGNOFF_CORNER", "this corner"), supply)
    return parameters, code


def main():
    check_channel_stimulus(Path.cwd())
    folder, root, supply, started = start_run()

    with ThreadPoolExecutor(8) as pool:
        # start the transistor channel, the longest run, beside the block runs
        channel = pool.submit(simulate, folder, "channel.sp",
                              transistor_deck("JOIDS model: transistor channel", CHANNEL, root))
        parameters, code = fit_corner(pool, folder, root, supply, started)

        # run the model
        list(pool.map(lambda deck: simulate(folder, *deck), model_decks(root, code)))
        channel.result()

    # conversion gain of both
    transistors = fresh(folder / "channel.raw", started)
    behaviour = fresh(folder / "model_channel.raw", started)
    pins, _, transistor_cg = conversion_gain(transistors)
    report("cg_transistor_db", transistor_cg)
    report("pin_transistor_mv", 1e3 * pins)
    pins, _, model_cg = conversion_gain(behaviour)
    report("cg_model_db", model_cg)
    report("pin_model_mv", 1e3 * pins)
    report("cg_error_db", abs(model_cg - transistor_cg))

    # LO delay of both on the channel stimulus
    for name, plot, node in (("transistor", transistors, "v(xdut.lo_p)"), ("model", behaviour, "v(ndut#lo_p)")):
        delay = buffer_delay(plot["time"], plot["v(clk_p)"] - plot["v(clk_n)"], plot[node], supply, LO_SETTLE)
        report(f"lo_delay_{name}_ps", 1e12 * delay)

    # output phasors and gain from the source EMF
    error = compare_phasors(output_phasor(transistors), source_emf(transistors),
                            output_phasor(behaviour), source_emf(behaviour))
    report("cg_emf_transistor_db", error.transistor_db)
    report("cg_emf_model_db", error.model_db)
    report("cg_emf_error_db", abs(error.model_db - error.transistor_db))
    report("phase_error_deg", abs(error.phase_deg))
    report("phase_error_signed_deg", error.phase_deg)
    report("vector_error_pct", 100 * error.vector)

    # model noise, LO static, referred to the baseband input by the model's own gain at code 4
    plot = fresh(folder / "model_noise.raw", started)
    frequency = np.real(plot["frequency"])
    output_noise = np.interp(np.log(NOISE_CHECK), np.log(frequency), plot["onoise_spectrum"])
    report("model_vn_nv", 1e9 * output_noise / abs(parameters[f"a1_{CHANNEL_CODE}"]))

    # in-band IIP3 at the best code, inside the DC sweep and clear of the floor
    runs = [tones(fresh(folder / tone_name(level), started), level) for level in TONE_LEVELS]
    floor = tones(fresh(folder / "model_tone_floor.raw", started), TONE_LEVELS[-1])
    refusal = judge_model_tones(runs, floor, parameters[f"a1_{code}"], sweep_half_range(folder))
    if refusal:
        # The stretch IIP3 alone is refused here, so the comparison rows above keep their figures.
        print(f"iip3_dbm not printed: {refusal}", flush=True)
    else:
        report("iip3_dbm", iip3_dbm(twotone.fit(runs)))


def judge_model_tones(runs, floor, linear, half_range):
    """The reason to refuse the model's two-tone intercept, or None, with its checks printed."""
    intercept = twotone.fit(runs)
    swing = 2 * abs(runs[-1].fundamental_low) / abs(linear)
    margin = trim.dbc(runs[-1]) - trim.dbc(floor)
    report("tone_bb_peak_mv", 1e3 * swing)
    report("tone_floor_margin_db", margin)
    report("iip3_slope", intercept.slope)
    if swing > half_range:
        return f"the two tones reach {1e3 * swing:.1f} mV at the baseband nodes, beyond the DC sweep that gave a3"
    if margin < FLOOR_MARGIN_DB:
        return f"the model's two-tone floor is only {margin:.1f} dB under its third-order product"
    if not intercept.slope_ok:
        return f"the model's third-order slope is {intercept.slope:.2f} dB/dB, outside 3 +- 0.3"
    return None


def inband_model_decks(root, levels, code):
    """The in-band bench with the model, at every level and, with the linear card, at the lowest level for the floor."""
    bits = code_bits(code)
    runs = [(level, 1, CARD, inband.run_name(level, "model_inband")) for level in levels]
    runs.append((min(levels), 1, LINEAR_CARD, inband.floor_name(min(levels), "model_inband")))
    decks = []
    for level, high, card, raw in runs:
        settings = {"tone": level, "high_on": high, **bits}
        control = [f"alterparam {name} = {value:g}" for name, value in settings.items()]
        control += ["reset", inband.TRAN, f"write {raw} v(out_p) v(out_n) {' '.join(MODEL_BASEBAND)} v(rf_p) v(rf_n)"]
        decks.append((raw.replace(".raw", ".sp"), model_deck("JOIDS model: in-band two tones", inband.BENCH, root,
                                                            control, card)))
    return decks


def main_inband():
    """Transistor and model in-band two tones at the typical corner, through the same bench."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner != INBAND_CORNER:
        print(f"the in-band transistor run is held at {INBAND_CORNER} alone, so {corner} prints no figure", flush=True)
        return
    folder, root, supply, started = start_run()

    with ThreadPoolExecutor(8) as pool:
        # start the long transistor runs beside the block runs
        transistors = [pool.submit(simulate, folder, *deck) for deck in inband.decks(root, inband.LEVELS, inband.CODE)]
        fit_corner(pool, folder, root, supply, started)
        list(pool.map(lambda deck: simulate(folder, *deck), inband_model_decks(root, inband.LEVELS, inband.CODE)))
        for run in transistors:
            run.result()

    # both intercepts, judged alike
    measured = {}
    for name, prefix, baseband in (("transistor", "inband", inband.BASEBAND),
                                   ("model", "model_inband", MODEL_BASEBAND)):
        result = inband.measure(folder, inband.LEVELS, started, prefix, baseband)
        inband.print_result(result, prefix)
        inband.judge(result)
        measured[name] = result.iip3_dbm
    report("code", inband.CODE)
    report("iip3_transistor_dbm", measured["transistor"])
    report("iip3_model_dbm", measured["model"])
    report("iip3_error_db", abs(measured["model"] - measured["transistor"]))


if __name__ == "__main__":
    guarded(main_inband if "--inband" in sys.argv[1:] else main)
