# ------------------------------------------------------------------------------
# tests/test_fingers.py
# Finger patterns, limits and netlists
# ------------------------------------------------------------------------------

import pytest

from canstack import kit
from canstack.fingers import FingerArray, parse_pattern

NETS = {"A": ("GA", "XA", "VSS"), "B": ("GB", "XB", "VSS")}


def array(**changes):
    settings = dict(device="nmos", finger_width=10.0, length=0.13, fingers=2, pattern="ABAB",
                    nets=NETS, bulk="VSS")
    settings.update(changes)
    return FingerArray(**settings)


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern", ["ABAB", "ABBA", "A", "BA"])
def test_patterns_parse(pattern):
    assert parse_pattern(pattern, NETS) == list(pattern)


@pytest.mark.parametrize("pattern", ["", "ABC", "AB B", "D", None])
def test_bad_patterns_fail(pattern):
    with pytest.raises(ValueError):
        parse_pattern(pattern, NETS)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", [5.0, 10.0])
def test_finger_width_at_limits(width):
    array(finger_width=width)


@pytest.mark.parametrize("width", [4.995, 10.005])
def test_finger_width_just_past_limits_fails(width):
    with pytest.raises(ValueError):
        array(finger_width=width)


@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_odd_or_missing_fingers_fail(fingers):
    with pytest.raises(ValueError):
        array(fingers=fingers)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        array(device="nfet")


def test_dummies_need_a_net():
    with pytest.raises(ValueError):
        array(dummies=1)


# ------------------------------------------------------------------------------
# Netlist and drawing
# ------------------------------------------------------------------------------

def test_one_device_per_net_set():
    lines = array(pattern="ABBA", fingers=4).netlist_lines("MN1")
    assert [line.split(" ad=")[0] for line in lines] == [
        "XMN1A XA GA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=8",
        "XMN1B XB GB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=8",
    ]


def test_junctions_of_a_group():
    # 10 um fingers of the LV nMOS PCell: outer strips 0.34 um, the inner one 0.38 um
    junctions = array().diffusion()
    assert junctions["as"] == pytest.approx(2 * 0.34 * 10)
    assert junctions["ad"] == pytest.approx(0.38 * 10)
    assert junctions["ps"] == pytest.approx(2 * 2 * (0.34 + 10))
    assert junctions["pd"] == pytest.approx(2 * (0.38 + 10))
    line = array().netlist_lines("M")[0]
    # per finger, as Magic extracts it
    assert line.endswith("m=4 ad=1.9p as=3.4p pd=10.38u ps=20.68u")


def test_dummies_are_drawn_but_not_netlisted():
    row = array(dummies=1, dummy_net="VSS")
    layout = kit.new_layout()
    cell = layout.create_cell("row")
    geometry = row.place(cell)
    assert [letter for letter, *_ in geometry["groups"]] == ["D", "A", "B", "A", "B", "D"]
    assert len(row.netlist_lines("M")) == 2


def test_bands_cover_every_terminal_net():
    layout = kit.new_layout()
    cell = layout.create_cell("row")
    geometry = array().place(cell)
    assert set(geometry["bands"]) == {"VSS", "XA", "XB"}
    assert set(geometry["buses"]) == {"GA", "GB"}
    assert cell.child_instances() == 4


def test_too_many_bands_for_the_finger_fail():
    nets = {letter: ("G" + letter, "D" + letter, "S" + letter) for letter in "ABC"}
    with pytest.raises(ValueError, match="bands"):
        layout = kit.new_layout()
        array(finger_width=5.0, pattern="ABC", nets=nets).place(layout.create_cell("row"))


def test_width_matches_the_placed_row():
    row = array(dummies=2, dummy_net="VSS")
    layout = kit.new_layout()
    geometry = row.place(layout.create_cell("row"))
    assert row.width() == pytest.approx(geometry["right"] - geometry["left"])


def test_row_cell_and_netlist():
    row = array()
    layout = kit.new_layout()
    cell = row.draw(layout, "switch")
    assert cell.name == "switch"
    assert row.netlist("switch", "MN").splitlines()[0] == ".subckt switch VSS XA XB GA GB"


def test_bus_order_leaves_tracks_for_other_nets():
    layout = kit.new_layout()
    cell = layout.create_cell("row")
    row = array(pattern="B", bus_order=["GA", "VSS", "GB"])
    geometry = row.place(cell)
    assert list(geometry["buses"]) == ["GB"]
    assert [geometry["tracks"][net][0] for net in ("GA", "VSS", "GB")] == sorted(
        geometry["tracks"][net][0] for net in ("GA", "VSS", "GB"))
    assert geometry["top"] == geometry["tracks"]["GB"][1]


@pytest.mark.parametrize("order", [["GA"], ["GA", "GB", "GA"]])
def test_bus_order_must_name_each_gate_once(order):
    with pytest.raises(ValueError, match="bus order"):
        array(bus_order=order)
