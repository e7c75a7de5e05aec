# ------------------------------------------------------------------------------
# tests/test_enable_bench.py
# Post-processing of the enable bench on synthetic runs
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import tomllib

import numpy as np
import pytest

from canstack.measure import power, stack, stress
from canstack.measure.waveform import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("enable_bench", os.path.join(ROOT, "benches", "enable.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

F0      = bench.F0
PERIOD  = bench.PERIOD
STEP    = PERIOD / 32
FINAL   = 0.8       # V, peak at the load
LIMITS  = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")

NETLIST = """\
.subckt burst_driver VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN
XMN OUTP VCN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP OUTN VCP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.ends burst_driver
"""


def devices():
    with open(bench.ENABLE_DECK) as handle:
        line = stress.instance(handle.read(), bench.DUT)
    return stress.devices(NETLIST, line)


def period_end_after(moment):
    """End of the first whole carrier period from t = 0 that begins at or after MOMENT."""
    return (math.ceil(moment * F0 - 1e-9) + 1) / F0


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def logic(time, rise, fall, high=1.2, edge=30e-12):
    """A VDDL-level signal high from RISE to FALL, either of which may be None, with ramped edges."""
    level = np.zeros_like(time) if rise is not None else np.full_like(time, high)
    if rise is not None:
        level = np.clip((time - rise) / edge, 0.0, 1.0) * high
    if fall is not None:
        level = level * np.clip((fall + edge - time) / edge, 0.0, 1.0)
    return level


def burst(on=140.1e-9, off=226.1e-9, level=FINAL, dips=(), stop=bench.TSTOP):
    """Output carrier on from ON to OFF at LEVEL, with (start, stop, dB) dips, and the probed nodes."""
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    amplitude = np.where((time >= on) & (time < off), level, 0.0)
    for start, end, gap_db in dips:
        amplitude = np.where((time >= start) & (time < end), level * 10 ** (gap_db / 20), amplitude)
    rfout = amplitude * np.sin(2 * math.pi * F0 * time + 0.4)
    vss = 0.02 * np.sin(2 * math.pi * 2 * F0 * time)
    return {
        "time":       time,
        "rfout":      rfout,
        "vss":        vss,
        "vdd":        np.full_like(time, 3.3),
        "outp":       1.65 + rfout,
        "outn":       1.65 - rfout,
        "xdut.vcn":   vss + 1.0 + 1e7 * time,
        "xdut.vcp":   vss + 2.5 - 2e6 * time,
        "xdut.vddlg": vss + 1.2,
        "en":         logic(time, bench.EN_ON, bench.EN_OFF),
        "pre":        logic(time, bench.EN_ON, bench.PRE_OFF),
        "mute":       logic(time, None, bench.MUTE_OFF) + logic(time, bench.MUTE_ON, None),
    }


def write_raw(path, table, header=None):
    """TABLE as an ngspice binary raw file."""
    names = list(table)
    variables = [("time", "time")] + [(f"v({name})", "voltage") for name in names[1:]]
    lines = header or ["Title: synthetic enable run", "Date: today",
                       "Plotname: Transient Analysis", "Flags: real",
                       f"No. Variables: {len(names)}", f"No. Points: {len(table['time'])}",
                       "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(rows.astype("<f8").tobytes())
    return str(path)


def figures(lines):
    """name = number lines of the post script as a dict."""
    found = {}
    for line in "\n".join(lines).splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


def run(tmp_path, table, final=FINAL, stop=bench.TSTOP):
    lines = bench.measure(write_raw(tmp_path / "enable.raw", table), devices(), final, stop)
    return figures(lines), "\n".join(lines)


def write_pout(path, amplitudes=(FINAL, FINAL), names=("time", "rfout")):
    """A pout wrdata table whose output holds each amplitude over one window."""
    step = PERIOD / 256
    time = np.arange(int(round((bench.pout_bench.STOP + 10e-12) / step)) + 1) * step
    second = bench.pout_bench.START + power.WINDOW_PERIODS * PERIOD
    amplitude = np.where(time < second, amplitudes[0], amplitudes[1])
    columns = [time, amplitude * np.sin(2 * math.pi * F0 * time + 1.0)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return str(path)


# ------------------------------------------------------------------------------
# Wake and disable times
# ------------------------------------------------------------------------------

def test_wake_and_disable_from_tx_en_edges(tmp_path):
    values, _ = run(tmp_path, burst(on=140.1e-9, off=226.1e-9))
    assert values["wake_ns"] == pytest.approx(1e9 * period_end_after(140.1e-9), abs=1e-3)
    assert values["disable_ns"] == pytest.approx(1e9 * (period_end_after(226.1e-9) - bench.TX_OFF),
                                                 abs=1e-3)

    # a later start and a later stop move each figure by the same time
    values, _ = run(tmp_path, burst(on=150.1e-9, off=230.1e-9))
    assert values["wake_ns"] == pytest.approx(1e9 * period_end_after(150.1e-9), abs=1e-3)
    assert values["disable_ns"] == pytest.approx(1e9 * (period_end_after(230.1e-9) - bench.TX_OFF),
                                                 abs=1e-3)


@pytest.mark.parametrize("on, passes", [(199.0e-9, True), (199.8e-9, False)])
def test_wake_either_side_of_the_row(tmp_path, on, passes):
    wake = run(tmp_path, burst(on=on))[0]["wake_ns"]
    # 199.58 and 200.42 ns, either side of the 200 ns row
    assert (wake <= 200) == passes
    assert wake == pytest.approx(1e9 * period_end_after(on), abs=1e-3)


def test_a_dip_before_tx_en_falls_restarts_the_wake(tmp_path):
    values, _ = run(tmp_path, burst(on=140.1e-9, dips=[(180e-9, 190e-9, -1.0)]))
    assert values["wake_ns"] == pytest.approx(1e9 * period_end_after(190e-9), abs=1e-3)

    # after TX_EN falls the output may leave the band
    values, _ = run(tmp_path, burst(on=140.1e-9, dips=[(220.5e-9, 224e-9, -1.0)]))
    assert values["wake_ns"] == pytest.approx(1e9 * period_end_after(140.1e-9), abs=1e-3)


def test_final_value_is_the_pout_runs_not_the_bursts_end(tmp_path):
    # a flat output 0.9 dB below the steady one has settled within the burst, but not woken
    values, text = run(tmp_path, burst(level=FINAL * 10 ** (-0.9 / 20)))
    assert values["wake_ns"] > 200
    assert "no valid value" in text
    assert values["disable_ns"] < 20
    assert values["level_200_db"] == pytest.approx(-0.9, abs=0.01)


def test_output_that_never_drops_fails_the_disable(tmp_path):
    values, text = run(tmp_path, burst(off=bench.TSTOP + 1e-9))
    assert values["disable_ns"] > 200
    assert "never drops 20.0 dB" in text
    assert values["wake_ns"] < 200


def test_stop_at_230_ns_leaves_out_the_disable(tmp_path):
    values, _ = run(tmp_path, burst(stop=230e-9), stop=230e-9)
    assert "disable_ns" not in values
    assert values["wake_ns"] == pytest.approx(1e9 * period_end_after(140.1e-9), abs=1e-3)


def test_last_point_a_rounding_error_short_of_the_stop(tmp_path):
    table = burst()
    table["time"][-1] -= 1e-21
    values, _ = run(tmp_path, table)
    assert values["disable_ns"] == pytest.approx(1e9 * (period_end_after(226.1e-9) - bench.TX_OFF),
                                                 abs=1e-3)


def test_run_short_of_its_stop_fails(tmp_path):
    values, text = run(tmp_path, burst(stop=290e-9))
    assert "before its stop" in text
    assert values["wake_ns"] > 200
    assert values["lv_stress_v"] > 1.5


# ------------------------------------------------------------------------------
# Diagnostics
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dip, low, high", [((195e-9, 205e-9), "level_200_db", "level_219_db"),
                                            ((214e-9, 222e-9), "level_219_db", "level_200_db")])
def test_levels_at_200_and_219_ns(tmp_path, dip, low, high):
    values, _ = run(tmp_path, burst(dips=[(*dip, -1.5)]))
    assert values[low] == pytest.approx(-1.5, abs=0.01)
    assert values[high] == pytest.approx(0.0, abs=0.01)


def test_bias_at_end_of_pre_and_release(tmp_path):
    values, _ = run(tmp_path, burst())
    # VCN rises 10 mV/ns and VCP falls 2 mV/ns above VSS
    assert values["vcn_pre_v"] == pytest.approx(2.0, abs=1e-4)
    assert values["vcn_release_v"] == pytest.approx(2.25, abs=1e-4)
    assert values["vcp_pre_v"] == pytest.approx(2.3, abs=1e-4)
    assert values["vcp_release_v"] == pytest.approx(2.25, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.45, 1.35), (1.35, 1.45)])
