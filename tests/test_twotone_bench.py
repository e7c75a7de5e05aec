# ------------------------------------------------------------------------------
# tests/test_twotone_bench.py
# Two-tone test: deck values, inputs and figures
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import twotone  # noqa: E402
from canstack.measure.waveform import WaveformError  # noqa: E402

F0     = 2.4e9
PERIOD = 1 / F0
VALUES = {"f0": F0, "edge": 30e-12, "tone_spacing": 25e6, "backoff_db": 4, "envelope_peak": 0.763,
          "saturated_periods": 40, "settle": 20e-9, "repeat": 80e-9, "repeats": 1}


def deck(**changes):
    values = dict(VALUES, **changes)
    return "title\n" + "".join(f".param {name} = {value:g}\n" for name, value in values.items()
                               if value is not None)


# ------------------------------------------------------------------------------
# Deck values and inputs
# ------------------------------------------------------------------------------

def test_settings_from_the_deck():
    assert twotone.settings(deck())["envelope_peak"] == pytest.approx(0.763)
    assert twotone.settings(open(twotone.DECK).read())["repeat"] == pytest.approx(80e-9)


@pytest.mark.parametrize("changes, words", [
    ({"envelope_peak": 1.01}, "envelope_peak"),
    ({"envelope_peak": 0}, "envelope_peak"),
    ({"repeats": 1.5}, "whole number"),
    ({"saturated_periods": 31}, "settle"),
    ({"settle": 20.1e-9}, "whole number of carrier periods"),
    ({"tone_spacing": None}, "tone_spacing"),
])
def test_bad_deck_values_fail(changes, words):
    with pytest.raises(twotone.TwoToneError, match=words):
        twotone.settings(deck(**changes))


def test_inputs_are_the_pout_pair_before_the_ramp():
    text = twotone.inputs(VALUES)
    first = text.split("\n+")[0]
    assert first.startswith("VRFP RFIN_P VSS PWL(0 0 193.3333p 0 223.3333p {vddl}")
    assert "\nVRFN RFIN_N VSS PWL(0 {vddl} 193.3333p {vddl} 223.3333p 0" in text


# ------------------------------------------------------------------------------
# Figures on a synthetic run
# ------------------------------------------------------------------------------

def synthetic(cubic=-0.08, saturated=1.3, amplitude=0.45, step=PERIOD / 32, extra=None):
    """A run whose output is saturated, then two tones through y = x + CUBIC x^3."""
    start = twotone.tones_start(VALUES)
    stop = start + VALUES["settle"] + VALUES["repeat"] + 10e-12
    time = np.arange(int(round(stop / step)) + 1) * step
    low, high = F0 - 12.5e6, F0 + 12.5e6
    tones = amplitude * (np.cos(2 * math.pi * low * time) + np.cos(2 * math.pi * high * time))
    shaped = tones + cubic * tones ** 3
    if extra is not None:
        shaped = shaped + extra * np.cos(2 * math.pi * (2 * high - low) * time)
    rfout = np.where(time < start, saturated * np.cos(2 * math.pi * F0 * time), shaped)
    zeros = np.zeros_like(time)
    return {
        "time": time, "rfout": rfout, "vss": zeros,
        "vddpad": np.full_like(time, 3.3), "vvdd#branch": np.full_like(time, -0.012),
        "vddlpad": np.full_like(time, 1.2), "vvddl#branch": np.full_like(time, -0.007),
        "rfin_p": zeros, "rfin_n": zeros, "en": zeros, "pre": zeros, "mute": zeros,
        **{f"{name}#branch": zeros for name in ("vrfp", "vrfn", "ven", "vpre", "vmute")},
    }


def closed_form_dbc(cubic, amplitude):
    """IMD3 of two equal tones of AMPLITUDE through y = x + CUBIC x^3."""
    product = 0.75 * abs(cubic) * amplitude ** 3
    tone = abs(amplitude + 2.25 * cubic * amplitude ** 3)
    return 20 * math.log10(product / tone)


def test_imd3_of_a_cubic_and_the_backoff():
    figures = twotone.measure(synthetic(), VALUES)
    assert figures["imd3_dbc"] == pytest.approx(closed_form_dbc(-0.08, 0.45), abs=0.3)
    assert figures["imd3_check_db"] < 0.05
    assert figures["imd3_low_dbc"] == pytest.approx(figures["imd3_high_dbc"], abs=0.05)

    # the two tones' mean power against the saturated carrier's
    tones = 0.45 + 2.25 * -0.08 * 0.45 ** 3
    products = 0.75 * 0.08 * 0.45 ** 3
    average = (2 * tones ** 2 + 2 * products ** 2) / 2
    assert figures["backoff_db"] == pytest.approx(10 * math.log10(1.3 ** 2 / 2 / average), abs=0.05)
    assert figures["backoff_target_db"] == 4


# the cubic's products are negative, so a negative term raises the upper one and a
# positive one lowers it below the lower product
@pytest.mark.parametrize("extra, worse", [(-0.01, "high"), (0.01, "low")])
def test_the_larger_product_is_reported(extra, worse):
    figures = twotone.measure(synthetic(extra=extra), VALUES)
    assert figures["imd3_dbc"] == pytest.approx(figures[f"imd3_{worse}_dbc"])
    assert figures["imd3_high_dbc"] != pytest.approx(figures["imd3_low_dbc"], abs=0.5)


def test_lower_product_when_it_is_the_larger():
    table = synthetic()
    start = twotone.tones_start(VALUES)
    low, high = F0 - 12.5e6, F0 + 12.5e6
    table["rfout"] = table["rfout"] + np.where(table["time"] < start, 0.0,
                                               -0.01 * np.cos(2 * math.pi * (2 * low - high) * table["time"]))
    figures = twotone.measure(table, VALUES)
    assert figures["imd3_dbc"] == pytest.approx(figures["imd3_low_dbc"])
    assert figures["imd3_low_dbc"] > figures["imd3_high_dbc"] + 0.5


def test_run_short_of_a_whole_repeat_fails():
    table = synthetic()
    keep = table["time"] < twotone.tones_start(VALUES) + VALUES["settle"] + 40e-9
    with pytest.raises(WaveformError):
        twotone.measure({name: values[keep] for name, values in table.items()}, VALUES)


def test_missing_output_fails():
    table = synthetic()
    del table["rfout"]
    with pytest.raises(WaveformError):
        twotone.measure(table, VALUES)


def test_garbled_output_fails():
    table = synthetic()
    table["rfout"] = table["rfout"].copy()
    table["rfout"][len(table["rfout"]) // 2] = np.nan
    with pytest.raises(WaveformError):
        twotone.measure(table, VALUES)
