# ------------------------------------------------------------------------------
# tests/test_spice.py
# Subcircuit writer
# ------------------------------------------------------------------------------

import pytest

from canstack import spice


def test_mos_line():
    line = spice.mos("MN1A", "XA", "GA", "VSS", "VSS", "nmos", 60, 0.13, 6)
    assert line == "XMN1A XA GA VSS VSS sg13_lv_nmos w=60u l=0.13u ng=6 m=1"
    line = spice.mos("MN1A", "XA", "GA", "VSS", "VSS", "nmos", 10, 0.13, multiplier=6)
    assert line == "XMN1A XA GA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=6"


def test_hv_models():
    assert " sg13_hv_pmos " in spice.mos("M", "D", "G", "S", "B", "pmosHV", 18, 0.4, 2)
    assert " sg13_hv_nmos " in spice.mos("M", "D", "G", "S", "B", "nmosHV", 18, 0.45, 2)


@pytest.mark.parametrize("width, length, fingers, multiplier",
                         [(0, 0.13, 1, 1), (10, 0, 1, 1), (10, 0.13, 0, 1), (10, 0.13, 1, 0)])
def test_bad_sizes_fail(width, length, fingers, multiplier):
    with pytest.raises(ValueError):
        spice.mos("M", "D", "G", "S", "B", "nmos", width, length, fingers, multiplier)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        spice.mos("M", "D", "G", "S", "B", "nfet", 1, 0.13, 1)


def test_subcircuit_text():
    text = spice.subcircuit("cell", ["A", "B"], ["R1 A B 1k"])
    assert text == ".subckt cell A B\nR1 A B 1k\n.ends cell\n"


def test_subcircuit_port_faults():
    with pytest.raises(ValueError):
        spice.subcircuit("cell", [], [])
    with pytest.raises(ValueError):
        spice.subcircuit("cell", ["A", "A"], [])


def test_junctions_are_written():
    line = spice.mos("M", "D", "G", "S", "B", "nmos", 10, 0.13, 2,
                     junctions={"ad": 3.8, "as": 6.8, "pd": 20.76, "ps": 41.36})
    assert line.endswith("ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u")


@pytest.mark.parametrize("junctions", [{"ad": 1, "as": 1, "pd": 1}, {"ad": 1, "as": 0, "pd": 1, "ps": 1}])
def test_bad_junctions_fail(junctions):
    with pytest.raises(ValueError):
        spice.mos("M", "D", "G", "S", "B", "nmos", 10, 0.13, 2, junctions=junctions)


def test_cap_cmim_line_top_plate_first():
    assert spice.cap_cmim("C1", "GATE", "DRIVE", 28.23, 28.23, 2) == "XC1 GATE DRIVE cap_cmim w=28.23u l=28.23u m=2"


@pytest.mark.parametrize("top, bottom, width, multiplier", [("A", "A", 10, 1), ("", "B", 10, 1),
                                                             ("A", "B", 0, 1), ("A", "B", 10, 0)])
def test_bad_cap_cmim_fails(top, bottom, width, multiplier):
    with pytest.raises(ValueError):
        spice.cap_cmim("C1", top, bottom, width, 10, multiplier)


def test_rppd_line():
    assert spice.rppd("R1", "A", "B", "0", 0.5, 20) == "XR1 A B 0 rppd w=0.5u l=20u b=0 m=1"
    with pytest.raises(ValueError):
        spice.rppd("R1", "A", "B", "", 0.5, 20)
    with pytest.raises(ValueError):
        spice.rppd("R1", "A", "B", "0", 0.5, -1)
