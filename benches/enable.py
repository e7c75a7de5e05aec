#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/enable.py
# Wake, disable and stress of one burst
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import shutil
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pout as pout_bench  # noqa: E402
from runs import (PARAM, SimulationError, log_failures, number, read, remove,  # noqa: E402,F401
                  replace_once, rooted_includes, simulate, with_saves, with_stop)
from canstack import kit  # noqa: E402
from canstack.measure import envelope, passive, power, sequence, stack, stress, timing, waveform  # noqa: E402

POUT_DECK   = os.path.join(ROOT, "benches", "pout.sp")
ENABLE_DECK = os.path.join(ROOT, "benches", "enable.sp")
NETWORK     = os.path.join(ROOT, "benches", "load_network.sp")
LIBRARY     = os.path.join(ROOT, "build", "cosim", "burst_sequencer.so")
SEQUENCER   = os.path.join(ROOT, "rtl", "burst_sequencer.v")
REPLAY      = os.path.join(ROOT, "benches", "enable_sequence.v")
SIZES       = os.path.join(ROOT, "driver", "sizes.toml")
POUT_WAVES  = "pout.data"
RAW         = "enable.raw"
DUT         = "XDUT"
OUTPUT      = "rfout"

F0     = pout_bench.F0
PERIOD = pout_bench.PERIOD

# clock and TX_EN of the deck, s
CLOCK_PERIOD = 25e-9
CLOCK_FIRST  = 25e-9
RESET_OFF    = 5e-9
TX_ON        = 0.0
TX_OFF       = 220e-9
TSTOP        = 300e-9
STIMULUS     = {"clock_period": CLOCK_PERIOD, "clock_first": CLOCK_FIRST, "reset_off": RESET_OFF,
                "tx_on": TX_ON, "tx_off": TX_OFF, "tstop": TSTOP}

# the sequencer's edges for that stimulus, s
EN_ON    = 25e-9
PRE_OFF  = 100e-9
MUTE_OFF = 125e-9
MUTE_ON  = 225e-9
EN_OFF   = 250e-9

BAND_DB   = 0.5     # Burst Driver Architecture, section 3.3
DROP_DB   = 20.0
LEVEL_AT  = (200e-9, 219e-9)
REACH     = 1e-12   # s, how close the last time point must come to the stop

# a limit-crossing value for the ns figures, whose rows lie above power.FAILING
FAILING_NS = 999.0

BIAS    = ("xdut.vcn", "xdut.vcp")
GATED   = "xdut.vddlg"
LOGIC   = ("en", "pre", "mute")
PROBES  = (OUTPUT, "vss") + BIAS + (GATED,) + LOGIC

TIME_DIRECTIONS   = {"wake_ns": "max", "disable_ns": "max"}
STRESS_DIRECTIONS = {"lv_stress_v": "max", "hv_stress_v": "max"}
RISE_DIRECTIONS   = {"vcn_rise_ratio": "max"}
SEQUENCE_DIRECTIONS = {"sequence_gap_ns": "max"}

# VCN's rise early in PRE, on the fast feed alone: the interval ends well below
# the gated VDDL plus a threshold, where the fast replica starts to conduct
FEED          = "xdut.xbias.fns"
RISE          = (0.2, 0.8)      # V
CAP_FREQUENCY = 10e6            # Hz


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_stimulus(deck):
    """Plain-number .param values of DECK that set the sequencer's clock and TX_EN."""
    values = {}
    for name, text in PARAM.findall(deck):
        if name.lower() in STIMULUS:
            values[name.lower()] = number(text)
    return values


# ------------------------------------------------------------------------------
# Final value from the pout run
# ------------------------------------------------------------------------------

def final_amplitude(path):
    """Fundamental of the output over the second pout window, held to the first."""
    table = waveform.read_table(path, [OUTPUT])
    count = power.WINDOW_PERIODS
    amplitudes = []
    for start in (pout_bench.START, pout_bench.START + count * PERIOD):
        samples = waveform.resample(table["time"], table[OUTPUT], F0, start, count, power.PER_PERIOD)
        amplitudes.append(abs(waveform.fft_harmonics(samples, count, (1,))[1]))
    first, second = amplitudes
    gap = power.gap_db(first ** 2, second ** 2)
    if gap > power.WINDOW_GAP_DB:
        raise waveform.WaveformError(f"the pout windows' fundamentals differ by {gap:.4f} dB, "
                                     f"more than {power.WINDOW_GAP_DB} dB, so the final value "
                                     "has not settled")
    return second, float(table["time"][-1])


