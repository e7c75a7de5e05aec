# ------------------------------------------------------------------------------
# tests/test_waveform.py
# Window means, harmonics and wrdata tables
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from canstack.measure import waveform
from canstack.measure.waveform import WaveformError

F0 = 2.4e9
PERIOD = 1 / F0


def run(cycles=10, per_period=2000):
    return np.linspace(0, cycles * PERIOD, cycles * per_period + 1)


def write(tmp_path, text):
    path = tmp_path / "bench.data"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def test_table_columns(tmp_path):
    path = write(tmp_path, " time  v(out)  i(vdd)\n"
                           " 0.0   1.0   -2.0\n"
                           " 1e-9  1.5   -2.5\n"
                           " 2e-9  2.0   -3.0\n")
    table = waveform.read_table(path, ["V(OUT)", "i(vdd)"])
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(out)"]) == [1.0, 1.5, 2.0]
    assert list(table["i(vdd)"]) == [-2.0, -2.5, -3.0]


def test_table_repeated_time_keeps_last(tmp_path):
    path = write(tmp_path, "time v\n0 1\n1 2\n1 3\n2 4\n")
    table = waveform.read_table(path, ["v"])
    assert list(table["time"]) == [0, 1, 2]
    assert list(table["v"]) == [1, 3, 4]


def test_table_drops_the_scale_that_wrdata_all_repeats(tmp_path):
    path = write(tmp_path, " time  v(out)  time  i(vdd)\n"
                           " 0.0   1.0    0.0   -2.0\n"
                           " 1e-9  1.5    1e-9  -2.5\n")
    table = waveform.read_table(path, ["v(out)", "i(vdd)"])
    assert list(table["time"]) == [0.0, 1e-9]
    assert list(table["i(vdd)"]) == [-2.0, -2.5]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        waveform.read_table(tmp_path / "absent.data", ["v"])


@pytest.mark.parametrize("text", [
    "",
    "0 1\n1 2\n",
    "v time\n1 0\n2 1\n",
    "time v v\n0 1 1\n1 2 2\n",
    "time v time\n0 1 0\n1 2 2\n",
    "time v\n0 1\n1 2 # 3\n",
    "time v\n0 1\n1\n",
    "time v\n0 1\n1 2 3\n",
    "time v\n0 1\n1 abc\n",
    "time v\n0 1\n1 nan\n",
    "time v\n0 1\n1 inf\n",
    "time v\n0 1\n",
    "time v\n",
    "time v\n0 1\n2 2\n1 3\n",
])
def test_table_garbled_file_fails(tmp_path, text):
    with pytest.raises(WaveformError):
        waveform.read_table(write(tmp_path, text), ["v"])


def test_table_missing_column_fails(tmp_path):
    path = write(tmp_path, "time v\n0 1\n1 2\n")
    with pytest.raises(WaveformError):
        waveform.read_table(path, ["v", "i"])


# ------------------------------------------------------------------------------
# Window means
# ------------------------------------------------------------------------------

def test_mean_of_sine_and_its_square():
    time = run()
    wave = np.sin(2 * math.pi * F0 * time)
    start = 2.3 * PERIOD
    stop = start + 5 * PERIOD
    assert waveform.mean(time, wave, start, stop) == pytest.approx(0, abs=1e-6)
    assert waveform.mean(time, wave ** 2, start, stop) == pytest.approx(0.5, abs=1e-6)
    assert waveform.mean(time, 0.7 + wave, start, stop) == pytest.approx(0.7, abs=1e-6)


def test_mean_of_a_ramp_over_part_of_it():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = 2 * time
    assert waveform.mean(time, ramp, 0.5, 2.5) == pytest.approx(3.0)


def test_window_at_the_run_ends_passes():
    time = run(cycles=2)
    wave = np.ones_like(time)
    assert waveform.mean(time, wave, time[0], time[-1]) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop", [
    (-1e-15, PERIOD),
    (0, 2 * PERIOD + 1e-15),
    (PERIOD, PERIOD),
    (PERIOD, 0.5 * PERIOD),
    (math.nan, PERIOD),
])
def test_bad_window_fails(start, stop):
    time = run(cycles=2)
    with pytest.raises(WaveformError):
        waveform.mean(time, np.zeros_like(time), start, stop)


# ------------------------------------------------------------------------------
# Harmonics by projection and by FFT
# ------------------------------------------------------------------------------

def two_tone(time):
    omega = 2 * math.pi * F0
    return 0.3 + 0.8 * np.cos(omega * time + 0.5) + 0.1 * np.cos(3 * omega * time - 1.2)


def test_harmonic_of_two_tones():
    time = run()
    start = 1.7 * PERIOD
    stop = start + 4 * PERIOD
    first = waveform.harmonic(time, two_tone(time), F0, 1, start, stop)
    third = waveform.harmonic(time, two_tone(time), F0, 3, start, stop)
    second = waveform.harmonic(time, two_tone(time), F0, 2, start, stop)
    # phases are taken at the window start, 1.7 periods in
    assert abs(first) == pytest.approx(0.8, rel=1e-5)
    assert first / abs(first) == pytest.approx(np.exp(1j * (0.5 + 2 * math.pi * 1.7)), abs=1e-5)
    assert abs(third) == pytest.approx(0.1, rel=1e-4)
    assert third / abs(third) == pytest.approx(np.exp(1j * (-1.2 + 3 * 2 * math.pi * 1.7)), abs=1e-4)
    assert abs(second) < 1e-6


