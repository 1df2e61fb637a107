"""Behavioural model fitted and checked at one corner"""

import os
import shutil
import subprocess
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, curve_fit, least_squares

from . import auxdc, rawfile, spectrum, trim, twotone
from .bandwidth import corner_frequency
from .channel import conversion_gain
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
CHANNEL_TRAN = "tran 2p 130n 0 2p"

# block runs
SWITCH_STEPS = 100
SWITCH_DRIVE = 1e-3
LO_TRAN = "tran 1p 6n 0 1p"
LO_SETTLE = 2e-9
FLO = 2e9
CLOCK_WIDTH = 0.02
BASEBAND_FIT = (1e6, 4e9)
NOISE_SWEEP = "dec 10 100k 100meg"
NOISE_FIT = (1e5, 31.6e6)
NOISE_CHECK = 1e6
CHANNEL_CODE = 4

# in-band two-tone test through the model
TONE_LOW, TONE_HIGH = 10e6, 11e6
# Per-tone EMF levels that keep both tones together inside the DC sweep at the baseband nodes,
# where the fifth order is still small beside the fitted cubic.
TONE_LEVELS = (5e-3, 10e-3, 14e-3)
FLOOR_MARGIN_DB = 20.0
TONE_START, TONE_LENGTH = 200e-9, 1e-6
TONE_TRAN = f"tran 5p {TONE_START + TONE_LENGTH:.6g} 0 5p"
TONE_SAMPLES = 2 ** 17
SOURCE_RESISTANCE = 100.0


@dataclass
class SwitchLaw:
    """g = beta * width * ln(1 + exp((gate - vcm - vth) / width))"""
    beta: float
    vth: float
    width: float

    def conductance(self, gate, vcm):
        return switch_conductance(gate - vcm, self.beta, self.vth, self.width)


def switch_conductance(overdrive, beta, vth, width):
    return beta * width * np.logaddexp(0.0, (overdrive - vth) / width)


def fit_switch(gate, conductance, vcm):
    """Fit the smooth switch law to a conductance swept against the gate voltage."""
    gate = np.asarray(gate, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if gate.size < 10 or gate.size != conductance.size:
        raise ValueError("the switch sweep is too short or its vectors differ in length")
    if conductance.max() <= 0:
        raise ValueError("the switch never conducts in its gate sweep")
    overdrive = gate - vcm
    guess_vth = overdrive[np.argmax(conductance > 0.1 * conductance.max())]
    guess_beta = conductance.max() / max(overdrive[-1] - guess_vth, 0.05)
    weights = 1.0 / np.maximum(conductance, 0.01 * conductance.max())
    (beta, vth, width), _ = curve_fit(switch_conductance, overdrive, conductance,
                                      p0=(guess_beta, guess_vth, 0.04), sigma=weights, maxfev=20000)
    if beta <= 0 or width <= 0:
        raise ValueError(f"switch fit gave beta {beta:.4g} and width {width:.4g}, which are not positive")
    law = SwitchLaw(float(beta), float(vth), float(width))
    worst = np.max(np.abs(law.conductance(gate, vcm) - conductance)) / conductance.max()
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


def lag_response(time, clock_difference, supply, tau, step=0.2e-12):
    """The model's LO node: a first-order lag toward the rail, driven by the clock pins."""
    grid = np.arange(time[0], time[-1], step)
    target = supply / (1.0 + np.exp(-np.interp(grid, time, clock_difference) / CLOCK_WIDTH))
    decay = np.exp(-step / tau)
    wave = np.empty_like(grid)
    wave[0] = target[0]
    for index in range(1, grid.size):
        wave[index] = target[index] + (wave[index - 1] - target[index]) * decay
    return grid, wave


def fit_lo_lag(time, clock_difference, supply, edge):
    """Time constant that gives the model's LO node the measured 10-90% edge."""
    def miss(tau):
        grid, wave = lag_response(time, clock_difference, supply, tau)
        return np.mean(edge_times(grid, wave, supply)) - edge
    low, high = 1e-12, 60e-12
    if miss(low) > 0 or miss(high) < 0:
        raise ValueError(f"no LO time constant between 1 and 60 ps gives a {edge * 1e12:.1f} ps edge")
    return brentq(miss, low, high, xtol=1e-14)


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
        if not inside and not (first == ".include" and any(words[1].endswith(name) for name in CIRCUITS)):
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
        "write switch.raw v(lo_p) i(vsense) v(vcm)"])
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

