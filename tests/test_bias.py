# ------------------------------------------------------------------------------
# tests/test_bias.py
# Replica bias, level shifter and RB clamp netlists and figures
# ------------------------------------------------------------------------------

import copy
import importlib.util
import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure import bias as measure  # noqa: E402
from canstack.measure import stack  # noqa: E402
from canstack.measure.waveform import WaveformError  # noqa: E402
from canstack.rppd import RppdArray  # noqa: E402
from driver import bias, cells  # noqa: E402

SPEC = importlib.util.spec_from_file_location("bias_char", os.path.join(ROOT, "benches", "bias_char.py"))
bias_char = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_char)

PERIOD = 1 / 2.4e9


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def ports(netlist):
    return re.search(r"^\.subckt\s+\S+\s+(.*)$", netlist, re.M).group(1).split()


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_ports():
    sizes = cells.load_sizes()
    assert ports(bias.ReplicaBias(sizes).netlist()) == (
        "VDD VDDLG VSS MUTE MUTEHB EN PRE DREP DREPB VCN VCP VBP XNA XNB XPA XPB".split())
    assert ports(bias.LevelShifter(sizes).netlist()) == "EN MUTE MUTEH MUTEHB VDD VDDL VSS".split()
    assert ports(bias.GateClamp(sizes).netlist()) == "VDD VBP RBF MUTEH MUTEHB".split()


def test_enable_and_precharge_unused():
    body = bias.ReplicaBias(cells.load_sizes()).netlist().splitlines()[1:]
    for line in body:
        assert not {"EN", "PRE"} & set(line.split())


def test_cells_instantiated_by_name():
    lines = bias.ReplicaBias(cells.load_sizes()).netlist().splitlines()
    assert "XREF VDD REF reference_resistor" in lines
    assert "XMIR REF ICN VCP TAIL VSS bias_mirror" in lines


def test_bleeders_follow_the_stacks():
    sizes = cells.load_sizes()
    replica = bias.ReplicaBias(sizes)
    fingers = bias.mirror_fingers(sizes)
    # sink: reference current times the replica density times MN2's width
    assert replica.sink_fingers / fingers["IREF"] == pytest.approx(
        replica.current_n / replica.width_n * bias.stack_width(sizes, "n", "cascode"))
    triple = copy.deepcopy(sizes)
    triple["multiplier"] = 3
    wide = bias.ReplicaBias(triple)
    assert wide.sink_fingers * 2 == replica.sink_fingers * 3
    assert wide.source_fingers * 2 == replica.source_fingers * 3


def test_bleeder_fingers_must_be_whole():
    sizes = copy.deepcopy(cells.load_sizes())
    sizes["replica_bias"]["replica_n"]["fingers"] = 11
    with pytest.raises(ValueError, match="whole"):
        bias.ReplicaBias(sizes)


def test_lv_devices_stay_on_vddl_nets():
    """Every LV terminal of the level shifter lies on a net that swings 0 to VDDL."""
    low_nets = {"EN", "MUTE", "MUTEB", "MUTED", "ACTIVE", "NAND", "VDDL", "VSS"}
    lv = [fields for fields in devices(bias.LevelShifter(cells.load_sizes()).netlist())
          if fields[5].startswith("sg13_lv")]
    assert len(lv) == 8
    for fields in lv:
        assert set(fields[1:5]) <= low_nets, fields[0]
    for cell in (bias.ReplicaBias, bias.GateClamp):
        assert not [f for f in devices(cell(cells.load_sizes()).netlist()) if len(f) > 5 and f[5].startswith("sg13_lv")]


def test_device_counts():
    sizes = cells.load_sizes()
    models = [[field for field in fields if "=" not in field][-1]
              for fields in devices(bias.ReplicaBias(sizes).netlist())]
    table = sizes["replica_bias"]
    vbp = table["vbp"]
    # the VBP amplifier's seven resistors are one rppd each
    assert models.count("rppd") == table["source_p"]["units"] + len(vbp["input_units"]) + 4 == 19
    assert sum(model.startswith("sg13_hv") for model in models) == 18
    assert models.count("reference_resistor") == models.count("bias_mirror") == 1
    assert models.count("cap_cmim") == 5
    assert len(models) == 44
    assert len(devices(bias.GateClamp(sizes).netlist())) == 2
    assert len(devices(bias.LevelShifter(sizes).netlist())) == 16


