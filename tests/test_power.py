# ------------------------------------------------------------------------------
# tests/test_power.py
# Output power, harmonics and efficiency over carrier windows
# ------------------------------------------------------------------------------

import math
import os
import tomllib

import numpy as np
import pytest

from canstack.measure import power
from canstack.measure.power import Load, Source
from canstack.measure.stack import FIGURE
from canstack.measure.waveform import WaveformError

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES  = os.path.join(ROOT, "tests", "cases")
LIMITS = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")
F0     = 2.4e9
PERIOD = 1 / F0
VDD    = 3.3
LOAD   = Load(50.0, "out")
SUPPLY = Source("vdd", "vdds#branch", "vdd")


def run(periods=20, per_period=1000):
    return np.linspace(0, periods * PERIOD, periods * per_period + 1)


def bench(time, out, supply_watts):
    """Table with OUT on the load and a VDD supply delivering SUPPLY_WATTS, ngspice's sign."""
    return {
        "time": time,
        "out": out,
        "vdd": np.full_like(time, VDD),
        "vdds#branch": -np.broadcast_to(supply_watts, time.shape) / VDD,
    }


# ------------------------------------------------------------------------------
# Sine into a resistor
# ------------------------------------------------------------------------------

def test_sine_into_resistor():
    amplitude = 1.5
    pout = amplitude ** 2 / (2 * 50.0)                  # 22.5 mW
    time = run()
    table = bench(time, amplitude * np.sin(2 * math.pi * F0 * time + 0.4), pout / 0.4)
    window = power.window(table, LOAD, [SUPPLY], 2.5 * PERIOD, F0, 8, power.NGSPICE_SIGN)
    assert window.pout_fft == pytest.approx(pout, rel=1e-4)
    assert window.pout_time == pytest.approx(pout, rel=1e-4)
    assert window.sources_fft["vdd"] == pytest.approx(pout / 0.4, rel=1e-9)
    assert window.sources_time["vdd"] == pytest.approx(pout / 0.4, rel=1e-9)
    assert window.efficiency_fft == pytest.approx(40, abs=0.01)
    assert window.efficiency_time == pytest.approx(40, abs=0.01)
    assert abs(window.harmonics_fft[1]) == pytest.approx(amplitude, rel=1e-4)
    assert abs(window.harmonics_time[1]) == pytest.approx(amplitude, rel=1e-4)


def test_figures_of_a_steady_sine():
    time = run()
    table = bench(time, 1.5 * np.sin(2 * math.pi * F0 * time), 0.05)
    values = power.figures(table, LOAD, [SUPPLY], 2 * PERIOD, F0, power.NGSPICE_SIGN)
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(22.5), abs=1e-3)
    assert values["efficiency_pct"] == pytest.approx(45, abs=0.01)
    assert values["p_vdd_mw"] == pytest.approx(50, rel=1e-9)
    assert values["pout_gap_db"] < 1e-3
    assert values["efficiency_gap_pct"] < 0.01
    assert values["window_gap_db"] < 1e-4
    assert values["efficiency_window_gap_pct"] < 1e-3
    assert values["h2_dbc"] < -80 and values["h3_dbc"] < -80


@pytest.mark.parametrize("sign", [1, 0, 2, -1.5])
def test_wrong_current_sign_fails(sign):
    time = run()
    table = bench(time, np.sin(2 * math.pi * F0 * time), 0.05)
    with pytest.raises(WaveformError):
        power.figures(table, LOAD, [SUPPLY], 2 * PERIOD, F0, sign)


# ------------------------------------------------------------------------------
# Square wave harmonics
# ------------------------------------------------------------------------------

def square(time, duty, amplitude, edge):
    """0 to AMPLITUDE with DUTY at mid level and linear EDGE times."""
    phase = np.mod(time, PERIOD)
    high = duty * PERIOD
    points = [0, edge / 2, high - edge / 2, high + edge / 2, PERIOD - edge / 2, PERIOD]
    levels = [amplitude / 2, amplitude, amplitude, 0, 0, amplitude / 2]
    return np.interp(phase, points, levels)


