# ------------------------------------------------------------------------------
# driver/cells.py
# Builds the listed cells into build/gds and build/netlist
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack import kit  # noqa: E402
from canstack.mirror import Mirror  # noqa: E402
from canstack.rings import Ring  # noqa: E402
from canstack.stack import Device, Stack  # noqa: E402

SIZES = os.path.join(ROOT, "driver", "sizes.toml")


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


BUILDERS = {
    "stack_n": lambda sizes: build_stack("n", sizes),
    "stack_p": lambda sizes: build_stack("p", sizes),
    "ring_n": lambda sizes: build_ring("n", sizes),
    "ring_p": lambda sizes: build_ring("p", sizes),
    "bias_mirror": build_mirror,
}


def write(name, out, sizes):
    layout, cell, netlist, _ = BUILDERS[name](sizes)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "netlist"), exist_ok=True)
    layout.write(os.path.join(out, "gds", f"{name}.gds"))
    with open(os.path.join(out, "netlist", f"{name}.spice"), "w") as handle:
        handle.write(f"* {name}.spice, written by driver/cells.py from driver/sizes.toml\n")
        handle.write(netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the driver's cells")
    parser.add_argument("cells", nargs="*", default=sorted(BUILDERS))
    parser.add_argument("--out", default=os.path.join(ROOT, "build"))
    parser.add_argument("--sizes", default=SIZES)
    args = parser.parse_args(argv)
    unknown = sorted(set(args.cells) - set(BUILDERS))
    if unknown:
        parser.error(f"unknown cell(s) {unknown}")
    sizes = load_sizes(args.sizes)
    for name in args.cells:
        write(name, args.out, sizes)
        print(f"built {name}")


if __name__ == "__main__":
    main()
