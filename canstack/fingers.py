# ------------------------------------------------------------------------------
# canstack/fingers.py
# Multi-finger MOS array with interleaved groups
# ------------------------------------------------------------------------------

import klayout.db as db

from canstack import draw, kit, spice
from canstack.kit import um

DEVICES = ("nmos", "pmos", "nmosHV", "pmosHV")
FINGER_MIN = 5.0
FINGER_MAX = 10.0
DUMMY = "D"

# ------------------------------------------------------------------------------
# Layout constants (um)
# ------------------------------------------------------------------------------

GROUP_GAP    = 0.60   # active to active between groups
BAND_SPACE   = 0.30   # between Metal2 bands over the active
STRAP_LAP    = 0.03   # poly strap over the finger ends
BAR_SLACK    = 0.02   # gate bar beyond Metal1 space from the stripe ends
BUS_FIRST    = 0.80   # first gate bus above the active edge
BUS_HEIGHT   = 0.50
BUS_SPACE    = 0.30
STUB_WIDTH   = 0.30


def parse_pattern(pattern, letters):
    """Group letters of PATTERN; every letter must name a net set."""
    if not isinstance(pattern, str) or not pattern:
        raise ValueError("finger pattern is empty")
    unknown = sorted(set(pattern) - set(letters))
    if unknown:
        raise ValueError(f"pattern {pattern!r} uses unknown group(s) {unknown}")
    if DUMMY in pattern:
        raise ValueError(f"pattern {pattern!r} uses {DUMMY!r}, which is kept for dummies")
    return list(pattern)


