# ------------------------------------------------------------------------------
# canstack/stack.py
# Stacked LV switch and HV cascode, A and B in columns
# ------------------------------------------------------------------------------

from canstack import draw, kit, spice
from canstack.fingers import FingerArray
from canstack.rings import Ring

# ------------------------------------------------------------------------------
# Layout constants (um)
# ------------------------------------------------------------------------------

COLUMN_GAP   = 1.00   # active to active between columns
BAND_REACH   = 0.20   # local bands beyond the column's widest group
ROW_GAP      = 1.20   # last switch track to cascode implants
RISER_SHARE  = 0.50   # inner-node strap and output riser, of the column width
BUS_GAP      = 1.00   # cascode tracks to the output buses
OUT_WIDTH    = 4.00   # TopMetal1 output buses
RING_MARGIN  = 0.80   # drawn shapes to the ring's inner edge
RING_WIDTH   = 1.00

# Metal2 tracks above the switch row, bottom up. A rail track lies between every
# pair of antiphase lines and between the outer lines and the rows. GB and the
# XA tie swing in phase, so they lie side by side.
SWITCH_TRACKS = ["rail_0", "GA", "rail_1", "GB", "XA", "rail_2", "XB", "rail_3"]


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
    """Output stack of one polarity in columns of switch and cascode, ABAB, ring around.

    Each column holds one switch group under one cascode group of the same
    side, joined by a short Metal3 strap on the inner node. The inner nodes of
    one side are tied into one net by a minimum-width Metal2 line, and the
    outputs run on TopMetal1.
    """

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
        self.columns = switch.groups

        # whole rows, for the netlist
        switch_nets = {"A": ("GA", "XA", self.rail), "B": ("GB", "XB", self.rail)}
        cascode_nets = {"A": (self.bias, "OUTA", "XA"), "B": (self.bias, "OUTB", "XB")}
        self.switch = FingerArray(
            switch.device, switch.finger_width, switch.length, switch.fingers, "AB" * switch.groups,
            switch_nets, bulk=self.rail, band_order=[self.rail, "XA", "XB"])
        self.cascode = FingerArray(
            cascode.device, cascode.finger_width, cascode.length, cascode.fingers, "AB" * cascode.groups,
            cascode_nets, bulk=self.rail, band_order=["XA", "XB", "OUTA", "OUTB"])

        # one column of each side, as drawn; a netlist alone may have rows of
        # other group counts, as the sizing study's do
        self.column = None
        if switch.groups == cascode.groups:
            self.column = {}
            for side in "AB":
                inner, output = switch_nets[side][1], cascode_nets[side][1]
                low = FingerArray(switch.device, switch.finger_width, switch.length, switch.fingers, side,
                                  {side: switch_nets[side]}, bulk=self.rail, band_order=[self.rail, inner],
                                  bus_order=SWITCH_TRACKS)
                high = FingerArray(cascode.device, cascode.finger_width, cascode.length, cascode.fingers,
                                   side, {side: cascode_nets[side]}, bulk=self.rail, band_order=[inner, output])
                self.column[side] = (low, high)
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

    def column_width(self):
        low, high = self.column["A"]
        return max(low.width(), high.width())

    def draw(self, layout):
        if self.column is None:
            raise ValueError(f"{self.name}: switch and cascode need as many groups each, one a column")
        cell = layout.create_cell(self.name)
        width = self.column_width()
        pitch = width + COLUMN_GAP
        sides = ["AB"[index % 2] for index in range(2 * self.columns)]
        lefts = [draw.snap(index * pitch) for index in range(len(sides))]
        span = (-BAND_REACH, draw.snap(lefts[-1] + width + BAND_REACH))

        # rows of columns
        low_width = self.column["A"][0].width()
        high_width = self.column["A"][1].width()
        lows, highs = [], []
        for side, left in zip(sides, lefts):
            low = self.column[side][0]
            lows.append(low.place(cell, y=0.0, x=draw.snap(left + (width - low_width) / 2),
                                  band_span=(left - BAND_REACH, left + width + BAND_REACH)))
        cascode_y = draw.snap(lows[0]["top"] + ROW_GAP + 0.62)
        for side, left in zip(sides, lefts):
            high = self.column[side][1]
            highs.append(high.place(cell, y=cascode_y, x=draw.snap(left + (width - high_width) / 2),
                                    band_span=(left - BAND_REACH, left + width + BAND_REACH)))
        for row in (lows, highs):
            _join_covers(cell, row)

        # output buses and the rail between them, on TopMetal1
        bus_bottom = draw.snap(highs[0]["top"] + BUS_GAP)
        space = kit.rule("TM1_b")
        buses = {"OUTA": (bus_bottom, bus_bottom + OUT_WIDTH)}
        buses["rail"] = (buses["OUTA"][1] + space, buses["OUTA"][1] + space + kit.rule("TM1_a"))
        buses["OUTB"] = (buses["rail"][1] + space, buses["rail"][1] + space + OUT_WIDTH)
        buses = {net: (draw.snap(y0), draw.snap(y1)) for net, (y0, y1) in buses.items()}

        # ring around everything
        inner = (span[0] - RING_MARGIN, lows[0]["bottom"] - RING_MARGIN,
                 span[1] + RING_MARGIN, buses["OUTB"][1] + RING_MARGIN)
        inner = tuple(draw.snap(v) for v in inner)
        self.ring = Ring("p" if self.polarity == "n" else "n", inner, RING_WIDTH, net=self.rail)
        self.ring.place(cell)

        self._rail(cell, lows, span)
        self._tracks(cell, lows, highs, span)
        ties = self._inner_nodes(cell, sides, lefts, width, lows, highs)
        self._outputs(cell, sides, lefts, width, highs, buses, span)
        if self.polarity == "p":
            self._well_tie(cell, lows, span)

        # port labels
        x_label = span[0] + 0.3
        tracks = lows[0]["tracks"]
        for net, (y0, y1) in ((self.rail, lows[0]["bands"][self.rail]), ("GA", tracks["GA"]),
                              ("GB", tracks["GB"]), (self.bias, highs[0]["tracks"][self.bias])):
            draw.label(cell, "Metal2", net, x_label, draw.snap((y0 + y1) / 2))
        for net in ("XA", "XB"):
            y0, y1 = tracks[net]
            draw.label(cell, "Metal2", net, draw.snap(ties[net][0] + 0.1), draw.snap((y0 + y1) / 2))
        for net in ("OUTA", "OUTB"):
            y0, y1 = buses[net]
            draw.label(cell, "TopMetal1", net, draw.snap((span[0] + span[1]) / 2), draw.snap((y0 + y1) / 2))
        self.geometry = {"switch": lows, "cascode": highs, "buses": buses, "span": span,
                         "ring": self.ring.outer}
        return cell

    # --------------------------------------------------------------------------
    # Wiring
    # --------------------------------------------------------------------------

    def _rail(self, cell, lows, span):
        """Source band across the row, tied to the ring and strapped on TopMetal1."""
        y0, y1 = lows[0]["bands"][self.rail]
        self.ring.tie(cell, y0, y1)
        for low in lows:
            draw.via_stack(cell, "Metal2", "TopMetal1", low["left"], y0, low["right"], y1)
        draw.rect(cell, "TopMetal1", span[0], y0, span[1], y1)

    def _tracks(self, cell, lows, highs, span):
        """Gate and bias lines along the row, rail tracks tied to the ring."""
        tracks = lows[0]["tracks"]
        for name, (y0, y1) in tracks.items():
            if name.startswith("rail"):
                self.ring.tie(cell, y0, y1)
            elif name in ("GA", "GB"):
                draw.rect(cell, "Metal2", span[0], y0, span[1], y1)
        y0, y1 = highs[0]["tracks"][self.bias]
        draw.rect(cell, "Metal2", span[0], y0, span[1], y1)

    def _inner_nodes(self, cell, sides, lefts, width, lows, highs):
        """Metal3 strap from switch drains to cascode sources in each column, one tie a side."""
        strap = draw.snap(RISER_SHARE * width)
        tie = kit.rule("Mn_a")
        margin = kit.rule("V1_c1")
        ends = {}
        for side, left, low, high in zip(sides, lefts, lows, highs):
            net = "X" + side
            x0 = draw.snap(left + (width - strap) / 2)
            x1 = x0 + strap
            bottom, top = low["bands"][net], high["bands"][net]
            draw.rect(cell, "Metal3", x0, bottom[0], x1, top[1])
            for y0, y1 in (bottom, top):
                draw.cut_array(cell, "Via2", x0, y0, x1, y1, margin=margin)
            first, last = ends.get(net, (x0, x1))
            ends[net] = (min(first, x0), max(last, x1))

            # one row of cuts onto the tie
            centre = sum(low["tracks"][net]) / 2
            draw.cut_array(cell, "Via2", x0 + margin, centre - tie / 2, x1 - margin, centre + tie / 2,
                           margin=kit.rule("Vn_c"))
        for net, (x0, x1) in ends.items():
            centre = sum(lows[0]["tracks"][net]) / 2
            draw.rect(cell, "Metal2", x0, draw.snap(centre - tie / 2), x1, draw.snap(centre + tie / 2))
        return ends

    def _outputs(self, cell, sides, lefts, width, highs, buses, span):
        """Metal3 riser from each cascode drain band up to its TopMetal1 bus."""
        riser = draw.snap(RISER_SHARE * width)
        margin = kit.rule("V1_c1")
        for side, left, high in zip(sides, lefts, highs):
            net = "OUT" + side
            x0 = draw.snap(left + (width - riser) / 2)
            x1 = x0 + riser
            band = high["bands"][net]
            bus = buses[net]
            draw.rect(cell, "Metal3", x0, band[0], x1, bus[1])
            draw.cut_array(cell, "Via2", x0, band[0], x1, band[1], margin=margin)
            draw.via_stack(cell, "Metal3", "TopMetal1", x0, bus[0], x1, bus[1])
        for net in ("OUTA", "OUTB"):
            draw.rect(cell, "TopMetal1", span[0], buses[net][0], span[1], buses[net][1])

        # the rail between the buses, dropped to the ring on both sides
        y0, y1 = buses["rail"]
        outer = self.ring.outer
        draw.rect(cell, "TopMetal1", outer[0], y0, outer[2], y1)
        for x0, x1, ring_x0, ring_x1 in ((outer[0], span[0] - RING_MARGIN / 2, outer[0], self.ring.box[0]),
                                         (span[1] + RING_MARGIN / 2, outer[2], self.ring.box[2], outer[2])):
            x0, x1 = draw.snap(x0), draw.snap(x1)
            draw.via_stack(cell, "Metal2", "TopMetal1", x0, y0, x1, y1)
            draw.cut_array(cell, "Via1", ring_x0, y0, ring_x1, y1, margin=margin)

    def _well_tie(self, cell, lows, span):
        """n+ tap under the last rail track, so that the cascodes lie within the
        kit's latch-up distance of a well tie (LU.a), which the ring alone misses."""
        y0, y1 = lows[0]["tracks"]["rail_3"]
        enclosure = kit.rule("Cnt_c")
        height = kit.rule("Cnt_a") + 2 * enclosure
        centre = (y0 + y1) / 2
        bottom, top = draw.snap(centre - height / 2), draw.snap(centre + height / 2)
        draw.rect(cell, "Activ", span[0], bottom, span[1], top)
        draw.rect(cell, "Metal1", span[0], y0, span[1], y1)
        draw.cut_array(cell, "Cont", span[0], bottom, span[1], top, margin=enclosure)
        draw.cut_array(cell, "Via1", span[0], y0, span[1], y1, margin=kit.rule("V1_c1"))


def _join_covers(cell, row):
    """Implant, well and thick-oxide covers of a row of columns as one shape each."""
    names = set().union(*(geometry["covers"] for geometry in row))
    for name in sorted(names):
        boxes = [geometry["covers"][name] for geometry in row]
        draw.rect(cell, name, min(b[0] for b in boxes), min(b[1] for b in boxes),
                  max(b[2] for b in boxes), max(b[3] for b in boxes))
