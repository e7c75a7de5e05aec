#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/twotone.py
# Two-tone test: inputs, run and figures
# ------------------------------------------------------------------------------

import math
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import runs  # noqa: E402
from canstack.measure import imd, outphase, power, waveform  # noqa: E402

DECK    = os.path.join(ROOT, "benches", "twotone.sp")
RAW     = "twotone.raw"
LOAD    = runs.LOAD
SOURCES = runs.SOURCES

PARAMETERS = ("f0", "edge", "tone_spacing", "backoff_db", "envelope_peak", "saturated_periods",
              "settle", "repeat", "repeats")
SATURATED_WINDOW = 8      # periods at the end of the saturated stretch
RAMP             = 1.0    # periods over which the angle rises to the first envelope peak

DIRECTIONS = {"imd3_dbc": "max", "imd3_check_db": "max", "backoff_db": "min"}


class TwoToneError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck values and inputs
# ------------------------------------------------------------------------------

def settings(deck):
    """The two-tone test's plain-number values from DECK."""
    values = runs.required_params(deck, PARAMETERS, TwoToneError)
    for name in ("saturated_periods", "repeats"):
        if not (values[name] >= 1 and values[name] == int(values[name])):
            raise TwoToneError(f"{name} must be a whole number, not {values[name]}")
    if not 0 < values["envelope_peak"] <= 1:
        raise TwoToneError(f"envelope_peak must lie in (0, 1], not {values['envelope_peak']}")
    if values["saturated_periods"] < 24 + SATURATED_WINDOW:
        raise TwoToneError("the saturated stretch ends before its window can settle")
    for name in ("settle", "repeat"):
        periods = values[name] * values["f0"]
        if not (periods > 0 and abs(periods - round(periods)) < 1e-6):
            raise TwoToneError(f"{name} must hold a whole number of carrier periods")
    return values


def tones_start(values):
    return values["saturated_periods"] / values["f0"]


def inputs(values):
    """PWL lines of RFIN_P and RFIN_N: antiphase, a ramp to the first envelope peak, then the tones."""
    frequency = values["f0"]
    start = tones_start(values)
    ramp = RAMP / frequency
    # the envelope peak as the back-off that the cos law would give it
    ideal_db = -10 * math.log10(values["envelope_peak"] ** 2 / 2)
    tone_phase, tone_angle = outphase.two_tone(values["tone_spacing"], ideal_db)
    first = float(tone_angle(np.zeros(1))[0])

    def angle(time):
        time = np.asarray(time, dtype=float)
        rising = first * np.clip((time - (start - ramp)) / ramp, 0.0, 1.0)
        return np.where(time < start, rising, tone_angle(time - start))

    def signal_phase(time):
        time = np.asarray(time, dtype=float)
        return np.where(time < start, 0.0, tone_phase(time - start))

    stop = start + values["settle"] + values["repeats"] * values["repeat"] + 10e-12
    pair = outphase.edges(frequency, signal_phase, angle, 0.0, stop)
    return "\n".join(outphase.pwl(name, node, "VSS", edges, "{vddl}", values["edge"])
                     for name, node, edges in zip(("VRFP", "VRFN"), ("RFIN_P", "RFIN_N"), pair))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def product_dbc(product, lines):
    """One product over the mean power of the two tones, in dB."""
    return waveform.dbc(abs(product), math.sqrt(lines.tone_power))


def measure(table, values):
    frequency = values["f0"]
    period = 1 / frequency

    # saturated Pout of the corner, at the end of the antiphase stretch
    saturated = power.window(table, LOAD, SOURCES, tones_start(values) - SATURATED_WINDOW * period,
                             frequency, SATURATED_WINDOW, power.NGSPICE_SIGN)

    # whole repeats of the two-tone signal after settling
    start = tones_start(values) + values["settle"]
    duration = values["repeats"] * values["repeat"]
    average = power.window(table, LOAD, SOURCES, start, frequency, round(duration * frequency),
                           power.NGSPICE_SIGN)
    low, high = frequency - values["tone_spacing"] / 2, frequency + values["tone_spacing"] / 2
    time, volts = table["time"], power.vector(table, LOAD.plus)
    spectrum = imd.imd3_fft(time, volts, low, high, start, start + duration)
    projected = imd.imd3_time(time, volts, low, high, start, start + duration)

    return {
        "imd3_dbc":           spectrum.imd3_dbc,
        "imd3_low_dbc":       product_dbc(spectrum.product_low, spectrum),
        "imd3_high_dbc":      product_dbc(spectrum.product_high, spectrum),
        "imd3_time_dbc":      projected.imd3_dbc,
        "imd3_check_db":      abs(spectrum.imd3_dbc - projected.imd3_dbc),
        "backoff_db":         10 * math.log10(saturated.pout_fft / average.pout_fft),
        "backoff_target_db":  values["backoff_db"],
        "pout_saturated_dbm": waveform.dbm(saturated.pout_fft),
        "pout_average_dbm":   waveform.dbm(average.pout_fft),
        "efficiency_pct":     average.efficiency_fft,
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(folder, header, netlist):
    deck = runs.read(DECK)
    values = settings(deck)
    core = runs.run_with_inputs(deck, folder, header, netlist, inputs(values), "twotone",
                                "benches/twotone.py from benches/twotone.sp")
    return values, core


def main():
    folder, header, netlist = runs.signoff_files("twotone")
    try:
        values, core = run(folder, header, netlist)
    except (TwoToneError, outphase.OutphaseError, runs.SimulationError, OSError) as error:
        sys.exit(f"twotone: {error}")

    raw = os.path.join(folder, RAW)
    try:
        table = waveform.read_raw(raw, sorted(set(power.names(LOAD, SOURCES) + ["vss"])))
        text = [power.lines(measure(table, values))]
    except waveform.WaveformError as error:
        text = [power.lines(power.failing(DIRECTIONS), reason=error)]
    finally:
        runs.remove(raw)

    own = resource.getrusage(resource.RUSAGE_SELF)
    simulated = tones_start(values) + values["settle"] + values["repeats"] * values["repeat"]
    text.append(power.lines({"twotone_core_s": core, "twotone_sim_ns": 1e9 * simulated,
                             "post_cpu_s": own.ru_utime + own.ru_stime}))
    print("\n".join(text))


if __name__ == "__main__":
    main()
