"""Record and step study of the long transients"""

import argparse
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import channel, rawfile, spectrum, trim, twotone
from .decks import write_spiceinit

TRAN = re.compile(r"^\s*tran\s", re.IGNORECASE)
WRITE = re.compile(r"^(\s*write\s+)(\S+\.raw)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


@dataclass
class Study:
    """Tran lines to compare on the decks of one bench's run folder, the first one the reference."""
    decks: tuple
    settings: dict
    length: float
    starts: tuple
    settled: float


# The channel takes one IF period from each start.
CHANNEL = Study(
    decks=("run.sp",),
    settings={
        "130n_2p": "tran 2p 130n 0 2p",
        "60n_2p": "tran 2p 60n 0 2p",
        "60n_3p": "tran 3p 60n 0 3p",
        "60n_4p": "tran 4p 60n 0 4p",
        "60n_6p": "tran 6p 60n 0 6p",
    },
    length=50e-9, starts=(5e-9, 10e-9, 20e-9, 30e-9, 80e-9), settled=80e-9)

# The code search takes one period of the 1 MHz tone spacing from each start.
TWOTONE = Study(
    decks=("twotone_codes_0.sp", "twotone_codes_1.sp", "twotone_floor.sp"),
    settings={
        "1200n_0.2n": "tran 0.1n 1.2e-06 0 0.2n",
        "1100n_0.5n": "tran 0.1n 1.1e-06 0 0.5n",
        "1100n_1n": "tran 0.1n 1.1e-06 0 1n",
    },
    length=1e-6, starts=(50e-9, 100e-9, 200e-9), settled=200e-9)


def kind(folder):
    if (folder / "run.sp").is_file():
        return CHANNEL
    if all((folder / deck).is_file() for deck in TWOTONE.decks):
        return TWOTONE
    raise ValueError(f"{folder} holds neither a channel deck nor the code search's decks")


def variant(deck, folder, setting, tran):
    """A deck with another tran line and raw files of its own."""
    lines, trans, writes = [], 0, 0
    for line in deck.splitlines():
        if TRAN.match(line):
            line, trans = tran, trans + 1
        elif WRITE.match(line):
            line, writes = WRITE.sub(lambda found: f"{found.group(1)}{setting}_{found.group(2)}", line), writes + 1
        elif INCLUDE.match(line):
            target = Path(INCLUDE.match(line).group(1))
            if not target.is_absolute():
                line = f".include {(folder / target).resolve()}"
        lines.append(line)
    if trans == 0 or trans != writes:
        raise ValueError(f"a deck in {folder} holds {trans} tran and {writes} write lines, not one write a tran")
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Write one deck a setting into the run folder's study folder, and list the runs."""
    study = kind(folder)
    target = folder / "study"
    target.mkdir(exist_ok=True)
    write_spiceinit(target)
    runs = []
    for setting, tran in study.settings.items():
        for deck in study.decks:
            name = f"{setting}_{deck}"
            (target / name).write_text(variant((folder / deck).read_text(), folder, setting, tran))
            runs.append((folder, setting, name))
    return runs


def run(folder, name):
    began = clock.time()
    result = subprocess.run(["ngspice", "-b", name], cwd=folder / "study", capture_output=True, text=True)
    (folder / "study" / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {folder / 'study' / name}")
    return clock.time() - began


def channel_figures(study, setting, start):
    """The channel's figures over one IF period from start."""
    plot = rawfile.read_one(study / f"{setting}_channel.raw")
    window = (start, CHANNEL.length)
    found = {}
    _, _, found["cg_db"] = channel.conversion_gain(plot, window)
    _, current = spectrum.uniform(plot["time"], plot["i(vdd)"], start, CHANNEL.length, channel.SAMPLES)
    found["supply_ma"] = -1e3 * float(np.mean(current))
    if "v(rf_src_p)" in plot.data:
        output = channel.output_phasor(plot, window)
        emf = channel.source_emf(plot, window)
        found["cg_emf_db"] = 20 * np.log10(abs(output) / abs(emf))
        found["phase_deg"] = float(np.degrees(np.angle(output / emf)))
        _, reflection = channel.input_match(plot, window)
        found["s11_db"] = 20 * np.log10(abs(reflection))
        found.update(channel.lo_emission(plot, window))
    return found


def twotone_figures(study, setting, start):
    """The code search's figures over one period of the tone spacing from start."""
    def tones(name, amplitude):
        plot = rawfile.read_one(study / f"{setting}_{name}")
        output = plot["v(out_p)"] - plot["v(out_n)"]
        return twotone.measure(plot["time"], output, start, TWOTONE.length, trim.LOW, trim.HIGH, amplitude)

    intercepts, largest = {}, {}
    for code in trim.CODES:
        runs = [tones(trim.run_name(code, amplitude), amplitude) for amplitude in trim.AMPLITUDES]
        intercepts[code], largest[code] = twotone.fit(runs), runs[-1]
    best, best_gain, _ = trim.gains(intercepts, trim.FIXED_CODE)
    found = {f"oip3_c{code}": intercepts[code].oip3_dbv for code in trim.CODES}
    found["slope_best"] = intercepts[best].slope
    found["best_code"] = best
    found["oip3_gain_db"] = best_gain
    found["residual_pct"] = 100 * abs(intercepts[best].a3 / intercepts[0].a3)
    found["floor_margin_db"] = trim.dbc(largest[best]) - trim.dbc(tones("floor.raw", trim.AMPLITUDES[-1]))
    return found


def report(folder, seconds):
    """Print each figure's change against the settled reference, for every setting and window."""
    study = kind(folder)
    measure = channel_figures if study is CHANNEL else twotone_figures
    table = {}
    for setting in study.settings:
        record = rawfile.read_one(next((folder / "study").glob(f"{setting}_*.raw")))
        end = float(record["time"][-1])
        for start in study.starts:
            if start + study.length <= end * (1 + 1e-12):
                table[setting, start] = measure(folder / "study", setting, start)
    reference = table[next(iter(study.settings)), study.settled]
    names = list(reference)
    print(f"{folder}: reference {next(iter(study.settings))} from {study.settled * 1e9:g} ns: "
          + ", ".join(f"{name} {reference[name]:.4f}" for name in names))
    print("setting       start  seconds  " + "  ".join(f"{name:>12}" for name in names))
    for (setting, start), found in table.items():
        changes = "  ".join(f"{found[name] - reference[name]:+12.4f}" for name in names)
        print(f"{setting:12} {start * 1e9:5.0f}n {seconds[folder, setting]:8.0f}  {changes}")
    print(flush=True)


def main():
    parser = argparse.ArgumentParser(description="Record and step study of the long transients")
    parser.add_argument("folders", nargs="+", help="run folders of signoff sim on channel, channel_ac or twotone")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at a time")
    options = parser.parse_args()
    folders = [Path(folder).resolve() for folder in options.folders]

    # run every deck of every setting, one thread each, the reference records first
    runs = [job for folder in folders for job in prepare(folder)]
    runs.sort(key=lambda job: list(kind(job[0]).settings).index(job[1]))
    print(f"running {len(runs)} decks, {options.jobs} at a time", flush=True)
    with ThreadPoolExecutor(options.jobs) as pool:
        times = list(pool.map(lambda job: run(job[0], job[2]), runs))

    # a setting's time is that of its longest deck
    seconds = {}
    for (folder, setting, _), taken in zip(runs, times):
        seconds[folder, setting] = max(seconds.get((folder, setting), 0.0), taken)
    for folder in folders:
        report(folder, seconds)


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, twotone.FitError, ValueError, RuntimeError, OSError) as error:
        sys.exit(f"error: {error}")
