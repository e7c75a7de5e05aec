# ------------------------------------------------------------------------------
# driver/bias.py
# Replica bias, MUTE level shifter and RB clamp netlists
# ------------------------------------------------------------------------------

from canstack import spice
from canstack.mirror import Mirror


def stack_width(sizes, polarity, part):
    """Total width in um of one side's PART at the multiplier of SIZES."""
    return sizes[f"stack_{polarity}"][part]["width"] * int(sizes.get("multiplier", 1))


def mirror_fingers(sizes):
    """Finger count of each bias_mirror branch, by drain net."""
    table = sizes["bias_mirror"]
    mirror = Mirror("bias_mirror", table["device"], table["finger_width"], table["length"],
                    table["fingers"], [(net, int(ratio)) for net, ratio in table["branches"]])
    return {net: sum(row.letters.count(letter) for row in mirror.rows) * mirror.rows[0].fingers
            for letter, net, _ in mirror.branches}


def rppd_chain(prefix, plus, minus, body, width, length, units):
    """UNITS rppd units in series from PLUS to MINUS."""
    if units < 1:
        raise ValueError(f"{prefix} needs one unit or more, not {units}")
    nets = [plus] + [f"{prefix}{index}" for index in range(1, units)] + [minus]
    return [spice.rppd(f"{prefix}{index + 1}", nets[index], nets[index + 1], body, width, length)
            for index in range(units)]


def whole(name, value):
    """VALUE rounded to a finger count, which must come out at one or more."""
    count = round(value)
    if count < 1 or abs(count - value) > 0.01 * value:
        raise ValueError(f"{name} needs {value:.3f} fingers, not a whole number")
    return count


# ------------------------------------------------------------------------------
# Replica bias
# ------------------------------------------------------------------------------

