"""Highest clock frequency at which the quadrature divider divides, from a stepped clock"""

import numpy as np

from . import rawfile
from .bench import corner_vdd, guarded, report, run_folder
from .lophases import PHASES, crossings

# Each run of benches/divider_range.sp holds 28 clock periods; the last 16 (eight LO periods) are judged
JUDGED_PERIODS = 16
# A quarter of the LO period (half a clock period) between successive phases, within this share of it
SPACING_TOLERANCE = 0.25


def clock_period(time, clock, vdd):
    """Mean period of a clock's mid-rail rising edges in the second half of a run."""
    edges = crossings(time, clock, 0.5 * vdd, True)
    edges = edges[edges > 0.5 * time[-1]]
    if edges.size < 3:
        raise ValueError(f"the clock has {edges.size} rising edges in the second half of the run")
    return float(np.mean(np.diff(edges)))


def events_in_turn(event_lists, start, step, tolerance=SPACING_TOLERANCE):
    """Whether events of several kinds, each list later than start, come in turn, one kind after the
    other in the order of the lists, each a step after the one before within the tolerance, and
    how many there are."""
    events = sorted((moment, kind) for kind, moments in enumerate(event_lists) for moment in moments if moment > start)
    kinds = len(event_lists)
    order = [kind for _, kind in events]
    if any((later - earlier) % kinds != 1 for earlier, later in zip(order, order[1:])):
        return False, len(events)
    spacing = np.diff([moment for moment, _ in events])
    return bool(np.all(np.abs(spacing - step) <= tolerance * step)), len(events)


def divides(time, waves, period, vdd, periods=JUDGED_PERIODS):
    """Whether the four phases rise in turn, a quarter of the LO period apart, over the last clock periods.

    The LO period is two clock periods, so the last `periods` clock periods hold 2 * periods phase
    rises, in the order of PHASES, each half a clock period after the one before.
    """
    start = time[-1] - periods * period
    rises = [crossings(time, waves[name], 0.5 * vdd, True) for name in PHASES]
    in_turn, count = events_in_turn(rises, start, period / 2)
    return in_turn and abs(count - 2 * periods) <= 1


def latches_toggle(time, master, slave, period, vdd, periods=JUDGED_PERIODS):
    """Whether the master and slave outputs change in turn, each once a clock period.

    With the slave's output xs leading, the cycle is xs up, xm up, xs down, xm down, half a
    clock period apart, so the last `periods` clock periods hold 2 * periods changes.
    """
    start = time[-1] - periods * period
    kinds = [crossings(time, slave, 0.5 * vdd, True), crossings(time, master, 0.5 * vdd, True),
             crossings(time, slave, 0.5 * vdd, False), crossings(time, master, 0.5 * vdd, False)]
    in_turn, count = events_in_turn(kinds, start, period / 2)
    return in_turn and abs(count - 2 * periods) <= 1


def highest(results):
    """Highest frequency of the unbroken run of passing steps from the lowest, or 0 if the lowest fails."""
    best = 0.0
    for frequency, passed in sorted(results):
        if not passed:
            break
        best = frequency
    return best


def main():
    vdd = corner_vdd()
    plots = rawfile.read(run_folder() / "divider_range.raw")
    if not plots:
        raise ValueError("divider_range.raw holds no run")
    results, phase_results = [], []
    for plot in plots:
        time = plot["time"]
        period = clock_period(time, plot["v(clk_p)"], vdd)
        waves = {name: plot[f"v({name})"] for name in PHASES}
        toggles = latches_toggle(time, plot["v(xdut.xm)"], plot["v(xdut.xs)"], period, vdd)
        phases = divides(time, waves, period, vdd)
        frequency = 1 / period
        results.append((frequency, toggles))
        phase_results.append((frequency, phases))
        report(f"divides_{round(frequency / 1e6)}mhz", int(toggles))
        report(f"phases_{round(frequency / 1e6)}mhz", int(phases))
    report("steps", len(results))
    # the last step passing means the divider reaches at least the top of the list
    report("fmax_capped", int(highest(results) == max(frequency for frequency, _ in results)))
    report("fmax_ghz", highest(results) / 1e9)
    report("fmax_phases_ghz", highest(phase_results) / 1e9)


if __name__ == "__main__":
    guarded(main)
