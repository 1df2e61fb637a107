"""In-band two-tone intercept"""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import rawfile, twotone
from .bench import report
from .decks import bench_body
from .spectrum import phasors

BENCH = Path("benches/inband.sp")
CODE = 0

# tones above the LO, and the baseband bins of the record
FLO = 2e9
LOW, HIGH = 20e6, 30e6
PRODUCT_LOW, PRODUCT_HIGH = 2 * LOW - HIGH, 2 * HIGH - LOW
START, LENGTH = 30e-9, 100e-9
SAMPLES = 2 ** 16
TRAN = "tran 2p 130n 0 2p"

# Per-tone EMF levels. The second-order difference HIGH - LOW falls on the lower product, so only
# the upper product at 40 MHz is fitted and judged. The second harmonic of the lower tone falls on
# the upper product too, so the floor run keeps the lower tone alone, and both its 10 and 40 MHz
# bins count as floor.
# The floor is about -92 dBc, set by vcm, which still rises by about 0.5 mV over the record and
# moves the gain by about 1e-4. Settling for 130 ns in place of 30 ns lowers it by only 7 dB.
# At the best code (2 at tt) the product clears it by 20 dB only from about 25 mV, where the fifth
# order already sets the slope (4.4 dB/dB from 30 to 40 mV), so the comparison with the model runs
# with the auxiliary pair off, where the cubic stands well above the floor at 10 and 20 mV.
LEVELS = (10e-3, 20e-3)
FLOOR_MARGIN_DB = 20.0
SOURCE_RESISTANCE = 100.0

BASEBAND = ("v(xdut.bb_p)", "v(xdut.bb_n)")
SAVED = f"v(out_p) v(out_n) {' '.join(BASEBAND)} v(rf_p) v(rf_n)"


class InBandError(ValueError):
    """An in-band run whose product slope or floor margin can't give an intercept."""


@dataclass
class Record:
    """Phasors of one run at LOW, HIGH, PRODUCT_LOW and PRODUCT_HIGH, and of the pins at both RF tones."""
    level: float
    output: np.ndarray
    baseband: np.ndarray
    pins: np.ndarray

    def dbc(self, node, index):
        values = getattr(self, node)
        fundamental = 0.5 * (abs(values[0]) + abs(values[1]))
        return 20 * np.log10(abs(values[index]) / fundamental)

    def tones(self):
        """Output tones for the intercept fit, the lower product replaced by the upper one.

        The upper product is turned to the phase reference of the lower one, so the fit's signed
        cubic and product size both come from PRODUCT_HIGH alone.
        """
        low, high, _, upper = self.output
        phase_low = 2 * np.angle(low) - np.angle(high)
        phase_high = 2 * np.angle(high) - np.angle(low)
        mirrored = upper * np.exp(1j * (phase_low - phase_high))
        return twotone.Tones(self.level, low, high, mirrored, upper)

    def gm_gain(self):
        """Transconductor gain at PRODUCT_HIGH, from the tones through a single pole.

        The inverse of a one-pole gain is linear in frequency, so it is extended from LOW and HIGH.
        """
        inverse = self.baseband[:2] / self.output[:2]
        at_product = inverse[1] + (inverse[1] - inverse[0]) * (PRODUCT_HIGH - HIGH) / (HIGH - LOW)
        return 1 / at_product

    def gm_own_dbc(self):
        """The transconductor's own upper product against the output fundamentals."""
        own = self.output[3] - self.gm_gain() * self.baseband[3]
        fundamental = 0.5 * (abs(self.output[0]) + abs(self.output[1]))
        return 20 * np.log10(abs(own) / fundamental)


@dataclass
class Floor:
    """Output phasors of the lower tone alone, in the same bins as a Record."""
    level: float
    output: np.ndarray
    baseband: np.ndarray

    def dbc(self, node, index):
        values = getattr(self, node)
        return 20 * np.log10(abs(values[index]) / abs(values[0]))


@dataclass
class InBand:
    records: list
    floor: Floor
    intercept: twotone.Intercept

    @property
    def slope(self):
        return self.intercept.slope

    @property
    def iip3_dbm(self):
        return iip3_dbm(self.intercept)

    @property
    def gain_db(self):
        """Gain from the source EMF to the output, compression removed."""
        return 20 * np.log10(abs(self.intercept.a1))

    @property
    def cg_db(self):
        """Conversion gain from the pins at the lowest level."""
        lowest = self.records[0]
        return 20 * np.log10(np.mean(np.abs(lowest.output[:2])) / np.mean(np.abs(lowest.pins)))

    @property
    def floor_margin_db(self):
        """Upper product at the lowest level over the larger floor bin of the floor run at that level, in volts."""
        floor = max(abs(self.floor.output[2]), abs(self.floor.output[3]))
        return 20 * np.log10(abs(self.records[0].output[3]) / floor)


