# ------------------------------------------------------------------------------
# tests/test_knee.py
# Sizes, corners and figures of the knee sweep
# ------------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from canstack import kit
from canstack.measure import stack as ngspice
from canstack.sizing import knee

LIMITS = """
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {vddl = 1.2}
"""


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return str(path)


def test_corners_read(tmp_path):
    corners = knee.load_corners(write(tmp_path, LIMITS))
    assert corners == {"tt": {"process": "tt", "temp": 27.0, "vdd": 3.3, "vddl": 1.2, "res": "typ", "cap": "typ"}}
    assert knee.corner(corners, "tt")["vddl"] == 1.2


def test_corner_text_with_passives(tmp_path):
    corner = {"process": "ss", "temp": 85.0, "vdd": 3.3, "vddl": 1.14, "res": "wcs", "cap": "wcs"}
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"):
        (models / name).write_text("")
    text = knee.corner_text(corner, str(tmp_path), passives=True)
    assert f".lib {models}/cornerRES.lib res_wcs" in text
    assert f".lib {models}/cornerCAP.lib cap_wcs" in text
    assert "cornerRES" not in knee.corner_text(corner, str(tmp_path))
    (models / "cornerCAP.lib").unlink()
    with pytest.raises(knee.SizingError):
        knee.corner_text(corner, str(tmp_path), passives=True)


def test_unknown_corner_fails(tmp_path):
    corners = knee.load_corners(write(tmp_path, LIMITS))
    with pytest.raises(knee.SizingError):
        knee.corner(corners, "ss_hot")


def test_other_kit_fails(tmp_path):
    with pytest.raises(knee.SizingError):
        knee.load_corners(write(tmp_path, LIMITS.replace('"ihp-sg13g2"', '"nokit"')))
    with pytest.raises(kit.KitError):
        kit.kit_root("nokit")


@pytest.mark.parametrize("text", ["kind = [", 'kit = "ihp-sg13g2"\n',
                                  LIMITS.replace("params  = {vddl = 1.2}", ""),
                                  LIMITS.replace("vdd     = 3.3", 'vdd = "high"')])
def test_garbled_limits_fail(tmp_path, text):
    with pytest.raises(knee.SizingError):
        knee.load_corners(write(tmp_path, text))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(knee.SizingError):
        knee.load_corners(str(tmp_path / "none.toml"))


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def test_starting_sizes_kept():
    units = knee.unit_widths(1.0, 2.0)
    assert {name: units[name]["width"] for name in units} == {"MN1": 60, "MN2": 90, "MP1": 120, "MP2": 180}


@pytest.mark.parametrize("cascode, p_to_n", [(1.5, 2.5), (2.5, 1.5), (1.0, 3.0), (3.0, 1.0)])
def test_widths_are_whole_groups(cascode, p_to_n):
    units = knee.unit_widths(cascode, p_to_n)
    for name, unit in units.items():
        groups = unit["width"] / (knee.GROUP_FINGERS * unit["finger_width"])
        assert abs(groups - round(groups)) < 1e-9
        assert 5 <= unit["finger_width"] <= 10
    assert abs(units["MN2"]["width"] - 90 * cascode) <= 2
    assert abs(units["MP1"]["width"] - 60 * p_to_n) <= 2


@pytest.mark.parametrize("cascode, p_to_n", [(0, 2), (1, 0), (-1, 2)])
def test_bad_ratio_fails(cascode, p_to_n):
    with pytest.raises(knee.SizingError):
        knee.unit_widths(cascode, p_to_n)


@pytest.mark.parametrize("multiplier", [0, 1.5, -1])
def test_bad_multiplier_fails(multiplier):
    with pytest.raises(knee.SizingError):
        knee.stacks(knee.unit_widths(1, 2), multiplier)


def test_chain_tapers_to_its_load():
    widths = knee.chain_widths(120, stages=3, taper=3, fanout=2)
    assert widths[-1] == pytest.approx(120 / 2 / (1 + knee.CHAIN_P_TO_N))
    assert widths[1] == pytest.approx(widths[2] / 3)
    assert widths[0] == pytest.approx(widths[2] / 9)


def test_predriver_scales_with_its_load():
    small = knee.predriver(120, 60)
    large = knee.predriver(240, 120)
    assert ".subckt chain_n" in small and ".subckt chain_p" in small
    assert small.count("sg13_lv_nmos") == large.count("sg13_lv_nmos") == 2 * knee.STAGES


@pytest.mark.parametrize("dead", [9.9, 1e12 / knee.F0 / 2 - knee.EDGE * 1e12 - 9.9])
def test_dead_time_just_past_limits_fails(dead):
    with pytest.raises(knee.SizingError):
        knee.Point(1, 1.0, 2.0, dead, 400, 20)


# ------------------------------------------------------------------------------
# Figures from a made-up run
# ------------------------------------------------------------------------------

AMPLITUDE = 1.0
SECOND = 0.01
KNEE_LOW = 0.2
KNEE_HIGH = 0.3


