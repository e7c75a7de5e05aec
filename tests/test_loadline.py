# ------------------------------------------------------------------------------
# tests/test_loadline.py
# Push-pull load resistance against hand figures
# ------------------------------------------------------------------------------

import math

import pytest

from canstack.sizing import loadline
from canstack.sizing.loadline import LoadLineError


def test_fundamental_of_a_square_wave():
    assert loadline.fundamental(3.3, 0) == pytest.approx(4 / math.pi * 1.65)
    assert loadline.fundamental(3.3, 0.3) == pytest.approx(4 / math.pi * 1.35)


def test_knee_limit():
    just_below = math.nextafter(1.65, 0)
    assert loadline.fundamental(3.3, just_below) > 0
    with pytest.raises(LoadLineError):
        loadline.fundamental(3.3, 1.65)


@pytest.mark.parametrize("vdd, vknee", [(3.3, -1e-6), (0, 0), (-3.3, 0), (math.nan, 0.3),
                                        (3.3, math.nan)])
def test_bad_supply_or_knee_fails(vdd, vknee):
    with pytest.raises(LoadLineError):
        loadline.fundamental(vdd, vknee)


def test_load_resistance_by_hand():
    hand = (2 * 4 / math.pi * (1.65 - 0.3)) ** 2 / (2 * 26e-3)
    rl = loadline.load_resistance(3.3, 0.3, 26e-3)
    assert rl == pytest.approx(hand, rel=1e-9)
    assert rl == pytest.approx(227.3, abs=0.1)


def test_output_power_inverts_load_resistance():
    for loss_db in (0.0, 1.0, 2.5):
        rl = loadline.load_resistance(3.3, 0.3, 26e-3, loss_db)
        assert loadline.output_power(3.3, 0.3, rl, loss_db) == pytest.approx(26e-3)


def test_loss_raises_power_at_the_outputs():
    lossless = loadline.load_resistance(3.3, 0.3, 26e-3)
    lossy = loadline.load_resistance(3.3, 0.3, 26e-3, loss_db=1.0)
    assert lossless / lossy == pytest.approx(10 ** 0.1)
    at_outputs = loadline.output_power(3.3, 0.3, lossy)
    assert at_outputs == pytest.approx(26e-3 * 10 ** 0.1)


def test_loss_limit():
    assert loadline.load_resistance(3.3, 0.3, 26e-3, 0.0) > 0
    with pytest.raises(LoadLineError):
        loadline.load_resistance(3.3, 0.3, 26e-3, -1e-9)


@pytest.mark.parametrize("power_w", [0, -26e-3, math.nan, math.inf])
def test_bad_power_fails(power_w):
    with pytest.raises(LoadLineError):
        loadline.load_resistance(3.3, 0.3, power_w)


@pytest.mark.parametrize("loss_db", [math.nan, math.inf])
def test_bad_loss_fails(loss_db):
    with pytest.raises(LoadLineError):
        loadline.load_resistance(3.3, 0.3, 26e-3, loss_db)


@pytest.mark.parametrize("rl", [0, -227.0, math.nan, math.inf])
def test_bad_load_fails(rl):
    with pytest.raises(LoadLineError):
        loadline.output_power(3.3, 0.3, rl)


@pytest.mark.parametrize("loss_db", [-1.0, math.nan])
def test_output_power_bad_loss_fails(loss_db):
    with pytest.raises(LoadLineError):
        loadline.output_power(3.3, 0.3, 227.0, loss_db)
