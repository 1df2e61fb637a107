"""Datasheet plots and table

This script generates doc/cg_if.png, doc/oip3_code.png, doc/noise.png, doc/cmfb_loop.png and
doc/datasheet_table.rst from a sign-off run. Rerun it rather than editing those files.
"""

import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import rawfile
from .loop import combine, margin as loop_margin

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "joids.toml"
DOC = ROOT / "doc"
CORE = "ds_pairs"
COMPARISONS = ("model.cg_error_db", "model.phase_error_deg", "model.vector_error_pct", "model.cg_emf_error_db",
               "model_inband.iip3_error_db")
NOISE_CORNER = "tt"
NOISE_BAND = (100e3, 100e6)
NOISE_FREQUENCY = 1e6
NOISE_AGREEMENT = 1e-3
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100
PLOT_LIMIT_BYTES = 100_000
NOTE_WIDTH = 130
DATE_KEYS = ("date", "time", "datetime", "timestamp", "started", "finished")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")


class DatasheetError(Exception):
    """A run or configuration that the datasheet cannot be made from."""


@dataclass
class Spec:
    name: str
    figure: str
    unit: str
    about: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: tuple = ()
    at: dict = None
    samples: int = 0
    statistic: str = ""
    project: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Line:
    spec: Spec
    where: str
    value: float = None
    source: str = ""
    note: str = ""


# configuration

def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable TOML ({error})") from None


def read_specs(config, root=ROOT):
    """Corner names and every [[spec]] row, the included limits first, then the project's own."""
    project = load_toml(config)
    includes = project.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [(load_toml(root / name), False) for name in includes] + [(project, True)]

    corners, specs = [], []
    for table, own in parts:
        for corner in table.get("corner", []):
            if "name" not in corner:
                raise DatasheetError(f"{config}: a [[corner]] has no name")
            corners.append(corner["name"])
        for entry in table.get("spec", []):
            for key in ("name", "figure"):
                if key not in entry:
                    raise DatasheetError(f"{config}: a [[spec]] row has no {key}")
            if "min" not in entry and "max" not in entry:
                raise DatasheetError(f"{config}: row {entry['name']} has neither min nor max")
            specs.append(Spec(
                name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                about=entry.get("about", ""), low=entry.get("min"), high=entry.get("max"),
                stretch=bool(entry.get("stretch", False)), corners=tuple(entry.get("corners", ())),
                at=entry.get("at") or {}, samples=int(entry.get("samples", 0)),
                statistic=entry.get("statistic", ""), project=own))
    if not corners:
        raise DatasheetError(f"{config}: no [[corner]] in the configuration or its includes")
    return corners, specs


def expected_wheres(spec, corners):
    """The 'where' texts that values.csv gives a row, in the order signoff runs them."""
    typical = "tt" if "tt" in corners else corners[0]
    names = list(spec.corners) or ([typical] if spec.samples else list(corners))
    if spec.samples and spec.statistic:
        return [f"{corner}, {spec.statistic} of {spec.samples} samples" for corner in names]
    if spec.samples:
        return [f"{corner} sample {number}" for corner in names for number in range(1, spec.samples + 1)]
    wheres = names
    for key, values in spec.at.items():
        values = values if isinstance(values, list) else [values]
        wheres = [f"{where} {key}={value}" for where in wheres for value in values]
    return wheres


# run files

def read_values(path):
    """Rows of spec/values.csv as (row, where) -> (value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the run left no values")
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != VALUE_COLUMNS:
                raise DatasheetError(f"{path}: columns are {reader.fieldnames}, not {list(VALUE_COLUMNS)}")
            found = {}
            for number, entry in enumerate(reader, start=2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
                if not np.isfinite(value):
                    raise DatasheetError(f"{path}:{number}: value of {entry['row']} is {value}")
                key = (entry["row"], entry["where"])
                if key in found:
                    raise DatasheetError(f"{path}:{number}: {entry['row']} at {entry['where']} appears twice")
                found[key] = (value, entry["unit"])
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    return found


def printed(path):
    """Figures that a bench log prints as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                pass
    return figures


