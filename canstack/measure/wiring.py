# ------------------------------------------------------------------------------
# canstack/measure/wiring.py
# Extracted wiring capacitance per net pair
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass

from canstack.merge import MergeError, logical_lines, value

FEMTO    = 1e-15
PIECE    = "__"
ELEMENTS = "xmrcd"


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Wiring:
    cell: str
    pairs: dict
    count: int

    @property
    def total(self):
        return sum(self.pairs.values())


def base(net):
    """Net of a Magic piece name (XA__label6xt22 is a piece of XA)."""
    return net.split(PIECE, 1)[0]


def pair(first, second):
    """Unordered pair of base nets. A capacitor inside one net gives (NET, NET)."""
    return tuple(sorted((base(first), base(second))))


def label(key):
    return "-".join(key)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def capacitor(line, where):
    fields = line.split()
    if len(fields) != 4:
        raise WiringError(f"{where}: capacitor line needs two nets and a value: {line!r}")
    try:
        farads = value(fields[3], where)
    except MergeError as error:
        raise WiringError(str(error))
    if farads < 0:
        raise WiringError(f"{where}: negative capacitance {fields[3]!r}")
    return pair(fields[1], fields[2]), farads


def wiring_text(text, source="netlist"):
    """Wiring capacitance per net pair of the one subcircuit in TEXT."""
    if not text.strip():
        raise WiringError(f"{source} is empty")

    cell, closed, pairs, count = None, False, {}, 0
    for number, line, _ in logical_lines(text):
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()

        if word == ".subckt":
            if cell is not None:
                raise WiringError(f"{where}: a second subcircuit")
            if len(line.split()) < 2:
                raise WiringError(f"{where}: subcircuit without a name")
            cell = line.split()[1]
        elif word == ".ends":
            if cell is None or closed:
                raise WiringError(f"{where}: .ends without .subckt")
            closed = True
        elif word[0] not in ELEMENTS:
            raise WiringError(f"{where}: cannot read {line!r}")
        elif cell is None or closed:
            raise WiringError(f"{where}: element outside the subcircuit")
        elif word[0] == "c":
            key, farads = capacitor(line, where)
            pairs[key] = pairs.get(key, 0.0) + farads
            count += 1

    if cell is None or not closed:
        raise WiringError(f"{source}: no complete .subckt block")
    return Wiring(cell, pairs, count)


def wiring_file(path):
    if not os.path.isfile(path):
        raise WiringError(f"{path} not found")
    with open(path) as handle:
        return wiring_text(handle.read(), path)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def ranked(*columns):
    """Union of the pairs of COLUMNS, largest first in the first column, then the next."""
    keys = set().union(*(column.pairs for column in columns))
    return sorted(keys, key=lambda key: ([-column.pairs.get(key, 0.0) for column in columns], key))


def table(wiring, source, top=None):
    keys = ranked(wiring)
    shown = keys if top is None else keys[:top]
    total = wiring.total
    lines = [f"{wiring.cell}: {source}, {wiring.count} capacitors",
             f"{'pair':<28}{'C (fF)':>10}{'share (%)':>11}"]
    for key in shown:
        farads = wiring.pairs[key]
        share = 100 * farads / total if total else 0.0
        lines.append(f"{label(key):<28}{farads / FEMTO:>10.2f}{share:>11.1f}")
    rest = keys[len(shown):]
    if rest:
        farads = sum(wiring.pairs[key] for key in rest)
        share = 100 * farads / total if total else 0.0
        lines.append(f"{f'{len(rest)} other pairs':<28}{farads / FEMTO:>10.2f}{share:>11.1f}")
    lines.append(f"{'total':<28}{total / FEMTO:>10.2f}{100.0 if total else 0.0:>11.1f}")
    return "\n".join(lines)


def comparison(wiring, before, source, before_source, top=None):
    keys = ranked(wiring, before)
    shown = keys if top is None else keys[:top]
    lines = [f"{wiring.cell}: {source}, {wiring.count} capacitors",
             f"{before.cell} before: {before_source}, {before.count} capacitors",
             f"{'pair':<28}{'before (fF)':>12}{'now (fF)':>10}{'change (fF)':>13}"]

    def row(name, now, old):
        return f"{name:<28}{old / FEMTO:>12.2f}{now / FEMTO:>10.2f}{(now - old) / FEMTO:>13.2f}"

    for key in shown:
        lines.append(row(label(key), wiring.pairs.get(key, 0.0), before.pairs.get(key, 0.0)))
    rest = keys[len(shown):]
    if rest:
        lines.append(row(f"{len(rest)} other pairs",
                         sum(wiring.pairs.get(key, 0.0) for key in rest),
                         sum(before.pairs.get(key, 0.0) for key in rest)))
    lines.append(row("total", wiring.total, before.total))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance per net pair of extracted netlists")
    parser.add_argument("netlists", nargs="+", metavar="CELL.spice")
    parser.add_argument("--before", metavar="OTHER.spice", help="a netlist to print beside the one given")
    parser.add_argument("--top", type=int, metavar="N", help="largest N pairs, the rest summed in one row")
    args = parser.parse_args(argv)
    if args.before and len(args.netlists) != 1:
        parser.error("--before takes exactly one netlist to compare")
    if args.top is not None and args.top < 1:
        parser.error("--top must be at least 1")

    try:
        tables = []
        for path in args.netlists:
            wiring = wiring_file(path)
            if args.before:
                tables.append(comparison(wiring, wiring_file(args.before), path, args.before, args.top))
            else:
                tables.append(table(wiring, path, args.top))
    except WiringError as error:
        sys.exit(f"wiring: {error}")
    print("\n\n".join(tables))


if __name__ == "__main__":
    main()
