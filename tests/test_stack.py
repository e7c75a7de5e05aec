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


@pytest.mark.parametrize("polarity", "np")
def test_columns_alternate_and_hold_one_side(built, polarity):
    _, _, _, stack = built[polarity]
    lows, highs = stack.geometry["switch"], stack.geometry["cascode"]
    assert len(lows) == len(highs) == 2 * stack.columns
    for index, (low, high) in enumerate(zip(lows, highs)):
        side = "AB"[index % 2]
        assert [letter for letter, _, _ in low["groups"]] == [side]
        assert [letter for letter, _, _ in high["groups"]] == [side]

        # the switch group lies under its own cascode group
        (_, low_left, low_right), (_, high_left, high_right) = low["groups"][0], high["groups"][0]
        assert high_left <= low_left and low_right <= high_right


@pytest.mark.parametrize("polarity", "np")
def test_antiphase_tracks_have_a_rail_between(built, polarity):
    _, _, _, stack = built[polarity]
    tracks = stack.geometry["switch"][0]["tracks"]
    order = sorted(tracks, key=lambda name: tracks[name][0])
    for first, second in (("GA", "GB"), ("XA", "XB")):
        between = order[order.index(first) + 1:order.index(second)]
        assert any(name.startswith("rail") for name in between)
    buses = stack.geometry["buses"]
    assert buses["OUTA"][1] < buses["rail"][0] and buses["rail"][1] < buses["OUTB"][0]


@pytest.mark.parametrize("polarity", "np")
def test_inner_node_tie_is_minimum_width(built, polarity):
    layout, cell, _, stack = built[polarity]
    metal = region(layout, cell, "Metal2")
    for net in ("XA", "XB"):
        y0, y1 = stack.geometry["switch"][0]["tracks"][net]
        centre = (y0 + y1) / 2
        probe = db.Region(draw.box(stack.geometry["span"][0], centre - 0.3, stack.geometry["span"][1], centre + 0.3))
        heights = {polygon.bbox().height() for polygon in (metal & probe).each()}
        assert heights == {draw.box(0, 0, 1, 0.2).height()}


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


def test_unequal_groups_give_a_netlist_but_no_layout():
    stack = Stack("n", Device("nmos", 120, 0.13, 10, 2), Device("nmosHV", 180, 0.45, 9, 2))
    assert "m=12" in stack.netlist()
    with pytest.raises(ValueError, match="as many groups"):
        stack.draw(db.Layout())