def printed_figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: prints no {name}")
    return figures[name]


def core_source(path):
    """'extracted' and the cells that the run's netlist holds as Magic extracted them, else 'schematic'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such netlist, so the source of its figures is unknown")
    lines = path.read_text(errors="replace").splitlines()
    cells, extracted = set(), set()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            name = words[1].lower()
            cells.add(name)
            for previous in reversed(lines[:index]):
                if not previous.startswith("*"):
                    break
                if name in previous.lower() and "extracted by magic" in previous.lower():
                    extracted.add(name)
    if CORE not in cells:
        raise DatasheetError(f"{path}: holds no subcircuit {CORE}")
    return f"extracted {', '.join(sorted(extracted))}" if extracted else "schematic"


def folder_names(where):
    """Run folder names under spec/BENCH for a 'where' of values.csv; a pattern for a statistic."""
    found = re.fullmatch(r"(\w+), \w[\w/]* of (\d+) samples", where)
    if found:
        return [f"{found[1]}_sample_{number}" for number in range(1, int(found[2]) + 1)]
    return [re.sub(r"[^A-Za-z0-9]+", "_", where).strip("_")]


def run_source(run, bench, where):
    sources = {core_source(run / "spec" / bench / name / "cells.spice") for name in folder_names(where)}
    if len(sources) != 1:
        raise DatasheetError(f"{bench} at {where} mixes schematic and extracted runs")
    return sources.pop()


def run_date(run):
    """Date of a sign-off run from report.json, or that file's time when the report holds none.

    Returns the date, whether it is the file's time, and the report.
    """
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so {run} is not a finished sign-off run")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    for key in DATE_KEYS:
        if report.get(key):
            return str(report[key]), False, report
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC", True, report


def raw_date(path):
    """The Date line of an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise rawfile.RawFileError(f"{path}: no such raw file")
    with path.open("rb") as handle:
        head = handle.read(2000).decode("ascii", "replace")
    found = re.search(r"^Date:\s*(.+)$", head, re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path}: header has no Date line")
    try:
        return f"{datetime.strptime(' '.join(found[1].split()), '%a %b %d %H:%M:%S %Y'):%Y-%m-%d %H:%M}"
    except ValueError:
        return found[1].strip()


# table

def limit_text(spec):
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}"
    if spec.low is not None:
        return f"at least {spec.low:g}"
    return f"at most {spec.high:g}"


def margin(spec, value):
    """Distance to the nearer limit in the row's unit, positive when met."""
    distances = []
    if spec.low is not None:
        distances.append(value - spec.low)
    if spec.high is not None:
        distances.append(spec.high - value)
    return min(distances)


def status(line):
    if line.value is None:
        return "not run"
    return "met" if margin(line.spec, line.value) >= 0 else "not met"


def worst_sample(spec, samples):
    """The sample nearest its limit, as (where, value)."""
    return min(samples, key=lambda item: margin(spec, item[1]))


def table_lines(specs, corners, values, source=None):
    """One line for each row at each corner, in configuration order; rows without values read 'not run'."""
    known = {spec.name for spec in specs}
    for row, where in values:
        if row not in known:
            raise DatasheetError(f"values.csv has row {row}, which the configuration does not hold")

    lines = []
    for spec in specs:
        wheres = expected_wheres(spec, corners)
        for where in wheres:
            if (spec.name, where) in values and values[(spec.name, where)][1] != spec.unit:
                raise DatasheetError(f"{spec.name} at {where} is in {values[(spec.name, where)][1]}, "
                                     f"not {spec.unit}")
        extra = [where for row, where in values if row == spec.name and where not in wheres]
        if extra:
            raise DatasheetError(f"values.csv has {spec.name} at {extra[0]}, which the configuration does not run")

        # fold plain samples into the worst of each corner
        if spec.samples and not spec.statistic:
            groups = {}
            for where in wheres:
                groups.setdefault(where.split(" sample ")[0], []).append(where)
            for corner, members in groups.items():
                found = [(where, values[(spec.name, where)][0]) for where in members if (spec.name, where) in values]
                label = f"{corner}, worst of {spec.samples} samples"
                if len(found) != len(members):
                    lines.append(Line(spec, label, note=f"{len(found)} of {len(members)} samples"
                                      if found else ""))
                    continue
                where, value = worst_sample(spec, found)
                lines.append(Line(spec, label, value, note=f"sample {where.split(' sample ')[1]}"))
                if source:
                    lines[-1].source = source(spec, members)
            continue

        for where in wheres:
            line = Line(spec, where)
            if (spec.name, where) in values:
                line.value = values[(spec.name, where)][0]
                if source:
                    line.source = source(spec, [where])
            elif spec.bench == "model":
                line.source = "model"
            lines.append(line)
    return lines


