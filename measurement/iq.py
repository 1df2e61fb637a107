"""IQ channels' gain, balance and sideband from the transient record"""

import sys

import numpy as np

from . import channel, rawfile, spectrum
from .bench import corner_vdd, guarded, report, run_folder
from .channel import SAMPLES, SOURCE_OHM, dbm

LO = channel.LO
CHANNEL_RF = channel.RF
CHANNEL_WINDOW = channel.WINDOW
# Settle 8 ns, then take three periods of the 250 MHz IF, which hold whole LO and RF cycles.
SIGN_RF = 2.25e9
SIGN_WINDOW = (8e-9, 12e-9)


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def phasor(plot, signal, frequency, window):
    return spectrum.phasors(plot["time"], signal, *window, [frequency], samples=SAMPLES)[0]


def outputs(plot, intermediate, window):
    """Differential I and Q output phasors at the IF."""
    i = phasor(plot, plot["v(out_i_p)"] - plot["v(out_i_n)"], intermediate, window)
    q = phasor(plot, plot["v(out_q_p)"] - plot["v(out_q_n)"], intermediate, window)
    if abs(i) == 0 or abs(q) == 0:
        raise ValueError("one channel has no output at the IF")
    return i, q


def q_lag(i, q):
    """Degrees by which Q lags I, wrapped to +-180."""
    return float(wrap(np.degrees(np.angle(i / q))))


def balance(plot, window=CHANNEL_WINDOW):
    """Each channel's gain from the pins and from the source EMF, the Q lag and the gain difference."""
    i, q = outputs(plot, channel.IF, window)
    pins = phasor(plot, plot["v(rf_p)"] - plot["v(rf_n)"], channel.RF, window)
    emf = channel.source_emf(plot, window)
    if abs(pins) == 0 or abs(emf) == 0:
        raise ValueError("no RF tone at the pins or at the source")
    impedance, reflection = channel.input_match(plot, window)
    return {
        "pin_mv": 1e3 * abs(pins),
        "emf_mv": 1e3 * abs(emf),
        "out_i_mv": 1e3 * abs(i),
        "out_q_mv": 1e3 * abs(q),
        "cg_i_db": 20 * np.log10(abs(i) / abs(pins)),
        "cg_q_db": 20 * np.log10(abs(q) / abs(pins)),
        "cg_emf_i_db": 20 * np.log10(abs(i) / abs(emf)),
        "cg_emf_q_db": 20 * np.log10(abs(q) / abs(emf)),
        "q_lag_deg": q_lag(i, q),
        "gain_diff_db": abs(20 * np.log10(abs(q) / abs(i))),
        "zin_real_ohm": impedance.real,
        "zin_imag_ohm": impedance.imag,
        "s11_db": 20 * np.log10(abs(reflection)),
    }


def common_modes(plot, window):
    """Each channel's mean output common mode less its own vref, in mV."""
    start, length = window
    levels = {}
    for name in ("i", "q"):
        _, positive = spectrum.uniform(plot["time"], plot[f"v(out_{name}_p)"], start, length, SAMPLES)
        _, negative = spectrum.uniform(plot["time"], plot[f"v(out_{name}_n)"], start, length, SAMPLES)
        _, vref = spectrum.uniform(plot["time"], plot[f"v(xdut.vref_{name})"], start, length, SAMPLES)
        levels[f"out_cm_{name}_v"] = float(np.mean(positive + negative) / 2)
        levels[f"vref_{name}_tran_v"] = float(np.mean(vref))
        levels[f"cm_error_{name}_mv"] = 1e3 * (levels[f"out_cm_{name}_v"] - levels[f"vref_{name}_tran_v"])
    return levels


def power(plot, supply, window):
    start, length = window
    _, current = spectrum.uniform(plot["time"], plot["i(vdd)"], start, length, SAMPLES)
    return -1e3 * supply * float(np.mean(current))


def main():
    if "--sign" in sys.argv[1:]:
        plot = rawfile.read_one(run_folder() / "iq_sign.raw")
        i, q = outputs(plot, SIGN_RF - LO, SIGN_WINDOW)
        report("out_i_mv", 1e3 * abs(i))
        report("out_q_mv", 1e3 * abs(q))
        report("q_lag_deg", q_lag(i, q))
        return

    plot = rawfile.read_one(run_folder() / "iq_channel.raw")

    # measure both channels against the pins and the source
    for name, value in balance(plot).items():
        report(name, value)

    # compare each channel's common mode with its own reference
    for name, value in common_modes(plot, CHANNEL_WINDOW).items():
        report(name, value)

    # average supply power and LO emission at the pins
    report("power_mw", power(plot, corner_vdd(), CHANNEL_WINDOW))
    common = 0.5 * (plot["v(rf_p)"] + plot["v(rf_n)"])
    differential = plot["v(rf_p)"] - plot["v(rf_n)"]
    report("lo_dm_dbm", dbm(phasor(plot, differential, LO, CHANNEL_WINDOW), 2 * SOURCE_OHM))
    report("lo2_cm_dbm", dbm(phasor(plot, common, 2 * LO, CHANNEL_WINDOW), SOURCE_OHM))


if __name__ == "__main__":
    guarded(main)