def test_vddlg_peak_while_en_turns_it_on(tmp_path, first, second):
    table = burst()
    time = table["time"]
    gated = np.full_like(time, 1.2)
    gated[np.argmin(np.abs(time - 26e-9))] = first
    gated[np.argmin(np.abs(time - 60e-9))] = second
    # ringing in Transmit and before EN rises is not the turn-on peak
    gated[np.argmin(np.abs(time - 150e-9))] = 1.9
    gated[np.argmin(np.abs(time - 10e-9))] = 1.8
    table["xdut.vddlg"] = table["vss"] + gated
    values, _ = run(tmp_path, table)
    assert values["vddlg_peak_v"] == pytest.approx(max(first, second), abs=1e-9)


def test_stress_over_the_whole_run(tmp_path):
    table = burst()
    # an LV gate-source peak in the disable tail must count
    table["xdut.vcn"] = table["vss"] + 1.0
    table["xdut.vcn"][np.argmin(np.abs(table["time"] - 290e-9))] += 2.0
    values, text = run(tmp_path, table)
    assert values["lv_stress_v"] == pytest.approx(3.0, abs=1e-9)
    assert "vgs of xdut.xmn (sg13_lv_nmos) at 290.0000 ns" in text


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def limits():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith("enable.")}


def assert_failing(values, names):
    rows = limits()
    assert set(rows) <= set(names)
    for name in names:
        row = rows.get(name, {"max": 200})
        if "max" in row:
            assert values[name] > row["max"], name
        if "min" in row:
            assert values[name] < row["min"], name


