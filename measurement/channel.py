"""Channel conversion gain from the transient record"""

import numpy as np

from . import rawfile, spectrum
from .bench import corner_vdd, guarded, report, run_folder

RF = 2.02e9
IF = 20e6
START = 30e-9
LENGTH = 100e-9


def main():
    plot = rawfile.read_one(run_folder() / "channel.raw")
    time = plot["time"]
    pins = plot["v(rf_p)"] - plot["v(rf_n)"]
    output = plot["v(out_p)"] - plot["v(out_n)"]

    # measure pin and output bins
    pin = spectrum.amplitude(time, pins, START, LENGTH, RF, samples=2 ** 16)
    baseband = spectrum.amplitude(time, output, START, LENGTH, IF, samples=2 ** 16)
    report("pin_mv", 1e3 * pin)
    report("out_mv", 1e3 * baseband)
    report("cg_db", 20 * np.log10(baseband / pin))

    # average supply power over the window
    _, current = spectrum.uniform(time, plot["i(vdd)"], START, LENGTH, 2 ** 16)
    report("power_mw", -1e3 * corner_vdd() * np.mean(current))


if __name__ == "__main__":
    guarded(main)
