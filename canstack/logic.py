# ------------------------------------------------------------------------------
# canstack/logic.py
# CMOS gates of kit LV devices, netlist only
# ------------------------------------------------------------------------------

import math

from canstack import spice

LENGTH        = 0.13   # um, every gate device
FINGER_WIDEST = 5.0    # um


def fingers(width):
    """Finger width and count for WIDTH um, no finger wider than FINGER_WIDEST."""
    if not width > 0:
        raise ValueError(f"gate width must be positive, not {width}")
    count = max(1, math.ceil(width / FINGER_WIDEST - 1e-9))
    return round(width / count, 3), count


def _device(name, drain, gate, source, bulk, kind, width):
    finger, count = fingers(width)
    return spice.mos(name, drain, gate, source, bulk, kind, finger, LENGTH, 1, count)


def _check(name, nets):
    if not name or not all(nets):
        raise ValueError(f"gate {name!r} has an empty net: {nets}")


class Logic:
    """Gates between one supply and one ground, each device width in um given per gate."""

    def __init__(self, supply="VDD", ground="VSS"):
        if not supply or not ground or supply == ground:
            raise ValueError(f"logic needs two distinct rails, not {supply!r} and {ground!r}")
        self.supply = supply
        self.ground = ground

    def inverter(self, name, node_in, node_out, width_n, width_p):
        _check(name, [node_in, node_out])
        return [_device(f"{name}N", node_out, node_in, self.ground, self.ground, "nmos", width_n),
                _device(f"{name}P", node_out, node_in, self.supply, self.supply, "pmos", width_p)]

    def nand(self, name, inputs, node_out, width_n, width_p):
        """nMOS in series, the first input nearest the output."""
        _check(name, list(inputs) + [node_out])
        if len(inputs) < 2:
            raise ValueError(f"{name} needs two or more inputs")
        nodes = [node_out] + [f"{name}_S{index}" for index in range(1, len(inputs))] + [self.ground]
        lines = [_device(f"{name}N{index}", nodes[index], net, nodes[index + 1], self.ground, "nmos", width_n)
                 for index, net in enumerate(inputs)]
        lines += [_device(f"{name}P{index}", node_out, net, self.supply, self.supply, "pmos", width_p)
                  for index, net in enumerate(inputs)]
        return lines

    def nor(self, name, inputs, node_out, width_n, width_p):
        """pMOS in series, the first input nearest the output."""
        _check(name, list(inputs) + [node_out])
        if len(inputs) < 2:
            raise ValueError(f"{name} needs two or more inputs")
        nodes = [node_out] + [f"{name}_S{index}" for index in range(1, len(inputs))] + [self.supply]
        lines = [_device(f"{name}N{index}", node_out, net, self.ground, self.ground, "nmos", width_n)
                 for index, net in enumerate(inputs)]
        lines += [_device(f"{name}P{index}", nodes[index], net, nodes[index + 1], self.supply, "pmos", width_p)
                  for index, net in enumerate(inputs)]
        return lines

    def gate_load(self, name, node, width):
        """pMOS gate on NODE as a load, its channel and bulk on the supply."""
        _check(name, [node])
        return [_device(f"{name}P", self.supply, node, self.supply, self.supply, "pmos", width)]
