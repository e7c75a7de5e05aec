# ------------------------------------------------------------------------------
# tests/test_mc.py
# Mismatch summary on synthetic signoff results
# ------------------------------------------------------------------------------

import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
SPEC = importlib.util.spec_from_file_location("mc", os.path.join(ROOT, "benches", "mc.py"))
mc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mc)

DEAD = ("dead_a_rise_ps", "dead_a_fall_ps", "dead_b_rise_ps", "dead_b_fall_ps")


def sample(h2=-60.0, pout=12.0, efficiency=34.0, dead=(10.0, 8.0, 9.0, 11.0)):
    return {"pout_dbm": pout, "efficiency_pct": efficiency, "h2_dbc": h2,
            **dict(zip(DEAD, dead)), "dead_min_ps": min(dead)}


def post_log(figures):
    lines = ["pout_gap_db = 0.0016", *(f"{name} = {value:.6g}" for name, value in figures.items()),
             "lv_stress_v = 1.39", "worst LV: 1.3924 V vds of xdut.xsn.xmn1a (sg13_lv_nmos) at 5.7 ns"]
    return "\n".join(lines) + "\n"


def write_corner(out, corner, samples, wall=120.0, status=0):
    """A signoff --out folder as signoff sim leaves it, and the runner's time file."""
    folder = out / corner / "spec"
    rows = ["row,where,value,unit,netlist", f"h2,{corner},-70,dBc,schematic"]
    for number, figures in enumerate(samples, start=1):
        run = folder / "pout" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(post_log(figures))
        rows.append(f"h2_mismatch,{corner} sample {number},{figures['h2_dbc']:.6g},dBc,schematic")
    (folder / "pout" / corner).mkdir(parents=True)
    (folder / "pout" / corner / "post.log").write_text(post_log(sample(h2=-99)))
    (folder / "values.csv").write_text("\n".join(rows) + "\n")
    (out / f"{corner}.time").write_text(f"wall_s = {wall}\nstatus = {status}\n")


def summarise(out, runs):
    lines, errors = mc.summary(str(out), runs)
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values, errors


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_statistics_against_hand(tmp_path):
    write_corner(tmp_path, "tt", [sample(h2=-60, pout=12.1, efficiency=34.2),
                                  sample(h2=-50, pout=12.0, efficiency=34.5),
                                  sample(h2=-70, pout=12.3, efficiency=34.0)], wall=1432.5)
    values, errors = summarise(tmp_path, [("tt", 3)])
    assert errors == []
    assert values["tt.samples"] == 3
    assert values["tt.h2_mean_dbc"] == pytest.approx(-60)
    assert values["tt.h2_sigma_db"] == pytest.approx(10)
    assert values["tt.h2_worst_dbc"] == pytest.approx(-50)
    assert values["tt.pout_least_dbm"] == pytest.approx(12.0)
    assert values["tt.pout_spread_db"] == pytest.approx(0.3)
    assert values["tt.efficiency_least_pct"] == pytest.approx(34.0)
    assert values["tt.efficiency_spread_pct"] == pytest.approx(0.5)
    assert values["tt.wall_s"] == pytest.approx(1432.5)
    assert values["tt.status"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_worst_in_both_orders(tmp_path, order):
    samples = [sample(h2=-40, pout=11.5, efficiency=33.0, dead=(3, 20, 20, 20)),
               sample(h2=-65, pout=12.5, efficiency=35.0, dead=(20, -2, 20, 20)),
               sample(h2=-55, pout=12.0, efficiency=34.0, dead=(20, 20, 20, 5))][::order]
    write_corner(tmp_path, "ff_cold", samples)
    values, errors = summarise(tmp_path, [("ff_cold", 3)])
    assert errors == []
    assert values["ff_cold.h2_worst_dbc"] == -40
    assert values["ff_cold.pout_least_dbm"] == 11.5
    assert values["ff_cold.efficiency_least_pct"] == 33.0
    assert values["ff_cold.dead_a_rise_least_ps"] == 3
    assert values["ff_cold.dead_a_fall_least_ps"] == -2
    assert values["ff_cold.dead_b_rise_least_ps"] == 20
    assert values["ff_cold.dead_b_fall_least_ps"] == 5
    assert values["ff_cold.dead_min_least_ps"] == -2


def test_corners_are_kept_apart(tmp_path):
    write_corner(tmp_path, "tt", [sample(h2=-70), sample(h2=-68)])
    write_corner(tmp_path, "ff_hot", [sample(h2=-45), sample(h2=-47)])
    values, errors = summarise(tmp_path, [("tt", 2), ("ff_hot", 2)])
    assert errors == []
    assert values["tt.h2_worst_dbc"] == -68
    assert values["ff_hot.h2_worst_dbc"] == -45


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------

def test_sample_count_short_of_asked_fails(tmp_path):
    write_corner(tmp_path, "tt", [sample(), sample(), sample()])
    values, errors = summarise(tmp_path, [("tt", 4)])
    assert values == {} and "1 to 4" in errors[0]

    # more than asked fails too
    values, errors = summarise(tmp_path, [("tt", 2)])
    assert values == {} and "1 to 2" in errors[0]


def test_missing_sample_folder_fails(tmp_path):
    write_corner(tmp_path, "tt", [sample(), sample(), sample()])
    (tmp_path / "tt" / "spec" / "pout" / "tt_sample_2" / "post.log").unlink()
    values, errors = summarise(tmp_path, [("tt", 3)])
    assert values == {} and "tt_sample_2" in errors[0]


def test_missing_values_row_fails(tmp_path):
    write_corner(tmp_path, "tt", [sample(), sample(), sample()])
    path = tmp_path / "tt" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if "tt sample 2," not in line))
    values, errors = summarise(tmp_path, [("tt", 3)])
    assert values == {} and errors