def fit_blocks(folder, started, supply):
    parameters = {}

    # switch law against the gate
    plot = fresh(folder / "switch.raw", started)
    vcm = float(np.mean(plot["v(vcm)"]))
    law = fit_switch(plot["v(lo_p)"], np.abs(plot["i(vsense)"]) / SWITCH_DRIVE, vcm)
    parameters.update(beta=law.beta, vth=law.vth, vwidth=law.width)
    report("switch_ron_ohm", 1 / law.conductance(supply, vcm))

    # LO edges at the quad and the buffer's mean current
    plot = fresh(folder / "lo.raw", started)
    time = plot["time"]
    late = time >= LO_SETTLE
    rise, fall = edge_times(time[late], plot["v(lo_p)"][late], supply)
    report("lo_rise_ps", 1e12 * rise)
    report("lo_fall_ps", 1e12 * fall)
    window = 2 / FLO
    _, current = spectrum.uniform(time, plot["i(vddlo)"], time[-1] - window, window, 4096)
    lo_current = -float(np.mean(current))
    report("lo_buffer_ma", 1e3 * lo_current)
    parameters["vclk"] = CLOCK_WIDTH
    parameters["tau_lo"] = fit_lo_lag(time[late], (plot["v(clk_p)"] - plot["v(clk_n)"])[late], supply,
                                      0.5 * (rise + fall))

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
    load = 0.5e-12
    parameters["cout"] = 1 / (2 * np.pi * pole * parameters["rout"]) - load
    report("gm_pole_mhz", pole / 1e6)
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


def write_parameters(folder, parameters, corner):
    names = sorted(parameters)
    lines = [f"* JOIDS model parameters at {corner}, fitted from the block runs in this folder"]
    for card, linear in ((CARD, False), (LINEAR_CARD, True)):
        if linear:
            lines.append("* the same without the cubic, for the two-tone floor")
        lines.append(f".model {card} {MODULE}")
        lines += [f"+ {name}={0.0 if linear and name.startswith('a3_') else parameters[name]:.9g}" for name in names]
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
    overdrive = supply * (1 - parameters["kvcm"])
    return 1 / switch_conductance(overdrive, parameters["beta"], parameters["vth"], parameters["vwidth"])


def tone_block_decks(root, code, resistance):
    decks = []
    for amplitude in trim.AMPLITUDES:
        settings = {**code_bits(code), "tone": amplitude, "ron": resistance}
        control = [f"alterparam {name} = {value:g}" for name, value in settings.items()]
        control += ["reset", trim.TRAN, f"write {block_tone_name(amplitude)} v(out_p) v(out_n)"]
        decks.append((f"block_tones_{amplitude * 1e3:g}mv.sp",
                      transistor_deck("JOIDS model block: transconductor two-tone", GM_TONES, root, control)))
    return decks


def block_tone_name(amplitude):
    return f"block_tones_{amplitude * 1e3:g}mv.raw"


def cubic_from_tones(intercept, linear):
    """a3 at the baseband nodes from a two-tone fit against the source EMF and the DC sweep's a1."""
    scale = abs(intercept.a1) / abs(linear)
    return np.sign(linear) * intercept.a3 / scale ** 3


def model_decks(root, code):
    decks = [("model_channel.sp", model_deck("JOIDS model: channel", CHANNEL, root, [
        CHANNEL_TRAN, "write model_channel.raw v(rf_p) v(rf_n) v(out_p) v(out_n)"]))]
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


def tone_name(level):
    return f"model_tone_{level * 1e3:g}mv.raw"


def tones(plot, level):
    output = plot["v(out_p)"] - plot["v(out_n)"]
    values = spectrum.phasors(plot["time"], output, TONE_START, TONE_LENGTH,
                              [TONE_LOW, TONE_HIGH, 2 * TONE_LOW - TONE_HIGH, 2 * TONE_HIGH - TONE_LOW],
                              samples=TONE_SAMPLES)
    return twotone.Tones(level, *values)


