# ------------------------------------------------------------------------------
# tests/test_logic.py
# CMOS gate netlists
# ------------------------------------------------------------------------------

import pytest

from canstack import logic
from canstack.logic import Logic


def parse(line):
    """Name, drain, gate, source, bulk, model, finger width (um) and count of one device line."""
    fields = line.split()
    values = dict(field.split("=") for field in fields[6:])
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": fields[5], "w": float(values["w"].rstrip("u")), "m": int(values["m"]),
            "l": float(values["l"].rstrip("u"))}


@pytest.mark.parametrize("width, finger, count", [(4.0, 4.0, 1), (5.0, 5.0, 1), (5.01, 2.505, 2),
                                                  (26.667, 4.445, 6), (0.5, 0.5, 1)])
def test_fingers_no_wider_than_limit(width, finger, count):
    assert logic.fingers(width) == (finger, count)
    assert finger <= logic.FINGER_WIDEST


@pytest.mark.parametrize("width", [0, -1.0, float("nan")])
def test_bad_width_fails(width):
    with pytest.raises(ValueError):
        logic.fingers(width)


def test_inverter():
    devices = [parse(line) for line in Logic("VDDLG", "VSS").inverter("I1", "A", "Y", 2.0, 12.0)]
    n, p = devices
    assert (n["model"], n["d"], n["g"], n["s"], n["b"]) == ("sg13_lv_nmos", "Y", "A", "VSS", "VSS")
    assert (p["model"], p["d"], p["g"], p["s"], p["b"]) == ("sg13_lv_pmos", "Y", "A", "VDDLG", "VDDLG")
    assert n["w"] * n["m"] == pytest.approx(2.0)
    assert p["w"] * p["m"] == pytest.approx(12.0, abs=0.01)
    assert p["w"] <= logic.FINGER_WIDEST and n["l"] == p["l"] == logic.LENGTH


def test_nand_series_nmos_first_input_at_output():
    devices = {d["name"]: d for d in map(parse, Logic().nand("G", ["A", "B"], "Y", 3.0, 2.0))}
    top, bottom = devices["XGN0"], devices["XGN1"]
    assert (top["d"], top["g"]) == ("Y", "A")
    assert top["s"] == bottom["d"] == "G_S1"
    assert (bottom["g"], bottom["s"]) == ("B", "VSS")
    for name in ("XGP0", "XGP1"):
        assert (devices[name]["d"], devices[name]["s"], devices[name]["model"]) == ("Y", "VDD", "sg13_lv_pmos")
    assert {devices["XGP0"]["g"], devices["XGP1"]["g"]} == {"A", "B"}


def test_nor_series_pmos_first_input_at_output():
    devices = {d["name"]: d for d in map(parse, Logic().nor("G", ["A", "B"], "Y", 1.0, 4.0))}
    top, bottom = devices["XGP0"], devices["XGP1"]
    assert (top["d"], top["g"]) == ("Y", "A")
    assert top["s"] == bottom["d"] == "G_S1"
    assert (bottom["g"], bottom["s"], bottom["b"]) == ("B", "VDD", "VDD")
    for name in ("XGN0", "XGN1"):
        assert (devices[name]["d"], devices[name]["s"]) == ("Y", "VSS")


def test_gate_load():
    (load,) = map(parse, Logic("VDDLG", "VSS").gate_load("L", "D", 16.0))
    assert (load["model"], load["g"], load["d"], load["s"], load["b"]) == \
        ("sg13_lv_pmos", "D", "VDDLG", "VDDLG", "VDDLG")
    assert load["w"] * load["m"] == pytest.approx(16.0)


@pytest.mark.parametrize("call", [
    lambda gates: gates.nand("G", ["A"], "Y", 1, 1),
    lambda gates: gates.nor("G", ["A", ""], "Y", 1, 1),
    lambda gates: gates.inverter("G", "A", "", 1, 1),
    lambda gates: gates.inverter("G", "A", "Y", 1, 0),
    lambda gates: gates.gate_load("G", "", 1),
])
def test_bad_gate_fails(call):
    with pytest.raises(ValueError):
        call(Logic())


def test_one_rail_fails():
    with pytest.raises(ValueError):
        Logic("VSS", "VSS")
