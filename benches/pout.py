#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/pout.py
# Post script of the pout bench
# ------------------------------------------------------------------------------

import os
import re
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack import spice  # noqa: E402
from canstack.measure import power, stress, timing, waveform  # noqa: E402

F0       = 2.4e9
PERIOD   = 1 / F0
START    = 24 * PERIOD          # first window, twelve periods after MUTE falls
STOP     = 40 * PERIOD          # end of the second window
DECK     = os.path.join(ROOT, "benches", "pout.sp")
SIZES    = os.path.join(ROOT, "driver", "sizes.toml")
WAVES    = "pout.data"
DUT      = "XDUT"

LOAD    = power.Load(50.0, "rfout")
SOURCES = [power.Source(name, f"{name}#branch", plus, minus) for name, plus, minus in (
    ("vvdd", "vddpad", None), ("vvddl", "vddlpad", None), ("vrfp", "rfin_p", "vss"),
    ("vrfn", "rfin_n", "vss"), ("ven", "en", "vss"), ("vpre", "pre", "vss"), ("vmute", "mute", "vss"))]

# nets of the driver read for the diagnostics
GATES   = ("xdut.gpa", "xdut.gpb")
GATED   = "xdut.vddlg"

# switch gates of each side, nMOS then MP1
SWITCH_GATES = {"a": ("xdut.gna", "xdut.gpa"), "b": ("xdut.gnb", "xdut.gpb")}


@dataclass(frozen=True)
class Diode:
    instance: str
    stack: str
    source: str
    nodes: tuple        # d g s b
    plus: str           # the threshold is v(plus) - v(minus)
    minus: str


# diode-connected switch fingers of the deck, fed 100 nA a square
THRESHOLDS = {
    "n": Diode("xmthn", "stack_n", "ithn", ("thn", "thn", "0", "0"), "thn", None),
    "p": Diode("xmthp", "stack_p", "ithp", ("thp", "thp", "thpsup", "thpsup"), "thpsup", "thp"),
}
THRESHOLD_DRIFT = 1e-3      # V over the windows
PERIODS         = round((STOP - START) / PERIOD)

PROBES  = ("vdd", "vss", "outp", "outn") + GATES + (GATED, "xdut.gna", "xdut.gnb", "thn", "thp", "thpsup")

# limit directions of the figures, for the values printed when none is valid
DIRECTIONS = {
    "pout_dbm": "min", "efficiency_pct": "min", "h2_dbc": "max", "h3_dbc": "max",
    "pout_gap_db": "max", "efficiency_gap_pct": "max", "window_gap_db": "max",
    "efficiency_window_gap_pct": "max", "supply_check_pct": "max",
}
STRESS_DIRECTIONS = {"lv_stress_v": "max", "hv_stress_v": "max"}
DEAD_DIRECTIONS = {name: "min" for name in (
    "dead_a_rise_ps", "dead_a_fall_ps", "dead_b_rise_ps", "dead_b_fall_ps", "dead_min_ps")}


# ------------------------------------------------------------------------------
# Diagnostics
# ------------------------------------------------------------------------------

def second_window(table):
    time = table["time"]
    return (time >= START + 8 * PERIOD) & (time <= STOP)


def diagnostics(table):
    """Gated VDDL ripple, MP1 gate high levels against VDD, even-mode H2 at the outputs."""
    inside = second_window(table)
    gated = table[GATED] - table["vss"]
    values = {"vddl_ripple_mv": 1e3 * float(np.ptp(gated[inside]))}
    for side, gate in zip("ab", GATES):
        values[f"gate_high_{side}_mv"] = 1e3 * float(np.max((table[gate] - table["vdd"])[inside]))

    time = table["time"]
    even = (table["outp"] + table["outn"]) / 2
    odd = table["outp"] - table["outn"]
    carrier = waveform.harmonic(time, odd, F0, 1, START + 8 * PERIOD, STOP)
    values["h2_even_dbc"] = waveform.dbc(waveform.harmonic(time, even, F0, 2, START + 8 * PERIOD, STOP),
                                         carrier)
    return values


