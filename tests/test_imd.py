# ------------------------------------------------------------------------------
# tests/test_imd.py
# Third-order intermodulation by FFT and by projection
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from canstack.measure import imd
from canstack.measure.waveform import WaveformError

LOW     = 2.3875e9
HIGH    = 2.4125e9
REPEAT  = 80e-9
CUBIC   = 0.05
METHODS = (imd.imd3_fft, imd.imd3_time)


def raw_time(stop=2 * REPEAT + 0.2e-9, step=1e-12, seed=11):
    """Non-uniform points about STEP apart, as a transient writes them."""
    generator = np.random.default_rng(seed)
    time = np.arange(0, stop, step)
    time[1:-1] += generator.uniform(-0.3, 0.3, len(time) - 2) * step
    return time


def two_tone(time, amplitude=1.0):
    return amplitude * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time + 0.4))


def cubic_dbc(amplitude, cubic, extra=0.0):
    """Product over tone of x + c x^3 for two tones of AMPLITUDE, EXTRA added to one product."""
    product = abs(0.75 * cubic * amplitude ** 3) + extra
    tone = abs(amplitude + 2.25 * cubic * amplitude ** 3)
    return 20 * math.log10(product / tone)


# ------------------------------------------------------------------------------
# Cubic nonlinearity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("amplitude, cubic", [(1.0, CUBIC), (0.5, 0.02), (2.0, -0.01)])
def test_cubic_against_the_closed_form(method, amplitude, cubic):
    time = raw_time()
    x = two_tone(time, amplitude)
    result = method(time, x + cubic * x ** 3, LOW, HIGH, 0, REPEAT)
    assert result.imd3_dbc == pytest.approx(cubic_dbc(amplitude, cubic), abs=0.3)
    assert abs(result.product_low) == pytest.approx(abs(result.product_high), rel=1e-3)
    assert abs(result.tone_low) == pytest.approx(amplitude * (1 + 2.25 * cubic * amplitude ** 2),
                                                 rel=1e-3)


@pytest.mark.parametrize("method", METHODS)
def test_two_repeats_read_as_one(method):
    time = raw_time()
    x = two_tone(time)
    y = x + CUBIC * x ** 3
    one = method(time, y, LOW, HIGH, 0, REPEAT).imd3_dbc
    two = method(time, y, LOW, HIGH, 0.1e-9, 0.1e-9 + 2 * REPEAT).imd3_dbc
    assert two == pytest.approx(one, abs=0.01)


def test_the_two_methods_agree():
    time = raw_time()
    x = two_tone(time)
    y = x + CUBIC * x ** 3
    fft = imd.imd3_fft(time, y, LOW, HIGH, 0, REPEAT)
    projection = imd.imd3_time(time, y, LOW, HIGH, 0, REPEAT)
    assert fft.imd3_dbc == pytest.approx(projection.imd3_dbc, abs=0.01)
    assert abs(fft.tone_high - projection.tone_high) < 1e-4


# ------------------------------------------------------------------------------
# Worst product
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("raised", ["low", "high"])
def test_worst_product_whichever_is_larger(method, raised):
    time = raw_time()
    x = two_tone(time)
    # the cubic's products carry the tones' phases, 2 a - b and 2 b - a
    extra = 0.02
    if raised == "low":
        added = extra * np.cos(2 * math.pi * (2 * LOW - HIGH) * time - 0.4)
    else:
        added = extra * np.cos(2 * math.pi * (2 * HIGH - LOW) * time + 0.8)
    result = method(time, x + CUBIC * x ** 3 + added, LOW, HIGH, 0, REPEAT)
    larger, smaller = abs(result.product_low), abs(result.product_high)
    if raised == "high":
        larger, smaller = smaller, larger
    assert larger > 1.4 * smaller
    assert result.imd3_dbc == pytest.approx(cubic_dbc(1.0, CUBIC, extra), abs=0.3)


# ------------------------------------------------------------------------------
# Windows and waveforms that fail
# ------------------------------------------------------------------------------

def test_repeat_of_the_bench_tones():
    assert imd.common_frequency(LOW, HIGH) == 12_500_000
    assert 1 / imd.common_frequency(LOW, HIGH) == pytest.approx(REPEAT)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("length", [40e-9, 120e-9, REPEAT + 1e-12, REPEAT - 1e-12, 0.0, -REPEAT])
def test_window_of_no_whole_repeats_fails(method, length):
    time = raw_time()
    x = two_tone(time)
    with pytest.raises(WaveformError):
        method(time, x + CUBIC * x ** 3, LOW, HIGH, 0.05e-9, 0.05e-9 + length)


@pytest.mark.parametrize("method", METHODS)
def test_window_outside_the_run_fails(method):
    time = raw_time(stop=REPEAT + 0.1e-9)
    with pytest.raises(WaveformError):
        method(time, two_tone(time), LOW, HIGH, 0.2e-9, 0.2e-9 + REPEAT)


def garbled():
    time = raw_time(stop=REPEAT + 0.1e-9, step=2e-12)
    values = two_tone(time)
    cases = []
    bad = values.copy()
    bad[500] = np.nan
    cases.append((time, bad))
    bad = values.copy()
    bad[-3] = np.inf
    cases.append((time, bad))
    bad_time = time.copy()
    bad_time[300] = bad_time[299]
    cases.append((bad_time, values))
    bad_time = time.copy()
    bad_time[300], bad_time[301] = bad_time[301], bad_time[300]
    cases.append((bad_time, values))
    cases.append((np.array([]), np.array([])))
    cases.append((time, values[:-1]))
    cases.append((None, values))
    return cases


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("time, values", garbled())
def test_garbled_waveform_fails(method, time, values):
    with pytest.raises(WaveformError):
        method(time, values, LOW, HIGH, 0, REPEAT)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("low, high", [
    (HIGH, LOW), (LOW, LOW), (-LOW, HIGH), (LOW, math.nan), (LOW + 0.5, HIGH), (LOW, 3 * LOW),
    ("2.3875e9", HIGH),
])
def test_bad_tones_fail(method, low, high):
    time = raw_time(stop=REPEAT + 0.1e-9, step=2e-12)
    with pytest.raises(WaveformError):
        method(time, two_tone(time), low, high, 0, REPEAT)


def test_output_without_tones_fails():
    time = raw_time(stop=REPEAT + 0.1e-9, step=2e-12)
    result = imd.imd3_fft(time, np.zeros_like(time), LOW, HIGH, 0, REPEAT)
    with pytest.raises(WaveformError):
        result.imd3_dbc
