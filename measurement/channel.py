"""Channel conversion gain from the transient record"""

import numpy as np

from . import rawfile, spectrum
from .bench import corner_vdd, guarded, report, run_folder

RF = 2.02e9
IF = 20e6
START = 30e-9
LENGTH = 100e-9


def lo_phases(time, lo_p, lo_n, supply, start, length, step=0.5e-12):
    """Duty cycle of lo_p at mid-rail and the lowest and highest level at which the phases cross."""
    grid = np.arange(start, start + length, step)
    positive = np.interp(grid, time, lo_p)
    negative = np.interp(grid, time, lo_n)
    duty = float(np.mean(positive > supply / 2))
    difference = positive - negative
    index = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if index.size < 2:
        raise ValueError(f"the LO phases cross {index.size} times in the window, so the buffer is not switching")
    fraction = difference[index] / (difference[index] - difference[index + 1])
    levels = positive[index] + fraction * (positive[index + 1] - positive[index])
    return duty, float(levels.min()), float(levels.max())


def conversion_gain(plot):
    """Pin amplitude at RF, output amplitude at IF, and their ratio in dB."""
    time = plot["time"]
    pin = spectrum.amplitude(time, plot["v(rf_p)"] - plot["v(rf_n)"], START, LENGTH, RF, samples=2 ** 16)
    baseband = spectrum.amplitude(time, plot["v(out_p)"] - plot["v(out_n)"], START, LENGTH, IF, samples=2 ** 16)
    return pin, baseband, 20 * np.log10(baseband / pin)


def main():
    plot = rawfile.read_one(run_folder() / "channel.raw")
    time = plot["time"]

    # measure pin and output bins
    pin, baseband, gain = conversion_gain(plot)
    report("pin_mv", 1e3 * pin)
    report("out_mv", 1e3 * baseband)
    report("cg_db", gain)

    # check the LO phases at the quad
    supply = corner_vdd()
    duty, lowest, highest = lo_phases(time, plot["v(xdut.lo_p)"], plot["v(xdut.lo_n)"], supply, START, LENGTH)
    report("lo_duty_pct", 100 * duty)
    report("lo_cross_low_vdd", lowest / supply)
    report("lo_cross_high_vdd", highest / supply)

    # average supply power over the window
    _, current = spectrum.uniform(time, plot["i(vdd)"], START, LENGTH, 2 ** 16)
    report("power_mw", -1e3 * supply * np.mean(current))


if __name__ == "__main__":
    guarded(main)
