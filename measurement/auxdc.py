"""Auxiliary pair optimum from the DC sweep"""

import numpy as np

from . import rawfile
from .bench import guarded, report, run_folder
from .twotone import Intercept

ORDER = 5
SOURCE_OHM = 100.0
# The hold-mode quad passes the window average of the EMF to the baseband, 2/pi of it for a 50% LO.
# The channel bench reads about 0.69 at tt, so IIP2 referred this way reads about 0.7 dB high.
MIXER_EMF_GAIN = 2 / np.pi


def terms(drive, output):
    """a1, a2 and a3 of a fifth-order polynomial fitted to a transfer curve."""
    coefficients = np.polynomial.polynomial.polyfit(drive, output, ORDER)
    return coefficients[1], coefficients[2], coefficients[3]


def odd_terms(drive, output):
    """a1 and a3 of a fifth-order polynomial fitted to a transfer curve."""
    a1, _, a3 = terms(drive, output)
    return a1, a3


def iip2_dbm(a1, a2):
    """In-band IIP2 per tone as power available from the 2 x 50 ohm source.

    Two tones of amplitude A at the baseband give a1 A at each tone and a2 A^2 at their difference,
    so they meet at A = a1 / a2, which the mixer's EMF gain refers to the source.
    """
    if a2 == 0:
        raise ValueError("the second-order term is exactly zero, so IIP2 is not defined")
    amplitude = abs(a1 / a2) / MIXER_EMF_GAIN
    return 10 * np.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def optimum(currents, cubic):
    """Interpolated code and current where the cubic term changes sign, first crossing from the off code."""
    for code in range(len(cubic) - 1):
        low, high = cubic[code], cubic[code + 1]
        if low == 0:
            return float(code), float(currents[code])
        if np.sign(low) != np.sign(high):
            fraction = low / (low - high)
            return code + fraction, currents[code] + fraction * (currents[code + 1] - currents[code])
    return None


def best_gain(linear, cubic):
    """Code 1 to 7 with the highest OIP3 predicted from a1 and a3, and its OIP3 gain over code 0 in dB."""
    if len(linear) != len(cubic) or len(linear) < 2:
        raise ValueError(f"need a1 and a3 of code 0 and at least one other code, got {len(linear)} and {len(cubic)}")
    oip3 = [Intercept(a1, a3, 0.0, 3.0).oip3_dbv for a1, a3 in zip(linear, cubic)]
    for code, value in enumerate(oip3):
        if not np.isfinite(value):
            raise ValueError(f"code {code} has a1 {linear[code]:.4g} and a3 {cubic[code]:.4g}, so no OIP3")
    best = max(range(1, len(oip3)), key=lambda code: oip3[code])
    return best, oip3[best] - oip3[0]


def main():
    plots = rawfile.read(run_folder() / "aux_dc.raw")
    if len(plots) != 8:
        raise ValueError(f"expected 8 codes in aux_dc.raw, found {len(plots)}")

    # fit each code
    currents, linear, square, cubic = [], [], [], []
    for code, plot in enumerate(plots):
        drive = plot["v(v-sweep)"]
        output = plot["v(out_p)"] - plot["v(out_n)"]
        a1, a2, a3 = terms(drive, output)
        square.append(a2)
        middle = int(np.argmin(np.abs(drive)))
        currents.append(plot["i(vtaila)"][middle])
        linear.append(a1)
        cubic.append(a3)
        report(f"i_aux_c{code}_ua", 1e6 * currents[-1])
        report(f"a1_c{code}", a1)
        report(f"a2_c{code}", a2)
        report(f"a3_c{code}", a3)
        report(f"oip3_dc_c{code}_dbv", Intercept(a1, a3, 0.0, 3.0).oip3_dbv)

    # predict the gain at the best code
    best, gain = best_gain(linear, cubic)
    report("best_code_dc", best)
    report("oip3_gain_dc_db", gain)

    # second order at the best code and with the pair off, which only mismatch gives
    report("iip2_off_dbm", iip2_dbm(linear[0], square[0]))
    report("iip2_dbm", iip2_dbm(linear[best], square[best]))

    # place the optimum against the DAC range
    found = optimum(currents, cubic)
    report("opt_in_range", 0 if found is None else 1)
    if found is not None:
        report("code_opt", found[0])
        report("i_aux_opt_ua", 1e6 * found[1])


if __name__ == "__main__":
    guarded(main)
