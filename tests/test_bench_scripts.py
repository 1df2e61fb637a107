"""Bench script and harness tests"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest
from test_measurement import write_raw

from measurement import auxdc
from measurement.auxdc import odd_terms, optimum
from measurement.bandwidth import corner_frequency
from measurement import rawfile, trim, twotone
from measurement.loop import combine, margin

ROOT = Path(__file__).resolve().parent.parent


# bandwidth

@pytest.mark.parametrize("pole", [180e6, 260e6])
def test_single_pole_corner(pole):
    print(f"single pole at {pole / 1e6:.0f} MHz")
    frequency = np.logspace(6, 10, 161)
    gain = 4.0 / (1 + 1j * frequency / pole)
    assert corner_frequency(frequency, gain) == pytest.approx(pole, rel=0.01)


def test_corner_never_reached_fails():
    print("a flat response has no corner")
    frequency = np.logspace(6, 8, 21)
    with pytest.raises(ValueError, match="never falls"):
        corner_frequency(frequency, np.full(frequency.size, 4.0))


# loop gain

def test_two_pole_margin():
    print("two-pole loop with a known margin")
    frequency = np.logspace(3, 10, 701)
    s = 1j * frequency
    loop = 1000 / ((1 + s / 40e3) * (1 + s / 60e6))
    unity, phase_margin = margin(frequency, loop)
    expected_unity = 40e6 * 0.83
    exact = np.abs(1000 / ((1 + 1j * unity / 40e3) * (1 + 1j * unity / 60e6)))
    assert exact == pytest.approx(1.0, rel=0.02)
    expected = 180 - np.degrees(np.arctan(unity / 40e3) + np.arctan(unity / 60e6))
    assert phase_margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.3)


def test_two_injections_recover_known_loop(tmp_path):
    print("voltage and current injection on a loop of known gain")
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (tmp_path / "tian_loop.sp").write_text((ROOT / "tests/cases/tian_loop.sp").read_text())
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    plot = rawfile.read_one(tmp_path / "tian_loop.raw")
    frequency = plot["frequency"].real
    loop = combine(plot["voltage_gain"], plot["current_gain"])
    load = 20e3 / (1 + 2j * np.pi * frequency * 20e3 * 1e-12)
    exact = 100 * load / (load + 600) / (1 + 1j * frequency / 1e6)
    assert np.max(np.abs(loop / exact - 1)) < 1e-3
    assert np.max(np.abs(plot["voltage_gain"] / exact - 1)) > 0.02


def test_dead_loop_fails():
    print("a loop below unity at DC is dead")
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(ValueError, match="dead"):
        margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_positive_feedback_fails():
    print("a loop with inverted sign is refused")
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(ValueError, match="not negative"):
        margin(frequency, -100 / (1 + 1j * frequency / 1e6))


# kit resistor noise

def test_rppd_makes_thermal_noise(tmp_path):
    print("a bare rppd resistor must make 4kTR of noise above its flicker corner")
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = kit / "osdi" / "r3_cmc.osdi"
    assert osdi.is_file(), f"{osdi} is missing"
    assert (kit / "models" / "cornerRES.lib").is_file(), f"no cornerRES.lib under {kit}"

    # load the models as the sign-off header does, and run the deck
    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {osdi}\nsetcs sourcepath = ( $sourcepath '{kit / 'models'}' )\n")
    (tmp_path / "rppd_noise.sp").write_text((ROOT / "tests/cases/rppd_noise.sp").read_text())
    result = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures[found[1]] = float(found[2])
    missing = {"r_ohm", "vn_1meg_nv", "vn_100meg_nv", "high_hz"} - set(figures)
    assert not missing, f"ngspice printed no {sorted(missing)}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    print(", ".join(f"{name} = {value:.5g}" for name, value in sorted(figures.items())))

    # compare the floor with 4kTR at 27 C
    assert figures["high_hz"] == pytest.approx(100e6)
    assert 2e3 < figures["r_ohm"] < 10e3
    expected = 1e9 * np.sqrt(4 * 1.380649e-23 * 300.15 * figures["r_ohm"])
    assert figures["vn_100meg_nv"] == pytest.approx(expected, rel=0.02)
    assert figures["vn_1meg_nv"] >= 0.999 * figures["vn_100meg_nv"]


# probed harness against the product

def subcircuits(*paths):
    found = {}
    for path in paths:
        body = None
        for raw in Path(path).read_text().splitlines():
            line = re.split(r"[;$]", raw)[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                body = found.setdefault(words[1].lower(), {"ports": [w.lower() for w in words[2:] if "=" not in w],
                                                           "lines": []})
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body["lines"].append([w.lower() for w in words if "=" not in w])
    return found


LEAVES = ("lo_buffer", "mixer_quad", "rf_bias", "ds_pairs", "ds_tails", "ds_loads", "cmfb", "cm_reference", "cgm_bias")


def flatten(cells, name, prefix="", nets=None):
    """Leaf pins and zero-volt probe shorts of a parent, its child parents expanded."""
    cell = cells[name]
    nets = nets or {port: port for port in cell["ports"]}
    pins, shorts = [], []
    for words in cell["lines"]:
        connect = [nets.get(net, prefix + net) for net in words[1:]]
        if words[0].startswith("x") and words[-1] in LEAVES:
            pins += [(words[-1], index, net) for index, net in enumerate(connect[:-1])]
        elif words[0].startswith("x") and words[-1] in cells:
            child = cells[words[-1]]
            inner_pins, inner_shorts = flatten(cells, words[-1], prefix + words[0] + ".",
                                               dict(zip(child["ports"], connect[:-1])))
            pins += inner_pins
            shorts += inner_shorts
        elif words[0].startswith("v"):
            shorts.append((connect[0], connect[1]))
    return pins, shorts


def signatures(pins, shorts, ports):
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second in shorts:
        parent[root(first)] = root(second)
    groups = {}
    for cell, index, net in pins:
        groups.setdefault(root(net), set()).add((cell, index))
    for port in ports:
        groups.setdefault(root(port), set()).add(("port", port))
    return sorted(sorted(group) for group in groups.values())


def test_probed_harness_matches_channel():
    print("comparing the probed harness with joids_i and transconductor")
    product = subcircuits(ROOT / "circuits/joids_i.sp", ROOT / "circuits/transconductor.sp",
                          *[ROOT / f"circuits/{cell}.sp" for cell in LEAVES])
    harness = dict(product)
    harness.update(subcircuits(ROOT / "benches/joids_i_probed.inc"))
    ports = product["joids_i"]["ports"]
    expected = signatures(*flatten(product, "joids_i"), ports)
    probed = signatures(*flatten(harness, "joids_i_probed"), ports)
    assert probed == expected


def test_harness_check_sees_a_miswire(tmp_path):
    print("a swapped sink pair in the harness must be seen")
    product = subcircuits(ROOT / "circuits/joids_i.sp", ROOT / "circuits/transconductor.sp",
                          *[ROOT / f"circuits/{cell}.sp" for cell in LEAVES])
    text = (ROOT / "benches/joids_i_probed.inc").read_text()
    wrong = tmp_path / "wrong.inc"
    wrong.write_text(text.replace("XCM out_p out_n sink_p sink_n", "XCM out_p out_n sink_n sink_p"))
    harness = dict(product)
    harness.update(subcircuits(wrong))
    ports = product["joids_i"]["ports"]
    assert signatures(*flatten(harness, "joids_i_probed"), ports) != signatures(*flatten(product, "joids_i"), ports)


# auxiliary optimum

@pytest.mark.parametrize("cubic, expected", [
    ([-30.0, -10.0, -2.0, 2.0, 5.0, 6.0, 6.0, 6.0], 2.5),
    ([-30.0, 10.0, 12.0, 14.0, 15.0, 15.0, 15.0, 15.0], 0.75),
])
def test_optimum_interpolates_first_crossing(cubic, expected):
    print(f"crossing expected at code {expected}")
    currents = [40e-6 * code for code in range(8)]
    code, current = optimum(currents, cubic)
    assert code == pytest.approx(expected)
    assert current == pytest.approx(40e-6 * expected)


def test_optimum_out_of_range():
    print("no crossing inside the DAC range")
    assert optimum([40e-6 * code for code in range(8)], [-30.0 + code for code in range(8)]) is None


def test_odd_terms_of_known_curve():
    print("fifth-order fit returns a1 and a3")
    drive = np.linspace(-0.04, 0.04, 17)
    output = 0.01 + 4.0 * drive + 3.0 * drive ** 2 - 30.0 * drive ** 3 + 500.0 * drive ** 5
    a1, a3 = odd_terms(drive, output)
    assert a1 == pytest.approx(4.0, rel=1e-9)
    assert a3 == pytest.approx(-30.0, rel=1e-6)


def test_second_order_of_known_curve():
    print("fifth-order fit returns a2 beside a1 and a3")
    drive = np.linspace(-0.04, 0.04, 17)
    output = 0.01 + 4.0 * drive + 3.0 * drive ** 2 - 30.0 * drive ** 3 + 500.0 * drive ** 5
    assert auxdc.terms(drive, output) == pytest.approx((4.0, 3.0, -30.0), rel=1e-6)


@pytest.mark.parametrize("a2", [0.4, -0.4])
def test_iip2_of_known_terms(a2):
    print(f"IIP2 of a1 4 and a2 {a2}: 10 V at the baseband, 5 pi V of EMF")
    emf = 10.0 * np.pi / 2
    assert auxdc.iip2_dbm(4.0, a2) == pytest.approx(10 * np.log10(emf ** 2 / 800 / 1e-3), abs=1e-9)
    assert auxdc.iip2_dbm(4.0, a2) == pytest.approx(24.89, abs=0.01)
    assert auxdc.iip2_dbm(4.0, 2 * a2) == pytest.approx(24.89 - 6.02, abs=0.01)


def test_iip2_without_second_order_fails():
    print("a symmetric transfer has no IIP2")
    with pytest.raises(ValueError, match="exactly zero"):
        auxdc.iip2_dbm(4.0, 0.0)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_dc_best_gain_either_order(order):
    print(f"predicted OIP3 {order} over codes 1 to 7")
    cubic = [-20.0, -10.0, -8.0, -5.0, -3.0, -2.0, -1.0, -0.2]
    if order == "falling":
        cubic = [-20.0, -0.2, -1.0, -2.0, -3.0, -5.0, -8.0, -10.0]
    best, gain = auxdc.best_gain([4.0] * 8, cubic)
    assert best == (7 if order == "rising" else 1)
    assert gain == pytest.approx(20.0, abs=1e-9)


def test_dc_best_gain_counts_a1_and_either_sign_of_a3():
    print("a1 and an a3 past its zero both enter the predicted OIP3")
    linear = [4.0, 4.0, 4.0, 2.0, 4.0, 4.0, 4.0, 4.0]
    cubic = [-16.0, -8.0, -4.0, -0.5, 2.0, 4.0, 8.0, 16.0]
    best, gain = auxdc.best_gain(linear, cubic)
    assert best == 4
    assert gain == pytest.approx(10 * np.log10(8.0), abs=1e-9)


def test_dc_best_gain_can_be_negative():
    print("codes that all raise a3 give a negative gain, and code 0 is never picked")
    best, gain = auxdc.best_gain([4.0] * 3, [-2.0, -8.0, -32.0])
    assert best == 1
    assert gain == pytest.approx(-10 * np.log10(4.0), abs=1e-9)


@pytest.mark.parametrize("linear, cubic", [([4.0], [-20.0]), ([4.0, 4.0], [-20.0]), ([4.0, 4.0], [-20.0, 0.0])])
def test_dc_best_gain_bad_input_fails(linear, cubic):
    print(f"a1 {linear} and a3 {cubic} give no predicted gain")
    with pytest.raises(ValueError):
        auxdc.best_gain(linear, cubic)


def write_sweep(path, cubics, drop=None):
    drive = np.linspace(-0.04, 0.04, 17)
    blobs = []
    for code, a3 in enumerate(cubics):
        output = 4.0 * drive + 0.1 * (code + 1) * drive ** 2 + a3 * drive ** 3
        columns = {"v(v-sweep)": drive, "v(out_p)": 0.43 + output / 2, "v(out_n)": 0.43 - output / 2,
                   "i(vtaila)": np.full(drive.size, 20e-6 * code), "i(vtailm)": np.full(drive.size, 1.7e-3)}
        columns.pop(drop, None)
        write_raw(path, list(columns), list(columns.values()), plotname="DC transfer characteristic")
        blobs.append(path.read_bytes())
    path.write_bytes(b"".join(blobs))


def test_dc_sweep_prints_best_gain(tmp_path, monkeypatch, capsys):
    print("eight synthetic sweeps with their best at code 5")
    write_sweep(tmp_path / "aux_dc.raw", [-20.0, -12.0, -8.0, -4.0, -2.0, -0.2, 1.0, 3.0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    auxdc.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["best_code_dc"]) == 5
    assert float(figures["oip3_gain_dc_db"]) == pytest.approx(20.0, abs=1e-3)
    assert float(figures["code_opt"]) == pytest.approx(5 + 0.2 / 1.2, abs=1e-3)
    assert float(figures["iip2_dbm"]) == pytest.approx(auxdc.iip2_dbm(4.0, 0.6), abs=1e-3)
    assert float(figures["iip2_off_dbm"]) == pytest.approx(auxdc.iip2_dbm(4.0, 0.1), abs=1e-3)


@pytest.mark.parametrize("damage", ["seven codes", "no aux current", "no file"])
def test_dc_sweep_bad_input_fails(tmp_path, monkeypatch, damage):
    print(f"a DC sweep with {damage} fails")
    if damage == "seven codes":
        write_sweep(tmp_path / "aux_dc.raw", [-20.0, -12.0, -8.0, -4.0, -2.0, -0.2, 1.0])
    elif damage == "no aux current":
        write_sweep(tmp_path / "aux_dc.raw", [-20.0] * 8, drop="i(vtaila)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        auxdc.guarded(auxdc.main)


# code search runs

def test_trim_refuses_missing_run(tmp_path):
    print("a missing two-tone run fails the search")
    with pytest.raises(SystemExit):
        trim.fresh(tmp_path / "tone_c3_a8mv.raw", time.time())


def test_trim_refuses_stale_run(tmp_path):
    print("a run older than the search fails it")
    path = tmp_path / "tone_c3_a8mv.raw"
    path.write_bytes(b"")
    old = time.time() - 3600
    os.utime(path, (old, old))
    with pytest.raises(SystemExit):
        trim.fresh(path, time.time() - 60)


def test_trim_deck_covers_every_code_and_amplitude(tmp_path, monkeypatch):
    print("the search deck writes one run per code and amplitude")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = trim.channel_deck(ROOT)
    for code in trim.CODES:
        for amplitude in trim.AMPLITUDES:
            assert f"write {trim.run_name(code, amplitude)} " in deck
    assert deck.count("\ntran ") == len(trim.CODES) * len(trim.AMPLITUDES)
    assert deck.count("\nreset") == len(trim.CODES) * len(trim.AMPLITUDES)


@pytest.mark.parametrize("code, bits", [(1, (1, 0, 0)), (4, (0, 0, 1)), (6, (0, 1, 1))])
def test_trim_code_bits(code, bits):
    print(f"code {code} drives aux2..aux0 as {bits[::-1]}")
    values = trim.parameters(code, 8e-3)
    assert (values["bit0"], values["bit1"], values["bit2"]) == bits
    assert values["tone"] == 8e-3


def declared_parameters(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            names |= set(re.findall(r"(\w+)\s*=", line))
    return names


@pytest.mark.parametrize("deck", ["channel", "floor"])
def test_trim_alters_only_declared_parameters(tmp_path, monkeypatch, deck):
    print(f"every parameter that the {deck} driver alters is declared by its bench")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = trim.channel_deck(ROOT) if deck == "channel" else trim.floor_deck(ROOT)
    bench = trim.BENCH if deck == "channel" else trim.FLOOR_BENCH
    altered = set(re.findall(r"^alterparam (\w+) =", text, re.MULTILINE))
    assert {"tone", "tone_low", "tone_high"} <= altered
    assert altered <= declared_parameters(ROOT / bench)


def test_trim_bench_body(tmp_path):
    print("the bench enters the driver without its title and with absolute includes")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits/cell.sp").write_text("* cell\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("Title of the bench\n.include circuits/cell.sp\nR1 a 0 1k\n.end\nR2 b 0 1k\n")
    body = trim.bench_body(bench, tmp_path)
    assert body == [f".include {tmp_path / 'circuits/cell.sp'}", "R1 a 0 1k"]


@pytest.mark.parametrize("damage", ["missing", "no title", "missing include"])
def test_trim_bad_bench_fails(tmp_path, damage):
    print(f"a bench with a {damage} is refused")
    bench = tmp_path / "bench.sp"
    if damage == "no title":
        bench.write_text(".include cell.sp\nR1 a 0 1k\n.end\n")
        (tmp_path / "cell.sp").write_text("* cell\n")
    elif damage == "missing include":
        bench.write_text("Title\n.include circuits/none.sp\n.end\n")
    with pytest.raises(SystemExit):
        trim.bench_body(bench, tmp_path)


def test_trim_floor_runs_in_ngspice(tmp_path, monkeypatch):
    print("the floor driver runs in ngspice and gives the linear network's gain")
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    header = tmp_path / "header.spice"
    header.write_text("* stub corner\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    (tmp_path / "floor.sp").write_text(trim.floor_deck(ROOT))
    started = time.time() - 1
    subprocess.run(["ngspice", "-b", "floor.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    run = trim.tones(trim.fresh(tmp_path / "floor.raw", started), trim.AMPLITUDES[-1])
    pole = 1 / (2 * np.pi * 630 * 1e-12)
    expected = 8.4 / abs(1 + 1j * trim.LOW / pole)
    assert abs(run.fundamental_low) / trim.AMPLITUDES[-1] == pytest.approx(expected, rel=0.01)
    assert trim.dbc(run) < -120


# best and fixed code

def intercepts_of(cubics, slopes=None):
    slopes = slopes or {}
    return {code: twotone.Intercept(4.0, a3, 0.0, slopes.get(code, 3.0)) for code, a3 in enumerate(cubics)}


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_fixed_code_gain_either_order(order):
    print(f"fixed code 4 against a best code with OIP3 {order} over the codes")
    cubics = [-20.0, -10.0, -8.0, -5.0, -2.0, -1.0, -0.5, -0.2]
    if order == "falling":
        cubics = [-20.0, -0.2, -0.5, -1.0, -2.0, -5.0, -8.0, -10.0]
    best, best_gain, fixed_gain = trim.gains(intercepts_of(cubics), 4)
    assert best == (7 if order == "rising" else 1)
    assert best_gain == pytest.approx(20.0, abs=1e-9)
    assert fixed_gain == pytest.approx(10.0, abs=1e-9)


def test_fixed_code_worse_than_off_is_negative():
    print("a fixed code that raises a3 gives a negative gain")
    cubics = [-20.0, -10.0, -8.0, -5.0, -80.0, -1.0, -0.5, -0.2]
    _, best_gain, fixed_gain = trim.gains(intercepts_of(cubics), 4)
    assert fixed_gain == pytest.approx(-10 * np.log10(4.0), abs=1e-9)
    assert best_gain > 0


def test_fixed_code_missing_fails():
    print("a fixed code outside the simulated codes is refused")
    with pytest.raises(twotone.FitError, match="not simulated"):
        trim.gains(intercepts_of([-20.0, -10.0, -5.0]), 4)


def test_code_zero_bad_slope_fails():
    print("code 0 with a bad slope cannot be the reference")
    with pytest.raises(twotone.FitError, match="code 0"):
        trim.gains(intercepts_of([-20.0] * 8, slopes={0: 3.6}), 4)


# record and step study

STUDY_DECK = """JOIDS channel
.include cells.spice
VDD vdd 0 1.2
.control
tran 2p 60n 0 2p
write channel.raw v(out_p) v(out_n)
.endc
.end
"""


def test_study_variant_swaps_tran_and_raw(tmp_path):
    print("study deck gets the setting's tran line, its own raw file and an absolute include")
    from measurement import convergence
    deck = convergence.variant(STUDY_DECK, tmp_path, "60n_4p", "tran 4p 60n 0 4p")
    lines = deck.splitlines()
    assert "tran 4p 60n 0 4p" in lines and "tran 2p 60n 0 2p" not in lines
    assert "write 60n_4p_channel.raw v(out_p) v(out_n)" in lines
    assert f".include {(tmp_path / 'cells.spice').resolve()}" in lines


@pytest.mark.parametrize("damage", ["tran 2p 60n 0 2p\n", "write channel.raw v(out_p) v(out_n)\n"])
def test_study_variant_refuses_unpaired_runs(tmp_path, damage):
    print(f"study deck without '{damage.strip()}' is refused")
    from measurement import convergence
    with pytest.raises(ValueError, match="tran"):
        convergence.variant(STUDY_DECK.replace(damage, ""), tmp_path, "60n_4p", "tran 4p 60n 0 4p")


def test_study_refuses_unknown_folder(tmp_path):
    print("a folder with no bench deck is refused")
    from measurement import convergence
    with pytest.raises(ValueError, match="holds no channel deck"):
        convergence.studies(tmp_path)
