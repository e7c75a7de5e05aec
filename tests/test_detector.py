# ------------------------------------------------------------------------------
# tests/test_detector.py
# Carrier-loss detector: detect and release times
# ------------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from canstack import kit
from canstack.measure import bias as measure
from canstack.measure import stack
from canstack.measure.waveform import WaveformError, read_table
from canstack.mirror import Mirror
from canstack.sizing import knee
from driver import cells, detector

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")

FREQUENCY = 2.4e9
PERIOD    = 1 / FREQUENCY
EDGE      = 30e-12
STEP      = 3e-12
STOP      = 2.5e-9    # s, an input rests from its last edge before this
RETURN    = 10e-9     # s, and leaves its rest at its first edge after this
END       = 15e-9
REFERENCE = 10e-6     # A, into the copy of bias_mirror's diode

DETECT_PERIODS = 10
RELEASE        = 5e-9   # s
QUIET          = 0.25   # of VDDLG, most that LOSS may reach while the carrier runs

# copy k: the input that rests and its level
CASES = (("P", 1), ("P", 0), ("N", 1), ("N", 0))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def edges(side):
    """Times at which SIDE starts each edge, and the level after it: P rises at whole periods."""
    count = math.ceil(END / (PERIOD / 2)) + 1
    first = 1 if side == "P" else 0
    return [(index * PERIOD / 2, (first + index) % 2) for index in range(count)]


def stop_and_return(side, level):
    """Mid-edge times at which SIDE last settles into LEVEL before STOP and first leaves it after RETURN."""
    schedule = edges(side)
    stop = max(time for time, after in schedule if after == level and time <= STOP)
    back = min(time for time, after in schedule if after != level and time >= RETURN)
    return stop + EDGE / 2, back + EDGE / 2


def pwl(side, vddlg, rest=None):
    """PWL source text of SIDE; REST (level) holds it between its stop and return."""
    points = [(0.0, (0 if side == "P" else 1))]
    hold = stop_and_return(side, rest) if rest is not None else None
    for time, after in edges(side):
        if hold and hold[0] - EDGE / 2 < time < hold[1] - EDGE / 2:
            continue
        before = points[-1][1]
        if after == before:
            continue
        points += [(time, before), (time + EDGE, after)]
    text = " ".join(f"{time:.6e} {value * vddlg:g}" for time, value in points if time <= END + PERIOD)
    return f"PWL({text})"


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def diode():
    """bias_mirror's IREF device alone, as its own subcircuit."""
    table = cells.load_sizes()["bias_mirror"]
    mirror = Mirror("bias_mirror", table["device"], table["finger_width"], table["length"], table["fingers"],
                    [(net, int(ratio)) for net, ratio in table["branches"]])
    line = next(line for line in mirror.netlist().splitlines() if line.startswith("XMNIREF "))
    fields = line.split()
    return "\n".join([".subckt reference_diode REF VSS",
                      " ".join(["XD", "REF", "REF", "VSS", "VSS"] + fields[5:]), ".ends reference_diode", ""])


