#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/shutdown_dc.py
# Shutdown current by device from DC operating points
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import enable as enable_bench  # noqa: E402
import shutdown as shutdown_post  # noqa: E402
from canstack import kit  # noqa: E402
from canstack.measure import power, stack, stress, waveform  # noqa: E402
from canstack.sizing import knee  # noqa: E402

DECK     = os.path.join(ROOT, "benches", "shutdown.sp")
LIMITS   = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")
NETLISTS = os.path.join(ROOT, "build", "netlist")
TOP      = "burst_driver"
DUT      = "XDUT"
CORNER   = "ff_hot"
CURRENTS = "currents.txt"

SUPPLIES = {"vdd": "vvdd", "vddl": "vvddl"}
LARGEST  = 10

# The device currents must add up to the supply current that ngspice solved for.
SUM_TOLERANCE = 0.05

# The shutdown deck with RFIN held static must read its operating point, which
# holds the bench's window mean to a factor of 2 or a swapped sign.
STATIC_TOLERANCE = 0.01

# With the carrier running, the bench's window mean is not the DC leakage. At
# ff_hot it read 0.33 to 0.36 of the operating point, and 0.29 to 0.49 over six
# successive 10-period windows of a 60-period run with PRE low. Neither reltol
# 1e-4 nor a 1 ps step moved it by 1 nA, and bond wires of 0.1 ohm without
# inductance gave 0.27 to 0.48. A factor of 4 holds that spread, so this
# comparison checks only the order of the bench's figure.
TRANSIENT_FACTOR = 4.0

# States of the operating points: PRE level and RFIN_P level, RFIN_N opposite
STATES = {
    "pre_low_p_high":  ("pre_low", 0, 1),
    "pre_low_p_low":   ("pre_low", 0, 0),
    "pre_high_p_high": ("pre_high", 1, 1),
    "pre_high_p_low":  ("pre_high", 1, 0),
}

MOS_CURRENTS = ("ide", "ige", "ise", "ibe")     # into d, g, s and b
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
                   "e": 4, "g": 4, "q": 3, "m": 4, "k": 0}

STATE = re.compile(r"^state\s+(\w+)$")
VALUE = re.compile(r"^(\S+)\s+=\s+(\S+)$")


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Leaf:
    name: str           # instance path, such as xdut.xbias.xmpd
    model: str          # kit cell or primitive letter
    nodes: tuple        # nets of the deck, None for ground
    multiplier: int


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LeakageError(f"cannot read {path}: {error}")


def driver_netlist(folder):
    """The top cell's netlist from FOLDER followed by every cell netlist that it calls."""
    text = read(os.path.join(folder, f"{TOP}.spice"))
    while True:
        subckts, _ = subcircuits(text)
        called = {stress.split_call(number, words)[1] for _, body in subckts.values()
                  for number, words in body if words[0][0] == "x"}
        missing = sorted(called - set(subckts) - set(stress.KINDS) - set(stress.KIT_PASSIVES))
        if not missing:
            return text
        for cell in missing:
            text += read(os.path.join(folder, f"{cell}.spice"))


def subcircuits(text):
    """Subcircuits of netlist TEXT with every element line, and its global nets."""
    subckts = {}
    globals_ = set()
    current = None
    try:
        lines = stress.statements(text)
    except stress.NetlistError as error:
        raise LeakageError(str(error))
    for number, words in lines:
        head = words[0]
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise LeakageError(f"line {number}: a .subckt without a name or inside another")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise LeakageError(f"line {number}: .ends outside a subcircuit")
            if current[0] in subckts:
                raise LeakageError(f"line {number}: subcircuit {current[0]} defined twice")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif head == ".global":
            globals_.update(words[1:])
        elif head == ".end":
            break
        elif head.startswith("."):
            if head not in stress.IGNORED:
                raise LeakageError(f"line {number}: cannot read {head}")
        elif current is not None:
            current[2].append((number, words))
    if current is not None:
        raise LeakageError(f"subcircuit {current[0]} has no .ends")
    return subckts, globals_