@pytest.mark.parametrize("duty", [0.5, 0.3, 0.7])
def test_square_wave_harmonics_and_power(duty):
    amplitude = 2.0
    edge = PERIOD / 400
    time = run(per_period=2000)
    table = bench(time, square(time, duty, amplitude, edge), 0.5)
    window = power.window(table, LOAD, [SUPPLY], 4 * PERIOD, F0, 8, power.NGSPICE_SIGN)

    # Fourier series of the pulse, each harmonic scaled by the sinc of its edges
    def peak(order):
        return (2 * amplitude / (order * math.pi) * abs(math.sin(order * math.pi * duty))
                * np.sinc(order * edge / PERIOD))

    for order in (2, 3):
        for method in (window.dbc_fft, window.dbc_time):
            if duty == 0.5 and order == 2:
                assert method(order) < -60
            else:
                assert method(order) == pytest.approx(20 * math.log10(peak(order) / peak(1)),
                                                      abs=0.01)

    # each edge holds a linear ramp, which has a third of the step's mean square
    pout = amplitude ** 2 * (duty - edge / (3 * PERIOD)) / 50.0
    assert window.pout_fft == pytest.approx(pout, rel=1e-3)
    assert window.pout_time == pytest.approx(pout, rel=1e-4)


def test_square_wave_with_30_percent_duty_by_hand():
    time = run(per_period=2000)
    table = bench(time, square(time, 0.3, 1.0, PERIOD / 400), 0.5)
    window = power.window(table, LOAD, [SUPPLY], 0, F0, 8, power.NGSPICE_SIGN)
    # H2 / H1 = cos(0.3 pi), H3 / H1 = sin(0.9 pi) / (3 sin(0.3 pi))
    assert window.dbc_fft(2) == pytest.approx(-4.616, abs=0.01)
    assert window.dbc_fft(3) == pytest.approx(-17.90, abs=0.01)


# ------------------------------------------------------------------------------
# Uneven time steps
# ------------------------------------------------------------------------------

def uneven_run(periods=20, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=periods * 600) * PERIOD / 1000
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * PERIOD]


def test_uneven_steps():
    time = uneven_run()
    omega = 2 * math.pi * F0
    out = 0.2 + 1.0 * np.cos(omega * time) + 0.1 * np.cos(3 * omega * time + 1.0)
    pout = (0.2 ** 2 + 1.0 ** 2 / 2 + 0.1 ** 2 / 2) / 50.0
    # a supply with a ripple current in phase with a ripple voltage
    supply_v = VDD + 0.05 * np.cos(omega * time)
    supply_i = 0.02 + 0.004 * np.cos(omega * time)
    delivered = VDD * 0.02 + 0.05 * 0.004 / 2
    table = {"time": time, "out": out, "vdd": supply_v, "vdds#branch": -supply_i}
    window = power.window(table, LOAD, [SUPPLY], 3.3 * PERIOD, F0, 8, power.NGSPICE_SIGN)
    for watts in (window.pout_fft, window.pout_time):
        assert watts == pytest.approx(pout, rel=1e-4)
    for watts in (window.sources_fft["vdd"], window.sources_time["vdd"]):
        assert watts == pytest.approx(delivered, rel=1e-5)
    for method in (window.dbc_fft, window.dbc_time):
        assert method(3) == pytest.approx(-20, abs=0.01)
    assert window.efficiency_fft == pytest.approx(100 * pout / delivered, abs=0.01)
    assert window.efficiency_time == pytest.approx(100 * pout / delivered, abs=0.01)


def test_two_sources_add_and_a_floating_one_counts():
    time = uneven_run()
    omega = 2 * math.pi * F0
    table = {"time": time, "out": np.cos(omega * time),
             "vdd": np.full_like(time, VDD), "vdds#branch": np.full_like(time, -0.01),
             "inp": 1.0 + 0.6 * np.cos(omega * time), "ref": np.ones_like(time),
             "vin#branch": -0.002 * np.cos(omega * time)}
    drive = Source("rf", "vin#branch", "inp", "ref")
    window = power.window(table, LOAD, [SUPPLY, drive], 0, F0, 8, power.NGSPICE_SIGN)
    assert window.sources_time["rf"] == pytest.approx(0.6 * 0.002 / 2, rel=1e-4)
    assert window.sources_fft["rf"] == pytest.approx(0.6 * 0.002 / 2, rel=1e-4)
    total = VDD * 0.01 + 0.6 * 0.002 / 2
    assert window.efficiency_time == pytest.approx(100 * 0.01 / total, abs=0.01)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("periods", [7.5, 8.001, 0.5, 0, -8, math.nan, None, "8"])