def number(value):
    return f"{value:.4g}"


def table_rst(lines, heading):
    columns = ["Row", "Corner", "Limit", "Value", "Margin", "Unit", "Source", "Stretch", "Status"]
    out = [".. Generated by measurement/datasheet.py from a sign-off run. Do not edit, rerun",
           "   make datasheet instead.", "",
           f".. list-table:: {heading}", "   :header-rows: 1", ""]
    out += [f"   {'*' if index == 0 else ' '} - {name}" for index, name in enumerate(columns)]
    previous = None
    for line in lines:
        spec = line.spec
        value = margin_text = ""
        if line.value is not None:
            value = number(line.value)
            margin_text = number(margin(spec, line.value))
        state = status(line)
        if line.note and line.value is not None:
            value = f"{value} ({line.note})"
        elif line.note:
            state = f"{state} ({line.note})"
        cells = [f"``{spec.name}``" if spec.name != previous else "", line.where, limit_text(spec),
                 value, margin_text, spec.unit, line.source, "yes" if spec.stretch else "no", state]
        previous = spec.name
        out += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(cells)]
    return "\n".join(out) + "\n"


# plots

def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    canvas, axes = pyplot.subplots(rows, 1, figsize=PLOT_SIZE, dpi=PLOT_DPI, sharex=True, squeeze=False)
    return pyplot, canvas, [row[0] for row in axes]


def save(pyplot, canvas, path, note):
    note = textwrap.fill(note, NOTE_WIDTH)
    canvas.text(0.01, 0.01, note, fontsize=6.5, color="0.35", ha="left", va="bottom")
    canvas.tight_layout(rect=(0, 0.025 + 0.025 * note.count("\n") + 0.015, 1, 1))
    canvas.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(canvas)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_LIMIT_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)", flush=True)


def one_source(sources, what):
    found = set(sources)
    if len(found) != 1:
        raise DatasheetError(f"{what} comes from mixed netlists ({', '.join(sorted(found))})")
    return found.pop()


def gain_curves(run, corners):
    """Static-LO response, pins to output, and the channel's conversion gain at each corner."""
    curves, sources = [], []
    for corner in corners:
        folder = corner_folder(run, "bandwidth", corner)
        plot = rawfile.read_one(folder / "bandwidth.raw")
        frequency = plot["frequency"].real
        gain = (plot["v(out_p)"] - plot["v(out_n)"]) / (plot["v(rf_p)"] - plot["v(rf_n)"])
        channel = corner_folder(run, "channel", corner)
        cg = printed_figure(printed(channel / "post.log"), "cg_db", channel / "post.log")
        curves.append((corner, frequency, 20 * np.log10(np.abs(gain)), cg))
        sources += [core_source(folder / "cells.spice"), core_source(channel / "cells.spice")]
    return curves, one_source(sources, "cg_if")


