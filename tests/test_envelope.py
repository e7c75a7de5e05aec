# ------------------------------------------------------------------------------
# tests/test_envelope.py
# Carrier envelope, wake and disable on synthetic bursts
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from canstack.measure import envelope
from canstack.measure.envelope import EnvelopeError
from canstack.measure.waveform import WaveformError

F0         = 2.4e9
PERIOD     = 1 / F0
PER_PERIOD = 64
RUN        = 300e-9
MUTE_FALLS = 125e-9
TX_FALLS   = 220e-9
MUTED      = 225e-9
STEADY     = 0.8      # V, peak


def burst(level, phase=0.3):
    """A 2.4 GHz carrier over the run whose peak follows LEVEL(time)."""
    time = np.arange(int(round(RUN * F0)) * PER_PERIOD + 1) / (F0 * PER_PERIOD)
    return time, level(time) * np.sin(2 * math.pi * F0 * time + phase)


def db(value):
    return 10 ** (value / 20)


def wake_of(level, final=STEADY, band_db=0.5):
    time, values = burst(level)
    ends, amplitudes = envelope.periods(time, values, F0, 0.0, TX_FALLS)
    return envelope.wake(ends, amplitudes, final, 0.0, TX_FALLS, band_db)


def disable_of(level, final=STEADY):
    time, values = burst(level)
    ends, amplitudes = envelope.periods(time, values, F0, TX_FALLS, RUN)
    return envelope.disable(ends, amplitudes, final, TX_FALLS)


def rising(settles, gap_db=0.5):
    """Exponential rise from MUTE falling that comes within GAP_DB of STEADY at SETTLES."""
    tau = (settles - MUTE_FALLS) / -math.log(1 - db(-gap_db))
    return lambda time: STEADY * np.where(time > MUTE_FALLS,
                                          1 - np.exp(-(time - MUTE_FALLS) / tau), 0.0)


def step(at, gap_db, before=0.0):
    return lambda time: np.where(time >= at, STEADY * db(gap_db), before)


# ------------------------------------------------------------------------------
# Amplitude of each period
# ------------------------------------------------------------------------------

def test_periods_of_a_known_sine():
    time, values = burst(lambda time: np.full_like(time, 0.8))
    ends, amplitudes = envelope.periods(time, values, F0, 0.0, TX_FALLS)
    assert len(ends) == 528
    assert ends[0] == pytest.approx(PERIOD, rel=1e-9)
    assert ends[-1] == pytest.approx(TX_FALLS, rel=1e-9)
    assert np.all(np.abs(amplitudes / 0.8 - 1) < 1e-3)


def test_periods_off_the_sample_grid():
    time, values = burst(lambda time: np.full_like(time, 0.25))
    start = 10.37 * PERIOD
    ends, amplitudes = envelope.periods(time, values, F0, start, start + 20.5 * PERIOD)
    assert len(ends) == 20
    assert ends[-1] == pytest.approx(start + 20 * PERIOD, rel=1e-9)
    assert np.all(np.abs(amplitudes / 0.25 - 1) < 1e-3)


def test_periods_follow_a_step_in_level():
    time, values = burst(step(100e-9, 0.0, before=0.2))
    ends, amplitudes = envelope.periods(time, values, F0, 0.0, 200e-9)
    assert amplitudes[ends < 100e-9 - PERIOD / 2] == pytest.approx(0.2, rel=1e-3)
    assert amplitudes[ends > 100e-9 + PERIOD / 2] == pytest.approx(STEADY, rel=1e-3)


@pytest.mark.parametrize("time, values, start, stop", [
    ([], [], 0.0, 1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0], 0.0, 1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0], 0.0, 1e-9),
    ([0.0, 1e-9, 1e-9, 2e-9], [0.0, 1.0, 1.0, 0.0], 0.0, 1e-9),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0], 0.0, 1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], -1e-12, 1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], 0.0, 2.1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], 0.0, 0.3e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], math.nan, 1e-9),
])
def test_periods_of_garbled_waveforms_fail(time, values, start, stop):
    with pytest.raises(EnvelopeError):
        envelope.periods(np.array(time), np.array(values), F0, start, stop)