def test_window_of_part_periods_fails(periods):
    time = run()
    table = bench(time, np.sin(2 * math.pi * F0 * time), 0.05)
    with pytest.raises(WaveformError, match="whole number"):
        power.window(table, LOAD, [SUPPLY], 0, F0, periods, power.NGSPICE_SIGN)
    with pytest.raises(WaveformError, match="whole number"):
        power.figures(table, LOAD, [SUPPLY], 0, F0, power.NGSPICE_SIGN, periods=periods)


def test_window_of_8_periods_as_a_float_passes():
    time = run()
    table = bench(time, np.sin(2 * math.pi * F0 * time), 0.05)
    assert power.window(table, LOAD, [SUPPLY], 0, F0, 8.0, power.NGSPICE_SIGN).pout_fft > 0


@pytest.mark.parametrize("start", [-0.1 * PERIOD, 4.1 * PERIOD, 30 * PERIOD])
def test_window_outside_the_run_fails(start):
    time = run()
    table = bench(time, np.sin(2 * math.pi * F0 * time), 0.05)
    with pytest.raises(WaveformError):
        power.figures(table, LOAD, [SUPPLY], start, F0, power.NGSPICE_SIGN)


def test_second_window_ending_at_the_run_end_passes():
    time = run(periods=16)
    table = bench(time, np.sin(2 * math.pi * F0 * time), 0.05)
    assert power.figures(table, LOAD, [SUPPLY], 0, F0, power.NGSPICE_SIGN)["pout_dbm"] > 0


def drifting(gap_db):
    """A sine whose power grows by GAP_DB every 8 periods."""
    time = run()
    rate = gap_db / 10 * math.log(10) / (2 * 8 * PERIOD)
    out = np.exp(rate * time) * np.sin(2 * math.pi * F0 * time)
    return bench(time, out, 0.05)


def test_drifting_envelope_fails_the_window_check():
    with pytest.raises(WaveformError, match="not settled"):
        power.figures(drifting(0.051), LOAD, [SUPPLY], 2 * PERIOD, F0, power.NGSPICE_SIGN)


def test_envelope_drifting_just_inside_passes():
    table = drifting(0.049)
    values = power.figures(table, LOAD, [SUPPLY], 2 * PERIOD, F0, power.NGSPICE_SIGN)
    assert values["window_gap_db"] == pytest.approx(0.049, abs=1e-4)

    # the second window is the one reported
    second = power.window(table, LOAD, [SUPPLY], 10 * PERIOD, F0, 8, power.NGSPICE_SIGN)
    first = power.window(table, LOAD, [SUPPLY], 2 * PERIOD, F0, 8, power.NGSPICE_SIGN)
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(second.pout_fft / 1e-3))
    assert values["efficiency_window_gap_pct"] == pytest.approx(
        second.efficiency_fft - first.efficiency_fft)
    assert values["efficiency_window_gap_pct"] > 0


def test_gap_is_symmetric():
    assert power.gap_db(2.0, 1.0) == pytest.approx(10 * math.log10(2))
    assert power.gap_db(1.0, 2.0) == pytest.approx(10 * math.log10(2))
    with pytest.raises(WaveformError):
        power.gap_db(1.0, 0.0)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["out", "vdd", "vdds#branch"])
def test_missing_vector_fails(missing):
    time = run()
    table = bench(time, np.sin(2 * math.pi * F0 * time), 0.05)
    del table[missing]
    with pytest.raises(WaveformError, match="no vector"):
        power.figures(table, LOAD, [SUPPLY], 0, F0, power.NGSPICE_SIGN)


def test_no_source_fails():
    time = run()
    table = bench(time, np.sin(2 * math.pi * F0 * time), 0.05)
    with pytest.raises(WaveformError):
        power.figures(table, LOAD, [], 0, F0, power.NGSPICE_SIGN)


def test_a_source_listed_twice_fails():
    time = run()
    table = bench(time, np.sin(2 * math.pi * F0 * time), 0.05)
    with pytest.raises(WaveformError, match="twice"):
        power.window(table, LOAD, [SUPPLY, SUPPLY], 0, F0, 8, power.NGSPICE_SIGN)


def test_no_output_fails():
    time = run()
    table = bench(time, np.zeros_like(time), 0.05)
    with pytest.raises(WaveformError):
        power.figures(table, LOAD, [SUPPLY], 0, F0, power.NGSPICE_SIGN)


