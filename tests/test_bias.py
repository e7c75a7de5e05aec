# ------------------------------------------------------------------------------
# tests/test_bias.py
# Bias cells, level shifter and detector netlists and figures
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

from canstack import kit  # noqa: E402
from canstack.measure import bias as measure  # noqa: E402
from canstack.measure import stack  # noqa: E402
from canstack.measure.waveform import WaveformError  # noqa: E402
from canstack.rppd import RppdArray  # noqa: E402
from driver import bias, cells, detector  # noqa: E402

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

PORTS = {
    "replica_bias":     "VDD VDDB VDDLG VSS REF MUTE MUTEHB ENH PREH PREHB DREP DREPB VCN VCP VBP "
                        "XNA XNB XPA XPB",
    "level_shifter":    "EN MUTE PRE LOSS MUTEI ENB MUTEH MUTEHB ENH ENHB PREH PREHB VDD VDDL VSS",
    "power_down":       "VDD VDDB VSS ENH ENHB REF VCN VCP VDDLG",
    "gate_clamp":       "VDD VBP RBF MUTEH MUTEHB",
    "carrier_detector": "RFINP RFINN REF ENB VDDLG VSS LOSS",
}


def cell_netlists(sizes):
    netlists = {name: cell(sizes).netlist() for name, cell in bias.CELLS.items()}
    netlists["carrier_detector"] = detector.CarrierDetector(sizes).netlist()
    return netlists


def top_instances():
    """Instance name to (nodes, cell) of the top schematic, continuation lines joined."""
    with open(cells.TOP) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    instances = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            instances[fields[0]] = (fields[1:-1], fields[-1])
    return instances


def mos_devices(netlist):
    """Name, drain, gate, source, bulk and model of each MOS line."""
    return [dict(zip(("name", "drain", "gate", "source", "bulk", "model"), fields[:6]))
            for fields in devices(netlist) if len(fields) > 5 and fields[5].startswith("sg13_")]


def test_ports():
    netlists = cell_netlists(cells.load_sizes())
    assert set(netlists) == set(PORTS)
    for name, expected in PORTS.items():
        assert ports(netlists[name]) == expected.split(), name


def test_top_instances_take_every_port():
    instances = top_instances()
    used = {cell for _, cell in instances.values()}
    assert set(PORTS) <= used
    for instance, (nodes, cell) in instances.items():
        if cell in PORTS:
            assert len(nodes) == len(PORTS[cell].split()), instance


def test_enable_and_precharge_arrive_at_vdd_level():
    """EN and PRE reach the bias only as ENH, PREH and PREHB, each switch in the sense that opens it."""
    sizes = cells.load_sizes()
    replica = bias.ReplicaBias(sizes).netlist()
    body = [line.split() for line in replica.splitlines()[1:-1]]
    assert not [fields[0] for fields in body if {"EN", "PRE"} & set(fields)]

    # PRE low: every PREH gate an nMOS and every PREHB gate a pMOS, so all are off
    gated = {device["name"]: device for device in mos_devices(replica) if device["gate"] in ("PREH", "PREHB")}
    assert set(gated) == {"XMFRS", "XMFRP", "XMFIP", "XMFIS", "XMFVB", "XMFNS", "XMFND", "XMFPD", "XMFPS"}
    for device in gated.values():
        expected = "sg13_hv_nmos" if device["gate"] == "PREH" else "sg13_hv_pmos"
        assert device["model"] == expected, device["name"]

    # EN high: the op-amp clamp, the supply switch and the node clamps are off
    enabled = [device for device in mos_devices(replica) if device["gate"] in ("ENH", "ENHB")]
    assert [(device["name"], device["gate"], device["model"]) for device in enabled] == [
        ("XMAOFF", "ENH", "sg13_hv_pmos")]
    assert (enabled[0]["drain"], enabled[0]["source"]) == ("AO", "VDD")
    clamps = {device["name"]: device for device in mos_devices(bias.PowerDown(sizes).netlist())}
    senses = {"XMSUP": ("ENHB", "sg13_hv_pmos", "VDDB", "VDD"),
              "XMREF": ("ENHB", "sg13_hv_nmos", "REF", "VSS"),
              "XMVCN": ("ENHB", "sg13_hv_nmos", "VCN", "VSS"),
              "XMVCP": ("ENH", "sg13_hv_pmos", "VCP", "VDD"),
              "XMVDL": ("ENHB", "sg13_hv_nmos", "VDDLG", "VSS")}
    assert {name: (device["gate"], device["model"], device["drain"], device["source"])
            for name, device in clamps.items()} == senses


