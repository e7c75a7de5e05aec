#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/pout.py
# Post script of the pout bench
# ------------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure import power, stress, waveform  # noqa: E402

F0       = 2.4e9
PERIOD   = 1 / F0
START    = 24 * PERIOD          # first window, twelve periods after MUTE falls
STOP     = 40 * PERIOD          # end of the second window
DECK     = os.path.join(ROOT, "benches", "pout.sp")
WAVES    = "pout.data"
DUT      = "XDUT"

LOAD    = power.Load(50.0, "rfout")
SOURCES = [power.Source(name, f"{name}#branch", plus, minus) for name, plus, minus in (
    ("vvdd", "vddpad", None), ("vvddl", "vddlpad", None), ("vrfp", "rfin_p", "vss"),
    ("vrfn", "rfin_n", "vss"), ("ven", "en", "vss"), ("vpre", "pre", "vss"), ("vmute", "mute", "vss"))]

# nets of the driver read for the diagnostics
GATES   = ("xdut.gpa", "xdut.gpb")
GATED   = "xdut.vddlg"
PROBES  = ("vdd", "vss", "outp", "outn") + GATES + (GATED,)

# limit directions of the figures, for the values printed when none is valid
DIRECTIONS = {
    "pout_dbm": "min", "efficiency_pct": "min", "h2_dbc": "max", "h3_dbc": "max",
    "pout_gap_db": "max", "efficiency_gap_pct": "max", "window_gap_db": "max",
    "efficiency_window_gap_pct": "max", "supply_check_pct": "max",
}
STRESS_DIRECTIONS = {"lv_stress_v": "max", "hv_stress_v": "max"}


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
# Run
# ------------------------------------------------------------------------------

def measure(folder):
    with open(DECK) as handle:
        line = stress.instance(handle.read(), DUT)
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
        text = power.lines(power.failing(DIRECTIONS | STRESS_DIRECTIONS), reason=error) + "\n"
    print(text, end="")

    # the waveforms of one run take tens of megabytes, and every value is printed
    try:
        os.remove(os.path.join(folder, WAVES))
    except OSError:
        pass


if __name__ == "__main__":
    main()
