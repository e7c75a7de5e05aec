#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/passive_char.py
# Passive cell figures against their hand calculations
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack import kit  # noqa: E402
from canstack.measure import passive  # noqa: E402
from canstack.measure.stack import MeasureError  # noqa: E402
from canstack.mim import MimArray  # noqa: E402
from driver import cells  # noqa: E402

CAP_DECK = os.path.join(ROOT, "benches", "passive_cap.sp")
RES_DECK = os.path.join(ROOT, "benches", "passive_res.sp")


def report(name, measured, hand, unit):
    print(f"{name}_{unit} = {measured:.6g}")
    print(f"{name}_hand_{unit} = {hand:.6g}")
    print(f"{name}_gap_pct = {passive.gap(measured, hand):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="passive cell characterisation under signoff")
    parser.add_argument("cell")
    parser.add_argument("--with", dest="partner", help="capacitor cell whose schematic gives RB CC")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = (os.environ[key] for key in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"passive_char: {missing} is not set, run under signoff")

    try:
        sizes = cells.load_sizes()
        item = cells.passive(args.cell, sizes)
        sections = passive.corner_sections(header)

        # capacitors, with decap_vdd's series resistance
        if isinstance(item, (MimArray, cells.DampedDecap)):
            if args.partner:
                raise ValueError("--with belongs to a resistor cell")
            values = passive.capacitor(CAP_DECK, header, netlist, args.cell, item.ports, folder)
            capacitor = item if isinstance(item, MimArray) else item.capacitor
            report("cap", values["cap_pf"], 1e12 * capacitor.capacitance(sections["cap"]), "pf")
            if isinstance(item, cells.DampedDecap):
                report("esr", values["esr_ohm"], item.resistor.resistance(sections["res"]), "ohm")

        # resistors, with RB CC
        else:
            values = passive.resistor(RES_DECK, header, netlist, args.cell, item.ports, folder)
            resistance = values["res_kohm"]
            report("res", resistance, 1e-3 * item.resistance(sections["res"]), "kohm")
            if args.partner:
                partner = cells.passive(args.partner, sizes)
                if not isinstance(partner, MimArray):
                    raise ValueError(f"{args.partner} is not a capacitor cell")
                partner_folder = os.path.join(folder, args.partner)
                os.makedirs(partner_folder, exist_ok=True)
                schematic = os.path.join(partner_folder, f"{args.partner}.spice")
                with open(schematic, "w") as handle:
                    handle.write(partner.netlist(args.partner))
                coupling = passive.capacitor(CAP_DECK, header, schematic, args.partner, partner.ports,
                                             partner_folder)
                print(f"cc_pf = {coupling['cap_pf']:.6g}")
                print(f"rb_cc_ns = {resistance * coupling['cap_pf']:.6g}")
    except (MeasureError, kit.KitError, KeyError, ValueError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"passive_char: {args.cell}: {error}")


if __name__ == "__main__":
    main()
