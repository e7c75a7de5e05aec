# ------------------------------------------------------------------------------
# tests/test_draw.py
# Wires, cut arrays, via stacks and labels
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from canstack import draw, kit


@pytest.fixture
def cell():
    layout = kit.new_layout()
    yield layout.create_cell("top")


def count(cell, name):
    return cell.shapes(draw.layer_index(cell.layout(), name)).size()


def test_cut_array_fits_minimum_pitch(cell):
    # 0.19 um vias at 0.22 um space: three fit in 1.01 um, not in 1.005 um
    assert draw.cut_array(cell, "Via1", 0, 0, 1.01, 0.19) == 3
    assert draw.cut_array(cell, "Via1", 0, 1, 1.005, 1.19) == 2


def test_cut_array_without_room_fails(cell):
    with pytest.raises(ValueError, match="no room"):
        draw.cut_array(cell, "Cont", 0, 0, 0.155, 1.0)


def test_unknown_cut_fails(cell):
    with pytest.raises(ValueError):
        draw.cut_array(cell, "Metal1", 0, 0, 1, 1)


def test_via_stack_plates_and_cuts(cell):
    draw.via_stack(cell, "Metal1", "Metal3", 0, 0, 1, 1)
    assert count(cell, "Metal1") == count(cell, "Metal2") == count(cell, "Metal3") == 1
    assert count(cell, "Via1") > 0 and count(cell, "Via2") > 0
    assert count(cell, "Via3") == 0


def test_via_stack_going_nowhere_fails(cell):
    with pytest.raises(ValueError):
        draw.via_stack(cell, "Metal2", "Metal1", 0, 0, 1, 1)


def test_wire_straight_and_diagonal(cell):
    shape = draw.wire(cell, "Metal2", 0, 1, 5, 1, 0.4)
    assert shape == db.Box(-200, 800, 5200, 1200)
    with pytest.raises(ValueError):
        draw.wire(cell, "Metal2", 0, 0, 1, 1, 0.4)


def test_empty_rectangle_fails(cell):
    with pytest.raises(ValueError):
        draw.rect(cell, "Metal1", 0, 0, 0, 1)


def test_pin_and_label_layers(cell):
    draw.pin(cell, "Metal2", "OUTA", 0, 0, 1, 1)
    assert count(cell, "Metal2.pin") == 1
    texts = list(cell.shapes(draw.layer_index(cell.layout(), "Metal2.text")).each())
    assert [text.text_string for text in texts] == ["OUTA"]


def test_top_via_rules_come_from_the_kit():
    assert draw.cut_rules("TopVia1") == (pytest.approx(0.42), pytest.approx(0.42))


def cut_columns(cell, name):
    """Left edges of the cut columns in um."""
    shapes = cell.shapes(draw.layer_index(cell.layout(), name))
    return sorted({shape.box.left * cell.layout().dbu for shape in shapes.each()})


def test_large_via_array_takes_the_wide_space(cell):
    # four rows of 0.19 um Via2 at 0.22 um fit in 1.42 um; past three rows and
    # three columns the columns keep 0.29 um apart
    assert draw.cut_array(cell, "Via2", 0, 0, 1.42, 1.42) == 4 * 3
    lefts = cut_columns(cell, "Via2")
    assert [round(b - a, 3) for a, b in zip(lefts, lefts[1:])] == [0.48, 0.48]


def test_three_rows_keep_the_minimum_space(cell):
    assert draw.cut_array(cell, "Via2", 0, 0, 1.42, 1.01) == 4 * 3
    lefts = cut_columns(cell, "Via2")
    assert [round(b - a, 3) for a, b in zip(lefts, lefts[1:])] == [0.41, 0.41, 0.41]


def test_via_stack_reaches_top_metal_with_its_enclosure(cell):
    draw.via_stack(cell, "Metal3", "TopMetal1", 0, 0, 1.26, 1.26)
    assert count(cell, "TopVia1") == 1
    with pytest.raises(ValueError, match="no room"):
        draw.via_stack(cell, "Metal3", "TopMetal1", 2, 0, 3.255, 1.26)
