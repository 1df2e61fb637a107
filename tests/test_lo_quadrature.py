"""Quadrature LO bench scripts: phases, parked levels, power and the divider's range"""

import re
from pathlib import Path

import numpy as np
import pytest
from test_measurement import write_raw

from measurement import divider, lophases

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 500e-12


def pwl(time, corners):
    """A piecewise-linear waveform through (time, value) corners, flat outside them."""
    times, values = zip(*corners)
    return np.interp(time, times, values)


def quarter_phases(time, delay=10e-12, rise=40e-12, fall=30e-12, periods=6, start=0.0, period=PERIOD):
    """Four 25% phases: phase k's falling edge crosses mid-rail at k quarters, and phase k+1's rising
    edge crosses it `delay` later, each edge a straight ramp of full-swing time rise or fall."""
    waves = {}
    for index, name in enumerate(lophases.PHASES):
        corners = []
        for cycle in range(-1, periods + 1):
            begin = start + cycle * period + index * period / 4 + delay
            end = start + cycle * period + (index + 1) * period / 4
            corners += [(begin - rise / 2, 0.0), (begin + rise / 2, VDD), (end - fall / 2, VDD), (end + fall / 2, 0.0)]
        waves[name] = pwl(time, sorted(corners))
    return waves


# switch threshold

def test_threshold_of_exponential_switch():
    print("a switch whose current grows tenfold every 80 mV reaches 1.5 uA at a known gate voltage")
    gate = np.arange(0, 1.4, 2e-3)
    current = 1e-9 * 10 ** (gate / 0.08)
    expected = 0.08 * np.log10(lophases.SWITCH_ON_A / 1e-9)
    assert lophases.threshold(gate, -current) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("current", [1e-12, 1e-3])
def test_threshold_out_of_sweep_fails(current):
    print(f"a switch that carries {current:g} A everywhere has no threshold in the sweep")
    gate = np.linspace(0, 1.4, 101)
    with pytest.raises(ValueError):
        lophases.threshold(gate, np.full(gate.size, current))


# phases

@pytest.mark.parametrize("delay", [4e-12, 12e-12])
def test_phases_with_a_gap(delay):
    print(f"rising edges {delay * 1e12:.0f} ps after the falling edge of the phase before")
    rise, fall = 40e-12, 30e-12
    grid = np.arange(1e-9, 3e-9, lophases.STEP)
    waves = quarter_phases(grid, delay, rise, fall)
    vth = 0.55 * VDD
    figures = lophases.phase_figures(grid, waves, VDD, vth, PERIOD)
    crossing = 0.5 - delay / (rise + fall)
    assert figures["cross_vdd"] == pytest.approx(crossing, abs=2e-3)
    assert figures["overlap_margin_v"] == pytest.approx(vth - crossing * VDD, abs=3e-3)
    gap = delay + (rise + fall) * (0.55 - 0.5)
    assert figures["gap_ps"] == pytest.approx(1e12 * gap, abs=0.1)
    assert figures["gap_min_ps"] == pytest.approx(1e12 * gap, abs=0.1)
    for name in lophases.PHASES:
        assert figures[f"{name}_duty_pct"] == pytest.approx(100 * (PERIOD / 4 - delay) / PERIOD, abs=0.05)
        assert figures[f"{name}_rise_ps"] == pytest.approx(0.8e12 * rise, abs=0.1)
        assert figures[f"{name}_fall_ps"] == pytest.approx(0.8e12 * fall, abs=0.1)
    assert figures["edge_ps"] == pytest.approx(0.8e12 * rise, abs=0.1)
    assert figures["quarter_skew_ps"] < 0.1


def test_overlapping_phases_give_a_negative_margin():
    print("rising edges 15 ps before the falling edges: adjacent phases hold 0.7 VDD together")
    grid = np.arange(1e-9, 3e-9, lophases.STEP)
    waves = quarter_phases(grid, -15e-12, 40e-12, 40e-12)
    vth = 0.55 * VDD
    figures = lophases.phase_figures(grid, waves, VDD, vth, PERIOD)
    assert figures["cross_vdd"] == pytest.approx(0.5 + 15 / 80, abs=2e-3)
    assert figures["overlap_margin_v"] < 0
    assert figures["gap_ps"] == 0