class ReplicaBias:
    """VCN and VCP replicas, MUTE-gated bleeders and the VBP generator."""

    name  = "replica_bias"
    ports = ["VDD", "VDDLG", "VSS", "MUTE", "MUTEHB", "EN", "PRE", "DREP", "DREPB",
             "VCN", "VCP", "VBP", "XNA", "XNB", "XPA", "XPB"]

    def __init__(self, sizes):
        table = sizes["replica_bias"]
        self.table = table
        self.mirror = sizes["bias_mirror"]
        fingers = mirror_fingers(sizes)
        ratio = {net: count / fingers["IREF"] for net, count in fingers.items()}

        # replica currents in units of the reference
        mirror_p = table["mirror_p"]
        self.current_n = ratio["ICN"] * mirror_p["feed"] / mirror_p["diode"]
        self.current_p = ratio["ICP"]
        self.width_n = table["replica_n"]["finger_width"] * table["replica_n"]["fingers"]
        self.width_p = table["replica_p"]["finger_width"] * table["replica_p"]["fingers"]

        # bleeders at the replicas' current per um
        self.bleed_n = self.current_n * stack_width(sizes, "n", "cascode") / self.width_n
        self.bleed_p = self.current_p * stack_width(sizes, "p", "cascode") / self.width_p
        self.sink_fingers = whole("bleeder_n", fingers["IREF"] * self.bleed_n)
        self.source_fingers = whole("bleeder_p", mirror_p["diode"] * self.bleed_p / ratio["ICN"])

    def lines(self, sense="VN"):
        """Body of the cell; SENSE names the net on the op-amp's inverting gate."""
        table = self.table
        mirror_p = table["mirror_p"]
        replica_n = table["replica_n"]
        replica_p = table["replica_p"]
        source_p = table["source_p"]
        vbp = table["vbp"]
        lines = []

        # reference and mirror
        lines += ["XREF VDD REF reference_resistor",
                  "XMIR REF ICN VCP TAIL VSS bias_mirror"]

        # VCN replica, fed from VDD through a pMOS mirror of ICN
        lines += [
            spice.mos("MPD", "ICN", "ICN", "VDD", "VDD", mirror_p["device"],
                      mirror_p["finger_width"], mirror_p["length"], 1, mirror_p["diode"]),
            spice.mos("MPF", "VCN", "ICN", "VDD", "VDD", mirror_p["device"],
                      mirror_p["finger_width"], mirror_p["length"], 1, mirror_p["feed"]),
            spice.mos("MRN", "VCN", "VCN", "VDDLG", "VSS", replica_n["device"],
                      replica_n["finger_width"], replica_n["length"], 1, replica_n["fingers"]),
        ]

        # VCP replica, its source VDDL below VDD on an rppd chain
        lines += rppd_chain("RS", "VDD", "SP", "VSS", source_p["width"], source_p["length"],
                            source_p["units"])
        lines.append(spice.mos("MRP", "VCP", "VCP", "SP", "VDD", replica_p["device"],
                               replica_p["finger_width"], replica_p["length"], 1, replica_p["fingers"]))

        # bleeders, on while muted; the switches sit on the drain side, so their
        # resistance takes nothing from the mirror's gate-source voltage
        sink = table["bleeder_n"]
        source = table["bleeder_p"]
        for side in ("A", "B"):
            lines += [
                spice.mos(f"MSN{side}", f"XN{side}", "MUTE", f"BN{side}", "VSS", "nmosHV",
                          sink["switch_width"], sink["switch_length"]),
                spice.mos(f"MBN{side}", f"BN{side}", "REF", "VSS", "VSS", self.mirror["device"],
                          self.mirror["finger_width"], self.mirror["length"], 1, self.sink_fingers),
                spice.mos(f"MBP{side}", f"BP{side}", "ICN", "VDD", "VDD", mirror_p["device"],
                          mirror_p["finger_width"], mirror_p["length"], 1, self.source_fingers),
                spice.mos(f"MSP{side}", f"XP{side}", "MUTEHB", f"BP{side}", "VDD", "pmosHV",
                          source["switch_width"], source["switch_length"]),
            ]

        # VBP input: two RC sections of DREP, then the input resistor. Each
        # resistor is written as one rppd of its units' total length, since a
        # chain of 118 units slowed the pout run at ff_hot by a factor of 15.
        unit = (vbp["unit_width"], vbp["unit_length"])
        inputs = sum(vbp["input_units"])
        sections = ["DREP", "VX1", "VX2", "VP"]
        for index, units in enumerate(vbp["input_units"]):
            lines.append(spice.rppd(f"RI{index + 1}", sections[index], sections[index + 1], "VSS", unit[0], unit[1] * units))
        for index in (1, 2):
            lines.append(spice.cap_cmim(f"CX{index}", f"VX{index}", "VSS", vbp["filter_width"], vbp["filter_length"]))
        lines.append(spice.rppd("RT", "VDD", "VP", "VSS", unit[0], unit[1] * vbp["feedback_units"]))

        # feedback from VBP and the VDDLG leg
        lines.append(spice.rppd("RF", "VBP", "VN", "VSS", unit[0], unit[1] * vbp["feedback_units"]))
        lines.append(spice.rppd("RG", "VDDLG", "VN", "VSS", unit[0], unit[1] * inputs))
        lines.append(spice.cap_cmim("CF", "VBP", "VN", vbp["lead_width"], vbp["lead_length"]))

        # op-amp, first stage on the IBP tail
        lines += [
            spice.mos("MAN", "AD", sense, "TAIL", "VSS", "nmosHV", vbp["pair_width"], vbp["pair_length"],
                      1, vbp["pair_fingers"]),
            spice.mos("MAP", "AO", "VP", "TAIL", "VSS", "nmosHV", vbp["pair_width"], vbp["pair_length"],
                      1, vbp["pair_fingers"]),
            spice.mos("MAD", "AD", "AD", "VDD", "VDD", "pmosHV", vbp["load_width"], vbp["load_length"],
                      1, vbp["load_fingers"]),
            spice.mos("MAL", "AO", "AD", "VDD", "VDD", "pmosHV", vbp["load_width"], vbp["load_length"],
                      1, vbp["load_fingers"]),
        ]

        # second stage and Miller compensation
        lines += [
            spice.mos("MAO", "VBP", "AO", "VDD", "VDD", "pmosHV", vbp["load_width"], vbp["load_length"],
                      1, vbp["output_fingers"]),
            spice.mos("MAS", "VBP", "REF", "VSS", "VSS", self.mirror["device"], self.mirror["finger_width"],
                      self.mirror["length"], 1, vbp["sink_fingers"]),
        ]
        lines.append(spice.rppd("RZ", "AO", "AZ", "VSS", unit[0], unit[1] * vbp["zero_units"]))
        lines.append(spice.cap_cmim("CM", "AZ", "VBP", vbp["miller_width"], vbp["miller_length"]))
        lines.append(spice.cap_cmim("CV", "VBP", "VDD", vbp["cap_width"], vbp["cap_length"]))
        return lines

    def netlist(self):
        return spice.subcircuit(self.name, self.ports, self.lines())


