# ------------------------------------------------------------------------------
# canstack/measure/sequence.py
# Sequencer edges from Icarus and from waveforms
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from typing import NamedTuple

import numpy as np

SIGNALS  = ("en", "pre", "mute")
STIMULUS = ("period", "clock", "reset", "tx_on", "tx_off", "stop")
TOP      = "enable_sequence"
TIMEOUT  = 60      # s, one compile or one run
PS       = 1e-12
WHOLE_PS = 1e-3    # ps, how far a stimulus time may lie from a whole ps
LOW      = 0.2     # of the high level, hysteresis band
HIGH     = 0.8

LEVEL   = re.compile(r"^level (\w+) ([01])$")
EDGE    = re.compile(r"^edge (\w+) (rise|fall) (\d+)$")
END     = re.compile(r"^end (\d+)$")
FAILURE = re.compile(r"\b(fatal|error)\b", re.IGNORECASE)


class SequenceError(Exception):
    pass


class Logic(NamedTuple):
    start: int     # level before the first edge, 0 or 1
    edges: list    # (time s, rising) in time order


def _direction(rising):
    return "rise" if rising else "fall"


# ------------------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------------------

def plusargs(stimulus):
    """vvp plusargs of STIMULUS, a mapping of the STIMULUS names to times in s."""
    missing = [name for name in STIMULUS if name not in stimulus]
    extra = [name for name in stimulus if name not in STIMULUS]
    if missing or extra:
        raise SequenceError(f"stimulus lacks {missing} or has unknown times {extra}")
    arguments = []
    for name in STIMULUS:
        picoseconds = stimulus[name] / PS
        if not math.isfinite(picoseconds) or abs(picoseconds - round(picoseconds)) > WHOLE_PS:
            raise SequenceError(f"stimulus {name} = {stimulus[name]} s is not a whole number of ps")
        arguments.append(f"+{name}_ps={round(picoseconds)}")
    return arguments


def _tool(command, folder, log, timeout):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise SequenceError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise SequenceError(f"{command[0]} ran past {timeout} s")
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        detail = next((line for line in lines if FAILURE.search(line)),
                      lines[-1] if lines else "no output")
        raise SequenceError(f"{command[0]} failed with exit code {result.returncode}: {detail}")
    return result.stdout


def run_icarus(folder, sources, stimulus, top=TOP, timeout=TIMEOUT):
    """Compiles SOURCES with iverilog in FOLDER, runs TOP under STIMULUS and returns vvp's output."""
    arguments = plusargs(stimulus)
    for path in sources:
        if not os.path.isfile(path):
            raise SequenceError(f"Verilog source not found: {path}")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, top + ".vvp")
    if os.path.exists(program):
        os.remove(program)

    # compile and run
    sources = [os.path.abspath(path) for path in sources]
    _tool(["iverilog", "-g2012", "-s", top, "-o", program] + sources, folder,
          top + "_compile.log", timeout)
    text = _tool(["vvp", "-n", program] + arguments, folder, top + "_run.log", timeout)

    lines = text.splitlines()
    if not lines or not END.match(lines[-1]):
        raise SequenceError(f"vvp output of {top} does not finish with an end line")
    return text


# ------------------------------------------------------------------------------
# Icarus output
# ------------------------------------------------------------------------------

def parse_icarus(text, names=SIGNALS):
    """Start levels and edges of NAMES in the testbench's output, and its stop time (s)."""
    levels = {}
    edges = {name: [] for name in names}
    now = 0
    stop = None
    for number, line in enumerate(text.splitlines(), 1):
        if stop is not None:
            raise SequenceError(f"line {number} follows the end line: {line!r}")
        level, edge, end = LEVEL.match(line), EDGE.match(line), END.match(line)

        if level:
            name = level.group(1)
            if name not in names:
                raise SequenceError(f"line {number} names an unknown signal: {line!r}")
            if name in levels or any(edges.values()):
                raise SequenceError(f"line {number} gives a level twice or after an edge: {line!r}")
            levels[name] = int(level.group(2))

        elif edge:
            name, rising, time = edge.group(1), edge.group(2) == "rise", int(edge.group(3))
            if name not in names:
                raise SequenceError(f"line {number} names an unknown signal: {line!r}")
            if name not in levels:
                raise SequenceError(f"line {number} is an edge of {name} before its level")
            if time < now:
                raise SequenceError(f"line {number} goes back in time: {line!r}")
            current = edges[name][-1][1] if edges[name] else bool(levels[name])
            if rising == current:
                raise SequenceError(f"line {number}: {name} cannot {_direction(rising)} "
                                    f"from level {int(current)}")
            edges[name].append((time * PS, rising))
            now = time

        elif end:
            if int(end.group(1)) < now:
                raise SequenceError(f"line {number} goes back in time: {line!r}")
            stop = int(end.group(1)) * PS

        else:
            raise SequenceError(f"line {number} is not understood: {line!r}")

    missing = [name for name in names if name not in levels]
    if missing:
        raise SequenceError(f"no start level of {', '.join(missing)}")
    if stop is None:
        raise SequenceError("the output has no end line")
    return {name: Logic(levels[name], edges[name]) for name in names}, stop


