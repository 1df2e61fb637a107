"""IQ measurement tests"""

import numpy as np
import pytest

from measurement import iq, rawfile, spectrum
from tests.test_measurement import write_raw

STEP = 2e-12


def channel_record(path, gain_i=4.0, gain_q=4.0, lag_deg=90.0, rf=iq.CHANNEL_RF, end=60e-9, pins=5e-3):
    """Pins carrying an RF tone, and I and Q outputs at the IF with Q lagging I by lag_deg."""
    time = np.arange(0, end + STEP / 2, STEP)
    intermediate = rf - iq.LO
    emf = pins / 0.6
    source = emf * np.cos(2 * np.pi * rf * time)
    pin = pins * np.cos(2 * np.pi * rf * time)
    out_i = gain_i * pins * np.cos(2 * np.pi * intermediate * time)
    out_q = gain_q * pins * np.cos(2 * np.pi * intermediate * time - np.radians(lag_deg))
    half = np.full_like(time, 0.45)
    names = ["time", "v(rf_src_p)", "v(rf_src_n)", "v(rf_p)", "v(rf_n)", "v(out_i_p)", "v(out_i_n)",
             "v(out_q_p)", "v(out_q_n)", "v(xdut.vref_i)", "v(xdut.vref_q)", "i(vdd)"]
    columns = [time, source / 2, -source / 2, 0.25 + pin / 2, 0.25 - pin / 2, half + out_i / 2, half - out_i / 2,
               half + out_q / 2, half - out_q / 2, np.full_like(time, 0.44), np.full_like(time, 0.46),
               np.full_like(time, -9e-3)]
    write_raw(path, names, columns)
    return rawfile.read_one(path)


def test_gain_and_lag(tmp_path):
    print("reading gains and the Q lag from a synthetic record")
    plot = channel_record(tmp_path / "iq.raw", gain_i=4.0, gain_q=2.0, lag_deg=89.0)
    figures = iq.balance(plot)
    assert figures["cg_i_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-3)
    assert figures["cg_q_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert figures["cg_emf_i_db"] == pytest.approx(20 * np.log10(2.4), abs=1e-3)
    assert figures["q_lag_deg"] == pytest.approx(89.0, abs=0.01)
    assert figures["gain_diff_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["zin_real_ohm"] == pytest.approx(150.0, rel=1e-3)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)


def test_gain_difference_both_orders(tmp_path):
    print("taking the gain difference with either channel ahead")
    low = iq.balance(channel_record(tmp_path / "a.raw", gain_i=4.0, gain_q=3.9))
    high = iq.balance(channel_record(tmp_path / "b.raw", gain_i=3.9, gain_q=4.0))
    assert low["gain_diff_db"] == pytest.approx(high["gain_diff_db"], abs=1e-6)
    assert low["gain_diff_db"] == pytest.approx(0.2199, abs=1e-3)


def test_swapped_quad_reads_minus_90(tmp_path):
    print("a Q channel that leads I reads -90 degrees")
    plot = channel_record(tmp_path / "iq.raw", lag_deg=-90.0, rf=iq.SIGN_RF, end=20e-9)
    i, q = iq.outputs(plot, iq.SIGN_RF - iq.LO, iq.SIGN_WINDOW)
    assert iq.q_lag(i, q) == pytest.approx(-90.0, abs=0.01)


def test_common_mode_against_vref(tmp_path):
    print("reading each channel's common mode against its own vref")
    levels = iq.common_modes(channel_record(tmp_path / "iq.raw"), iq.CHANNEL_WINDOW)
    assert levels["cm_error_i_mv"] == pytest.approx(10.0, abs=1e-6)
    assert levels["cm_error_q_mv"] == pytest.approx(-10.0, abs=1e-6)


def test_power(tmp_path):
    print("averaging the supply power")
    assert iq.power(channel_record(tmp_path / "iq.raw"), 1.2, iq.CHANNEL_WINDOW) == pytest.approx(10.8)


def test_short_record_fails(tmp_path):
    print("a record shorter than the window must fail")
    plot = channel_record(tmp_path / "iq.raw", end=40e-9)
    with pytest.raises(spectrum.WindowError):
        iq.balance(plot)


def test_missing_channel_fails(tmp_path):
    print("a record without the Q outputs must fail")
    time = np.arange(0, 20e-9 + STEP, STEP)
    write_raw(tmp_path / "iq.raw", ["time", "v(out_i_p)", "v(out_i_n)"], [time, time, time])
    with pytest.raises(rawfile.RawFileError):
        iq.outputs(rawfile.read_one(tmp_path / "iq.raw"), iq.SIGN_RF - iq.LO, iq.SIGN_WINDOW)


def test_silent_channel_fails(tmp_path):
    print("a channel with no IF output must fail")
    plot = channel_record(tmp_path / "iq.raw", gain_q=0.0)
    with pytest.raises(ValueError, match="no output"):
        iq.balance(plot)
