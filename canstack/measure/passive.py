# ------------------------------------------------------------------------------
# canstack/measure/passive.py
# Capacitance and resistance of two-port passive cells
# ------------------------------------------------------------------------------

import os
import re

from canstack.measure.stack import MeasureError, figures, gap_pct, positive, run, with_includes

CAPACITOR = ("cap_pf", "esr_ohm")
RESISTOR  = ("res_kohm",)
LIBRARIES = {"res": "cornerRES.lib", "cap": "cornerCAP.lib"}


def corner_sections(header):
    """Sections of the kit's resistor and capacitor libraries that HEADER loads."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"header not readable: {error}")
    sections = {}
    for kind, library in LIBRARIES.items():
        found = re.findall(rf"^\s*\.lib\s+\S*{re.escape(library)}\s+(\w+)\s*$", text, re.M | re.I)
        if len(set(found)) != 1:
            raise MeasureError(f"header loads {library} {len(set(found))} ways, not once")
        sections[kind] = found[0].lower()
    return sections


def wrapper(cell, ports):
    """Subcircuit dut with the cell's first port on p and its second on n."""
    if len(ports) != 2 or not all(ports) or ports[0] == ports[1]:
        raise MeasureError(f"{cell} must have exactly two ports, not {ports!r}")
    return f".subckt dut p n\nXcell p n {cell}\n.ends dut\n"


def measure(deck_path, header, netlist, cell, ports, folder, names):
    """Runs the deck at DECK_PATH on one view of CELL and returns NAMES."""
    os.makedirs(folder, exist_ok=True)
    dut = os.path.join(folder, "dut.spice")
    with open(dut, "w") as handle:
        handle.write(wrapper(cell, ports))
    if not os.path.isfile(deck_path):
        raise MeasureError(f"deck not found: {deck_path}")
    with open(deck_path) as handle:
        deck = with_includes(handle.read(), [header, netlist, dut])
    values = figures(run(deck, folder), names)
    for name in names:
        positive(name, values[name])
    return values


def capacitor(deck_path, header, netlist, cell, ports, folder):
    return measure(deck_path, header, netlist, cell, ports, folder, CAPACITOR)


def resistor(deck_path, header, netlist, cell, ports, folder):
    return measure(deck_path, header, netlist, cell, ports, folder, RESISTOR)


def gap(measured, hand):
    """Distance of a measured figure from its hand calculation, in percent."""
    positive("hand calculation", hand)
    positive("measured figure", measured)
    return gap_pct(measured, hand)
