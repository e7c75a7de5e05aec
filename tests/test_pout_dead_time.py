# ------------------------------------------------------------------------------
# tests/test_pout_dead_time.py
# Switch thresholds and dead times of the pout post script
# ------------------------------------------------------------------------------

import importlib.util
import os

import numpy as np
import pytest

from canstack.measure.waveform import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("pout_post", os.path.join(ROOT, "benches", "pout.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

PERIOD = post.PERIOD
EDGE   = 40e-12
VDD    = 3.3
VDDL   = 1.2
VTH_N  = 0.37
VTH_P  = 0.41
PS     = 1e-12

with open(post.DECK) as handle:
    DECK = handle.read()


def gate(rises, falls, level, low, high):
    """Linear edges of EDGE through LEVEL at the times RISES and FALLS."""
    share = (level - low) / (high - low)
    points = [(moment - share * EDGE, low) for moment in rises]
    points += [(moment + (1 - share) * EDGE, high) for moment in rises]
    points += [(moment - (1 - share) * EDGE, high) for moment in falls]
    points += [(moment + share * EDGE, low) for moment in falls]
    points.sort()
    return lambda time: np.interp(time, [point[0] for point in points], [point[1] for point in points])


def side(time, offset, dead_rise, dead_fall, n_high=VDDL, p_high=-0.03):
    """nMOS gate against VSS and MP1 gate against VDD of one side, dead times in s, one value or one a period."""
    count = int(time[-1] / PERIOD) + 2
    starts = offset + PERIOD * np.arange(-1, count)
    dead_rise = np.resize(dead_rise, len(starts))
    dead_fall = np.resize(dead_fall, len(starts))
    n_rises = starts + 100 * PS
    n_falls = starts + PERIOD / 2 + 100 * PS
    gate_n = gate(n_rises, n_falls, VTH_N, 0.0, n_high)
    gate_p = gate(n_rises - dead_rise, n_falls + dead_fall, -VTH_P, -0.96, p_high)
    return gate_n(time), gate_p(time)


def table(a=(12, 7), b=(9, 15), thn=VTH_N, thp=VTH_P, **levels):
    """Gates of both sides with dead times (rise, fall) in ps, over a bouncing VSS and VDD."""
    time = np.arange(0, post.STOP + PERIOD, 0.25 * PS)
    vss = 0.05 * np.sin(2 * np.pi * 2 * post.F0 * time)
    vdd = VDD + 0.04 * np.sin(2 * np.pi * post.F0 * time + 1)
    values = {"time": time, "vss": vss, "vdd": vdd,
              "thn": np.full_like(time, thn), "thpsup": np.full_like(time, VDD),
              "thp": np.full_like(time, VDD - thp)}
    for name, offset, (rise, fall) in (("a", 0.0, a), ("b", PERIOD / 2, b)):
        gate_n, gate_p = side(time, offset, np.multiply(rise, PS), np.multiply(fall, PS), **levels)
        values[f"xdut.gn{name}"] = vss + gate_n
        values[f"xdut.gp{name}"] = vdd + gate_p
    return values


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def test_thresholds_against_vss_and_the_diode_supply():
    levels = post.thresholds(table(thn=0.35, thp=0.43))
    assert levels["n"] == pytest.approx(0.35, abs=1e-9)
    assert levels["p"] == pytest.approx(0.43, abs=1e-9)


@pytest.mark.parametrize("thn, thp", [(0.0, VTH_P), (VTH_N, -0.01)])
def test_threshold_not_positive_fails(thn, thp):
    with pytest.raises(WaveformError):
        post.thresholds(table(thn=thn, thp=thp))


def test_threshold_drift_just_past_the_limit_fails():
    values = table()
    step = np.where(values["time"] > post.START + 4 * PERIOD, 1.0, 0.0)
    values["thn"] = VTH_N + 0.99e-3 * step
    post.thresholds(values)
    values["thn"] = VTH_N + 1.01e-3 * step
    with pytest.raises(WaveformError):
        post.thresholds(values)


# ------------------------------------------------------------------------------
# Dead times
# ------------------------------------------------------------------------------

def test_known_dead_times_of_each_side_and_edge():
    values = post.dead_times(table(a=(12, 7), b=(9, 15)), {"n": VTH_N, "p": VTH_P})
    assert values["dead_a_rise_ps"] == pytest.approx(12, abs=0.01)
    assert values["dead_a_fall_ps"] == pytest.approx(7, abs=0.01)
    assert values["dead_b_rise_ps"] == pytest.approx(9, abs=0.01)
    assert values["dead_b_fall_ps"] == pytest.approx(15, abs=0.01)
    assert values["dead_min_ps"] == pytest.approx(7, abs=0.01)


def test_overlap_reads_negative():
    values = post.dead_times(table(a=(-5, 7), b=(9, -2.5)), {"n": VTH_N, "p": VTH_P})
    assert values["dead_a_rise_ps"] == pytest.approx(-5, abs=0.01)
    assert values["dead_b_fall_ps"] == pytest.approx(-2.5, abs=0.01)
    assert values["dead_min_ps"] == pytest.approx(-5, abs=0.01)


@pytest.mark.parametrize("a, b, least", [((6, 20), (20, 20), 6), ((20, 20), (6, 20), 6),
                                         ((20, 6), (20, 20), 6), ((20, 20), (20, 6), 6),
                                         ((8, 5), (20, 20), 5), ((5, 8), (20, 20), 5)])
def test_least_is_picked_in_both_orders(a, b, least):
    values = post.dead_times(table(a=a, b=b), {"n": VTH_N, "p": VTH_P})
    assert values["dead_min_ps"] == pytest.approx(least, abs=0.01)
    assert values["dead_a_rise_ps"] == pytest.approx(a[0], abs=0.01)
    assert values["dead_b_fall_ps"] == pytest.approx(b[1], abs=0.01)


def test_least_period_is_picked_early_or_late():
    # one short dead time among 10 ps ones, in the first and in the last period of the windows
    for index in (post.START / PERIOD + 1, post.STOP / PERIOD):
        rises = np.full(50, 10.0)
        rises[int(round(index))] = 3.0
        values = post.dead_times(table(a=(rises, 10)), {"n": VTH_N, "p": VTH_P})
        assert values["dead_a_rise_ps"] == pytest.approx(3, abs=0.01)


def test_levels_are_the_thresholds_not_mid_levels():
    # the same gates read against a lower nMOS threshold: its rise comes earlier, its fall later
    values = table(a=(12, 7), b=(12, 7))
    shifted = post.dead_times(values, {"n": VTH_N - 0.12, "p": VTH_P})
    assert shifted["dead_a_rise_ps"] == pytest.approx(12 - 0.12 / VDDL * EDGE / PS, abs=0.01)
    assert shifted["dead_a_fall_ps"] == pytest.approx(7 - 0.12 / VDDL * EDGE / PS, abs=0.01)


def test_gate_just_past_the_threshold():
    # the nMOS gate tops out 5 mV above its threshold: the edges still count
    levels = {"n": VTH_N, "p": VTH_P}
    values = post.dead_times(table(n_high=VTH_N + 0.005), levels)
    assert np.isfinite(values["dead_min_ps"])

    # 5 mV short of it: MN1 never turns on, and no dead time is read
    with pytest.raises(WaveformError):
        post.dead_times(table(n_high=VTH_N - 0.005), levels)

    # MP1's gate stops 5 mV short of VDD - VTH_P: MP1 never turns off
    with pytest.raises(WaveformError):
        post.dead_times(table(p_high=-VTH_P - 0.005), levels)


def test_missed_edges_fail():
    values = table()
    late = values["time"] > post.START + 6 * PERIOD
    values["xdut.gna"] = np.where(late, values["vss"], values["xdut.gna"])
    with pytest.raises(WaveformError):
        post.dead_times(values, {"n": VTH_N, "p": VTH_P})


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_lines_print_thresholds_and_dead_times():
    printed = figures(post.dead_time_lines(table(a=(12, 7), b=(9, 15)), DECK))
    assert printed["vth_n_v"] == pytest.approx(VTH_N, abs=1e-6)
    assert printed["vth_p_v"] == pytest.approx(VTH_P, abs=1e-6)
    assert printed["dead_min_ps"] == pytest.approx(7, abs=0.01)
    assert set(post.DEAD_DIRECTIONS) <= set(printed)


@pytest.mark.parametrize("missing", ["xdut.gna", "xdut.gpb", "thn", "thp", "thpsup", "vss"])
def test_missing_waveform_prints_failing_values(missing):
    values = table()
    del values[missing]
    text = post.dead_time_lines(values, DECK)
    assert text.startswith("no valid value:") and missing in text.splitlines()[0]
    printed = figures(text)
    assert set(printed) == set(post.DEAD_DIRECTIONS)
    assert all(value <= -90 for value in printed.values())


def test_no_crossing_prints_failing_values():
    text = post.dead_time_lines(table(n_high=VTH_N - 0.005), DECK)
    assert text.startswith("no valid value: side A")
    assert figures(text)["dead_min_ps"] <= -90


# ------------------------------------------------------------------------------
# Diode copies in the deck
# ------------------------------------------------------------------------------

def test_deck_diodes_are_one_switch_finger():
    post.check_diodes(DECK, post.load_sizes())


@pytest.mark.parametrize("old, new", [
    ("sg13_lv_nmos w=10u l=0.13u ng=1", "sg13_lv_nmos w=9u l=0.13u ng=1"),
    ("sg13_lv_pmos w=7.5u l=0.13u ng=1", "sg13_lv_pmos w=7.5u l=0.15u ng=1"),
    ("{100n*10/0.13}", "{100n*20/0.13}"),
    ("{100n*7.5/0.13}", "{7.5/0.13*100n}"),
    ("XMTHP  THP    THP    THPSUP THPSUP", "XMTHP  THP    THP    THPSUP VDD"),
    ("XMTHN  THN    THN    0      0", "XMTHN  THN    THNSUP 0      0"),
])
def test_changed_diode_fails(old, new):
    assert DECK.count(old) == 1
    with pytest.raises(WaveformError):
        post.check_diodes(DECK.replace(old, new), post.load_sizes())
    assert figures(post.dead_time_lines(table(), DECK.replace(old, new)))["dead_min_ps"] <= -90


def test_sizes_that_change_the_switch_fail():
    sizes = post.load_sizes()
    sizes["stack_n"]["switch"]["finger_width"] = 5
    with pytest.raises(WaveformError):
        post.check_diodes(DECK, sizes)


def test_missing_sizes_print_failing_values(tmp_path):
    text = post.dead_time_lines(table(), DECK, str(tmp_path / "sizes.toml"))
    assert text.startswith("no valid value: cannot read the device sizes")
    (tmp_path / "garbled.toml").write_text("[stack_n.switch\n")
    assert post.dead_time_lines(table(), DECK, str(tmp_path / "garbled.toml")).startswith("no valid value:")
