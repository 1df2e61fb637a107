"""Coherent-window spectra"""

import numpy as np
from scipy.interpolate import CubicSpline


class WindowError(ValueError):
    """A window that does not hold whole periods, or lies outside the record."""


def uniform(time, signal, start, length, samples):
    """Resample a transient record onto a uniform grid over [start, start + length)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 4 or time.size != signal.size:
        raise WindowError("record is too short or its vectors differ in length")
    if np.any(np.diff(time) <= 0):
        keep = np.concatenate(([True], np.diff(time) > 0))
        time, signal = time[keep], signal[keep]
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise WindowError(
            f"window {start:.4g}..{start + length:.4g} s lies outside the record "
            f"{time[0]:.4g}..{time[-1]:.4g} s")
    grid = start + np.arange(samples) * (length / samples)
    return grid, CubicSpline(time, signal)(grid)


def phasors(time, signal, start, length, frequencies, samples=None):
    """Complex peak amplitudes at the given frequencies, cosine reference at the window start.

    Each frequency must be a whole number of cycles in the window, so no window function is used.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    bins = frequencies * length
    whole = np.round(bins)
    if np.any(np.abs(bins - whole) > 1e-6) or np.any(whole < 1):
        raise WindowError(f"frequencies {frequencies} are not whole cycles in a {length:.4g} s window")
    top = int(whole.max())
    if samples is None:
        samples = max(4096, int(2 ** np.ceil(np.log2(8 * top))))
    if samples <= 2 * top:
        raise WindowError(f"{samples} samples cannot resolve bin {top}")
    _, values = uniform(time, signal, start, length, samples)
    spectrum = np.fft.rfft(values) / samples
    return 2.0 * spectrum[whole.astype(int)]


def amplitude(time, signal, start, length, frequency, samples=None):
    """Peak amplitude of one coherent tone."""
    return float(np.abs(phasors(time, signal, start, length, [frequency], samples)[0]))
