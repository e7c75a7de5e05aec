#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/sweep.py
# Outphasing sweep: inputs, run and figures
# ------------------------------------------------------------------------------

import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import runs  # noqa: E402
from canstack.measure import outphase, phase, power, stack, waveform  # noqa: E402

DECK   = os.path.join(ROOT, "benches", "sweep.sp")
RAW    = "sweep.raw"
LOAD   = runs.LOAD
SOURCES = runs.SOURCES
SIDES  = {"a": ("outp", "vsidea#branch"), "b": ("outn", "vsideb#branch")}
INPUT_NODES = ("rfin_p", "rfin_n")

PARAMETERS = ("f0", "edge", "first_periods", "steps", "step_periods", "ramp_periods",
              "window_periods")

DIRECTIONS = {"am_pm_deg": "max", "am_pm_check_deg": "max", "backoff_range_db": "min"}


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck values and inputs
# ------------------------------------------------------------------------------

def settings(deck):
    """The sweep's plain-number values and its angles in degrees, from DECK."""
    values = runs.required_params(deck, PARAMETERS, SweepError)
    steps = values["steps"]
    if not (steps >= 2 and steps == int(steps)):
        raise SweepError(f"steps must be a whole number of two or more, not {steps}")
    angles = []
    for index in range(int(steps)):
        name = f"angle_{index}"
        if name not in values:
            raise SweepError(f"the deck gives {int(steps)} steps but no {name}")
        angles.append(values[name])
    extra = [name for name in values if name.startswith("angle_") and
             not (name[6:].isdigit() and int(name[6:]) < steps)]
    if extra:
        raise SweepError(f"angles beyond the {int(steps)} steps: {', '.join(sorted(extra))}")
    if angles[0] != 0:
        raise SweepError(f"the first step must be saturation, angle 0, not {angles[0]}")
    for name in ("first_periods", "step_periods", "ramp_periods", "window_periods"):
        if not (values[name] > 0 and values[name] == int(values[name])):
            raise SweepError(f"{name} must be a whole number of periods, not {values[name]}")
    if values["window_periods"] + values["ramp_periods"] > values["step_periods"]:
        raise SweepError("the window and the ramp do not fit in a step")
    return values, angles


def inputs(values, angles):
    """PWL lines of RFIN_P and RFIN_N for the whole run."""
    frequency = values["f0"]
    period = 1 / frequency
    offset = values["first_periods"] * period
    stop = offset + values["steps"] * values["step_periods"] * period + 10e-12
    step_phase, step_angle = outphase.sweep(frequency, np.radians(angles),
                                            int(values["step_periods"]), values["ramp_periods"])
    pair = outphase.edges(frequency, lambda time: step_phase(time - offset),
                          lambda time: step_angle(time - offset), 0.0, stop)
    return "\n".join(outphase.pwl(name, node.upper(), "VSS", edges, "{vddl}", values["edge"])
                     for name, node, edges in zip(("VRFP", "VRFN"), INPUT_NODES, pair))


def windows(values):
    """Start of each step's window, in s."""
    period = 1 / values["f0"]
    return [(values["first_periods"] + (index + 1) * values["step_periods"]
             - values["window_periods"]) * period for index in range(int(values["steps"]))]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def step_figures(table, values, start):
    """Pout, efficiency, each side's power and current, the even-mode current and the phase."""
    frequency = values["f0"]
    count = int(values["window_periods"])
    stop = start + count / frequency
    window = power.window(table, LOAD, SOURCES, start, frequency, count, power.NGSPICE_SIGN)
    time = table["time"]
    figures = {
        "pout_dbm": waveform.dbm(window.pout_fft),
        "efficiency_pct": window.efficiency_fft,
        "p_vdd_mw": 1e3 * window.sources_fft["vvdd"],
        "p_vddl_mw": 1e3 * window.sources_fft["vvddl"],
    }

    # each side into the network, and their sum, which flows into the centre tap
    currents = {}
    for side, (node, current) in SIDES.items():
        amperes = power.vector(table, current)
        figures[f"p_side_{side}_mw"] = 1e3 * waveform.mean(time, power.vector(table, node) * amperes,
                                                           start, stop)
        currents[side] = amperes
        figures[f"i_side_{side}_ma"] = 1e3 * abs(waveform.harmonic(time, amperes, frequency, 1, start, stop))
    figures["i_even_ma"] = 1e3 * abs(waveform.harmonic(time, currents["a"] + currents["b"], frequency, 1,
                                                       start, stop))

    # output phase against the inputs' mean phase
    figures["phase_deg"] = output_phase(table, frequency, start, count)
    return figures


