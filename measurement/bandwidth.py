"""Baseband -3 dB bandwidth from an AC sweep"""

import numpy as np

from . import rawfile
from .bench import guarded, report, run_folder


def corner_frequency(frequency, gain, drop_db=3.0):
    """First frequency where the gain falls drop_db below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(gain))
    target = level[0] - drop_db
    below = np.nonzero(level < target)[0]
    if below.size == 0:
        raise ValueError(f"gain never falls {drop_db} dB below {level[0]:.2f} dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise ValueError("gain is below its own reference at the first point")
    low, high = index - 1, index
    fraction = (level[low] - target) / (level[low] - level[high])
    return float(np.exp(np.log(frequency[low]) + fraction * np.log(frequency[high] / frequency[low])))


def main():
    plot = rawfile.read_one(run_folder() / "bandwidth.raw")
    frequency = plot["frequency"].real
    gain = (plot["v(out_p)"] - plot["v(out_n)"]) / (plot["v(rf_p)"] - plot["v(rf_n)"])
    report("gain_db", 20 * np.log10(abs(gain[0])))
    report("bw_mhz", corner_frequency(frequency, gain) / 1e6)


if __name__ == "__main__":
    guarded(main)
