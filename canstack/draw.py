# ------------------------------------------------------------------------------
# canstack/draw.py
# Wires, via stacks, labels and pins
# ------------------------------------------------------------------------------

import klayout.db as db

from canstack import kit
from canstack.kit import um

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

def box(x0, y0, x1, y1):
    """Box from corner coordinates in um, in any order."""
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


def layer_index(layout, name):
    number, datatype = kit.layer(name)
    return layout.layer(number, datatype)


def rect(cell, name, x0, y0, x1, y1):
    layout = cell.layout()
    shape_box = box(x0, y0, x1, y1)
    if shape_box.width() <= 0 or shape_box.height() <= 0:
        raise ValueError(f"empty {name} rectangle ({x0}, {y0}; {x1}, {y1})")
    cell.shapes(layer_index(layout, name)).insert(shape_box)
    return shape_box


def wire(cell, metal, x0, y0, x1, y1, width):
    """Straight horizontal or vertical wire of WIDTH along its centre line."""
    half = width / 2
    if y0 == y1:
        return rect(cell, metal, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if x0 == x1:
        return rect(cell, metal, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError("wire must be horizontal or vertical")


# ------------------------------------------------------------------------------
# Cut arrays
# ------------------------------------------------------------------------------

def cut_rules(cut):
    if cut == "Cont":
        return kit.rule("Cnt_a"), kit.rule("Cnt_b")
    if cut == "Via1":
        return kit.rule("V1_a"), kit.rule("V1_b")
    if cut == "TopVia1":
        return kit.rule("TV1_a"), kit.rule("TV1_b")
    if cut in VIAS:
        return kit.rule("Vn_a"), kit.rule("Vn_b")
    raise ValueError(f"unknown cut layer {cut!r}")


def array_rule(cut):
    """Wider space of a large cut array and the count past which it applies in both directions."""
    if cut == "Cont":
        return kit.rule("Cnt_b1"), 4
    if cut == "Via1":
        return kit.rule("V1_b1"), 3
    if cut in VIAS and cut != "TopVia1":
        return kit.rule("Vn_b1"), 3
    return None, None


def cut_array(cell, cut, x0, y0, x1, y1, margin=0.0):
    """Fill a box with as many cuts as fit at minimum size and space, centred.

    An array of more rows and columns than the kit's array rule allows at
    minimum space takes the wider space between its columns.
    """
    size, space = cut_rules(cut)
    left, right = min(x0, x1) + margin, max(x0, x1) - margin
    bottom, top = min(y0, y1) + margin, max(y0, y1) - margin
    rows = int((top - bottom + space + 1e-6) // (size + space))
    column_space = space
    columns = int((right - left + column_space + 1e-6) // (size + column_space))
    wide, most = array_rule(cut)
    if wide is not None and rows > most and columns > most:
        column_space = wide
        columns = int((right - left + column_space + 1e-6) // (size + column_space))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {cut} cut in ({x0}, {y0}; {x1}, {y1})")
    start_x = (left + right) / 2 - (columns * size + (columns - 1) * column_space) / 2
    start_y = (bottom + top) / 2 - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(start_x + column * (size + column_space))
            y = snap(start_y + row * (size + space))
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def snap(value, step=0.005):
    """VALUE in um on the kit's 5 nm grid."""
    return round(round(value / step) * step, 4)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Metal plates from BOTTOM to TOP over a box, with a via array at each step."""
    lower, upper = METALS.index(bottom), METALS.index(top)
    if upper <= lower:
        raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
    for level in range(lower, upper + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(lower, upper):
        margin = kit.rule("TV1_d") if VIAS[level] == "TopVia1" else kit.rule("V1_c1")
        cut_array(cell, VIAS[level], x0, y0, x1, y1, margin)


# ------------------------------------------------------------------------------
# Labels and pins
# ------------------------------------------------------------------------------

def label(cell, metal, text, x, y):
    """Net label on the text layer of METAL, which the kit's LVS reads."""
    layout = cell.layout()
    index = layer_index(layout, metal + ".text")
    cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))


def pin(cell, metal, text, x0, y0, x1, y1):
    """Pin shape and its label at the centre."""
    rect(cell, metal + ".pin", x0, y0, x1, y1)
    label(cell, metal, text, (x0 + x1) / 2, (y0 + y1) / 2)
