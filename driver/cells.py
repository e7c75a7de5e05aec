# ------------------------------------------------------------------------------
# driver/cells.py
# Builds the listed cells into build/gds and build/netlist
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack import draw, kit, spice  # noqa: E402
from canstack.mim import MimArray  # noqa: E402
from canstack.mirror import Mirror  # noqa: E402
from canstack.rings import Ring  # noqa: E402
from canstack.rppd import RppdArray  # noqa: E402
from canstack.stack import Device, Stack  # noqa: E402
from driver.bias import GateClamp, LevelShifter, PowerDown, ReplicaBias  # noqa: E402
from driver.detector import CarrierDetector  # noqa: E402
from driver.predriver import Predriver  # noqa: E402

SIZES = os.path.join(ROOT, "driver", "sizes.toml")
TOP   = os.path.join(ROOT, "driver", "burst_driver.spice")


def load_sizes(path=SIZES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def stack(polarity, sizes):
    table = sizes[f"stack_{polarity}"]
    multiplier = int(sizes.get("multiplier", 1))

    def device(part):
        entry = table[part]
        return Device(entry["device"], entry["width"] * multiplier, entry["length"],
                      entry["finger_width"], entry["fingers"])

    return Stack(polarity, device("switch"), device("cascode"))


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def build_stack(polarity, sizes):
    layout = kit.new_layout()
    item = stack(polarity, sizes)
    cell = item.draw(layout)
    return layout, cell, item.netlist(), item


def build_ring(polarity, sizes):
    """Guard ring of stack_POLARITY alone, at the size that stack uses."""
    _, _, _, item = build_stack(polarity, sizes)
    ring = Ring(item.ring.kind, item.ring.box, item.ring.width, net=item.ring.net)
    layout = kit.new_layout()
    name = f"ring_{polarity}"
    return layout, ring.draw(layout, name), ring.netlist(name), ring


def build_mirror(sizes):
    table = sizes["bias_mirror"]
    mirror = Mirror("bias_mirror", table["device"], table["finger_width"], table["length"], table["fingers"],
                    [(net, int(ratio)) for net, ratio in table["branches"]])
    layout = kit.new_layout()
    return layout, mirror.draw(layout), mirror.netlist(), mirror


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

CAPACITORS = {
    "decap_bias":   ("BIAS", "VSS"),
    "decap_vddl":   ("VDDL", "VSS"),
    "coupling_cap": ("GATE", "DRIVE"),
}

RESISTORS = {
    "gate_bias_resistor": ("GATE", "BIAS"),
    "reference_resistor": ("VDD", "REF"),
}

DAMPED_GAP = 2.0   # um, decap_vdd's resistor row below its MIM array


def scaled(table, key, sizes):
    """TABLE[KEY], or TABLE[KEY_per_m] times the multiplier."""
    if key in table:
        return table[key]
    return table[f"{key}_per_m"] * int(sizes.get("multiplier", 1))


def mim_array(table, sizes, top, bottom):
    return MimArray(table["unit_width"], table["unit_length"], table["rows"],
                    scaled(table, "columns", sizes), top, bottom)


def rppd_array(table, sizes, ends, body="0"):
    return RppdArray(table["width"], table["length"], scaled(table, "units", sizes),
                     table["mode"], ends, table["dummy"], body=body)


class DampedDecap:
    """decap_vdd: MIM array from DAMP to VSS, rppd units from VDD to DAMP."""

    ports = ["VDD", "VSS"]

    def __init__(self, sizes):
        table = sizes["decap_vdd"]
        self.capacitor = mim_array(table["capacitor"], sizes, "DAMP", "VSS")
        self.resistor = rppd_array(table["resistor"], sizes, ("VDD", "DAMP"), body="VSS")
        if self.resistor.mode != "parallel":
            raise ValueError("decap_vdd needs its rppd units in parallel, so DAMP lies along the row's top")
        # The DAMP wire crosses the far dummy on Metal2, so the dummies must sit
        # on VDD, whose rail lies below the row.
        if self.resistor.dummy != "VDD":
            raise ValueError(f"decap_vdd needs its rppd dummies on VDD, not {self.resistor.dummy!r}")

    def netlist(self, name):
        return spice.subcircuit(name, self.ports, self.capacitor.lines() + self.resistor.lines())

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        mim = self.capacitor.place(cell)
        row_cell = layout.create_cell(f"{name}_resistor")
        row = self.resistor.place(row_cell)
        x = draw.snap(mim["outline"][0] - row["outline"][0])
        y = draw.snap(mim["outline"][1] - DAMPED_GAP - row["outline"][3])
        cell.insert(db.CellInstArray(row_cell.cell_index(), db.Trans(kit.um(x), kit.um(y))))
        row = {key: _shift(row[key], x, y) for key in ("outline", "rail")} | {
            "pads": {net: _shift(box, x, y) for net, box in row["pads"].items()}}

        # DAMP pad over to the top-plate tab, down through a via stack
        pad = row["pads"]["DAMP"]
        tab = mim["top"]
        margin = kit.rule("TV1_c")
        draw.rect(cell, "Metal2", pad[0], pad[1], tab[2], pad[3])
        draw.via_stack(cell, "Metal2", "Metal5", tab[0] + margin, pad[1], tab[2] - margin, pad[3])
        draw.rect(cell, "Metal5", tab[0], pad[1], tab[2], tab[1])

        supply = row["pads"]["VDD"]
        draw.label(cell, "Metal2", "VDD", draw.snap((supply[0] + supply[2]) / 2), draw.snap((supply[1] + supply[3]) / 2))
        apron = mim["bottom"]
        draw.label(cell, "Metal5", "VSS", draw.snap((apron[0] + apron[2]) / 2), draw.snap((apron[1] + apron[3]) / 2))
        self.geometry = {"capacitor": mim, "resistor": row}
        return cell


def passive(name, sizes):
    """The passive cell NAME, not drawn."""
    if name in CAPACITORS:
        return mim_array(sizes[name], sizes, *CAPACITORS[name])
    if name in RESISTORS:
        return rppd_array(sizes[name], sizes, RESISTORS[name])
    if name == "decap_vdd":
        return DampedDecap(sizes)
    raise ValueError(f"{name} is not a passive cell")


def build_passive(name, sizes):
    layout = kit.new_layout()
    item = passive(name, sizes)
    return layout, item.draw(layout, name), item.netlist(name), item


def _shift(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


BUILDERS = {
    "stack_n": lambda sizes: build_stack("n", sizes),
    "stack_p": lambda sizes: build_stack("p", sizes),
    "ring_n": lambda sizes: build_ring("n", sizes),
    "ring_p": lambda sizes: build_ring("p", sizes),
    "bias_mirror": build_mirror,
    "decap_bias": lambda sizes: build_passive("decap_bias", sizes),
    "decap_vddl": lambda sizes: build_passive("decap_vddl", sizes),
    "decap_vdd": lambda sizes: build_passive("decap_vdd", sizes),
    "coupling_cap": lambda sizes: build_passive("coupling_cap", sizes),
    "gate_bias_resistor": lambda sizes: build_passive("gate_bias_resistor", sizes),
    "reference_resistor": lambda sizes: build_passive("reference_resistor", sizes),
}


# ------------------------------------------------------------------------------
# Netlist-only cells and the top schematic
# ------------------------------------------------------------------------------
# These cells are laid out with the whole driver, so they have no GDS of their
# own yet. build/netlist/burst_driver.spice holds their subcircuits ahead of the
# top schematic, driver/burst_driver.spice; signoff takes the drawn cells'
# subcircuits from their own files.

NETLISTS = {
    "predriver":     lambda sizes: Predriver(sizes).netlist(),
    "replica_bias":  lambda sizes: ReplicaBias(sizes).netlist(),
    "level_shifter": lambda sizes: LevelShifter(sizes).netlist(),
    "power_down":    lambda sizes: PowerDown(sizes).netlist(),
    "carrier_detector": lambda sizes: CarrierDetector(sizes).netlist(),
    "gate_clamp":    lambda sizes: GateClamp(sizes).netlist(),
}


def top_schematic(sizes, path=TOP):
    with open(path) as handle:
        top = handle.read()
    return "\n".join(build(sizes) for build in NETLISTS.values()) + "\n" + top


def write_netlist(name, out, text):
    os.makedirs(os.path.join(out, "netlist"), exist_ok=True)
    with open(os.path.join(out, "netlist", f"{name}.spice"), "w") as handle:
        handle.write(f"* {name}.spice, written by driver/cells.py from driver/sizes.toml\n")
        handle.write(text)


def write(name, out, sizes):
    if name == "burst_driver":
        write_netlist(name, out, top_schematic(sizes))
        return
    layout, cell, netlist, _ = BUILDERS[name](sizes)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "netlist"), exist_ok=True)
    layout.write(os.path.join(out, "gds", f"{name}.gds"))
    write_netlist(name, out, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the driver's cells")
    parser.add_argument("cells", nargs="*", default=sorted(BUILDERS) + ["burst_driver"])
    parser.add_argument("--out", default=os.path.join(ROOT, "build"))
    parser.add_argument("--sizes", default=SIZES)
    args = parser.parse_args(argv)
    unknown = sorted(set(args.cells) - set(BUILDERS) - {"burst_driver"})
    if unknown:
        parser.error(f"unknown cell(s) {unknown}")
    sizes = load_sizes(args.sizes)
    for name in args.cells:
        write(name, args.out, sizes)
        print(f"built {name}")


if __name__ == "__main__":
    main()