def amplitude_dbm(amplitude):
    return waveform.dbm(amplitude ** 2 / (2 * pout_bench.LOAD.resistance))


# ------------------------------------------------------------------------------
# Enable run
# ------------------------------------------------------------------------------

def read_run(path, found, stop):
    """The enable waveforms, which must reach STOP."""
    table = waveform.read_raw(path, sorted(set(stress.vectors(found)) | set(PROBES)))
    end = float(table["time"][-1])
    if end < stop - REACH:
        raise waveform.WaveformError(f"the enable run ends at {end * 1e9:.4f} ns, "
                                     f"before its stop at {stop * 1e9:.4f} ns")
    return table


def level_db(ends, amplitudes, final, moment):
    """Output amplitude of the last period ending by MOMENT, in dB against FINAL."""
    index = np.searchsorted(ends, moment, side="right") - 1
    if index < 0:
        raise waveform.WaveformError(f"no carrier period ends by {moment * 1e9:.4g} ns")
    if not amplitudes[index] > 0:
        return -300.0
    return 20 * math.log10(amplitudes[index] / final)


def timing_figures(table, final, stop):
    """wake_ns, disable_ns where the run holds it, and the output levels before TX_EN falls."""
    # the last time point can fall a rounding error short of the stop
    end = float(table["time"][-1])
    ends, amplitudes = envelope.periods(table["time"], table[OUTPUT], F0, TX_ON, end)
    values, failures = {}, []
    try:
        values["wake_ns"] = 1e9 * envelope.wake(ends, amplitudes, final, TX_ON, TX_OFF, BAND_DB)
    except envelope.EnvelopeError as error:
        failures.append(("wake_ns", error))
    if stop >= TSTOP:
        try:
            values["disable_ns"] = 1e9 * envelope.disable(ends, amplitudes, final, TX_OFF, DROP_DB)
        except envelope.EnvelopeError as error:
            failures.append(("disable_ns", error))
    levels = {f"level_{round(moment * 1e9)}_db": level_db(ends, amplitudes, final, moment)
              for moment in LEVEL_AT}
    return values, levels, failures


def bias_figures(table):
    """VCN and VCP at the end of PRE and at the release, and the gated VDDL's turn-on peak."""
    time = table["time"]
    values = {}
    for moment, label in ((PRE_OFF, "pre"), (MUTE_OFF, "release")):
        for node in BIAS:
            name = node.split(".")[-1]
            values[f"{name}_{label}_v"] = float(np.interp(moment, time, table[node] - table["vss"]))
    inside = (time >= EN_ON) & (time <= MUTE_OFF)
    gated = (table[GATED] - table["vss"])[inside]
    if gated.size == 0:
        raise waveform.WaveformError("no time point between EN rising and MUTE falling")
    values["vddlg_peak_v"] = float(np.max(gated))
    return values


# ------------------------------------------------------------------------------
# VCN's rise against the hand value
# ------------------------------------------------------------------------------

# The node capacitance is read with VCN held at the middle of the rise by a
# source, EN, PRE and MUTE high and the carrier stopped, so both replicas are
# off as they are during the rise. The gated VDDL sits at its final level here,
# which it may not yet have reached early in the rise.
CAP_DECK = """\
* vcn_cap, VCN node of burst_driver in Precharge, small signal
.include {network}

VVDD   VDD    0 {{vdd}}
VVDDL  VDDL   0 {{vddl}}
VRFP   RFIN_P 0 0
VRFN   RFIN_N 0 {{vddl}}
VEN    EN     0 {{vddl}}
VPRE   PRE    0 {{vddl}}
VMUTE  MUTE   0 {{vddl}}
XDUT   VDD VDDL 0 RFIN_P RFIN_N EN PRE MUTE OUTP OUTN burst_driver
XNET   OUTP OUTN RFOUT load_network
RLOAD  RFOUT 0 50
VHOLD  xdut.vcn 0 DC {level:.6g} AC 1

.control
ac lin 1 {frequency:.6g} {frequency:.6g}
let vcn_cap_f = -imag(i(vhold)) / (2 * pi * {frequency:.6g})
print vcn_cap_f
.endc
.end
"""


