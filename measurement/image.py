"""IQ image rejection under mismatch"""

import numpy as np

from . import rawfile, spectrum
from .bench import corner_vdd, guarded, report, run_folder

LO = 2e9
IF = 20e6
# Release the divider at 0.3 ns, let it run two LO periods, then take four.
LO_WINDOW = (1.3e-9, 2e-9)
LO_SAMPLES = 2 ** 13
# The difference of two opposite 25% phases has a fundamental of 0.90 VDD with sharp edges.
LO_SWING_MIN = 0.6
# Both halves of the window must agree, or the divider has not settled.
LO_SETTLE_DEG = 0.2
PARKED_HIGH = 0.95
PARKED_LOW = 0.05

PHASES = ("lo0", "lo90", "lo180", "lo270")
# lo_p and lo_n of each quad, as joids_iq wires them
QUADS = {"i": ("lo0", "lo180"), "q": ("lo270", "lo90")}
# phase left high by lo_rst and the parked clock in each channel's run
PARKED = {"i": "lo0", "q": "lo90"}


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def image_rejection_db(gain_ratio, phase_deg):
    """Image rejection in dB for a Q-to-I gain ratio and a quadrature phase error."""
    if not np.isfinite(gain_ratio) or not np.isfinite(phase_deg) or gain_ratio <= 0:
        raise ValueError(f"gain ratio {gain_ratio} and phase error {phase_deg} deg give no image rejection")

    # Write both terms as squares, so that a small mismatch keeps its precision.
    spread = 4 * gain_ratio * np.sin(np.radians(phase_deg) / 2) ** 2
    wanted = (1 + gain_ratio) ** 2 - spread
    image = (1 - gain_ratio) ** 2 + spread
    if image <= 0:
        raise ValueError("the channels match exactly, so the image rejection is unbounded")
    if wanted <= 0:
        raise ValueError("the channels cancel exactly, so the wanted sideband is lost")
    return float(10 * np.log10(wanted / image))


def lo_phasors(time, phases, start, length):
    """Fundamental phasors of the I quad's and the Q quad's differential LO."""
    i = phases[QUADS["i"][0]] - phases[QUADS["i"][1]]
    q = phases[QUADS["q"][0]] - phases[QUADS["q"][1]]
    values = [spectrum.phasors(time, wave, start, length, [LO], samples=LO_SAMPLES)[0] for wave in (i, q)]
    return values[0], values[1]


def lo_phase(time, phases, supply, window=LO_WINDOW):
    """LO phase error of Q against I, less the nominal 90 degrees, and each quad's LO swing over VDD."""
    start, length = window
    i, q = lo_phasors(time, phases, start, length)

    # refuse a divider that is not toggling at the LO
    for name, value in (("I", i), ("Q", q)):
        if abs(value) < LO_SWING_MIN * supply:
            raise ValueError(
                f"the {name} quad's LO has a {LO / 1e9:g} GHz fundamental of {abs(value) / supply:.3f} VDD, "
                f"under {LO_SWING_MIN} VDD, so the divider is not running")
    error = float(wrap(np.degrees(np.angle(q / i)) - 90.0))

    # compare the two halves of the window
    halves = []
    for offset in (0.0, length / 2):
        first, second = lo_phasors(time, phases, start + offset, length / 2)
        halves.append(np.degrees(np.angle(second / first)))
    drift = float(abs(wrap(halves[1] - halves[0])))
    if drift > LO_SETTLE_DEG:
        raise ValueError(
            f"the LO phase moves {drift:.3f} deg between the halves of the window, so the divider has not settled")
    return {"lo_error_deg": error, "lo_swing_i_vdd": abs(i) / supply, "lo_swing_q_vdd": abs(q) / supply,
            "lo_drift_deg": drift}


def parked_levels(plot, channel, supply):
    """Level of the parked phase and the highest of the other three, over VDD."""
    chosen = PARKED[channel]
    levels = {name: float(plot[f"v(xdut.{name})"][0]) / supply for name in PHASES}
    others = max(level for name, level in levels.items() if name != chosen)
    shown = ", ".join(f"{name} {level:.3f}" for name, level in levels.items())
    if levels[chosen] <= PARKED_HIGH or others >= PARKED_LOW:
        raise ValueError(
            f"the {channel.upper()} run parks the phases at {shown} VDD, not {chosen} alone above {PARKED_HIGH}")
    return levels[chosen], others


def baseband_gain(plot, channel):
    """Complex gain from the source EMF to a channel's output at the IF, with the parked diagonal's sign removed."""
    frequency = np.real(plot["frequency"])
    index = np.nonzero(np.abs(frequency - IF) <= 1e-6 * IF)[0]
    if index.size != 1:
        raise ValueError(f"the {channel.upper()} AC run holds {index.size} points at {IF / 1e6:g} MHz, not one")
    point = index[0]
    emf = plot["v(rf_src_p)"][point] - plot["v(rf_src_n)"][point]
    output = plot[f"v(out_{channel}_p)"][point] - plot[f"v(out_{channel}_n)"][point]
    if abs(emf) == 0 or abs(output) == 0:
        raise ValueError(f"the {channel.upper()} AC run has no source EMF or no output")

    # The parked diagonal of a quad's lo_n crosses the pins, which is a known 180 degrees.
    sign = 1 if PARKED[channel] == QUADS[channel][0] else -1
    return complex(sign * output / emf)


def imbalance(lo_error_deg, gain_i, gain_q):
    """Gain ratio, baseband phase difference, total phase error and image rejection."""
    ratio = abs(gain_q) / abs(gain_i)
    baseband = float(wrap(np.degrees(np.angle(gain_q / gain_i))))
    # The image lies below the LO, where the Q baseband's phase adds to the Q LO's.
    phase = float(wrap(lo_error_deg + baseband))
    return {"gain_ratio_db": 20 * np.log10(ratio), "bb_phase_error_deg": baseband, "phase_error_deg": phase,
            "irr_db": image_rejection_db(ratio, phase)}


def parked_run(path, channel, supply):
    """Parked levels and baseband gain from one channel's operating point and AC run."""
    plots = rawfile.read(path)
    names = [plot.name for plot in plots]
    if names != ["Operating Point", "AC Analysis"]:
        raise ValueError(f"{path.name} holds the plots {names}, not an operating point and an AC run")
    high, low = parked_levels(plots[0], channel, supply)
    return high, low, baseband_gain(plots[1], channel)


def main():
    folder = run_folder()
    supply = corner_vdd()

    # read the LO skew from the running divider
    plot = rawfile.read_one(folder / "image_lo.raw")
    if plot.name != "Transient Analysis":
        raise ValueError(f"image_lo.raw holds a plot '{plot.name}', not a transient")
    figures = lo_phase(plot["time"], {name: plot[f"v(xdut.{name})"] for name in PHASES}, supply)

    # read each channel with the clock parked its own way
    gains = {}
    for channel in ("i", "q"):
        high, low, gains[channel] = parked_run(folder / f"image_{channel}.raw", channel, supply)
        figures[f"park_{channel}_high_vdd"] = high
        figures[f"park_{channel}_low_vdd"] = low
        figures[f"bb_gain_{channel}_db"] = 20 * np.log10(abs(gains[channel]))
        figures[f"bb_phase_{channel}_deg"] = float(np.degrees(np.angle(gains[channel])))

    # combine, and print nothing unless every part was read
    figures.update(imbalance(figures["lo_error_deg"], gains["i"], gains["q"]))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    guarded(main)
