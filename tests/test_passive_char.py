# ------------------------------------------------------------------------------
# tests/test_passive_char.py
# Passive characterisation figures and their bench
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from canstack import kit
from canstack.measure import passive
from canstack.measure.stack import MeasureError
from driver import cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "passive_char.py")
CAP_DECK = os.path.join(ROOT, "benches", "passive_cap.sp")
RES_DECK = os.path.join(ROOT, "benches", "passive_res.sp")


def header(path, res="res_typ", cap="cap_typ"):
    models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    lines = [f".lib {models}/cornerRES.lib {res}" if res else "",
             f".lib {models}/cornerCAP.lib {cap}" if cap else "",
             ".temp 27", ".param vdd=3.3", ".param vddl=1.2"]
    with open(path, "w") as handle:
        handle.write("* corner\n" + "\n".join(lines) + "\n")
    return str(path)


# ------------------------------------------------------------------------------
# Header, wrapper and gap
# ------------------------------------------------------------------------------

def test_corner_sections_read(tmp_path):
    path = header(tmp_path / "h.spice", "res_wcs", "cap_bcs")
    assert passive.corner_sections(path) == {"res": "res_wcs", "cap": "cap_bcs"}


@pytest.mark.parametrize("res, cap", [(None, "cap_typ"), ("res_typ", None)])
def test_corner_section_missing_fails(tmp_path, res, cap):
    with pytest.raises(MeasureError, match="0 ways"):
        passive.corner_sections(header(tmp_path / "h.spice", res, cap))


def test_corner_section_twice_fails(tmp_path):
    path = header(tmp_path / "h.spice")
    with open(path, "a") as handle:
        handle.write(f".lib {kit.kit_root()}/libs.tech/ngspice/models/cornerRES.lib res_bcs\n")
    with pytest.raises(MeasureError, match="2 ways"):
        passive.corner_sections(path)


def test_corner_header_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="not readable"):
        passive.corner_sections(str(tmp_path / "none.spice"))


def test_wrapper():
    assert passive.wrapper("decap_bias", ["BIAS", "VSS"]) == ".subckt dut p n\nXcell p n decap_bias\n.ends dut\n"


@pytest.mark.parametrize("ports", [["A"], ["A", "B", "C"], ["A", "A"], ["A", ""]])
def test_wrapper_needs_two_ports(ports):
    with pytest.raises(MeasureError, match="two ports"):
        passive.wrapper("cell", ports)


def test_gap_both_orders():
    assert passive.gap(110, 100) == pytest.approx(10)
    assert passive.gap(90, 100) == pytest.approx(10)
    assert passive.gap(100, 110) == pytest.approx(100 / 11)


def test_gap_catches_a_factor_of_two():
    assert passive.gap(2, 1) > 10
    assert passive.gap(0.5, 1) > 10


@pytest.mark.parametrize("measured, hand", [(1, 0), (0, 1), (-1, 1), (float("nan"), 1)])
def test_gap_needs_positive_values(measured, hand):
    with pytest.raises(MeasureError):
        passive.gap(measured, hand)


# ------------------------------------------------------------------------------
# Decks on known parts
# ------------------------------------------------------------------------------

def ideal(tmp_path, body):
    path = tmp_path / "ideal.spice"
    path.write_text(f".subckt ideal A B\n{body}\n.ends ideal\n")
    return str(path)


def test_cap_deck_reads_a_known_series_rc(tmp_path):
    netlist = ideal(tmp_path, "R1 A M 5\nC1 M B 14p")
    values = passive.capacitor(CAP_DECK, header(tmp_path / "h.spice"), netlist, "ideal", ["A", "B"],
                               str(tmp_path / "run"))
    assert values["cap_pf"] == pytest.approx(14, rel=1e-3)
    assert values["esr_ohm"] == pytest.approx(5, rel=1e-3)


def test_res_deck_reads_a_known_resistor(tmp_path):
    netlist = ideal(tmp_path, "R1 A B 250k")
    values = passive.resistor(RES_DECK, header(tmp_path / "h.spice"), netlist, "ideal", ["A", "B"],
                              str(tmp_path / "run"))
    assert values["res_kohm"] == pytest.approx(250, rel=1e-6)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="deck not found"):
        passive.resistor(str(tmp_path / "none.sp"), header(tmp_path / "h.spice"),
                         ideal(tmp_path, "R1 A B 1k"), "ideal", ["A", "B"], str(tmp_path / "run"))


@pytest.mark.parametrize("output", ["cap_pf = 5.0\n", "esr_ohm = 5.0\n", "", "cap_pf = 5.0x\nesr_ohm = 5\n",
                                    "cap_pf = -5.0\nesr_ohm = 5\n", "cap_pf = 5.0\nesr_ohm = 0\n"])
def test_missing_garbled_or_negative_figures_fail(tmp_path, monkeypatch, output):
    monkeypatch.setattr(passive, "run", lambda deck, folder: output)
    with pytest.raises(MeasureError):
        passive.capacitor(CAP_DECK, header(tmp_path / "h.spice"), ideal(tmp_path, "C1 A B 1p"),
                          "ideal", ["A", "B"], str(tmp_path / "run"))


# ------------------------------------------------------------------------------
# Bench script
# ------------------------------------------------------------------------------

def bench(tmp_path, arguments, netlist, res="res_typ", cap="cap_typ"):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_HEADER=header(tmp_path / "h.spice", res, cap), SIGNOFF_NETLIST=netlist)
    os.makedirs(tmp_path / "run", exist_ok=True)
    return subprocess.run([sys.executable, BENCH] + arguments, capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=300)


def schematic(tmp_path, name):
    path = tmp_path / f"{name}.spice"
    path.write_text(cells.passive(name, cells.load_sizes()).netlist(name))
    return str(path)


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_bench_on_decap_vdd_schematic(tmp_path):
    """Second calculation: the simulated schematic against the hand values."""
    result = bench(tmp_path, ["decap_vdd"], schematic(tmp_path, "decap_vdd"))
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["cap_pf"] == pytest.approx(14, rel=0.01)
    assert values["cap_gap_pct"] < 1
    assert values["esr_gap_pct"] < 2


def test_bench_rb_cc_at_the_slow_corner(tmp_path):
    result = bench(tmp_path, ["gate_bias_resistor", "--with", "coupling_cap"],
                   schematic(tmp_path, "gate_bias_resistor"), "res_wcs", "cap_wcs")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["rb_cc_ns"] == pytest.approx(values["res_kohm"] * values["cc_pf"], rel=1e-5)
    assert values["cc_pf"] == pytest.approx(2.4 * 1.1, rel=0.01)
    assert values["res_gap_pct"] < 2


def test_bench_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, BENCH, "decap_bias"], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert "run under signoff" in result.stderr


@pytest.mark.parametrize("arguments", [["stack_n"], ["decap_bias", "--with", "coupling_cap"],
                                       ["gate_bias_resistor", "--with", "reference_resistor"]])
def test_bench_refuses_wrong_cells(tmp_path, arguments):
    result = bench(tmp_path, arguments, schematic(tmp_path, "decap_bias"))
    assert result.returncode != 0


def test_bench_fails_on_a_netlist_without_the_cell(tmp_path):
    result = bench(tmp_path, ["decap_bias"], ideal(tmp_path, "C1 A B 5p"))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_bench_fails_on_a_header_without_the_kit_libraries(tmp_path):
    result = bench(tmp_path, ["decap_bias"], schematic(tmp_path, "decap_bias"), cap=None)
    assert result.returncode != 0
    assert "cornerCAP" in result.stderr
