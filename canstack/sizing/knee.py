# ------------------------------------------------------------------------------
# canstack/sizing/knee.py
# One point of the knee sweep: stacks and pre-driver into the bench network
# ------------------------------------------------------------------------------

import functools
import math
import os
import shutil
import tomllib

import numpy as np

from canstack import kit, spice
from canstack.measure import stack as ngspice
from canstack.measure import waveform
from canstack.sizing.network import Network, deck_text
from canstack.stack import Device, Stack

F0            = 2.4e9
WINDOW        = 8          # periods in each measurement window
PREROLL       = 5e-9       # s before the first window
MAX_STEP      = 1e-12      # s, transient step limit
EDGE          = 30e-12     # s, ideal input edges
BIAS_ALLOWANCE = 0.4e-3    # W, bias, VBP buffer and level shifters of the power budget
GROUP_FINGERS = 2
FINGER_WIDTHS = (10.0, 9.5, 9.0, 8.5, 8.0, 7.5)

# starting widths of one unit (um) at cascode ratio 1 and p to n ratio 1 (canstack Burst Driver
# Architecture, section 2.1, gives MP1 and MP2 at a p to n ratio of 2)
UNIT = {"MN1": 60.0, "MN2": 90.0, "MP1": 60.0, "MP2": 90.0}
LENGTH = {"MN1": 0.13, "MN2": 0.45, "MP1": 0.13, "MP2": 0.40}
KIND = {"MN1": "nmos", "MN2": "nmosHV", "MP1": "pmos", "MP2": "pmosHV"}

# pre-driver chains: STAGES inverters, each TAPER times the one before
STAGES       = 2
TAPER        = 3.0
FANOUT       = 1.5    # switch gate width over the last inverter's input width
CHAIN_P_TO_N = 2.0
CHAIN_FINGER = 5.0    # um, widest inverter finger
CC_PER_UM    = 8e-15  # F of coupling capacitor per um of MP1
K_NOMINAL    = 0.8    # coupling ratio the pMOS chain is sized for

MODELS  = ("cornerMOSlv.lib", "cornerMOShv.lib")
VECTORS = ("v(outp)", "v(outn)", "v(rfout)", "v(vdd)", "v(vss)", "v(vddlg)", "v(vcn)", "v(vcp)",
           "v(gna)", "v(gnb)", "v(gpa)", "v(gpb)", "v(xna)", "v(xnb)", "v(xpa)", "v(xpb)",
           "i(vvdd)", "i(vvddl)", "i(voutp)", "i(voutn)", "i(vinpa)", "i(vinna)", "i(vinpb)",
           "i(vinnb)", "v(inpa)", "v(inna)", "v(inpb)", "v(innb)", "i(vgna)", "i(vgnb)", "i(vdpa)",
           "i(vdpb)", "i(vstkd)", "i(vstks)")


class SizingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def load_corners(path):
    """Corners of the specification: name to process, temp, vdd and vddl."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read corners from {path}: {error}")
    if table.get("kit") != kit.KIT:
        raise SizingError(f"{path} is for kit {table.get('kit')!r}, not {kit.KIT!r}")
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = {"process": entry["process"], "temp": float(entry["temp"]),
                                      "vdd": float(entry["vdd"]),
                                      "vddl": float(entry["params"]["vddl"]),
                                      "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"corner {entry.get('name')!r} in {path} is incomplete: {error}")
    if not corners:
        raise SizingError(f"{path} names no corner")
    return corners


def corner(corners, name):
    if name not in corners:
        raise SizingError(f"unknown corner {name!r}, not one of {sorted(corners)}")
    return corners[name]


def corner_text(corner, kit_root, passives=False):
    """Model sections, temperature and supplies of CORNER; PASSIVES adds rppd and cap_cmim."""
    libraries = [(library, f"mos_{corner['process']}") for library in MODELS]
    if passives:
        libraries += [("cornerRES.lib", f"res_{corner['res']}"), ("cornerCAP.lib", f"cap_{corner['cap']}")]
    lines = [f"* corner {corner['process']}, {corner['temp']:g} C"]
    for library, section in libraries:
        path = os.path.join(kit_root, "libs.tech", "ngspice", "models", library)
        if not os.path.isfile(path):
            raise SizingError(f"model library not found: {path}")
        lines.append(f".lib {path} {section}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}",
              f".param vddl={corner['vddl']:g}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def unit_widths(cascode, p_to_n):
    """Device widths of one unit, each a whole number of two-finger groups."""
    if not (cascode > 0 and p_to_n > 0):
        raise SizingError(f"ratios must be positive: cascode {cascode}, p to n {p_to_n}")
    target = {"MN1": UNIT["MN1"], "MN2": UNIT["MN2"] * cascode,
              "MP1": UNIT["MP1"] * p_to_n, "MP2": UNIT["MP2"] * cascode * p_to_n}
    sizes = {}
    for name, width in target.items():
        best = None
        for finger in FINGER_WIDTHS:
            groups = max(1, round(width / (GROUP_FINGERS * finger)))
            drawn = groups * GROUP_FINGERS * finger
            key = (round(abs(drawn - width), 6), -finger)
            if best is None or key < best[0]:
                best = (key, drawn, finger)
        sizes[name] = {"width": round(best[1], 3), "finger_width": best[2]}
    return sizes


def stacks(units, multiplier):
    """Netlists of stack_n and stack_p at MULTIPLIER units."""
    if multiplier < 1 or int(multiplier) != multiplier:
        raise SizingError(f"multiplier must be a whole number of 1 or more, not {multiplier}")

    def device(name):
        unit = units[name]
        return Device(KIND[name], unit["width"] * multiplier, LENGTH[name],
                      unit["finger_width"], GROUP_FINGERS)

    return (Stack("n", device("MN1"), device("MN2")).netlist()
            + Stack("p", device("MP1"), device("MP2")).netlist())


def chain_widths(load_width, stages=None, taper=None, fanout=None):
    """nMOS widths of the inverters, first to last, for a gate load of LOAD_WIDTH um."""
    stages = stages or STAGES
    last = load_width / (fanout or FANOUT) / (1 + CHAIN_P_TO_N)
    return [last / (taper or TAPER) ** (stages - 1 - index) for index in range(stages)]


def _inverter(name, node_in, node_out, width_n):
    lines = []
    for kind, width, rail in (("nmos", width_n, "VSS"), ("pmos", CHAIN_P_TO_N * width_n, "VDDL")):
        count = max(1, math.ceil(width / CHAIN_FINGER - 1e-9))
        finger = round(width / count, 2)
        lines.append(spice.mos(f"{name}{kind[0].upper()}", node_out, node_in, rail, rail,
                               kind, finger, 0.13, 1, count))
    return lines


def predriver(mp1_width, mn1_width, fanout=None):
    """Tapered inverter chains driving MN1 directly and MP1 through CC."""
    text = []
    for name, load in (("chain_n", mn1_width), ("chain_p", K_NOMINAL * mp1_width)):
        lines = []
        widths = chain_widths(load, fanout=fanout)
        nodes = ["IN"] + [f"S{index + 1}" for index in range(len(widths) - 1)] + ["OUT"]
        for index, width in enumerate(widths):
            lines += _inverter(f"I{index + 1}", nodes[index], nodes[index + 1], width)
        text.append(spice.subcircuit(name, ["IN", "OUT", "VDDL", "VSS"], lines))
    return "".join(text)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def network(rl, lsh_nh, termination):
    """The network of a point; points that share RL, LSH and the set share one."""
    return Network(rl, lsh_nh * 1e-9, termination, F0)


class Point:
    """Sizes, timing and network of one run."""

    def __init__(self, multiplier, cascode, p_to_n, dead_ps, rl, lsh_nh, termination="class_f",
                 fanout=FANOUT):
        self.multiplier = multiplier
        self.cascode = cascode
        self.p_to_n = p_to_n
        self.dead_ps = dead_ps
        self.rl = rl
        self.lsh_nh = lsh_nh
        self.termination = termination
        self.fanout = fanout
        if not 10 <= dead_ps <= 1e12 / F0 / 2 - EDGE * 1e12 - 10:
            raise SizingError(f"dead time {dead_ps} ps leaves no on-time at {F0 / 1e9:g} GHz")
        self.units = unit_widths(cascode, p_to_n)
        self.network = network(rl, lsh_nh, termination)

    def width(self, name):
        return self.units[name]["width"] * self.multiplier

    def key(self):
        return (f"M{self.multiplier}_c{self.cascode:g}_pn{self.p_to_n:g}_d{self.dead_ps:g}"
                f"_rl{self.rl:g}_l{self.lsh_nh:g}_f{self.fanout:g}_{self.termination}")

    def params(self):
        cc = CC_PER_UM * self.width("MP1")
        return "\n".join([
            f".param f0={F0:g}", f".param dead={self.dead_ps:g}p", f".param edge={EDGE * 1e12:g}p",
            f".param mult={self.multiplier}", f".param cc={cc:.6g}",
            f".param preroll={PREROLL:g}", f".param window={WINDOW}", f".param tmax={MAX_STEP:g}",
        ]) + "\n"


def prepare(point, corner, kit_root, folder):
    """Writes the run folder of POINT at CORNER."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    files = {
        "corner.spice": corner_text(corner, kit_root),
        "point.spice": point.params(),
        "stacks.spice": stacks(point.units, point.multiplier),
        "predriver.spice": predriver(point.width("MP1"), point.width("MN1"), point.fanout),
        "network.spice": deck_text(point.network, "canstack/sizing/knee.py"),
    }
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


