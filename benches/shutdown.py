#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/shutdown.py
# Post script of the shutdown bench
# ------------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure import power, waveform  # noqa: E402

F0       = 2.4e9
PERIOD   = 1 / F0
START    = 1e-9
PERIODS  = 10
RUNS     = {"pre_low": "shutdown_pre_low.raw", "pre_high": "shutdown_pre_high.raw"}
SUPPLIES = {"vdd": "vvdd#branch", "vddl": "vvddl#branch"}

DIRECTIONS = {"supply_ua": "max"}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def supply(table):
    """Mean current drawn from each supply over whole periods after START, in uA."""
    stop = START + PERIODS * PERIOD
    return {name: 1e6 * waveform.mean(table["time"],
                                      power.NGSPICE_SIGN * power.vector(table, current),
                                      START, stop)
            for name, current in SUPPLIES.items()}


def figures(parts):
    """Each run's total and parts, and supply_ua as the larger bound of the runs.

    At the slow and typical corners the leakage is a few nA, less than the
    charge that the running carrier still moves through the supplies in the
    window, so a supply's mean can come out negative. The bound adds the
    magnitudes of the VDD and VDDL means, so it is never below the current
    drawn from both together and never negative.
    """
    values = {}
    bounds = {}
    for run, currents in parts.items():
        values[f"supply_{run}_ua"] = sum(currents.values())
        bounds[run] = sum(abs(amperes) for amperes in currents.values())
        values[f"supply_{run}_bound_ua"] = bounds[run]
        for name, amperes in currents.items():
            values[f"supply_{run}_{name}_ua"] = amperes
    values["supply_ua"] = max(bounds.values())
    return values


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure(folder):
    parts = {}
    for run, name in RUNS.items():
        table = waveform.read_raw(os.path.join(folder, name), list(SUPPLIES.values()))
        parts[run] = supply(table)
    return power.lines(figures(parts)) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        text = measure(folder)
    except waveform.WaveformError as error:
        text = power.lines(power.failing(DIRECTIONS), reason=error) + "\n"
    print(text, end="")


if __name__ == "__main__":
    main()