def channel_groups(lines, closed):
    """Nets joined by the channels and resistors of LINES, each MOS in CLOSED taken as conducting."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for fields in (line.split() for line in lines):
        if fields[0].startswith("X") and fields[5].startswith("sg13_"):
            if fields[0] not in closed:
                find(fields[1])
                find(fields[3])
                continue
            ends = (fields[1], fields[3])
        elif "rppd" in fields:
            ends = (fields[1], fields[2])
        else:
            continue
        parent[find(ends[0])] = find(ends[1])
    groups = {}
    for net in list(parent):
        groups.setdefault(find(net), set()).add(net)
    return list(groups.values())


def bridges(sizes, pre, edit=None):
    """Groups of fast-charge nets that join two or more nets of the steady bias, PRE high or low.

    EDIT, if given, rewrites the fast-charge lines first.
    """
    replica = bias.ReplicaBias(sizes)
    fast = replica.fast_charge()
    steady = set(replica.ports)
    for line in replica.lines():
        if line not in fast:
            steady.update(line.split()[1:5])
    if edit:
        fast = [edit(line) for line in fast]
    closed = set()
    for fields in (line.split() for line in fast):
        if fields[5].startswith("sg13_"):
            on_low = (fields[2], fields[5]) in (("PREH", "sg13_hv_pmos"), ("PREHB", "sg13_hv_nmos"))
            if on_low or (pre and fields[2] in ("PREH", "PREHB")) or fields[2] not in ("PREH", "PREHB"):
                closed.add(fields[0])
    return [group & steady for group in channel_groups(fast, closed) if len(group & steady) > 1]


def test_fast_charge_cut_off_without_pre():
    sizes = cells.load_sizes()
    assert bridges(sizes, pre=False) == []
    joined = bridges(sizes, pre=True)
    for node in ("REF", "ICN", "VCN", "VCP", "VBP"):
        assert any(node in group for group in joined), node


def test_fast_charge_cut_catches_a_switch_of_the_wrong_sense():
    def swap(line):
        return line.replace(" PREHB VDD VDD ", " PREH VDD VDD ") if line.startswith("XMFNS ") else line

    sizes = cells.load_sizes()
    assert any(swap(line) != line for line in bias.ReplicaBias(sizes).fast_charge())
    assert any("VCN" in group for group in bridges(sizes, pre=False, edit=swap))


KIT_NAMES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def outside_kit_range(netlist):
    """MOS and rppd lines whose width or length lies outside the kit's PCell range."""
    found = []
    for fields in devices(netlist):
        values = dict(field.split("=") for field in fields if "=" in field)
        model = [field for field in fields if "=" not in field][-1]
        kind = KIT_NAMES.get(model, "rppd" if model == "rppd" else None)
        if kind is None:
            continue
        for side in ("W", "L"):
            value = float(values[side.lower()].rstrip("u")) * 1e-6
            if not kit.tech_param(f"{kind}_min{side}") * (1 - 1e-9) <= value <= kit.tech_param(f"{kind}_max{side}"):
                found.append(f"{fields[0]} {side.lower()}={values[side.lower()]}")
    return found


LONG_SWITCH = "MSW is 20 um long, over the kit's 10 um PCell range for pmosHV"


@pytest.mark.parametrize("name", [
    "replica_bias",
    pytest.param("gate_clamp", marks=pytest.mark.xfail(strict=True, reason=LONG_SWITCH)),
    "level_shifter", "power_down", "carrier_detector"])
def test_devices_inside_the_kit_range(name):
    found = outside_kit_range(cell_netlists(cells.load_sizes())[name])
    assert found == [], found


def test_kit_range_catches_a_short_device():
    assert outside_kit_range(".subckt a D S\nXM1 D D S S sg13_hv_nmos w=2u l=0.45u ng=1 m=1\n.ends a\n") == []
    assert outside_kit_range(".subckt a D S\nXM1 D D S S sg13_hv_nmos w=2u l=0.4u ng=1 m=1\n.ends a\n") == [
        "XM1 l=0.4u"]
    assert outside_kit_range(".subckt a D S\nXR1 D S S rppd w=0.4u l=20u b=0 m=1\n.ends a\n") == ["XR1 w=0.4u"]


