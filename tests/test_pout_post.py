# ------------------------------------------------------------------------------
# tests/test_pout_post.py
# Diagnostics and supply check of the pout post script
# ------------------------------------------------------------------------------

import importlib.util
import math
import os

import numpy as np
import pytest

from canstack.measure.waveform import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("pout_post", os.path.join(ROOT, "benches", "pout.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

F0     = post.F0
PERIOD = post.PERIOD


def table(gate_a_high=3.28, gate_b_high=3.25, ripple=0.04, even=0.0):
    """Second-window waveforms with known gate highs, VDDL ripple and even-mode H2."""
    time = np.linspace(0, post.STOP + PERIOD, 60001)
    phase = 2 * math.pi * F0 * time
    square = np.sign(np.sin(phase))
    vdd = np.full_like(time, 3.3)
    vss = 0.05 * np.sin(2 * phase)
    values = {
        "time": time, "vdd": vdd, "vss": vss,
        "xdut.gpa": gate_a_high - 0.5 + 0.5 * square,
        "xdut.gpb": gate_b_high - 0.5 - 0.5 * square,
        "xdut.vddlg": vss + 1.2 + ripple / 2 * np.sin(phase),
        "outp": 1.65 + 1.0 * np.sin(phase) + even * np.sin(2 * phase),
        "outn": 1.65 - 1.0 * np.sin(phase) + even * np.sin(2 * phase),
    }
    return values


# ------------------------------------------------------------------------------
# Diagnostics
# ------------------------------------------------------------------------------

def test_gate_high_against_vdd_each_side():
    values = post.diagnostics(table(gate_a_high=3.28, gate_b_high=3.25))
    assert values["gate_high_a_mv"] == pytest.approx(-20, abs=0.5)
    assert values["gate_high_b_mv"] == pytest.approx(-50, abs=0.5)

    # the sides are not swapped
    values = post.diagnostics(table(gate_a_high=3.25, gate_b_high=3.28))
    assert values["gate_high_a_mv"] == pytest.approx(-50, abs=0.5)
    assert values["gate_high_b_mv"] == pytest.approx(-20, abs=0.5)


def test_gate_above_vdd_is_positive():
    values = post.diagnostics(table(gate_a_high=3.35))
    assert values["gate_high_a_mv"] == pytest.approx(50, abs=0.5)


def test_vddl_ripple_is_peak_to_peak_against_vss():
    # the VSS bounce of 0.1 V peak to peak must not count
    assert post.diagnostics(table(ripple=0.04))["vddl_ripple_mv"] == pytest.approx(40, abs=0.5)
    assert post.diagnostics(table(ripple=0.08))["vddl_ripple_mv"] == pytest.approx(80, abs=0.5)


def test_even_mode_second_harmonic():
    # 0.1 V of even-mode 2 f0 against 2 V of differential fundamental
    value = post.diagnostics(table(even=0.1))["h2_even_dbc"]
    assert value == pytest.approx(20 * math.log10(0.1 / 2.0), abs=0.05)


def test_missing_probe_fails():
    values = table()
    del values["xdut.gpb"]
    with pytest.raises(KeyError):
        post.diagnostics(values)


# ------------------------------------------------------------------------------
# Supply check against the deck's own average
# ------------------------------------------------------------------------------

def write_log(folder, text):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)


def test_supply_check_percent(tmp_path):
    write_log(tmp_path, "Doing analysis\np_vdd_meas_mw = 4.0000e+01\n")
    assert post.supply_check(str(tmp_path), {"p_vvdd_mw": 40.2}) == pytest.approx(0.5)
    assert post.supply_check(str(tmp_path), {"p_vvdd_mw": 39.8}) == pytest.approx(0.5)

    # a factor of 2 or a swapped sign is far past the 1 % row
    assert post.supply_check(str(tmp_path), {"p_vvdd_mw": 80.0}) == pytest.approx(100)
    assert post.supply_check(str(tmp_path), {"p_vvdd_mw": -40.0}) == pytest.approx(200)


@pytest.mark.parametrize("text", ["", "p_vdd_meas_mw = 40\np_vdd_meas_mw = 41\n",
                                  "p_vdd_meas_mw = -40\n", "p_vdd_meas_mw = 0\n",
                                  "p_vdd_meas_mw = forty\n"])
def test_supply_check_fails_without_one_positive_value(tmp_path, text):
    write_log(tmp_path, text)
    with pytest.raises(WaveformError):
        post.supply_check(str(tmp_path), {"p_vvdd_mw": 40.0})


def test_supply_check_fails_without_log(tmp_path):
    with pytest.raises(WaveformError):
        post.supply_check(str(tmp_path), {"p_vvdd_mw": 40.0})


# ------------------------------------------------------------------------------
# Whole post script
# ------------------------------------------------------------------------------

def test_missing_waveforms_print_failing_values(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    printed = capsys.readouterr().out
    assert printed.startswith("no valid value:")
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["pout_dbm"]) < 10
    assert float(figures["efficiency_pct"]) < 30
    assert float(figures["h2_dbc"]) > -25
    assert float(figures["lv_stress_v"]) > 1.5
    assert float(figures["hv_stress_v"]) > 3.6
    assert float(figures["window_gap_db"]) > 0.05
    assert float(figures["dead_min_ps"]) < -90