# ------------------------------------------------------------------------------
# Analog waveforms
# ------------------------------------------------------------------------------

def read_logic(time, values, high):
    """Start level and edges of a logic waveform swinging from 0 to HIGH.

    An edge is the last crossing of HIGH/2 between the signal leaving one
    hysteresis band (below 20 % or above 80 % of HIGH) and entering the other.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise SequenceError("time and values differ in shape")
    if len(time) < 2:
        raise SequenceError("the waveform is empty or too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SequenceError("the waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise SequenceError("the time axis does not increase")
    if not (math.isfinite(high) and high > 0):
        raise SequenceError(f"high level {high} is not a positive number")

    # hysteresis bands
    band = np.zeros(len(values), dtype=int)
    band[values < LOW * high] = -1
    band[values > HIGH * high] = 1
    settled = np.nonzero(band)[0]
    if len(settled) == 0:
        raise SequenceError("the waveform never settles to either logic level")
    start = int(band[settled[0]] > 0)

    # edges at the middle
    middle = high / 2
    edges = []
    for index in np.nonzero(band[settled[1:]] != band[settled[:-1]])[0]:
        first, last = settled[index], settled[index + 1]
        rising = bool(band[last] > 0)
        below = values[first:last + 1] < middle
        if rising:
            passes = np.nonzero(below[:-1] & ~below[1:])[0]
        else:
            passes = np.nonzero(~below[:-1] & below[1:])[0]
        point = first + passes[-1]
        fraction = (middle - values[point]) / (values[point + 1] - values[point])
        edges.append((float(time[point] + fraction * (time[point + 1] - time[point])), rising))
    return Logic(start, edges)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def clock_edge(time, period, origin):
    """Index of the clock edge (ORIGIN + k PERIOD) nearest to TIME."""
    return math.floor((time - origin) / period + 0.5)


def compare(expected, measured, period, origin):
    """Largest time difference (s) between EXPECTED and MEASURED edges, each a mapping name to Logic.

    Each signal must start at the same level and have the same edges in the
    same order, each pair rounding to the same edge of the clock.
    """
    if not (math.isfinite(period) and period > 0 and math.isfinite(origin)):
        raise SequenceError(f"bad clock: period {period} s, origin {origin} s")
    if set(expected) != set(measured):
        raise SequenceError(f"signals differ: expected {sorted(expected)}, measured {sorted(measured)}")

    largest = None
    for name in expected:
        want, got = expected[name], measured[name]
        if want.start != got.start:
            raise SequenceError(f"{name} starts at {got.start}, expected {want.start}")
        if len(want.edges) != len(got.edges):
            raise SequenceError(f"{name} has {len(got.edges)} edges, expected {len(want.edges)}")
        for number, ((time_want, rising_want), (time_got, rising_got)) in enumerate(
                zip(want.edges, got.edges), 1):
            if rising_want != rising_got:
                raise SequenceError(f"{name} edge {number} is a {_direction(rising_got)} at "
                                    f"{time_got:.4g} s, expected a {_direction(rising_want)}")
            if clock_edge(time_want, period, origin) != clock_edge(time_got, period, origin):
                raise SequenceError(f"{name} edge {number} ({_direction(rising_got)}) at "
                                    f"{time_got:.4g} s is on another clock edge than the "
                                    f"expected {time_want:.4g} s")
            difference = abs(time_got - time_want)
            largest = difference if largest is None else max(largest, difference)
    if largest is None:
        raise SequenceError("no edge to compare")
    return largest