# The feed's pMOS switch MFNS is left out of the hand value, and its drop is
# printed beside the figures.
def feed_resistance(section, sizes):
    """Hand resistance in ohm of the VCN fast feed: squares times the sheet resistance, and both heads."""
    model = kit.rppd_model(section)
    width, length = sizes["feed_width"], sizes["feed_length"]
    return model["sheet"] * length / (width + model["width_offset"]) + 2 * model["head"] / width


def hand_slope(vdd, level, resistance, capacitance):
    """Slope in V/ns of a node at LEVEL charged from VDD through RESISTANCE into CAPACITANCE."""
    if not (resistance > 0 and capacitance > 0):
        raise waveform.WaveformError(f"no hand slope from {resistance:.4g} ohm and {capacitance:.4g} F")
    return 1e-9 * (vdd - level) / (resistance * capacitance)


def first_crossing(time, values, level, start, stop):
    try:
        found = timing.crossings(time, values, level, True, start, stop)
    except timing.TimingError as error:
        raise waveform.WaveformError(str(error))
    if len(found) == 0:
        raise waveform.WaveformError(f"VCN does not rise through {level:g} V between "
                                     f"{start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")
    return float(found[0])


def rise_slope(time, values, start, stop, bounds=RISE):
    """Mean slope in V/ns of VALUES over its first rise through BOUNDS, and the crossing times."""
    low, high = bounds
    first = first_crossing(time, values, low, start, stop)
    middle = first_crossing(time, values, (low + high) / 2, first, stop)
    last = first_crossing(time, values, high, middle, stop)
    return 1e-9 * (high - low) / (last - first), (first, middle, last)


def rise_figures(table, resistance, capacitance):
    """VCN's slope over RISE, the hand slope and their ratio, with the feed switch's drop and the
    fast replica's largest gate-source voltage over the rise."""
    time = table["time"]
    vss = table["vss"]
    vcn = table["xdut.vcn"] - vss
    slope, (first, middle, last) = rise_slope(time, vcn, EN_ON, PRE_OFF)
    vdd = float(np.interp(middle, time, table["vdd"] - vss))
    hand = hand_slope(vdd, sum(RISE) / 2, resistance, capacitance)
    _, replica = waveform.clip(time, vcn - (table[GATED] - vss), first, last)
    return {
        "vcn_slope_v_per_ns": slope,
        "vcn_hand_v_per_ns":  hand,
        "vcn_rise_ratio":     slope / hand,
        "vcn_rise_ns":        1e9 * (last - first),
        "vcn_cap_pf":         1e12 * capacitance,
        "vcn_feed_ohm":       resistance,
        "vcn_switch_drop_v":  vdd - float(np.interp(middle, time, table[FEED] - vss)),
        "vcn_replica_vgs_v":  float(np.max(replica)),
    }


def with_feed(table, raw):
    """TABLE with the fast feed's node from RAW, read apart so that a driver without it fails only the rise."""
    feed = waveform.read_raw(raw, [FEED])
    return dict(table, **{FEED: np.interp(table["time"], feed["time"], feed[FEED])})


# ------------------------------------------------------------------------------
# Sequencer edges against Icarus
# ------------------------------------------------------------------------------

def icarus_edges(folder, stop):
    """EN, PRE and MUTE of an Icarus run of the sequencer under the deck's clock and TX_EN, or the error."""
    stimulus = {"period": CLOCK_PERIOD, "clock": CLOCK_FIRST, "reset": RESET_OFF,
                "tx_on": TX_ON, "tx_off": TX_OFF, "stop": stop}
    try:
        text = sequence.run_icarus(folder, [SEQUENCER, REPLAY], stimulus)
        return sequence.parse_icarus(text)[0]
    except sequence.SequenceError as error:
        return error


def logic_high(header):
    """The corner's VDDL from the .param lines of HEADER, the bridges' high level."""
    try:
        values = {name.lower(): text for name, text in PARAM.findall(read(header))}
        return number(values["vddl"])
    except (OSError, KeyError, ValueError) as error:
        return sequence.SequenceError(f"no VDDL in the corner's header: {error!r}")


