# ------------------------------------------------------------------------------
# canstack/mim.py
# cap_cmim array with strapped plates
# ------------------------------------------------------------------------------

import klayout.db as db

from canstack import draw, kit, spice
from canstack.kit import um

# ------------------------------------------------------------------------------
# Layout constants (um)
# ------------------------------------------------------------------------------

APRON = 2.0   # Metal5 of the bottom plate, left of the array
TAB   = 2.5   # Metal5 island and TopMetal1 of the top plate, right of the array
GRID  = 0.005


class MimArray:
    """ROWS x COLUMNS cap_cmim units of WIDTH x LENGTH um, all in parallel.

    Every bottom plate lies on one Metal5 sheet, which reaches past the array
    on the left. Every top plate lies under one TopMetal1 sheet, which reaches
    a tab on the right where TopVia1 drops it onto a Metal5 island.
    """

    def __init__(self, width, length, rows, columns, top, bottom):
        self.width = float(width)
        self.length = float(length)
        smallest = kit.rule("Mim_a")
        for side, value in (("width", self.width), ("length", self.length)):
            if value < smallest - 1e-9:
                raise ValueError(f"MIM {side} {value} um under the kit's {smallest} um")
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ValueError(f"MIM {side} {value} um is off the {GRID} um grid")
        area = self.width * self.length
        if not kit.rule("Mim_f") <= area <= kit.rule("Mim_g"):
            raise ValueError(f"MIM unit of {area:g} um2 outside the kit's "
                             f"{kit.rule('Mim_f')} to {kit.rule('Mim_g')} um2")
        for side, value in (("rows", rows), ("columns", columns)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"MIM array needs one or more {side}, not {value!r}")
        if not top or not bottom:
            raise ValueError("MIM array needs a top and a bottom plate net")
        if top == bottom:
            raise ValueError(f"MIM plates are both on {top!r}")
        self.rows = rows
        self.columns = columns
        self.top = top
        self.bottom = bottom
        self.geometry = None

    @property
    def ports(self):
        return [self.top, self.bottom]

    @property
    def count(self):
        return self.rows * self.columns

    def capacitance(self, section="cap_typ"):
        """Drawn area and perimeter times the kit's cmim densities, in F."""
        density = kit.cmim_density(section)
        unit = (density["area"] * self.width * self.length
                + density["perimeter"] * 2 * (self.width + self.length))
        return self.count * unit

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def lines(self):
        return [spice.cap_cmim("C1", self.top, self.bottom, self.width, self.length, self.count)]

    def netlist(self, name):
        return spice.subcircuit(name, self.ports, self.lines())

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, name):
        cell = layout.create_cell(name)
        self.place(cell)
        apron = self.geometry["bottom"]
        tab = self.geometry["top"]
        middle = draw.snap((apron[1] + apron[3]) / 2)
        draw.label(cell, "Metal5", self.bottom, draw.snap((apron[0] + apron[2]) / 2), middle)
        draw.label(cell, "TopMetal1", self.top, draw.snap((tab[0] + tab[2]) / 2), middle)
        return cell

    def place(self, cell, x=0.0, y=0.0):
        """Draws the array into CELL with its first unit at (X, Y)."""
        layout = cell.layout()
        unit = kit.pcell(layout, "cmim", {"w": kit.length(self.width), "l": kit.length(self.length)})
        gap = max(kit.rule("Mim_b"), 2 * kit.rule("Mim_c"))
        pitch_x = self.width + gap
        pitch_y = self.length + gap
        for row in range(self.rows):
            for column in range(self.columns):
                offset = db.Trans(um(x + column * pitch_x), um(y + row * pitch_y))
                cell.insert(db.CellInstArray(unit.cell_index(), offset))
        right = x + self.columns * pitch_x - gap
        top = y + self.rows * pitch_y - gap

        # bottom plates
        border = kit.rule("Mim_c")
        y0, y1 = y - border, top + border
        draw.rect(cell, "Metal5", x - border - APRON, y0, right + border, y1)

        # top plates, from the unit's own inset, out to the tab
        plate = unit.bbox_per_layer(draw.layer_index(layout, "TopMetal1"))
        tab_x0 = right + border + kit.rule("Mn_f")
        sheet = (x + plate.left * kit.DBU, y + plate.bottom * kit.DBU,
                 tab_x0, top - (self.length - plate.top * kit.DBU))
        draw.rect(cell, "TopMetal1", *sheet)

        # tab on its own Metal5 island
        tab = (tab_x0, y0, tab_x0 + TAB, y1)
        draw.rect(cell, "Metal5", *tab)
        draw.rect(cell, "TopMetal1", *tab)
        draw.cut_array(cell, "TopVia1", *tab, margin=kit.rule("TV1_d"))

        self.geometry = {
            "bottom": (x - border - APRON, y0, x - border, y1),
            "top": tab,
            "outline": (x - border - APRON, y0, tab[2], y1),
        }
        return self.geometry
