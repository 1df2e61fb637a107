"""Image rejection tests"""

import numpy as np
import pytest
from test_measurement import write_raw

from measurement import image, spectrum

SUPPLY = 1.2
PERIOD = 1 / image.LO
STEP = 1e-12
EDGE = 8e-12


# image rejection formula

def sideband_rejection_db(ratio, phase_deg):
    """Wanted over image power of an I + jQ combiner, from the phasors of both sidebands."""
    error = np.radians(phase_deg)
    wanted = abs(1 + ratio * np.exp(1j * error)) ** 2
    unwanted = abs(1 - ratio * np.exp(1j * error)) ** 2
    return 10 * np.log10(wanted / unwanted)


def test_tenth_of_a_decibel_and_one_degree():
    print("0.1 dB of gain ratio and 1 degree")
    assert image.image_rejection_db(10 ** (0.1 / 20), 1.0) == pytest.approx(39.614, abs=1e-3)


@pytest.mark.parametrize("ratio_db, phase_deg", [(0.0, 2.0), (0.3, 0.0), (-0.2, 1.5), (1.0, -4.0), (0.05, 0.5)])
def test_rejection_of_known_imbalance(ratio_db, phase_deg):
    print(f"{ratio_db} dB and {phase_deg} deg against the sideband phasors")
    ratio = 10 ** (ratio_db / 20)
    assert image.image_rejection_db(ratio, phase_deg) == pytest.approx(sideband_rejection_db(ratio, phase_deg), abs=1e-6)


def test_rejection_closed_forms():
    print("phase alone gives cot^2(phi/2), gain alone ((1+g)/(1-g))^2")
    assert image.image_rejection_db(1.0, 3.0) == pytest.approx(20 * np.log10(1 / np.tan(np.radians(1.5))), abs=1e-9)
    assert image.image_rejection_db(1.1, 0.0) == pytest.approx(20 * np.log10(2.1 / 0.1), abs=1e-9)
    assert image.image_rejection_db(1.0, 3.62) == pytest.approx(30.0, abs=0.02)


@pytest.mark.parametrize("ratio, phase_deg", [(1.05, 2.0), (1 / 1.05, 2.0), (1.05, -2.0), (1 / 1.05, -2.0)])
def test_rejection_either_order(ratio, phase_deg):
    print(f"gain ratio {ratio:.4f} and {phase_deg} deg read as their inverses do")
    assert image.image_rejection_db(ratio, phase_deg) == pytest.approx(image.image_rejection_db(1.05, 2.0), abs=1e-9)


def test_larger_errors_reject_less():
    print("the rejection falls as either error grows")
    assert image.image_rejection_db(1.01, 1.0) > image.image_rejection_db(1.02, 1.0)
    assert image.image_rejection_db(1.01, 1.0) > image.image_rejection_db(1.01, 2.0)


def test_exact_match_is_refused():
    print("g = 1 and phi = 0 have no finite rejection")
    with pytest.raises(ValueError, match="unbounded"):
        image.image_rejection_db(1.0, 0.0)


@pytest.mark.parametrize("ratio, phase_deg", [(0.0, 1.0), (-1.0, 1.0), (np.nan, 1.0), (1.0, np.inf), (1.0, 180.0)])
def test_bad_imbalance_is_refused(ratio, phase_deg):
    print(f"gain ratio {ratio} and {phase_deg} deg are refused")
    with pytest.raises(ValueError):
        image.image_rejection_db(ratio, phase_deg)


# LO phase

def smooth_step(time, at):
    return 0.5 * (1 + np.tanh((time - at) / EDGE))


def quarter_phases(end=3.3e-9, skews=None, period=PERIOD, stop=None):
    """Four 25% phases, lo0 rising at 0.1 ns, each delayed by its own skew in seconds."""
    skews = skews or {}
    time = np.arange(0, end + STEP / 2, STEP)
    phases = {}
    for index, name in enumerate(image.PHASES):
        wave = np.zeros_like(time)
        for cycle in range(-1, int(end / period) + 2):
            rise = 0.1e-9 + cycle * period + index * period / 4 + skews.get(name, 0.0)
            if stop is not None and rise > stop:
                rise += skews.get(f"{name}_late", 0.0)
            wave += smooth_step(time, rise) - smooth_step(time, rise + period / 4)
        phases[name] = SUPPLY * wave
    return time, phases


def test_lo_without_skew():
    print("four ideal quarter phases read 0 deg of error")
    time, phases = quarter_phases()
    figures = image.lo_phase(time, phases, SUPPLY)
    assert figures["lo_error_deg"] == pytest.approx(0.0, abs=0.005)
    assert figures["lo_swing_i_vdd"] == pytest.approx(figures["lo_swing_q_vdd"], rel=1e-4)
    assert 0.85 < figures["lo_swing_i_vdd"] < 0.9