def test_cells_instantiated_by_name():
    lines = bias.ReplicaBias(cells.load_sizes()).netlist().splitlines()
    assert "XREF VDDB REF reference_resistor" in lines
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


# level shifter nets that swing from VSS to VDDL
LOW_NETS = {"EN", "ENB", "ENI", "MUTE", "PRE", "LOSS", "NR1", "NR2", "ACTIVE", "MB1", "MB2", "MUTEI",
            "PREG", "PREGB", "NAND", "VDDL", "VSS"}


def test_lv_devices_stay_on_vddl_nets():
    """Every LV terminal of the level shifter lies on a net that swings 0 to VDDL."""
    sizes = cells.load_sizes()
    shifter = mos_devices(bias.LevelShifter(sizes).netlist())
    lv = [device for device in shifter if device["model"].startswith("sg13_lv")]
    # EN, its complement and the PREG inverter; the MUTEI buffer; NOR3; NAND2
    assert len(lv) == 2 * 3 + 2 * len(sizes["level_shifter"]["mute_buffer"]) + 6 + 4
    for device in lv:
        assert {device["drain"], device["gate"], device["source"], device["bulk"]} <= LOW_NETS, device["name"]
    hv_only = {device[terminal] for device in shifter if device["model"].startswith("sg13_hv")
               for terminal in ("drain", "gate", "source")} - LOW_NETS
    assert {"MUTEH", "MUTEHB", "ENH", "ENHB", "PREH", "PREHB", "VDD"} <= hv_only
    for name in ("replica_bias", "power_down", "gate_clamp"):
        assert not [device for device in mos_devices(cell_netlists(sizes)[name])
                    if device["model"].startswith("sg13_lv")], name


def test_detector_on_the_gated_vddl():
    """The detector's LV gates run from VDDLG, and only REF, an analog level, comes from elsewhere."""
    netlist = detector.CarrierDetector(cells.load_sizes()).netlist()
    nets = {net for device in mos_devices(netlist) for net in
            (device["drain"], device["gate"], device["source"], device["bulk"])}
    assert not nets & {"VDD", "VDDL", "VDDB"}
    for device in mos_devices(netlist):
        if device["model"].startswith("sg13_hv"):
            assert (device["gate"], device["source"]) == ("REF", "VSS"), device["name"]


def test_device_counts():
    sizes = cells.load_sizes()
    models = [[field for field in fields if "=" not in field][-1]
              for fields in devices(bias.ReplicaBias(sizes).netlist())]
    table = sizes["replica_bias"]
    vbp = table["vbp"]

    # VCP source strings, steady and fast; VBP amplifier's seven, one rppd each; four fast feeds
    rppd = 2 * table["source_p"]["units"] + len(vbp["input_units"]) + 4 + 4
    assert models.count("rppd") == rppd
    # mirror, replicas and bleeders; op-amp and its clamp; fast sections
    hv = 2 + 2 + 4 * 2 + 6 + 1 + (3 + 3 + 1 + 3 + 3)
    assert sum(model.startswith("sg13_hv") for model in models) == hv
    assert models.count("reference_resistor") == models.count("bias_mirror") == 1
    assert models.count("cap_cmim") == 5
    assert len(models) == rppd + hv + 2 + 5
    assert len(devices(bias.GateClamp(sizes).netlist())) == 2
    assert len(devices(bias.PowerDown(sizes).netlist())) == 5
    # LV logic and three latches of four devices and two output inverters
    logic = 2 * 3 + 2 * len(sizes["level_shifter"]["mute_buffer"]) + 6 + 4
    assert len(devices(bias.LevelShifter(sizes).netlist())) == logic + 3 * (4 + 4)

    # two inputs of an inverter and two sense nodes; NAND4; inverter, hold node, two inverters
    table = sizes["carrier_detector"]
    hold_cap = 1 if table.get("hold_cap_side", 0) > 0 else 0
    assert len(devices(detector.CarrierDetector(sizes).netlist())) == 2 * (2 + 2 * 2) + 8 + 2 + 2 + 1 + 4 + hold_cap
    sized = copy.deepcopy(sizes)
    sized["carrier_detector"]["hold_cap_side"] = 5
    assert len(devices(detector.CarrierDetector(sized).netlist())) == 2 * (2 + 2 * 2) + 8 + 2 + 2 + 1 + 4 + 1


def device_line(netlist, name):
    line = next(line for line in netlist.splitlines() if line.split()[0] == name)
    return dict(field.split("=") for field in line.split() if "=" in field)