class FingerArray:
    """Groups of fingers in one row, each group one PCell instance.

    NETS maps a pattern letter to its (gate, drain, source) nets. Sources sit
    on the outer stripes of every group, so FINGERS must be even.
    """

    def __init__(self, device, finger_width, length, fingers, pattern, nets,
                 bulk, dummies=0, dummy_net=None, band_order=None, bus_order=None):
        if device not in DEVICES:
            raise ValueError(f"unknown device {device!r}")
        if not FINGER_MIN <= finger_width <= FINGER_MAX:
            raise ValueError(f"finger width {finger_width} um outside {FINGER_MIN} to {FINGER_MAX} um")
        if fingers < 2 or fingers % 2:
            raise ValueError(f"fingers per group must be even and 2 or more, not {fingers}")
        if length <= 0:
            raise ValueError(f"bad gate length {length}")
        if dummies < 0 or (dummies and not dummy_net):
            raise ValueError("dummies need a dummy net")
        for letter, triple in nets.items():
            if len(triple) != 3 or not all(triple):
                raise ValueError(f"group {letter!r} needs gate, drain and source nets")
        self.device = device
        self.finger_width = finger_width
        self.length = length
        self.fingers = fingers
        self.letters = parse_pattern(pattern, nets)
        self.nets = dict(nets)
        self.bulk = bulk
        self.dummies = dummies
        self.dummy_net = dummy_net
        if dummies:
            self.nets[DUMMY] = (dummy_net, dummy_net, dummy_net)
        self.sequence = [DUMMY] * dummies + self.letters + [DUMMY] * dummies
        self.band_order = band_order or self._default_band_order()
        missing = set(self._terminal_nets()) - set(self.band_order)
        if missing:
            raise ValueError(f"band order lacks {sorted(missing)}")
        self.bus_order = list(bus_order or self.gate_nets())
        missing = set(self.gate_nets()) - set(self.bus_order)
        if missing or len(set(self.bus_order)) != len(self.bus_order):
            raise ValueError(f"bus order {self.bus_order} must name each gate net once")

    # --------------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------------

    def _terminal_nets(self):
        nets = []
        for letter in self.sequence:
            gate, drain, source = self.nets[letter]
            for net in (source, drain):
                if net not in nets:
                    nets.append(net)
        return nets

    def _default_band_order(self):
        return self._terminal_nets()

    def gate_nets(self):
        nets = []
        for letter in self.sequence:
            if self.nets[letter][0] not in nets:
                nets.append(self.nets[letter][0])
        return nets

    @property
    def high_voltage(self):
        return self.device.endswith("HV")

    @property
    def p_type(self):
        return self.device.startswith("p")

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist_lines(self, prefix):
        """One device per net set, written finger by finger as m, with the drawn junctions.

        The kit's models give a device of ng fingers other capacitances than
        ng devices of one finger, and the extraction holds one device a finger,
        so the schematic is written the same way. Dummies are left out.
        """
        per_finger = {key: value / self.fingers for key, value in self.diffusion().items()}
        lines = []
        for letter in dict.fromkeys(self.letters):
            count = self.letters.count(letter) * self.fingers
            gate, drain, source = self.nets[letter]
            lines.append(spice.mos(f"{prefix}{letter}", drain, gate, source, self.bulk, self.device,
                                   self.finger_width, self.length, 1, count, per_finger))
        return lines

    def diffusion(self):
        """Drain and source area (um2) and perimeter (um) of one group, from its PCell.

        Each diffusion strip between gates counts its full perimeter, as Magic
        extracts it, so that schematic and extracted junctions agree.
        """
        layout = kit.new_layout()
        _, polys, active, _ = _pcell_geometry(self.group(layout))
        edges = [active[0]] + [edge for poly in polys for edge in poly] + [active[2]]
        widths = [edges[2 * k + 1] - edges[2 * k] for k in range(len(polys) + 1)]
        height = self.finger_width
        totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for index, width in enumerate(widths):
            kind = "s" if index % 2 == 0 else "d"
            totals["a" + kind] += width * height
            totals["p" + kind] += 2 * (width + height)
        return totals

    def netlist(self, name="fingers", prefix="M"):
        ports = list(dict.fromkeys(self.band_order + self.gate_nets() + [self.bulk]))
        return spice.subcircuit(name, ports, self.netlist_lines(prefix))

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, name="fingers"):
        """The row alone in a cell of its own, every band and bus labelled."""
        cell = layout.create_cell(name)
        geometry = self.place(cell)
        x = geometry["span"][0] + 0.3
        for net, (y0, y1) in list(geometry["bands"].items()) + list(geometry["buses"].items()):
            draw.label(cell, "Metal2", net, x, draw.snap((y0 + y1) / 2))
        return cell

    def group(self, layout):
        """The PCell variant of one finger group in LAYOUT."""
        params = {"w": kit.length(self.finger_width * self.fingers), "l": kit.length(self.length),
                  "ng": str(self.fingers)}
        return kit.pcell(layout, self.device, params)

    def width(self):
        """Active extent of the row in um, from the PCell that it places."""
        layout = kit.new_layout()
        _, _, active, _ = _pcell_geometry(self.group(layout))
        count = len(self.sequence)
        return count * (active[2] - active[0]) + (count - 1) * GROUP_GAP

    def place(self, cell, y=0.0, x=0.0, band_span=None):
        """Draw the row into CELL with the active bottom at Y and its left edge at X.

        BAND_SPAN (x0, x1) stretches every Metal2 band and gate bus, so that
        several rows share one span. Returns the geometry the caller routes to.
        """
        layout = cell.layout()
        group_cell = self.group(layout)
        stripes, polys, active, covers = _pcell_geometry(group_cell)
        group_width = active[2] - active[0]
        top = self.finger_width

        groups = []
        cursor = x - active[0]
        for letter in self.sequence:
            cell.insert(db.CellInstArray(group_cell.cell_index(), db.Trans(um(cursor), um(y))))
            groups.append((letter, cursor))
            cursor += group_width + GROUP_GAP
        left = x
        right = cursor - GROUP_GAP
        span = band_span or (left - 0.5, right + 0.5)

        # bands over the active
        count = len(self.band_order)
        height = (top - (count - 1) * BAND_SPACE) / count
        if height < 0.8:
            raise ValueError(f"{count} bands do not fit on {self.finger_width} um fingers")
        bands = {}
        for index, net in enumerate(self.band_order):
            y0 = y + index * (height + BAND_SPACE)
            bands[net] = (draw.snap(y0), draw.snap(y0 + height))
            draw.rect(cell, "Metal2", span[0], bands[net][0], span[1], bands[net][1])

        # stripes to their bands
        pad = pad_width()
        for letter, origin in groups:
            gate, drain, source = self.nets[letter]
            for number, (sx0, sx1) in enumerate(stripes):
                net = source if number % 2 == 0 else drain
                centre = origin + (sx0 + sx1) / 2
                y0, y1 = bands[net]
                draw.rect(cell, "Metal1", centre - pad / 2, y0, centre + pad / 2, y1)
                _via_column(cell, centre, y0, y1)

        # gate straps and buses, one track each in bus order; tracks of nets
        # that no gate here uses are left for the caller
        gate_nets = self.gate_nets()
        tracks, buses = {}, {}
        for index, net in enumerate(self.bus_order):
            y0 = y + top + BUS_FIRST + index * (BUS_HEIGHT + BUS_SPACE)
            tracks[net] = (draw.snap(y0), draw.snap(y0 + BUS_HEIGHT))
            if net in gate_nets:
                buses[net] = tracks[net]
                draw.rect(cell, "Metal2", span[0], buses[net][0], span[1], buses[net][1])
        poly_left, poly_right = polys[0][0], polys[-1][1]
        strap = gate_strap()
        enclosure = kit.rule("Cnt_d")
        for letter, origin in groups:
            gate = self.nets[letter][0]
            x0, x1 = origin + poly_left, origin + poly_right
            draw.rect(cell, "GatPoly", x0, y + top + strap["poly"][0], x1, y + top + strap["poly"][1])
            draw.cut_array(cell, "Cont", x0 + enclosure, y + top + strap["contact"][0],
                           x1 - enclosure, y + top + strap["contact"][1])
            draw.rect(cell, "Metal1", x0, y + top + strap["bar"][0], x1, y + top + strap["bar"][1])
            centre = draw.snap((x0 + x1) / 2)
            bus = buses[gate]
            draw.rect(cell, "Metal1", centre - STUB_WIDTH / 2, y + top + strap["bar"][0],
                      centre + STUB_WIDTH / 2, bus[1])
            draw.cut_array(cell, "Via1", centre - STUB_WIDTH / 2, bus[0], centre + STUB_WIDTH / 2, bus[1],
                           margin=kit.rule("V1_c1"))

        # implants and wells over the whole row, grown from the PCell's own
        poly_end = top + kit.rule("Gat_c")
        drawn = {}
        for name, (x0, y0, x1, y1) in covers.items():
            if name != "pSD":
                y1 = max(y1, strap["poly"][1] + y1 - poly_end)
            drawn[name] = (left + x0, y + y0, right + x1 - group_width, y + y1)
            draw.rect(cell, name, *drawn[name])

        self.geometry = {
            "left": left, "right": right, "span": span, "bands": bands, "buses": buses, "tracks": tracks,
            "groups": [(letter, origin + active[0], origin + active[2]) for letter, origin in groups],
            "bottom": y + min([c[1] for c in covers.values()] + [0.0]),
            "top": tracks[self.bus_order[-1]][1], "covers": drawn,
        }
        return self.geometry


