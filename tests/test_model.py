"""Model bench and model tests"""

import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest
from test_measurement import write_raw

from measurement import model, rawfile, twotone

ROOT = Path(__file__).resolve().parent.parent


# switch law

def switch_sweeps(vt0, nbody, levels=(0.25, 0.35)):
    gate = np.tile(np.linspace(0, 1.2, 101), len(levels))
    channel = np.repeat(levels, 101)
    return gate, channel, model.switch_conductance((gate, channel), 0.09, vt0, nbody, 0.05)


@pytest.mark.parametrize("vt0, nbody", [(0.4, 1.15), (0.5, 1.3)])
def test_switch_fit_recovers_known_law(vt0, nbody):
    print(f"switch law with vt0 {vt0} V and body factor {nbody}")
    gate, channel, conductance = switch_sweeps(vt0, nbody)
    law = model.fit_switch(gate, conductance, channel)
    assert law.vt0 == pytest.approx(vt0, abs=1e-3)
    assert law.nbody == pytest.approx(nbody, abs=1e-3)
    assert law.beta == pytest.approx(0.09, rel=1e-3)
    assert 1 / law.conductance(1.2, 0.25) == pytest.approx(1 / conductance[100], rel=1e-3)


def test_switch_conductance_falls_as_its_channel_rises():
    print("a switch conducts less with its channel further above ground")
    law = model.SwitchLaw(0.09, 0.4, 1.2, 0.05)
    assert law.conductance(1.2, 0.3) < law.conductance(1.2, 0.2)


def test_switch_fit_on_one_channel_voltage_fails():
    print("sweeps at one channel voltage can't give a body factor")
    gate, channel, conductance = switch_sweeps(0.4, 1.2, levels=(0.25, 0.25))
    with pytest.raises(ValueError, match="body factor"):
        model.fit_switch(gate, conductance, channel)


def test_switch_that_never_conducts_fails():
    print("a switch sweep with no conduction fails")
    gate, channel, _ = switch_sweeps(0.4, 1.2)
    with pytest.raises(ValueError, match="never conducts"):
        model.fit_switch(gate, np.zeros(gate.size), channel)


# LO edges and lag

def trapezoid(time, period, edge, supply):
    phase = np.mod(time, period)
    half = period / 2
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - half) / edge, 0, 1)
    return supply * (rising - falling)


@pytest.mark.parametrize("edge", [30e-12, 60e-12])
def test_edge_times_of_a_trapezoid(edge):
    print(f"10-90% edges of a trapezoid with {edge * 1e12:.0f} ps ramps")
    time = np.arange(0, 2e-9, 0.1e-12)
    rise, fall = model.edge_times(time, trapezoid(time, 0.5e-9, edge, 1.2), 1.2)
    assert rise == pytest.approx(0.8 * edge, rel=0.01)
    assert fall == pytest.approx(0.8 * edge, rel=0.01)


def test_flat_lo_fails():
    print("an LO that never switches fails")
    time = np.linspace(0, 2e-9, 1001)
    with pytest.raises(ValueError, match="not switching"):
        model.edge_times(time, np.full(time.size, 1.2), 1.2)


@pytest.mark.parametrize("delay", [120e-12, 280e-12])
def test_buffer_delay_of_a_shifted_wave(delay):
    print(f"a trapezoid {delay * 1e12:.0f} ps behind the clock, mid-rail 5 ps later on its slower ramp")
    time = np.arange(0, 3e-9, 0.2e-12)
    clock = 2 * trapezoid(time, 0.5e-9, 30e-12, 1.2) - 1.2
    lo = trapezoid(time - delay, 0.5e-9, 40e-12, 1.2)
    assert model.buffer_delay(time, clock, lo, 1.2, 1e-9) == pytest.approx(delay + 5e-12, abs=0.2e-12)


def test_inverted_wave_is_not_a_short_delay():
    print("an LO of the wrong sense is paired with clock edges of its own sense")
    time = np.arange(0, 3e-9, 0.2e-12)
    clock = 2 * trapezoid(time, 0.5e-9, 30e-12, 1.2) - 1.2
    lo = 1.2 - trapezoid(time - 50e-12, 0.5e-9, 40e-12, 1.2)
    assert model.buffer_delay(time, clock, lo, 1.2, 1e-9) == pytest.approx(305e-12, abs=0.2e-12)


