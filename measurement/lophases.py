"""Quadrature LO phases at the quad gates: duty, edges, overlap, gap, parked levels and power"""

import numpy as np

from . import rawfile
from .bench import corner_vdd, guarded, report, run_folder

# Phase order around the LO period, each lagging the one before by a quarter period
PHASES = ("lo0", "lo90", "lo180", "lo270")

# Timing of benches/lo_phases.sp: a 4 GHz clock runs from 0.55 ns; the window holds four LO periods
# after 2 ns of running; the clock is parked high with lo_rst asserted from 5.0 ns and read at 7.0 ns,
# then runs again and is parked low with lo_rst asserted from 8.6 ns and read at 10.6 ns
CLOCK_HZ = 4e9
WINDOW = (2.5e-9, 4.5e-9)
READ_HIGH = 7.0e-9
READ_LOW = 10.6e-9

# A switch counts as on once its channel, at vcm with 10 mV across it, carries this current (0.15 mS,
# under 1/200 of its on-conductance): the criterion that gives the architecture's switch thresholds,
# 0.65 VDD at ss_cold and 0.45 VDD at ff, 85 C, 1.08 V
SWITCH_ON_A = 1.5e-6

STEP = 0.05e-12


def threshold(gate, current, criterion=SWITCH_ON_A):
    """Gate voltage at which a switch's channel current first reaches the criterion, interpolated in log."""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    above = np.nonzero(current >= criterion)[0]
    if above.size == 0:
        raise ValueError(f"the switch never carries {criterion:.3g} A up to a gate of {gate[-1]:.3g} V")
    index = above[0]
    if index == 0:
        raise ValueError(f"the switch already carries {current[0]:.3g} A at a gate of {gate[0]:.3g} V")
    low, high = np.log(max(current[index - 1], 1e-30)), np.log(current[index])
    fraction = (np.log(criterion) - low) / (high - low)
    return float(gate[index - 1] + fraction * (gate[index] - gate[index - 1]))


def crossings(time, value, level, rising):
    """Times at which a waveform crosses a level upwards (or downwards), linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def spans(starts, ends):
    """Time from each start to the first end after it, for starts that have one."""
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            found.append(later[0] - start)
    return np.array(found)


def edge_times(time, value, vdd, rising):
    """10-90% times of every whole edge of one direction."""
    low, high = 0.1 * vdd, 0.9 * vdd
    starts = crossings(time, value, low if rising else high, rising)
    ends = crossings(time, value, high if rising else low, rising)
    return spans(starts, ends)


def runs_below(time, value, level):
    """Lengths of the whole intervals in which a waveform stays below a level."""
    return spans(crossings(time, value, level, False), crossings(time, value, level, True))


def resample(plot, names, start, stop):
    """The named waveforms on a uniform grid between two times."""
    time = plot["time"]
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the transient spans {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    grid = np.arange(start, stop, STEP)
    return grid, {name: np.interp(grid, time, plot[f"v({name})"]) for name in names}


def phase_figures(grid, waves, vdd, vth, period):
    """Duty, edges, overlap and gap of four phases on a uniform grid over whole LO periods."""
    figures = {}
    slowest = 0.0
    for name in PHASES:
        value = waves[name]
        rises = edge_times(grid, value, vdd, True)
        falls = edge_times(grid, value, vdd, False)
        if rises.size == 0 or falls.size == 0:
            raise ValueError(f"{name} has no whole pulse in the window, so the divider does not run")
        # the window holds whole LO periods, so the share of time above mid-rail is the duty
        figures[f"{name}_duty_pct"] = 100 * np.mean(value > 0.5 * vdd)
        figures[f"{name}_rise_ps"] = 1e12 * np.max(rises)
        figures[f"{name}_fall_ps"] = 1e12 * np.max(falls)
        slowest = max(slowest, np.max(rises), np.max(falls))
    figures["edge_ps"] = 1e12 * slowest

    # the highest level that two adjacent phases hold together
    peak = 0.0
    for first, second in zip(PHASES, PHASES[1:] + PHASES[:1]):
        peak = max(peak, np.max(np.minimum(waves[first], waves[second])))
    figures["cross_vdd"] = peak / vdd
    figures["overlap_margin_v"] = vth - peak

    # the longest time with every phase below the threshold
    highest = np.max(np.vstack([waves[name] for name in PHASES]), axis=0)
    gaps = runs_below(grid, highest, vth)
    figures["gap_ps"] = 1e12 * np.max(gaps) if gaps.size else 0.0
    figures["gap_min_ps"] = 1e12 * np.min(gaps) if gaps.size else 0.0

    # each phase's mid-rail rise against a quarter period after the one before
    starts = [crossings(grid, waves[name], 0.5 * vdd, True) for name in PHASES]
    skew = 0.0
    for index in range(4):
        for start in starts[index]:
            following = starts[(index + 1) % 4]
            later = following[following > start]
            if later.size:
                lag = later[0] - start
                if lag > 0.5 * period:
                    raise ValueError(f"{PHASES[(index + 1) % 4]} does not follow {PHASES[index]} within half a period")
                skew = max(skew, abs(lag - period / 4))
    figures["quarter_skew_ps"] = 1e12 * skew
    return figures


def parked(plot, at, chosen, vdd):
    """The chosen phase over VDD, and the largest deviation of the other three from ground over VDD."""
    time = plot["time"]
    if time[-1] < at:
        raise ValueError(f"the transient ends at {time[-1]:.3g} s, before the parked read at {at:.3g} s")
    levels = {name: float(np.interp(at, time, plot[f"v({name})"])) for name in PHASES}
    others = max(abs(levels[name]) for name in PHASES if name != chosen)
    return levels[chosen] / vdd, others / vdd


def supply_power(plot, start, stop, vdd):
    """Mean power from the named supply source over a window, in W."""
    time = plot["time"]
    keep = (time >= start) & (time <= stop)
    current = -plot["i(vdd)"][keep]
    span = time[keep]
    energy = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(span))
    return vdd * energy / (span[-1] - span[0])


def main():
    vdd = corner_vdd()
    plots = rawfile.read(run_folder() / "lo_phases.raw")
    if len(plots) != 2:
        raise ValueError(f"expected the threshold sweep and the transient in lo_phases.raw, found {len(plots)} plots")
    sweep, transient = plots

    vth = threshold(sweep["v(gth)"], sweep["i(vthi)"])
    report("switch_vth_v", vth)
    report("switch_vth_vdd", vth / vdd)

    period = 2 / CLOCK_HZ
    grid, waves = resample(transient, PHASES, *WINDOW)
    for name, value in phase_figures(grid, waves, vdd, vth, period).items():
        report(name, value)

    report("lo_power_mw", 1e3 * supply_power(transient, *WINDOW, vdd))

    high_chosen, high_others = parked(transient, READ_HIGH, "lo0", vdd)
    low_chosen, low_others = parked(transient, READ_LOW, "lo90", vdd)
    report("park_high_lo0_vdd", high_chosen)
    report("park_high_others_vdd", high_others)
    report("park_low_lo90_vdd", low_chosen)
    report("park_low_others_vdd", low_others)
    report("park_chosen_vdd", min(high_chosen, low_chosen))
    report("park_others_vdd", max(high_others, low_others))


if __name__ == "__main__":
    guarded(main)
