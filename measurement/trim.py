"""Auxiliary code search by two-tone intercept"""

import os
from concurrent.futures import ThreadPoolExecutor
import time as clock
from pathlib import Path

import numpy as np

from . import twotone
from .bench import fail, guarded, report, run_folder
from .decks import bench_body, fresh, simulate, write_spiceinit

LOW, HIGH = 10e6, 11e6
# Settle 100 ns and take one period of the 1 MHz spacing at a 0.5 ns step. Against 200 ns at
# 0.2 ns this moved the OIP3 gain by 0.13 dB at most (see Bench settings).
START, LENGTH = 100e-9, 1e-6
AMPLITUDES = (2e-3, 4e-3)
CODES = range(8)
FLOOR_MARGIN_DB = 20.0
PARALLEL_DECKS = 2

BENCH = Path("benches/twotone.sp")
FLOOR_BENCH = Path("benches/twotone_floor.sp")
TRAN = f"tran 0.1n {START + LENGTH:.6g} 0 0.5n"

# Keep equal to the best code at tt. The product's code is static, so the gain that this code
# gives at the other corners is the one the channel keeps over temperature.
FIXED_CODE = 2


def run_name(code, amplitude):
    return f"tone_c{code}_a{amplitude * 1e3:g}mv.raw"


def parameters(code, amplitude):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return {"bit0": bits[0], "bit1": bits[1], "bit2": bits[2], "tone": amplitude}


def driver(title, bench, root, runs, netlist):
    """A deck that holds the bench once and runs it for each (parameters, raw file) pair."""
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}"]
    if netlist:
        lines.append(f".include {os.environ['SIGNOFF_NETLIST']}")
    lines += ["", f"* {bench}"] + bench_body(root / bench, root)
    lines += [".control", "set filetype=binary",
              f"alterparam tone_low = {LOW:.6g}", f"alterparam tone_high = {HIGH:.6g}"]
    for values, raw in runs:
        lines += [f"alterparam {name} = {value:g}" for name, value in values.items()]
        lines += ["reset", TRAN, f"write {raw} v(out_p) v(out_n)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_deck(root, codes=CODES):
    runs = [(parameters(code, amplitude), run_name(code, amplitude)) for code in codes for amplitude in AMPLITUDES]
    return driver("JOIDS two-tone code search", BENCH, root, runs, netlist=True)


def floor_deck(root):
    runs = [({"tone": AMPLITUDES[-1]}, "floor.raw")]
    return driver("JOIDS two-tone simulator floor", FLOOR_BENCH, root, runs, netlist=False)


def tones(plot, amplitude, start=START):
    output = plot["v(out_p)"] - plot["v(out_n)"]
    return twotone.measure(plot["time"], output, start, LENGTH, LOW, HIGH, amplitude)


def dbc(run):
    return 20 * np.log10(run.im3 / (0.5 * (abs(run.fundamental_low) + abs(run.fundamental_high))))


def gains(intercepts, fixed_code):
    """Best code, and the OIP3 gains of the best and the fixed code over code 0, in dB."""
    if not intercepts[0].slope_ok:
        raise twotone.FitError(f"code 0 has a third-order slope of {intercepts[0].slope:.2f} dB/dB")
    if fixed_code not in intercepts:
        raise twotone.FitError(f"fixed code {fixed_code} was not simulated")
    best = twotone.best_code(intercepts)
    off = intercepts[0].oip3_dbv
    return best, intercepts[best].oip3_dbv - off, intercepts[fixed_code].oip3_dbv - off


def main():
    folder = run_folder()
    root = Path.cwd()
    write_spiceinit(folder)
    for old in list(folder.glob("tone_c*.raw")) + [folder / "floor.raw"]:
        old.unlink(missing_ok=True)
    started = clock.time() - 1

    # simulate every code at every amplitude, the codes split over a few single-threaded decks
    decks = [(f"twotone_codes_{part}.sp", channel_deck(root, CODES[part::PARALLEL_DECKS]))
             for part in range(PARALLEL_DECKS)]
    decks.append(("twotone_floor.sp", floor_deck(root)))
    with ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda deck: simulate(folder, *deck), decks))

    # fit each code
    intercepts, largest = {}, {}
    for code in CODES:
        runs = [tones(fresh(folder / run_name(code, amplitude), started), amplitude) for amplitude in AMPLITUDES]
        intercepts[code] = twotone.fit(runs)
        largest[code] = runs[-1]
        result = intercepts[code]
        state = "ok" if result.slope_ok else "refused"
        print(f"code {code}: gain {result.a1:.3f}, a3 {result.a3:.4g}, slope {result.slope:.2f} ({state}), "
              f"OIP3 {result.oip3_dbv:.2f} dBV", flush=True)
        report(f"oip3_c{code}_dbv", result.oip3_dbv)
        report(f"slope_c{code}", result.slope)

    # pick the code and compare the best and the fixed code with the pair off
    best, best_gain, fixed_gain = gains(intercepts, FIXED_CODE)
    report("best_code", best)
    report("oip3_off_dbv", intercepts[0].oip3_dbv)
    report("oip3_dbv", intercepts[best].oip3_dbv)
    report("oip3_gain_db", best_gain)
    report("fixed_code", FIXED_CODE)
    report("oip3_gain_fixed_db", fixed_gain)
    report("a3_residual_pct", 100 * abs(intercepts[best].a3 / intercepts[0].a3))

    # show the simulator floor under the best code
    floor = tones(fresh(folder / "floor.raw", started), AMPLITUDES[-1])
    margin = dbc(largest[best]) - dbc(floor)
    report("im3_best_dbc", dbc(largest[best]))
    report("floor_dbc", dbc(floor))
    report("floor_margin_db", margin)
    if margin < FLOOR_MARGIN_DB:
        fail(f"simulator floor is only {margin:.1f} dB under the best code's product")


if __name__ == "__main__":
    guarded(main)
