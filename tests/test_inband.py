"""In-band two-tone analysis"""

import numpy as np
import pytest
from test_measurement import write_raw

from measurement import inband, rawfile

STEP = 2e-12
PERIOD = 100e-9
END = 130e-9
PINS = 0.9
NAMES = ["time", "v(out_p)", "v(out_n)", "v(xdut.bb_p)", "v(xdut.bb_n)", "v(rf_p)", "v(rf_n)"]


def one_pole(wave, corner):
    """Filter a wave that repeats every PERIOD through a single pole."""
    spectrum = np.fft.rfft(wave)
    frequency = np.fft.rfftfreq(wave.size, STEP)
    return np.fft.irfft(spectrum / (1 + 1j * frequency / corner), wave.size)


def channel(level, high_on=1.0, a1=4.8, a3=0.0, a5=0.0, cross=0.0, mixer_a3=0.0, corner=None, extra=None):
    """A two-tone record: a baseband cubic, then a gain stage with its own odd terms and an optional pole.

    cross multiplies the two tones, which puts a second-order product on HIGH - LOW alone.
    """
    period = np.arange(0, PERIOD, STEP)
    low = level * np.cos(2 * np.pi * inband.LOW * period)
    high = high_on * level * np.cos(2 * np.pi * inband.HIGH * period)
    tones = low + high
    baseband = tones + mixer_a3 * tones ** 3
    gain = a1 * baseband + a3 * baseband ** 3 + a5 * baseband ** 5 + cross * low * high
    if corner is not None:
        gain = one_pole(gain, corner)
    if extra is not None:
        frequency, amplitude = extra
        gain = gain + amplitude * np.cos(2 * np.pi * frequency * period)

    # repeat the period over the record
    time = np.arange(0, END + STEP / 2, STEP)
    index = np.arange(time.size) % period.size
    output, baseband = gain[index], baseband[index]
    pins = PINS * level * (np.cos(2 * np.pi * (inband.FLO + inband.LOW) * time)
                           + high_on * np.cos(2 * np.pi * (inband.FLO + inband.HIGH) * time))
    return [time, 0.6 + output / 2, 0.6 - output / 2, 0.3 + baseband / 2, 0.3 - baseband / 2,
            0.3 + pins / 2, 0.3 - pins / 2]


def write_runs(folder, levels, floor_extra=None, **terms):
    for level in levels:
        write_raw(folder / inband.run_name(level), NAMES, channel(level, **terms))
    low = min(levels)
    write_raw(folder / inband.floor_name(low), NAMES, channel(low, high_on=0.0, extra=floor_extra, **terms))


def known_iip3_dbm(a1, a3):
    amplitude = np.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * np.log10(amplitude ** 2 / (8 * 100) / 1e-3)


LEVELS = (10e-3, 20e-3)
A1 = 4.8
# a cubic that puts the per-tone IIP3 at 1.6 V EMF, +5.05 dBm available
A3 = -A1 * 4 / 3 / 1.6 ** 2


# intercept of a known cubic

@pytest.mark.parametrize("a3", [A3, -A3])
def test_known_cubic_gives_its_iip3(tmp_path, a3):
    print(f"two tones through a known cubic, a3 = {a3:.4g}")
    write_runs(tmp_path, LEVELS, a1=A1, a3=a3)
    result = inband.intercept(tmp_path, LEVELS)
    assert result.iip3_dbm == pytest.approx(known_iip3_dbm(A1, a3), abs=0.05)
    assert result.iip3_dbm == pytest.approx(5.05, abs=0.05)
    assert result.slope == pytest.approx(3.0, abs=0.01)
    assert result.gain_db == pytest.approx(20 * np.log10(A1), abs=0.01)
    assert result.cg_db == pytest.approx(20 * np.log10(A1 / PINS), abs=0.01)
    assert result.intercept.a3 == pytest.approx(a3, rel=0.01)


def test_second_order_on_the_lower_product_is_left_out(tmp_path):
    print("a second-order product at HIGH - LOW, 28 dB over the cubic, leaves the intercept alone")
    write_runs(tmp_path, LEVELS, a1=A1, a3=A3, cross=1.0)
    result = inband.intercept(tmp_path, LEVELS)
    record = result.records[0]
    assert record.dbc("output", 2) > record.dbc("output", 3) + 20
    assert result.iip3_dbm == pytest.approx(5.05, abs=0.05)


def test_double_cubic_reads_3db_lower(tmp_path):
    print("twice the cubic lowers the IIP3 by 3 dB")
    write_runs(tmp_path, LEVELS, a1=A1, a3=2 * A3)
    assert inband.intercept(tmp_path, LEVELS).iip3_dbm == pytest.approx(5.05 - 3.01, abs=0.05)


