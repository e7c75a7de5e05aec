# ------------------------------------------------------------------------------
# tests/test_rings.py
# Ring closure and parameters
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from canstack import draw, kit
from canstack.rings import Ring, closed

BOX = (0.0, 0.0, 20.0, 10.0)


def drawn(kind):
    layout = kit.new_layout()
    cell = layout.create_cell("ring")
    ring = Ring(kind, BOX, 1.0)
    return ring, ring.place(cell), (layout, cell)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed(kind):
    _, band, _ = drawn(kind)
    assert closed(band, BOX)


@pytest.mark.parametrize("gap", [(5.0, -1.0, 5.5, 0.0), (-1.0, 4.0, 0.0, 4.2), (19.0, 10.0, 21.0, 11.0)])
def test_ring_with_a_gap_is_open(gap):
    _, band, _ = drawn("p")
    assert not closed(band - db.Region(draw.box(*gap)), BOX)


def test_box_larger_than_hole_is_not_enclosed():
    _, band, _ = drawn("p")
    assert not closed(band, (-0.5, 0.0, 20.0, 10.0))


def test_empty_region_is_not_closed():
    assert not closed(db.Region(), BOX)


def test_well_ring_covers_the_inside():
    ring, _, (layout, cell) = drawn("n")
    well = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, "NWell")))
    assert (db.Region(draw.box(*ring.outer)) - well).is_empty()


def test_ring_nets_default_by_kind():
    assert Ring("p", BOX).net == "VSS"
    assert Ring("n", BOX).net == "VDD"


@pytest.mark.parametrize("kind, box, width", [("x", BOX, 1.0), ("p", (1, 1, 1, 5), 1.0), ("p", BOX, 0.595)])
def test_bad_rings_fail(kind, box, width):
    with pytest.raises(ValueError):
        Ring(kind, box, width)


def test_ring_width_at_limit():
    Ring("p", BOX, 0.6)


def test_tie_reaches_both_sides_of_the_ring():
    ring, _, (layout, cell) = drawn("p")
    ring.tie(cell, 4.0, 5.0)
    metal = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, "Metal2"))).merged()
    assert metal.bbox() == draw.box(-1.0, 4.0, 21.0, 5.0)
    vias = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, "Via1")))
    assert not (vias & db.Region(draw.box(-1.0, 4.0, 0.0, 5.0))).is_empty()
    assert not (vias & db.Region(draw.box(20.0, 4.0, 21.0, 5.0))).is_empty()
    assert (vias & db.Region(draw.box(0.0, 4.0, 20.0, 5.0))).is_empty()
