# ------------------------------------------------------------------------------
# canstack/measure/stack.py
# ngspice runs and figures of the output stacks
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess

from canstack import kit

TIMEOUT = 600   # s, one ngspice run
FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR   = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
NAMES   = ("ron_ohm", "xa_v", "cout_ff")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def spiceinit(folder):
    """Kit .spiceinit in FOLDER, held to one thread."""
    source = os.path.join(kit.kit_root(), "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(source):
        raise MeasureError(f"no .spiceinit in the kit: {source}")
    with open(source) as handle:
        text = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n" + text)


def with_includes(deck, includes):
    """DECK with an .include of each path placed under its title line."""
    title, _, body = deck.partition("\n")
    if not title.strip() or not body.strip():
        raise MeasureError("deck has no title line or no body")
    for path in includes:
        if not os.path.isfile(path):
            raise MeasureError(f"include not found: {path}")
    lines = [f".include {path}" for path in includes]
    return "\n".join([title] + lines + [body])


def run(deck, folder, name="run", timeout=TIMEOUT):
    """Runs DECK in batch mode in FOLDER and returns its output; TIMEOUT None waits for it."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, PDK=kit.KIT)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasureError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {timeout} s on {name}.sp")
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    errors = [line.strip() for line in output.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise MeasureError(f"ngspice failed on {name}.sp: {detail}")
    return output


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(text, names):
    """Values of NAMES from 'name = number' lines, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name} is not a number: {match.group(2)!r}")
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def positive(name, value):
    if not value > 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def gap_pct(value, reference):
    """Distance of VALUE from REFERENCE in percent of REFERENCE."""
    positive("reference", reference)
    return abs(value - reference) / reference * 100


def agrees(value, reference, tolerance_pct):
    return gap_pct(value, reference) <= tolerance_pct


# ------------------------------------------------------------------------------
# Stack bench
# ------------------------------------------------------------------------------

def characterise(deck_path, header, netlist, folder):
    """On-resistance, inner node and output capacitance of one stack view."""
    with open(deck_path) as handle:
        deck = with_includes(handle.read(), [header, netlist])
    values = figures(run(deck, folder), NAMES)
    positive("ron_ohm", values["ron_ohm"])
    positive("cout_ff", values["cout_ff"])
    return values
