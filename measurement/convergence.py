"""Record and step study of the long transients"""

import argparse
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from . import auxdc, channel, inband, model, rawfile, spectrum, trim, twotone
from .decks import write_spiceinit

TRAN = re.compile(r"^\s*tran\s", re.IGNORECASE)
WRITE = re.compile(r"^(\s*write\s+)(\S+\.raw)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


# figures of each bench over one window

def channel_figures(folder, setting, start):
    """The channel's figures over one IF period from start."""
    plot = rawfile.read_one(folder / f"{setting}_channel.raw")
    window = (start, channel.LENGTH)
    found = {}
    _, _, found["cg_db"] = channel.conversion_gain(plot, window)
    _, current = spectrum.uniform(plot["time"], plot["i(vdd)"], *window, channel.SAMPLES)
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


def twotone_figures(folder, setting, start):
    """The code search's figures over one period of the tone spacing from start."""
    def tones(name, amplitude):
        return trim.tones(rawfile.read_one(folder / f"{setting}_{name}"), amplitude, start)

    intercepts, largest = {}, {}
    for code in trim.CODES:
        runs = [tones(trim.run_name(code, amplitude), amplitude) for amplitude in trim.AMPLITUDES]
        intercepts[code], largest[code] = twotone.fit(runs), runs[-1]
    best, best_gain, _ = trim.gains(intercepts, trim.FIXED_CODE)
    floor = tones("floor.raw", trim.AMPLITUDES[-1])
    found = {f"oip3_c{code}": intercepts[code].oip3_dbv for code in trim.CODES}
    found["slope_best"] = intercepts[best].slope
    found["best_code"] = best
    found["oip3_gain_db"] = best_gain
    found["residual_pct"] = 100 * abs(intercepts[best].a3 / intercepts[0].a3)
    found["floor_margin_db"] = trim.dbc(largest[best]) - trim.dbc(floor)
    return found


def block_figures(folder, setting, start):
    """Each code's a3 at the baseband nodes from the transconductor tones, and the code that the model picks."""
    linear = [auxdc.odd_terms(plot["v(v-sweep)"], plot["v(out_p)"] - plot["v(out_n)"])[0]
              for plot in rawfile.read(folder.parent / "aux_dc.raw")]
    cubic = []
    for code in range(8):
        runs = [model.block_tones(rawfile.read_one(folder / f"{setting}_{model.block_tone_name(code, amplitude)}"),
                                  amplitude, start) for amplitude in trim.AMPLITUDES]
        cubic.append(model.cubic_from_tones(twotone.fit(runs), linear[code]))
    best, gain = auxdc.best_gain(linear, cubic)
    found = {f"a3_c{code}": value for code, value in enumerate(cubic)}
    found["best_code"] = best
    found["gain_db"] = gain
    return found


def model_tone_figures(folder, setting, start):
    """The model's in-band intercept at the best code, its slope and its floor margin."""
    def tones(name, level):
        return model.tones(rawfile.read_one(folder / f"{setting}_{name}"), level, start)

    runs = [tones(model.tone_name(level), level) for level in model.TONE_LEVELS]
    floor = tones("model_tone_floor.raw", model.TONE_LEVELS[-1])
    intercept = twotone.fit(runs)
    return {"iip3_dbm": model.iip3_dbm(intercept), "slope": intercept.slope,
            "floor_margin_db": trim.dbc(runs[-1]) - trim.dbc(floor)}


def inband_figures(folder, setting, start):
    """The transistors' in-band intercept with the auxiliary pair off, its slope and its floor margin."""
    result = inband.measure(folder, inband.LEVELS, prefix=f"{setting}_inband", start=start)
    return {"iip3_dbm": result.iip3_dbm, "slope": result.slope, "floor_margin_db": result.floor_margin_db}


# studies

@dataclass
class Study:
    """Tran lines to compare on some decks of a run folder, the first one the reference."""
    decks: tuple
    settings: dict
    length: float
    starts: tuple
    settled: float
    figures: Callable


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
    length=channel.LENGTH, starts=(5e-9, 10e-9, 20e-9, 30e-9, 80e-9), settled=80e-9, figures=channel_figures)

# The code search takes one period of the 1 MHz tone spacing from each start.
TWOTONE = Study(
    decks=("twotone_codes_0.sp", "twotone_codes_1.sp", "twotone_floor.sp"),
    settings={
        "1200n_0.2n": "tran 0.1n 1.2e-06 0 0.2n",
        "1100n_0.5n": "tran 0.1n 1.1e-06 0 0.5n",
        "1100n_1n": "tran 0.1n 1.1e-06 0 1n",
    },
    length=trim.LENGTH, starts=(50e-9, 100e-9, 200e-9), settled=200e-9, figures=twotone_figures)

