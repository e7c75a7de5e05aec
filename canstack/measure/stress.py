# ------------------------------------------------------------------------------
# canstack/measure/stress.py
# Largest terminal voltages of the LV and HV devices
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

from canstack.measure import waveform
from canstack.measure.waveform import WaveformError

KINDS = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
KIT_PASSIVES = ("cap_cmim", "rppd", "rhigh", "rsil")
ELEMENTS     = "rclkv"          # primitive elements that carry no device stress
GROUND       = ("0", "gnd")
IGNORED      = (".param", ".model", ".option", ".options", ".temp")
PAIRS        = (("vgs", 1, 2), ("vgd", 1, 0), ("vgb", 1, 3), ("vds", 0, 2))   # d g s b
TOKEN        = re.compile(r"""(?:[^\s{'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")


class NetlistError(WaveformError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    body: list


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple        # vectors of d, g, s and b, None for ground

    @property
    def kind(self):
        return KINDS[self.model]


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    model: str
    pair: str
    time: float

    def describe(self):
        return (f"{self.volts:.4f} V {self.pair} of {self.device} ({self.model}) "
                f"at {self.time * 1e9:.4f} ns")


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def statements(text):
    """Logical lines of TEXT, lower case, with comments dropped and continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"(?:^|\s)(?:\$|;|//)", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
            continue
        joined.append((number, line))
    return [(number, tokens(line.lower())) for number, line in joined]


def tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def split_call(number, words):
    """Nodes and subcircuit name of an X line, parameters dropped."""
    positional = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"line {number}: instance {words[0]} has no nodes or no subcircuit")
    return positional[:-1], positional[-1]


def parse(text):
    """Subcircuits and global nets of netlist TEXT."""
    subckts = {}
    globals_ = set()
    current = None
    for number, words in statements(text):
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            if words[1] in subckts:
                raise NetlistError(f"line {number}: subcircuit {words[1]} defined twice")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subckt(words[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"line {number}: .ends {words[1]} closes {current.name}")
            subckts[current.name] = current
            current = None
        elif head == ".global":
            globals_.update(words[1:])
        elif head == ".end":
            break
        elif head.startswith("."):
            if head not in IGNORED:
                raise NetlistError(f"line {number}: cannot read {head}")
        elif head[0] == "x":
            split_call(number, words)
            if current is not None:
                current.body.append((number, words))
        elif head[0] not in ELEMENTS:
            raise NetlistError(f"line {number}: element {words[0]} is not a kit device "
                               "and cannot be judged for stress")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subckts, globals_


def instance(deck, name):
    """The instance line NAME of a bench DECK, continuations joined."""
    found = [words for number, words in statements(deck) if words[0] == name.lower()]
    if len(found) != 1:
        raise NetlistError(f"the deck has {len(found)} instances named {name}, not one")
    return " ".join(found[0])


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def devices(netlist, line):
    """Every LV and HV device under the instance LINE, with node vectors."""
    subckts, globals_ = parse(netlist)
    parsed = statements(line)
    if len(parsed) != 1 or not parsed[0][1][0].startswith("x"):
        raise NetlistError(f"not one instance line: {line!r}")
    number, words = parsed[0]
    nodes, cell = split_call(number, words)
    outer = [None if node in GROUND else node for node in nodes]
    found = []
    expand(subckts, globals_, cell, words[0], outer, found, ())
    return found


def expand(subckts, globals_, cell, path, outer, found, parents):
    if cell not in subckts:
        raise NetlistError(f"subcircuit {cell} of {path} is not in the netlist")
    if cell in parents:
        raise NetlistError(f"subcircuit {cell} instantiates itself")
    subckt = subckts[cell]
    if len(outer) != len(subckt.ports):
        raise NetlistError(f"{path} connects {len(outer)} nodes to {cell}, "
                           f"which has {len(subckt.ports)} ports")
    ports = dict(zip(subckt.ports, outer))

    def vector(node):
        if node in GROUND:
            return None
        if node in ports:
            return ports[node]
        if node in globals_:
            return node
        return f"{path}.{node}"

    for number, words in subckt.body:
        nodes, child = split_call(number, words)
        name = f"{path}.{words[0]}"
        if child in KINDS:
            if len(nodes) != 4:
                raise NetlistError(f"line {number}: {child} {words[0]} needs 4 nodes, "
                                   f"has {len(nodes)}")
            found.append(Device(name, child, tuple(vector(node) for node in nodes)))
        elif child in subckts:
            expand(subckts, globals_, child, name, [vector(node) for node in nodes], found,
                   parents + (cell,))
        elif child not in KIT_PASSIVES:
            raise NetlistError(f"line {number}: {words[0]} calls {child}, which is neither "
                               "defined in the netlist nor a kit MOS or passive")


def vectors(found):
    """Node vectors that the stress of FOUND reads."""
    return sorted({node for device in found for node in device.nodes if node is not None})


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def worst(table, found, start, stop):
    """Largest |Vgs|, |Vgd|, |Vgb| or |Vds| over START to STOP, for LV and for HV."""
    time = table["time"]
    points, _ = waveform.clip(time, time, start, stop)
    clipped = {None: np.zeros_like(points)}
    result = {}
    for device in found:
        for node in device.nodes:
            if node not in clipped:
                if node not in table:
                    raise WaveformError(f"the waveforms have no vector {node} "
                                        f"of {device.name}")
                clipped[node] = waveform.clip(time, table[node], start, stop)[1]
        volts = [clipped[node] for node in device.nodes]
        for pair, first, second in PAIRS:
            difference = np.abs(volts[first] - volts[second])
            index = int(np.argmax(difference))
            best = result.get(device.kind)
            if best is None or difference[index] > best.volts:
                result[device.kind] = Stress(float(difference[index]), device.name,
                                             device.model, pair, float(points[index]))
    for kind in ("lv", "hv"):
        if kind not in result:
            raise NetlistError(f"the netlist has no {kind.upper()} device")
    return result


def measure(cells, line, data, start, stop):
    """Worst stress under the instance LINE, from the netlist file CELLS and wrdata file DATA."""
    try:
        with open(cells) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {cells}: {error}")
    found = devices(text, line)
    return worst(waveform.read_table(data, vectors(found)), found, start, stop)


def figures(result):
    return {"lv_stress_v": result["lv"].volts, "hv_stress_v": result["hv"].volts}
