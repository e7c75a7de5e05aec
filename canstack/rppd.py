# ------------------------------------------------------------------------------
# canstack/rppd.py
# rppd resistor array with end dummies
# ------------------------------------------------------------------------------

import klayout.db as db

from canstack import draw, kit, spice
from canstack.kit import um

MODES = ("series", "parallel")
SUBSTRATE = "0"

# ------------------------------------------------------------------------------
# Layout constants (um)
# ------------------------------------------------------------------------------

PAD        = 0.80   # Metal2 of a terminal beyond its heads
RAIL_SPACE = 0.60   # terminal pads to the dummy rail
RAIL       = 0.80   # dummy rail width
GRID       = 0.005


class RppdArray:
    """UNITS rppd resistors of WIDTH x LENGTH um in one row, in series or in parallel.

    The row holds one dummy unit at each end, shorted and tied to DUMMY. ENDS
    names the two terminals. The first sits on the lower heads, the second
    where the chain ends. BODY is the substrate terminal of every unit.
    """

    def __init__(self, width, length, units, mode, ends, dummy, body=SUBSTRATE):
        self.width = float(width)
        self.length = float(length)
        for side, value in (("W", self.width), ("L", self.length)):
            smallest = kit.tech_param(f"rppd_min{side}") * 1e6
            largest = kit.tech_param(f"rppd_max{side}") * 1e6
            if not smallest - 1e-9 <= value <= largest + 1e-9:
                raise ValueError(f"rppd {side.lower()} {value} um outside the kit's "
                                 f"{smallest:g} to {largest:g} um")
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ValueError(f"rppd {side.lower()} {value} um is off the {GRID} um grid")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ValueError(f"rppd array needs one or more units, not {units!r}")
        if mode not in MODES:
            raise ValueError(f"unknown rppd mode {mode!r}, not one of {MODES}")
        if len(ends) != 2 or not all(ends) or ends[0] == ends[1]:
            raise ValueError(f"rppd array needs two distinct end nets, not {ends!r}")
        if not dummy:
            raise ValueError("rppd dummies need a net")
        if not body:
            raise ValueError("rppd units need a body net")
        self.units = units
        self.mode = mode
        self.ends = tuple(ends)
        self.dummy = dummy
        self.body = body
        self.geometry = None

    @property
    def ports(self):
        extra = [] if self.dummy in self.ends else [self.dummy]
        return list(self.ends) + extra

    def unit_resistance(self, section="res_typ"):
        """Squares times the kit's sheet resistance, plus both heads, in ohm."""
        model = kit.rppd_model(section)
        body = model["sheet"] * self.length / (self.width + model["width_offset"])
        return body + 2 * model["head"] / self.width

    def resistance(self, section="res_typ"):
        unit = self.unit_resistance(section)
        return unit * self.units if self.mode == "series" else unit / self.units

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist(self, name):
        return spice.subcircuit(name, self.ports, self.lines())

    def lines(self):
        first, last = self.ends
        size = (self.width, self.length)
        if self.mode == "parallel":
            lines = [spice.rppd("R1", first, last, self.body, *size, self.units)]
        else:
            inner = [f"N{index}" for index in range(1, self.units)]
            clash = set(inner) & set(self.ports + [self.body])
            if clash:
                raise ValueError(f"port names {sorted(clash)} clash with the chain's inner nodes")
            nodes = [first] + inner + [last]
            lines = [spice.rppd(f"R{index + 1}", nodes[index], nodes[index + 1], self.body, *size)
                     for index in range(self.units)]
        return lines + [spice.rppd(f"RD{index}", self.dummy, self.dummy, self.body, *size) for index in (1, 2)]

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        self.place(cell)
        for net, box in self.geometry["labels"].items():
            draw.label(cell, "Metal2", net, draw.snap((box[0] + box[2]) / 2), draw.snap((box[1] + box[3]) / 2))
        return cell

    def place(self, cell, x=0.0, y=0.0):
        """Draws the row into CELL with the first dummy's body corner at (X, Y)."""
        layout = cell.layout()
        unit = kit.pcell(layout, "rppd", {"w": kit.length(self.width), "l": kit.length(self.length)})
        metal = db.Region(unit.begin_shapes_rec(draw.layer_index(layout, "Metal1"))).merged()
        heads = sorted(((box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU)
                        for box in (polygon.bbox() for polygon in metal.each())), key=lambda box: box[1])
        if len(heads) != 2:
            raise kit.KitError(f"rppd PCell gave {len(heads)} Metal1 heads, not 2")
        pitch = draw.snap(self.width + kit.rule("Sal_b") + 2 * kit.rule("Sal_c"))
        count = self.units + 2
        for index in range(count):
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(x + index * pitch), um(y))))

        def head(index, side):
            x0, y0, x1, y1 = heads[0 if side == "low" else 1]
            return (x + index * pitch + x0, y + y0, x + index * pitch + x1, y + y1)

        def join(first, last, side):
            left, right = head(first, side), head(last, side)
            draw.rect(cell, "Metal1", left[0], left[1], right[2], right[3])

        # chain or parallel bars
        active = range(1, self.units + 1)
        if self.mode == "series":
            for index in range(1, self.units):
                join(index, index + 1, "high" if index % 2 else "low")
            terminals = {self.ends[0]: ([1], "low"),
                         self.ends[1]: ([self.units], "high" if self.units % 2 else "low")}
        else:
            join(1, self.units, "low")
            join(1, self.units, "high")
            terminals = {self.ends[0]: (list(active), "low"), self.ends[1]: (list(active), "high")}

        # terminal pads on Metal2
        pads = {}
        for net, (indices, side) in terminals.items():
            boxes = [head(index, side) for index in indices]
            for box in boxes:
                draw.cut_array(cell, "Via1", *box, margin=kit.rule("V1_c1"))
            x0, x1 = boxes[0][0], boxes[-1][2]
            y0, y1 = boxes[0][1], boxes[0][3]
            pad = (x0, y0 - PAD, x1, y1) if side == "low" else (x0, y0, x1, y1 + PAD)
            draw.rect(cell, "Metal2", *pad)
            pads[net] = (pad, side)

        # dummies, shorted and tied to a rail on the side of their own net
        side = pads[self.dummy][1] if self.dummy in pads else "high"
        low, high = head(0, "low"), head(0, "high")
        far = head(count - 1, "low")[2]
        if side == "low":
            edge = low[1] - PAD - RAIL_SPACE
            rail = (low[0], edge - RAIL, far, edge)
        else:
            edge = high[3] + PAD + RAIL_SPACE
            rail = (low[0], edge, far, edge + RAIL)
        draw.rect(cell, "Metal2", *rail)
        for index in (0, count - 1):
            bottom, top = head(index, "low"), head(index, "high")
            draw.rect(cell, "Metal1", bottom[0], bottom[1], top[2], top[3])
            near = bottom if side == "low" else top
            draw.cut_array(cell, "Via1", *near, margin=kit.rule("V1_c1"))
            draw.rect(cell, "Metal2", near[0], min(near[1], rail[1]), near[2], max(near[3], rail[3]))
        if self.dummy in pads:
            pad = pads[self.dummy][0]
            draw.rect(cell, "Metal2", pad[0], min(pad[1], rail[1]), pad[2], max(pad[3], rail[3]))

        labels = {net: pad for net, (pad, _) in pads.items()}
        if self.dummy not in labels:
            labels[self.dummy] = rail
        extent = unit.bbox()
        bottom = min(y + extent.bottom * kit.DBU, rail[1], *(pad[1] for pad in labels.values()))
        top = max(y + extent.top * kit.DBU, rail[3], *(pad[3] for pad in labels.values()))
        outline = (x + extent.left * kit.DBU, bottom, x + (count - 1) * pitch + extent.right * kit.DBU, top)
        self.geometry = {"pads": {net: pad for net, (pad, _) in pads.items()}, "rail": rail,
                         "labels": labels, "outline": outline,
                         "heads": [(head(index, "low"), head(index, "high")) for index in range(count)]}
        return self.geometry