def test_phases_in_the_wrong_order_fail():
    print("lo90 and lo270 swapped: lo90 follows lo0 by three quarters")
    grid = np.arange(1e-9, 3e-9, lophases.STEP)
    waves = quarter_phases(grid)
    waves["lo90"], waves["lo270"] = waves["lo270"], waves["lo90"]
    with pytest.raises(ValueError, match="does not follow"):
        lophases.phase_figures(grid, waves, VDD, 0.55 * VDD, PERIOD)


def test_stopped_phases_fail():
    print("a phase that never pulses means the divider does not run")
    grid = np.arange(1e-9, 3e-9, lophases.STEP)
    waves = quarter_phases(grid)
    waves["lo180"] = np.zeros(grid.size)
    with pytest.raises(ValueError, match="no whole pulse"):
        lophases.phase_figures(grid, waves, VDD, 0.55 * VDD, PERIOD)


# parked levels and power

def write_bench_raw(path, chosen_high=1.19, other_low=-0.004):
    """The threshold sweep and a transient of the bench's timing, with parked levels at the reads."""
    gate = np.arange(0, 1.4, 2e-3)
    write_raw(path, ["v(gth)", "i(vthi)"], [gate, -1e-12 * 10 ** (gate / 0.1)], plotname="DC transfer characteristic")
    sweep = path.read_bytes()
    time = np.arange(0, 10.6e-9 + 0.5e-12, 0.5e-12)
    waves = quarter_phases(time, periods=10, start=0.5e-9)
    for name in lophases.PHASES:
        high = name == "lo0"
        low = name == "lo90"
        waves[name][time > 4.8e-9] = 0.0
        waves[name][(time > 6.0e-9) & (time < 7.1e-9)] = chosen_high if high else other_low
        waves[name][time > 9.5e-9] = VDD if low else other_low
    current = np.full(time.size, -2e-3)
    write_raw(path, ["time", *[f"v({name})" for name in lophases.PHASES], "i(vdd)"],
              [time, *waves.values(), current])
    path.write_bytes(sweep + path.read_bytes())


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    print("a synthetic bench run: gap, parked levels and 2 mA from 1.2 V")
    write_bench_raw(tmp_path / "lo_phases.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lophases.main()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert figures["switch_vth_v"] == pytest.approx(0.1 * np.log10(lophases.SWITCH_ON_A / 1e-12), abs=1e-4)
    assert figures["lo_power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert figures["park_high_lo0_vdd"] == pytest.approx(1.19 / VDD, rel=1e-5)
    assert figures["park_low_lo90_vdd"] == pytest.approx(1.0)
    assert figures["park_chosen_vdd"] == pytest.approx(1.19 / VDD, rel=1e-5)
    assert figures["park_others_vdd"] == pytest.approx(0.004 / VDD, rel=1e-5)
    assert figures["gap_ps"] > 0


def test_bench_without_its_sweep_fails(tmp_path, monkeypatch):
    print("a raw file with the transient alone is refused")
    time = np.linspace(0, 10.6e-9, 2001)
    write_raw(tmp_path / "lo_phases.raw", ["time", "v(lo0)"], [time, time])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit):
        lophases.guarded(lophases.main)


def sources(deck, name):
    """The PWL corners of a named source in a deck, with {vdd} as 1."""
    line = next(line for line in deck.splitlines() if line.split()[:1] == [name])
    words = re.search(r"PWL\((.*)\)", line)[1].replace("{vdd}", "1").split()
    values = []
    for word in words:
        value = re.fullmatch(r"([-\d.e]+)(n?)", word)
        values.append(float(value[1]) * (1e-9 if value[2] else 1))
    return list(zip(values[0::2], values[1::2]))


def test_deck_timing_matches_the_script():
    print("the deck's run, park and set sources fit the script's window and reads")
    deck = (ROOT / "benches/lo_phases.sp").read_text()
    time = np.arange(0, 10.6e-9, 1e-12)
    run = pwl(time, sources(deck, "VRUN"))
    park = pwl(time, sources(deck, "VPARK"))
    rst = pwl(time, sources(deck, "VRST"))
    window = (time >= lophases.WINDOW[0] - 1e-9) & (time <= lophases.WINDOW[1])
    assert np.all(run[window] == 1) and np.all(rst[window] == 0)
    for read, level in ((lophases.READ_HIGH, 1), (lophases.READ_LOW, 0)):
        held = (time >= read - 1.8e-9) & (time <= read)
        assert np.all(run[held] == 0) and np.all(park[held] == level) and np.all(rst[held] == 1)
    assert f"PULSE(0 1 0 {{tedge}} {{tedge}} {{0.5/fclk-tedge}} {{1/fclk}})" in deck
    assert ".param fclk = 4G" in deck and lophases.CLOCK_HZ == 4e9
    assert re.search(r"tran \S+ 10\.6n", deck)


# divider range

def latch_waves(time, clock_period, divide=2):
    """Slave and master outputs of a divider by `divide`: each changes every divide/2 clock periods, the
    master half a clock period after the slave."""
    step = divide * clock_period / 2
    slave = (np.floor(time / step) % 2).astype(float) * VDD
    master = (np.floor((time - clock_period / 2) / step) % 2).astype(float) * VDD
    return master, slave


def test_latches_of_a_divider_by_two_toggle():
    print("ideal master and slave of a divide-by-two toggle in turn")
    period = 200e-12
    time = np.arange(0, 28 * period, 0.5e-12)
    master, slave = latch_waves(time, period)
    assert divider.latches_toggle(time, master, slave, period, VDD)


def test_latches_of_a_divider_by_three_fail():
    print("a divide-by-three changes every 1.5 clock periods and is refused")
    period = 200e-12
    time = np.arange(0, 28 * period, 0.5e-12)
    master, slave = latch_waves(time, period, divide=3)
    assert not divider.latches_toggle(time, master, slave, period, VDD)


def test_stuck_latch_fails():
    print("a master that stops is refused")
    period = 200e-12
    time = np.arange(0, 28 * period, 0.5e-12)
    _, slave = latch_waves(time, period)
    assert not divider.latches_toggle(time, np.zeros(time.size), slave, period, VDD)


def test_phases_divide_and_misordered_phases_do_not():
    print("quarter phases at a 4 GHz clock pass, and fail with two of them swapped")
    time = np.arange(0, 7.3e-9, 0.5e-12)
    waves = quarter_phases(time, periods=16)
    assert divider.divides(time, waves, PERIOD / 2, VDD)
    waves["lo90"], waves["lo180"] = waves["lo180"], waves["lo90"]
    assert not divider.divides(time, waves, PERIOD / 2, VDD)


def test_highest_is_the_unbroken_run_from_the_lowest():
    print("a pass after a failure does not count")
    assert divider.highest([(4e9, True), (4.5e9, True), (5e9, False), (5.5e9, True)]) == 4.5e9
    assert divider.highest([(4e9, False), (4.5e9, True)]) == 0


def write_range_raw(path, frequencies, divides):
    blobs = []
    for frequency, ratio in zip(frequencies, divides):
        period = 1 / frequency
        time = np.arange(0, 0.3e-9 + 28 * period, 0.5e-12)
        clock = ((time % period) < period / 2).astype(float) * VDD
        master, slave = latch_waves(time, period, ratio)
        waves = quarter_phases(time, delay=0.0, rise=10e-12, fall=10e-12, periods=16, period=2 * period)
        write_raw(path, ["time", "v(clk_p)", *[f"v({name})" for name in lophases.PHASES], "v(xdut.xm)", "v(xdut.xs)"],
                  [time, clock, *waves.values(), master, slave])
        blobs.append(path.read_bytes())
    path.write_bytes(b"".join(blobs))


def test_range_prints_the_highest_dividing_step(tmp_path, monkeypatch, capsys):
    print("steps of 4, 5 and 6 GHz, the last dividing by three")
    write_range_raw(tmp_path / "divider_range.raw", [4e9, 5e9, 6e9], [2, 2, 3])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    divider.main()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert figures["fmax_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert figures["fmax_capped"] == 0
    assert figures["steps"] == 3
    assert figures["divides_5000mhz"] == 1 and figures["divides_6000mhz"] == 0


def test_range_deck_steps_fit_the_script():
    print("the divider deck runs 28 clock periods a step, enough for 16 judged after settling")
    deck = (ROOT / "benches/divider_range.sp").read_text()
    steps = [float(f) for f in re.search(r"foreach f (.*)", deck)[1].split()]
    assert steps == sorted(steps) and steps[0] <= 4e9 and steps[-1] >= 8e9
    periods = float(re.search(r"let tstop = 0.3e-9 \+ (\d+)/\$f", deck)[1])
    assert periods - divider.JUDGED_PERIODS >= 8
    assert "v(xdut.xm) v(xdut.xs)" in deck
