# ------------------------------------------------------------------------------
# tests/test_sweep_bench.py
# Outphasing sweep: deck values, figures and the plot's reader
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sweep  # noqa: E402
import sweep_plot  # noqa: E402
from canstack.measure import outphase  # noqa: E402
from canstack.measure.waveform import WaveformError  # noqa: E402

F0     = 2.4e9
PERIOD = 1 / F0
VALUES = {"f0": F0, "edge": 30e-12, "first_periods": 24, "steps": 3, "step_periods": 20,
          "ramp_periods": 2, "window_periods": 8}
ANGLES = [0.0, 90.0, 140.0]


def deck(**changes):
    values = dict(VALUES, **{f"angle_{index}": angle for index, angle in enumerate(ANGLES)})
    values.update(changes)
    return "title\n" + "".join(f".param {name} = {value:g}\n" for name, value in values.items()
                               if value is not None)


# ------------------------------------------------------------------------------
# Deck values
# ------------------------------------------------------------------------------

def test_settings_from_the_deck():
    values, angles = sweep.settings(deck())
    assert angles == ANGLES
    assert values["steps"] == 3


def test_the_committed_deck_reaches_10_db_in_six_steps_or_more():
    values, angles = sweep.settings(open(sweep.DECK).read())
    assert len(angles) >= 6
    assert math.cos(math.radians(angles[-1]) / 2) < 10 ** (-10 / 20)


@pytest.mark.parametrize("changes, words", [
    ({"steps": 4}, "no angle_3"),
    ({"angle_3": 150}, "beyond"),
    ({"angle_0": 10}, "saturation"),
    ({"window_periods": 19}, "do not fit"),
    ({"step_periods": 20.5}, "whole number"),
    ({"ramp_periods": None}, "ramp_periods"),
    ({"steps": 1}, "two or more"),
])
def test_bad_deck_values_fail(changes, words):
    with pytest.raises(sweep.SweepError, match=words):
        sweep.settings(deck(**changes))


def test_window_ends_with_each_step():
    starts = sweep.windows(VALUES)
    assert starts == pytest.approx([(24 + 12) * PERIOD, (24 + 32) * PERIOD, (24 + 52) * PERIOD])


def test_inputs_hold_each_angle_in_its_window():
    text = sweep.inputs(VALUES, ANGLES)
    assert text.startswith("VRFP RFIN_P VSS PWL(") and "\nVRFN RFIN_N VSS PWL(" in text
    table = synthetic()
    for start, angle in zip(sweep.windows(VALUES), ANGLES):
        assert measured_angle(table, start) == pytest.approx(angle, abs=0.1)


# ------------------------------------------------------------------------------
# Figures on a synthetic run
# ------------------------------------------------------------------------------