def test_rppd_chain():
    lines = bias.rppd_chain("RS", "VDD", "SP", "VSS", 0.5, 20, 3)
    assert [line.split()[1:3] for line in lines] == [["VDD", "RS1"], ["RS1", "RS2"], ["RS2", "SP"]]
    with pytest.raises(ValueError):
        bias.rppd_chain("RS", "VDD", "SP", "VSS", 0.5, 20, 0)


def test_switch_drains_added_once():
    text = ".subckt stack_n OUTA OUTB GA GB VCN VSS\nXM1 XA GA VSS VSS m\n.ends stack_n\n"
    once = bias_char.with_switch_drains(text)
    assert ports(once) == "OUTA OUTB GA GB VCN VSS XA XB".split()
    assert bias_char.with_switch_drains(once) == once
    with pytest.raises(stack.MeasureError):
        bias_char.with_switch_drains(".subckt other A B\n.ends other\n")


# ------------------------------------------------------------------------------
# Measurements on made-up waveforms
# ------------------------------------------------------------------------------

def exponential(step, tau, periods=40, start=PERIOD):
    time = np.linspace(0, start + periods * PERIOD, 20001)
    values = 3.0 - step * np.exp(-np.clip(time - start, 0, None) / tau)
    return time, values


def test_settle_against_hand():
    """0.3 V step, tau 1 ns, 10 mV band: tau ln 30, within a period, as means are per period."""
    time, values = exponential(0.3, 1e-9)
    settle, final = measure.settle_time(time, values, PERIOD, PERIOD, 0.010)
    hand = 1e-9 * math.log(30)
    assert hand - PERIOD <= settle <= hand + PERIOD
    assert final == pytest.approx(3.0, abs=1e-4)


def test_settle_band_edge():
    time = np.linspace(0, 20 * PERIOD, 4001)
    for offset, expected in ((0.0099, 0.0), (0.0101, 1 * PERIOD)):
        values = np.where(time < PERIOD, 3.0 + offset, 3.0)
        settle, _ = measure.settle_time(time, values, 0.0, PERIOD, 0.010)
        assert settle == pytest.approx(expected)


def test_settle_takes_the_last_excursion_in_both_orders():
    time = np.linspace(0, 20 * PERIOD, 8001)
    for first, second in ((0.05, 0.02), (0.02, 0.05)):
        values = np.full_like(time, 3.0)
        values[(time >= 2 * PERIOD) & (time < 3 * PERIOD)] += first
        values[(time >= 6 * PERIOD) & (time < 7 * PERIOD)] += second
        settle, _ = measure.settle_time(time, values, 0.0, PERIOD, 0.010)
        assert settle == pytest.approx(7 * PERIOD)


def test_settle_final_drift_edge():
    time = np.linspace(0, 20 * PERIOD, 8001)
    for drift, fails in ((0.0024, False), (0.0026, True)):
        values = np.where(time < 17 * PERIOD, 3.0, 3.0 + drift)
        if fails:
            with pytest.raises(WaveformError, match="drift"):
                measure.settle_time(time, values, 0.0, PERIOD, 0.010)
        else:
            measure.settle_time(time, values, 0.0, PERIOD, 0.010)


def test_settle_fails_when_still_moving():
    time, values = exponential(0.3, 20e-9)
    with pytest.raises(WaveformError, match="not settled"):
        measure.settle_time(time, values, PERIOD, PERIOD, 0.010)
    with pytest.raises(WaveformError):
        measure.settle_time(time, values, PERIOD, PERIOD, 0.0)
    with pytest.raises(WaveformError, match="too few"):
        measure.settle_time(time[:50], values[:50], PERIOD, PERIOD, 0.010)


def test_plateau_and_coupling():
    time = np.linspace(0, 10 * PERIOD, 20001)
    drive = np.where(np.mod(time, PERIOD) < 0.3 * PERIOD, 0.0, 1.2)
    gate = 2.0 + 0.8 * drive
    assert measure.plateau(time, gate, 0, 10 * PERIOD, PERIOD, 0.7, 0.98) == pytest.approx(2.96)
    assert measure.plateau(time, gate, 0, 10 * PERIOD, PERIOD, 0.05, 0.25) == pytest.approx(2.0)
    assert measure.coupling(time, gate, drive, 2.4e9, 0, 10 * PERIOD) == pytest.approx(0.8, rel=1e-3)
    with pytest.raises(WaveformError):
        measure.plateau(time, gate, 0, 10 * PERIOD, PERIOD, 0.9, 0.5)
    with pytest.raises(WaveformError):
        measure.coupling(time, gate, np.full_like(time, 1.2), 2.4e9, 0, 10 * PERIOD)


