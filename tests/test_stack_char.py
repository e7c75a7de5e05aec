# ------------------------------------------------------------------------------
# tests/test_stack_char.py
# Stack characterisation figures and their second simulation
# ------------------------------------------------------------------------------

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack import kit  # noqa: E402
from canstack.measure import stack  # noqa: E402
from driver import cells  # noqa: E402

DECK_N = os.path.join(ROOT, "benches", "stack_char_n.sp")
RON_V  = 0.05
SLEW   = 1e9    # V/s, OUTA ramp


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_figures_read():
    text = "Doing analysis\nron_ohm = 3.312878e+01\nxa_v = 1.5e-02\ncout_ff = 51.7\n"
    assert stack.figures(text, stack.NAMES) == {"ron_ohm": 33.12878, "xa_v": 0.015, "cout_ff": 51.7}


def test_figures_missing():
    with pytest.raises(stack.MeasureError, match="cout_ff"):
        stack.figures("ron_ohm = 33\nxa_v = 0.01\n", stack.NAMES)


def test_figures_empty():
    with pytest.raises(stack.MeasureError):
        stack.figures("", stack.NAMES)


@pytest.mark.parametrize("value", ["3.3e+0x", "nan", "inf", "-"])
def test_figures_garbled(value):
    with pytest.raises(stack.MeasureError):
        stack.figures(f"ron_ohm = {value}\nxa_v = 0.01\ncout_ff = 51\n", stack.NAMES)


def test_figures_twice():
    with pytest.raises(stack.MeasureError, match="twice"):
        stack.figures("ron_ohm = 33\nron_ohm = 34\nxa_v = 0.01\ncout_ff = 51\n", stack.NAMES)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_positive_edge():
    assert stack.positive("ron_ohm", 1e-12) == 1e-12
    for value in (0.0, -1e-12, float("nan")):
        with pytest.raises(stack.MeasureError):
            stack.positive("ron_ohm", value)


def test_gap_both_orders():
    assert stack.gap_pct(110, 100) == pytest.approx(10)
    assert stack.gap_pct(90, 100) == pytest.approx(10)
    assert stack.gap_pct(100, 110) == pytest.approx(100 / 11)


def test_gap_needs_reference():
    with pytest.raises(stack.MeasureError):
        stack.gap_pct(1, 0)


def test_agrees_edge():
    assert stack.agrees(109.99, 100, 10)
    assert not stack.agrees(110.01, 100, 10)
    assert not stack.agrees(89.99, 100, 10)


def test_deck_needs_title(tmp_path):
    with pytest.raises(stack.MeasureError):
        stack.with_includes("", [])
    with pytest.raises(stack.MeasureError, match="not found"):
        stack.with_includes("* title\n.end\n", [str(tmp_path / "missing.spice")])


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def test_run_fails_on_error(tmp_path):
    with pytest.raises(stack.MeasureError, match="ngspice failed"):
        stack.run("* broken deck\nX1 a b nosuch\n.end\n", str(tmp_path))


def test_run_missing_figure(tmp_path):
    output = stack.run("* no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n",
                       str(tmp_path))
    with pytest.raises(stack.MeasureError, match="not printed"):
        stack.figures(output, stack.NAMES)


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def header(path):
    models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    with open(path, "w") as handle:
        handle.write(f".lib {models}/cornerMOSlv.lib mos_tt\n"
                     f".lib {models}/cornerMOShv.lib mos_tt\n"
                     ".temp 27\n.param vdd=3.3\n.param vddl=1.2\n")
    return path


def deck_threshold():
    with open(DECK_N) as handle:
        return float(re.search(r"^\.param\s+vthn\s*=\s*(\S+)", handle.read(), re.M).group(1))


def device(part, sizes):
    entry = sizes["stack_n"][part]
    width = entry["width"] * sizes.get("multiplier", 1)
    fingers = round(width / entry["finger_width"])
    return f"w={width}u l={entry['length']}u ng={fingers}"


@pytest.fixture(scope="module")
def schematic_n(tmp_path_factory):
    """The stack_n bench on the schematic, shared by the second simulations."""
    folder = tmp_path_factory.mktemp("stack_n")
    netlist = folder / "stack_n.spice"
    netlist.write_text(cells.stack("n", cells.load_sizes()).netlist())
    models = header(str(folder / "header.spice"))
    measured = stack.characterise(DECK_N, models, str(netlist), str(folder / "stack"))
    return models, str(netlist), measured


def test_ron_n_against_devices(tmp_path, schematic_n):
    """Half-stack on-resistance against MN1 and MN2 simulated alone and summed."""
    sizes = cells.load_sizes()
    models, _, measured = schematic_n

    # devices alone
    threshold = deck_threshold()
    inner = measured["xa_v"]
    deck = "\n".join([
        "* MN1 and MN2 of stack_n alone",
        "Vg1 g1 0 {vddl}",
        f"Vd1 d1 0 {inner}",
        f"XMN1 d1 g1 0 0 sg13_lv_nmos {device('switch', sizes)}",
        f"Vg2 g2 0 {{vddl + {threshold}}}",
        f"Vd2 d2 0 {RON_V}",
        f"Vs2 s2 0 {inner}",
        f"XMN2 d2 g2 s2 0 sg13_hv_nmos {device('cascode', sizes)}",
        ".control", "op",
        "let r1_ohm = v(d1) / (-i(vd1))",
        "let r2_ohm = (v(d2) - v(s2)) / (-i(vd2))",
        "print r1_ohm", "print r2_ohm",
        ".endc", ".end", ""])
    output = stack.run(stack.with_includes(deck, [models]), str(tmp_path / "devices"))
    parts = stack.figures(output, ("r1_ohm", "r2_ohm"))
    total = stack.positive("r1_ohm", parts["r1_ohm"]) + stack.positive("r2_ohm", parts["r2_ohm"])

    print(f"ron_ohm = {measured['ron_ohm']:.4f}, mn1 = {parts['r1_ohm']:.4f}, mn2 = {parts['r2_ohm']:.4f}")
    assert 0 < inner < RON_V
    assert stack.agrees(total, measured["ron_ohm"], 10)


def test_cout_n_against_ramp(tmp_path, schematic_n):
    """Output capacitance at 2.4 GHz against the current of a slow OUTA ramp."""
    models, netlist, measured = schematic_n

    # ramp of 0.2 V about VDD/2
    deck = "\n".join([
        "* stack_n off, OUTA ramped",
        "Xoff outa outb ga gb vcn 0 xa xb stack_n",
        "Vga ga 0 0",
        "Vgb gb 0 0",
        f"Vvcn vcn 0 {{vddl + {deck_threshold()}}}",
        "Voutb outb 0 {vdd/2}",
        f"Vouta outa 0 pwl(0 {{vdd/2 - 0.1}} {0.2 / SLEW} {{vdd/2 + 0.1}})",
        ".control",
        f"tran 1p {0.2 / SLEW}",
        f"meas tran i_mid avg i(vouta) from={0.05 / SLEW} to={0.15 / SLEW}",
        f"let cramp_ff = 1e15 * (-i_mid) / {SLEW}",
        "print cramp_ff",
        ".endc", ".end", ""])
    output = stack.run(stack.with_includes(deck, [models, netlist]), str(tmp_path / "ramp"))
    ramp = stack.positive("cramp_ff", stack.figures(output, ("cramp_ff",))["cramp_ff"])

    print(f"cout_ff = {measured['cout_ff']:.3f}, ramp = {ramp:.3f}")
    assert stack.agrees(ramp, measured["cout_ff"], 10)