def gate_strap():
    """Heights above the active edge of the poly strap, contacts and Metal1 bar, from the rules."""
    bar_bottom = kit.rule("M1_b") + BAR_SLACK
    contact_bottom = bar_bottom + kit.rule("M1_c1")
    contact_top = contact_bottom + kit.rule("Cnt_a")
    heights = {
        "bar": (bar_bottom, contact_top + kit.rule("M1_c1")),
        "contact": (contact_bottom, contact_top),
        "poly": (min(contact_bottom - kit.rule("Cnt_d"), kit.rule("Gat_c") - STRAP_LAP),
                 contact_top + kit.rule("Cnt_d")),
    }
    if contact_bottom < kit.rule("Cnt_e") or heights["poly"][0] < kit.rule("Gat_d"):
        raise kit.KitError("gate strap does not fit the kit's rules")
    return {name: (draw.snap(low), draw.snap(high)) for name, (low, high) in heights.items()}


def pad_width():
    """Metal1 under a Via1 column: the via and its enclosure on both sides."""
    return kit.rule("V1_a") + 2 * kit.rule("V1_c")


def _via_column(cell, centre, y0, y1):
    """Via1 column on a stripe pad, ends held back for the Metal1 end rule."""
    half = kit.rule("V1_a") / 2
    end = kit.rule("V1_c1")
    draw.cut_array(cell, "Via1", centre - half, y0 + end, centre + half, y1 - end)



def _pcell_geometry(group_cell):
    """Stripe and gate x ranges and the active box of one PCell variant, in um."""
    layout = group_cell.layout()

    def boxes(name):
        index = draw.layer_index(layout, name)
        found = set()
        shapes = group_cell.begin_shapes_rec(index)
        while not shapes.at_end():
            found.add(shapes.shape().bbox().transformed(shapes.trans()))
            shapes.next()
        return found

    dbu = layout.dbu
    metal = sorted(b for b in boxes("Metal1") if b.height() > b.width())
    stripes = [(b.left * dbu, b.right * dbu) for b in metal]
    polys = sorted((b.left * dbu, b.right * dbu) for b in boxes("GatPoly"))
    region = db.Region()
    for b in boxes("Activ"):
        region.insert(b)
    active_box = region.bbox()
    active = (active_box.left * dbu, active_box.bottom * dbu, active_box.right * dbu, active_box.top * dbu)
    if len(stripes) < 3 or len(polys) < 2:
        raise kit.KitError(f"PCell {group_cell.name} has no usable stripes")

    # implant and well extents relative to the active's lower left corner
    covers = {}
    for name in ("ThickGateOx", "pSD", "NWell"):
        found = boxes(name)
        if found:
            cover = db.Region()
            for b in found:
                cover.insert(b)
            outer = cover.bbox()
            covers[name] = (outer.left * dbu - active[0], outer.bottom * dbu - active[1],
                            outer.right * dbu - active[0], outer.top * dbu - active[1])
    return stripes, polys, active, covers
