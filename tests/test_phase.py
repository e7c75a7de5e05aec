# ------------------------------------------------------------------------------
# tests/test_phase.py
# Phase of a fundamental and AM-PM
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from canstack.measure import phase
from canstack.measure.waveform import WaveformError

F0     = 2.4e9
PERIOD = 1 / F0
START  = 3 * PERIOD
STOP   = 11 * PERIOD


def raw_time(periods=12, step=1e-12, seed=7):
    """Non-uniform points about STEP apart, as a transient writes them."""
    generator = np.random.default_rng(seed)
    time = np.arange(0, periods * PERIOD, step)
    time[1:-1] += generator.uniform(-0.3, 0.3, len(time) - 2) * step
    return np.append(time, periods * PERIOD)


def carrier(time, degrees, amplitude=1.0):
    # a square-ish shape, so the harmonics must not move the phase
    angle = 2 * math.pi * F0 * time + math.radians(degrees)
    return amplitude * (np.cos(angle) + 0.3 * np.cos(3 * angle) + 0.1 * np.sin(2 * angle)) + 0.4


# ------------------------------------------------------------------------------
# Known shifts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [37.3, -52.1, 0.0, 179.5, -179.5])
def test_known_shift_against_a_reference_waveform(shift):
    time = raw_time()
    reference = carrier(time, 20.0, 0.7)
    signal = carrier(time, 20.0 + shift, 1.3)
    assert phase.phase_deg(time, signal, F0, START, STOP, reference) == pytest.approx(shift, abs=0.1)


def test_a_lead_reads_positive_and_a_lag_negative():
    time = raw_time()
    reference = np.cos(2 * math.pi * F0 * time)
    early = np.cos(2 * math.pi * F0 * (time + 0.1 * PERIOD))
    late = np.cos(2 * math.pi * F0 * (time - 0.1 * PERIOD))
    assert phase.phase_deg(time, early, F0, START, STOP, reference) == pytest.approx(36, abs=0.1)
    assert phase.phase_deg(time, late, F0, START, STOP, reference) == pytest.approx(-36, abs=0.1)


@pytest.mark.parametrize("start", [START, START + 0.37 * PERIOD])
def test_known_phase_against_a_number(start):
    time = raw_time()
    signal = carrier(time, 63.0)
    stop = start + 8 * PERIOD
    assert phase.phase_deg(time, signal, F0, start, stop) == pytest.approx(63, abs=0.1)
    assert phase.phase_deg(time, signal, F0, start, stop, 60.0) == pytest.approx(3, abs=0.1)
    assert phase.phase_deg(time, signal, F0, start, stop, -120.0) == pytest.approx(-177, abs=0.1)


def test_wrap():
    values = phase.wrap([180, -180, 190, -190, 540, 0, -179.9])
    assert list(values) == pytest.approx([180, 180, -170, 170, 180, 0, -179.9])


# ------------------------------------------------------------------------------
# Windows and waveforms that fail
# ------------------------------------------------------------------------------

def test_window_just_past_whole_periods_fails():
    time = raw_time()
    signal = carrier(time, 10.0)
    phase.phase_deg(time, signal, F0, START, START + 8 * PERIOD)
    with pytest.raises(WaveformError):
        phase.phase_deg(time, signal, F0, START, START + (8 + 1e-4) * PERIOD)
    with pytest.raises(WaveformError):
        phase.phase_deg(time, signal, F0, START, START + 7.5 * PERIOD)
    with pytest.raises(WaveformError):
        phase.phase_deg(time, signal, F0, START, START)


def test_window_outside_the_run_fails():
    time = raw_time()
    signal = carrier(time, 10.0)
    with pytest.raises(WaveformError):
        phase.phase_deg(time, signal, F0, 6 * PERIOD, 14 * PERIOD)


def garbled():
    time = raw_time()
    signal = carrier(time, 10.0)
    cases = []
    bad = signal.copy()
    bad[100] = np.nan
    cases.append((time, bad))
    bad_time = time.copy()
    bad_time[200] = bad_time[198]
    cases.append((bad_time, signal))
    cases.append((time[::-1], signal))
    cases.append((np.array([]), np.array([])))
    cases.append((time, signal[:-1]))
    cases.append((None, signal))
    cases.append((time, ["a"] * len(time)))
    return cases


@pytest.mark.parametrize("time, signal", garbled())
def test_garbled_waveform_fails(time, signal):
    with pytest.raises(WaveformError):
        phase.phase_deg(time, signal, F0, START, STOP)


@pytest.mark.parametrize("index", range(5))
def test_garbled_reference_fails(index):
    time = raw_time()
    signal = carrier(time, 10.0)
    reference = carrier(time, 0.0)
    references = [reference[:-1], np.where(time > 5 * PERIOD, np.nan, reference),
                  np.zeros_like(time), "ten", math.nan]
    with pytest.raises(WaveformError):
        phase.phase_deg(time, signal, F0, START, STOP, references[index])


def test_signal_without_a_fundamental_fails():
    time = raw_time()
    with pytest.raises(WaveformError):
        phase.phase_deg(time, np.full_like(time, 0.8), F0, START, STOP)
    with pytest.raises(WaveformError):
        phase.phase_deg(time, np.cos(4 * math.pi * F0 * time), F0, START, STOP)


@pytest.mark.parametrize("frequency", [0.0, -F0, math.nan])
def test_bad_frequency_fails(frequency):
    time = raw_time()
    with pytest.raises(WaveformError):
        phase.phase_deg(time, carrier(time, 0.0), frequency, START, STOP)


# ------------------------------------------------------------------------------
# AM-PM
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phases, change", [
    ([0, 5, -15], 15),
    ([0, -15, 5], 15),
    ([0, 15, -5], 15),
    ([0, -5, 15], 15),
    ([12, 12.5, 11], 1),
    ([12, 11, 12.5], 1),
    ([0, 0], 0),
])
def test_am_pm_largest_change(phases, change):
    assert phase.am_pm(phases) == pytest.approx(change)


@pytest.mark.parametrize("phases, change", [
    ([175, -175, 170], 10),
    ([-175, 175], 10),
    ([179, -178, -179.5], 3),
    ([179, -179.5, -178], 3),
    ([10, -170], 180),
])
def test_am_pm_across_the_wrap(phases, change):
    assert phase.am_pm(phases) == pytest.approx(change)


@pytest.mark.parametrize("phases", [[], [3.0], [0, math.nan], [0, math.inf], None, ["a", "b"],
                                    [[0, 1], [2, 3]]])
def test_am_pm_bad_list_fails(phases):
    with pytest.raises(WaveformError):
        phase.am_pm(phases)
