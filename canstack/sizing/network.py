# ------------------------------------------------------------------------------
# canstack/sizing/network.py
# Bench load network: element values, impedances, netlist
# ------------------------------------------------------------------------------

import math
import os

import numpy as np
from scipy import optimize

from canstack.measure import stack as ngspice

F0           = 2.4e9
Q_INDUCTOR   = 10.0
R_SOURCE     = 50.0
TERMINATIONS = ("class_f", "linear")

# ------------------------------------------------------------------------------
# Fixed choices (ohm of reactance at f0 unless named otherwise)
# ------------------------------------------------------------------------------

SERIES_X      = 20.0   # series inductor of each side, which the class-F set tunes to 3 f0
K_HALVES      = 0.95   # coupling of the two primary halves, one centre-tapped winding
K_SECONDARY   = 0.80   # coupling of each primary half to the secondary
LINEAR_X      = 60.0   # linear set: 3 f0 shunt branch inductor
LINEAR_TUNE   = 2.85   # linear set: branch resonance in f0, below 3 so it is inductive at 3 f0
PRIMARY_SCALES = (0.3, 0.45, 0.6, 0.8, 1.0, 1.25)   # primary inductance over LSH, tried in turn
CENTRE_BLEED  = 1e6    # ohm, gives the centre tap a DC level
BOND_L        = 1e-9
BOND_R        = 0.1


class NetworkError(ValueError):
    pass


class Element:
    """One two-terminal element; an inductor carries its series resistance."""

    def __init__(self, name, kind, a, b, value, resistance=0.0):
        self.name = name
        self.kind = kind
        self.a = a
        self.b = b
        self.value = value
        self.resistance = resistance


