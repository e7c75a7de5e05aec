# ------------------------------------------------------------------------------
# tests/test_mim.py
# cap_cmim array parameters, netlist and plates
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from canstack import draw, kit
from canstack.mim import MimArray


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(draw.layer_index(layout, name))).merged()


def labels(layout, cell, metal):
    index = draw.layer_index(layout, metal + ".text")
    return sorted(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())


@pytest.fixture(scope="module")
def drawn():
    layout = kit.new_layout()
    array = MimArray(10, 12, 2, 3, "TOP", "BOT")
    return layout, array.draw(layout, "mim"), array


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_narrowest_unit_passes():
    MimArray(1.14, 1.145, 1, 1, "A", "B")


def test_unit_under_the_kit_area_fails():
    # 1.14 um square is 1.2996 um2, under the kit's 1.3 um2
    with pytest.raises(ValueError, match="um2"):
        MimArray(1.14, 1.14, 1, 1, "A", "B")


@pytest.mark.parametrize("width, length", [(1.135, 10), (10, 1.135), (0, 10)])
def test_unit_side_under_the_kit_fails(width, length):
    with pytest.raises(ValueError, match="under the kit"):
        MimArray(width, length, 1, 1, "A", "B")


def test_largest_unit_passes_and_one_step_more_fails():
    MimArray(75, 75, 1, 1, "A", "B")
    with pytest.raises(ValueError, match="um2"):
        MimArray(75, 75.005, 1, 1, "A", "B")


def test_unit_off_grid_fails():
    with pytest.raises(ValueError, match="grid"):
        MimArray(10.002, 10, 1, 1, "A", "B")


@pytest.mark.parametrize("rows, columns", [(0, 1), (1, 0), (-1, 2), (1.5, 1), (True, 1), ("2", 1)])
def test_bad_rows_or_columns_fail(rows, columns):
    with pytest.raises(ValueError, match="rows|columns"):
        MimArray(10, 10, rows, columns, "A", "B")


@pytest.mark.parametrize("top, bottom", [("", "B"), ("A", ""), (None, "B"), ("A", None)])
def test_missing_plate_net_fails(top, bottom):
    with pytest.raises(ValueError, match="plate net"):
        MimArray(10, 10, 1, 1, top, bottom)


def test_plates_on_one_net_fail():
    with pytest.raises(ValueError, match="both on"):
        MimArray(10, 10, 1, 1, "VSS", "VSS")


# ------------------------------------------------------------------------------
# Netlist and hand value
# ------------------------------------------------------------------------------

def test_netlist_top_plate_first_and_m_counts_units():
    text = MimArray(28.81, 28.81, 2, 2, "BIAS", "VSS").netlist("decap_bias")
    assert text.splitlines() == [
        ".subckt decap_bias BIAS VSS",
        "XC1 BIAS VSS cap_cmim w=28.81u l=28.81u m=4",
        ".ends decap_bias",
    ]


def test_capacitance_is_area_and_perimeter_times_the_kit_density():
    # 1.5 fF/um2 and 0.04 fF/um from the kit's typical models
    array = MimArray(20, 30, 2, 1, "A", "B")
    assert array.capacitance() == pytest.approx(2 * (1.5e-15 * 600 + 4e-17 * 100), rel=1e-9)
    assert array.capacitance("cap_wcs") == pytest.approx(2 * (1.65e-15 * 600 + 4e-17 * 100), rel=1e-9)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_every_unit_is_placed(drawn):
    layout, cell, array = drawn
    mim = region(layout, cell, "MIM")
    assert mim.count() == array.count == 6
    assert mim.area() == pytest.approx(6 * kit.um(10) * kit.um(12))


def test_bottom_plates_share_one_sheet_apart_from_the_tab(drawn):
    layout, cell, array = drawn
    metal5 = region(layout, cell, "Metal5")
    assert metal5.count() == 2
    sheet = [polygon for polygon in metal5.each() if polygon.bbox().left < 0][0]
    assert (region(layout, cell, "MIM") - db.Region(sheet)).is_empty()
    tab = db.Region(draw.box(*array.geometry["top"]))
    assert not (tab & metal5).is_empty()
    assert (tab & db.Region(sheet)).is_empty()


def test_top_plates_share_one_sheet_that_reaches_the_tab(drawn):
    layout, cell, array = drawn
    top = region(layout, cell, "TopMetal1")
    assert top.count() == 1
    assert not (region(layout, cell, "TopVia1") & region(layout, cell, "Metal5")
                & db.Region(draw.box(*array.geometry["top"]))).is_empty()
    assert (region(layout, cell, "Vmim") - top).is_empty()


def test_ports_are_labelled_on_their_plates(drawn):
    layout, cell, _ = drawn
    assert labels(layout, cell, "TopMetal1") == ["TOP"]
    assert labels(layout, cell, "Metal5") == ["BOT"]