# The model bench's transconductor tones take one period of their 10 MHz spacing.
BLOCK_TONES = Study(
    decks=tuple(f"block_tones_c{code}.sp" for code in range(8)),
    settings={
        "200n_0.1n": "tran 0.1n 2e-07 0 0.1n",
        "150n_0.25n": "tran 0.1n 1.5e-07 0 0.25n",
        "150n_0.5n": "tran 0.1n 1.5e-07 0 0.5n",
    },
    length=model.BLOCK_LENGTH, starts=(50e-9, 100e-9), settled=100e-9, figures=block_figures)

# The model's own two tones take one period of their 1 MHz spacing.
MODEL_TONES = Study(
    decks=("model_tone_10mv.sp", "model_tone_14mv.sp", "model_tone_20mv.sp", "model_tone_floor.sp"),
    settings={
        "1200n_5p": "tran 5p 1.2e-06 0 5p",
        "1100n_5p": "tran 5p 1.1e-06 0 5p",
        "1100n_10p": "tran 10p 1.1e-06 0 10p",
        "1100n_20p": "tran 20p 1.1e-06 0 20p",
    },
    length=model.TONE_LENGTH, starts=(50e-9, 100e-9, 200e-9), settled=200e-9, figures=model_tone_figures)


# The in-band bench takes one period of its 10 MHz spacing.
INBAND = Study(
    decks=("inband_10mv.sp", "inband_20mv.sp", "inband_floor_10mv.sp"),
    settings={
        "130n_2p": "tran 2p 130n 0 2p",
        "130n_3p": "tran 3p 130n 0 3p",
    },
    length=inband.LENGTH, starts=(10e-9, 30e-9), settled=30e-9, figures=inband_figures)


def studies(folder):
    """The studies whose decks the run folder holds."""
    found = [study for study in (CHANNEL, TWOTONE, BLOCK_TONES, MODEL_TONES, INBAND)
             if all((folder / deck).is_file() for deck in study.decks)]
    if not found:
        raise ValueError(f"{folder} holds no channel deck, code search or model bench's tones")
    return found


# runs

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
    target = folder / "study"
    target.mkdir(exist_ok=True)

    # keep the run's own start-up file, which may load the model
    if (folder / ".spiceinit").is_file():
        (target / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    else:
        write_spiceinit(target)
    runs = []
    for study in studies(folder):
        for rank, (setting, tran) in enumerate(study.settings.items()):
            for deck in study.decks:
                name = f"{setting}_{deck}"
                (target / name).write_text(variant((folder / deck).read_text(), folder, setting, tran))
                runs.append((folder, setting, name, rank))
    return runs


def run(folder, name):
    began = clock.time()
    result = subprocess.run(["ngspice", "-b", name], cwd=folder / "study", capture_output=True, text=True)
    (folder / "study" / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {folder / 'study' / name}")
    return clock.time() - began


def report(folder, seconds):
    """Print each figure's change against the settled reference, for every setting and window."""
    for study in studies(folder):
        table = {}
        for setting in study.settings:
            record = rawfile.read_one(next((folder / "study").glob(f"{setting}_*.raw")))
            end = float(record["time"][-1])
            for start in study.starts:
                if start + study.length <= end * (1 + 1e-12):
                    table[setting, start] = study.figures(folder / "study", setting, start)
        reference_setting = next(iter(study.settings))
        reference = table[reference_setting, study.settled]
        names = list(reference)
        print(f"{folder}: reference {reference_setting} from {study.settled * 1e9:g} ns: "
              + ", ".join(f"{name} {reference[name]:.4f}" for name in names))
        print("setting       start  seconds  " + "  ".join(f"{name:>12}" for name in names))
        for (setting, start), found in table.items():
            changes = "  ".join(f"{found[name] - reference[name]:+12.4f}" for name in names)
            print(f"{setting:12} {start * 1e9:5.0f}n {seconds[folder, setting]:8.0f}  {changes}")
        print(flush=True)


def main():
    parser = argparse.ArgumentParser(description="Record and step study of the long transients")
    parser.add_argument("folders", nargs="+", help="run folders of signoff sim on channel, channel_ac, twotone, model or model_inband")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at a time")
    options = parser.parse_args()
    folders = [Path(folder).resolve() for folder in options.folders]

    # run every deck of every setting, one thread each, the reference records first
    runs = sorted((job for folder in folders for job in prepare(folder)), key=lambda job: job[3])
    print(f"running {len(runs)} decks, {options.jobs} at a time", flush=True)
    with ThreadPoolExecutor(options.jobs) as pool:
        times = list(pool.map(lambda job: run(job[0], job[2]), runs))

    # a setting's time is that of its longest deck
    seconds = {}
    for (folder, setting, _, _), taken in zip(runs, times):
        seconds[folder, setting] = max(seconds.get((folder, setting), 0.0), taken)
    for folder in folders:
        report(folder, seconds)


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, twotone.FitError, ValueError, RuntimeError, OSError) as error:
        sys.exit(f"error: {error}")
