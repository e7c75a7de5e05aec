# ------------------------------------------------------------------------------
# tests/test_rppd.py
# rppd array parameters, netlist and wiring
# ------------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from canstack import draw, kit
from canstack.rppd import RppdArray

CONDUCTORS = ("Metal1", "Via1", "Metal2")


def connectivity(layout, cell):
    """KLayout's own net extraction of the Metal1 to Metal2 wiring, labels as names."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(draw.layer_index(layout, name), name) for name in CONDUCTORS}
    for metal in ("Metal1", "Metal2"):
        text = l2n.make_text_layer(draw.layer_index(layout, metal + ".text"), metal + "_text")
        l2n.connect(layers[metal])
        l2n.connect(layers[metal], text)
    l2n.connect(layers["Metal1"], layers["Via1"])
    l2n.connect(layers["Via1"], layers["Metal2"])
    l2n.extract_netlist()
    return l2n, layers["Metal1"]


def net_at(l2n, metal1, box):
    net = l2n.probe_net(metal1, db.DPoint((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
    assert net is not None
    return net.expanded_name()


def named_nets(l2n, name):
    circuit = l2n.netlist().circuit_by_name(name)
    return sorted(net.expanded_name() for net in circuit.each_net() if not net.expanded_name().startswith("$"))


def wired(width, length, units, mode, ends, dummy):
    layout = kit.new_layout()
    array = RppdArray(width, length, units, mode, ends, dummy)
    cell = array.draw(layout, "row")
    l2n, metal1 = connectivity(layout, cell)
    return array, l2n, metal1


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_smallest_unit_passes():
    RppdArray(0.5, 0.5, 1, "series", ("A", "B"), "A")


@pytest.mark.parametrize("width, length", [(0.495, 2), (2, 0.495), (1000.005, 2), (2, 1000.005)])
def test_unit_outside_the_kit_fails(width, length):
    with pytest.raises(ValueError, match="outside the kit"):
        RppdArray(width, length, 1, "series", ("A", "B"), "A")


def test_largest_unit_passes():
    RppdArray(1000, 1000, 1, "series", ("A", "B"), "A")


def test_unit_off_grid_fails():
    with pytest.raises(ValueError, match="grid"):
        RppdArray(1.002, 2, 1, "series", ("A", "B"), "A")


@pytest.mark.parametrize("mode", ["serial", "", None, "Parallel"])
def test_bad_mode_fails(mode):
    with pytest.raises(ValueError, match="mode"):
        RppdArray(1, 2, 2, mode, ("A", "B"), "A")


@pytest.mark.parametrize("units", [0, -1, 1.5, True, "3"])
def test_bad_unit_count_fails(units):
    with pytest.raises(ValueError, match="units"):
        RppdArray(1, 2, units, "series", ("A", "B"), "A")


@pytest.mark.parametrize("dummy", ["", None])
def test_missing_dummy_net_fails(dummy):
    with pytest.raises(ValueError, match="dummies"):
        RppdArray(1, 2, 2, "series", ("A", "B"), dummy)


@pytest.mark.parametrize("ends", [("A", "A"), ("A", ""), ("A",), ("A", "B", "C")])
def test_bad_ends_fail(ends):
    with pytest.raises(ValueError, match="end nets"):
        RppdArray(1, 2, 2, "series", ends, "A")


def test_missing_body_fails():
    with pytest.raises(ValueError, match="body"):
        RppdArray(1, 2, 2, "series", ("A", "B"), "A", body="")


# ------------------------------------------------------------------------------
# Netlist and hand value
# ------------------------------------------------------------------------------

def test_series_netlist_chains_units_and_shorts_dummies():
    text = RppdArray(1, 4.28, 3, "series", ("GATE", "BIAS"), "BIAS").netlist("rb")
    assert text.splitlines() == [
        ".subckt rb GATE BIAS",
        "XR1 GATE N1 0 rppd w=1u l=4.28u b=0 m=1",
        "XR2 N1 N2 0 rppd w=1u l=4.28u b=0 m=1",
        "XR3 N2 BIAS 0 rppd w=1u l=4.28u b=0 m=1",
        "XRD1 BIAS BIAS 0 rppd w=1u l=4.28u b=0 m=1",
        "XRD2 BIAS BIAS 0 rppd w=1u l=4.28u b=0 m=1",
        ".ends rb",
    ]


def test_parallel_netlist_multiplies_with_m():
    text = RppdArray(8, 1.6, 12, "parallel", ("VDD", "DAMP"), "VDD", body="VSS").netlist("r")
    assert "XR1 VDD DAMP VSS rppd w=8u l=1.6u b=0 m=12" in text


def test_separate_dummy_net_becomes_a_port():
    array = RppdArray(1, 2, 2, "series", ("A", "B"), "VSS")
    assert array.ports == ["A", "B", "VSS"]
    assert array.netlist("r").splitlines()[0] == ".subckt r A B VSS"


def test_inner_node_clash_fails():
    with pytest.raises(ValueError, match="clash"):
        RppdArray(1, 2, 3, "series", ("N1", "B"), "B").netlist("r")


def test_resistance_is_squares_and_heads():
    # 260 ohm a square over w + 6 nm, 35 ohm um at each head, from the kit's typical models
    unit = 260 * 10 / 1.006 + 2 * 35 / 1
    assert RppdArray(1, 10, 3, "series", ("A", "B"), "A").resistance() == pytest.approx(3 * unit)
    assert RppdArray(1, 10, 4, "parallel", ("A", "B"), "A").resistance() == pytest.approx(unit / 4)
    wide = RppdArray(1, 10, 1, "series", ("A", "B"), "A").resistance("res_wcs")
    assert wide == pytest.approx(286 * 10 / 1.006 + 70)


def test_resistance_agrees_with_the_pcell_label():
    """The kit's PCell prints its own resistance estimate on the TEXT layer."""
    layout = kit.new_layout()
    array = RppdArray(1, 10, 1, "series", ("A", "B"), "A")
    unit = kit.pcell(layout, "rppd", {"w": "1u", "l": "10u"})
    texts = [shape.text_string for shape in unit.shapes(draw.layer_index(layout, "TEXT")).each()
             if shape.is_text()]
    value = float(re.search(r"r=([0-9.]+)", " ".join(texts)).group(1))
    assert array.resistance() == pytest.approx(value, rel=1e-3)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("units, dummy", [(1, "A"), (2, "A"), (3, "B"), (4, "B"), (3, "RAIL")])