def synthetic(phases=(0.0, -10.0, -6.0), amplitudes=(1.3, 0.9, 0.5), step=PERIOD / 64):
    """A sweep run whose output holds AMPLITUDES and PHASES (deg, against the inputs) per step."""
    stop = (VALUES["first_periods"] + VALUES["steps"] * VALUES["step_periods"]) * PERIOD + 10e-12
    time = np.arange(int(round(stop / step)) + 1) * step
    offset = VALUES["first_periods"] * PERIOD
    step_phase, step_angle = outphase.sweep(F0, np.radians(ANGLES), VALUES["step_periods"],
                                            VALUES["ramp_periods"])
    lead, lag = outphase.edges(F0, lambda t: step_phase(t - offset), lambda t: step_angle(t - offset),
                               0.0, stop)
    rfin_p = outphase.levels(lead, VALUES["edge"], time, 1.2)
    rfin_n = outphase.levels(lag, VALUES["edge"], time, 1.2)

    # RFIN_P's fundamental is -sin at angle 0, so the inputs' mean phase is +90 degrees
    index = np.clip(((time / PERIOD - VALUES["first_periods"]) // VALUES["step_periods"]).astype(int),
                    0, VALUES["steps"] - 1)
    amplitude = np.asarray(amplitudes)[index]
    shift = np.radians(np.asarray(phases))[index]
    rfout = amplitude * np.cos(2 * math.pi * F0 * time + math.pi / 2 + shift)
    side = 0.02 * np.cos(2 * math.pi * F0 * time)
    return {
        "time": time, "rfout": rfout, "vss": np.zeros_like(time),
        "rfin_p": rfin_p, "rfin_n": rfin_n,
        "vddpad": np.full_like(time, 3.3), "vvdd#branch": np.full_like(time, -0.012),
        "vddlpad": np.full_like(time, 1.2), "vvddl#branch": np.full_like(time, -0.007),
        "en": np.full_like(time, 1.2), "pre": np.zeros_like(time), "mute": np.zeros_like(time),
        **{f"{name}#branch": np.zeros_like(time) for name in ("vrfp", "vrfn", "ven", "vpre", "vmute")},
        "outp": 1.65 + rfout, "outn": 1.65 - rfout,
        "vsidea#branch": side, "vsideb#branch": 0.5 * side,
    }


def measured_angle(table, start):
    from canstack.measure import phase
    stop = start + VALUES["window_periods"] * PERIOD
    lead = phase.phase_deg(table["time"], table["rfin_p"], F0, start, stop)
    lag = phase.phase_deg(table["time"], table["rfin_n"], F0, start, stop)
    return phase.wrap(lead - lag - 180.0)


def crossings_log(phases):
    """Log lines of the deck's crossing measures for output PHASES against the inputs."""
    lines = []
    for index, (start, shift) in enumerate(zip(sweep.windows(VALUES), phases)):
        # cos(w t + 90 + shift) rises through 0 where w t = -180 - shift, modulo 360
        cycles = ((-180.0 - shift) / 360.0) % 1.0
        moment = (math.ceil(start * F0 - cycles) + cycles) / F0
        lines.append(f"cross_{index}             =  {moment:.9e}")
    return "\n".join(lines) + "\n"


def test_figures_of_a_known_sweep():
    phases = (0.0, -10.0, -6.0)
    lines, summary = sweep.measure(synthetic(phases), VALUES, ANGLES, crossings_log(phases))
    assert len(lines) == 3
    assert summary["am_pm_deg"] == pytest.approx(10.0, abs=0.05)
    assert summary["am_pm_step"] == 1
    assert summary["am_pm_crossing_deg"] == pytest.approx(-10.0, abs=0.05)
    assert summary["am_pm_check_deg"] < 0.05
    assert summary["backoff_range_db"] == pytest.approx(20 * math.log10(1.3 / 0.5), abs=0.01)
    assert "i_even_ma" in lines[1] and "p_side_b_mw" in lines[1]


@pytest.mark.parametrize("phases, worst, step", [((0.0, -10.0, 7.0), 10.0, 1), ((0.0, 7.0, -10.0), 10.0, 2),
                                                 ((0.0, 4.0, 9.0), 9.0, 2), ((0.0, 9.0, 4.0), 9.0, 1)])
def test_largest_change_whichever_step_and_sign(phases, worst, step):
    _, summary = sweep.measure(synthetic(phases), VALUES, ANGLES, crossings_log(phases))
    assert summary["am_pm_deg"] == pytest.approx(worst, abs=0.05)
    assert summary["am_pm_step"] == step


def test_crossings_of_a_swapped_sign_show():
    phases = (0.0, -10.0, -6.0)
    _, summary = sweep.measure(synthetic(phases), VALUES, ANGLES, crossings_log((0.0, 10.0, 6.0)))
    assert summary["am_pm_check_deg"] == pytest.approx(20.0, abs=0.1)


def test_crossings_of_half_the_change_show():
    phases = (0.0, -10.0, -6.0)
    _, summary = sweep.measure(synthetic(phases), VALUES, ANGLES, crossings_log((0.0, -5.0, -3.0)))
    assert summary["am_pm_check_deg"] == pytest.approx(5.0, abs=0.1)


def test_missing_crossing_fails():
    phases = (0.0, -10.0, -6.0)
    log = crossings_log(phases).replace("cross_2", "other")
    with pytest.raises(sweep.SweepError, match="cross_2"):
        sweep.measure(synthetic(phases), VALUES, ANGLES, log)


def test_missing_side_current_fails():
    table = synthetic()
    del table["vsideb#branch"]
    with pytest.raises(WaveformError):
        sweep.measure(table, VALUES, ANGLES, crossings_log((0.0, -10.0, -6.0)))


def test_run_too_short_fails():
    table = synthetic()
    keep = table["time"] < sweep.windows(VALUES)[-1] + PERIOD
    with pytest.raises(WaveformError):
        sweep.measure({name: values[keep] for name, values in table.items()}, VALUES, ANGLES,
                      crossings_log((0.0, -10.0, -6.0)))


# ------------------------------------------------------------------------------
# Plot reader
# ------------------------------------------------------------------------------

STEPS = """\
step 0: angle 0 deg, pout_dbm 12.38, efficiency_pct 34.3, backoff_db 0, phase_deg 0
step 1: angle 90 deg, pout_dbm 10.46, efficiency_pct 20.2, backoff_db 1.93, phase_deg -12.98
am_pm_deg = 12.98
"""


def test_plot_reads_the_steps():
    values = sweep_plot.steps(STEPS)
    assert [step["angle_deg"] for step in values] == [0.0, 90.0]
    assert values[1]["phase_deg"] == pytest.approx(-12.98)


@pytest.mark.parametrize("text, words", [
    (STEPS.replace("step 1:", "step 2:"), "out of order"),
    (STEPS.replace("phase_deg -12.98", "phase_deg x"), "not a name and a number"),
    (STEPS.replace(", phase_deg -12.98", ""), "lacks phase_deg"),
    (STEPS.splitlines()[0], "fewer than two"),
])
def test_plot_refuses_a_garbled_log(text, words):
    with pytest.raises(sweep_plot.PlotError, match=words):
        sweep_plot.steps(text)