def sequence_figures(table, expected, high):
    """The largest gap in ns between the pins' edges and EXPECTED, the Icarus run's."""
    measured = {name: sequence.read_logic(table["time"], table[name] - table["vss"], high)
                for name in sequence.SIGNALS}
    return {"sequence_gap_ns": 1e9 * sequence.compare(expected, measured, CLOCK_PERIOD, CLOCK_FIRST)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(raw, found, final, stop, rise=None, edges=None):
    """Lines of figures from the enable waveforms RAW.

    FINAL is the output amplitude of the pout run, or the error that left it
    without one. RISE is the fast feed's hand resistance and VCN's capacitance,
    or the error that left it without them; without RISE the VCN rise is not
    measured. EDGES is the Icarus run's edges and the bridges' high level, or
    the error that left it without them; without EDGES the pins' edges are not
    compared.
    """
    directions = dict(TIME_DIRECTIONS)
    if stop < TSTOP:
        del directions["disable_ns"]
    text = []
    try:
        table = read_run(raw, found, stop)
    except waveform.WaveformError as error:
        failing = failing_times(directions) | power.failing(STRESS_DIRECTIONS)
        if rise is not None:
            failing |= power.failing(RISE_DIRECTIONS)
        if edges is not None:
            failing |= failing_times(SEQUENCE_DIRECTIONS)
        return [power.lines(failing, reason=error)]

    # wake and disable against the pout run's final value
    if isinstance(final, Exception):
        text.append(power.lines(failing_times(directions), reason=final))
        levels = {}
    else:
        try:
            values, levels, failures = timing_figures(table, final, stop)
            text.append(power.lines(values))
            for name, error in failures:
                text.append(power.lines(failing_times({name: directions[name]}), reason=error))
        except waveform.WaveformError as error:
            text.append(power.lines(failing_times(directions), reason=error))
            levels = {}

    # stress over the whole run
    try:
        worst = stress.worst(table, found, 0.0, float(table["time"][-1]))
        text.append(power.lines(stress.figures(worst)))
        text += [f"worst {kind.upper()}: {worst[kind].describe()}" for kind in ("lv", "hv")]
    except waveform.WaveformError as error:
        text.append(power.lines(power.failing(STRESS_DIRECTIONS), reason=error))

    # VCN's rise on the fast feed
    if isinstance(rise, Exception):
        text.append(power.lines(power.failing(RISE_DIRECTIONS), reason=rise))
    elif rise is not None:
        try:
            text.append(power.lines(rise_figures(with_feed(table, raw), *rise)))
        except waveform.WaveformError as error:
            text.append(power.lines(power.failing(RISE_DIRECTIONS), reason=error))

    # the pins' edges against Icarus
    if isinstance(edges, Exception):
        text.append(power.lines(failing_times(SEQUENCE_DIRECTIONS), reason=edges))
    elif edges is not None:
        try:
            text.append(power.lines(sequence_figures(table, *edges)))
        except sequence.SequenceError as error:
            text.append(power.lines(failing_times(SEQUENCE_DIRECTIONS), reason=error))

    # diagnostics
    try:
        text.append(power.lines(levels | bias_figures(table)))
    except waveform.WaveformError as error:
        text.append(f"no diagnostics: {error}")
    return [line for line in text if line]


def failing_times(directions):
    return {name: FAILING_NS if direction == "max" else -FAILING_NS
            for name, direction in directions.items()}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def pout_run(folder, header, netlist):
    """Final amplitude (or the error that voids it) and the pout run's figures."""
    deck = stack.with_includes(rooted_includes(read(POUT_DECK)), [header, netlist])
    core = simulate(deck, folder, "pout")
    path = os.path.join(folder, POUT_WAVES)
    figures = {"pout_core_s": core}
    try:
        final, end = final_amplitude(path)
        figures["final_dbm"] = amplitude_dbm(final)
        figures["pout_sim_ns"] = 1e9 * end
    except waveform.WaveformError as error:
        final = error
    finally:
        remove(path)
    return final, figures


def enable_run(folder, header, netlist, found, stop):
    # d_cosim loads the sequencer from the run folder
    os.makedirs(folder, exist_ok=True)
    try:
        shutil.copy(LIBRARY, os.path.join(folder, os.path.basename(LIBRARY)))
    except OSError as error:
        raise SimulationError(f"no sequencer library ({error}); make cosim builds it")
    deck = read(ENABLE_DECK)
    names = sorted(set(stress.vectors(found)) | set(PROBES) | {FEED})
    deck = with_saves(with_stop(rooted_includes(deck), stop), names)
    return simulate(stack.with_includes(deck, [header, netlist]), folder, "enable")


def cap_run(folder, header, netlist):
    """VCN's node capacitance in F from the small-signal run at the middle of the rise."""
    deck = CAP_DECK.format(network=NETWORK, level=sum(RISE) / 2, frequency=CAP_FREQUENCY)
    simulate(stack.with_includes(deck, [header, netlist]), folder, "vcn_cap")
    try:
        text = read(os.path.join(folder, "vcn_cap.log"))
        return stack.figures(text, ["vcn_cap_f"])["vcn_cap_f"]
    except (OSError, stack.MeasureError) as error:
        raise SimulationError(f"vcn_cap: {error}")


def rise_inputs(header, capacitance):
    """The fast feed's hand resistance at the header's corner and CAPACITANCE, or the error."""
    try:
        with open(SIZES, "rb") as handle:
            sizes = tomllib.load(handle)["replica_bias"]["fast_n"]
        section = passive.corner_sections(header)["res"]
        resistance = feed_resistance(section, sizes)
    except (OSError, KeyError, tomllib.TOMLDecodeError, stack.MeasureError, kit.KitError) as error:
        return waveform.WaveformError(f"no hand resistance of the VCN feed: {error}")
    if not capacitance > 0:
        return waveform.WaveformError(f"VCN's capacitance reads {capacitance:.4g} F")
    return resistance, capacitance


def rise_run(folder, header, netlist):
    """Inputs of the rise figures, or the error; a failed small-signal run fails only those figures."""
    try:
        return rise_inputs(header, cap_run(folder, header, netlist))
    except (SimulationError, stack.MeasureError, OSError) as error:
        return waveform.WaveformError(f"no capacitance of VCN: {error}")


def arguments(argv, environment=os.environ):
    """Stop time of the enable run: --stop, else the tstop parameter of signoff sim --at, else TSTOP."""
    default = TSTOP * 1e9
    if "SIGNOFF_TSTOP" in environment:
        try:
            default = number(environment["SIGNOFF_TSTOP"]) * 1e9
        except ValueError as error:
            sys.exit(f"enable: SIGNOFF_TSTOP: {error}")
    parser = argparse.ArgumentParser(description="enable bench of the burst driver under signoff")
    parser.add_argument("--stop", type=float, default=default,
                        help="end of the enable run in ns; below 300 ns disable_ns is left out")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.stop) and args.stop * 1e-9 > TX_OFF):
        parser.error(f"--stop must lie after TX_EN falls at {TX_OFF * 1e9:.0f} ns")
    return args.stop * 1e-9


