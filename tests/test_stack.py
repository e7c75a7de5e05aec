# ------------------------------------------------------------------------------
# tests/test_stack.py
# Stacks as built from driver/sizes.toml
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from canstack import draw
from canstack.rings import closed
from canstack.stack import Device, Stack
from driver import cells


@pytest.fixture(scope="module")
def built():
    sizes = cells.load_sizes()
    return {polarity: cells.build_stack(polarity, sizes) for polarity in "np"}


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(draw.layer_index(layout, name))).merged()


@pytest.mark.parametrize("polarity", "np")
def test_every_gate_lies_inside_a_closed_ring(built, polarity):
    layout, cell, _, stack = built[polarity]
    ring_box = stack.ring.box
    active = region(layout, cell, "Activ")
    gates = active & region(layout, cell, "GatPoly")
    assert not gates.is_empty()
    inside = db.Region(draw.box(*ring_box))
    assert (gates - inside).is_empty()
    assert closed(active & (db.Region(draw.box(*stack.ring.outer)) - inside), ring_box)


def test_ring_types(built):
    layout, cell, _, _ = built["n"]
    assert region(layout, cell, "NWell").is_empty()
    layout, cell, _, stack = built["p"]
    well = region(layout, cell, "NWell")
    assert (db.Region(draw.box(*stack.ring.outer)) - well).is_empty()


def test_netlists(built):
    text = built["n"][2]
    assert text.splitlines()[0] == ".subckt stack_n OUTA OUTB GA GB VCN VSS XA XB"
    # M = 2: MN1 2 x 60 um in 10 um fingers, MN2 2 x 90 um in 9 um fingers
    assert "XMN1A XA GA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=12 ad=" in text
    assert "XMN2B OUTB VCN XB VSS sg13_hv_nmos w=9u l=0.45u ng=1 m=20 ad=" in text
    text = built["p"][2]
    assert text.splitlines()[0] == ".subckt stack_p OUTA OUTB GA GB VCP VDD XA XB"
    assert "XMP1B XB GB VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=1 m=40 ad=" in text


def test_width_must_be_whole_groups():
    with pytest.raises(ValueError, match="whole number"):
        Device("nmos", 50, 0.13, 10, 2)


def test_stack_needs_matching_devices():
    switch = Device("nmos", 60, 0.13, 10, 2)
    cascode = Device("pmosHV", 180, 0.4, 10, 2)
    with pytest.raises(ValueError):
        Stack("n", switch, cascode)
    with pytest.raises(ValueError):
        Stack("x", switch, cascode)