def fast_fingers(sizes):
    """Multiplier of each fast copy and the width of the fast source string, from the netlist."""
    netlist = bias.ReplicaBias(sizes).netlist()
    return {"ref": int(device_line(netlist, "XMFRD")["m"]), "icn": int(device_line(netlist, "XMFID")["m"]),
            "n": int(device_line(netlist, "XMRNF")["m"]), "p": int(device_line(netlist, "XMRPF")["m"]),
            "string": float(device_line(netlist, "XRSF1")["w"].rstrip("u"))}


def test_fast_sections_scale_from_sizes():
    sizes = cells.load_sizes()
    table = sizes["replica_bias"]
    expected = {"ref": bias.mirror_fingers(sizes)["IREF"] * table["fast_ref"]["scale"],
                "icn": table["mirror_p"]["diode"] * table["fast_icn"]["scale"],
                "n": table["replica_n"]["fingers"] * table["fast_n"]["scale"],
                "p": table["replica_p"]["fingers"] * table["fast_p"]["scale"],
                "string": table["source_p"]["width"] * table["fast_p"]["scale"]}
    assert fast_fingers(sizes) == pytest.approx(expected)

    # each scale moves its own section only
    for section, key in (("fast_ref", "ref"), ("fast_icn", "icn"), ("fast_n", "n")):
        edited = copy.deepcopy(sizes)
        edited["replica_bias"][section]["scale"] = 20
        counts = fast_fingers(edited)
        assert counts[key] * table[section]["scale"] == expected[key] * 20
        assert {name: value for name, value in counts.items() if name != key} == pytest.approx(
            {name: value for name, value in expected.items() if name != key})
    edited = copy.deepcopy(sizes)
    edited["replica_bias"]["fast_p"]["scale"] = 20
    counts = fast_fingers(edited)
    assert counts["p"] * 30 == expected["p"] * 20
    assert counts["string"] * 30 == pytest.approx(expected["string"] * 20)


# ------------------------------------------------------------------------------
# Fast-charge feeds against hand values at tt
# ------------------------------------------------------------------------------

# node levels at tt, and the rail at the other end of each feed
LEVELS_TT = {"REF": 0.653, "ICN": 2.506, "VCN": 2.025, "VCP": 1.074}
FEEDS = {"fast_ref": ("REF", "VDD"), "fast_icn": ("ICN", "VSS"),
         "fast_n":   ("VCN", "VDD"), "fast_p":   ("VCP", "VSS")}
FEED_TOLERANCE = 0.05   # relative


def hand_rppd(width, length, units=1):
    """Squares times the kit's sheet resistance plus both heads, in ohm."""
    model = kit.rppd_model("res_typ")
    return units * (model["sheet"] * length / (width + model["width_offset"]) + 2 * model["head"] / width)


def feed_ratio(sizes, section, levels=LEVELS_TT, vdd=3.3):
    """Feed current over SCALE times the branch current, both by hand at the node's level."""
    table = sizes["replica_bias"]
    reference = sizes["reference_resistor"]
    current = (vdd - levels["REF"]) / hand_rppd(reference["width"], reference["length"], reference["units"])
    fingers = bias.mirror_fingers(sizes)
    replica = bias.ReplicaBias(sizes)
    branch = {"fast_ref": 1.0, "fast_icn": fingers["ICN"] / fingers["IREF"],
              "fast_n": replica.current_n, "fast_p": replica.current_p}[section] * current
    node, rail = FEEDS[section]
    drop = vdd - levels[node] if rail == "VDD" else levels[node]
    feed = table[section]
    return drop / hand_rppd(feed["feed_width"], feed["feed_length"]) / (feed["scale"] * branch)


LOW_REF = ("RFR alone passes 1.195 times 30 times the hand reference current at REF's level; in the "
           "DC run at tt MFRS drops 0.42 V and the section runs at the diode's density")
LOW_ICN = ("RFI alone passes 1.172 times 30 times the hand ICN current at ICN's level; in the DC run at "
           "tt the ICN branch is 10 % over the reference and MFIS drops 0.1 V")


@pytest.mark.parametrize("section", [
    pytest.param("fast_ref", marks=pytest.mark.xfail(strict=True, reason=LOW_REF)),
    pytest.param("fast_icn", marks=pytest.mark.xfail(strict=True, reason=LOW_ICN)),
    "fast_n", "fast_p"])