def test_periods_window_outside_the_run_fails():
    time, values = burst(lambda time: np.full_like(time, 0.8))
    with pytest.raises(EnvelopeError, match="outside the run"):
        envelope.periods(time, values, F0, 0.0, RUN + PERIOD)


def test_envelope_error_is_a_waveform_error():
    assert issubclass(EnvelopeError, WaveformError)


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

def test_wake_of_an_output_settling_at_150_ns():
    # 150 ns is a period boundary, and the first whole period after it reads settled
    read = wake_of(rising(150e-9))
    assert 150e-9 <= read <= 150e-9 + PERIOD * (1 + 1e-6)


# The mean over a period of a rising envelope lies between its values at the two
# ends. The period holding the crossing may read low, so the reading can lie up to
# two periods after the true crossing, never before it.
@pytest.mark.parametrize("settles", [150.1e-9, 150.2e-9, 150.3e-9, 210e-9])
def test_wake_of_a_rising_output_off_the_period_grid(settles):
    read = wake_of(rising(settles))
    assert settles <= read <= settles + 2 * PERIOD


def test_wake_of_a_slow_output_low_at_200_ns_fails():
    # 1.5 dB low at 200 ns, 1.1 dB low at 220 ns, still rising
    level = lambda time: STEADY * db(-1.5 + (time - 200e-9) * 0.02e9)
    time, values = burst(level)
    ends, amplitudes = envelope.periods(time, values, F0, 0.0, TX_FALLS)
    own = amplitudes[-1]
    assert abs(20 * math.log10(own / STEADY) + 1.1) < 0.01
    # against its own 220 ns level it would read as settled before 200 ns
    assert envelope.wake(ends, amplitudes, own, 0.0, TX_FALLS) < 200e-9
    with pytest.raises(EnvelopeError, match="never within 0.5 dB of the steady output"):
        envelope.wake(ends, amplitudes, STEADY, 0.0, TX_FALLS)


def test_wake_of_a_slow_output_reads_past_200_ns():
    # 1.5 dB low at 200 ns, inside the band from 218 ns
    level = lambda time: STEADY * db(-1.5 + (time - 200e-9) / 18e-9)
    assert abs(wake_of(level) - 218e-9) <= PERIOD


def test_wake_of_feedthrough_fails():
    with pytest.raises(EnvelopeError, match="never within 0.5 dB"):
        wake_of(lambda time: np.full_like(time, STEADY * db(-20)))


def test_wake_reads_the_late_reentry():
    # settled at 150 ns, 2 dB low from 180 to 190 ns
    settle = rising(150e-9)
    level = lambda time: settle(time) * np.where((time > 180e-9) & (time < 190e-9), db(-2), 1.0)
    read = wake_of(level)
    assert 190e-9 <= read <= 190e-9 + 2 * PERIOD


def test_wake_of_an_output_dropping_before_tx_en_falls_fails():
    settle = rising(150e-9)
    with pytest.raises(EnvelopeError, match="never within"):
        wake_of(lambda time: settle(time) * np.where(time > 215e-9, db(-2), 1.0))


@pytest.mark.parametrize("gap_db", [-0.49, 0.49])
def test_wake_just_inside_the_band(gap_db):
    # the step sits on a period boundary, so the first period after it is whole
    assert wake_of(step(140e-9, gap_db)) == pytest.approx(140e-9 + PERIOD, rel=1e-6)


@pytest.mark.parametrize("gap_db", [-0.51, 0.51])
def test_wake_just_outside_the_band_fails(gap_db):
    with pytest.raises(EnvelopeError):
        wake_of(step(140e-9, gap_db))


