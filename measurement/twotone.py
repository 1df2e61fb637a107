"""Two-tone intermodulation and intercept"""

from dataclasses import dataclass

import numpy as np

from .spectrum import phasors

SLOPE_TARGET = 3.0
SLOPE_TOLERANCE = 0.3


class FitError(ValueError):
    """Too few or inconsistent amplitudes for an intercept fit."""


@dataclass
class Tones:
    """Output phasors of one two-tone run: both fundamentals and both third-order products."""
    amplitude: float
    fundamental_low: complex
    fundamental_high: complex
    im3_low: complex
    im3_high: complex

    @property
    def gain(self):
        return 0.5 * (abs(self.fundamental_low) + abs(self.fundamental_high)) / self.amplitude

    @property
    def im3(self):
        return 0.5 * (abs(self.im3_low) + abs(self.im3_high))

    def cubic(self):
        """Third-order product per amplitude cubed, signed against the linear path's phase."""
        phase_low = 2 * np.angle(self.fundamental_low) - np.angle(self.fundamental_high)
        phase_high = 2 * np.angle(self.fundamental_high) - np.angle(self.fundamental_low)
        low = (self.im3_low * np.exp(-1j * phase_low)).real
        high = (self.im3_high * np.exp(-1j * phase_high)).real
        return 0.5 * (low + high) / self.amplitude ** 3


def measure(time, output, start, length, low, high, amplitude):
    """Phasors of a two-tone record, tones at low < high (Hz), each tone `amplitude` at the input."""
    if not low < high:
        raise ValueError(f"tone pair out of order: {low} Hz is not below {high} Hz")
    if 2 * low - high <= 0:
        raise ValueError("the lower third-order product falls at or below DC")
    values = phasors(time, output, start, length, [low, high, 2 * low - high, 2 * high - low])
    return Tones(amplitude, *values)


@dataclass
class Intercept:
    a1: float
    a3: float
    a5: float
    slope: float

    @property
    def oip3(self):
        """Output third-order intercept, peak volts per tone."""
        if self.a3 == 0:
            return float("inf")
        return abs(self.a1) * np.sqrt(4.0 / 3.0 * abs(self.a1 / self.a3))

    @property
    def oip3_dbv(self):
        return 20 * np.log10(self.oip3)

    @property
    def slope_ok(self):
        return abs(self.slope - SLOPE_TARGET) <= SLOPE_TOLERANCE


def fit(runs):
    """Fit a1, a3 and a5 of y = a1 x + a3 x^3 + a5 x^5 over two or more amplitudes.

    With equal tones of amplitude A the fundamental is a1 A + 9/4 a3 A^3 + 25/4 a5 A^5 and the
    third-order product is 3/4 a3 A^3 + 25/8 a5 A^5, so both are lines in A^2 once divided by a power of A.
    """
    runs = sorted(runs, key=lambda run: run.amplitude)
    amplitudes = np.array([run.amplitude for run in runs])
    if len(runs) < 2 or np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise FitError(f"need two or more distinct positive amplitudes, got {amplitudes}")
    squares = amplitudes ** 2

    # fit the product line
    cubic = np.array([run.cubic() for run in runs])
    slope5, intercept3 = np.polyfit(squares, cubic, 1)
    a3 = intercept3 * 4.0 / 3.0
    a5 = slope5 * 8.0 / 25.0

    # remove compression from the gain
    gains = np.array([run.gain for run in runs])
    a1 = np.mean(gains - 9.0 / 4.0 * a3 * squares - 25.0 / 4.0 * a5 * squares ** 2)

    # take the product slope end to end
    products = np.array([run.im3 for run in runs])
    if np.any(products <= 0):
        raise FitError("a third-order product is exactly zero")
    slope = np.log(products[-1] / products[0]) / np.log(amplitudes[-1] / amplitudes[0])
    return Intercept(float(a1), float(a3), float(a5), float(slope))


def best_code(intercepts):
    """The auxiliary code with the highest OIP3 among those with a valid slope, code 0 excluded."""
    valid = {code: result for code, result in intercepts.items() if code != 0 and result.slope_ok}
    if not valid:
        raise FitError("no auxiliary code has a third-order slope within 3 +- 0.3 dB/dB")
    return max(valid, key=lambda code: valid[code].oip3)
