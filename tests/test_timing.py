# ------------------------------------------------------------------------------
# tests/test_timing.py
# Crossings, dead times and on-fractions against hand calculations
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from canstack.measure import timing

PERIOD = 400e-12
TIME = np.linspace(0, 4 * PERIOD, 40001)


def square(delay_rise, delay_fall, low=0.0, high=1.0, edge=20e-12):
    """High from DELAY_RISE to PERIOD/2 + DELAY_FALL of every period, linear edges of EDGE."""
    phase = np.mod(TIME, PERIOD)
    rising = np.clip((phase - delay_rise) / edge + 0.5, 0, 1)
    falling = np.clip((phase - PERIOD / 2 - delay_fall) / edge + 0.5, 0, 1)
    return low + (high - low) * (rising - falling)


def test_crossings_of_a_ramp():
    values = square(100e-12, 0)
    times = timing.crossings(TIME, values, 0.5, True, 0, 4 * PERIOD)
    assert times == pytest.approx(100e-12 + PERIOD * np.arange(4), abs=1e-14)
    falls = timing.crossings(TIME, values, 0.5, False, 0, 4 * PERIOD)
    assert falls == pytest.approx(PERIOD / 2 + PERIOD * np.arange(4), abs=1e-14)


def test_dead_times_sign_and_edges():
    # pMOS gate turns off 10 ps before the nMOS turns on, on again 25 ps after it turns off
    gate_p = square(90e-12, 25e-12)
    gate_n = square(100e-12, 0)
    dead = timing.dead_times(TIME, gate_n, 0.5, gate_p, 0.5, PERIOD, 3 * PERIOD, PERIOD)
    assert dead["rise"] == pytest.approx([10e-12] * 2, abs=1e-14)
    assert dead["fall"] == pytest.approx([25e-12] * 2, abs=1e-14)


def test_overlapping_drives_give_negative_dead_time():
    gate_p = square(110e-12, -5e-12)
    gate_n = square(100e-12, 0)
    dead = timing.dead_times(TIME, gate_n, 0.5, gate_p, 0.5, PERIOD, 3 * PERIOD, PERIOD)
    assert dead["rise"] == pytest.approx([-10e-12] * 2, abs=1e-14)
    assert dead["fall"] == pytest.approx([-5e-12] * 2, abs=1e-14)
    overlap = timing.overlap(TIME, gate_n, 0.5, gate_p, 0.5, PERIOD, 3 * PERIOD)
    assert overlap == pytest.approx(2 * 15e-12, abs=0.2e-12)


def test_no_overlap_just_apart():
    gate_p = square(99e-12, 1e-12)
    gate_n = square(100e-12, 0)
    assert timing.overlap(TIME, gate_n, 0.5, gate_p, 0.5, PERIOD, 3 * PERIOD) == 0
    dead = timing.dead_times(TIME, gate_n, 0.5, gate_p, 0.5, PERIOD, 3 * PERIOD, PERIOD)
    assert min(dead["rise"].min(), dead["fall"].min()) > 0


def test_low_fraction_against_hand():
    # low from PERIOD/2 + 30 ps to PERIOD + 60 ps: (PERIOD/2 + 30 ps) a period
    values = square(60e-12, 30e-12)
    fraction = timing.low_fraction(TIME, values, 0.5, PERIOD, 3 * PERIOD)
    assert fraction == pytest.approx((PERIOD / 2 + 60e-12 - 30e-12) / PERIOD, abs=1e-3)


def test_low_fraction_against_a_moving_level():
    values = square(0, 0)
    level = np.full_like(TIME, 0.5)
    assert timing.low_fraction(TIME, values, level, PERIOD, 3 * PERIOD) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    values = order * np.linspace(-1, 1, len(TIME))
    assert timing.extreme(TIME, values, 0, TIME[-1], True) == pytest.approx(1)
    assert timing.extreme(TIME, values, 0, TIME[-1], False) == pytest.approx(-1)
    assert timing.peak_to_peak(TIME, values, 0, TIME[-1]) == pytest.approx(2)


def test_window_outside_run_fails():
    with pytest.raises(timing.TimingError):
        timing.low_fraction(TIME, square(0, 0), 0.5, PERIOD, 5 * PERIOD)
    with pytest.raises(timing.TimingError):
        timing.extreme(TIME, square(0, 0), 2 * PERIOD, PERIOD, True)


def test_flat_waveform_fails():
    flat = np.zeros_like(TIME)
    with pytest.raises(timing.TimingError):
        timing.dead_times(TIME, flat, 0.5, square(0, 0), 0.5, PERIOD, 3 * PERIOD, PERIOD)


def test_unmatched_crossing_fails():
    # the pMOS gate switches once a period late by more than half a period
    gate_p = np.where(TIME < 2.5 * PERIOD, 1.0, 0.0)
    with pytest.raises(timing.TimingError):
        timing.dead_times(TIME, square(100e-12, 0), 0.5, gate_p, 0.5, PERIOD, 3 * PERIOD, PERIOD)
