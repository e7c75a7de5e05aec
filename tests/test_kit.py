# ------------------------------------------------------------------------------
# tests/test_kit.py
# Kit loading, layers, rules and PCells
# ------------------------------------------------------------------------------

import pytest

from canstack import kit


def test_layers_and_rules_come_from_the_kit():
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal2.text") == (10, 25)
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)


def test_unknown_layer_and_rule_fail():
    with pytest.raises(kit.KitError):
        kit.layer("Metal99")
    with pytest.raises(kit.KitError):
        kit.rule("NoSuchRule_a")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.kit_root()


def test_pcell_with_string_parameters():
    layout = kit.new_layout()
    cell = kit.pcell(layout, "nmos", {"w": "10u", "l": "0.13u", "ng": "2"})
    assert cell.bbox().width() == kit.um(1.32)


def test_unknown_pcell_parameter_fails():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="fingers"):
        kit.pcell(layout, "nmos", {"w": "10u", "fingers": "2"})


def test_unknown_pcell_fails():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="nosuchdevice"):
        kit.pcell(layout, "nosuchdevice", {})


# ------------------------------------------------------------------------------
# Passive models and PCell parameters
# ------------------------------------------------------------------------------

def test_cmim_density_from_the_model_files():
    assert kit.cmim_density() == {"area": pytest.approx(1.5e-15), "perimeter": pytest.approx(4e-17)}
    assert kit.cmim_density("cap_bcs")["area"] == pytest.approx(0.9 * 1.5e-15)


def test_rppd_model_from_the_model_files():
    assert kit.rppd_model() == {"sheet": 260.0, "width_offset": pytest.approx(0.006), "head": pytest.approx(35)}
    assert kit.rppd_model("res_bcs")["sheet"] == 234.0


def test_unknown_model_section_fails():
    with pytest.raises(kit.KitError, match="no section"):
        kit.rppd_model("res_nosuch")


CAP_CORNER = ".LIB cap_typ\n.param cap_carea = {area}\n.ENDL cap_typ\n"
CAP_MODEL = ".model cmim_core C (TC1=3.6E-6 {perimeter})\n"


@pytest.mark.parametrize("area, perimeter", [("1.5E-15x", "CJSW=40E-18"), ("", "CJSW=40E-18"),
                                             ("1.5E-15", ""), ("1.5E-15", "CJSW=forty")])
def test_garbled_cap_model_fails(monkeypatch, area, perimeter):
    files = {"cornerCAP.lib": CAP_CORNER.format(area=area),
             "capacitors_mod.lib": CAP_MODEL.format(perimeter=perimeter)}
    monkeypatch.setattr(kit, "model_text", lambda file, kit=kit.KIT: files[file])
    with pytest.raises(kit.KitError):
        kit.cmim_density()


def test_cap_parameter_given_twice_fails(monkeypatch):
    files = {"cornerCAP.lib": CAP_CORNER.format(area="1.5E-15\n.param cap_carea = 1.6E-15"),
             "capacitors_mod.lib": CAP_MODEL.format(perimeter="CJSW=40E-18")}
    monkeypatch.setattr(kit, "model_text", lambda file, kit=kit.KIT: files[file])
    with pytest.raises(kit.KitError, match="2 times"):
        kit.cmim_density()


def test_rppd_model_without_head_fails(monkeypatch):
    files = {"cornerRES.lib": ".LIB res_typ\n  .param rsh_rppd  = 260.0\n.ENDL res_typ\n",
             "resistors_mod.lib": ".subckt rppd 1 2 bn\n+weff=w+0.006e-6\n.ends rppd\n"}
    monkeypatch.setattr(kit, "model_text", lambda file, kit=kit.KIT: files[file])
    with pytest.raises(kit.KitError, match="rzspec"):
        kit.rppd_model()


def test_missing_model_file_fails():
    with pytest.raises(kit.KitError, match="not found"):
        kit.model_text("nosuch.lib")


@pytest.mark.parametrize("text, value", [("0.50u", 0.5e-6), ("1m", 1e-3), ("5625.0", 5625.0), ("40p", 40e-12),
                                         ("1.5E-15", 1.5e-15), (".5", 0.5)])
def test_si_values(text, value):
    assert kit.si_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "1x", "one"])
def test_garbled_si_values_fail(text):
    with pytest.raises(kit.KitError):
        kit.si_value(text)


def test_tech_parameters():
    assert kit.tech_param("rppd_minW") == pytest.approx(0.5e-6)
    with pytest.raises(kit.KitError):
        kit.tech_param("nosuch_param")