def test_missing_raw_fails_every_row(tmp_path):
    lines = bench.measure(str(tmp_path / "enable.raw"), devices(), FINAL, bench.TSTOP)
    text = "\n".join(lines)
    assert text.startswith("no valid value: cannot read")
    assert_failing(figures(lines), ["wake_ns", "disable_ns", "lv_stress_v", "hv_stress_v"])


@pytest.mark.parametrize("damage", ["truncated", "text", "header"])
def test_garbled_raw_fails_every_row(tmp_path, damage):
    path = write_raw(tmp_path / "enable.raw", burst())
    with open(path, "rb") as handle:
        data = handle.read()
    if damage == "truncated":
        data = data[:-12]
    elif damage == "text":
        data = b"time rfout\n0 0\n1e-9 0.5\n"
    else:
        data = data.replace(b"Flags: real", b"Flags: complex")
    with open(path, "wb") as handle:
        handle.write(data)
    lines = bench.measure(path, devices(), FINAL, bench.TSTOP)
    assert "\n".join(lines).startswith("no valid value:")
    assert_failing(figures(lines), ["wake_ns", "disable_ns", "lv_stress_v", "hv_stress_v"])


@pytest.mark.parametrize("missing", ["rfout", "xdut.vddlg", "outn"])
def test_missing_vector_fails_every_row(tmp_path, missing):
    table = burst()
    del table[missing]
    values, text = run(tmp_path, table)
    assert f"has no vector {missing}" in text
    assert_failing(values, ["wake_ns", "disable_ns", "lv_stress_v", "hv_stress_v"])


def test_failing_values_lie_past_every_enable_row():
    rows = limits()
    assert set(rows) == {"wake_ns", "lv_stress_v", "hv_stress_v"}
    values = bench.failing_times(bench.TIME_DIRECTIONS) | power.failing(bench.STRESS_DIRECTIONS)
    assert_failing(values, list(values))


# ------------------------------------------------------------------------------
# Final value from the pout run
# ------------------------------------------------------------------------------

def test_final_amplitude_from_the_second_window(tmp_path):
    amplitude, end = bench.final_amplitude(write_pout(tmp_path / "pout.data", (0.801, 0.8)))
    assert amplitude == pytest.approx(0.8, rel=1e-4)
    assert end == pytest.approx(bench.pout_bench.STOP + 10e-12, abs=STEP)
    assert bench.amplitude_dbm(0.8) == pytest.approx(10 * math.log10(0.8 ** 2 / 100 / 1e-3))


@pytest.mark.parametrize("first, second", [(0.8, 0.81), (0.81, 0.8)])
def test_final_amplitude_of_unsettled_windows_fails(tmp_path, first, second):
    # 0.11 dB between the windows, past the pout bench's 0.05 dB
    with pytest.raises(WaveformError, match="has not settled"):
        bench.final_amplitude(write_pout(tmp_path / "pout.data", (first, second)))


def test_final_amplitude_without_output_fails(tmp_path):
    with pytest.raises(WaveformError):
        bench.final_amplitude(str(tmp_path / "pout.data"))
    with pytest.raises(WaveformError, match="no column rfout"):
        bench.final_amplitude(write_pout(tmp_path / "pout.data", names=("time", "outp")))