@pytest.mark.parametrize("delays, edges", [((130e-12, 125e-12), (40e-12, 32e-12)),
                                            ((285e-12, 279e-12), (68e-12, 57e-12))])
def test_chain_fit_gives_the_asked_delays_and_edges(delays, edges):
    print(f"LO chain fitted to delays of {delays} s and edges of {edges} s")
    time = np.arange(0, 4e-9, 0.5e-12)
    clock = 2 * trapezoid(time, 0.5e-9, 30e-12, 1.2) - 1.2
    chain = model.fit_lo_chain(time, clock, 1.2, delays, edges, 1e-9)
    grid, wave = model.chain_response(time, clock, 1.2, **chain)
    late = grid >= 1e-9
    got = model.buffer_delays(grid, np.interp(grid, time, clock), wave, 1.2, 1e-9)
    assert got == pytest.approx(delays, abs=0.6e-12)
    assert model.edge_times(grid[late], wave[late], 1.2) == pytest.approx(edges, abs=0.6e-12)
    assert chain["tau_rise"] > chain["tau_fall"]


# phasors

@pytest.mark.parametrize("phase", [10.0, -170.0])
def test_phasor_comparison_with_known_answers(phase):
    print(f"model phasor 1.1 times the transistors' at {phase} degrees, behind an EMF twice as large")
    transistor, emf = 0.03 * np.exp(1j * 0.4), 8.9e-3 * np.exp(-1j * 0.2)
    rotated = np.exp(1j * np.radians(phase))
    error = model.compare_phasors(transistor, emf, 2 * 1.1 * transistor * rotated, 2 * emf)
    assert error.phase_deg == pytest.approx(phase, abs=1e-9)
    assert error.model_db - error.transistor_db == pytest.approx(20 * np.log10(1.1), abs=1e-9)
    assert error.transistor_db == pytest.approx(20 * np.log10(0.03 / 8.9e-3), abs=1e-9)
    assert error.vector == pytest.approx(abs(1.1 * rotated - 1), rel=1e-9)


def test_phase_wraps_and_keeps_its_sign():
    print("a model 190 degrees ahead reads 170 degrees behind")
    error = model.compare_phasors(1.0, 1.0, np.exp(1j * np.radians(190)), 1.0)
    assert error.phase_deg == pytest.approx(-170.0, abs=1e-9)


def test_zero_transistor_phasor_fails():
    print("a dead transistor channel gives no phase")
    with pytest.raises(ValueError, match="zero"):
        model.compare_phasors(0.0, 1.0, 1.0, 1.0)


def test_output_load_is_read_from_the_bench(tmp_path):
    print("the output load comes from the block bench")
    assert model.output_load(ROOT / model.GM) == pytest.approx(0.5e-12)
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nCLP out_p 0 750f\n")
    assert model.output_load(bench) == pytest.approx(0.75e-12)
    bench.write_text("title\nCLN out_n 0 0.5p\n")
    with pytest.raises(ValueError, match="no load"):
        model.output_load(bench)


# baseband node and noise

def test_baseband_fit_recovers_miller_branch():
    print("baseband admittance with a known Miller branch")
    frequency = np.logspace(6, 10, 81)
    admittance = model.baseband_admittance(frequency, 4.3e-12, 1.2e-12, 440.0)
    cbb, cmiller, rmiller = model.fit_baseband(frequency, admittance)
    assert cbb == pytest.approx(4.3e-12, rel=1e-3)
    assert cmiller == pytest.approx(1.2e-12, rel=1e-3)
    assert rmiller == pytest.approx(440.0, rel=1e-3)


def test_noise_fit_recovers_white_and_flicker():
    print("white and flicker terms through two points")
    white, flicker = 5e-18, 3e-12
    points = (1e5, 31.6e6)
    densities = [white + flicker / f for f in points]
    assert model.white_and_flicker(points, densities) == pytest.approx((white, flicker), rel=1e-9)


def test_noise_falling_faster_than_flicker_fails():
    print("noise that rises with frequency has no positive fit")
    with pytest.raises(ValueError, match="not both positive"):
        model.white_and_flicker((1e5, 31.6e6), (1e-17, 2e-17))


# intercepts