def main(argv=None):
    stop = arguments(argv)
    try:
        folder, header, netlist = (os.environ[key] for key in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"enable: {missing} is not set, run under signoff")

    try:
        line = stress.instance(read(ENABLE_DECK), DUT)
        found = stress.devices(read(netlist), line)
    except (OSError, waveform.WaveformError) as error:
        sys.exit(f"enable: cannot list the devices of {DUT}: {error}")

    # VCN's capacitance, the steady output, then the burst
    rise = rise_run(os.path.join(folder, "vcn_cap"), header, netlist)
    try:
        final, runs = pout_run(os.path.join(folder, "pout"), header, netlist)
        enable_folder = os.path.join(folder, "enable")
        runs["enable_core_s"] = enable_run(enable_folder, header, netlist, found, stop)
    except (SimulationError, stack.MeasureError, OSError) as error:
        sys.exit(f"enable: {error}")

    raw = os.path.join(enable_folder, RAW)
    expected, high = icarus_edges(os.path.join(folder, "sequence"), stop), logic_high(header)
    edges = next((item for item in (expected, high) if isinstance(item, Exception)), (expected, high))
    try:
        text = measure(raw, found, final, stop, rise, edges)
    finally:
        remove(raw)
    runs["enable_sim_ns"] = stop * 1e9
    text.append(power.lines(runs))
    if stop < TSTOP:
        text.append(f"disable_ns left out: the run stops at {stop * 1e9:.6g} ns")

    # the script's own cost, both waveform readings included
    own = resource.getrusage(resource.RUSAGE_SELF)
    text.append(power.lines({"post_cpu_s": own.ru_utime + own.ru_stime,
                             "post_peak_mb": own.ru_maxrss / 1024}))
    print("\n".join(text))


if __name__ == "__main__":
    main()