def test_products_split_between_mixer_and_transconductor(tmp_path):
    print("a cubic at the baseband nodes alone, behind a transconductor with a 300 MHz pole")
    mixer_a3 = A3 / A1
    write_runs(tmp_path, LEVELS, a1=A1, mixer_a3=mixer_a3, corner=300e6)
    result = inband.intercept(tmp_path, LEVELS)
    record = result.records[-1]
    assert record.dbc("baseband", 3) == pytest.approx(record.dbc("output", 3), abs=0.05)
    assert record.gm_own_dbc() < record.dbc("output", 3) - 40
    assert result.iip3_dbm == pytest.approx(5.05, abs=0.05)


def test_transconductor_cubic_is_its_own(tmp_path):
    print("a cubic in the transconductor alone shows as its own product")
    write_runs(tmp_path, LEVELS, a1=A1, a3=A3, corner=300e6)
    record = inband.intercept(tmp_path, LEVELS).records[-1]
    assert record.gm_own_dbc() == pytest.approx(record.dbc("output", 3), abs=0.05)
    assert record.dbc("baseband", 3) < record.dbc("output", 3) - 100


# refused runs

def test_missing_run_fails(tmp_path):
    print("a level without its raw file fails")
    write_runs(tmp_path, LEVELS, a1=A1, a3=A3)
    (tmp_path / inband.run_name(LEVELS[0])).unlink()
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        inband.measure(tmp_path, LEVELS)


def test_missing_floor_fails(tmp_path):
    print("a missing floor run fails")
    write_runs(tmp_path, LEVELS, a1=A1, a3=A3)
    (tmp_path / inband.floor_name(LEVELS[0])).unlink()
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        inband.measure(tmp_path, LEVELS)


def test_truncated_run_fails(tmp_path):
    print("a raw file cut short fails")
    write_runs(tmp_path, LEVELS, a1=A1, a3=A3)
    path = tmp_path / inband.run_name(LEVELS[-1])
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(rawfile.RawFileError):
        inband.measure(tmp_path, LEVELS)


def test_stale_run_fails(tmp_path):
    print("a raw file older than the run fails")
    write_runs(tmp_path, LEVELS, a1=A1, a3=A3)
    path = tmp_path / inband.run_name(LEVELS[0])
    started = path.stat().st_mtime + 10
    with pytest.raises(rawfile.RawFileError, match="older"):
        inband.measure(tmp_path, LEVELS, started)


def test_fifth_order_slope_fails(tmp_path):
    print("a fifth-order product, slope 5, is refused")
    write_runs(tmp_path, LEVELS, a1=A1, a5=-2e3)
    result = inband.measure(tmp_path, LEVELS)
    assert result.slope == pytest.approx(5.0, abs=0.05)
    with pytest.raises(inband.InBandError, match="slope"):
        inband.judge(result)


def test_slope_just_outside_fails(tmp_path):
    print("a cubic with enough fifth order to bend the slope past 3.3 is refused")
    write_runs(tmp_path, LEVELS, a1=A1, a3=A3, a5=A3 * 400)
    result = inband.measure(tmp_path, LEVELS)
    assert 3.3 < result.slope < 3.6
    with pytest.raises(inband.InBandError, match="slope"):
        inband.judge(result)


@pytest.mark.parametrize("frequency", [inband.PRODUCT_LOW, inband.PRODUCT_HIGH])
def test_product_under_the_floor_fails(tmp_path, frequency):
    print(f"a floor run with a {frequency / 1e6:g} MHz bin over the product is refused")
    product = 0.75 * abs(A3) * LEVELS[0] ** 3
    write_runs(tmp_path, LEVELS, floor_extra=(frequency, 0.5 * product), a1=A1, a3=A3)
    result = inband.measure(tmp_path, LEVELS)
    assert result.floor_margin_db == pytest.approx(6.02, abs=0.05)
    with pytest.raises(inband.InBandError, match="floor"):
        inband.judge(result)


def test_clean_floor_passes(tmp_path):
    print("a clean floor run leaves a wide margin")
    write_runs(tmp_path, LEVELS, a1=A1, a3=A3)
    assert inband.intercept(tmp_path, LEVELS).floor_margin_db > 100


def test_one_level_fails(tmp_path):
    print("one level gives no slope")
    write_runs(tmp_path, LEVELS[:1], a1=A1, a3=A3)
    with pytest.raises(ValueError, match="two or more"):
        inband.measure(tmp_path, LEVELS[:1])