def sweep_half_range(folder):
    plots = rawfile.read(folder / "aux_dc.raw")
    return min(float(np.max(np.abs(plot["v(v-sweep)"]))) for plot in plots)


def main():
    folder = run_folder()
    root = Path.cwd()
    supply = corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    check_channel_stimulus(root)
    for old in folder.glob("*.raw"):
        old.unlink()
    started = clock.time() - 1

    # compile first, since every deck's .spiceinit loads the model
    model = compile_model(folder, root)
    write_spiceinit(folder, [model])

    with ThreadPoolExecutor(8) as pool:
        # start the transistor channel, the longest run, beside the block runs
        channel = pool.submit(simulate, folder, "channel.sp",
                              transistor_deck("JOIDS model: transistor channel", CHANNEL, root))
        list(pool.map(lambda deck: simulate(folder, *deck), block_decks(root, supply)))
        parameters = fit_blocks(folder, started, supply)

        # take the best code's a3 from two tones behind the source and switch resistance
        code = best_code(parameters)
        resistance = switch_resistance(parameters, supply)
        list(pool.map(lambda deck: simulate(folder, *deck), tone_block_decks(root, code, resistance)))
        runs = [trim.tones(fresh(folder / block_tone_name(amplitude), started), amplitude)
                for amplitude in trim.AMPLITUDES]
        intercept = twotone.fit(runs)
        if not intercept.slope_ok:
            fail(f"the transconductor's two-tone slope at code {code} is {intercept.slope:.2f} dB/dB, outside 3 +- 0.3")
        report("best_code", code)
        report("a3_dc_best", parameters[f"a3_{code}"])
        parameters[f"a3_{code}"] = cubic_from_tones(intercept, parameters[f"a1_{code}"])
        report("a3_tones_best", parameters[f"a3_{code}"])

        # run the model
        write_parameters(folder, parameters, corner)
        list(pool.map(lambda deck: simulate(folder, *deck), model_decks(root, code)))
        channel.result()

    # conversion gain of both
    pins, _, transistor_cg = conversion_gain(fresh(folder / "channel.raw", started))
    report("cg_transistor_db", transistor_cg)
    report("pin_transistor_mv", 1e3 * pins)
    pins, _, model_cg = conversion_gain(fresh(folder / "model_channel.raw", started))
    report("cg_model_db", model_cg)
    report("pin_model_mv", 1e3 * pins)
    report("cg_error_db", abs(model_cg - transistor_cg))

    # model noise, LO static, referred to the baseband input by the model's own gain at code 4
    plot = fresh(folder / "model_noise.raw", started)
    frequency = np.real(plot["frequency"])
    output_noise = np.interp(np.log(NOISE_CHECK), np.log(frequency), plot["onoise_spectrum"])
    report("model_vn_nv", 1e9 * output_noise / abs(parameters[f"a1_{CHANNEL_CODE}"]))

    # in-band IIP3 at the best code, inside the DC sweep and clear of the floor
    runs = [tones(fresh(folder / tone_name(level), started), level) for level in TONE_LEVELS]
    intercept = twotone.fit(runs)
    swing = 2 * abs(runs[-1].fundamental_low) / abs(parameters[f"a1_{code}"])
    report("tone_bb_peak_mv", 1e3 * swing)
    if swing > sweep_half_range(folder):
        fail(f"the two tones reach {1e3 * swing:.1f} mV at the baseband nodes, beyond the DC sweep that gave a3")
    floor = tones(fresh(folder / "model_tone_floor.raw", started), TONE_LEVELS[-1])
    report("tone_floor_margin_db", trim.dbc(runs[-1]) - trim.dbc(floor))
    if trim.dbc(runs[-1]) - trim.dbc(floor) < FLOOR_MARGIN_DB:
        fail("the model's two-tone floor is within 20 dB of its third-order product")
    report("iip3_slope", intercept.slope)
    if not intercept.slope_ok:
        fail(f"the model's third-order slope is {intercept.slope:.2f} dB/dB, outside 3 +- 0.3")
    report("iip3_dbm", iip3_dbm(intercept))


if __name__ == "__main__":
    guarded(main)