def test_series_chain_wiring(units, dummy):
    array, l2n, metal1 = wired(1, 3, units, "series", ("A", "B"), dummy)
    heads = array.geometry["heads"]
    assert named_nets(l2n, "row") == sorted(array.ports)
    assert net_at(l2n, metal1, heads[1][0]) == "A"
    last = heads[units][1] if units % 2 else heads[units][0]
    assert net_at(l2n, metal1, last) == "B"
    for index in range(1, units):
        side = 1 if index % 2 else 0
        inner = net_at(l2n, metal1, heads[index][side])
        assert inner.startswith("$")
        assert net_at(l2n, metal1, heads[index + 1][side]) == inner
    for index in (0, units + 1):
        assert net_at(l2n, metal1, heads[index][0]) == dummy
        assert net_at(l2n, metal1, heads[index][1]) == dummy


@pytest.mark.parametrize("dummy", ["A", "B", "RAIL"])
def test_parallel_wiring(dummy):
    array, l2n, metal1 = wired(2, 1, 3, "parallel", ("A", "B"), dummy)
    heads = array.geometry["heads"]
    assert named_nets(l2n, "row") == sorted(array.ports)
    for low, high in heads[1:-1]:
        assert net_at(l2n, metal1, low) == "A"
        assert net_at(l2n, metal1, high) == "B"
    for low, high in (heads[0], heads[-1]):
        assert net_at(l2n, metal1, low) == net_at(l2n, metal1, high) == dummy


def test_connectivity_sees_a_short():
    array, _, _ = wired(1, 3, 2, "series", ("A", "B"), "A")
    layout = kit.new_layout()
    cell = array.draw(layout, "row")
    draw.rect(cell, "Metal2", *array.geometry["pads"]["A"][:2], *array.geometry["pads"]["B"][2:])
    l2n, _ = connectivity(layout, cell)
    assert named_nets(l2n, "row") != ["A", "B"]