def deck(corner, netlist):
    """Every case in one run, each copy starting as a running carrier leaves it.

    A start from the static inputs' operating point holds LOSS high for about
    3 ns, so the sense nodes start charged and the hold node empty instead.
    """
    vddlg = corner["vddl"]
    lines = ["* carrier_detector, one copy a resting input",
             knee.corner_text(corner, kit.kit_root(), passives=True), netlist, diode(),
             f"VVDDLG VDDLG 0 {vddlg:g}", f"IREF 0 REF {REFERENCE:g}", "XREF REF 0 reference_diode"]
    columns = []
    for index, (side, level) in enumerate(CASES, start=1):
        sources = {name: pwl(name, vddlg, level if name == side else None) for name in ("P", "N")}
        charged = " ".join(f"v(xd{index}.{node})={vddlg:g}" for node in ("sph", "spl", "snh", "snl"))
        lines += [f"VP{index} P{index} 0 {sources['P']}", f"VN{index} N{index} 0 {sources['N']}",
                  f"XD{index} P{index} N{index} REF 0 VDDLG 0 LOSS{index} carrier_detector",
                  f".ic {charged} v(xd{index}.hold)=0"]
        columns += [f"v(loss{index})"]
    lines += [".control", f"tran {STEP:g} {END:g} 0 {STEP:g}", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", f"wrdata waves.txt {' '.join(columns)}", "echo \"detector run done\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, folder, netlist=None):
    if netlist is None:
        netlist = detector.CarrierDetector(cells.load_sizes()).netlist()
    output = stack.run(deck(corner, netlist), folder)
    if "detector run done" not in output:
        raise stack.MeasureError(f"detector run stopped early in {folder}")
    return read_table(os.path.join(folder, "waves.txt"), [f"v(loss{index})" for index in range(1, len(CASES) + 1)])


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def times(time, loss, vddlg, stop, back):
    """Detect and release times of one LOSS waveform and its peaks while the carrier runs.

    A time is None where LOSS does not cross half of VDDLG.
    """
    level = vddlg / 2

    def first(after, rising):
        try:
            return measure.crossing(time, loss, level, after, rising)
        except WaveformError:
            return None

    def peak(start, stop):
        window = (time >= start) & (time <= stop)
        return float(np.max(loss[window])) if window.any() else None

    raised = first(time[0], True)
    fallen = first(raised, False) if raised is not None else None
    return {"detect_ns": None if raised is None else 1e9 * (raised - stop),
            "release_ns": None if fallen is None else 1e9 * (fallen - back),
            "quiet_before_v": peak(time[0] + PERIOD, stop),
            "quiet_after_v": None if fallen is None else peak(fallen + PERIOD, time[-1]),
            "rested_ns": 1e9 * (back - stop), "returned_ns": 1e9 * (time[-1] - back)}


def detect_misses(values):
    detect = values["detect_ns"]
    if detect is None:
        return [f"LOSS not raised in the {values['rested_ns']:.2f} ns that the input rested"]
    if detect < 0:
        return [f"LOSS rose {-detect:.2f} ns before the input rested"]
    if not detect <= 1e9 * DETECT_PERIODS * PERIOD:
        return [f"LOSS rose {detect:.2f} ns ({1e-9 * detect / PERIOD:.1f} periods) after the input rested, "
                f"past {DETECT_PERIODS} periods"]
    return []


def release_misses(values):
    release = values["release_ns"]
    if values["detect_ns"] is None:
        return ["LOSS never rose, so its release was not seen"]
    if release is None:
        return [f"LOSS still high {values['returned_ns']:.2f} ns after the carrier returned"]
    if release < 0:
        return [f"LOSS fell {-release:.2f} ns before the carrier returned"]
    if not release <= 1e9 * RELEASE:
        return [f"LOSS fell {release:.2f} ns after the carrier returned, past {1e9 * RELEASE:g} ns"]
    return []


def quiet_misses(values, vddlg):
    return [f"LOSS reached {values[window]:.3f} V with the carrier running ({window})"
            for window in ("quiet_before_v", "quiet_after_v")
            if values[window] is not None and not values[window] <= QUIET * vddlg]


def misses(values, vddlg):
    return detect_misses(values) + release_misses(values) + quiet_misses(values, vddlg)


def summary(label, values):
    def text(value, unit):
        return "none" if value is None else f"{value:.2f} {unit}"

    detect = values["detect_ns"]
    periods = "" if detect is None else f" ({1e-9 * detect / PERIOD:.1f} periods)"
    return (f"{label}: detect {text(detect, 'ns')}{periods}, release {text(values['release_ns'], 'ns')}, "
            f"peaks while running {text(values['quiet_before_v'], 'V')} and {text(values['quiet_after_v'], 'V')}")


def results(corner, table):
    found = {}
    for index, (side, level) in enumerate(CASES, start=1):
        stop, back = stop_and_return(side, level)
        label = f"RFIN{side} resting {'high' if level else 'low'}"
        found[label] = times(table["time"], table[f"v(loss{index})"], corner["vddl"], stop, back)
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    corners = knee.load_corners(LIMITS)
    done = {}

    def result(name):
        if name not in done:
            table = run(corners[name], str(tmp_path_factory.mktemp(name)))
            done[name] = corners[name], results(corners[name], table)
        return done[name]

    return result


# ------------------------------------------------------------------------------
# Runs at tt and ss_hot
# ------------------------------------------------------------------------------

def check(runs, name, part):
    corner, found = runs(name)
    report, failures = [], []
    for label, values in found.items():
        report.append(summary(label, values))
        failures += [f"{label}: {miss}" for miss in part(values, corner["vddl"])]
    print(f"{name}\n" + "\n".join(report))
    assert failures == [], "\n".join(failures + report)


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_running_carrier_keeps_loss_low(runs, name):
    check(runs, name, quiet_misses)


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_resting_input_raises_loss(runs, name):
    check(runs, name, lambda values, vddlg: detect_misses(values))


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_returning_carrier_releases_loss(runs, name):
    check(runs, name, lambda values, vddlg: release_misses(values))


# ------------------------------------------------------------------------------
# Inputs and checks on made-up waveforms
# ------------------------------------------------------------------------------

def test_inputs_rest_where_asked():
    time = np.linspace(0, END, 30001)
    for side, level in CASES:
        stop, back = stop_and_return(side, level)
        assert stop <= STOP + EDGE and RETURN <= back <= RETURN + PERIOD
        assert STOP - stop < PERIOD
        for name in ("P", "N"):
            text = pwl(name, 1.0, level if name == side else None)
            values = [float(value) for value in text[4:-1].split()]
            wave = np.interp(time, values[0::2], values[1::2])
            resting = (time > stop + EDGE) & (time < back - EDGE)
            if name == side:
                assert np.all(wave[resting] == level), (side, level)
            else:
                assert wave[resting].min() == 0 and wave[resting].max() == 1


def test_inputs_in_antiphase():
    time = np.linspace(0, END, 30001)
    waves = {}
    for name in ("P", "N"):
        values = [float(value) for value in pwl(name, 1.0)[4:-1].split()]
        waves[name] = np.interp(time, values[0::2], values[1::2])
    assert np.allclose(waves["P"] + waves["N"], 1.0)
    rises = np.nonzero((waves["P"][:-1] < 0.5) & (waves["P"][1:] >= 0.5))[0]
    assert np.allclose(np.diff(time[rises]), PERIOD, atol=2 * END / 30000)


def made_up(detect, release, glitch=0.0, vddlg=1.2, stop=STOP, back=RETURN):
    """LOSS low until STOP + DETECT, high until BACK + RELEASE, a glitch of GLITCH V at 1 ns."""
    time = np.arange(0, END, 1e-12)
    loss = np.where((time >= stop + detect) & (time < back + release), vddlg, 0.0)
    if glitch:
        loss[(time > 1e-9) & (time < 1.05e-9)] = glitch
    return time, loss


def test_times_against_the_edges():
    time, loss = made_up(2e-9, 1.5e-9)
    values = times(time, loss, 1.2, STOP, RETURN)
    assert values["detect_ns"] == pytest.approx(2.0, abs=2e-3)
    assert values["release_ns"] == pytest.approx(1.5, abs=2e-3)
    assert values["quiet_before_v"] == values["quiet_after_v"] == 0.0
    assert misses(values, 1.2) == []


def test_limits_just_past_each_edge():
    limit = DETECT_PERIODS * PERIOD
    for detect, fails in ((limit - 5e-12, False), (limit + 5e-12, True)):
        values = times(*made_up(detect, 1e-9), 1.2, STOP, RETURN)
        assert bool(misses(values, 1.2)) == fails
    for release, fails in ((RELEASE - 5e-12, False), (RELEASE + 5e-12, True)):
        values = times(*made_up(2e-9, release), 1.2, STOP, RETURN)
        assert bool(misses(values, 1.2)) == fails
    for glitch, fails in ((0.29, False), (0.31, True)):
        values = times(*made_up(2e-9, 1e-9, glitch), 1.2, STOP, RETURN)
        assert bool(misses(values, 1.2)) == fails


def test_swapped_sense_fails():
    time, loss = made_up(2e-9, 1.5e-9)
    assert len(misses(times(time, 1.2 - loss, 1.2, STOP, RETURN), 1.2)) >= 2
    # raised before the input rests, or released before the carrier returns
    values = times(*made_up(-0.5e-9, 1.5e-9), 1.2, STOP, RETURN)
    assert any("before the input rested" in miss for miss in misses(values, 1.2))
    values = times(*made_up(2e-9, -1e-9), 1.2, STOP, RETURN)
    assert any("before the carrier returned" in miss for miss in misses(values, 1.2))


def test_no_detection_or_no_release_fails():
    time, loss = made_up(2e-9, 1.5e-9)
    never = times(time, np.zeros_like(loss), 1.2, STOP, RETURN)
    assert any("not raised" in miss for miss in misses(never, 1.2))
    stuck = times(time, np.where(time > STOP + 2e-9, 1.2, 0.0), 1.2, STOP, RETURN)
    assert any("still high" in miss for miss in misses(stuck, 1.2))
    assert "none" in summary("stuck", stuck)


def test_garbled_or_missing_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(loss1)\n0 1.2\n1e-12 1.1x\n")
    with pytest.raises(WaveformError):
        read_table(str(path), ["v(loss1)"])
    path.write_text("time v(loss1)\n0 1.2\n1e-12 1.1\n")
    with pytest.raises(WaveformError):
        read_table(str(path), ["v(loss1)", "v(loss2)"])
    with pytest.raises(WaveformError):
        read_table(str(tmp_path / "none.txt"), ["v(loss1)"])


def test_run_without_the_detector_fails(tmp_path):
    corner = knee.load_corners(LIMITS)["tt"]
    with pytest.raises(stack.MeasureError):
        run(corner, str(tmp_path), netlist="* no detector\n")