def test_delay_sense_and_order():
    time = np.linspace(0, 10e-9, 10001)
    data = np.where(time < 2e-9, 1.2, 0.0)
    late = np.where(time < 3e-9, 3.3, 0.0)
    early = np.where(time < 2.5e-9, 0.0, 3.3)
    assert measure.delay(time, data, late, 0.6, 1.65, 0, False, False) == pytest.approx(1e-9, abs=2e-12)
    assert measure.delay(time, data, early, 0.6, 1.65, 0, False, True) == pytest.approx(0.5e-9, abs=2e-12)
    with pytest.raises(WaveformError, match="rising"):
        measure.delay(time, data, late, 0.6, 1.65, 0, False, True)
    with pytest.raises(WaveformError):
        measure.delay(time, data, late, 0.6, 1.65, 0, True, False)


# ------------------------------------------------------------------------------
# DC run at tt against the hand values
# ------------------------------------------------------------------------------

TT = {"process": "tt", "temp": 27.0, "vdd": 3.3, "vddl": 1.2, "res": "typ", "cap": "typ"}
# VCP carries the drop of its source resistor, which the mirror's channel-length
# modulation raises by about 3 % (35 mV) over the hand current.
TOLERANCE_N = 0.010   # V
TOLERANCE_P = 0.050   # V


def write_inputs(folder, sizes, edit=None):
    """corner.spice at tt and cells.spice, the latter through EDIT if given."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "corner.spice"), "w") as handle:
        handle.write(bias_char.corner_text(TT))
    text = bias_char.cells_text(sizes)
    if edit:
        text = edit(text)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(text)


def dc_point(folder, sizes, edit=None):
    write_inputs(folder, sizes, edit)
    point = os.path.join(folder, "settle")
    deck = bias_char.deck("bias_dc.sp", point, {"point.spice": ".param muted = 1\n"})
    values = stack.figures(stack.run(deck, point), bias_char.DC_NAMES + ("ref_v",))
    return values


def replica_voltage(folder, sizes, polarity, current):
    """Gate-source voltage of the replica alone at CURRENT, its source where it sits in the block."""
    table = sizes["replica_bias"][f"replica_{polarity}"]
    device = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[polarity]
    size = f"w={table['finger_width']}u l={table['length']}u ng=1 m={table['fingers']}"
    if polarity == "n":
        body = ["VS s 0 1.2", f"I1 0 d {current}", f"XM d d s 0 {device} {size}", "let vgs_v = v(d) - v(s)"]
    else:
        body = ["VB b 0 3.3", "VS s 0 2.1", f"I1 d 0 {current}", f"XM d d s b {device} {size}",
                "let vgs_v = v(s) - v(d)"]
    lines = ["* replica alone", f".include {os.path.join(folder, 'corner.spice')}"] + body[:-1] + [
        ".control", "op", body[-1], "print vgs_v", ".endc", ".end", ""]
    output = stack.run("\n".join(lines), os.path.join(folder, f"replica_{polarity}_{current:.3g}"))
    return stack.figures(output, ("vgs_v",))["vgs_v"]


def hand_values(folder, sizes, values, scale=1.0):
    """VCN and VCP from the reference current, the kit's rppd and the lone replicas."""
    reference = cells.passive("reference_resistor", sizes).resistance("res_typ")
    current = scale * (TT["vdd"] - values["ref_v"]) / reference
    table = sizes["replica_bias"]
    unit = RppdArray(table["source_p"]["width"], table["source_p"]["length"], 1, "series",
                     ("VDD", "SP"), "VDD", body="VSS").unit_resistance("res_typ")
    drop = current * unit * table["source_p"]["units"]
    replica = bias.ReplicaBias(sizes)
    vcn = TT["vddl"] + replica_voltage(folder, sizes, "n", current * replica.current_n)
    vcp = TT["vdd"] - drop - replica_voltage(folder, sizes, "p", current * replica.current_p)
    return vcn, vcp


