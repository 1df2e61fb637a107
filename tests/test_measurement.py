"""Measurement module tests"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measurement import noise, rawfile, spectrum, twotone
from measurement.channel import lo_phases

LOW, HIGH = 10e6, 11e6
WINDOW = 1e-6
CASES = Path(__file__).parent / "cases"


def two_tone(a1, a3, a5=0.0, amplitude=10e-3, second=None, points=20000, delay=0.0):
    second = amplitude if second is None else second
    time = np.linspace(0, 1.05 * WINDOW, points)
    x = amplitude * np.cos(2 * np.pi * LOW * (time - delay)) + second * np.cos(2 * np.pi * HIGH * (time - delay))
    return time, a1 * x + a3 * x ** 3 + a5 * x ** 5


def write_raw(path, names, columns, flags="real", plotname="Transient Analysis"):
    columns = [np.asarray(column) for column in columns]
    lines = ["Title: synthetic", "Date: none", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    if flags == "complex":
        table = np.column_stack([np.column_stack([c.real, c.imag]) for c in columns])
    else:
        table = np.column_stack(columns)
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())


# raw reader

def test_raw_round_trip(tmp_path):
    print("reading a synthetic real raw file")
    time = np.linspace(0, 1e-6, 101)
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [time, np.sin(time * 1e6)])
    plot = rawfile.read_one(path)
    assert np.allclose(plot["time"], time)
    assert np.allclose(plot["V(OUT)"], np.sin(time * 1e6))


def test_raw_complex(tmp_path):
    print("reading a synthetic complex raw file")
    frequency = np.array([1e6, 2e6, 3e6], dtype=complex)
    value = np.array([1 + 2j, 3 - 4j, -5j])
    path = tmp_path / "ac.raw"
    write_raw(path, ["frequency", "v(out)"], [frequency, value], flags="complex")
    plot = rawfile.read_one(path)
    assert plot.complex
    assert np.allclose(plot["v(out)"], value)


def test_raw_truncated_fails(tmp_path):
    print("cutting a raw file short")
    time = np.linspace(0, 1e-6, 101)
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(out)"], [time, time])
    blob = path.read_bytes()
    path.write_bytes(blob[:-9])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_raw_bad_input_fails(tmp_path, damage):
    print(f"reading a {damage} raw file")
    path = tmp_path / "bad.raw"
    if damage == "empty":
        path.write_bytes(b"")
    elif damage == "garbled":
        path.write_bytes(b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: two\nNo. Points: 3\nVariables:\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_raw_names_with_spaces_and_repeats(tmp_path):
    print("reading noise terms with spaces and a repeated name")
    names = ["frequency", "onoise_n.x1.nr1_body thermal noise", "onoise_m1_flicker", "onoise_m1_flicker"]
    path = tmp_path / "terms.raw"
    write_raw(path, names, [[1e6], [2.0], [3.0], [4.0]])
    plot = rawfile.read_one(path)
    assert plot.variables == names
    assert plot["onoise_n.x1.nr1_body thermal noise"][0] == 2.0
    assert [column[0] for column in plot.columns] == [1e6, 2.0, 3.0, 4.0]


def test_raw_from_ngspice(tmp_path):
    print("reading and cutting a raw file written by ngspice")
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = (CASES / "rc_step.sp").read_text()
    (tmp_path / "rc_step.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    plot = rawfile.read_one(tmp_path / "rc_step.raw")
    time, out = plot["time"], plot["v(out)"]
    expected = 1 - np.exp(-time / 1e-9)
    assert np.max(np.abs(out - expected)) < 2e-3
    blob = (tmp_path / "rc_step.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[: len(blob) // 2])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(tmp_path / "cut.raw")


# spectrum

def test_peak_amplitude_and_phase():
    print("measuring a known tone on a nonuniform grid")
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, WINDOW], rng.uniform(0, WINDOW, 30000))))
    signal = 0.3 * np.cos(2 * np.pi * 20e6 * time + 0.4) + 0.05
    value = spectrum.phasors(time, signal, 0.0, 5e-7, [20e6])[0]
    assert abs(abs(value) - 0.3) < 1e-4
    assert abs(np.angle(value) - 0.4) < 1e-3


def test_incoherent_window_fails():
    print("refusing a window with a partial period")
    time, signal = two_tone(1.0, 0.0)
    with pytest.raises(spectrum.WindowError):
        spectrum.phasors(time, signal, 0.0, 0.95e-6, [LOW])


def test_window_outside_record_fails():
    print("refusing a window past the record")
    time, signal = two_tone(1.0, 0.0)
    with pytest.raises(spectrum.WindowError):
        spectrum.phasors(time, signal, 0.5e-6, 1e-6, [LOW])


# two-tone products

def test_cubic_gain_im3_and_intercept():
    print("synthetic cubic: a1 = 4, a3 = -20")
    a1, a3, amplitude = 4.0, -20.0, 10e-3
    time, output = two_tone(a1, a3, amplitude=amplitude)
    tones = twotone.measure(time, output, 0.0, WINDOW, LOW, HIGH, amplitude)
    assert abs(tones.gain - (a1 + 9 / 4 * a3 * amplitude ** 2)) < 1e-6
    assert abs(tones.im3 - 3 / 4 * abs(a3) * amplitude ** 3) < 1e-9
    assert tones.cubic() == pytest.approx(3 / 4 * a3, rel=1e-4)

    runs = [twotone.measure(*two_tone(a1, a3, amplitude=a)[0:2], 0.0, WINDOW, LOW, HIGH, a) for a in (6e-3, 12e-3)]
    result = twotone.fit(runs)
    assert result.a1 == pytest.approx(a1, rel=1e-6)
    assert result.a3 == pytest.approx(a3, rel=1e-4)
    assert result.oip3 == pytest.approx(a1 * np.sqrt(4 / 3 * a1 / abs(a3)), rel=1e-4)
    assert result.slope == pytest.approx(3.0, abs=0.01)
    assert result.slope_ok


def test_factor_of_two_caught():
    print("a peak amplitude is neither RMS nor one-sided")
    time, output = two_tone(1.0, 0.0, amplitude=0.2)
    tones = twotone.measure(time, output, 0.0, WINDOW, LOW, HIGH, 0.2)
    assert abs(abs(tones.fundamental_low) - 0.2) < 1e-6
    assert abs(abs(tones.fundamental_low) - 0.2 / np.sqrt(2)) > 0.05
    assert abs(abs(tones.fundamental_low) - 0.1) > 0.05


def test_swapped_tone_pair_caught():
    print("unequal tones put each product on its own side")
    a3, first, second = -20.0, 10e-3, 4e-3
    time, output = two_tone(1.0, a3, amplitude=first, second=second)
    tones = twotone.measure(time, output, 0.0, WINDOW, LOW, HIGH, first)
    assert abs(tones.im3_low) == pytest.approx(3 / 4 * abs(a3) * first ** 2 * second, rel=1e-4)
    assert abs(tones.im3_high) == pytest.approx(3 / 4 * abs(a3) * first * second ** 2, rel=1e-4)
    with pytest.raises(ValueError, match="out of order"):
        twotone.measure(time, output, 0.0, WINDOW, HIGH, LOW, first)


def test_sign_of_cubic_survives_delay():
    print("a delayed compressive cubic keeps its sign")
    time, output = two_tone(4.0, 30.0, delay=2e-9)
    tones = twotone.measure(time, output, 0.0, WINDOW, LOW, HIGH, 10e-3)
    assert tones.cubic() == pytest.approx(3 / 4 * 30.0, rel=0.02)


def test_fifth_order_fit():
    print("cubic plus fifth order over three amplitudes")
    a1, a3, a5 = 4.0, -20.0, 3000.0
    runs = []
    for amplitude in (4e-3, 8e-3, 12e-3):
        time, output = two_tone(a1, a3, a5, amplitude=amplitude)
        runs.append(twotone.measure(time, output, 0.0, WINDOW, LOW, HIGH, amplitude))
    result = twotone.fit(runs)
    assert result.a3 == pytest.approx(a3, rel=1e-3)
    assert result.a5 == pytest.approx(a5, rel=1e-2)
    assert result.a1 == pytest.approx(a1, rel=1e-6)

    naive = twotone.fit(runs[-1:] + runs[:1])
    assert naive.a3 == pytest.approx(result.a3, rel=1e-6)


def test_fifth_order_slope_refused():
    print("a cancelled cubic leaves a fifth-order slope")
    runs = []
    for amplitude in (6e-3, 12e-3):
        time, output = two_tone(4.0, -0.01, 3000.0, amplitude=amplitude)
        runs.append(twotone.measure(time, output, 0.0, WINDOW, LOW, HIGH, amplitude))
    result = twotone.fit(runs)
    assert result.slope > 4.0
    assert not result.slope_ok


def test_fit_needs_two_amplitudes():
    print("one amplitude is no fit")
    time, output = two_tone(4.0, -20.0)
    run = twotone.measure(time, output, 0.0, WINDOW, LOW, HIGH, 10e-3)
    with pytest.raises(twotone.FitError):
        twotone.fit([run])


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_best_code_either_order(order):
    print(f"best code with OIP3 {order} over the codes")
    a3_values = [-20.0, -12.0, -10.0, -8.0, -6.0, -4.0, -3.0, -2.0]
    if order == "falling":
        a3_values = [-20.0, -2.0, -3.0, -4.0, -6.0, -8.0, -10.0, -12.0]
    intercepts = {code: twotone.Intercept(4.0, a3, 0.0, 3.0) for code, a3 in enumerate(a3_values)}
    assert twotone.best_code(intercepts) == (7 if order == "rising" else 1)


def test_best_code_skips_bad_slope():
    print("a sweet spot with a bad slope is refused")
    intercepts = {0: twotone.Intercept(4.0, -20.0, 0.0, 3.0),
                  3: twotone.Intercept(4.0, -5.0, 0.0, 3.1),
                  4: twotone.Intercept(4.0, -0.5, 0.0, 4.2)}
    assert twotone.best_code(intercepts) == 3


# LO phases

def trapezoid(time, period, edge, delay, supply):
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return supply * (rising - falling)


def test_lo_crossing_levels_with_skew():
    print("complementary LO phases with 10 ps of skew")
    supply, period, edge = 1.2, 500e-12, 50e-12
    time = np.arange(0, 20e-9, 0.1e-12)
    lo_p = trapezoid(time, period, edge, 0.0, supply)
    lo_n = supply - trapezoid(time, period, edge, 10e-12, supply)
    duty, lowest, highest = lo_phases(time, lo_p, lo_n, supply, 5e-9, 10e-9)
    assert duty == pytest.approx(0.5, abs=0.002)
    assert lowest / supply == pytest.approx(0.4, abs=0.002)
    assert highest / supply == pytest.approx(0.6, abs=0.002)


def test_lo_stuck_fails():
    print("a parked LO is refused by the running-LO check")
    time = np.linspace(0, 20e-9, 1000)
    with pytest.raises(ValueError, match="not switching"):
        lo_phases(time, np.full(time.size, 1.2), np.zeros(time.size), 1.2, 5e-9, 10e-9)


# noise contributors

NOISE_DEVICES = [
    ("onoise_n.xdut.xgm.xpairs.xmp.nsg13_lv_pmos", 4e-9, ["_flicker", "_flicker", "_idid"]),
    ("onoise_n.xdut.xgm.xloads.xrp.nr1", 3e-9, ["_body thermal noise", "_body 1/f noise"]),
    ("onoise_rsp", 2e-9, ["_1overf", "_thermal"]),
    ("onoise_r.xdut.xbias.xcvcm1.r1", 1.5e-9, ["_1overf", "_thermal"]),
    ("onoise_n.xdut.xmix.xm1.nsg13_lv_nmos", 1e-9, ["_idid"]),
    ("onoise_n.xdut.xmix.xm2.nsg13_lv_nmos", 0.5e-9, ["_idid"]),
]
NOISE_GAIN = 4.0


def write_noise(path, order="falling", total_scale=1.0, drop=None, frequency=1e6):
    devices = NOISE_DEVICES if order == "falling" else NOISE_DEVICES[::-1]
    total = total_scale * np.sqrt(sum(density ** 2 for _, density, _ in devices))
    entries = [("frequency", frequency), ("inoise_spectrum", 1e-9)]
    for name, density, terms in devices:
        entries.append((name, density))
        entries += [(name + term, density / np.sqrt(len(terms))) for term in terms]
    entries += [("onoise_spectrum", total), ("gain_bb", NOISE_GAIN), ("vn_nv", 1e9 * total / NOISE_GAIN)]
    entries = [(name, value) for name, value in entries if not (drop and name.startswith(drop))]
    write_raw(path, [name for name, _ in entries], [[value] for _, value in entries],
              plotname="Noise Spectral Density Curves")


@pytest.mark.parametrize("order", ["falling", "rising"])
def test_noise_contributors_either_order(tmp_path, order):
    print(f"six known devices written in {order} order")
    write_noise(tmp_path / "noise.raw", order)
    ranked = noise.contributors(rawfile.read_one(tmp_path / "noise.raw"))
    assert [label for label, _, _ in ranked] == ["xgm_xpairs_xmp", "xgm_xloads_xrp", "rsp", "xbias_xcvcm1",
                                                 "xmix_xm1", "xmix_xm2"]
    label, density, share = ranked[0]
    assert density == pytest.approx(1e-9, rel=1e-9)
    assert share == pytest.approx(16 / 32.5, rel=1e-9)
    assert sum(share for _, _, share in ranked) == pytest.approx(1.0, rel=1e-9)


def test_noise_report_names_five_devices(tmp_path, monkeypatch, capsys):
    print("the post script prints the five largest under plain names")
    write_noise(tmp_path / "noise.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert len(figures) == 10
    assert float(figures["vn_xgm_xpairs_xmp_nv"]) == pytest.approx(1.0, rel=1e-5)
    assert float(figures["share_xgm_xpairs_xmp_pct"]) == pytest.approx(100 * 16 / 32.5, rel=1e-5)
    assert float(figures["share_xmix_xm1_pct"]) == pytest.approx(100 / 32.5, rel=1e-5)
    assert "share_xmix_xm2_pct" not in figures
    assert all(re.fullmatch(r"[a-z][a-z0-9_]*", name) for name in figures)


def test_noise_short_names():
    print("device names become short plain identifiers that stay unique")
    names = ["onoise_n.xdut.xgm.xpairs.xmp.nsg13_lv_pmos", "onoise_r.xdut.xpin.r1", "onoise_r.xdut.xpin.r2",
             "onoise_rsp", "onoise_n.xdut.x1@2.n#1"]
    assert noise.short_names(names) == {
        "onoise_n.xdut.xgm.xpairs.xmp.nsg13_lv_pmos": "xgm_xpairs_xmp",
        "onoise_r.xdut.xpin.r1": "xpin_r1",
        "onoise_r.xdut.xpin.r2": "xpin_r2",
        "onoise_rsp": "rsp",
        "onoise_n.xdut.x1@2.n#1": "x1_2",
    }


def test_noise_sum_mismatch_fails(tmp_path):
    print("device totals that miss the output noise by 2% are refused")
    write_noise(tmp_path / "noise.raw", total_scale=1.01)
    with pytest.raises(ValueError, match="adds up"):
        noise.contributors(rawfile.read_one(tmp_path / "noise.raw"))


def test_noise_lost_device_fails(tmp_path):
    print("a device missing from the plot breaks the sum")
    write_noise(tmp_path / "noise.raw", drop="onoise_rsp")
    with pytest.raises(ValueError, match="adds up"):
        noise.contributors(rawfile.read_one(tmp_path / "noise.raw"))


@pytest.mark.parametrize("vector", ["gain_bb", "onoise_spectrum", "frequency"])
def test_noise_missing_vector_fails(tmp_path, vector):
    print(f"a noise plot without {vector} is refused")
    write_noise(tmp_path / "noise.raw", drop=vector)
    with pytest.raises(rawfile.RawFileError, match=re.escape(vector)):
        noise.contributors(rawfile.read_one(tmp_path / "noise.raw"))


def test_noise_wrong_frequency_fails(tmp_path):
    print("a noise point away from 1 MHz is refused")
    write_noise(tmp_path / "noise.raw", frequency=2e6)
    with pytest.raises(ValueError, match="no single point"):
        noise.contributors(rawfile.read_one(tmp_path / "noise.raw"))


def test_noise_without_devices_fails(tmp_path):
    print("a plot written without per-device vectors is refused")
    names = ["frequency", "onoise_spectrum", "gain_bb"]
    write_raw(tmp_path / "noise.raw", names, [[1e6], [2e-8], [4.0]], plotname="Noise Spectral Density Curves")
    with pytest.raises(ValueError, match="per-device"):
        noise.contributors(rawfile.read_one(tmp_path / "noise.raw"))


def test_noise_missing_plot_fails(tmp_path, monkeypatch):
    print("a run that wrote no noise plot fails the post script")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        noise.guarded(noise.main)


def test_noise_folds_extracted_fingers():
    print("fingers of an extracted cell add up under the cell")
    power = {"onoise_n.xdut.xgm.xpairs.x0.nsg13_lv_pmos": 1.0, "onoise_n.xdut.xgm.xpairs.x17.nsg13_lv_pmos": 2.0,
             "onoise_n.xdut.xcm.xmsink_p.nsg13_lv_nmos": 0.5, "onoise_rsp": 0.25}
    folded = noise.fold_extracted(power)
    assert folded == {"onoise_n.xdut.xgm.xpairs": 3.0, "onoise_n.xdut.xcm.xmsink_p.nsg13_lv_nmos": 0.5,
                      "onoise_rsp": 0.25}


# pins of the channel

def pin_record(impedance, common=0.0, differential_lo=0.0):
    """Source and pins of a 2 x 50 ohm source into a known differential impedance, plus LO leakage."""
    from measurement import channel
    time = np.linspace(0, 130e-9, 400001)
    emf = 8.944e-3 * np.exp(1j * 0.3)
    pins = emf * impedance / (impedance + 2 * channel.SOURCE_OHM)
    tone = lambda phasor, frequency: np.abs(phasor) * np.cos(2 * np.pi * frequency * (time - 30e-9) + np.angle(phasor))
    source = tone(emf, channel.RF)
    differential = tone(pins, channel.RF) + differential_lo * np.cos(2 * np.pi * channel.LO * time)
    middle = 0.25 + common * np.cos(2 * np.pi * 2 * channel.LO * time)
    return {"time": time, "v(rf_src_p)": source / 2, "v(rf_src_n)": -source / 2,
            "v(rf_p)": middle + differential / 2, "v(rf_n)": middle - differential / 2}


@pytest.mark.parametrize("impedance", [238 - 62j, 60 + 20j])
def test_input_match_of_a_known_load(impedance):
    from measurement import channel
    print(f"pins loaded by {impedance} ohm")
    found, reflection = channel.input_match(pin_record(impedance))
    assert found == pytest.approx(impedance, rel=1e-3)
    assert reflection == pytest.approx((impedance - 100) / (impedance + 100), abs=1e-3)


def test_lo_emission_of_known_leakage():
    from measurement import channel
    print("2.7 mV of 4 GHz common mode and 100 uV of 2 GHz differential on the pins")
    levels = channel.lo_emission(pin_record(238 - 62j, common=2.7e-3, differential_lo=100e-6))
    assert levels["lo2_cm_dbm"] == pytest.approx(10 * np.log10(2.7e-3 ** 2 / 100 / 1e-3), abs=0.01)
    assert levels["lo2_cm_dbm"] == pytest.approx(-41.37, abs=0.01)
    assert levels["lo_dm_dbm"] == pytest.approx(10 * np.log10(100e-6 ** 2 / 200 / 1e-3), abs=0.01)
    assert levels["lo_cm_dbm"] < -150 and levels["lo2_dm_dbm"] < -150


def test_pins_without_the_source_fail():
    from measurement import channel
    print("a record without the source nodes can't give the match")
    record = pin_record(238 - 62j)
    del record["v(rf_src_p)"]
    with pytest.raises(KeyError):
        channel.input_match(record)