class Network:
    """Odd-mode f0 load RL with a shunt inductance, even-mode 2 f0 short, odd-mode 3 f0 set.

    A transformer balun with a centre-tapped primary turns RL into R_SOURCE at
    RFOUT. Its primary inductance LSH, seen across the outputs, carries the
    current that swings the output capacitance in the dead time. Even-mode
    current meets only the leakage of the primary halves, and the centre tap goes
    to ground through the capacitor that makes the even-mode 2 f0 short. A series
    capacitor on each side blocks DC.
    """

    def __init__(self, rl, lsh, termination="class_f", f0=F0, q=Q_INDUCTOR):
        if termination not in TERMINATIONS:
            raise NetworkError(f"unknown termination {termination!r}, not one of {TERMINATIONS}")
        if not (math.isfinite(rl) and rl > 0):
            raise NetworkError(f"RL must be positive, got {rl}")
        if not (math.isfinite(lsh) and lsh > 0):
            raise NetworkError(f"shunt inductance must be positive, got {lsh}")
        if not (f0 > 0 and q > 0):
            raise NetworkError(f"bad f0 {f0} or Q {q}")
        self.rl = float(rl)
        self.lsh = float(lsh)
        self.termination = termination
        self.f0 = float(f0)
        self.q = float(q)
        self.omega = 2 * math.pi * self.f0
        self.elements = []
        self.couplings = []
        self._build()

    # --------------------------------------------------------------------------
    # Element values
    # --------------------------------------------------------------------------

    def _add(self, name, kind, a, b, reactance):
        if kind == "L":
            element = Element(name, "L", a, b, reactance / self.omega, reactance / self.q)
        else:
            element = Element(name, "C", a, b, 1 / (self.omega * reactance))
        self.elements.append(element)
        return element

    def element(self, name):
        return next(e for e in self.elements if e.name == name)

    def _build(self):
        tank = self.termination == "class_f"

        # series path of each side, tuned out at f0 by its DC block
        series_c = SERIES_X * (9 / 8 if tank else 1.0)
        for side, out in (("P", "OUTP"), ("N", "OUTN")):
            self._add(f"LS{side}", "L", out, f"S{side}", SERIES_X)
            if tank:
                self._add(f"C3{side}", "C", out, f"S{side}", 9 * SERIES_X)
            self._add(f"CS{side}", "C", f"S{side}", f"B{side}", series_c)

        # transformer balun; the primary halves start at LSH across the outputs,
        # less what the linear set's 3 f0 branch takes back at f0
        primary = self.lsh
        if not tank:
            branch_x = LINEAR_X * (LINEAR_TUNE ** 2 - 1)
            primary = 1 / (1 / self.lsh + self.omega / branch_x)
        half_x = self.omega * primary / (2 * (1 + K_HALVES))
        self._add("LPP", "L", "BP", "CT", half_x)
        self._add("LPN", "L", "CT", "BN", half_x)
        self._add("LSEC", "L", "SEC", "0", half_x)
        self._add("CSEC", "C", "SEC", "RFOUT", half_x)
        self.couplings = [("LPP", "LPN", K_HALVES), ("LPP", "LSEC", K_SECONDARY),
                          ("LPN", "LSEC", K_SECONDARY)]
        self._add("CCT", "C", "CT", "0", half_x)
        self.elements.append(Element("RCT", "R", "CT", "0", CENTRE_BLEED))

        # linear set: 3 f0 near short, inductive
        if not tank:
            self._add("L4", "L", "OUTP", "T4", LINEAR_X)
            self._add("C4", "C", "T4", "OUTN", LINEAR_TUNE ** 2 * LINEAR_X)

        self._match()
        self._tune_centre()

    def _match(self):
        """Primary, secondary and its series capacitor for Y_odd(f0) = 2/RL - j 2/(w0 LSH).

        Each primary scale gets the secondary and its capacitor that meet the target,
        and the scale of least loss is kept.
        """
        primaries = [self.element("LPP"), self.element("LPN")]
        secondary, tune = self.element("LSEC"), self.element("CSEC")
        target = np.array([2 / self.rl, -2 / (self.omega * self.lsh)])
        start_p, start_l, start_c = primaries[0].value, secondary.value, tune.value

        def set_primary(scale):
            for winding in primaries:
                winding.value = start_p * scale
                winding.resistance = self.omega * winding.value / self.q

        def residual(logs):
            secondary.value = start_l * math.exp(logs[0])
            secondary.resistance = self.omega * secondary.value / self.q
            tune.value = start_c * math.exp(logs[1])
            try:
                admittance = 1 / self.z_odd(self.f0)
            except np.linalg.LinAlgError:
                return [1e3, 1e3]
            return [(admittance.real - target[0]) / target[0],
                    (admittance.imag - target[1]) / abs(target[1])]

        best = None
        for scale in PRIMARY_SCALES:
            set_primary(scale)
            for guess in ([0.0, 0.0], [-1.0, 1.0], [1.0, -1.0], [-2.0, 2.0], [2.0, -2.0]):
                solution = optimize.least_squares(residual, guess, bounds=([-6, -6], [6, 6]),
                                                  xtol=1e-12, ftol=1e-12, gtol=1e-12).x
                if max(abs(value) for value in residual(solution)) < 1e-6:
                    share = self.transfer()
                    if best is None or share > best[0] + 1e-9:
                        best = (share, scale, solution)
                    break
        if best is None:
            raise NetworkError(f"no balun gives RL {self.rl:g} ohm with {self.lsh * 1e9:g} nH")
        set_primary(best[1])
        residual(best[2])

    def _tune_centre(self):
        """Sets CCT for the least even-mode impedance at 2 f0, with the whole network around it."""
        centre = self.element("CCT")
        start = centre.value

        def magnitude(log_scale):
            centre.value = start * math.exp(log_scale)
            return abs(self.z_even(2 * self.f0))

        result = optimize.minimize_scalar(magnitude, bounds=(math.log(0.01), math.log(100.0)),
                                          method="bounded", options={"xatol": 1e-8})
        if not result.success:
            raise NetworkError(f"centre-tap capacitor search failed: {result.message}")
        centre.value = start * math.exp(result.x)

    # --------------------------------------------------------------------------
    # Impedances by nodal analysis
    # --------------------------------------------------------------------------

    def nodes(self):
        names = []
        for element in self.elements:
            for node in (element.a, element.b):
                if node != "0" and node not in names:
                    names.append(node)
        return names

    def solve(self, frequency, currents, load=R_SOURCE):
        """Node voltages for CURRENTS (node to amperes) injected, RFOUT loaded by LOAD."""
        omega = 2 * math.pi * frequency
        names = self.nodes()
        index = {name: number for number, name in enumerate(names)}
        matrix = np.zeros((len(names), len(names)), dtype=complex)

        def stamp(a, b, admittance):
            for node in (a, b):
                if node != "0":
                    matrix[index[node], index[node]] += admittance
            if a != "0" and b != "0":
                matrix[index[a], index[b]] -= admittance
                matrix[index[b], index[a]] -= admittance

        inductors = [e for e in self.elements if e.kind == "L"]
        for element in self.elements:
            if element.kind == "C":
                stamp(element.a, element.b, 1j * omega * element.value)
            elif element.kind == "R":
                stamp(element.a, element.b, 1 / element.value)
        stamp("RFOUT", "0", 1 / load)

        # inductors with their mutual coupling: branch impedances, inverted, stamped through incidence
        position = {e.name: k for k, e in enumerate(inductors)}
        branch = np.diag([e.resistance + 1j * omega * e.value for e in inductors])
        for first, second, k in self.couplings:
            i, j = position[first], position[second]
            mutual = 1j * omega * k * math.sqrt(inductors[i].value * inductors[j].value)
            branch[i, j] = branch[j, i] = mutual
        incidence = np.zeros((len(names), len(inductors)))
        for k, element in enumerate(inductors):
            if element.a != "0":
                incidence[index[element.a], k] = 1
            if element.b != "0":
                incidence[index[element.b], k] = -1
        matrix += incidence @ np.linalg.inv(branch) @ incidence.T

        vector = np.zeros(len(names), dtype=complex)
        for node, current in currents.items():
            vector[index[node]] += current
        voltages = np.linalg.solve(matrix, vector)
        return {name: voltages[index[name]] for name in names}

    def z_odd(self, frequency):
        """Impedance of one side in the odd mode, half the differential impedance."""
        voltages = self.solve(frequency, {"OUTP": 1.0, "OUTN": -1.0})
        return (voltages["OUTP"] - voltages["OUTN"]) / 2

    def z_even(self, frequency):
        """Impedance of one side in the even mode: mean voltage over the current of each side."""
        voltages = self.solve(frequency, {"OUTP": 1.0, "OUTN": 1.0})
        return (voltages["OUTP"] + voltages["OUTN"]) / 2

    def transfer(self, frequency=None):
        """Share of the odd-mode input power that reaches the load at RFOUT."""
        frequency = frequency or self.f0
        voltages = self.solve(frequency, {"OUTP": 1.0, "OUTN": -1.0})
        power_in = (voltages["OUTP"] - voltages["OUTN"]).real
        return abs(voltages["RFOUT"]) ** 2 / R_SOURCE / power_in

    def even_to_load(self, frequency):
        """Load voltage per volt of even-mode drive, the balun's leak of even-mode signal."""
        even = self.solve(frequency, {"OUTP": 1.0, "OUTN": 1.0})
        return abs(even["RFOUT"]) / abs((even["OUTP"] + even["OUTN"]) / 2)

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist(self):
        lines = []
        for element in self.elements:
            if element.kind == "L":
                inner = f"{element.name}_R"
                lines.append(f"{element.name} {element.a} {inner} {element.value:.6g}")
                lines.append(f"R{element.name} {inner} {element.b} {element.resistance:.6g}")
            else:
                lines.append(f"{element.name} {element.a} {element.b} {element.value:.6g}")
        for number, (first, second, k) in enumerate(self.couplings, 1):
            lines.append(f"K{number} {first} {second} {k:g}")
        return lines

    def values(self):
        """Element name to value, rounded as the netlist writes it."""
        return {e.name: float(f"{e.value:.6g}") for e in self.elements}