# ------------------------------------------------------------------------------
# MUTE level shifter
# ------------------------------------------------------------------------------

class LevelShifter:
    """MUTE or not EN, from VDDL to VDD, on a cross-coupled HV latch."""

    name  = "level_shifter"
    ports = ["EN", "MUTE", "MUTEH", "MUTEHB", "VDD", "VDDL", "VSS"]

    def __init__(self, sizes):
        self.table = sizes["level_shifter"]

    def lines(self):
        table = self.table
        n_width, p_width, length = table["logic_n_width"], table["logic_p_width"], table["logic_length"]

        def inverter(name, output, data):
            return [spice.mos(f"{name}P", output, data, "VDDL", "VDDL", "pmos", p_width, length),
                    spice.mos(f"{name}N", output, data, "VSS", "VSS", "nmos", n_width, length)]

        lines = []

        # MUTED = MUTE or not EN, on VDDL
        lines += inverter("MI1", "MUTEB", "MUTE")
        lines += [
            spice.mos("MNDP1", "MUTED", "EN", "VDDL", "VDDL", "pmos", p_width, length),
            spice.mos("MNDP2", "MUTED", "MUTEB", "VDDL", "VDDL", "pmos", p_width, length),
            spice.mos("MNDN1", "MUTED", "EN", "NAND", "VSS", "nmos", 2 * n_width, length),
            spice.mos("MNDN2", "NAND", "MUTEB", "VSS", "VSS", "nmos", 2 * n_width, length),
        ]
        lines += inverter("MI2", "ACTIVE", "MUTED")

        # latch on VDD: HIGH follows MUTED
        lines += [
            spice.mos("MLP1", "HIGH", "LOW", "VDD", "VDD", "pmosHV", table["latch_width"], table["latch_length"]),
            spice.mos("MLP2", "LOW", "HIGH", "VDD", "VDD", "pmosHV", table["latch_width"], table["latch_length"]),
            spice.mos("MLN1", "HIGH", "ACTIVE", "VSS", "VSS", "nmosHV",
                      table["pulldown_width"], table["pulldown_length"]),
            spice.mos("MLN2", "LOW", "MUTED", "VSS", "VSS", "nmosHV",
                      table["pulldown_width"], table["pulldown_length"]),
        ]

        # output inverters
        for name, output, data in (("MOB", "MUTEHB", "HIGH"), ("MOH", "MUTEH", "LOW")):
            lines += [
                spice.mos(f"{name}P", output, data, "VDD", "VDD", "pmosHV",
                          table["buffer_p_width"], table["buffer_p_length"]),
                spice.mos(f"{name}N", output, data, "VSS", "VSS", "nmosHV",
                          table["buffer_n_width"], table["buffer_n_length"]),
            ]
        return lines

    def netlist(self):
        return spice.subcircuit(self.name, self.ports, self.lines())


# ------------------------------------------------------------------------------
# RB clamp
# ------------------------------------------------------------------------------

class GateClamp:
    """Far end of RB on VDD while muted, on VBP in Transmit."""

    name  = "gate_clamp"
    ports = ["VDD", "VBP", "RBF", "MUTEH", "MUTEHB"]

    def __init__(self, sizes):
        self.table = sizes["gate_clamp"]

    def lines(self):
        table = self.table
        return [
            spice.mos("MCL", "RBF", "MUTEHB", "VDD", "VDD", "pmosHV", table["clamp_width"], table["clamp_length"]),
            spice.mos("MSW", "RBF", "MUTEH", "VBP", "VDD", "pmosHV", table["switch_width"], table["switch_length"]),
        ]

    def netlist(self):
        return spice.subcircuit(self.name, self.ports, self.lines())


CELLS = {cell.name: cell for cell in (ReplicaBias, LevelShifter, GateClamp)}
