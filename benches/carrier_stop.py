#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/carrier_stop.py
# Post script of the carrier_stop bench
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure import power, stress, waveform  # noqa: E402

F0       = 2.4e9
PERIOD   = 1 / F0
EDGE     = 30e-12
WINDOW   = power.WINDOW_PERIODS
STEADY   = 32 * PERIOD          # second window of the pout bench
STOP     = 40 * PERIOD          # carrier held from here
RESTART  = 400 * PERIOD         # 150 ns later, in the carrier's own phase
END      = 520 * PERIOD         # 50 ns after the restart
HELD     = RESTART - EDGE / 2   # last instant before the first restart edge
AVERAGE  = 50e-9                # end of the stop over which the current is taken
DECK     = os.path.join(ROOT, "benches", "carrier_stop.sp")
WAVES    = "carrier_stop.raw"
DUT      = "XDUT"

LOAD    = power.Load(50.0, "rfout")
VDD     = power.Source("vvdd", "vvdd#branch", "vddpad")
SETTLE  = "settle_vdd"

# nets of the driver read for the diagnostics
INNER   = {"xna": "xdut.xna", "xnb": "xdut.xnb"}
UPPER   = {"xpa": "xdut.xpa", "xpb": "xdut.xpb", "gpa": "xdut.gpa", "gpb": "xdut.gpb"}
BIAS    = "xdut.vbp"
PROBES  = ("vdd", "vss") + tuple(INNER.values()) + tuple(UPPER.values()) + (BIAS,)

# limit directions of the figures that rows read, for the values printed when none is valid
CURRENT_DIRECTIONS = {"stop_current_ratio": "max"}
OUTPUT_DIRECTIONS  = {"restart_gap_db": "max"}
STRESS_DIRECTIONS  = {"lv_stress_v": "max", "hv_stress_v": "max"}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def currents(table):
    """VDD current in Settle and at the end of the stop, in mA, and their ratio."""
    settle = power.vector(table, SETTLE)
    if np.ptp(settle) != 0:
        raise waveform.WaveformError(f"{SETTLE} is not one operating-point value")
    settle = float(settle[0])
    if not settle > 0:
        raise waveform.WaveformError(f"the VDD current in Settle is not positive: {settle:.4g} A")

    drawn = power.NGSPICE_SIGN * power.vector(table, VDD.current)
    stop = waveform.mean(table["time"], drawn, HELD - AVERAGE, HELD)
    return {
        "settle_current_ma":       1e3 * settle,
        "stop_current_ma":         1e3 * stop,
        "stop_current_ratio":      stop / settle,
    }


def output(table):
    """Steady output from the pout bench's second window, and the last 8 periods against it."""
    steady = power.window(table, LOAD, [VDD], STEADY, F0, WINDOW, power.NGSPICE_SIGN)
    last = power.window(table, LOAD, [VDD], END - WINDOW * PERIOD, F0, WINDOW,
                        power.NGSPICE_SIGN)
    return {
        "steady_dbm":     waveform.dbm(steady.pout_fft),
        "restart_dbm":    waveform.dbm(last.pout_fft),
        "restart_gap_db": power.gap_db(last.pout_fft, steady.pout_fft),
    }


def at(table, name, time):
    return float(np.interp(time, table["time"], power.vector(table, name)))


def diagnostics(table):
    """Inner nodes, MP1 gates and VBP around the stop; p-side nodes as their drop below VDD."""
    values = {}
    for label, net in INNER.items():
        values[f"{label}_end_v"] = at(table, net, HELD) - at(table, "vss", HELD)
    for label, net in UPPER.items():
        values[f"{label}_end_drop_v"] = at(table, "vdd", HELD) - at(table, net, HELD)
    for label, time in (("start", STOP), ("end", HELD)):
        values[f"vbp_{label}_drop_v"] = at(table, "vdd", time) - at(table, BIAS, time)
    return values


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure(folder):
    try:
        with open(DECK) as handle:
            deck = handle.read()
        with open(os.path.join(folder, "cells.spice")) as handle:
            cells = handle.read()
    except OSError as error:
        raise waveform.WaveformError(f"cannot read the deck or the cell netlist: {error}")
    found = stress.devices(cells, stress.instance(deck, DUT))
    names = power.names(LOAD, [VDD]) + stress.vectors(found) + list(PROBES) + [SETTLE]
    table = waveform.read_raw(os.path.join(folder, WAVES), sorted(set(names)))

    text = []
    for figures, directions in ((currents, CURRENT_DIRECTIONS), (output, OUTPUT_DIRECTIONS)):
        try:
            text.append(power.lines(figures(table)))
        except waveform.WaveformError as error:
            text.append(power.lines(power.failing(directions), reason=error))

    # stress over the whole run, the release, the stop and the restart included
    worst = stress.worst(table, found, 0.0, END)
    text.append(power.lines(stress.figures(worst)))
    text += [f"worst {kind.upper()}: {worst[kind].describe()}" for kind in ("lv", "hv")]

    try:
        text.append(power.lines(diagnostics(table)))
    except waveform.WaveformError as error:
        text.append(f"no diagnostics: {error}")
    return "\n".join(text) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, WAVES)
    try:
        text = measure(folder)
    except waveform.WaveformError as error:
        directions = CURRENT_DIRECTIONS | OUTPUT_DIRECTIONS | STRESS_DIRECTIONS
        text = power.lines(power.failing(directions), reason=error) + "\n"
    if os.path.exists(path):
        text += f"waveforms: {os.path.getsize(path) / 1e6:.1f} MB in {WAVES}\n"
    print(text, end="")

    # the waveforms of one run take hundreds of megabytes, and every value is printed
    try:
        os.remove(path)
    except OSError:
        pass


if __name__ == "__main__":
    main()