@pytest.fixture(scope="module")
def tt_point(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("bias_dc"))
    sizes = cells.load_sizes()
    return folder, sizes, dc_point(folder, sizes)


def test_replicas_against_hand(tt_point):
    folder, sizes, values = tt_point
    vcn, vcp = hand_values(folder, sizes, values)
    print(f"vcn {values['vcn_v']:.4f} hand {vcn:.4f}, vcp {values['vcp_v']:.4f} hand {vcp:.4f}")
    assert values["vcn_v"] == pytest.approx(vcn, abs=TOLERANCE_N)
    assert values["vcp_v"] == pytest.approx(vcp, abs=TOLERANCE_P)


def test_tolerance_catches_twice_the_current(tt_point):
    folder, sizes, values = tt_point
    vcn, vcp = hand_values(folder, sizes, values)
    vcn_double, vcp_double = hand_values(folder, sizes, values, scale=2.0)
    assert abs(vcn_double - vcn) > 2 * TOLERANCE_N
    assert abs(vcp_double - vcp) > 2 * TOLERANCE_P


@pytest.mark.xfail(strict=True, reason="IBP now has ICN's ratio, so the swap changes no current")
def test_swapped_mirror_fails(tmp_path):
    """ICN and IBP swapped at the mirror, once four times apart and now equal."""
    sizes = cells.load_sizes()

    def swap(text):
        return text.replace("XMIR REF ICN VCP TAIL VSS bias_mirror", "XMIR REF TAIL VCP ICN VSS bias_mirror")

    values = dc_point(str(tmp_path), sizes, swap)
    vcn, vcp = hand_values(str(tmp_path), sizes, values)
    assert abs(values["vcn_v"] - vcn) > TOLERANCE_N or abs(values["vcp_v"] - vcp) > TOLERANCE_P


def test_muted_nodes_inside_lv_limit(tt_point):
    _, _, values = tt_point
    for name in ("xna_v", "xnb_v"):
        assert 0 < values[name] < 1.5
    for name in ("xpa_v", "xpb_v"):
        assert 0 < 3.3 - values[name] < 1.5


# ------------------------------------------------------------------------------
# VBP op-amp gain at tt
# ------------------------------------------------------------------------------

GAIN_TOLERANCE = 0.03   # relative


def amp_gain(folder, sizes, edit=None):
    """dVBP/dx of the difference amplifier, DREP held at 0.6 V and 0.8 V."""
    write_inputs(folder, sizes, edit)
    lines = ["* VBP gain", f".include {os.path.join(folder, 'corner.spice')}",
             f".include {os.path.join(folder, 'cells.spice')}",
             "VVDD VDD 0 3.3", "VVDDLG VDDLG 0 1.2", "VDREP DREP 0 0.7",
             "XRB VDD VDDLG 0 0 VDD 0 0 DREP 0 VCN VCP VBP XNA XNB XPA XPB replica_bias",
             ".control", "dc VDREP 0.6 0.8 0.2",
             "let gain = (v(vbp)[1] - v(vbp)[0]) / 0.2", "print gain", ".endc", ".end", ""]
    output = stack.run("\n".join(lines), os.path.join(folder, "gain"))
    return stack.figures(output, ("gain",))["gain"]


def test_amp_gain_against_ratio(tmp_path):
    sizes = cells.load_sizes()
    value = amp_gain(str(tmp_path), sizes)
    print(f"gain {value:.4f} ratio {bias_char.gain(sizes):.4f}")
    assert value == pytest.approx(bias_char.gain(sizes), rel=GAIN_TOLERANCE)


def test_amp_gain_catches_swapped_inputs(tmp_path):
    sizes = cells.load_sizes()

    def swap(text):
        return (text.replace("XMAN AD VN TAIL", "XMAN AD VP TAIL")
                    .replace("XMAP AO VP TAIL", "XMAP AO VN TAIL"))

    value = amp_gain(str(tmp_path), sizes, swap)
    assert value != pytest.approx(bias_char.gain(sizes), rel=GAIN_TOLERANCE)


def test_amp_gain_tolerance_catches_twice_the_ratio():
    ratio = bias_char.gain(cells.load_sizes())
    assert 2 * ratio != pytest.approx(ratio, rel=GAIN_TOLERANCE)
    assert ratio / 2 != pytest.approx(ratio, rel=GAIN_TOLERANCE)
