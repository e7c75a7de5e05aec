# ------------------------------------------------------------------------------
# benches/runs.py
# Decks and ngspice runs of the command benches
# ------------------------------------------------------------------------------

import os
import re
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from canstack import kit  # noqa: E402
from canstack.measure import power, stack  # noqa: E402

# ngspice notes these on its way to an operating point, which it then finds
STEPPING = re.compile(r"(dynamic|true|spice3|last) gmin step(ping)? failed|klu refactor failed",
                      re.IGNORECASE)
FAILED   = re.compile(r"failed|aborted|timestep too small", re.IGNORECASE)
SOURCE   = re.compile(r"source stepping failed", re.IGNORECASE)
RESCUED  = re.compile(r"transient op finished successfully", re.IGNORECASE)
PARAM    = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUFFIX   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def read(path):
    with open(path) as handle:
        return handle.read()


def rooted_includes(deck):
    """DECK with each relative .include made absolute from the project's root."""
    def absolute(match):
        path = match.group(2)
        return match.group(1) + (path if os.path.isabs(path) else os.path.join(ROOT, path))
    return re.sub(r"^(\.include[ \t]+)(\S+)[ \t]*$", absolute, deck, flags=re.IGNORECASE | re.MULTILINE)


def replace_once(deck, pattern, text, what):
    found = re.findall(pattern, deck, flags=re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the deck holds {len(found)} {what} lines, not one")
    return re.sub(pattern, lambda _: text, deck, flags=re.IGNORECASE | re.MULTILINE)


def with_stop(deck, stop):
    return replace_once(deck, r"^\.param[ \t]+tstop[ \t]*=.*$", f".param tstop    = {stop * 1e9:.6g}n",
                        ".param tstop")


def with_saves(deck, names):
    """DECK saving only the node voltages NAMES, in place of every circuit node."""
    saves = " ".join(f"v({name})" for name in names)
    return replace_once(deck, r"^\.save[ \t]+nointernals[ \t]*$", f".save {saves}", ".save nointernals")


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a plain number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def log_failures(text):
    """Lines of an ngspice log that report a failure, its stepping notes aside.

    Source stepping that fails counts only when no transient operating point
    follows it, which is how ngspice found the Off state at ff_cold.
    """
    lines = text.splitlines()
    failures = []
    for index, line in enumerate(lines):
        if not FAILED.search(line) or STEPPING.search(line):
            continue
        if SOURCE.search(line) and any(RESCUED.search(later) for later in lines[index + 1:]):
            continue
        failures.append(line.strip())
    return failures


def simulate(deck, folder, name):
    """Runs DECK in FOLDER and returns the core-seconds that ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # a burst takes minutes at the ff corners; the bench's own minutes in the
    # configuration bound it, not a time-out here
    try:
        output = stack.run(deck, folder, name, timeout=None)
    except (stack.MeasureError, kit.KitError) as error:
        raise SimulationError(str(error))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = log_failures(output)
    if failures:
        raise SimulationError(f"ngspice reports a failure on {name}.sp: {failures[0]}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def plain_params(deck):
    """The .param values of DECK that are plain numbers, by lower-case name."""
    values = {}
    for name, text in PARAM.findall(deck):
        try:
            values[name.lower()] = number(text)
        except ValueError:
            continue
    return values


def required_params(deck, names, error):
    """The plain-number .param values of DECK, raising ERROR unless each of NAMES is one."""
    values = plain_params(deck)
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"the deck sets no plain value of {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Benches with generated inputs
# ------------------------------------------------------------------------------

INPUTS  = "rfin.sp"
LOAD    = power.Load(50.0, "rfout")
SOURCES = [power.Source(name, f"{name}#branch", plus, minus) for name, plus, minus in (
    ("vvdd", "vddpad", None), ("vvddl", "vddlpad", None), ("vrfp", "rfin_p", "vss"),
    ("vrfn", "rfin_n", "vss"), ("ven", "en", "vss"), ("vpre", "pre", "vss"), ("vmute", "mute", "vss"))]


def signoff_files(bench):
    """The run folder, corner header and netlist that signoff gives a command bench."""
    try:
        return tuple(os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set, run under signoff")


def run_with_inputs(deck, folder, header, netlist, inputs, name, generator):
    """Writes INPUTS as rfin.sp in FOLDER, includes it where DECK includes rfin.sp, and runs DECK.

    Returns the core-seconds of the run. GENERATOR names the script for the
    generated file's first line.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, INPUTS)
    with open(path, "w") as handle:
        handle.write(f"* {INPUTS}, written by {generator}\n{inputs}\n")
    deck = replace_once(deck, r"^\.include[ \t]+rfin\.sp[ \t]*$", f".include {path}", ".include rfin.sp")
    return simulate(stack.with_includes(rooted_includes(deck), [header, netlist]), folder, name)


def remove(path):
    try:
        os.remove(path)
    except OSError:
        pass