def made_up_run():
    """A run whose figures follow by hand: 1 V at 50 ohm is 10 mW, H2 is -40 dBc."""
    omega = 2 * math.pi * knee.F0
    stop = knee.PREROLL + 2 * knee.WINDOW / knee.F0
    time = np.linspace(0, stop, int(stop / 0.5e-12) + 1)
    square = np.sign(np.sin(omega * time))
    table = {name: np.zeros_like(time) for name in knee.VECTORS}
    table["time"] = time
    table["v(vdd)"] += 3.3
    table["v(rfout)"] = AMPLITUDE * np.sin(omega * time) + SECOND * np.sin(2 * omega * time)
    table["v(outp)"] = np.where(square > 0, 3.3 - KNEE_HIGH, KNEE_LOW)
    table["v(outn)"] = np.where(square > 0, KNEE_LOW, 3.3 - KNEE_HIGH)
    table["i(voutp)"] = 0.004 * square
    table["i(voutn)"] = -0.004 * square
    table["i(vvdd)"] += -0.01
    table["i(vstkd)"] += 0.01
    table["i(vvddl)"] += -0.002
    table["i(vgna)"] = np.where((time * knee.F0) % 1 < 0.1, 0.001, -0.0001)
    table["v(gna)"] = 1.2 * (square < 0)
    table["v(gpa)"] = 3.3 - 1.0 * (square > 0)
    table["v(gpb)"] += 3.3
    table["v(xpa)"] += 3.3
    table["v(xpb)"] += 3.3
    table["v(vcn)"] += 2.0
    table["v(vcp)"] += 1.3
    return table


def test_figures_by_hand():
    corner = {"vdd": 3.3, "vddl": 1.2}
    figures = knee.figures(made_up_run(), corner)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["pout_fft_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["p_vdd_mw"] == pytest.approx(33.0, rel=1e-3)
    assert figures["p_vddl_mw"] == pytest.approx(2.4, rel=1e-3)
    assert figures["p_gate_mw"] == pytest.approx(1.2 * 0.1 * 1.0, rel=0.02)
    # 33 mW into the stacks' supply pin, less what leaves their outputs
    assert figures["stack_loss_mw"] == pytest.approx(33.0 - figures["p_net_mw"], rel=1e-3)
    # square voltage in phase with a square current: (3.0 - 0.2) / 2 x 4 mA on each side
    assert figures["p_net_mw"] == pytest.approx(2 * (3.3 - KNEE_HIGH - KNEE_LOW) / 2 * 4.0, rel=0.01)
    # each side rests at a knee with 4 mA through it the whole time
    assert figures["conduction_loss_mw"] == pytest.approx(2 * (KNEE_LOW + KNEE_HIGH) / 2 * 4.0, rel=0.01)
    assert figures["vknee_n"] == pytest.approx(KNEE_LOW, abs=1e-6)
    assert figures["vknee_p"] == pytest.approx(KNEE_HIGH, abs=1e-6)
    total = 33.0 + 2.4 + knee.BIAS_ALLOWANCE * 1e3
    assert figures["efficiency_total_pct"] == pytest.approx(100 * 10.0 / total, rel=1e-3)
    assert figures["window_gap_db"] < 1e-3
    # LV: the 1.2 V nMOS gate over its grounded drain; HV: MP2 from XP at 3.3 V to OUTP at its knee
    assert figures["lv_stress_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["hv_stress_v"] == pytest.approx(3.3 - KNEE_LOW, abs=1e-6)


def test_knees_not_swapped():
    table = made_up_run()
    table["v(outp)"], table["v(outn)"] = 3.3 - table["v(outp)"], 3.3 - table["v(outn)"]
    figures = knee.figures(table, {"vdd": 3.3, "vddl": 1.2})
    assert figures["vknee_n"] == pytest.approx(KNEE_HIGH, abs=1e-6)
    assert figures["vknee_p"] == pytest.approx(KNEE_LOW, abs=1e-6)


def test_run_too_short_fails():
    table = made_up_run()
    keep = table["time"] < knee.PREROLL + 1.5 * knee.WINDOW / knee.F0
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(knee.waveform.WaveformError):
        knee.figures(short, {"vdd": 3.3, "vddl": 1.2})


def test_no_supply_power_fails():
    table = made_up_run()
    table["i(vvdd)"] = np.zeros_like(table["time"])
    with pytest.raises(knee.SizingError):
        knee.figures(table, {"vdd": 3.3, "vddl": 1.2})


# ------------------------------------------------------------------------------
# Output capacitance against a second simulation
# ------------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COUT_DECK = os.path.join(ROOT, "benches", "sizing_cout.sp")
SLEW = 1e9    # V/s


def test_cout_against_ramp(tmp_path):
    """Cout of the capacitance deck at f0 against the current of a slow ramp on OUTA."""
    corner = {"process": "tt", "temp": 27.0, "vdd": 3.3, "vddl": 1.2}
    folder = str(tmp_path / "point")
    knee.prepare(knee.Point(1, 1.0, 2.0, 30, 400, 20), corner, kit.kit_root(), folder)
    measured = knee.output_capacitance(folder, COUT_DECK)

    # same circuit, OUTA ramped 0.2 V about VDD/2
    with open(COUT_DECK) as handle:
        circuit = handle.read().split(".control")[0]
    circuit = circuit.replace("VOUTA OUTA 0 dc {vdd/2} ac 1",
                              f"VOUTA OUTA 0 pwl(0 {{vdd/2 - 0.1}} {0.2 / SLEW} {{vdd/2 + 0.1}})")
    assert "pwl" in circuit
    deck = circuit + "\n".join([
        ".control", f"tran 1p {0.2 / SLEW}",
        f"meas tran i_mid avg i(vouta) from={0.05 / SLEW} to={0.15 / SLEW}",
        f"let cramp_ff = 1e15 * (-i_mid) / {SLEW}", "print cramp_ff", ".endc", ".end", ""])
    output = ngspice.run(deck, folder, "ramp")
    ramp = ngspice.figures(output, ("cramp_ff",))["cramp_ff"]

    print(f"cout_ff = {measured['cout_ff']:.3f}, ramp = {ramp:.3f}")
    assert ngspice.agrees(ramp, measured["cout_ff"], 10)