@pytest.mark.parametrize("skew, expected", [(1e-12, -0.72), (-2e-12, 1.44), (0.5e-12, -0.36)])
def test_lo_with_known_skew(skew, expected):
    print(f"Q phases {skew * 1e12:+.1f} ps late read {expected:+.2f} deg")
    time, phases = quarter_phases(skews={"lo90": skew, "lo270": skew})
    assert image.lo_phase(time, phases, SUPPLY)["lo_error_deg"] == pytest.approx(expected, abs=0.005)


def test_lo_skew_of_one_phase_counts_half():
    print("lo270 alone 1 ps late moves the Q fundamental by half")
    time, phases = quarter_phases(skews={"lo270": 1e-12})
    assert image.lo_phase(time, phases, SUPPLY)["lo_error_deg"] == pytest.approx(-0.36, abs=0.005)


def test_lo_skew_of_i_reads_opposite():
    print("I phases 1 ps late read +0.72 deg")
    time, phases = quarter_phases(skews={"lo0": 1e-12, "lo180": 1e-12})
    assert image.lo_phase(time, phases, SUPPLY)["lo_error_deg"] == pytest.approx(0.72, abs=0.005)


def test_lo_swapped_q_reads_half_a_turn():
    print("lo90 and lo270 swapped read 180 deg")
    time, phases = quarter_phases()
    phases["lo90"], phases["lo270"] = phases["lo270"], phases["lo90"]
    assert abs(image.lo_phase(time, phases, SUPPLY)["lo_error_deg"]) == pytest.approx(180.0, abs=0.005)


def test_lo_stopped_divider_fails():
    print("phases stuck at the rails fail")
    time, phases = quarter_phases()
    phases = {name: np.full_like(time, SUPPLY if name == "lo0" else 0.0) for name in phases}
    with pytest.raises(ValueError, match="not running"):
        image.lo_phase(time, phases, SUPPLY)


def test_lo_at_the_clock_rate_fails():
    print("phases at 4 GHz have no 2 GHz fundamental")
    time, phases = quarter_phases(period=PERIOD / 2)
    with pytest.raises(ValueError, match="not running"):
        image.lo_phase(time, phases, SUPPLY)


def test_lo_unsettled_divider_fails():
    print("a Q skew that changes inside the window fails")
    time, phases = quarter_phases(skews={"lo90_late": 2e-12, "lo270_late": 2e-12}, stop=2.3e-9)
    with pytest.raises(ValueError, match="settled"):
        image.lo_phase(time, phases, SUPPLY)


def test_lo_short_record_fails():
    print("a transient that stops inside the window fails")
    time, phases = quarter_phases(end=2.5e-9)
    with pytest.raises(spectrum.WindowError):
        image.lo_phase(time, phases, SUPPLY)


# parked channels

def op_plot(path, levels):
    names = [f"v(xdut.{name})" for name in image.PHASES]
    write_raw(path, names, [np.array([SUPPLY * levels[name]]) for name in image.PHASES], plotname="Operating Point")
    return image.rawfile.read_one(path)


@pytest.mark.parametrize("order", [(0.01, 0.03, 0.02), (0.03, 0.02, 0.01)])
def test_parked_levels_either_order(tmp_path, order):
    print(f"the highest of the other phases {order} is 0.03 VDD")
    levels = dict(zip(("lo0", "lo180", "lo270"), order), lo90=0.999)
    assert image.parked_levels(op_plot(tmp_path / "op.raw", levels), "q", SUPPLY) == pytest.approx((0.999, 0.03))


@pytest.mark.parametrize("levels", [
    {"lo0": 0.94, "lo90": 0.0, "lo180": 0.0, "lo270": 0.0},
    {"lo0": 1.0, "lo90": 0.06, "lo180": 0.0, "lo270": 0.0},
    {"lo0": 0.0, "lo90": 1.0, "lo180": 0.0, "lo270": 0.0},
    {"lo0": 0.5, "lo90": 0.5, "lo180": 0.5, "lo270": 0.5},
])
def test_bad_parking_fails(tmp_path, levels):
    print(f"the I run parked at {levels} fails")
    with pytest.raises(ValueError, match="parks"):
        image.parked_levels(op_plot(tmp_path / "op.raw", levels), "i", SUPPLY)


def ac_columns(gain_i, gain_q, frequency=image.IF):
    return {"frequency": np.array([frequency], dtype=complex),
            "v(rf_src_p)": np.array([0.5 + 0j]), "v(rf_src_n)": np.array([-0.5 + 0j]),
            "v(out_i_p)": np.array([0.4 + gain_i / 2]), "v(out_i_n)": np.array([0.4 - gain_i / 2]),
            "v(out_q_p)": np.array([0.4 + gain_q / 2]), "v(out_q_n)": np.array([0.4 - gain_q / 2])}


def ac_plot(path, gain_i, gain_q, frequency=image.IF):
    columns = ac_columns(gain_i, gain_q, frequency)
    write_raw(path, list(columns), list(columns.values()), flags="complex", plotname="AC Analysis")
    return image.rawfile.read_one(path)


