# ------------------------------------------------------------------------------
# canstack/stack.py
# Stacked LV switch and HV cascode, A and B interleaved
# ------------------------------------------------------------------------------

from canstack import draw, kit, spice
from canstack.fingers import FingerArray
from canstack.rings import Ring

# ------------------------------------------------------------------------------
# Layout constants (um)
# ------------------------------------------------------------------------------

ROW_GAP      = 1.20   # switch gate buses to cascode implants
RING_MARGIN  = 0.80   # drawn shapes to the ring's inner edge
RING_WIDTH   = 1.00
STRAP_WIDTH  = 1.00   # Metal3 straps of XA and XB
STRAPS_SIDE  = 3      # Metal3 straps per inner node


class Device:
    """One transistor of the stack, per side: total width, length, finger width, fingers per group."""

    def __init__(self, device, width, length, finger_width, fingers):
        self.device = device
        self.width = float(width)
        self.length = float(length)
        self.finger_width = float(finger_width)
        self.fingers = int(fingers)
        groups = self.width / (self.finger_width * self.fingers)
        if abs(groups - round(groups)) > 1e-6 or round(groups) < 1:
            raise ValueError(f"{device}: {width} um is not a whole number of "
                             f"{fingers} x {finger_width} um groups")
        self.groups = int(round(groups))


class Stack:
    """Output stack of one polarity: switch row below, cascode row above, ring around."""

    def __init__(self, polarity, switch, cascode, name=None):
        if polarity not in ("n", "p"):
            raise ValueError(f"unknown polarity {polarity!r}")
        expected = {"n": ("nmos", "nmosHV"), "p": ("pmos", "pmosHV")}[polarity]
        if (switch.device, cascode.device) != expected:
            raise ValueError(f"stack_{polarity} needs {expected}, not {(switch.device, cascode.device)}")
        self.polarity = polarity
        self.name = name or f"stack_{polarity}"
        self.rail = "VSS" if polarity == "n" else "VDD"
        self.bias = "VCN" if polarity == "n" else "VCP"
        self.ports = ["OUTA", "OUTB", "GA", "GB", self.bias, self.rail, "XA", "XB"]
        self.switch = FingerArray(
            switch.device, switch.finger_width, switch.length, switch.fingers, "AB" * switch.groups,
            {"A": ("GA", "XA", self.rail), "B": ("GB", "XB", self.rail)}, bulk=self.rail,
            band_order=[self.rail, "XA", "XB"])
        self.cascode = FingerArray(
            cascode.device, cascode.finger_width, cascode.length, cascode.fingers, "AB" * cascode.groups,
            {"A": (self.bias, "OUTA", "XA"), "B": (self.bias, "OUTB", "XB")}, bulk=self.rail,
            band_order=["XA", "XB", "OUTA", "OUTB"])
        self.ring = None

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist(self):
        prefix = "MN" if self.polarity == "n" else "MP"
        lines = self.switch.netlist_lines(prefix + "1") + self.cascode.netlist_lines(prefix + "2")
        return spice.subcircuit(self.name, self.ports, lines)

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        switch_width = self.switch.width()
        cascode_width = self.cascode.width()
        width = max(switch_width, cascode_width)
        span = (-0.5, width + 0.5)

        low = self.switch.place(cell, y=0.0, x=(width - switch_width) / 2, band_span=span)
        cascode_y = low["top"] + ROW_GAP + 0.62
        high = self.cascode.place(cell, y=draw.snap(cascode_y), x=(width - cascode_width) / 2, band_span=span)

        self._straps(cell, low, high)

        # ring, tied to the rail band on both sides
        inner = (span[0] - RING_MARGIN, low["bottom"] - RING_MARGIN, span[1] + RING_MARGIN, high["top"] + RING_MARGIN)
        inner = tuple(draw.snap(v) for v in inner)
        self.ring = Ring("p" if self.polarity == "n" else "n", inner, RING_WIDTH, net=self.rail)
        self.ring.place(cell)
        self.ring.tie(cell, *low["bands"][self.rail])

        # port labels on the bands and buses
        x_label = span[0] + 0.3
        for net, (y0, y1) in ((self.rail, low["bands"][self.rail]), ("OUTA", high["bands"]["OUTA"]),
                              ("OUTB", high["bands"]["OUTB"]), ("GA", low["buses"]["GA"]),
                              ("GB", low["buses"]["GB"]), (self.bias, high["buses"][self.bias]),
                              ("XA", low["bands"]["XA"]), ("XB", low["bands"]["XB"])):
            draw.label(cell, "Metal2", net, x_label, draw.snap((y0 + y1) / 2))
        self.geometry = {"switch": low, "cascode": high, "ring": self.ring.outer}
        return cell

    def _straps(self, cell, low, high):
        """Metal3 straps joining the XA and XB bands of the two rows."""
        left = max(low["left"], high["left"])
        right = min(low["right"], high["right"])
        count = 2 * STRAPS_SIDE
        pitch = (right - left) / count
        margin = kit.rule("V1_c1")
        for index in range(count):
            net = "XA" if index % 2 == 0 else "XB"
            centre = draw.snap(left + (index + 0.5) * pitch)
            x0, x1 = centre - STRAP_WIDTH / 2, centre + STRAP_WIDTH / 2
            bottom, top = low["bands"][net], high["bands"][net]
            draw.rect(cell, "Metal3", x0, bottom[0], x1, top[1])
            for y0, y1 in (bottom, top):
                draw.cut_array(cell, "Via2", x0, y0, x1, y1, margin=margin)
