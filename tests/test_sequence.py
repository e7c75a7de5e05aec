# ------------------------------------------------------------------------------
# tests/test_sequence.py
# Sequencer edges from Icarus against waveform edges
# ------------------------------------------------------------------------------

import os
import subprocess

import numpy as np
import pytest

from canstack.measure import sequence
from canstack.measure.sequence import Logic, SequenceError

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "burst_sequencer.v"),
           os.path.join(ROOT, "benches", "enable_sequence.v")]

PERIOD = 25e-9
ORIGIN = 25e-9
HIGH   = 1.2
DELAY  = 15e-12    # s, bridge delay to the middle of a 30 ps edge
RAMP   = 30e-12
TIME   = np.linspace(0, 300e-9, 60001)

STIMULUS = {"period": 25e-9, "clock": 25e-9, "reset": 5e-9,
            "tx_on":  0.0,   "tx_off": 220e-9, "stop": 300e-9}

TEXT = """level en 0
level pre 0
level mute 1
edge en rise 25000
edge pre rise 25000
edge pre fall 100000
edge mute fall 125000
edge mute rise 225000
edge en fall 250000
end 300000
"""

EXPECTED = {"en":   Logic(0, [(25e-9, True), (250e-9, False)]),
            "pre":  Logic(0, [(25e-9, True), (100e-9, False)]),
            "mute": Logic(1, [(125e-9, False), (225e-9, True)])}


def wave(start, edges):
    """Logic waveform from 0 to HIGH with linear edges of RAMP centred on each edge time."""
    values = np.full_like(TIME, start * HIGH)
    for time, rising in edges:
        step = np.clip((TIME - time) / RAMP + 0.5, 0, 1) * HIGH
        values += step if rising else -step
    return values


def measured(edges=None, delay=DELAY):
    """Logic read back from waveforms of EDGES (name to Logic), each edge late by DELAY."""
    edges = EXPECTED if edges is None else edges
    return {name: sequence.read_logic(TIME, wave(logic.start, [(time + delay, rising)
                                                               for time, rising in logic.edges]), HIGH)
            for name, logic in edges.items()}


def same(edges, wanted, tolerance=1e-15):
    """EDGES and WANTED hold the same directions, and times within TOLERANCE."""
    return ([rising for _, rising in edges] == [rising for _, rising in wanted]
            and [time for time, _ in edges] == pytest.approx([time for time, _ in wanted], abs=tolerance))


def changed(name, logic):
    return {**EXPECTED, name: logic}


# ------------------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    return folder, sequence.run_icarus(folder, SOURCES, STIMULUS)


def test_icarus_gives_the_bench_edges(icarus):
    signals, stop = sequence.parse_icarus(icarus[1])
    assert stop == pytest.approx(300e-9, abs=1e-18)
    for name, logic in EXPECTED.items():
        assert signals[name].start == logic.start
        assert same(signals[name].edges, logic.edges, 1e-18)


def test_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert sequence.run_icarus("run", SOURCES, STIMULUS) == TEXT


def test_testbench_stops_on_a_missing_plusarg(icarus):
    program = os.path.join(icarus[0], sequence.TOP + ".vvp")
    arguments = [argument for argument in sequence.plusargs(STIMULUS) if "stop_ps" not in argument]
    result = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "stop_ps missing" in result.stdout + result.stderr


def test_tx_en_on_a_clock_edge_fails(tmp_path):
    with pytest.raises(SequenceError, match="exit code 1.*rising clock edge"):
        sequence.run_icarus(tmp_path, SOURCES, {**STIMULUS, "tx_off": 225e-9})


def test_output_without_end_line_fails(tmp_path):
    bench = tmp_path / "short.v"
    bench.write_text("module enable_sequence;\n"
                     "    initial begin $display(\"level en 0\"); $finish(0); end\n"
                     "endmodule\n")
    with pytest.raises(SequenceError, match="end line"):
        sequence.run_icarus(tmp_path, [str(bench)], STIMULUS)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SequenceError, match="iverilog not found"):
        sequence.run_icarus(tmp_path, SOURCES, STIMULUS)


def test_missing_source_fails(tmp_path):
    with pytest.raises(SequenceError, match="not found"):
        sequence.run_icarus(tmp_path, SOURCES + [str(tmp_path / "none.v")], STIMULUS)