@pytest.mark.parametrize("old, new", [("h2_dbc = -60", "h2_dbc = -6O"), ("dead_b_fall_ps = 11", "dead_b_fall_ps 11"),
                                      ("pout_dbm = 12", "pout_dbm = nan"), ("efficiency_pct = 34", "")])
def test_garbled_line_fails(tmp_path, old, new):
    write_corner(tmp_path, "tt", [sample(), sample()])
    path = tmp_path / "tt" / "spec" / "pout" / "tt_sample_2" / "post.log"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    values, errors = summarise(tmp_path, [("tt", 2)])
    assert values == {} and "tt_sample_2" in errors[0]


def test_figure_printed_twice_fails(tmp_path):
    write_corner(tmp_path, "tt", [sample(), sample()])
    path = tmp_path / "tt" / "spec" / "pout" / "tt_sample_1" / "post.log"
    path.write_text(path.read_text() + "h2_dbc = -80\n")
    values, errors = summarise(tmp_path, [("tt", 2)])
    assert values == {} and "twice" in errors[0]


def test_sample_without_valid_value_fails(tmp_path):
    write_corner(tmp_path, "tt", [sample(), sample()])
    path = tmp_path / "tt" / "spec" / "pout" / "tt_sample_1" / "post.log"
    path.write_text("no valid value: side A: a waveform has no crossing of its level in the window\n"
                    + path.read_text())
    values, errors = summarise(tmp_path, [("tt", 2)])
    assert values == {} and "no valid value" in errors[0]


def test_post_log_against_values_csv(tmp_path):
    write_corner(tmp_path, "tt", [sample(h2=-60), sample(h2=-61)])
    path = tmp_path / "tt" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tt sample 2,-61,", "tt sample 2,-61.01,"))
    values, errors = summarise(tmp_path, [("tt", 2)])
    assert values == {} and "values.csv" in errors[0]


@pytest.mark.parametrize("text", [None, "wall_s = 12\n", "wall_s = -1\nstatus = 0\n", "wall_s = x\nstatus = 0\n"])
def test_missing_or_garbled_time_fails(tmp_path, text):
    write_corner(tmp_path, "tt", [sample(), sample()])
    path = tmp_path / "tt.time"
    path.unlink()
    if text is not None:
        path.write_text(text)
    values, errors = summarise(tmp_path, [("tt", 2)])
    assert values == {} and errors


def test_one_failed_corner_fails_the_summary(tmp_path, capsys):
    write_corner(tmp_path, "tt", [sample(), sample()])
    assert mc.main(["--summary", "--out", str(tmp_path), "tt=2"]) == 0
    assert mc.main(["--summary", "--out", str(tmp_path), "tt=2", "ff_cold=2"]) == 1
    captured = capsys.readouterr()
    assert "tt.samples" in captured.out and "ff_cold" in captured.err


# ------------------------------------------------------------------------------
# Arguments and command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("words", [[], ["tt"], ["tt=1"], ["tt=4", "tt=4"], ["tt=-4"], ["tt=four"]])
def test_bad_runs_are_refused(words):
    with pytest.raises(mc.SummaryError):
        mc.parse_runs(words)


def test_command_runs_the_samples_at_the_corner():
    line = mc.command("ff_cold", 40, 8, "/tmp/nowhere/mc")
    assert line[:4] == ["signoff", "sim", "signoff/burst_driver.toml", "pout"]
    text = " ".join(line)
    assert "--corner ff_cold" in text and "--samples 40" in text and "-j 8" in text
    assert "--schematic" in text and "--out /tmp/nowhere/mc/ff_cold" in text


def test_sigma_is_of_the_samples():
    values = mc.statistics([sample(h2=value) for value in (-60, -62, -64, -66)])
    assert values["h2_sigma_db"] == pytest.approx(np.std([-60, -62, -64, -66], ddof=1))