@pytest.mark.parametrize("text", [
    None,
    "",
    "time out vdd\n0 1 3.3\n",
    "time out vdd vdds#branch\n0 1 3.3 -0.01\n1e-12 garbled 3.3 -0.01\n",
    "time out vdds#branch\n0 1 -0.01\n1e-12 1 -0.01\n",
])
def test_missing_empty_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "pout.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError):
        power.read(path, LOAD, [SUPPLY])


# ------------------------------------------------------------------------------
# ngspice waveforms
# ------------------------------------------------------------------------------
# power_bench.data is written by tests/cases/fixtures.sh from power_bench.sp, three
# series sources into a 10 ohm and 40 ohm divider, read at OUT.

FIXTURE_LOAD    = Load(40.0, "out")
FIXTURE_SOURCES = [Source("vs1", "vs1#branch", "mid1"),
                   Source("vs2", "vs2#branch", "mid2", "mid1"),
                   Source("vs3", "vs3#branch", "in", "mid2")]


def fixture():
    path = os.path.join(CASES, "power_bench.data")
    return power.read(path, FIXTURE_LOAD, FIXTURE_SOURCES)


def test_ngspice_currents_are_negative_when_delivering():
    assert np.all(fixture()["vs1#branch"] < 0)


def test_ngspice_divider_against_hand_calculation():
    window = power.window(fixture(), FIXTURE_LOAD, FIXTURE_SOURCES, 0.1e-9, F0, 2,
                          power.NGSPICE_SIGN)
    mean_square = 1.0 ** 2 + 0.5 ** 2 / 2 + 0.1 ** 2 / 2
    pout = 0.8 ** 2 * mean_square / 40.0
    assert window.pout_time == pytest.approx(pout, rel=1e-3)
    assert window.pout_fft == pytest.approx(pout, rel=1e-3)
    delivered = {"vs1": 1.0 / 50, "vs2": 0.5 ** 2 / 2 / 50, "vs3": 0.1 ** 2 / 2 / 50}
    for name, watts in delivered.items():
        assert window.sources_time[name] == pytest.approx(watts, rel=1e-3)
        # linear resampling of 5 ps points damps the 7.2 GHz product by about 1 %
        assert window.sources_fft[name] == pytest.approx(watts, rel=0.02)
    assert window.efficiency_time == pytest.approx(80, abs=0.05)
    assert window.efficiency_fft == pytest.approx(80, abs=0.05)
    for method in (window.dbc_fft, window.dbc_time):
        assert method(3) == pytest.approx(20 * math.log10(0.1 / 0.5), abs=0.05)


def test_ngspice_divider_with_current_sign_swapped_fails():
    with pytest.raises(WaveformError, match="current sign"):
        power.window(fixture(), FIXTURE_LOAD, FIXTURE_SOURCES, 0.1e-9, F0, 2, 1).efficiency_time


# ------------------------------------------------------------------------------
# Failing values
# ------------------------------------------------------------------------------

def pout_rows():
    with open(LIMITS, "rb") as handle:
        specification = tomllib.load(handle)
    rows = [row for row in specification["spec"] if row["figure"].startswith("pout.")]
    assert rows
    return rows


def test_failing_values_fail_every_pout_row():
    rows = pout_rows()
    directions = {}
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        directions[name] = "max" if "max" in row else "min"
    values = power.failing(directions)
    for row in rows:
        value = values[row["figure"].split(".", 1)[1]]
        assert ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def test_failing_values_by_direction():
    values = power.failing({"pout_dbm": "min", "h2_dbc": "max", "lv_stress_v": "max"})
    assert values == {"pout_dbm": -99.0, "h2_dbc": 99.0, "lv_stress_v": 99.0}


@pytest.mark.parametrize("direction", ["", "above", None])
def test_failing_with_unknown_direction_fails(direction):
    with pytest.raises(WaveformError):
        power.failing({"pout_dbm": direction})


def test_lines_print_figures_and_a_reason_that_is_no_figure():
    text = power.lines({"pout_dbm": -99.0, "h2_dbc": 99.0}, reason="windows\ndiffer = 0.2 dB")
    rows = text.splitlines()
    assert not FIGURE.match(rows[0])
    assert "windows differ" in rows[0]
    assert [FIGURE.match(row).groups() for row in rows[1:]] == [("pout_dbm", "-99"),
                                                               ("h2_dbc", "99")]
