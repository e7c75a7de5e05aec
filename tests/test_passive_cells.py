# ------------------------------------------------------------------------------
# tests/test_passive_cells.py
# Passive cells as built from driver/sizes.toml
# ------------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from canstack import draw
from canstack.sizing.knee import CC_PER_UM, F0
from driver import cells

# RB CC window (Burst Driver Architecture, section 2.2)
TAU_MIN = 20 / F0
TAU_MAX = 15e-9


@pytest.fixture(scope="module")
def sizes():
    return cells.load_sizes()


@pytest.fixture(scope="module")
def built(sizes):
    names = list(cells.CAPACITORS) + list(cells.RESISTORS) + ["decap_vdd"]
    return {name: cells.BUILDERS[name](sizes) for name in names}


def multiplier(sizes):
    return int(sizes["multiplier"])


# ------------------------------------------------------------------------------
# Values against their targets
# ------------------------------------------------------------------------------

def test_decap_bias_is_5_pf(sizes):
    assert cells.passive("decap_bias", sizes).capacitance() == pytest.approx(5e-12, rel=0.01)


def test_decap_vddl_is_5_pf_per_unit_of_m(sizes):
    expected = 5e-12 * multiplier(sizes)
    assert cells.passive("decap_vddl", sizes).capacitance() == pytest.approx(expected, rel=0.01)


def test_decap_vdd_is_7_pf_and_10_ohm_per_unit_of_m(sizes):
    item = cells.passive("decap_vdd", sizes)
    assert item.capacitor.capacitance() == pytest.approx(7e-12 * multiplier(sizes), rel=0.01)
    assert item.resistor.resistance() == pytest.approx(10 / multiplier(sizes), rel=0.02)


def test_coupling_cap_follows_mp1(sizes):
    width = sizes["stack_p"]["switch"]["width"] * multiplier(sizes)
    assert cells.passive("coupling_cap", sizes).capacitance() == pytest.approx(CC_PER_UM * width, rel=0.01)


def test_reference_resistor_sets_10_ua(sizes):
    # the bias mirror's diode sits at 0.65 V at tt (mirror_ratio bench)
    resistance = cells.passive("reference_resistor", sizes).resistance()
    assert (3.3 - 0.65) / resistance == pytest.approx(10e-6, rel=0.03)


def test_rb_cc_near_the_middle_of_its_window(sizes):
    tau = (cells.passive("gate_bias_resistor", sizes).resistance()
           * cells.passive("coupling_cap", sizes).capacitance())
    assert tau == pytest.approx(math.sqrt(TAU_MIN * TAU_MAX), rel=0.05)


@pytest.mark.parametrize("res, cap", [("res_wcs", "cap_wcs"), ("res_bcs", "cap_bcs"),
                                      ("res_wcs", "cap_bcs"), ("res_bcs", "cap_wcs")])
def test_rb_cc_inside_its_window_at_the_kit_corners(sizes, res, cap):
    tau = (cells.passive("gate_bias_resistor", sizes).resistance(res)
           * cells.passive("coupling_cap", sizes).capacitance(cap))
    assert TAU_MIN < tau < TAU_MAX


def test_unknown_passive_fails(sizes):
    with pytest.raises(ValueError):
        cells.passive("stack_n", sizes)


def test_per_m_keys_scale(sizes):
    scaled = dict(sizes, multiplier=3)
    assert cells.passive("decap_vddl", scaled).count == 3 * cells.passive("decap_vddl", sizes).count // 2
    assert cells.passive("decap_bias", scaled).count == cells.passive("decap_bias", sizes).count


@pytest.mark.parametrize("key, value, message", [("mode", "series", "parallel"), ("dummy", "VSS", "on VDD"),
                                                 ("dummy", "DAMP", "on VDD")])
def test_decap_vdd_resistor_layout_limits(sizes, key, value, message):
    table = dict(sizes["decap_vdd"], resistor=dict(sizes["decap_vdd"]["resistor"], **{key: value}))
    with pytest.raises(ValueError, match=message):
        cells.DampedDecap(dict(sizes, decap_vdd=table))


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

PORTS = {
    "decap_bias": ["BIAS", "VSS"],
    "decap_vddl": ["VDDL", "VSS"],
    "decap_vdd": ["VDD", "VSS"],
    "coupling_cap": ["GATE", "DRIVE"],
    "gate_bias_resistor": ["GATE", "BIAS"],
    "reference_resistor": ["VDD", "REF"],
}


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_are_labelled_in_the_top_cell(built, name):
    layout, cell, netlist, _ = built[name]
    assert netlist.splitlines()[0] == f".subckt {name} {' '.join(PORTS[name])}"
    texts = []
    for metal in ("Metal2", "Metal5", "TopMetal1"):
        index = draw.layer_index(layout, metal + ".text")
        texts += [shape.text_string for shape in cell.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(PORTS[name])


def test_coupling_cap_top_plate_is_the_gate(built):
    assert "XC1 GATE DRIVE cap_cmim" in built["coupling_cap"][2]


def test_decap_vdd_reaches_its_top_plate(built):
    layout, cell, netlist, item = built["decap_vdd"]
    assert "XC1 DAMP VSS cap_cmim" in netlist
    assert "XR1 VDD DAMP VSS rppd" in netlist
    pad = item.geometry["resistor"]["pads"]["DAMP"]
    tab = item.geometry["capacitor"]["top"]
    via = db.Region(draw.box(tab[0], pad[1], tab[2], pad[3]))
    for name in ("Via2", "Via3", "Via4"):
        cuts = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, name)))
        assert not (cuts & via).is_empty()
    metal5 = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, "Metal5"))).merged()
    assert metal5.count() == 2