def test_fast_feed_against_hand(section):
    ratio = feed_ratio(cells.load_sizes(), section)
    print(f"{section}: feed over scale times branch {ratio:.3f}")
    assert ratio == pytest.approx(1.0, abs=FEED_TOLERANCE)


def test_hand_rppd_against_the_array():
    sizes = cells.load_sizes()
    reference = sizes["reference_resistor"]
    assert hand_rppd(reference["width"], reference["length"], reference["units"]) == pytest.approx(
        cells.passive("reference_resistor", sizes).resistance("res_typ"))


def test_feed_tolerance_catches_twice_the_feed_and_the_wrong_rail():
    sizes = cells.load_sizes()
    for section in ("fast_n", "fast_p"):
        edited = copy.deepcopy(sizes)
        edited["replica_bias"][section]["feed_length"] *= 2
        assert abs(feed_ratio(edited, section) - 1) > FEED_TOLERANCE
        edited["replica_bias"][section]["feed_length"] /= 4
        assert abs(feed_ratio(edited, section) - 1) > FEED_TOLERANCE
    swapped = dict(FEEDS, fast_n=("VCN", "VSS"), fast_p=("VCP", "VDD"))
    try:
        FEEDS.update(swapped)
        for section in ("fast_n", "fast_p"):
            assert abs(feed_ratio(sizes, section) - 1) > FEED_TOLERANCE
    finally:
        FEEDS.update(fast_n=("VCN", "VDD"), fast_p=("VCP", "VSS"))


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
# Fast charge at tt
# ------------------------------------------------------------------------------

# node: fast copy, its steady counterpart, their model
COPIES = {"REF": ("xmfrd", "xmir.xmniref", "nmos"), "ICN": ("xmfid", "xmpd", "pmos"),
          "VCN": ("xmrnf", "xmrn", "nmos"), "VCP": ("xmrpf", "xmrp", "pmos")}
NODES = {"REF": "ref", "ICN": "xrb.icn", "VCN": "vcn", "VCP": "vcp"}
DENSITY_TOLERANCE = 0.15   # relative, fast copy's current a finger against the steady device's
SHIFT_TOLERANCE   = 0.010  # V, a node in Precharge against Settle
LEVEL_TOLERANCE   = 0.015  # V, the hand levels against the run
OFF_CURRENT       = 1e-3   # uA, a fast copy with PRE low


def fast_names():
    names = []
    for state in ("low", "pre"):
        names += [f"{node.lower()}_{state}_v" for node in COPIES]
        names += [f"{node.lower()}_{state}_fast_ua" for node in COPIES]
        names += [f"{node.lower()}_{state}_steady_ua" for node in COPIES]
    return tuple(names)


def fast_point(folder, sizes, swap=False):
    """Operating points in Settle and in Precharge; SWAP exchanges PREH and PREHB at the cell."""
    write_inputs(folder, sizes)
    controls = "PREHB PREH" if swap else "PREH PREHB"
    lines = ["* fast charge", f".include {os.path.join(folder, 'corner.spice')}",
             f".include {os.path.join(folder, 'cells.spice')}",
             "VVDD VDD 0 3.3", "VVDDLG VDDLG 0 1.2", "VMUTE MUTE 0 1.2", "VMUTEHB MUTEHB 0 0",
             "VENH ENH 0 3.3", "VPREH PREH 0 0", "VPREHB PREHB 0 3.3", "VDREP DREP 0 1.2",
             f"XRB VDD VDD VDDLG 0 REF MUTE MUTEHB ENH {controls} DREP 0 VCN VCP VBP XNA XNB XPA XPB "
             "replica_bias",
             "RXNA XNA 0 100k", "RXNB XNB 0 100k", "RXPA XPA VDD 100k", "RXPB XPB VDD 100k",
             ".control"]
    for state in ("low", "pre"):
        if state == "pre":
            lines += ["alter VPREH dc = 3.3", "alter VPREHB dc = 0"]
        lines.append("op")
        for node, (fast, steady, model) in COPIES.items():
            name = node.lower()
            lines += [f"let {name}_{state}_v = v({NODES[node]})",
                      f"let {name}_{state}_fast_ua = 1e6 * abs(@n.xrb.{fast}.nsg13_hv_{model}[ids])",
                      f"let {name}_{state}_steady_ua = 1e6 * abs(@n.xrb.{steady}.nsg13_hv_{model}[ids])",
                      f"print {name}_{state}_v {name}_{state}_fast_ua {name}_{state}_steady_ua"]
    lines += [".endc", ".end", ""]
    output = stack.run("\n".join(lines), os.path.join(folder, "fast"))
    return stack.figures(output, fast_names())