def test_pout_run_without_output_fails_wake_not_stress(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda deck, folder, name: 1.0)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    final, runs = bench.pout_run(str(tmp_path), str(header), str(netlist))
    assert isinstance(final, WaveformError)
    assert runs == {"pout_core_s": 1.0}

    values, text = run(tmp_path, burst(), final=final)
    assert text.startswith("no valid value: cannot read")
    assert values["wake_ns"] > 200 and values["disable_ns"] > 200
    assert values["lv_stress_v"] == run(tmp_path, burst())[0]["lv_stress_v"]
    assert "level_200_db" not in values


# ------------------------------------------------------------------------------
# Decks and simulation failures
# ------------------------------------------------------------------------------

def test_deck_stimulus_matches_the_post_script():
    with open(bench.ENABLE_DECK) as handle:
        stimulus = bench.deck_stimulus(handle.read())
    assert set(stimulus) == set(bench.STIMULUS)
    for name, value in bench.STIMULUS.items():
        assert stimulus[name] == pytest.approx(value, rel=1e-12, abs=1e-18), name


def test_stop_and_saves_replace_one_line():
    with open(bench.ENABLE_DECK) as handle:
        deck = handle.read()
    changed = bench.with_saves(bench.with_stop(deck, 230e-9), ["rfout", "xdut.vcn"])
    assert bench.deck_stimulus(changed)["tstop"] == pytest.approx(230e-9)
    assert ".save v(rfout) v(xdut.vcn)\n" in changed
    assert "nointernals" not in changed
    with pytest.raises(bench.SimulationError):
        bench.with_stop(changed.replace(".param tstop", "* .param tstop"), 230e-9)
    with pytest.raises(bench.SimulationError):
        bench.with_saves(changed, ["rfout"])


def test_includes_made_absolute():
    deck = bench.rooted_includes("title\n.include benches/load_network.sp\n.include /abs/x.sp\n")
    assert f".include {os.path.join(ROOT, 'benches', 'load_network.sp')}\n" in deck
    assert ".include /abs/x.sp\n" in deck


@pytest.mark.parametrize("line", [" meas tran vdd_mean failed!", "Error: measure  x failed:",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted", "Transient solution failed -",
                                  "source stepping failed"])
def test_log_failures_found(line):
    assert bench.log_failures(f"Circuit: x\n{line}\nNo. of Data Rows : 10\n") == [line.strip()]


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed",
                                  "Warning: True gmin stepping failed",
                                  "Warning: KLU ReFactor failed. Factoring again...",
                                  "Note: Starting source stepping"])
def test_stepping_notes_pass(line):
    assert bench.log_failures(f"{line}\nNo. of Data Rows : 10\n") == []


def test_source_stepping_rescued_by_transient_op_passes():
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\nNo. of Data Rows : 10\n")
    assert bench.log_failures(log) == []


def test_source_stepping_then_failed_transient_op_fails():
    log = "Warning: source stepping failed\nNote: Transient op started\nWarning: Transient op failed\n"
    assert bench.log_failures(log) == ["Warning: source stepping failed", "Warning: Transient op failed"]


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch):
    def failing(deck, folder, name="run", timeout=None):
        raise stack.MeasureError(f"ngspice failed on {name}.sp: exit code 1")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setattr(bench.stack, "run", failing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SystemExit) as exit_info:
        bench.main([])
    assert exit_info.value.code not in (0, None)
    assert "ngspice failed on pout.sp" in str(exit_info.value.code)


def test_failure_in_the_log_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.stack, "run", lambda deck, folder, name="run", timeout=None: " meas tran x failed!\n")
    with pytest.raises(bench.SimulationError, match="failed"):
        bench.simulate("title\n.end\n", str(tmp_path), "enable")


def test_stop_before_tx_en_falls_is_refused():
    with pytest.raises(SystemExit):
        bench.arguments(["--stop", "200"], {})
    assert bench.arguments(["--stop", "230"], {}) == pytest.approx(230e-9)
    assert bench.arguments([], {}) == pytest.approx(bench.TSTOP)


def test_stop_from_the_tstop_parameter():
    assert bench.arguments([], {"SIGNOFF_TSTOP": "230n"}) == pytest.approx(230e-9)
    assert bench.arguments(["--stop", "250"], {"SIGNOFF_TSTOP": "230n"}) == pytest.approx(250e-9)
    for value in ("200n", "230 ns", ""):
        with pytest.raises(SystemExit):
            bench.arguments([], {"SIGNOFF_TSTOP": value})


# ------------------------------------------------------------------------------
# Sequencer edges at the pins
# ------------------------------------------------------------------------------