def test_iip3_of_a_known_cubic():
    print("IIP3 of a cubic whose intercept is 1 V of EMF a tone")
    a1, amplitude = 2.0, 1.0
    a3 = -4.0 / 3.0 * a1 / amplitude ** 2
    result = model.iip3_dbm(twotone.Intercept(a1, a3, 0.0, 3.0))
    assert result == pytest.approx(10 * np.log10(1.0 / 800 / 1e-3), abs=1e-9)
    assert result == pytest.approx(0.969, abs=1e-3)


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_cubic_from_tones_refers_to_baseband(scale):
    print(f"two-tone a3 with {scale} of the baseband gain in front")
    linear, cubic = 5.0, -2.0
    intercept = twotone.Intercept(linear * scale, cubic * scale ** 3, 0.0, 3.0)
    assert model.cubic_from_tones(intercept, linear) == pytest.approx(cubic, rel=1e-12)


# deck handling

def test_model_replaces_the_channel_instance():
    print("the model takes the place of XDUT, and the control block and the inner nodesets go")
    body = [".include /x/circuits/joids_i.sp", "VDD vdd 0 1.2",
            "XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i",
            ".nodeset v(xdut.bb_p)=0.25 v(xdut.bb_n)=0.25",
            ".control", "echo $&v(xdut.vref)", ".endc"]
    lines = model.swap_in_model(body, "bench.sp")
    assert lines == ["VDD vdd 0 1.2", f"NDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 {model.CARD}"]


@pytest.mark.parametrize("body", [["VDD vdd 0 1.2"], ["XDUT a b c joids_q"]])
def test_deck_without_the_channel_fails(body):
    print(f"a bench of {body} has no channel to swap")
    with pytest.raises(SystemExit):
        model.swap_in_model(body, "bench.sp")


def test_model_bench_uses_the_channel_stimulus():
    print("the channel bench still runs the transient the model bench repeats")
    model.check_channel_stimulus(ROOT)


# block runs

def test_missing_block_run_fails(tmp_path):
    print("a block run that left no raw file fails the fit")
    with pytest.raises(SystemExit):
        model.fit_blocks(tmp_path, ROOT, time.time() - 60, 1.2)


def test_garbled_block_run_fails(tmp_path):
    print("a truncated switch run fails the fit")
    gate = np.linspace(0, 1.2, 101)
    path = tmp_path / "switch.raw"
    write_raw(path, ["v(lo_p)", "i(vsense)", "v(bb_p)"],
              [gate, 1e-3 * model.switch_conductance((gate, 0.25), 0.09, 0.4, 1.2, 0.05), np.full(101, 0.25)],
              plotname="DC transfer characteristic")
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError):
        model.fit_blocks(tmp_path, ROOT, time.time() - 60, 1.2)


# the compiled model

def model_deck(code, a1, a3):
    bits = [(code >> bit) & 1 for bit in range(3)]
    cards = " ".join(f"a1_{index}={1.0 if index != code else a1} a3_{index}={0.0 if index != code else a3}"
                     for index in range(8))
    return f"""JOIDS model transfer
.model joids_test joids_i {cards} rout=400 cout=0.5p vocm=0.4 idd=4m
VDD vdd 0 1.2
VA0 aux0 0 {1.2 * bits[0]}
VA1 aux1 0 {1.2 * bits[1]}
VA2 aux2 0 {1.2 * bits[2]}
VCP clk_p 0 1.2
VCN clk_n 0 0
VD drive 0 0
ERP rf_p vcm drive 0 0.5
ERN rf_n vcm drive 0 -0.5
NDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_test
.options reltol=1e-7 vntol=1e-10 abstol=1e-15
.control
set filetype=binary
dc vd -0.04 0.04 0.002
write transfer.raw v(out_p) v(out_n) v(rf_p) v(rf_n) i(vdd)
.endc
.end
"""