def draw_gain(curves, source, path, label):
    pyplot, canvas, (axes,) = new_figure()
    for corner, frequency, gain_db, cg in curves:
        keep = frequency <= 1e9
        curve, = axes.semilogx(frequency[keep], gain_db[keep], label=f"{corner}, static LO")
        axes.plot([20e6], [cg], "o", color=curve.get_color(), markersize=5,
                  label=f"{corner}, channel at 20 MHz IF ({cg:.2f} dB)")
    axes.set_xlabel("IF (Hz)")
    axes.set_ylabel("gain, pins to output (dB)")
    axes.set_title("Conversion gain against IF (curves: static-LO baseband response)")
    axes.legend(ncol=2, fontsize=6.5, loc="lower left")
    save(pyplot, canvas, path, f"{label}, {source}")


def oip3_codes(run, corners):
    """OIP3 (dBV) of codes 0 to 7 and the best code at each corner, as the code search printed them."""
    results, sources = [], []
    for corner in corners:
        folder = corner_folder(run, "twotone", corner)
        log = folder / "command.log"
        figures = printed(log)
        oip3 = [printed_figure(figures, f"oip3_c{code}_dbv", log) for code in range(8)]
        best = printed_figure(figures, "best_code", log)
        if best not in range(1, 8):
            raise DatasheetError(f"{log}: best code {best:g} is outside 1 to 7")
        results.append((corner, oip3, int(best)))
        sources.append(core_source(folder / "cells.spice"))
    return results, one_source(sources, "oip3_code")


def draw_oip3(results, source, path, label, limit=None):
    pyplot, canvas, (axes,) = new_figure()
    for corner, oip3, best in results:
        curve, = axes.plot(range(8), oip3, "o-", markersize=3, label=f"{corner}, best code {best}")
        axes.plot([best], [oip3[best]], "*", color=curve.get_color(), markersize=12)
    if limit is not None:
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=1, label=f"limit {limit:+g} dBV")
    axes.set_xlabel("auxiliary code (aux2 aux1 aux0)")
    axes.set_ylabel("OIP3 (dBV peak)")
    axes.set_title("Baseband OIP3 against the auxiliary code (star: best code)")
    axes.legend(fontsize=6.5)
    save(pyplot, canvas, path, f"{label}, {source}")


def noise_spectrum(folder, expected=None):
    """Frequency, input-referred density (V/rtHz) and the 1 MHz point of the swept noise bench."""
    path = Path(folder) / "noise.raw"
    plot = rawfile.read_one(path)
    frequency = plot["frequency"].real
    low, high = NOISE_BAND
    if frequency.size < 2 or frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise DatasheetError(
            f"{path} covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz, "
            f"so it comes from the single-point noise bench; run the swept bench "
            f"(signoff sim signoff/joids.toml noise --corner {NOISE_CORNER}) and pass its folder with --noise")
    density = np.abs(plot["onoise_spectrum"]) / np.abs(plot["gain_bb"])
    point = np.nonzero(np.isclose(frequency, NOISE_FREQUENCY, rtol=1e-6))[0]
    if point.size != 1:
        raise DatasheetError(f"{path}: no single point at {NOISE_FREQUENCY:.6g} Hz")
    at_point = 1e9 * density[point[0]]
    if expected is not None and abs(at_point / expected - 1) > NOISE_AGREEMENT:
        raise DatasheetError(f"{path} reads {at_point:.4g} nV/rtHz at 1 MHz against {expected:.4g} "
                             f"in the sign-off run, so it is not the same design")
    return frequency, density, at_point


def draw_noise(spectrum, source, path, label, limit=None):
    frequency, density, at_point = spectrum
    pyplot, canvas, (axes,) = new_figure()
    axes.loglog(frequency, 1e9 * density, label=f"{NOISE_CORNER}, LO static (.noise estimate)")
    axes.plot([NOISE_FREQUENCY], [at_point], "o", markersize=5, label=f"1 MHz: {at_point:.2f} nV/rtHz")
    if limit is not None:
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=1, label=f"limit at 1 MHz, {limit:g} nV/rtHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at the baseband input (nV/rtHz)")
    axes.set_title("Input-referred noise")
    axes.set_ylim(1, max(20, 1.5e9 * density.max()))
    axes.legend(fontsize=6.5)
    save(pyplot, canvas, path, f"{label}, {source}")


