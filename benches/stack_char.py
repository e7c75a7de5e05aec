#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/stack_char.py
# Stack characterisation on both netlists
# ------------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure import stack  # noqa: E402


def main(argv):
    if len(argv) != 2 or argv[1] not in ("n", "p"):
        sys.exit("usage: stack_char.py n|p")
    polarity = argv[1]
    try:
        folder, header, netlist = (os.environ[key] for key in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"stack_char: {missing} is not set, run under signoff")

    # both views
    deck = os.path.join(ROOT, "benches", f"stack_char_{polarity}.sp")
    schematic = os.path.join(ROOT, "build", "netlist", f"stack_{polarity}.spice")
    try:
        schematic_view = stack.characterise(deck, header, schematic, os.path.join(folder, "schematic"))
        signoff_view = stack.characterise(deck, header, netlist, os.path.join(folder, "netlist"))
        ron_gap = stack.gap_pct(signoff_view["ron_ohm"], schematic_view["ron_ohm"])
        cout_gap = stack.gap_pct(signoff_view["cout_ff"], schematic_view["cout_ff"])
    except stack.MeasureError as error:
        sys.exit(f"stack_char: {error}")

    # figures
    print(f"ron_ohm = {signoff_view['ron_ohm']:.4f}")
    print(f"ron_schematic_ohm = {schematic_view['ron_ohm']:.4f}")
    print(f"ron_gap_pct = {ron_gap:.3f}")
    print(f"cout_ff = {signoff_view['cout_ff']:.3f}")
    print(f"cout_schematic_ff = {schematic_view['cout_ff']:.3f}")
    print(f"cout_gap_pct = {cout_gap:.3f}")
    print(f"xa_v = {signoff_view['xa_v']:.5f}")


if __name__ == "__main__":
    main(sys.argv)