@pytest.mark.parametrize("code, a1, a3", [(0, 5.4, -38.0), (5, 4.8, 17.5)])
def test_model_gives_its_polynomial(tmp_path, code, a1, a3):
    print(f"compiled model at code {code} with a1 {a1} and a3 {a3}")
    assert shutil.which("openvaf"), "openvaf is not on the PATH"
    subprocess.run(["openvaf", str(ROOT / model.SOURCE), "-o", str(tmp_path / "joids_i.osdi")],
                   check=True, capture_output=True, timeout=120)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'joids_i.osdi'}\n")
    (tmp_path / "transfer.sp").write_text(model_deck(code, a1, a3))
    subprocess.run(["ngspice", "-b", "transfer.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    plot = rawfile.read_one(tmp_path / "transfer.raw")
    drive = plot["v(rf_p)"] - plot["v(rf_n)"]
    output = plot["v(out_p)"] - plot["v(out_n)"]
    coefficients = np.polynomial.polynomial.polyfit(drive, output, 3)
    assert coefficients[1] == pytest.approx(a1, rel=1e-4)
    assert coefficients[3] == pytest.approx(a3, rel=1e-3)
    assert np.mean(plot["v(out_p)"] + plot["v(out_n)"]) / 2 == pytest.approx(0.4, abs=1e-6)
    assert -plot["i(vdd)"][0] == pytest.approx(4e-3, rel=1e-6)


def lo_deck(chain):
    cards = " ".join(f"{name}={value}" for name, value in chain.items())
    return f"""JOIDS model LO delay
.model joids_test joids_i {cards} vstage={model.STAGE_WIDTH} vclk={model.CLOCK_WIDTH} vslew={model.SLEW_WIDTH}
VDD vdd 0 1.2
VCP clk_p 0 PULSE(0 1.2 0 30p 30p 220p 500p)
VCN clk_n 0 PULSE(1.2 0 0 30p 30p 220p 500p)
RRP rf_p vcm 50
RRN rf_n vcm 50
NDUT rf_p rf_n vcm clk_p clk_n 0 0 0 out_p out_n vdd 0 joids_test
CLP out_p 0 0.5p
CLN out_n 0 0.5p
.options reltol=1e-5
.control
set filetype=binary
tran 0.2p 3n 0 0.2p
write lo.raw v(clk_p) v(clk_n) ndut#lo_p
.endc
.end
"""


@pytest.mark.parametrize("chain", [
    {"tau_stage": 30e-12, "kthreshold": 0.5, "tau_rise": 15e-12, "tau_fall": 15e-12},
    {"tau_stage": 150e-12, "kthreshold": 0.45, "tau_rise": 30e-12, "tau_fall": 18e-12}])
def test_compiled_lo_chain_matches_its_fit(tmp_path, chain):
    print(f"compiled LO chain {chain}")
    assert shutil.which("openvaf"), "openvaf is not on the PATH"
    subprocess.run(["openvaf", str(ROOT / model.SOURCE), "-o", str(tmp_path / "joids_i.osdi")],
                   check=True, capture_output=True, timeout=120)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'joids_i.osdi'}\n")
    (tmp_path / "lo.sp").write_text(lo_deck(chain))
    subprocess.run(["ngspice", "-b", "lo.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    plot = rawfile.read_one(tmp_path / "lo.raw")
    clock = plot["v(clk_p)"] - plot["v(clk_n)"]
    compiled = model.buffer_delays(plot["time"], clock, plot["v(ndut#lo_p)"], 1.2, 1e-9)
    late = plot["time"] >= 1e-9
    edges = model.edge_times(plot["time"][late], plot["v(ndut#lo_p)"][late], 1.2)
    grid, wave = model.chain_response(plot["time"], clock, 1.2, **chain)
    predicted = model.buffer_delays(grid, np.interp(grid, plot["time"], clock), wave, 1.2, 1e-9)
    assert compiled == pytest.approx(predicted, abs=1e-12)
    assert edges == pytest.approx(model.edge_times(grid[grid >= 1e-9], wave[grid >= 1e-9], 1.2), abs=1e-12)
    assert compiled[0] > chain["tau_stage"] + chain["tau_rise"]


# the model's own two tones

def model_tones(level, cubic, floor=0.0):
    fundamental = 3.5 * level
    product = 0.75 * cubic * level ** 3 + floor
    return twotone.Tones(level, fundamental, fundamental, product, product)


@pytest.mark.parametrize("case, expected", [("clean", None), ("floor", "floor"), ("slope", "slope"), ("swing", "DC sweep")])
def test_model_tones_refuse_each_failed_check(case, expected):
    print(f"model two tones, {case}")
    levels = model.TONE_LEVELS
    cubic = -2.0
    runs = [model_tones(level, cubic) for level in levels]
    floor = model_tones(levels[-1], 0.0, floor=1e-12)
    half_range = 0.04
    if case == "floor":
        floor = model_tones(levels[-1], 0.0, floor=0.3 * runs[-1].im3_high)
    if case == "slope":
        runs = [model_tones(level, cubic * level / levels[0]) for level in levels]
    if case == "swing":
        half_range = 0.01
    refusal = model.judge_model_tones(runs, floor, 3.5, half_range)
    if expected is None:
        assert refusal is None
    else:
        assert expected in refusal
