# ------------------------------------------------------------------------------
# tests/test_spice.py
# Subcircuit writer
# ------------------------------------------------------------------------------

import pytest

from canstack import spice


def test_mos_line():
    line = spice.mos("MN1A", "XA", "GA", "VSS", "VSS", "nmos", 60, 0.13, 6)
    assert line == "XMN1A XA GA VSS VSS sg13_lv_nmos w=60u l=0.13u ng=6 m=1"


def test_hv_models():
    assert " sg13_hv_pmos " in spice.mos("M", "D", "G", "S", "B", "pmosHV", 18, 0.4, 2)
    assert " sg13_hv_nmos " in spice.mos("M", "D", "G", "S", "B", "nmosHV", 18, 0.45, 2)


@pytest.mark.parametrize("width, length, fingers", [(0, 0.13, 1), (10, 0, 1), (10, 0.13, 0)])
def test_bad_sizes_fail(width, length, fingers):
    with pytest.raises(ValueError):
        spice.mos("M", "D", "G", "S", "B", "nmos", width, length, fingers)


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