def test_baseband_gain_signs(tmp_path):
    print("the I diagonal reads as it is and the Q diagonal turned by 180 deg")
    gain = 3.8 * np.exp(-1j * np.radians(5.0))
    plot = ac_plot(tmp_path / "ac.raw", gain, -1.05 * gain)
    assert image.baseband_gain(plot, "i") == pytest.approx(gain, abs=1e-9)
    assert image.baseband_gain(plot, "q") == pytest.approx(1.05 * gain, abs=1e-9)


def test_baseband_at_another_frequency_fails(tmp_path):
    print("an AC run at 10 MHz fails")
    with pytest.raises(ValueError, match="not one"):
        image.baseband_gain(ac_plot(tmp_path / "ac.raw", 3.8, -3.8, frequency=10e6), "i")


def test_imbalance_adds_the_baseband_phase():
    print("1 deg of LO error and 0.5 deg of Q baseband lead make 1.5 deg")
    gain_i = 3.8 * np.exp(-1j * np.radians(5.0))
    gain_q = 3.8 * 10 ** (0.1 / 20) * np.exp(-1j * np.radians(4.5))
    figures = image.imbalance(1.0, gain_i, gain_q)
    assert figures["gain_ratio_db"] == pytest.approx(0.1, abs=1e-9)
    assert figures["bb_phase_error_deg"] == pytest.approx(0.5, abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=1e-9)
    assert figures["irr_db"] == pytest.approx(image.image_rejection_db(10 ** (0.1 / 20), 1.5), abs=1e-9)
    assert image.imbalance(-1.0, gain_i, gain_q)["phase_error_deg"] == pytest.approx(-0.5, abs=1e-9)


# whole run

LEVELS = {"i": {"lo0": 1.0, "lo90": 0.001, "lo180": 0.002, "lo270": 0.0},
          "q": {"lo0": 0.0, "lo90": 0.999, "lo180": 0.001, "lo270": 0.003}}
GAIN_I = 3.8 * np.exp(-1j * np.radians(5.0))
GAIN_Q = -3.8 * 10 ** (-0.2 / 20) * np.exp(-1j * np.radians(5.8))


def parked_file(path, levels, gain_i, gain_q, plots=("op", "ac")):
    blobs = []
    for plot in plots:
        if plot == "op":
            op_plot(path, levels)
        else:
            ac_plot(path, gain_i, gain_q)
        blobs.append(path.read_bytes())
    path.write_bytes(b"".join(blobs))


def write_run(folder, damage=None):
    time, phases = quarter_phases(skews={"lo90": 1e-12, "lo270": 1e-12})
    names = ["time"] + [f"v(xdut.{name})" for name in image.PHASES]
    write_raw(folder / "image_lo.raw", names, [time] + [phases[name] for name in image.PHASES])
    q_levels = dict(LEVELS["q"], lo0=0.2) if damage == "parked" else LEVELS["q"]
    q_plots = ("op", "op") if damage == "failed ac" else ("op", "ac")
    parked_file(folder / "image_i.raw", LEVELS["i"], GAIN_I, GAIN_I)
    parked_file(folder / "image_q.raw", q_levels, GAIN_Q, GAIN_Q, q_plots)
    if damage == "missing":
        (folder / "image_q.raw").unlink()
    if damage == "truncated":
        blob = (folder / "image_lo.raw").read_bytes()
        (folder / "image_lo.raw").write_bytes(blob[: len(blob) // 2])
    if damage == "garbled":
        blob = (folder / "image_i.raw").read_bytes()
        (folder / "image_i.raw").write_bytes(blob.replace(b"No. Points: 1", b"No. Points: x", 1))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    image.guarded(image.main)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_run_prints_known_rejection(tmp_path, monkeypatch, capsys):
    print("a run with 1 ps of Q skew, 0.2 dB and 0.8 deg of baseband imbalance")
    write_run(tmp_path)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["lo_error_deg"] == pytest.approx(-0.72, abs=0.005)
    assert figures["bb_phase_error_deg"] == pytest.approx(-0.8, abs=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(-1.52, abs=0.005)
    assert figures["gain_ratio_db"] == pytest.approx(-0.2, abs=1e-4)
    assert figures["irr_db"] == pytest.approx(image.image_rejection_db(10 ** (-0.2 / 20), 1.52), abs=0.01)
    assert figures["park_i_high_vdd"] == pytest.approx(1.0)
    assert figures["park_q_low_vdd"] == pytest.approx(0.003)
    assert figures["bb_gain_i_db"] == pytest.approx(20 * np.log10(3.8), abs=1e-4)
    assert figures["bb_phase_q_deg"] == pytest.approx(-5.8, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "failed ac", "parked"])
def test_damaged_run_prints_nothing(tmp_path, monkeypatch, capsys, damage):
    print(f"a {damage} run fails without a figure")
    write_run(tmp_path, damage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(SystemExit) as stop:
        image.guarded(image.main)
    assert stop.value.code != 0
    assert " = " not in capsys.readouterr().out