def multiplier(number, words):
    found = [word for word in words if word.startswith("m=")]
    if not found:
        return 1
    try:
        value = float(found[-1][2:])
    except ValueError:
        raise LeakageError(f"line {number}: {words[0]} has multiplier {found[-1][2:]!r}")
    if value < 1 or value != int(value):
        raise LeakageError(f"line {number}: {words[0]} has multiplier {value:g}")
    return int(value)


def leaves(netlist, line):
    """Every device under the instance LINE, kit cells and primitives alike."""
    subckts, globals_ = subcircuits(netlist)
    parsed = stress.statements(line)
    if len(parsed) != 1 or not parsed[0][1][0].startswith("x"):
        raise LeakageError(f"not one instance line: {line!r}")
    number, words = parsed[0]
    nodes, cell = stress.split_call(number, words)
    found = []
    expand(subckts, globals_, cell, words[0], [None if node in stress.GROUND else node for node in nodes],
           found, ())
    return found


def expand(subckts, globals_, cell, path, outer, found, parents):
    if cell not in subckts:
        raise LeakageError(f"subcircuit {cell} of {path} is not in the netlist")
    if cell in parents:
        raise LeakageError(f"subcircuit {cell} instantiates itself")
    ports, body = subckts[cell]
    if len(outer) != len(ports):
        raise LeakageError(f"{path} connects {len(outer)} nodes to {cell}, which has {len(ports)} ports")
    mapping = dict(zip(ports, outer))

    def net(node):
        if node in stress.GROUND:
            return None
        if node in mapping:
            return mapping[node]
        if node in globals_:
            return node
        return f"{path}.{node}"

    for number, words in body:
        name = f"{path}.{words[0]}"
        letter = words[0][0]
        if letter == "x":
            nodes, child = stress.split_call(number, words)
            if child in subckts:
                if multiplier(number, words) != 1:
                    raise LeakageError(f"line {number}: {words[0]} multiplies {child}, "
                                       "whose device currents would read one copy")
                expand(subckts, globals_, child, name, [net(node) for node in nodes], found,
                       parents + (cell,))
            else:
                found.append(Leaf(name, child, tuple(net(node) for node in nodes),
                                  multiplier(number, words)))
        elif letter in PRIMITIVE_NODES:
            count = PRIMITIVE_NODES[letter]
            if len(words) < count + 1:
                raise LeakageError(f"line {number}: {words[0]} needs {count} nodes")
            found.append(Leaf(name, letter, tuple(net(node) for node in words[1:count + 1]),
                              multiplier(number, words)))
        else:
            raise LeakageError(f"line {number}: element {words[0]} is of no kind that can be read")


# ------------------------------------------------------------------------------
# Terminal currents
# ------------------------------------------------------------------------------

