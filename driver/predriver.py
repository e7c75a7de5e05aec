# ------------------------------------------------------------------------------
# driver/predriver.py
# Pre-driver of the burst driver, netlist
# ------------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from canstack import spice  # noqa: E402
from canstack.logic import Logic  # noqa: E402

PORTS = ["RFINP", "RFINN", "MUTE", "ENH", "VDDL", "VDDLG", "VSS",
         "GNA", "GNB", "DPA", "DPB", "DREP", "DREPB"]
SIDES = {"A": "RFINP", "B": "RFINN"}


class Predriver:
    """Gated VDDL, the two drives of each side with MUTE, and the replica of DPA."""

    def __init__(self, sizes, name="predriver"):
        self.name = name
        self.table = sizes["predriver"]
        self.multiplier = int(sizes.get("multiplier", 1))
        table = self.table
        for key in ("fanout", "taper", "p_to_n", "coupling"):
            if not table[key] > 0:
                raise ValueError(f"predriver {key} must be positive, not {table[key]}")

        # loads at M
        mn1 = sizes["stack_n"]["switch"]["width"] * self.multiplier
        mp1 = sizes["stack_p"]["switch"]["width"] * self.multiplier
        self.loads = {"n": mn1, "p": table["coupling"] * mp1}
        self.widths = {kind: self._drive(kind) for kind in ("n", "p")}
        self.replica = self._replica()

    def _drive(self, kind):
        """Device widths of one drive (um): first gate, each device, and last inverter."""
        table = self.table
        series = table[f"drive_{kind}"]["series"]
        if not series > 0:
            raise ValueError(f"drive_{kind} series factor must be positive, not {series}")
        last_n = self.loads[kind] / table["fanout"] / (1 + table["p_to_n"])
        last_p = table["p_to_n"] * last_n
        first_n = last_n / table["taper"]
        first_p = last_p / table["taper"]
        if kind == "n":
            first_n *= series
        else:
            first_p *= series
        return {"first_n": first_n, "first_p": first_p, "last_n": last_n, "last_p": last_p}

    def _replica(self):
        table = self.table["replica"]
        if not table["scale"] >= 1:
            raise ValueError(f"replica scale must be 1 or more, not {table['scale']}")
        widths = {key: value / table["scale"] for key, value in self.widths["p"].items()}
        widths["first_p"] *= table["series_trim"]
        return widths

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def lines(self):
        logic = Logic("VDDLG", "VSS")
        gate = self.table["gate_device"]
        width = gate["width_per_m"] * self.multiplier
        count = round(width / gate["finger_width"])
        if count < 1 or abs(count * gate["finger_width"] - width) > 1e-6:
            raise ValueError(f"gate device {width} um is not a whole number of {gate['finger_width']} um fingers")

        # gated VDDL, its gate turned on through an rppd so that VDDLG rises over
        # about 10 ns: a faster rise rings the VDDL bond wire, and the drives
        # parking high kick each MP1 gate above VDD through CC. A MIM cap holds
        # the gate still at the carrier, which the rppd alone would let follow VDDLG.
        side = gate["gate_cap_side"]
        lines = [spice.rppd("RGATE", "ENH", "ENG", "VSS", gate["resistor_width"], gate["resistor_length"]),
                 spice.cap_cmim("CGATE", "ENG", "VSS", side, side),
                 spice.mos("GATE", "VDDL", "ENG", "VDDLG", "VSS", gate["device"], width,
                           gate["length"], count)]

        # mute
        mute = self.table["mute"]
        lines += logic.inverter("MUTE", "MUTE", "MUTEB", mute["width_n"], mute["width_p"])

        # drives
        for side, source in SIDES.items():
            n, p = self.widths["n"], self.widths["p"]
            lines += logic.nand(f"NAND{side}", [source, "MUTEB"], f"YN{side}", n["first_n"], n["first_p"])
            lines += logic.inverter(f"LASTN{side}", f"YN{side}", f"GN{side}", n["last_n"], n["last_p"])
            lines += logic.nor(f"NOR{side}", [source, "MUTE"], f"YP{side}", p["first_n"], p["first_p"])
            lines += logic.inverter(f"LASTP{side}", f"YP{side}", f"DP{side}", p["last_n"], p["last_p"])

        # replica of DPA, never muted
        replica, table = self.replica, self.table["replica"]
        lines += logic.nor("NORR", ["RFINP", "VSS"], "YR", replica["first_n"], replica["first_p"])
        lines += logic.inverter("LASTR", "YR", "DREP", replica["last_n"], replica["last_p"])
        lines += logic.gate_load("LOADR", "DREP", table["load_pmos_per_m"] * self.multiplier)
        lines += logic.gate_load("LOADRY", "YR", table["inner_load_pmos_per_m"] * self.multiplier)

        # complement of DREP, a mirror of the replica behind one light inverter,
        # its NAND2 slowing the edge that the replica's NOR2 slows
        mirror = {key.removesuffix("_per_m"): value * self.multiplier
                  for key, value in self.table["complement"].items()}
        lines += logic.inverter("COMPI", "RFINP", "RFINPB", mirror["first_n"], mirror["first_p"])
        lines += logic.nand("COMPG", ["RFINPB", "VDDLG"], "YC", mirror["gate_n"], mirror["gate_p"])
        lines += logic.inverter("COMPL", "YC", "DREPB", mirror["last_n"], mirror["last_p"])
        lines += logic.gate_load("COMPLOAD", "DREPB", mirror["load_pmos"])
        return lines

    def netlist(self):
        return spice.subcircuit(self.name, PORTS, self.lines())


if __name__ == "__main__":
    import tomllib
    with open(os.path.join(ROOT, "driver", "sizes.toml"), "rb") as handle:
        print(Predriver(tomllib.load(handle)).netlist(), end="")