def loop_curves(run, corners):
    """CMFB loop gain from Tian's two injections, with its unity-gain frequency and phase margin."""
    curves, sources = [], []
    for corner in corners:
        folder = corner_folder(run, "cmfb_loop", corner)
        plot = rawfile.read_one(folder / "cmfb_loop.raw")
        frequency = plot["frequency"].real
        loop = combine(plot["voltage_gain"], plot["current_gain"])
        unity, phase_margin = loop_margin(frequency, loop)
        curves.append((corner, frequency, loop, unity, phase_margin))
        sources.append(core_source(folder / "cells.spice"))
    return curves, one_source(sources, "cmfb_loop")


def draw_loop(curves, source, path, label):
    pyplot, canvas, (upper, lower) = new_figure(rows=2)
    for corner, frequency, loop, unity, phase_margin in curves:
        upper.semilogx(frequency, 20 * np.log10(np.abs(loop)),
                       label=f"{corner}: {unity / 1e6:.2f} MHz, {phase_margin:.1f} deg")
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
    upper.axhline(0, color="0.4", linewidth=0.8)
    lower.axhline(-180, color="0.4", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title("CMFB loop gain (legend: unity-gain frequency, phase margin)")
    upper.legend(fontsize=6.5, loc="lower left")
    save(pyplot, canvas, path, f"{label}, {source}")


# command line

def build(run, noise_run=None, config=CONFIG, doc=DOC):
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")
    noise_run = Path(noise_run) if noise_run else run
    date, file_time, report = run_date(run)
    label = f"Sign-off run {report.get('name', run.name)} of {date}"
    corners, specs = read_specs(config)
    values = read_values(run / "spec" / "values.csv")
    by_name = {spec.name: spec for spec in specs}
    print(f"{label}: {len(values)} values, {len(specs)} rows, corners {', '.join(corners)}", flush=True)

    # read everything before writing anything
    # the model bench compares the model with the transistors, and its other figures are the model's
    def source(spec, wheres):
        core = one_source([run_source(run, spec.bench, where) for where in wheres], spec.name)
        if spec.bench != "model":
            return core
        return f"model against {core}" if spec.figure in COMPARISONS else "model"

    lines = table_lines(specs, corners, values, source)
    gains = gain_curves(run, corners)
    codes = oip3_codes(run, corners)
    loops = loop_curves(run, corners)
    noise_folder = corner_folder(noise_run, "noise", NOISE_CORNER)
    spectrum = noise_spectrum(noise_folder, values.get(("noise", NOISE_CORNER), (None,))[0])
    noise_label = label
    if noise_run != run:
        noise_label = (f"Noise bench at {NOISE_CORNER} simulated {raw_date(noise_folder / 'noise.raw')}, "
                       f"{spectrum[2]:.2f} nV/rtHz at 1 MHz as in the {label[0].lower()}{label[1:]}")

    # write the table
    table = doc / "datasheet_table.rst"
    when = " (time of its report.json)" if file_time else ""
    heading = f"{label}{when}, verdict {report.get('verdict', 'not given')}"
    table.write_text(table_rst(lines, heading))
    print(f"wrote {table} ({len(lines)} lines, {sum(status(line) == 'not run' for line in lines)} not run)",
          flush=True)

    # draw the plots
    limit = {name: by_name[name] for name in ("oip3", "noise") if name in by_name}
    draw_gain(*gains, doc / "cg_if.png", label)
    draw_oip3(*codes, doc / "oip3_code.png", label, limit["oip3"].low if "oip3" in limit else None)
    draw_noise(spectrum, core_source(noise_folder / "cells.spice"), doc / "noise.png", noise_label,
               limit["noise"].high if "noise" in limit else None)
    draw_loop(*loops, doc / "cmfb_loop.png", label)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measurement.datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/joids")
    parser.add_argument("--noise", help="run folder of the swept noise bench, if not the sign-off run's own")
    options = parser.parse_args(arguments)
    try:
        build(options.run, options.noise)
    except (DatasheetError, rawfile.RawFileError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