def terminals(leaf, supplies=tuple(SUPPLIES)):
    """(net, vector, scale) of each terminal of LEAF: its current in is scale times the vector.

    A terminal with no vector carries no DC current.
    """
    model, nodes = leaf.model, leaf.nodes
    if model in stress.KINDS:
        if len(nodes) != 4:
            raise LeakageError(f"{leaf.name}: {model} needs 4 nodes, has {len(nodes)}")
        # PSP gives a pMOS's terminal currents with the signs of an nMOS's
        device = f"@n.{leaf.name}.n{model}"
        sign = -1.0 if model.endswith("pmos") else 1.0
        return [(node, f"{device}[{current}]", sign) for node, current in zip(nodes, MOS_CURRENTS)]
    if model == "rppd":
        # ibody is the current of one unit from the second end to the first
        if len(nodes) != 3:
            raise LeakageError(f"{leaf.name}: rppd needs 3 nodes, has {len(nodes)}")
        if nodes[2] in supplies:
            raise LeakageError(f"{leaf.name}: cannot read the DC current of an rppd body")
        vector = f"@n.{leaf.name}.nr1[ibody]"
        return [(nodes[0], vector, -leaf.multiplier), (nodes[1], vector, leaf.multiplier),
                (nodes[2], None, 0.0)]
    if model == "cap_cmim":
        # R1 in series with C1; read so that a device missing from the run fails
        if len(nodes) != 2:
            raise LeakageError(f"{leaf.name}: cap_cmim needs 2 nodes, has {len(nodes)}")
        vector = f"@r.{leaf.name}.r1[i]"
        return [(nodes[0], vector, leaf.multiplier), (nodes[1], vector, -leaf.multiplier)]
    if model == "r":
        return [(nodes[0], f"@r.{leaf.name}[i]", 1.0), (nodes[1], f"@r.{leaf.name}[i]", -1.0)]
    if model == "c":
        return [(node, None, 0.0) for node in nodes]
    raise LeakageError(f"{leaf.name}: cannot read the DC current of a {model}")


def supplied(found, supplies=tuple(SUPPLIES)):
    """The devices of FOUND with a terminal on a supply, and the terminals that each has there."""
    result = []
    for leaf in found:
        if not any(node in supplies for node in leaf.nodes):
            continue
        on = [(node, vector, scale) for node, vector, scale in terminals(leaf, supplies) if node in supplies]
        result.append((leaf, on))
    return result


def vectors(devices):
    return sorted({vector for _, on in devices for _, vector, _ in on if vector is not None})


def drawn(devices, values):
    """Current each device draws from each supply, in A: {(device, supply): amperes}."""
    result = {}
    for leaf, on in devices:
        for node, vector, scale in on:
            if vector is None:
                amperes = 0.0
            elif vector not in values:
                raise LeakageError(f"no current {vector} of {leaf.name}")
            else:
                amperes = scale * values[vector]
            key = (leaf.name, node)
            result[key] = result.get(key, 0.0) + amperes
    return result


def totals(currents, supplies=tuple(SUPPLIES)):
    return {supply: sum(amperes for (_, node), amperes in currents.items() if node == supply)
            for supply in supplies}


def largest(currents, count=LARGEST):
    """The COUNT entries of CURRENTS of greatest magnitude, greatest first, ties by name."""
    return sorted(currents.items(), key=lambda item: (-abs(item[1]), item[0]))[:count]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def replace_once(deck, pattern, text, what, flags=re.IGNORECASE | re.MULTILINE):
    found = re.findall(pattern, deck, flags=flags)
    if len(found) != 1:
        raise LeakageError(f"the shutdown deck holds {len(found)} {what}, not one")
    return re.sub(pattern, lambda _: text, deck, flags=flags)


def static_inputs(deck):
    """DECK with both carrier inputs as DC sources, RFIN_P high and RFIN_N low."""
    deck = replace_once(deck, r"^VRFP[ \t].*$", "VRFP   RFIN_P VSS {vddl}", "VRFP lines")
    return replace_once(deck, r"^VRFN[ \t].*$", "VRFN   RFIN_N VSS 0", "VRFN lines")


