"""Noise contributors at the baseband input"""

import re
from collections import Counter

import numpy as np

from . import rawfile
from .bench import guarded, report, run_folder

FREQUENCY = 1e6
LARGEST = 5
SUM_TOLERANCE = 0.01
DUT = "xdut"
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"


def devices(plot):
    """Output noise density of each device (V/rtHz), in file order.

    A device's total is the vector that others extend by "_" and a term. A vector that extends
    another and is extended by none is a term of that device.
    """
    names = {name for name in plot.variables if name.startswith(PREFIX) and name != TOTAL}
    parents, children = set(), set()
    for name in names:
        for position in range(len(PREFIX), len(name)):
            if name[position] == "_" and name[:position] in names:
                parents.add(name[:position])
                children.add(name)
    terms = children - parents
    found = {}
    for name, column in zip(plot.variables, plot.columns):
        if name in names and name not in terms:
            found.setdefault(name, column)
    if not found:
        raise ValueError(f"{plot.name}: no per-device noise vectors, so the run kept no contributions")
    return found


def fold_extracted(power):
    """Sum the fingers of an extracted cell, whose devices are renumbered x0, x1, ..., into that cell."""
    folded = {}
    for name, value in power.items():
        parts = name.split(".")
        if len(parts) > 3 and re.fullmatch(r"x\d+", parts[-2]):
            name = ".".join(parts[:-2])
        folded[name] = folded.get(name, 0.0) + value
    return folded


def identifier(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_") or "device"


def short_names(names):
    """Plain identifiers for device names, such as xgm_xpairs_xmp for n.xdut.xgm.xpairs.xmp.nsg13_lv_pmos."""
    paths = {}
    for name in names:
        parts = name[len(PREFIX):].split(".")
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        if len(parts) > 1 and parts[0] == DUT:
            parts = parts[1:]
        paths[name] = parts

    # drop the innermost instance wherever the name stays unique
    shortened = {name: parts[:-1] if len(parts) > 1 else parts for name, parts in paths.items()}
    counts = Counter(tuple(parts) for parts in shortened.values())
    labels = {name: identifier("_".join(shortened[name] if counts[tuple(shortened[name])] == 1 else paths[name]))
              for name in names}

    # number any that still collide
    seen = Counter()
    for name in names:
        seen[labels[name]] += 1
        if seen[labels[name]] > 1:
            labels[name] = f"{labels[name]}_{seen[labels[name]]}"
    return labels


def contributors(plot, frequency=FREQUENCY):
    """Input-referred density (V/rtHz) and share of the output noise power of every device, largest first."""
    point = np.nonzero(np.isclose(plot["frequency"].real, frequency, rtol=1e-6))[0]
    if point.size != 1:
        raise ValueError(f"{plot.name}: no single point at {frequency:.6g} Hz")
    index = point[0]
    gain = float(plot["gain_bb"][index])
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"gain from the baseband input is {gain}, so nothing can be referred to it")
    total = float(plot[TOTAL][index]) ** 2
    if total <= 0:
        raise ValueError("total output noise is zero")

    # every device's power must add up to the total
    power = {name: float(column[index]) ** 2 for name, column in devices(plot).items()}
    error = sum(power.values()) / total - 1
    if abs(error) > SUM_TOLERANCE:
        raise ValueError(f"device noise adds up to {100 * (1 + error):.2f}% of the total output noise")

    power = fold_extracted(power)
    labels = short_names(list(power))
    ranked = sorted(power, key=lambda name: (-power[name], labels[name]))
    return [(labels[name], np.sqrt(power[name]) / gain, power[name] / total) for name in ranked]


def main():
    plot = rawfile.read_one(run_folder() / "noise.raw")
    ranked = contributors(plot)
    print(f"{len(ranked)} noise sources, the {LARGEST} largest at {FREQUENCY / 1e6:g} MHz:", flush=True)
    for label, density, share in ranked[:LARGEST]:
        report(f"vn_{label}_nv", 1e9 * density)
        report(f"share_{label}_pct", 100 * share)


if __name__ == "__main__":
    guarded(main)