def expected_edges(shift=0.0):
    """The sequencer's edges for the deck's stimulus, with MUTE's rise moved by SHIFT."""
    Logic = bench.sequence.Logic
    return {
        "en":   Logic(0, [(bench.EN_ON, True), (bench.EN_OFF, False)]),
        "pre":  Logic(0, [(bench.EN_ON, True), (bench.PRE_OFF, False)]),
        "mute": Logic(1, [(bench.MUTE_OFF, False), (bench.MUTE_ON + shift, True)]),
    }


def run_edges(tmp_path, table, edges):
    lines = bench.measure(write_raw(tmp_path / "enable.raw", table), devices(), FINAL, bench.TSTOP,
                          edges=edges)
    return figures(lines), "\n".join(lines)


def test_pins_match_the_icarus_edges(tmp_path):
    values, _ = run_edges(tmp_path, burst(), (expected_edges(), 1.2))
    assert values["sequence_gap_ns"] == pytest.approx(0.015, abs=0.002)
    assert values["wake_ns"] < 200


@pytest.mark.parametrize("shift, caught", [(-12.4e-9, False), (-12.6e-9, True), (25e-9, True)])
def test_a_pin_on_another_clock_edge_fails(tmp_path, shift, caught):
    values, text = run_edges(tmp_path, burst(), (expected_edges(shift), 1.2))
    if caught:
        assert values["sequence_gap_ns"] == bench.FAILING_NS
        assert "mute" in text
    else:
        assert values["sequence_gap_ns"] == pytest.approx(12.4, abs=0.02)


def test_swapped_en_and_mute_fail(tmp_path):
    table = burst()
    time = table["time"]
    table["en"] = logic(time, bench.EN_ON, bench.MUTE_ON)
    table["mute"] = logic(time, None, bench.MUTE_OFF) + logic(time, bench.EN_OFF, None)
    values, _ = run_edges(tmp_path, table, (expected_edges(), 1.2))
    assert values["sequence_gap_ns"] == bench.FAILING_NS
    assert values["wake_ns"] < 200


def test_no_icarus_run_fails_only_the_edges(tmp_path):
    error = bench.sequence.SequenceError("vvp not found")
    values, text = run_edges(tmp_path, burst(), error)
    assert values["sequence_gap_ns"] == bench.FAILING_NS
    assert "vvp not found" in text
    assert values["wake_ns"] < 200


def test_unreadable_run_fails_the_edges_too(tmp_path):
    table = burst()
    del table["en"]
    values, _ = run_edges(tmp_path, table, (expected_edges(), 1.2))
    assert values["sequence_gap_ns"] == bench.FAILING_NS
    assert values["wake_ns"] == bench.FAILING_NS


def test_icarus_run_gives_the_edges_of_the_post_script(tmp_path):
    edges = bench.icarus_edges(tmp_path / "sequence", bench.TSTOP)
    assert not isinstance(edges, Exception), edges
    for name, logic_edges in expected_edges().items():
        assert edges[name].start == logic_edges.start, name
        assert [rising for _, rising in edges[name].edges] == [r for _, r in logic_edges.edges], name
        assert [time for time, _ in edges[name].edges] == pytest.approx(
            [time for time, _ in logic_edges.edges], abs=1e-15), name


def test_icarus_run_stopped_early_drops_the_last_edge(tmp_path):
    edges = bench.icarus_edges(tmp_path / "sequence", 230e-9)
    assert [time for time, _ in edges["en"].edges] == pytest.approx([bench.EN_ON], abs=1e-15)


def test_logic_high_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=3.3\n.param vddl=1.14\n")
    assert bench.logic_high(str(header)) == pytest.approx(1.14)
    header.write_text("* corner\n.param vdd=3.3\n")
    assert isinstance(bench.logic_high(str(header)), bench.sequence.SequenceError)
    header.write_text("* corner\n.param vddl={1.2*x}\n")
    assert isinstance(bench.logic_high(str(header)), bench.sequence.SequenceError)
    assert isinstance(bench.logic_high(str(tmp_path / "missing.spice")), bench.sequence.SequenceError)


def test_cosim_library_that_fails_to_load_is_a_failure():
    line = "Instance: aseq   Message: d_cosim failed to load simulation binary ./burst_sequencer.so."
    assert bench.log_failures(f"{line}\nNo. of Data Rows : 10\n") == [line]


def test_missing_cosim_library_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "LIBRARY", str(tmp_path / "missing.so"))
    with pytest.raises(bench.SimulationError, match="make cosim"):
        bench.enable_run(str(tmp_path / "enable"), "header", "netlist", [], bench.TSTOP)