def output_phase(table, frequency, start, count):
    """Phase of the output's fundamental against the mean phase of RFIN_P and RFIN_N, in degrees."""
    time = table["time"]
    stop = start + count / frequency
    vss = power.vector(table, "vss")
    lead = phase.phase_deg(time, power.vector(table, "rfin_p") - vss, frequency, start, stop)
    lag = phase.phase_deg(time, power.vector(table, "rfin_n") - vss, frequency, start, stop)
    reference = lead + phase.wrap(lag - 180.0 - lead) / 2
    output = phase.phase_deg(time, power.vector(table, "rfout"), frequency, start, stop)
    return phase.wrap(output - reference)


def crossing_check(text, values, phases):
    """The phase change to the step that sets am_pm_deg, from ngspice's zero crossings of the
    output's fundamental, and its distance from the same change by projection.

    A rising zero crossing of A cos(2 pi f t + p) lies where 2 pi f t + p = -pi/2,
    so p = -360 f t - 90 degrees.
    """
    names = [f"cross_{index}" for index in range(len(phases))]
    try:
        found = stack.figures(text, names)
    except stack.MeasureError as error:
        raise SweepError(f"no zero crossings from the deck: {error}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"the deck printed no {', '.join(missing)}")
    crossings = [phase.wrap(-360.0 * values["f0"] * found[name] - 90.0) for name in names]
    changes = [abs(phase.wrap(value - phases[0])) for value in phases]
    step = int(np.argmax(changes))
    by_crossing = phase.wrap(crossings[step] - crossings[0])
    by_projection = phase.wrap(phases[step] - phases[0])
    return step, by_crossing, abs(phase.wrap(by_crossing - by_projection))


def measure(table, values, angles, log_text):
    lines = []
    phases = []
    reference = None
    for index, (start, angle) in enumerate(zip(windows(values), angles)):
        figures = step_figures(table, values, start)
        if reference is None:
            reference = figures["pout_dbm"]
        figures["backoff_db"] = reference - figures["pout_dbm"]
        phases.append(figures.pop("phase_deg"))
        figures["phase_deg"] = phase.wrap(phases[-1] - phases[0])
        lines.append(f"step {index}: angle {angle:g} deg, " +
                     ", ".join(f"{name} {value:.5g}" for name, value in figures.items()))
        last = figures
    summary = {
        "am_pm_deg": phase.am_pm(phases),
        "backoff_range_db": last["backoff_db"],
    }
    step, by_crossing, gap = crossing_check(log_text, values, phases)
    summary["am_pm_step"] = step
    summary["am_pm_crossing_deg"] = by_crossing
    summary["am_pm_check_deg"] = gap
    return lines, summary


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(folder, header, netlist):
    deck = runs.read(DECK)
    values, angles = settings(deck)
    core = runs.run_with_inputs(deck, folder, header, netlist, inputs(values, angles), "sweep",
                                "benches/sweep.py from benches/sweep.sp")
    return values, angles, core


def main():
    folder, header, netlist = runs.signoff_files("sweep")
    try:
        values, angles, core = run(folder, header, netlist)
    except (SweepError, outphase.OutphaseError, runs.SimulationError, OSError) as error:
        sys.exit(f"sweep: {error}")

    raw = os.path.join(folder, RAW)
    names = power.names(LOAD, SOURCES) + [node for node, _ in SIDES.values()] + \
        [current for _, current in SIDES.values()] + ["vss"] + list(INPUT_NODES)
    try:
        table = waveform.read_raw(raw, sorted(set(names)))
        lines, summary = measure(table, values, angles, runs.read(os.path.join(folder, "sweep.log")))
        text = lines + [power.lines(summary)]
    except (SweepError, waveform.WaveformError, OSError) as error:
        text = [power.lines(power.failing(DIRECTIONS), reason=error)]
    finally:
        runs.remove(raw)

    own = resource.getrusage(resource.RUSAGE_SELF)
    period = 1 / values["f0"]
    simulated = (values["first_periods"] + values["steps"] * values["step_periods"]) * period
    text.append(power.lines({"sweep_core_s": core, "sweep_sim_ns": 1e9 * simulated,
                             "post_cpu_s": own.ru_utime + own.ru_stime}))
    print("\n".join(text))


if __name__ == "__main__":
    main()
