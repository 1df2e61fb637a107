"""Channel conversion gain from the transient record"""

import sys

import numpy as np

from . import rawfile, spectrum
from .bench import corner_vdd, guarded, report, run_folder

RF = 2.02e9
IF = 20e6
LO = 2e9
# Settle 10 ns and take one IF period, which holds whole cycles of the LO, the RF tone and 2xLO.
# The output settles within 5 ns, and a longer record moved no figure (see Bench settings).
START = 10e-9
LENGTH = 50e-9
WINDOW = (START, LENGTH)
SAMPLES = 2 ** 16
SOURCE_OHM = 50.0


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


def phasor(plot, signal, frequency, window=WINDOW):
    return spectrum.phasors(plot["time"], signal, *window, [frequency], samples=SAMPLES)[0]


def conversion_gain(plot, window=WINDOW):
    """Pin amplitude at RF, output amplitude at IF, and their ratio in dB."""
    pin = abs(phasor(plot, plot["v(rf_p)"] - plot["v(rf_n)"], RF, window))
    baseband = abs(phasor(plot, plot["v(out_p)"] - plot["v(out_n)"], IF, window))
    return pin, baseband, 20 * np.log10(baseband / pin)


def output_phasor(plot, window=WINDOW):
    """Differential output phasor at IF, cosine reference at the window start."""
    return phasor(plot, plot["v(out_p)"] - plot["v(out_n)"], IF, window)


def source_emf(plot, window=WINDOW):
    """Differential source EMF phasor at RF."""
    return phasor(plot, plot["v(rf_src_p)"] - plot["v(rf_src_n)"], RF, window)


def input_match(plot, window=WINDOW):
    """Differential input impedance of the pins at RF and S11 against the 2 x 50 ohm source."""
    pins = phasor(plot, plot["v(rf_p)"] - plot["v(rf_n)"], RF, window)
    current = (source_emf(plot, window) - pins) / (2 * SOURCE_OHM)
    if abs(current) == 0:
        raise ValueError("no RF current flows into the pins")
    impedance = pins / current
    return impedance, (impedance - 2 * SOURCE_OHM) / (impedance + 2 * SOURCE_OHM)


def dbm(peak, resistance):
    return 10 * np.log10(max(abs(peak), 1e-30) ** 2 / (2 * resistance) / 1e-3)


def lo_emission(plot, window=WINDOW):
    """LO and 2xLO at the pins in dBm, differential into the 2 x 50 ohm source and common mode into one 50 ohm pin."""
    differential = plot["v(rf_p)"] - plot["v(rf_n)"]
    common = 0.5 * (plot["v(rf_p)"] + plot["v(rf_n)"])
    levels = {}
    for name, frequency in (("lo", LO), ("lo2", 2 * LO)):
        levels[f"{name}_dm_dbm"] = dbm(phasor(plot, differential, frequency, window), 2 * SOURCE_OHM)
        levels[f"{name}_cm_dbm"] = dbm(phasor(plot, common, frequency, window), SOURCE_OHM)
    return levels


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
    _, current = spectrum.uniform(time, plot["i(vdd)"], START, LENGTH, SAMPLES)
    report("power_mw", -1e3 * supply * np.mean(current))

    # gain from the source, match and LO emission at the pins
    if "--source" in sys.argv[1:]:
        emf = abs(source_emf(plot))
        report("emf_mv", 1e3 * emf)
        report("cg_emf_db", 20 * np.log10(baseband / emf))
        impedance, reflection = input_match(plot)
        report("zin_real_ohm", impedance.real)
        report("zin_imag_ohm", impedance.imag)
        report("s11_db", 20 * np.log10(abs(reflection)))
        for name, level in lo_emission(plot).items():
            report(name, level)


if __name__ == "__main__":
    guarded(main)
