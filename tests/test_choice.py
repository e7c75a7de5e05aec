# ------------------------------------------------------------------------------
# tests/test_choice.py
# Choice of the best sweep point
# ------------------------------------------------------------------------------

import math

import pytest

from canstack.sizing import choice
from canstack.sizing.choice import ChoiceError

POUT_MIN = 14.0
EFFICIENCY_MIN = 30.0


def point(pout_dbm, efficiency_total_pct):
    return {"pout_dbm": pout_dbm, "efficiency_total_pct": efficiency_total_pct}


def pick(*results):
    return choice.best(list(results), POUT_MIN, EFFICIENCY_MIN)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_margin_takes_the_smaller():
    assert choice.margin(point(15.0, 33.0), POUT_MIN, EFFICIENCY_MIN) == pytest.approx(1.0)
    assert choice.margin(point(15.0, 36.0), POUT_MIN, EFFICIENCY_MIN) == pytest.approx(1.0)
    assert choice.margin(point(15.0, 31.5), POUT_MIN, EFFICIENCY_MIN) == pytest.approx(0.5)
    assert choice.margin(point(13.0, 40.0), POUT_MIN, EFFICIENCY_MIN) == pytest.approx(-1.0)


# ------------------------------------------------------------------------------
# Points that meet Pout
# ------------------------------------------------------------------------------

def test_highest_efficiency_wins_in_both_orders():
    assert pick(point(14.5, 42.0), point(17.0, 38.0)) == 0
    assert pick(point(17.0, 38.0), point(14.5, 42.0)) == 1


def test_pout_limit():
    assert pick(point(POUT_MIN, 40.0), point(18.0, 35.0)) == 0
    assert pick(point(POUT_MIN - 0.001, 40.0), point(18.0, 35.0)) == 1
    assert pick(point(18.0, 35.0), point(POUT_MIN - 0.001, 40.0)) == 0


def test_tie_keeps_the_earlier():
    assert pick(point(15.0, 40.0), point(16.0, 40.0)) == 0
    assert pick(point(16.0, 40.0), point(15.0, 40.0), point(12.0, 50.0)) == 0


# ------------------------------------------------------------------------------
# Fallback when none meets Pout
# ------------------------------------------------------------------------------

def test_fallback_largest_margin_in_both_orders():
    assert pick(point(13.5, 40.0), point(13.0, 40.0)) == 0
    assert pick(point(13.0, 40.0), point(13.5, 40.0)) == 1


def test_fallback_weighs_efficiency():
    # margins are -2 and -1, so the lower Pout wins
    assert pick(point(13.9, 24.0), point(13.0, 40.0)) == 1
    assert pick(point(13.0, 40.0), point(13.9, 24.0)) == 0


def test_fallback_tie_keeps_the_earlier():
    assert pick(point(13.0, 40.0), point(13.0, 45.0)) == 0
    assert pick(point(13.0, 27.0), point(13.5, 27.0)) == 0


# ------------------------------------------------------------------------------
# Garbled sweeps
# ------------------------------------------------------------------------------

def test_empty_sweep_fails():
    with pytest.raises(ChoiceError):
        choice.best([], POUT_MIN, EFFICIENCY_MIN)


@pytest.mark.parametrize("bad", [
    {"efficiency_total_pct": 40.0},
    {"pout_dbm": 15.0},
    point(None, 40.0),
    point("15", 40.0),
    point(15.0, math.nan),
    point(math.inf, 40.0),
])
def test_garbled_result_fails(bad):
    with pytest.raises(ChoiceError):
        pick(point(15.0, 40.0), bad)


def test_nan_pout_minimum_fails():
    with pytest.raises(ChoiceError):
        choice.best([point(13.0, 40.0), point(18.0, 45.0)], math.nan, EFFICIENCY_MIN)