def supply_check(folder, figures):
    """The post script's VDD power against the deck's own average of v times i."""
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
    except OSError as error:
        raise waveform.WaveformError(f"cannot read the deck's log: {error}")
    found = re.findall(r"^p_vdd_meas_mw\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise waveform.WaveformError(f"the deck's log holds {len(found)} values of p_vdd_meas_mw, not one")
    try:
        deck = float(found[0])
    except ValueError:
        raise waveform.WaveformError(f"the deck's VDD power is not a number: {found[0]}")
    if not deck > 0:
        raise waveform.WaveformError(f"the deck's VDD power is not positive: {deck}")
    return 100 * abs(figures["p_vvdd_mw"] - deck) / deck


# ------------------------------------------------------------------------------
# Dead time
# ------------------------------------------------------------------------------

def load_sizes(path=SIZES):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise waveform.WaveformError(f"cannot read the device sizes: {error}")


def square_current(text):
    """Width over length of a source value written as {100n*W/L}."""
    found = re.fullmatch(r"\{100n\*([0-9.]+)/([0-9.]+)\}", text.replace(" ", ""))
    if not found:
        raise waveform.WaveformError(f"the threshold current {text} is not written as {{100n*W/L}}")
    return float(found[1]), float(found[2])


def check_diodes(deck, sizes):
    """Fails unless each diode of DECK is one finger of its switch at 100 nA a square."""
    for diode in THRESHOLDS.values():
        try:
            switch = sizes[diode.stack]["switch"]
            width, length = switch["finger_width"], switch["length"]
            model = spice.MODELS[switch["device"]]
        except KeyError as error:
            raise waveform.WaveformError(f"the sizes give no {diode.stack} switch finger: {error}")
        words = stress.instance(deck, diode.instance).split()
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found = (tuple(words[1:5]), words[5:6], parameters)
        wanted = (diode.nodes, [model], {"w": spice.number(width), "l": spice.number(length), "ng": "1"})
        if found != wanted:
            raise waveform.WaveformError(f"{diode.instance} is {' '.join(words[1:])}, not a diode-connected "
                                         f"{model} of w={spice.number(width)} l={spice.number(length)} ng=1")
        source = stress.instance(deck, diode.source).split()
        if len(source) != 4 or square_current(source[3]) != (width, length):
            raise waveform.WaveformError(f"{diode.source} does not give {diode.instance} 100 nA times "
                                         f"{width}/{length}")


def thresholds(table):
    """Gate-source voltages (V) of the diode-connected switch fingers over the windows."""
    time = power.vector(table, "time")
    inside = (time >= START) & (time <= STOP)
    levels = {}
    for kind, diode in THRESHOLDS.items():
        volts = power.across(table, diode.plus, diode.minus)[inside]
        if len(volts) < 2 or not np.min(volts) > 0:
            raise waveform.WaveformError(f"the {kind}MOS threshold is not positive over the windows")
        if np.ptp(volts) > THRESHOLD_DRIFT:
            raise waveform.WaveformError(f"the {kind}MOS threshold moves by {1e3 * np.ptp(volts):.2f} mV "
                                         "over the windows")
        levels[kind] = float(np.mean(volts))
    return levels


def dead_times(table, levels):
    """Least dead time (ps) of each side and edge, the nMOS gate against VSS and MP1's against VDD."""
    time = power.vector(table, "time")
    vss = power.vector(table, "vss")
    vdd = power.vector(table, "vdd")
    values = {}
    for side, (gate_n, gate_p) in SWITCH_GATES.items():
        try:
            dead = timing.dead_times(time, power.vector(table, gate_n) - vss, levels["n"],
                                     power.vector(table, gate_p) - vdd, -levels["p"], START, STOP, PERIOD)
        except timing.TimingError as error:
            raise waveform.WaveformError(f"side {side.upper()}: {error}")
        # an edge can fall on either end of the windows
        for edge, delays in dead.items():
            if abs(len(delays) - PERIODS) > 1:
                raise waveform.WaveformError(f"side {side.upper()} has {len(delays)} {edge} edges "
                                             f"in {PERIODS} periods")
            values[f"dead_{side}_{edge}_ps"] = 1e12 * float(np.min(delays))
    values["dead_min_ps"] = min(values.values())
    return values


def dead_time_lines(table, deck, sizes=SIZES):
    """Thresholds and dead times, or failing dead times with the reason."""
    try:
        check_diodes(deck, load_sizes(sizes))
        levels = thresholds(table)
        values = {f"vth_{kind}_v": level for kind, level in levels.items()}
        values.update(dead_times(table, levels))
    except waveform.WaveformError as error:
        return power.lines(power.failing(DEAD_DIRECTIONS), reason=error)
    return power.lines(values)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure(folder):
    with open(DECK) as handle:
        deck = handle.read()
    line = stress.instance(deck, DUT)
    with open(os.path.join(folder, "cells.spice")) as handle:
        found = stress.devices(handle.read(), line)
    names = power.names(LOAD, SOURCES) + stress.vectors(found) + list(PROBES)
    table = waveform.read_table(os.path.join(folder, WAVES), sorted(set(names)))

    text = []
    try:
        figures = power.figures(table, LOAD, SOURCES, START, F0, power.NGSPICE_SIGN)
        figures["supply_check_pct"] = supply_check(folder, figures)
        figures.update(diagnostics(table))
        text.append(power.lines(figures))
    except waveform.WaveformError as error:
        text.append(power.lines(power.failing(DIRECTIONS), reason=error))
    text.append(dead_time_lines(table, deck))

    # stress over the whole run, the release included
    worst = stress.worst(table, found, 0.0, STOP)
    text.append(power.lines(stress.figures(worst)))
    text += [f"worst {kind.upper()}: {worst[kind].describe()}" for kind in ("lv", "hv")]
    return "\n".join(text) + "\n", found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        text, _ = measure(folder)
    except waveform.WaveformError as error:
        text = power.lines(power.failing(DIRECTIONS | DEAD_DIRECTIONS | STRESS_DIRECTIONS), reason=error) + "\n"
    print(text, end="")

    # the waveforms of one run take tens of megabytes, and every value is printed
    try:
        os.remove(os.path.join(folder, WAVES))
    except OSError:
        pass


if __name__ == "__main__":
    main()