def bond_wire_lines():
    return [f"LBOND PAD INNER {BOND_L:.6g}", f"RBOND INNER CHIP {BOND_R:.6g}"]


def deck_text(network, generator, comment_lines=()):
    """Text of benches/load_network.sp for NETWORK."""
    text = [f"* load_network.sp, generated by {generator}; do not edit",
            "* ------------------------------------------------------------------------------",
            "* benches/load_network.sp",
            "* Bench load network and supply bond wires",
            "* ------------------------------------------------------------------------------"]
    text += [f"* {line}" if line else "*" for line in comment_lines]
    text += ["", ".subckt load_network OUTP OUTN RFOUT"]
    text += network.netlist()
    text += [".ends load_network", "", ".subckt bond_wire PAD CHIP"]
    text += bond_wire_lines()
    text += [".ends bond_wire", ""]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# AC run of the written network
# ------------------------------------------------------------------------------

AC_FIGURES = ("zodd_f0_re", "zodd_f0_im", "zeven_f0_re", "zeven_f0_im", "zeven_2f0_re",
              "zeven_2f0_im", "zodd_3f0_re", "zodd_3f0_im", "zeven_3f0_re", "zeven_3f0_im",
              "transfer_f0")


def ac_run(network_text, deck_path, folder):
    """Impedances and power share of a network netlist from the AC deck at DECK_PATH."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "network.spice"), "w") as handle:
        handle.write(network_text)
    with open(deck_path) as handle:
        output = ngspice.run(handle.read(), folder, "network_ac")
    values = ngspice.figures(output, AC_FIGURES)
    return {"z_odd_f0": complex(values["zodd_f0_re"], values["zodd_f0_im"]),
            "z_even_f0": complex(values["zeven_f0_re"], values["zeven_f0_im"]),
            "z_even_2f0": complex(values["zeven_2f0_re"], values["zeven_2f0_im"]),
            "z_odd_3f0": complex(values["zodd_3f0_re"], values["zodd_3f0_im"]),
            "z_even_3f0": complex(values["zeven_3f0_re"], values["zeven_3f0_im"]),
            "transfer": values["transfer_f0"]}


def loss_db(transfer):
    if not 0 < transfer <= 1:
        raise NetworkError(f"power share {transfer} outside 0 to 1")
    return -10 * math.log10(transfer)