def iip3_dbm(intercept):
    """Per-tone IIP3 as power available from the 2 x 50 ohm source, from a fit against the source EMF."""
    amplitude = intercept.oip3 / abs(intercept.a1)
    return 10 * np.log10(amplitude ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


# decks

def run_name(level, prefix="inband"):
    return f"{prefix}_{level * 1e3:g}mv.raw"


def floor_name(level, prefix="inband"):
    return f"{prefix}_floor_{level * 1e3:g}mv.raw"


def deck(root, level, raw, code=CODE, single=False):
    """One transistor run of the bench at a per-tone EMF level, the upper tone off when single."""
    title = "JOIDS in-band floor, lower tone alone" if single else "JOIDS in-band two tones"
    settings = {"tone": level, "high_on": 0 if single else 1,
                "bit0": code & 1, "bit1": (code >> 1) & 1, "bit2": (code >> 2) & 1}
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             "", f"* {BENCH}"]
    lines += bench_body(root / BENCH, root)
    lines += [".control", "set filetype=binary"]
    lines += [f"alterparam {name} = {value:g}" for name, value in settings.items()]
    lines += ["reset", f"save {SAVED}", TRAN, f"write {raw} {SAVED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decks(root, levels=LEVELS, code=CODE):
    """Every level's deck, then the floor at the lowest level, whose product it is held against."""
    runs = [(run_name(level).replace(".raw", ".sp"), deck(root, level, run_name(level), code)) for level in levels]
    low = min(levels)
    runs.append((floor_name(low).replace(".raw", ".sp"), deck(root, low, floor_name(low), code, single=True)))
    return runs


# analysis

def read(path, started=None):
    if not path.is_file():
        raise rawfile.RawFileError(f"{path}: no such raw file")
    if started is not None and path.stat().st_mtime < started:
        raise rawfile.RawFileError(f"{path}: older than this run")
    return rawfile.read_one(path)


def baseband_phasors(plot, positive, negative, start=START):
    difference = plot[positive] - plot[negative]
    return phasors(plot["time"], difference, start, LENGTH, [LOW, HIGH, PRODUCT_LOW, PRODUCT_HIGH], SAMPLES)


def record(plot, level, baseband=BASEBAND, start=START):
    pins = phasors(plot["time"], plot["v(rf_p)"] - plot["v(rf_n)"], start, LENGTH, [FLO + LOW, FLO + HIGH], SAMPLES)
    return Record(level, baseband_phasors(plot, "v(out_p)", "v(out_n)", start),
                  baseband_phasors(plot, *baseband, start=start), pins)


def measure(folder, levels=LEVELS, started=None, prefix="inband", baseband=BASEBAND, start=START):
    """Fit the runs in the folder without judging them."""
    levels = sorted(levels)
    if len(levels) < 2:
        raise twotone.FitError(f"need two or more levels, got {levels}")
    records = [record(read(folder / run_name(level, prefix), started), level, baseband, start) for level in levels]
    plot = read(folder / floor_name(levels[0], prefix), started)
    floor = Floor(levels[0], baseband_phasors(plot, "v(out_p)", "v(out_n)", start),
                  baseband_phasors(plot, *baseband, start=start))
    intercept = twotone.fit([entry.tones() for entry in records])
    return InBand(records, floor, intercept)


def judge(result):
    if not result.intercept.slope_ok:
        raise InBandError(f"the upper product's slope is {result.slope:.2f} dB/dB, outside 3 +- 0.3")
    if result.floor_margin_db < FLOOR_MARGIN_DB:
        raise InBandError(f"the upper product stands only {result.floor_margin_db:.1f} dB over the floor run's "
                          f"10 and 40 MHz bins, under {FLOOR_MARGIN_DB:g} dB")
    return result


def intercept(folder, levels=LEVELS, started=None):
    """The judged in-band intercept of the runs in the folder."""
    return judge(measure(folder, levels, started))


def print_result(result, prefix="inband"):
    for entry in result.records:
        millivolts = f"{entry.level * 1e3:g}mv"
        report(f"{prefix}_im3_{millivolts}_10meg_dbc", entry.dbc("output", 2))
        report(f"{prefix}_im3_{millivolts}_40meg_dbc", entry.dbc("output", 3))
        report(f"{prefix}_bb_im3_{millivolts}_10meg_dbc", entry.dbc("baseband", 2))
        report(f"{prefix}_bb_im3_{millivolts}_40meg_dbc", entry.dbc("baseband", 3))
        report(f"{prefix}_gm_im3_{millivolts}_40meg_dbc", entry.gm_own_dbc())
    report(f"{prefix}_floor_10meg_dbc", result.floor.dbc("output", 2))
    report(f"{prefix}_floor_40meg_dbc", result.floor.dbc("output", 3))
    report(f"{prefix}_bb_floor_10meg_dbc", result.floor.dbc("baseband", 2))
    report(f"{prefix}_bb_floor_40meg_dbc", result.floor.dbc("baseband", 3))
    report(f"{prefix}_gain_db", result.gain_db)
    report(f"{prefix}_cg_db", result.cg_db)
    report(f"{prefix}_slope", result.slope)
    report(f"{prefix}_floor_margin_db", result.floor_margin_db)
    report(f"{prefix}_iip3_dbm", result.iip3_dbm)
