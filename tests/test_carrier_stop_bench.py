# ------------------------------------------------------------------------------
# tests/test_carrier_stop_bench.py
# Figures of the carrier_stop post script
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import re

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("carrier_stop_post",
                                              os.path.join(ROOT, "benches", "carrier_stop.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

F0     = post.F0
PERIOD = post.PERIOD

# one switch and one cascode a side, on the pins of the bench's instance line
CELLS = """\
.subckt burst_driver VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN
XMN1A XNA GNA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN2A OUTP VCN XNA VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP2A OUTP VCP XPA VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMP1A XPA GPA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends burst_driver
"""

SETTLE = 2.0e-3     # A from VDD in Settle


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def waves(settle=SETTLE, stop_ratio=1.04, steady=1.0, restart=0.98, lv_peak=1.45,
          hv_peak=3.5, inner=(1.3, 0.6), upper=(1.1, 0.2), gates=(0.38, 0.05),
          vbp=(0.31, 0.36)):
    """Vectors of one run with known figures, named as the raw file names them."""
    time = np.linspace(0, post.END + 10e-12, 520 * 64 + 1)
    sine = np.sin(2 * math.pi * F0 * time)
    stopped = (time >= post.STOP) & (time < post.RESTART)
    after = time >= post.RESTART
    ones = np.ones_like(time)

    # output: steady before the stop, nothing while stopped, RESTART after it
    amplitude = np.where(stopped, 0.0, np.where(after, restart, steady))

    # VDD current: a burst at the start of the stop that the last 50 ns must not see
    current = settle * (1 + 0.3 * np.abs(sine))
    burst = (time >= post.STOP) & (time < post.STOP + 20e-9)
    current = np.where(burst, 5 * settle, current)
    late = (time >= post.HELD - post.AVERAGE) & (time <= post.HELD + 1e-12)
    current = np.where(late, settle * stop_ratio, current)

    # stress peaks: LV in the middle of the stop, HV after the restart
    xna = 1.2 * ones
    xna[np.argmin(np.abs(time - 90e-9))] = lv_peak
    vcn = 1.7 * ones
    vcn[np.argmin(np.abs(time - 190e-9))] = hv_peak

    def late(before, end):
        # BEFORE up to the last nanosecond of the stop, END from there on
        return np.where(time >= post.HELD - 1e-9, end, before)

    values = {
        ("time", "time"): time,
        ("v(rfout)", "voltage"): amplitude * sine,
        ("v(vddpad)", "voltage"): 3.3 * ones,
        ("v(vdd)", "voltage"): 3.3 * ones,
        ("v(vss)", "voltage"): 0.0 * ones,
        ("v(outp)", "voltage"): 1.65 * ones,
        ("v(xdut.xna)", "voltage"): late(xna, inner[0]),
        ("v(xdut.xnb)", "voltage"): late(1.2 * ones, inner[1]),
        ("v(xdut.xpa)", "voltage"): 3.3 - late(1.2 * ones, upper[0]),
        ("v(xdut.xpb)", "voltage"): 3.3 - late(1.2 * ones, upper[1]),
        ("v(xdut.gna)", "voltage"): 0.0 * ones,
        ("v(xdut.gpa)", "voltage"): 3.3 - late(0.0 * ones, gates[0]),
        ("v(xdut.gpb)", "voltage"): 3.3 - late(0.0 * ones, gates[1]),
        ("v(xdut.vcn)", "voltage"): vcn,
        ("v(xdut.vcp)", "voltage"): 1.6 * ones,
        ("v(xdut.vbp)", "voltage"): 3.3 - late(vbp[0] * ones, vbp[1]),
        ("i(vvdd)", "current"): -current,
        ("settle_vdd", "notype"): settle * ones,
    }
    return values


def write_raw(path, values):
    columns = list(values.items())
    points = len(columns[0][1])
    lines = ["Title: carrier_stop test", "Date: today", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(columns)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, ((name, kind), _) in enumerate(columns)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.column_stack([data for _, data in columns]).astype("<f8").tobytes())


def run(folder, monkeypatch, capsys, values=None, cells=CELLS):
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    if values is not None:
        write_raw(folder / post.WAVES, values)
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

def test_every_figure(tmp_path, monkeypatch, capsys):
    figures, text = run(tmp_path, monkeypatch, capsys, waves())
    assert "no valid value" not in text
    assert figures["settle_current_ma"] == pytest.approx(2.0)
    assert figures["stop_current_ma"] == pytest.approx(2.08, rel=1e-3)
    assert figures["stop_current_ratio"] == pytest.approx(1.04, abs=5e-4)
    assert figures["steady_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["restart_gap_db"] == pytest.approx(-20 * math.log10(0.98), abs=0.01)
    assert figures["lv_stress_v"] == pytest.approx(1.45)
    assert figures["hv_stress_v"] == pytest.approx(3.5)

    # the raw file is removed once read
    assert not (tmp_path / post.WAVES).exists()


def test_stop_current_just_past_ten_percent(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, waves(stop_ratio=1.1005))
    assert figures["stop_current_ratio"] == pytest.approx(1.1005, abs=1e-4)
    assert figures["stop_current_ratio"] > 1.1


def test_stop_current_below_settle_stays_positive(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, waves(stop_ratio=0.5))
    assert figures["stop_current_ratio"] == pytest.approx(0.5, abs=5e-4)


def test_restart_gap_either_side_of_steady(tmp_path, monkeypatch, capsys):
    below, _ = run(tmp_path, monkeypatch, capsys, waves(restart=0.94))
    above, _ = run(tmp_path, monkeypatch, capsys, waves(restart=1 / 0.94))
    assert below["restart_gap_db"] == pytest.approx(-20 * math.log10(0.94), abs=0.01)
    assert above["restart_gap_db"] == pytest.approx(below["restart_gap_db"], abs=0.01)
    assert below["restart_gap_db"] > 0.5


def test_restart_gap_just_past_half_db(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, waves(restart=10 ** (-0.502 / 20)))
    assert figures["restart_gap_db"] == pytest.approx(0.502, abs=0.002)


def test_stress_over_the_whole_run(tmp_path, monkeypatch, capsys):
    # an LV peak in the stop and an HV peak after the restart, each just past its limit
    figures, text = run(tmp_path, monkeypatch, capsys, waves(lv_peak=1.51, hv_peak=3.61))
    assert figures["lv_stress_v"] == pytest.approx(1.51)
    assert figures["hv_stress_v"] == pytest.approx(3.61)
    for kind, device, time in (("LV", "xmn1a", 90), ("HV", "xmn2a", 190)):
        found = re.search(rf"worst {kind}: .* of xdut\.{device} .* at (\S+) ns", text)
        assert float(found.group(1)) == pytest.approx(time, abs=0.01)


def test_diagnostics_each_side(tmp_path, monkeypatch, capsys):
    figures, _ = run(tmp_path, monkeypatch, capsys, waves())
    assert figures["xna_end_v"] == pytest.approx(1.3, abs=1e-4)
    assert figures["xnb_end_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["xpa_end_drop_v"] == pytest.approx(1.1, abs=1e-4)
    assert figures["xpb_end_drop_v"] == pytest.approx(0.2, abs=1e-4)
    assert figures["gpa_end_drop_v"] == pytest.approx(0.38, abs=1e-4)
    assert figures["gpb_end_drop_v"] == pytest.approx(0.05, abs=1e-4)
    assert figures["vbp_start_drop_v"] == pytest.approx(0.31, abs=1e-4)
    assert figures["vbp_end_drop_v"] == pytest.approx(0.36, abs=1e-4)

    # the sides are not swapped
    figures, _ = run(tmp_path, monkeypatch, capsys,
                     waves(inner=(0.6, 1.3), upper=(0.2, 1.1), gates=(0.05, 0.38)))
    assert figures["xna_end_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["xnb_end_v"] == pytest.approx(1.3, abs=1e-4)
    assert figures["xpb_end_drop_v"] == pytest.approx(1.1, abs=1e-4)
    assert figures["gpb_end_drop_v"] == pytest.approx(0.38, abs=1e-4)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

ROWS = ("lv_stress_v", "hv_stress_v", "stop_current_ratio", "restart_gap_db")


def assert_rows_fail(figures, text, rows=ROWS):
    assert "no valid value" in text
    for name in rows:
        assert figures[name] >= 99


def test_missing_waveforms_fail(tmp_path, monkeypatch, capsys):
    figures, text = run(tmp_path, monkeypatch, capsys)
    assert_rows_fail(figures, text)


def test_missing_cell_netlist_fails(tmp_path, monkeypatch, capsys):
    figures, text = run(tmp_path, monkeypatch, capsys, waves(), cells=None)
    assert_rows_fail(figures, text)


def test_truncated_waveforms_fail(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / post.WAVES, waves())
    path = tmp_path / post.WAVES
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    figures, text = run(tmp_path, monkeypatch, capsys)
    assert_rows_fail(figures, text)


def test_text_in_place_of_waveforms_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / post.WAVES).write_text("time v(rfout)\n0 0\n1e-9 0.5\n")
    figures, text = run(tmp_path, monkeypatch, capsys)
    assert_rows_fail(figures, text)


def test_missing_settle_current_fails_its_row(tmp_path, monkeypatch, capsys):
    values = waves()
    del values[("settle_vdd", "notype")]
    figures, text = run(tmp_path, monkeypatch, capsys, values)
    assert_rows_fail(figures, text)


@pytest.mark.parametrize("settle", [0.0, -2e-3])
def test_settle_current_not_positive_fails_its_row(tmp_path, monkeypatch, capsys, settle):
    figures, text = run(tmp_path, monkeypatch, capsys, waves(settle=settle))
    assert_rows_fail(figures, text, ("stop_current_ratio",))
    assert "settle_current_ma" not in figures
    assert figures["restart_gap_db"] < 99


def test_settle_current_that_moves_fails_its_row(tmp_path, monkeypatch, capsys):
    values = waves()
    key = ("settle_vdd", "notype")
    values[key] = values[key] * np.linspace(1, 1.01, len(values[key]))
    figures, text = run(tmp_path, monkeypatch, capsys, values)
    assert_rows_fail(figures, text, ("stop_current_ratio",))


def test_run_that_ends_early_fails(tmp_path, monkeypatch, capsys):
    values = waves()
    short = values[("time", "time")] < post.END - PERIOD
    values = {key: data[short] for key, data in values.items()}
    figures, text = run(tmp_path, monkeypatch, capsys, values)
    assert_rows_fail(figures, text)


def test_no_output_fails_the_restart_row(tmp_path, monkeypatch, capsys):
    figures, text = run(tmp_path, monkeypatch, capsys, waves(restart=0.0))
    assert_rows_fail(figures, text, ("restart_gap_db",))
    assert figures["stop_current_ratio"] < 99
