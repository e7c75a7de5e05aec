# ------------------------------------------------------------------------------
# tests/test_shutdown_bench.py
# Supply currents of the shutdown post script
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import re

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("shutdown_post",
                                              os.path.join(ROOT, "benches", "shutdown.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

END = post.START + post.PERIODS * post.PERIOD + 10e-12


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def write_raw(path, vdd_ua, vddl_ua, end=END, names=("i(vvdd)", "i(vvddl)")):
    """Currents drawn with known means over whole periods, and a large surge in the first ns."""
    time = np.linspace(0, end, 4001)
    ripple = np.sin(2 * math.pi * post.F0 * time)
    surge = np.where(time < post.START - 0.1e-9, 1e-3, 0.0)
    columns = [("time", "time", time)]
    for name, mean in zip(names, (vdd_ua, vddl_ua)):
        # ngspice gives the current into the source's + terminal, so a drawn current is negative
        columns.append((name, "current", -(1e-6 * mean * (1 + 0.5 * ripple) + surge)))
    lines = ["Title: shutdown test", "Date: today", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(columns)}", f"No. Points: {len(time)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(columns)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.column_stack([data for _, _, data in columns]).astype("<f8").tobytes())


def run(folder, monkeypatch, capsys, low=None, high=None):
    for currents, name in ((low, "shutdown_pre_low.raw"), (high, "shutdown_pre_high.raw")):
        if currents is not None:
            write_raw(folder / name, *currents)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.main()
    text = capsys.readouterr().out
    figures = {}
    for name, number in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(number)
    return figures, text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_parts_and_totals(tmp_path, monkeypatch, capsys):
    figures, text = run(tmp_path, monkeypatch, capsys, low=(0.3, 0.2), high=(0.9, 0.4))
    assert "no valid value" not in text
    assert figures["supply_pre_low_vdd_ua"] == pytest.approx(0.3, rel=1e-4)
    assert figures["supply_pre_low_vddl_ua"] == pytest.approx(0.2, rel=1e-4)
    assert figures["supply_pre_low_ua"] == pytest.approx(0.5, rel=1e-4)
    assert figures["supply_pre_high_vdd_ua"] == pytest.approx(0.9, rel=1e-4)
    assert figures["supply_pre_high_vddl_ua"] == pytest.approx(0.4, rel=1e-4)
    assert figures["supply_pre_high_ua"] == pytest.approx(1.3, rel=1e-4)


def test_bound_adds_magnitudes(tmp_path, monkeypatch, capsys):
    # a supply that returns charge in the window counts by its magnitude
    figures, _ = run(tmp_path, monkeypatch, capsys, low=(-0.002, 0.001), high=(0.003, -0.004))
    assert figures["supply_pre_low_ua"] == pytest.approx(-0.001, rel=1e-3)
    assert figures["supply_pre_low_bound_ua"] == pytest.approx(0.003, rel=1e-3)
    assert figures["supply_pre_high_bound_ua"] == pytest.approx(0.007, rel=1e-3)
    assert figures["supply_ua"] == pytest.approx(0.007, rel=1e-3)
    assert figures["supply_ua"] > 0


def test_larger_run_in_either_order(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, low=(0.3, 0.2), high=(0.9, 0.4))
    assert figures["supply_ua"] == pytest.approx(1.3, rel=1e-4)
    figures, _ = run(tmp_path, monkeypatch, capsys, low=(0.9, 0.4), high=(0.3, 0.2))
    assert figures["supply_ua"] == pytest.approx(1.3, rel=1e-4)


def test_larger_bound_not_larger_part(tmp_path, monkeypatch, capsys):
    # PRE high has the larger VDD part, PRE low the larger bound
    figures, _ = run(tmp_path, monkeypatch, capsys, low=(0.5, 1.0), high=(0.8, 0.1))
    assert figures["supply_ua"] == pytest.approx(1.5, rel=1e-4)


def test_just_past_two_microamperes(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, low=(1.0, 0.9), high=(1.2, 0.802))
    assert figures["supply_ua"] == pytest.approx(2.002, rel=1e-4)
    assert figures["supply_ua"] > 2


def test_figures_pick_the_larger():
    parts = {"pre_low": {"vdd": 1.0, "vddl": 0.5}, "pre_high": {"vdd": 0.2, "vddl": 0.1}}
    assert post.figures(parts)["supply_ua"] == 1.5
    parts = {"pre_low": {"vdd": 0.2, "vddl": 0.1}, "pre_high": {"vdd": 1.0, "vddl": 0.5}}
    assert post.figures(parts)["supply_ua"] == 1.5


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def assert_fails(figures, text):
    assert "no valid value" in text
    assert figures == {"supply_ua": 99}


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    assert_fails(*run(tmp_path, monkeypatch, capsys, low=(0.3, 0.2)))
    other = tmp_path / "high_only"
    other.mkdir()
    assert_fails(*run(other, monkeypatch, capsys, high=(0.3, 0.2)))


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "shutdown_pre_low.raw", 0.3, 0.2, names=("i(vvdd)", "i(vother)"))
    assert_fails(*run(tmp_path, monkeypatch, capsys, high=(0.3, 0.2)))


def test_run_shorter_than_its_window_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "shutdown_pre_high.raw", 0.3, 0.2, end=END - post.PERIOD)
    assert_fails(*run(tmp_path, monkeypatch, capsys, low=(0.3, 0.2)))


def test_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "shutdown_pre_high.raw", 0.3, 0.2)
    path = tmp_path / "shutdown_pre_high.raw"
    path.write_bytes(path.read_bytes()[:-8])
    assert_fails(*run(tmp_path, monkeypatch, capsys, low=(0.3, 0.2)))


def test_text_in_place_of_raw_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "shutdown_pre_low.raw").write_text("time i(vvdd)\n0 -1e-6\n1e-9 -1e-6\n")
    assert_fails(*run(tmp_path, monkeypatch, capsys, high=(0.3, 0.2)))


def test_non_finite_value_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "shutdown_pre_low.raw", float("nan"), 0.2)
    assert_fails(*run(tmp_path, monkeypatch, capsys, high=(0.3, 0.2)))
