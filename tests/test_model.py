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

@pytest.mark.parametrize("vth", [0.45, 0.6])
def test_switch_fit_recovers_known_law(vth):
    print(f"switch law with a threshold of {vth} V")
    gate = np.linspace(0, 1.2, 101)
    conductance = model.switch_conductance(gate - 0.25, 0.09, vth, 0.05)
    law = model.fit_switch(gate, conductance, 0.25)
    assert law.vth == pytest.approx(vth, abs=1e-3)
    assert law.beta == pytest.approx(0.09, rel=1e-3)
    assert 1 / law.conductance(1.2, 0.25) == pytest.approx(1 / conductance[-1], rel=1e-3)


def test_switch_that_never_conducts_fails():
    print("a switch sweep with no conduction fails")
    with pytest.raises(ValueError, match="never conducts"):
        model.fit_switch(np.linspace(0, 1.2, 101), np.zeros(101), 0.25)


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


def test_lag_fit_gives_the_asked_edge():
    print("the fitted LO time constant gives the measured edge")
    time = np.arange(0, 3e-9, 0.5e-12)
    clock = trapezoid(time, 0.5e-9, 30e-12, 1.2)
    tau = model.fit_lo_lag(time, 2 * clock - 1.2, 1.2, 45e-12)
    grid, wave = model.lag_response(time, 2 * clock - 1.2, 1.2, tau)
    assert np.mean(model.edge_times(grid, wave, 1.2)) == pytest.approx(45e-12, rel=0.01)
    assert 10e-12 < tau < 25e-12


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
    print("the model takes the place of XDUT and the control block goes")
    body = [".include /x/circuits/joids_i.sp", "VDD vdd 0 1.2",
            "XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i",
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
        model.fit_blocks(tmp_path, time.time() - 60, 1.2)


def test_garbled_block_run_fails(tmp_path):
    print("a truncated switch run fails the fit")
    gate = np.linspace(0, 1.2, 101)
    path = tmp_path / "switch.raw"
    write_raw(path, ["v(lo_p)", "i(vsense)", "v(vcm)"],
              [gate, 1e-3 * model.switch_conductance(gate - 0.25, 0.09, 0.5, 0.05), np.full(101, 0.25)],
              plotname="DC transfer characteristic")
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError):
        model.fit_blocks(tmp_path, time.time() - 60, 1.2)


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
