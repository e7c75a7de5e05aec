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