@pytest.mark.parametrize("ends, amplitudes, final, until", [
    ([], [], STEADY, TX_FALLS),
    ([PERIOD], [STEADY], STEADY, TX_FALLS),
    ([PERIOD, 2 * PERIOD], [STEADY, math.nan], STEADY, 2 * PERIOD),
    ([PERIOD, 2 * PERIOD], [STEADY, STEADY], 0.0, 2 * PERIOD),
    ([PERIOD, 2 * PERIOD], [STEADY, STEADY], -STEADY, 2 * PERIOD),
    ([PERIOD, 2 * PERIOD], [STEADY, STEADY], math.nan, 2 * PERIOD),
    ([PERIOD, 2 * PERIOD], [STEADY, -STEADY], STEADY, 2 * PERIOD),
    ([PERIOD, 3 * PERIOD, 4 * PERIOD], [STEADY] * 3, STEADY, 4 * PERIOD),
    ([PERIOD, 2 * PERIOD], [STEADY, STEADY], STEADY, math.nan),
    ([PERIOD, 2 * PERIOD], [STEADY, STEADY, STEADY], STEADY, 2 * PERIOD),
])
def test_wake_of_garbled_envelopes_fails(ends, amplitudes, final, until):
    with pytest.raises(EnvelopeError):
        envelope.wake(ends, amplitudes, final, 0.0, until)


def test_wake_of_an_envelope_short_of_tx_en_falling_fails():
    time, values = burst(lambda time: np.full_like(time, STEADY))
    ends, amplitudes = envelope.periods(time, values, F0, 0.0, TX_FALLS - 1.5 * PERIOD)
    with pytest.raises(EnvelopeError, match="within one period"):
        envelope.wake(ends, amplitudes, STEADY, 0.0, TX_FALLS)
    ends, amplitudes = envelope.periods(time, values, F0, 0.0, TX_FALLS - 0.5 * PERIOD)
    assert envelope.wake(ends, amplitudes, STEADY, 0.0, TX_FALLS) == pytest.approx(PERIOD)


def test_wake_ignores_periods_after_tx_en_falls():
    level = lambda time: np.where(time < TX_FALLS, STEADY, 0.0)
    time, values = burst(level)
    ends, amplitudes = envelope.periods(time, values, F0, 0.0, RUN)
    assert envelope.wake(ends, amplitudes, STEADY, 0.0, TX_FALLS) == pytest.approx(PERIOD)


# ------------------------------------------------------------------------------
# Disable
# ------------------------------------------------------------------------------

def muting(residue_db):
    """Steady output that falls to RESIDUE_DB below it at MUTED, on a period boundary."""
    return lambda time: np.where(time < MUTED, STEADY, STEADY * db(residue_db))


def test_disable_just_past_20_db():
    assert disable_of(muting(-20.01)) == pytest.approx(MUTED + PERIOD - TX_FALLS, rel=1e-6)


def test_disable_just_short_of_20_db_fails():
    with pytest.raises(EnvelopeError, match="never drops 20"):
        disable_of(muting(-19.99))


def test_disable_of_an_exponential_fall():
    # 20 dB down after tau ln 10
    tau = 2e-9
    level = lambda time: STEADY * np.where(time < MUTED, 1.0, np.exp(-(time - MUTED) / tau))
    expected = MUTED + tau * math.log(10) - TX_FALLS
    assert abs(disable_of(level) - expected) <= PERIOD


def test_disable_of_an_output_that_comes_back_fails():
    level = lambda time: np.where((time > MUTED) & (time < 260e-9), STEADY * db(-30), STEADY)
    with pytest.raises(EnvelopeError, match="rises above that again"):
        disable_of(level)


def test_disable_reads_the_last_drop():
    level = lambda time: np.where(time < MUTED, STEADY,
                                  np.where((time > 240e-9) & (time < 250e-9), STEADY * db(-10),
                                           STEADY * db(-30)))
    assert 30e-9 <= disable_of(level) <= 30e-9 + 2 * PERIOD


@pytest.mark.parametrize("ends, amplitudes, final, start", [
    ([], [], STEADY, TX_FALLS),
    ([PERIOD, 2 * PERIOD], [0.0, math.nan], STEADY, 0.0),
    ([PERIOD, 2 * PERIOD], [0.0, 0.0], 0.0, 0.0),
    ([PERIOD, 2 * PERIOD], [0.0, 0.0], STEADY, math.nan),
    ([PERIOD, 2 * PERIOD], [0.0, 0.0], STEADY, 3 * PERIOD),
    ([2 * PERIOD, PERIOD], [0.0, 0.0], STEADY, 0.0),
])
def test_disable_of_garbled_envelopes_fails(ends, amplitudes, final, start):
    with pytest.raises(EnvelopeError):
        envelope.disable(ends, amplitudes, final, start)
