# ------------------------------------------------------------------------------
# driver/bias.py
# Replica bias, level shifter, power-down and RB clamp netlists
# ------------------------------------------------------------------------------

from canstack import logic, spice
from canstack.mirror import Mirror


def stack_width(sizes, polarity, part):
    """Total width in um of one side's PART at the multiplier of SIZES."""
    return sizes[f"stack_{polarity}"][part]["width"] * int(sizes.get("multiplier", 1))


def mirror_fingers(sizes):
    """Finger count of each bias_mirror branch, by drain net."""
    return mirror_fingers_of(sizes["bias_mirror"])


def rppd_chain(prefix, plus, minus, body, width, length, units):
    """UNITS rppd units in series from PLUS to MINUS."""
    if units < 1:
        raise ValueError(f"{prefix} needs one unit or more, not {units}")
    nets = [plus] + [f"{prefix}{index}" for index in range(1, units)] + [minus]
    return [spice.rppd(f"{prefix}{index + 1}", nets[index], nets[index + 1], body, width, length)
            for index in range(units)]


def mirror_fingers_of(table):
    """Finger count of each bias_mirror branch, by drain net, from the mirror's table."""
    mirror = Mirror("bias_mirror", table["device"], table["finger_width"], table["length"],
                    table["fingers"], [(net, int(ratio)) for net, ratio in table["branches"]])
    return {net: sum(row.letters.count(letter) for row in mirror.rows) * mirror.rows[0].fingers
            for letter, net, _ in mirror.branches}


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
    """VCN and VCP replicas with fast charge, MUTE-gated bleeders and the VBP generator."""

    name  = "replica_bias"
    ports = ["VDD", "VDDB", "VDDLG", "VSS", "REF", "MUTE", "MUTEHB", "ENH", "PREH", "PREHB",
             "DREP", "DREPB", "VCN", "VCP", "VBP", "XNA", "XNB", "XPA", "XPB"]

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

        # reference and mirror, on the switched supply
        lines += ["XREF VDDB REF reference_resistor",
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

        lines += self.fast_charge()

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
        lines.append(spice.rppd("RT", "VDDB", "VP", "VSS", unit[0], unit[1] * vbp["feedback_units"]))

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

        # op-amp off with EN low; a floating AO could turn MAO on and feed VDDLG through RF and RG
        off = table["power_down"]
        lines.append(spice.mos("MAOFF", "AO", "ENH", "VDD", "VDD", "pmosHV", off["amp_width"], off["amp_length"]))
        return lines

    def fast_charge(self):
        """Copies 30 times wider at 30 times the current, switched onto their nodes during PRE.

        REF and ICN carry a few pF of mirror gates, which their own 10 uA
        branches charge only in about 150 ns, so the mirror diodes get fast
        sections as well as the replicas. A mirror 30 times wider would add to
        that load, so each section is fed through its own rppd resistor,
        scaled from reference_resistor for the node's level.
        """
        table = self.table
        fast_n, fast_p = table["fast_n"], table["fast_p"]
        fast_ref, fast_icn = table["fast_ref"], table["fast_icn"]
        replica_n, replica_p = table["replica_n"], table["replica_p"]
        mirror, mirror_p = self.mirror, table["mirror_p"]
        source_p = table["source_p"]
        diode_fingers = mirror_fingers_of(self.mirror)["IREF"]
        lines = []

        # REF: a mirror diode of its own, joined to REF through a pass switch
        lines += [
            spice.mos("MFRS", "FRS", "PREHB", "VDD", "VDD", "pmosHV", fast_ref["switch_width"], fast_ref["switch_p_length"]),
            spice.rppd("RFR", "FRS", "FRD", "VSS", fast_ref["feed_width"], fast_ref["feed_length"]),
            spice.mos("MFRD", "FRD", "FRD", "VSS", "VSS", mirror["device"], mirror["finger_width"], mirror["length"],
                      1, diode_fingers * fast_ref["scale"]),
            spice.mos("MFRP", "REF", "PREH", "FRD", "VSS", "nmosHV", fast_ref["switch_width"], fast_ref["switch_n_length"]),
        ]

        # ICN: a pMOS mirror diode of its own, sunk to VSS
        lines += [
            spice.mos("MFID", "FID", "FID", "VDD", "VDD", mirror_p["device"], mirror_p["finger_width"],
                      mirror_p["length"], 1, mirror_p["diode"] * fast_icn["scale"]),
            spice.mos("MFIP", "ICN", "PREHB", "FID", "VDD", "pmosHV", fast_icn["switch_width"], fast_icn["switch_p_length"]),
            spice.rppd("RFI", "FID", "FIS", "VSS", fast_icn["feed_width"], fast_icn["feed_length"]),
            spice.mos("MFIS", "FIS", "PREH", "VSS", "VSS", "nmosHV", fast_icn["switch_width"], fast_icn["switch_n_length"]),
        ]

        # VBP held at VDD, from where the op-amp brings it down in Settle
        lines.append(spice.mos("MFVB", "VBP", "PREHB", "VDD", "VDD", "pmosHV", fast_icn["switch_width"],
                               fast_icn["switch_p_length"]))

        # VCN: feed from VDD, replica onto VDDLG
        lines += [
            spice.mos("MFNS", "FNS", "PREHB", "VDD", "VDD", "pmosHV", fast_n["switch_width"], fast_n["switch_p_length"]),
            spice.rppd("RFN", "FNS", "VCN", "VSS", fast_n["feed_width"], fast_n["feed_length"]),
            spice.mos("MFND", "VCN", "PREH", "FND", "VSS", "nmosHV", fast_n["switch_width"], fast_n["switch_n_length"]),
            spice.mos("MRNF", "FND", "VCN", "VDDLG", "VSS", replica_n["device"], replica_n["finger_width"],
                      replica_n["length"], 1, replica_n["fingers"] * fast_n["scale"]),
        ]

        # VCP: sink to VSS, replica from its own source string
        units = source_p["units"]
        lines += rppd_chain("RSF", "VDD", "SPF", "VSS", source_p["width"] * fast_p["scale"], source_p["length"], units)
        lines += [
            spice.mos("MRPF", "FPD", "VCP", "SPF", "VDD", replica_p["device"], replica_p["finger_width"],
                      replica_p["length"], 1, replica_p["fingers"] * fast_p["scale"]),
            spice.mos("MFPD", "VCP", "PREHB", "FPD", "VDD", "pmosHV", fast_p["switch_width"], fast_p["switch_p_length"]),
            spice.rppd("RFP", "VCP", "FPS", "VSS", fast_p["feed_width"], fast_p["feed_length"]),
            spice.mos("MFPS", "FPS", "PREH", "VSS", "VSS", "nmosHV", fast_p["switch_width"], fast_p["switch_n_length"]),
        ]
        return lines

    def netlist(self):
        return spice.subcircuit(self.name, self.ports, self.lines())


# ------------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------------

class LevelShifter:
    """Internal mute, EN and gated PRE, from VDDL to VDD on cross-coupled HV latches."""

    name  = "level_shifter"
    ports = ["EN", "MUTE", "PRE", "LOSS", "MUTEI", "ENB", "MUTEH", "MUTEHB", "ENH", "ENHB", "PREH", "PREHB",
             "VDD", "VDDL", "VSS"]

    def __init__(self, sizes):
        self.table = sizes["level_shifter"]

    def lines(self):
        table = self.table
        n_width, p_width, length = table["logic_n_width"], table["logic_p_width"], table["logic_length"]

        def inverter(name, output, data):
            return [spice.mos(f"{name}P", output, data, "VDDL", "VDDL", "pmos", p_width, length),
                    spice.mos(f"{name}N", output, data, "VSS", "VSS", "nmos", n_width, length)]

        lines = []

        # EN and its complement
        lines += inverter("MIE", "ENB", "EN")
        lines += inverter("MIEB", "ENI", "ENB")

        # ACTIVE = not (MUTE or not EN or LOSS), pMOS in series. ENB's pMOS
        # sits nearest the supply, because LOSS comes from the gated VDDL and
        # floats once EN is low.
        lines += [
            spice.mos("MNRP1", "NR1", "ENB", "VDDL", "VDDL", "pmos", 3 * p_width, length),
            spice.mos("MNRP2", "NR2", "MUTE", "NR1", "VDDL", "pmos", 3 * p_width, length),
            spice.mos("MNRP3", "ACTIVE", "LOSS", "NR2", "VDDL", "pmos", 3 * p_width, length),
            spice.mos("MNRN1", "ACTIVE", "ENB", "VSS", "VSS", "nmos", n_width, length),
            spice.mos("MNRN2", "ACTIVE", "MUTE", "VSS", "VSS", "nmos", n_width, length),
            spice.mos("MNRN3", "ACTIVE", "LOSS", "VSS", "VSS", "nmos", n_width, length),
        ]

        # MUTEI drives the MUTE gates of every drive, so it is buffered to the
        # sharp edge that the drives were sized with
        stages = table["mute_buffer"]
        if len(stages) % 2 == 0:
            raise ValueError("the MUTEI buffer needs an odd number of inverters")
        nets = ["ACTIVE"] + [f"MB{index}" for index in range(1, len(stages))] + ["MUTEI"]
        for index, width in enumerate(stages):
            p_finger, p_count = logic.fingers(2 * width)
            n_finger, n_count = logic.fingers(width)
            lines += [spice.mos(f"MIM{index}P", nets[index + 1], nets[index], "VDDL", "VDDL", "pmos",
                                p_finger, length, 1, p_count),
                      spice.mos(f"MIM{index}N", nets[index + 1], nets[index], "VSS", "VSS", "nmos",
                                n_finger, length, 1, n_count)]

        # PRE gated with EN
        lines += [
            spice.mos("MNDP1", "PREGB", "PRE", "VDDL", "VDDL", "pmos", p_width, length),
            spice.mos("MNDP2", "PREGB", "ENI", "VDDL", "VDDL", "pmos", p_width, length),
            spice.mos("MNDN1", "PREGB", "PRE", "NAND", "VSS", "nmos", 2 * n_width, length),
            spice.mos("MNDN2", "NAND", "ENI", "VSS", "VSS", "nmos", 2 * n_width, length),
        ]
        lines += inverter("MIP", "PREG", "PREGB")

        # one latch a signal: HIGH follows the first input
        for tag, asserted, released, high, low in (("M", "MUTEI", "ACTIVE", "MUTEH", "MUTEHB"),
                                                    ("E", "ENI", "ENB", "ENH", "ENHB"),
                                                    ("P", "PREG", "PREGB", "PREH", "PREHB")):
            lines += self.latch(tag, asserted, released, high, low)
        return lines

    def latch(self, tag, asserted, released, high, low):
        table = self.table
        inner_high, inner_low = f"HIGH{tag}", f"LOW{tag}"
        lines = [
            spice.mos(f"MLP1{tag}", inner_high, inner_low, "VDD", "VDD", "pmosHV", table["latch_width"], table["latch_length"]),
            spice.mos(f"MLP2{tag}", inner_low, inner_high, "VDD", "VDD", "pmosHV", table["latch_width"], table["latch_length"]),
            spice.mos(f"MLN1{tag}", inner_high, released, "VSS", "VSS", "nmosHV",
                      table["pulldown_width"], table["pulldown_length"]),
            spice.mos(f"MLN2{tag}", inner_low, asserted, "VSS", "VSS", "nmosHV",
                      table["pulldown_width"], table["pulldown_length"]),
        ]
        for name, output, data in ((f"MOB{tag}", low, inner_high), (f"MOH{tag}", high, inner_low)):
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
# Power-down path
# ------------------------------------------------------------------------------

class PowerDown:
    """Bias supply switch and the clamps that hold the bias nodes and VDDLG off while EN is low."""

    name  = "power_down"
    ports = ["VDD", "VDDB", "VSS", "ENH", "ENHB", "REF", "VCN", "VCP", "VDDLG"]

    def __init__(self, sizes):
        self.table = sizes["replica_bias"]["power_down"]

    def lines(self):
        table = self.table
        return [
            spice.mos("MSUP", "VDDB", "ENHB", "VDD", "VDD", "pmosHV", table["supply_width"], table["supply_length"]),
            spice.mos("MREF", "REF", "ENHB", "VSS", "VSS", "nmosHV", table["clamp_width"], table["clamp_n_length"]),
            spice.mos("MVCN", "VCN", "ENHB", "VSS", "VSS", "nmosHV", table["clamp_width"], table["clamp_n_length"]),
            spice.mos("MVCP", "VCP", "ENH", "VDD", "VDD", "pmosHV", table["clamp_width"], table["clamp_p_length"]),

            # VDDLG held at VSS, so that the pre-driver and the detector rest at
            # defined levels; a floating domain left ngspice without an
            # operating point at ff_cold. It is weak, because it fights the
            # gate device for the 10 ns that the device takes to turn off.
            spice.mos("MVDL", "VDDLG", "ENHB", "VSS", "VSS", "nmosHV", table["gated_width"], table["gated_length"]),
        ]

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


CELLS = {cell.name: cell for cell in (ReplicaBias, LevelShifter, PowerDown, GateClamp)}