def _deck(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SizingError(f"cannot read deck {path}: {error}")


def output_capacitance(folder, deck):
    """Cout of one side (fF) with VCN and VCP, from the capacitance DECK in a prepared FOLDER."""
    output = ngspice.run(_deck(deck), folder, "cout")
    values = ngspice.figures(output, ("cout_ff", "vcn_v", "vcp_v"))
    ngspice.positive("cout_ff", values["cout_ff"])
    return values


def simulate(folder, deck):
    output = ngspice.run(_deck(deck), folder, "point")
    if "point done" not in output:
        raise SizingError(f"transient in {folder} did not finish")
    return waveform.read_table(os.path.join(folder, "waves.txt"), VECTORS)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window_powers(table, corner, start, stop):
    """Mean powers (W) over one window."""
    time = table["time"]

    def avg(values):
        return waveform.mean(time, values, start, stop)

    powers = {
        "load": avg(table["v(rfout)"] ** 2) / 50.0,
        "net": avg(table["v(outp)"] * table["i(voutp)"] + table["v(outn)"] * table["i(voutn)"]),
        "vdd": -corner["vdd"] * avg(table["i(vvdd)"]),
        "vddl": -corner["vddl"] * avg(table["i(vvddl)"]),
        "inputs": -sum(avg((table[f"v({n})"] - table["v(vss)"]) * table[f"i(v{n})"])
                       for n in ("inpa", "inna", "inpb", "innb")),
    }
    powers["stack_loss"] = avg(table["v(vdd)"] * table["i(vstkd)"] - table["v(vss)"] * table["i(vstks)"]) \
        - powers["net"]
    powers["total"] = powers["vdd"] + powers["vddl"] + powers["inputs"] + BIAS_ALLOWANCE
    return powers


def conduction_loss(table, start, stop, share=0.1):
    """Power lost across the stacks while an output rests within SHARE of VDD from a rail."""
    time = table["time"]
    vss, vdd = table["v(vss)"], table["v(vdd)"]
    loss = np.zeros_like(time)
    for out, current in (("v(outp)", "i(voutp)"), ("v(outn)", "i(voutn)")):
        level = (table[out] - vss) / (vdd - vss)
        drop = np.where(level < share, table[out] - vss, np.where(level > 1 - share, vdd - table[out], 0.0))
        loss += np.abs(drop * table[current])
    return waveform.mean(time, loss, start, stop)


def gate_power(table, corner, start, stop):
    """Power the last inverters draw from VDDL to charge the switch gates and CC."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    charge = 0.0
    for probe in ("i(vgna)", "i(vgnb)", "i(vdpa)", "i(vdpb)"):
        current = np.clip(table[probe], 0, None)
        charge += np.trapezoid(current[inside], time[inside])
    return corner["vddl"] * charge / (stop - start)


def knee(table, start, stop, share=10):
    """Output knee: how far each output stays from its rail, the SHARE percentile of its distance."""
    time = table["time"]
    period = 1 / F0
    periods = int(round((stop - start) / period))
    vss = waveform.resample(time, table["v(vss)"], F0, start, periods)
    vdd = waveform.resample(time, table["v(vdd)"], F0, start, periods)
    low, high = [], []
    for out in ("v(outp)", "v(outn)"):
        level = waveform.resample(time, table[out], F0, start, periods)
        low.append(np.percentile(level - vss, share))
        high.append(np.percentile(vdd - level, share))
    return {"vknee_n": float(np.mean(low)), "vknee_p": float(np.mean(high))}


def stress(table, start, stop):
    """Largest |Vgs|, |Vgd|, |Vds| of the LV switches and HV cascodes over START to STOP."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    v = {name: table[name][inside] for name in table if name.startswith("v(")}
    lv, hv = [], []
    for side, out in (("a", "v(outp)"), ("b", "v(outn)")):
        gn, gp = v[f"v(gn{side})"], v[f"v(gp{side})"]
        xn, xp = v[f"v(xn{side})"], v[f"v(xp{side})"]
        lv += [gn - v["v(vss)"], xn - v["v(vss)"], gn - xn,
               v["v(vdd)"] - gp, v["v(vdd)"] - xp, gp - xp]
        hv += [v["v(vcn)"] - xn, v["v(vcn)"] - v[out], v[out] - xn, v["v(vcn)"] - v["v(vss)"],
               v["v(vcp)"] - xp, v["v(vcp)"] - v[out], v[out] - xp, v["v(vdd)"] - v["v(vcp)"]]
    return {"lv_stress_v": float(max(np.max(np.abs(x)) for x in lv)),
            "hv_stress_v": float(max(np.max(np.abs(x)) for x in hv))}


def figures(table, corner):
    """Figures of one run: the second window, with the first for agreement."""
    period = 1 / F0
    first = (PREROLL, PREROLL + WINDOW * period)
    second = (first[1], first[1] + WINDOW * period)
    early = window_powers(table, corner, *first)
    late = window_powers(table, corner, *second)
    for name in ("load", "vdd", "total"):
        if not late[name] > 0:
            raise SizingError(f"{name} power is not positive: {late[name]}")

    time, load = table["time"], table["v(rfout)"]
    carrier = waveform.harmonic(time, load, F0, 1, *second)
    samples = waveform.resample(time, load, F0, second[0], WINDOW)
    load_fft = waveform.fft_mean_product(samples, samples) / 50.0
    result = {
        "pout_dbm": waveform.dbm(late["load"]),
        "pout_fft_dbm": waveform.dbm(load_fft),
        "p_net_mw": late["net"] * 1e3,
        "p_vdd_mw": late["vdd"] * 1e3,
        "p_vddl_mw": late["vddl"] * 1e3,
        "p_inputs_mw": late["inputs"] * 1e3,
        "p_gate_mw": gate_power(table, corner, *second) * 1e3,
        "stack_loss_mw": late["stack_loss"] * 1e3,
        "conduction_loss_mw": conduction_loss(table, *second) * 1e3,
        "network_loss_mw": (late["net"] - late["load"]) * 1e3,
        "efficiency_drain_pct": 100 * late["net"] / late["vdd"],
        "efficiency_total_pct": 100 * late["load"] / late["total"],
        "h2_dbc": waveform.dbc(waveform.harmonic(time, load, F0, 2, *second), carrier),
        "h3_dbc": waveform.dbc(waveform.harmonic(time, load, F0, 3, *second), carrier),
        "window_gap_db": abs(waveform.dbm(late["load"]) - waveform.dbm(early["load"])),
        "efficiency_gap_pct": abs(100 * late["load"] / late["total"]
                                  - 100 * early["load"] / early["total"]),
        "gate_low_v": float(np.min(table["v(gpa)"][(time >= second[0]) & (time <= second[1])])),
    }
    result.update(knee(table, *second))
    result.update(stress(table, first[0], second[1]))
    return result


def run(point, corner, kit_root, folder, decks):
    """Figures of POINT at CORNER, run in FOLDER with DECKS, the transient and the capacitance deck."""
    prepare(point, corner, kit_root, folder)
    result = figures(simulate(folder, decks[0]), corner)
    result.update({"cout_ff": output_capacitance(folder, decks[1])["cout_ff"]})
    return result
