# ------------------------------------------------------------------------------
# driver/detector.py
# Carrier-loss detector on the gated VDDL, netlist
# ------------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from canstack import spice  # noqa: E402
from canstack.logic import Logic  # noqa: E402

PORTS  = ["RFINP", "RFINN", "REF", "ENB", "VDDLG", "VSS", "LOSS"]
INPUTS = {"P": "RFINP", "N": "RFINN"}


class CarrierDetector:
    """LOSS while either RFIN input rests at one level, held briefly after it toggles again.

    Each input level has its own node, recharged by a pMOS while the input sits
    at that level and drained by a copy of the bias mirror's device. A node
    whose level does not come back for a few carrier periods falls below the
    NAND4's threshold and raises LOSS.
    """

    name = "carrier_detector"

    def __init__(self, sizes):
        self.table = sizes["carrier_detector"]
        self.mirror = sizes["bias_mirror"]

    def sink(self, name, node, fingers):
        mirror = self.mirror
        return spice.mos(name, node, "REF", "VSS", "VSS", mirror["device"], mirror["finger_width"],
                         mirror["length"], 1, fingers)

    def lines(self):
        table = self.table
        logic = Logic("VDDLG", "VSS")
        lines = []

        # one node a level of each input
        nodes = []
        for side, source in INPUTS.items():
            lines += logic.inverter(f"IN{side}", source, f"{source}B", table["input_n"], table["input_p"])
            for level, gate in (("H", f"{source}B"), ("L", source)):
                node = f"S{side}{level}"
                nodes.append(node)
                lines += [spice.mos(f"MC{side}{level}", node, gate, "VDDLG", "VDDLG", "pmos",
                                    table["charge_p"], 0.13),
                          self.sink(f"MD{side}{level}", node, table["sink_fingers"])]

        # any node low raises the raw loss, whose release the hold node stretches
        lines += logic.nand("SEEN", nodes, "RAW", table["nand_n"], table["nand_p"])
        lines += logic.inverter("RAWI", "RAW", "RAWB", table["input_n"], table["input_p"])
        lines += [spice.mos("MCH", "HOLD", "RAWB", "VDDLG", "VDDLG", "pmos", table["charge_p"], 0.13),
                  self.sink("MDH", "HOLD", table["hold_fingers"])]

        # REF's fall at power-down couples into the floating hold node through
        # the sink's gate-drain capacitance, about -0.4 V, so ENB clamps it to VSS
        lines.append(spice.mos("MRH", "HOLD", "ENB", "VSS", "VSS", "nmos", table["input_n"], 0.13))
        if table.get("hold_cap_side", 0) > 0:
            lines.append(spice.cap_cmim("CH", "HOLD", "VSS", table["hold_cap_side"], table["hold_cap_side"]))
        lines += logic.inverter("OUT1", "HOLD", "HOLDB", table["input_n"], table["input_p"])
        lines += logic.inverter("OUT2", "HOLDB", "LOSS", table["output_n"], table["output_p"])
        return lines

    def netlist(self):
        return spice.subcircuit(self.name, PORTS, self.lines())