def copy_scales(sizes):
    """Fingers of each fast copy over those of its steady device."""
    table = sizes["replica_bias"]
    return {"REF": table["fast_ref"]["scale"], "ICN": table["fast_icn"]["scale"],
            "VCN": table["fast_n"]["scale"], "VCP": table["fast_p"]["scale"]}


def fast_misses(values, scales):
    """Every way in which VALUES break the fast charge's promises."""
    misses = []
    for node in COPIES:
        name = node.lower()
        if not values[f"{name}_low_fast_ua"] < OFF_CURRENT:
            misses.append(f"{node} copy carries {values[f'{name}_low_fast_ua']:.3g} uA with PRE low")
        density = values[f"{name}_pre_fast_ua"] / scales[node] / values[f"{name}_pre_steady_ua"]
        if not abs(density - 1) <= DENSITY_TOLERANCE:
            misses.append(f"{node} copy at {density:.3f} times the steady density")
        shift = values[f"{name}_pre_v"] - values[f"{name}_low_v"]
        if not abs(shift) <= SHIFT_TOLERANCE:
            misses.append(f"{node} moves {1e3 * shift:.1f} mV in Precharge")
    return misses


@pytest.fixture(scope="module")
def fast_values(tmp_path_factory):
    sizes = cells.load_sizes()
    return fast_point(str(tmp_path_factory.mktemp("fast")), sizes)


def test_fast_charge_at_tt(fast_values):
    values = fast_values
    scales = copy_scales(cells.load_sizes())
    for node in COPIES:
        name = node.lower()
        density = values[f"{name}_pre_fast_ua"] / scales[node] / values[f"{name}_pre_steady_ua"]
        shift = values[f"{name}_pre_v"] - values[f"{name}_low_v"]
        print(f"{node}: {values[f'{name}_low_v']:.4f} V, {1e3 * shift:+.1f} mV in Precharge, "
              f"copy {values[f'{name}_pre_fast_ua']:.1f} uA at {density:.3f} times the density")
    assert fast_misses(values, scales) == []


def test_hand_levels_against_the_run(fast_values):
    for node, level in LEVELS_TT.items():
        assert fast_values[f"{node.lower()}_low_v"] == pytest.approx(level, abs=LEVEL_TOLERANCE), node


def test_fast_checks_catch_a_factor_of_two_and_a_stray_copy(fast_values):
    scales = copy_scales(cells.load_sizes())
    for node in COPIES:
        name = node.lower()
        for factor in (2.0, 0.5):
            values = dict(fast_values)
            values[f"{name}_pre_fast_ua"] *= factor
            assert any(miss.startswith(f"{node} copy at") for miss in fast_misses(values, scales))
        values = dict(fast_values)
        values[f"{name}_low_fast_ua"] = values[f"{name}_pre_fast_ua"]
        assert any(miss.startswith(f"{node} copy carries") for miss in fast_misses(values, scales))
        values = dict(fast_values)
        values[f"{name}_pre_v"] += 2 * SHIFT_TOLERANCE
        assert any(miss.startswith(f"{node} moves") for miss in fast_misses(values, scales))


def test_fast_checks_catch_swapped_controls(tmp_path):
    sizes = cells.load_sizes()
    values = fast_point(str(tmp_path), sizes, swap=True)
    assert fast_misses(values, copy_scales(sizes))


def test_fast_point_needs_every_figure():
    printed = {name: f"{name} = 1.0" for name in fast_names()}
    assert stack.figures("\n".join(printed.values()), fast_names())["vcp_pre_v"] == 1.0
    with pytest.raises(stack.MeasureError, match="not printed"):
        stack.figures("\n".join(line for name, line in printed.items() if name != "vcp_pre_v"), fast_names())
    printed["vcp_pre_v"] = "vcp_pre_v = 1.0x"
    with pytest.raises(stack.MeasureError, match="not a number"):
        stack.figures("\n".join(printed.values()), fast_names())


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
             "XRB VDD VDD VDDLG 0 REF 0 VDD VDD 0 VDD DREP 0 VCN VCP VBP XNA XNB XPA XPB replica_bias",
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