@pytest.mark.parametrize("start", [2 * PERIOD, 1.7 * PERIOD])
def test_fft_magnitudes_agree_with_projection(start):
    time = run()
    wave = two_tone(time)
    samples = waveform.resample(time, wave, F0, start, 4)
    assert len(samples) == 4 * 256
    spectrum = waveform.fft_harmonics(samples, 4, [1, 3])
    for order in (1, 3):
        projected = waveform.harmonic(time, wave, F0, order, start, start + 4 * PERIOD)
        assert abs(spectrum[order]) == pytest.approx(abs(projected), abs=1e-4)


def test_fft_agrees_with_projection_from_a_whole_period():
    time = run()
    wave = two_tone(time)
    samples = waveform.resample(time, wave, F0, 2 * PERIOD, 4)
    spectrum = waveform.fft_harmonics(samples, 4, [1, 3])
    for order in (1, 3):
        projected = waveform.harmonic(time, wave, F0, order, 2 * PERIOD, 6 * PERIOD)
        assert spectrum[order] == pytest.approx(projected, abs=1e-4)
    assert spectrum[1] == pytest.approx(0.8 * np.exp(0.5j), abs=1e-4)


def test_fft_agrees_with_projection_off_a_whole_period():
    time = run()
    wave = two_tone(time)
    start = 1.7 * PERIOD
    samples = waveform.resample(time, wave, F0, start, 4)
    spectrum = waveform.fft_harmonics(samples, 4, [1, 3])
    for order in (1, 3):
        projected = waveform.harmonic(time, wave, F0, order, start, start + 4 * PERIOD)
        assert spectrum[order] == pytest.approx(projected, abs=1e-4)


def test_fft_band_edge():
    samples = np.cos(2 * math.pi * np.arange(64) / 8)
    spectrum = waveform.fft_harmonics(samples, 1, [8, 31, 32])
    assert abs(spectrum[8]) == pytest.approx(1.0)
    assert abs(spectrum[31]) < 1e-12
    with pytest.raises(WaveformError):
        waveform.fft_harmonics(samples, 1, [33])


def test_fft_nyquist_harmonic_amplitude():
    samples = 0.5 * np.cos(math.pi * np.arange(64))
    assert abs(waveform.fft_harmonics(samples, 8, [4])[4]) == pytest.approx(0.5)


@pytest.mark.parametrize("periods, per_period", [(0, 256), (0.5, 256), (4, 7)])
def test_bad_sampling_fails(periods, per_period):
    time = run()
    with pytest.raises(WaveformError):
        waveform.resample(time, two_tone(time), F0, 0, periods, per_period)


def test_resample_limits_pass():
    time = run()
    assert len(waveform.resample(time, two_tone(time), F0, 0, 1, 8)) == 8
    assert len(waveform.resample(time, two_tone(time), F0, 0, 10)) == 2560


def test_resample_past_the_run_fails():
    time = run()
    with pytest.raises(WaveformError):
        waveform.resample(time, two_tone(time), F0, 0.5 * PERIOD, 10)


# ------------------------------------------------------------------------------
# Mean products from spectra
# ------------------------------------------------------------------------------

def test_mean_product_of_a_wave_with_itself():
    time = run()
    wave = two_tone(time)
    samples = waveform.resample(time, wave, F0, 0, 4)
    hand = 0.3 ** 2 + 0.8 ** 2 / 2 + 0.1 ** 2 / 2
    assert waveform.fft_mean_product(samples, samples) == pytest.approx(hand, rel=1e-4)
    assert waveform.fft_mean_product(samples, samples) == pytest.approx(np.mean(samples ** 2))


def test_mean_product_of_shifted_sines():
    phase = np.arange(256) * 2 * math.pi / 64
    voltage = 2.0 * np.cos(phase)
    current = 0.5 * np.cos(phase - math.pi / 3)
    assert waveform.fft_mean_product(voltage, current) == pytest.approx(0.25)


@pytest.mark.parametrize("count", [100, 101])
def test_mean_product_matches_direct_mean(count):
    rng = np.random.default_rng(7)
    first = rng.normal(size=count)
    second = rng.normal(size=count)
    direct = np.mean(first * second)
    assert waveform.fft_mean_product(first, second) == pytest.approx(direct, abs=1e-12)


def test_mean_product_counts_must_match():
    with pytest.raises(WaveformError):
        waveform.fft_mean_product(np.ones(64), np.ones(63))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_dbm():
    assert waveform.dbm(1e-3) == pytest.approx(0)
    assert waveform.dbm(0.1) == pytest.approx(20)
    assert waveform.dbm(1e-12) == pytest.approx(-90)


@pytest.mark.parametrize("watts", [0, -1e-3, math.nan])
def test_dbm_of_no_power_fails(watts):
    with pytest.raises(WaveformError):
        waveform.dbm(watts)


def test_dbc():
    assert waveform.dbc(0.1, 1.0) == pytest.approx(-20)
    assert waveform.dbc(0.1j, -1.0 + 0j) == pytest.approx(-20)
    assert waveform.dbc(2.0, 1.0) == pytest.approx(20 * math.log10(2))
    assert waveform.dbc(0, 1.0) == -300.0


def test_dbc_without_carrier_fails():
    with pytest.raises(WaveformError):
        waveform.dbc(0.1, 0j)
