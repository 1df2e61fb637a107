"""Phase margin from a loop-gain sweep"""

import numpy as np

from . import rawfile
from .bench import guarded, report, run_folder


def combine(voltage_gain, current_gain):
    """Loop gain from the voltage- and current-injection ratios at one break (Middlebrook, Tian)."""
    voltage_gain = np.asarray(voltage_gain)
    current_gain = np.asarray(current_gain)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margin(frequency, loop):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain (positive at DC)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop is dead")
    if abs(np.angle(loop[0], deg=True)) > 45:
        raise ValueError(f"loop gain phase is {np.angle(loop[0], deg=True):.1f} deg at DC, so the feedback is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    fraction = np.log(magnitude[index - 1]) / np.log(magnitude[index - 1] / magnitude[index])
    log_frequency = np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])
    phase = np.unwrap(np.angle(loop))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(np.exp(log_frequency)), float(180 + np.degrees(crossing_phase))


def main():
    plot = rawfile.read_one(run_folder() / "cmfb_loop.raw")
    frequency = plot["frequency"].real
    loop = combine(plot["voltage_gain"], plot["current_gain"])
    report("dc_gain_db", 20 * np.log10(abs(loop[0])))
    unity, phase_margin = margin(frequency, loop)
    report("ugf_mhz", unity / 1e6)
    report("pm_deg", phase_margin)


if __name__ == "__main__":
    guarded(main)
