# ------------------------------------------------------------------------------
# canstack/rings.py
# p+ substrate ring and n-well ring
# ------------------------------------------------------------------------------

import klayout.db as db

from canstack import draw, kit, spice

KINDS = ("p", "n")
WIDTH_MIN = 0.6


class Ring:
    """Closed tap ring whose inner edge lies on BOX (x0, y0, x1, y1) in um.

    Kind "p" is a p+ substrate ring. Kind "n" is an n+ ring in an n-well
    that also covers everything inside, so pMOS devices share the well.
    """

    def __init__(self, kind, box, width=1.0, net=None):
        if kind not in KINDS:
            raise ValueError(f"unknown ring kind {kind!r}")
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty ring box {box}")
        if width < WIDTH_MIN:
            raise ValueError(f"ring width {width} um under {WIDTH_MIN} um")
        self.kind = kind
        self.box = (x0, y0, x1, y1)
        self.width = width
        self.net = net or ("VSS" if kind == "p" else "VDD")

    @property
    def outer(self):
        x0, y0, x1, y1 = self.box
        w = self.width
        return (x0 - w, y0 - w, x1 + w, y1 + w)

    def sides(self):
        """The four sides as boxes: bottom, top, left, right (corners in bottom and top)."""
        x0, y0, x1, y1 = self.box
        ox0, oy0, ox1, oy1 = self.outer
        return [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]

    def place(self, cell):
        layout = cell.layout()
        inner = draw.box(*self.box)
        outer = draw.box(*self.outer)
        band = db.Region(outer) - db.Region(inner)

        # tap diffusion and metal
        for name in ("Activ", "Metal1"):
            cell.shapes(draw.layer_index(layout, name)).insert(band)
        if self.kind == "p":
            grow = kit.rule("pSD_c1") + 0.02
            implant = db.Region(draw.box(*_grown(self.outer, grow))) - db.Region(draw.box(*_grown(self.box, -grow)))
            cell.shapes(draw.layer_index(layout, "pSD")).insert(implant)
        else:
            well = _grown(self.outer, kit.rule("NW_c"))
            draw.rect(cell, "NWell", *well)

        # contacts, side by side, clear of each other at the corners
        enclosure = kit.rule("Cnt_c")
        clear = kit.rule("Cnt_b") + enclosure
        bottom, top, left, right = self.sides()
        for side in (bottom, top):
            draw.cut_array(cell, "Cont", *side, margin=enclosure)
        for x0, y0, x1, y1 in (left, right):
            draw.cut_array(cell, "Cont", x0 + enclosure, y0 + clear, x1 - enclosure, y1 - clear)
        return band

    def tie(self, cell, y0, y1):
        """A Metal2 band from Y0 to Y1 run across the ring and dropped onto both sides through Via1."""
        x0, _, x1, _ = self.outer
        draw.rect(cell, "Metal2", x0, y0, x1, y1)
        for left, right in ((x0, self.box[0]), (self.box[2], x1)):
            draw.cut_array(cell, "Via1", left, y0, right, y1, margin=kit.rule("V1_c1"))

    def draw(self, layout, name="ring"):
        """The ring alone in a cell of its own, labelled with its net."""
        cell = layout.create_cell(name)
        self.place(cell)
        x0, y0, x1, y1 = self.outer
        draw.label(cell, "Metal1", self.net, (x0 + self.box[0]) / 2, (y0 + y1) / 2)
        return cell

    def netlist(self, name="ring"):
        return spice.subcircuit(name, [self.net], [])


def _grown(box, amount):
    x0, y0, x1, y1 = box
    return (x0 - amount, y0 - amount, x1 + amount, y1 + amount)


def closed(shapes, box):
    """True when SHAPES (a Region) enclose BOX (x0, y0, x1, y1, um) in one of their holes."""
    region = (shapes if isinstance(shapes, db.Region) else db.Region(shapes)).merged()
    if region.is_empty():
        return False
    holes = region.holes()
    inner = db.Region(draw.box(*box))
    return not holes.is_empty() and (inner - holes).is_empty()