@pytest.mark.parametrize("stimulus", [{**STIMULUS, "reset": 5.0004e-9},
                                      {key: STIMULUS[key] for key in list(STIMULUS)[:-1]},
                                      {**STIMULUS, "hold": 1e-9}])
def test_bad_stimulus_fails(stimulus):
    with pytest.raises(SequenceError):
        sequence.plusargs(stimulus)


# ------------------------------------------------------------------------------
# Icarus output
# ------------------------------------------------------------------------------

def test_text_parses():
    signals, stop = sequence.parse_icarus(TEXT)
    assert all(signals[name].start == logic.start and same(signals[name].edges, logic.edges, 1e-18)
               for name, logic in EXPECTED.items())
    assert stop == pytest.approx(300e-9, abs=1e-18)


@pytest.mark.parametrize("text, message", [
    (TEXT.replace("edge pre fall 100000", "edge pre fall 100 ns"), "not understood"),
    (TEXT.replace("edge pre fall 100000", "edge clk fall 100000"), "unknown signal"),
    (TEXT.replace("end 300000\n", ""), "no end line"),
    (TEXT.replace("level pre 0\n", ""), "before its level"),
    (TEXT.replace("level mute 1\n", "").replace("edge mute fall 125000\n", "")
         .replace("edge mute rise 225000\n", ""), "no start level of mute"),
    (TEXT.replace("edge pre fall 100000\nedge mute fall 125000",
                  "edge mute fall 125000\nedge pre fall 100000"), "back in time"),
    (TEXT.replace("end 300000", "end 200000"), "back in time"),
    (TEXT + "edge en rise 300000\n", "follows the end line"),
    (TEXT.replace("edge pre rise 25000", "edge pre fall 25000"), "cannot fall"),
    (TEXT.replace("level mute 1", "level mute 1\nlevel en 0"), "level twice"),
    ("", "no start level"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(SequenceError, match=message):
        sequence.parse_icarus(text)


# ------------------------------------------------------------------------------
# Analog waveforms
# ------------------------------------------------------------------------------

def test_waveform_edges_at_the_middle():
    for name, logic in measured().items():
        assert logic.start == EXPECTED[name].start
        assert same(logic.edges, [(time + DELAY, rising) for time, rising in EXPECTED[name].edges])


@pytest.mark.parametrize("start, peak, count", [(0, 0.79, 0), (0, 0.81, 2), (1, 0.21, 0), (1, 0.19, 2)])
def test_hysteresis_bands(start, peak, count):
    # a triangular glitch from the start level to PEAK of the high level
    values = start * HIGH + (peak - start) * HIGH * np.clip(1 - np.abs(TIME - 100e-9) / 1e-9, 0, 1)
    logic = sequence.read_logic(TIME, values, HIGH)
    assert logic.start == start
    assert len(logic.edges) == count


def test_wiggle_counts_once_at_the_last_crossing():
    points = [(0, 0.1), (10e-9, 0.1), (11e-9, 0.55), (12e-9, 0.45), (13e-9, 0.6), (14e-9, 0.95), (300e-9, 0.95)]
    values = np.interp(TIME, *zip(*points)) * HIGH
    logic = sequence.read_logic(TIME, values, HIGH)
    assert logic.start == 0
    assert same(logic.edges, [(12e-9 + 1e-9 / 3, True)])


def test_late_settling_gives_the_first_level():
    values = np.where(TIME < 1e-9, 0.5, 1.0) * HIGH
    assert sequence.read_logic(TIME, values, HIGH) == Logic(1, [])


@pytest.mark.parametrize("time, values, message", [
    (TIME, np.where(TIME == TIME[100], np.nan, 0.0), "non-finite"),
    (TIME[::-1], np.zeros_like(TIME), "does not increase"),
    (np.concatenate(([0.0], TIME)), np.zeros(len(TIME) + 1), "does not increase"),
    (np.array([]), np.array([]), "empty"),
    (TIME[:1], np.zeros(1), "too short"),
    (TIME, np.zeros(len(TIME) - 1), "shape"),
    (TIME, np.full_like(TIME, 0.5 * HIGH), "never settles"),
])
def test_garbled_waveform_fails(time, values, message):
    with pytest.raises(SequenceError, match=message):
        sequence.read_logic(time, values, HIGH)


def test_bad_high_level_fails():
    with pytest.raises(SequenceError, match="high level"):
        sequence.read_logic(TIME, np.zeros_like(TIME), 0.0)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_matching_edges_give_the_bridge_delay():
    assert sequence.compare(EXPECTED, measured(), PERIOD, ORIGIN) == pytest.approx(DELAY, abs=1e-15)


@pytest.mark.parametrize("offset, passes", [(12.49e-9, True), (12.51e-9, False),
                                            (-12.49e-9, True), (-12.51e-9, False)])
def test_half_a_period_off(offset, passes):
    got = measured(changed("en", Logic(0, [(25e-9 + offset, True), (250e-9, False)])), delay=0)
    if passes:
        assert sequence.compare(EXPECTED, got, PERIOD, ORIGIN) == pytest.approx(abs(offset), abs=1e-15)
    else:
        with pytest.raises(SequenceError, match="en edge 1 .rise. .* another clock edge"):
            sequence.compare(EXPECTED, got, PERIOD, ORIGIN)


def test_one_cycle_short_fails():
    # precharge of two cycles instead of three
    short = {**EXPECTED, "pre": Logic(0, [(25e-9, True), (75e-9, False)]),
             "mute": Logic(1, [(100e-9, False), (225e-9, True)])}
    with pytest.raises(SequenceError, match="edge 2 .fall."):
        sequence.compare(EXPECTED, measured(short), PERIOD, ORIGIN)


def test_swapped_en_and_mute_fail():
    swapped = {**EXPECTED, "en": Logic(0, [(25e-9, True), (225e-9, False)]),
               "mute": Logic(1, [(125e-9, False), (250e-9, True)])}
    with pytest.raises(SequenceError, match="en edge 2 .fall. .* another clock edge"):
        sequence.compare(EXPECTED, measured(swapped), PERIOD, ORIGIN)


def test_missing_edge_fails():
    got = measured(changed("en", Logic(0, [(25e-9, True)])))
    with pytest.raises(SequenceError, match="en has 1 edges, expected 2"):
        sequence.compare(EXPECTED, got, PERIOD, ORIGIN)


def test_edges_in_wrong_order_fail():
    got = changed("pre", Logic(0, [(25e-9, False), (100e-9, True)]))
    with pytest.raises(SequenceError, match="pre edge 1 is a fall"):
        sequence.compare(EXPECTED, got, PERIOD, ORIGIN)


def test_other_start_level_fails():
    got = measured(changed("mute", Logic(0, [(125e-9, True), (225e-9, False)])))
    with pytest.raises(SequenceError, match="mute starts at 0"):
        sequence.compare(EXPECTED, got, PERIOD, ORIGIN)


def test_missing_signal_fails():
    got = {name: logic for name, logic in EXPECTED.items() if name != "pre"}
    with pytest.raises(SequenceError, match="signals differ"):
        sequence.compare(EXPECTED, got, PERIOD, ORIGIN)


def test_no_edges_fails():
    quiet = {name: Logic(logic.start, []) for name, logic in EXPECTED.items()}
    with pytest.raises(SequenceError, match="no edge"):
        sequence.compare(quiet, quiet, PERIOD, ORIGIN)


@pytest.mark.parametrize("late", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_largest_difference_in_both_orders(late):
    got = changed("en", Logic(0, [(25e-9 + late[0], True), (250e-9 + late[1], False)]))
    assert sequence.compare(EXPECTED, got, PERIOD, ORIGIN) == pytest.approx(5e-9, abs=1e-18)
    got = {**got, "en": EXPECTED["en"], "pre": Logic(0, [(25e-9 + late[0], True), (100e-9, False)]),
           "mute": Logic(1, [(125e-9, False), (225e-9 + late[1], True)])}
    assert sequence.compare(EXPECTED, got, PERIOD, ORIGIN) == pytest.approx(5e-9, abs=1e-18)


def test_bad_clock_fails():
    with pytest.raises(SequenceError, match="bad clock"):
        sequence.compare(EXPECTED, EXPECTED, 0.0, ORIGIN)