def control(devices, states=STATES):
    """Operating points of every state, each followed by its supply and device currents."""
    lines = [".csparam logic_high = {vddl}", ".control"]
    for state, (_, pre, high) in states.items():
        lines += [f"alter vpre dc = {'$&logic_high' if pre else 0}",
                  f"alter vrfp dc = {'$&logic_high' if high else 0}",
                  f"alter vrfn dc = {0 if high else '$&logic_high'}",
                  "op",
                  f"echo state {state} >> {CURRENTS}"]
        lines += [f"print i({source}) >> {CURRENTS}" for source in SUPPLIES.values()]
        lines += [f"print {vector} >> {CURRENTS}" for vector in vectors(devices)]
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def op_deck(deck, devices):
    deck = static_inputs(deck)
    # the bench's node shunts would take current that no device accounts for
    deck = replace_once(deck, r"^\.option rshunt\b.*$", "", ".option rshunt lines")
    deck = replace_once(deck, r"^\.save\b.*$", "", ".save lines")
    return replace_once(deck, r"^\.control\b.*?^\.endc\b.*?$", control(devices), ".control blocks",
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_currents(text, expected, states=tuple(STATES)):
    """Values of the EXPECTED vectors in each state from the printed currents TEXT."""
    found = {}
    state = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = STATE.match(line)
        if match:
            state = match.group(1)
            if state not in states or state in found:
                raise LeakageError(f"line {number}: state {state} unknown or repeated")
            found[state] = {}
            continue
        match = VALUE.match(line)
        if not match or state is None:
            raise LeakageError(f"line {number} cannot be read: {line!r}")
        name = match.group(1).lower()
        if name in found[state]:
            raise LeakageError(f"line {number}: {name} printed twice in state {state}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LeakageError(f"line {number}: {name} is not a number: {match.group(2)!r}")
        if not math.isfinite(value):
            raise LeakageError(f"line {number}: {name} is {value}")
        found[state][name] = value
    for state in states:
        if state not in found:
            raise LeakageError(f"no currents of state {state}")
        missing = [name for name in expected if name not in found[state]]
        if missing:
            raise LeakageError(f"state {state} has no {missing[0]}"
                               + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return found


def supply_currents(values):
    """Current drawn from each supply in one state, in A."""
    return {supply: power.NGSPICE_SIGN * values[f"i({source})"] for supply, source in SUPPLIES.items()}


def sum_gap(devices, supply):
    """Device sum against the solved supply current, as a fraction."""
    if supply == 0:
        raise LeakageError("the supply current is zero, so the device sum cannot be held to it")
    return (devices - supply) / abs(supply)


def sum_problems(gaps, tolerance=SUM_TOLERANCE):
    return [f"{name}: the device sum is {100 * gap:+.2f} % off the supply current"
            for name, gap in gaps.items() if not abs(gap) <= tolerance]


def static_problems(gaps, tolerance=STATIC_TOLERANCE):
    return [f"{name}: the transient with RFIN static is {100 * gap:+.2f} % off the operating point"
            for name, gap in gaps.items() if not abs(gap) <= tolerance]


def transient_problems(ratios, factor=TRANSIENT_FACTOR):
    return [f"{name}: the operating point is {ratio:.4g} times the transient mean"
            for name, ratio in ratios.items() if not (1 / factor <= ratio <= factor)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_file(folder, name):
    try:
        corner = knee.corner(knee.load_corners(LIMITS), name)
        text = knee.corner_text(corner, kit.kit_root(), passives=True)
    except (knee.SizingError, kit.KitError) as error:
        raise LeakageError(str(error))
    path = os.path.join(folder, "corner.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(deck, folder, name):
    try:
        output = stack.run(deck, folder, name, timeout=None)
    except (stack.MeasureError, kit.KitError) as error:
        raise LeakageError(str(error))
    failures = enable_bench.log_failures(output)
    if failures:
        raise LeakageError(f"ngspice reports a failure on {name}.sp: {failures[0]}")
    return output


def operating_points(folder, includes, devices):
    deck = stack.with_includes(op_deck(enable_bench.rooted_includes(read(DECK)), devices), includes)
    os.makedirs(folder, exist_ok=True)
    enable_bench.remove(os.path.join(folder, CURRENTS))
    simulate(deck, folder, "shutdown_op")
    expected = [f"i({source})" for source in SUPPLIES.values()] + vectors(devices)
    return read_currents(read(os.path.join(folder, CURRENTS)), expected)


def transient(folder, includes, static=False):
    """Mean supply currents of the shutdown deck at each PRE level, in A; STATIC holds RFIN."""
    deck = enable_bench.rooted_includes(read(DECK))
    if static:
        deck = static_inputs(deck)
        deck = replace_once(deck, r"^\.option rshunt\b.*$", "", ".option rshunt lines")
    simulate(stack.with_includes(deck, includes), folder, "shutdown")
    result = {}
    for run, name in shutdown_post.RUNS.items():
        try:
            table = waveform.read_raw(os.path.join(folder, name), list(shutdown_post.SUPPLIES.values()))
            result[run] = {supply: 1e-6 * value for supply, value in shutdown_post.supply(table).items()}
        except waveform.WaveformError as error:
            raise LeakageError(str(error))
    return result


def measure(corner, out, netlists):
    """Figures, text and problems of the shutdown current at CORNER, run in OUT."""
    os.makedirs(out, exist_ok=True)
    cells = os.path.join(out, "cells.spice")
    netlist = driver_netlist(netlists)
    with open(cells, "w") as handle:
        handle.write(netlist)
    includes = [corner_file(out, corner), cells]
    found = leaves(netlist, stress.instance(read(DECK), DUT))
    devices = supplied(found)

    points = operating_points(os.path.join(out, "op"), includes, devices)
    running = transient(os.path.join(out, "running"), includes)
    static = transient(os.path.join(out, "static"), includes, static=True)

    figures = {"devices_on_supplies": len(devices)}
    text, gaps, ratios, static_gaps = [], {}, {}, {}
    for state, (run, _, high) in STATES.items():
        values = points[state]
        supply = supply_currents(values)
        currents = drawn(devices, values)
        summed = totals(currents)
        for name in SUPPLIES:
            gaps[f"{state}_{name}"] = sum_gap(summed[name], supply[name])
            figures[f"op_{state}_{name}_ua"] = 1e6 * supply[name]
            figures[f"devices_{state}_{name}_ua"] = 1e6 * summed[name]
            figures[f"sum_gap_{state}_{name}_pct"] = 100 * gaps[f"{state}_{name}"]
        total = sum(supply.values())
        figures[f"op_{state}_ua"] = 1e6 * total
        mean = sum(running[run].values())
        ratios[state] = total / mean if mean else math.inf
        figures[f"op_over_transient_{state}"] = ratios[state]
        if high:
            static_gaps[state] = sum_gap(sum(static[run].values()), total)
            figures[f"static_gap_{state}_pct"] = 100 * static_gaps[state]
        text.append(f"largest in {state}:")
        text += [f"  {1e9 * amperes:10.4f} nA from {supply_name.upper():4s} {name}"
                 for (name, supply_name), amperes in largest(currents)]
    for run in shutdown_post.RUNS:
        figures[f"transient_{run}_ua"] = 1e6 * sum(running[run].values())
        figures[f"transient_static_{run}_ua"] = 1e6 * sum(static[run].values())
        for name in SUPPLIES:
            figures[f"transient_{run}_{name}_ua"] = 1e6 * running[run][name]
            figures[f"transient_static_{run}_{name}_ua"] = 1e6 * static[run][name]

    problems = sum_problems(gaps) + static_problems(static_gaps) + transient_problems(ratios)
    return figures, text, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="shutdown current by device at a corner, outside signoff")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "shutdown_dc"))
    parser.add_argument("--netlists", default=NETLISTS, help="folder of the cell netlists ('make cells')")
    args = parser.parse_args(argv)
    try:
        figures, text, problems = measure(args.corner, os.path.abspath(os.path.join(args.out, args.corner)),
                                          os.path.abspath(args.netlists))
    except (LeakageError, stress.NetlistError, OSError) as error:
        sys.exit(f"shutdown_dc: {error}")
    print(power.lines(figures))
    print("\n".join(text))
    if problems:
        sys.exit("shutdown_dc: " + "; ".join(problems))


if __name__ == "__main__":
    main()
