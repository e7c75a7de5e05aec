# ------------------------------------------------------------------------------
# tests/test_second_methods.py
# VCN's rise by hand and shutdown current by device
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from canstack import kit
from canstack.measure import power, stress
from canstack.measure.waveform import WaveformError

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "burst_driver.toml")
LIMITS = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")


def load(name):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


enable = load("enable")
leakage = load("shutdown_dc")


def row(name):
    with open(CONFIG, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def holds(entry, value):
    return entry.get("min", -math.inf) <= value <= entry.get("max", math.inf)


def printed(lines):
    """name = number lines as a dict, and the reasons given."""
    found, reasons = {}, []
    for line in "\n".join(lines).splitlines():
        if line.startswith("no valid value:"):
            reasons.append(line)
            continue
        name, equals, value = line.partition(" = ")
        if equals:
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found, reasons


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Cell netlists of the driver, written apart from build/."""
    folder = tmp_path_factory.mktemp("cells")
    with open(CONFIG, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    result = subprocess.run([sys.executable, os.path.join(ROOT, "driver", "cells.py"),
                             "--out", str(folder), *cells, "burst_driver"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"driver/cells.py failed: {result.stderr}"
    return str(folder / "netlist")


# ------------------------------------------------------------------------------
# VCN's rise: synthetic runs
# ------------------------------------------------------------------------------

NETLIST = """\
.subckt burst_driver VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN
XMN OUTP VCN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP OUTN VCP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.ends burst_driver
"""

RESISTANCE  = 4000.0
CAPACITANCE = 7e-12
HAND        = 1e-9 * (3.3 - 0.5) / (RESISTANCE * CAPACITANCE)    # 0.1 V/ns
STEP        = 20e-12


def devices():
    with open(enable.ENABLE_DECK) as handle:
        return stress.devices(NETLIST, stress.instance(handle.read(), enable.DUT))


def run_table(slope, top=1.9, start=enable.EN_ON + 1e-9, feed=True):
    """A burst whose VCN rises at SLOPE V/ns from START up to TOP, with the probed nodes."""
    time = np.arange(int(round(enable.TSTOP / STEP)) + 1) * STEP
    vcn = np.clip(1e9 * slope * (time - start), 0.0, top)
    table = {
        "time":       time,
        "rfout":      np.zeros_like(time),
        "vss":        np.zeros_like(time),
        "vdd":        np.full_like(time, 3.3),
        "outp":       np.full_like(time, 1.65),
        "outn":       np.full_like(time, 1.65),
        "xdut.vcn":   vcn,
        "xdut.vcp":   3.3 - vcn,
        "xdut.vddlg": np.full_like(time, 1.2),
        "en":         np.full_like(time, 1.2),
        "pre":        np.full_like(time, 1.2),
        "mute":       np.full_like(time, 1.2),
    }
    if feed:
        table[enable.FEED] = np.full_like(time, 3.25)
    return table


def write_raw(path, table):
    names = list(table)
    variables = [("time", "time")] + [(f"v({name})", "voltage") for name in names[1:]]
    lines = ["Title: synthetic enable run", "Date: today", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table['time'])}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.column_stack([table[name] for name in names]).astype("<f8").tobytes())
    return str(path)


def measured(tmp_path, table, rise=(RESISTANCE, CAPACITANCE)):
    raw = write_raw(tmp_path / "enable.raw", table)
    return printed(enable.measure(raw, devices(), WaveformError("no pout run here"), enable.TSTOP, rise))


def test_slope_of_a_synthetic_ramp():
    time = np.linspace(0, 100e-9, 5001)
    values = np.clip(0.15e9 * (time - 30e-9), 0, 1.5)
    slope, (first, middle, last) = enable.rise_slope(time, values, enable.EN_ON, enable.PRE_OFF)
    assert slope == pytest.approx(0.15, rel=1e-9)
    assert first == pytest.approx(30e-9 + 0.2 / 0.15e9, rel=1e-9)
    assert middle == pytest.approx(30e-9 + 0.5 / 0.15e9, rel=1e-9)
    assert last == pytest.approx(30e-9 + 0.8 / 0.15e9, rel=1e-9)


def test_slope_takes_the_first_rise():
    time = np.linspace(0, 100e-9, 10001)
    first_rise = np.clip(0.2e9 * (time - 30e-9), 0, 1.0)
    values = np.where(time < 60e-9, first_rise, np.clip(1.0 - 0.1e9 * (time - 60e-9), 0, 1.0))
    slope, _ = enable.rise_slope(time, values, enable.EN_ON, enable.PRE_OFF)
    assert slope == pytest.approx(0.2, rel=1e-9)


def test_hand_slope_from_known_resistance_and_capacitance():
    assert enable.hand_slope(3.3, 0.5, 4000.0, 7e-12) == pytest.approx(0.1, rel=1e-12)
    assert enable.hand_slope(3.3, 0.5, 2000.0, 7e-12) == pytest.approx(0.2, rel=1e-12)
    for resistance, capacitance in ((0.0, 7e-12), (4000.0, 0.0), (4000.0, -7e-12)):
        with pytest.raises(WaveformError):
            enable.hand_slope(3.3, 0.5, resistance, capacitance)


def test_feed_resistance_from_squares_and_heads():
    # the kit's res_typ: 260 ohm a square, width grown by 0.006 um, 35 ohm um a head
    sizes = {"feed_width": 2.0, "feed_length": 32.6}
    expected = 260.0 * 32.6 / 2.006 + 2 * 35.0 / 2.0
    assert enable.feed_resistance("res_typ", sizes) == pytest.approx(expected, rel=1e-9)


def test_rise_figures_of_a_synthetic_run(tmp_path):
    values, reasons = measured(tmp_path, run_table(0.1))
    assert values["vcn_slope_v_per_ns"] == pytest.approx(0.1, rel=1e-6)
    assert values["vcn_hand_v_per_ns"] == pytest.approx(HAND, rel=1e-6)
    assert values["vcn_rise_ratio"] == pytest.approx(1.0, rel=1e-5)
    assert values["vcn_rise_ns"] == pytest.approx(6.0, rel=1e-5)
    assert values["vcn_cap_pf"] == pytest.approx(7.0)
    assert values["vcn_switch_drop_v"] == pytest.approx(0.05, abs=1e-9)
    assert values["vcn_replica_vgs_v"] == pytest.approx(0.8 - 1.2, abs=1e-9)
    # only the missing pout run fails
    assert len(reasons) == 1 and "pout" in reasons[0]


@pytest.mark.parametrize("offset, passes", [(-0.001, False), (0.001, True)])
def test_ratio_at_the_lower_bound(tmp_path, offset, passes):
    entry = row("vcn_rise")
    ratio = entry["min"] + offset
    values, _ = measured(tmp_path, run_table(ratio * HAND))
    assert values["vcn_rise_ratio"] == pytest.approx(ratio, rel=1e-5)
    assert holds(entry, values["vcn_rise_ratio"]) == passes


@pytest.mark.parametrize("offset, passes", [(0.001, False), (-0.001, True)])
def test_ratio_at_the_upper_bound(tmp_path, offset, passes):
    entry = row("vcn_rise")
    ratio = entry["max"] + offset
    values, _ = measured(tmp_path, run_table(ratio * HAND))
    assert values["vcn_rise_ratio"] == pytest.approx(ratio, rel=1e-5)
    assert holds(entry, values["vcn_rise_ratio"]) == passes


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_factor_of_two_fails(tmp_path, ratio):
    values, _ = measured(tmp_path, run_table(ratio * HAND))
    assert not holds(row("vcn_rise"), values["vcn_rise_ratio"])


def test_row_is_a_stretch_row_at_tt():
    entry = row("vcn_rise")
    assert entry["figure"] == "enable.vcn_rise_ratio"
    assert entry["stretch"] and entry["corners"] == ["tt"]


@pytest.mark.parametrize("top, start, level", [
    (0.6, enable.EN_ON + 1e-9, "0.8 V"),                 # stalls inside the interval
    (0.15, enable.EN_ON + 1e-9, "0.2 V"),                # never reaches it
    (1.9, enable.PRE_OFF + 1e-9, "0.2 V"),               # rises only after PRE
])
def test_rise_that_misses_the_interval_fails(tmp_path, top, start, level):
    values, reasons = measured(tmp_path, run_table(0.1, top=top, start=start))
    assert values["vcn_rise_ratio"] == power.FAILING
    assert not holds(row("vcn_rise"), values["vcn_rise_ratio"])
    assert any(f"does not rise through {level}" in reason for reason in reasons)
    assert "vcn_slope_v_per_ns" not in values


def test_missing_feed_node_fails_only_the_rise(tmp_path):
    values, reasons = measured(tmp_path, run_table(0.1, feed=False))
    assert values["vcn_rise_ratio"] == power.FAILING
    assert any(enable.FEED in reason for reason in reasons)
    assert "lv_stress_v" in values and values["lv_stress_v"] != power.FAILING


def test_missing_rise_inputs_fail(tmp_path):
    values, reasons = measured(tmp_path, run_table(0.1), rise=WaveformError("VCN's capacitance reads -1 F"))
    assert values["vcn_rise_ratio"] == power.FAILING
    assert any("capacitance" in reason for reason in reasons)


def test_unreadable_run_fails_the_rise(tmp_path):
    path = tmp_path / "enable.raw"
    path.write_bytes(b"Title: cut short\n")
    lines = enable.measure(str(path), devices(), 0.8, enable.TSTOP, (RESISTANCE, CAPACITANCE))
    values, reasons = printed(lines)
    assert values["vcn_rise_ratio"] == power.FAILING and reasons


def test_rise_inputs_refuse_a_bad_capacitance_or_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_typ\n")
    resistance, capacitance = enable.rise_inputs(str(header), 7e-12)
    assert capacitance == 7e-12 and resistance > 0
    for value in (0.0, -7e-12, float("nan")):
        assert isinstance(enable.rise_inputs(str(header), value), WaveformError)
    header.write_text(".lib /kit/cornerCAP.lib cap_typ\n")
    assert isinstance(enable.rise_inputs(str(header), 7e-12), WaveformError)


def fake_run(output):
    def run(deck, folder, name="run", timeout=None):
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, name + ".log"), "w") as handle:
            handle.write(output)
        return output
    return run


@pytest.mark.parametrize("output, match", [
    ("Note: no analysis\n", "not printed"),
    ("vcn_cap_f = 6.8e-12\nvcn_cap_f = 6.8e-12\n", "twice"),
    ("vcn_cap_f = -nan\n", "not a number|nan"),
    ("vcn_cap_f = 6.8e-12\nac simulation(s) aborted\n", "failure"),
])
def test_garbled_capacitance_run_fails_the_rise(tmp_path, monkeypatch, output, match):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerRES.lib res_typ\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(enable.stack, "run", fake_run(output))
    rise = enable.rise_run(str(tmp_path / "vcn_cap"), str(header), str(netlist))
    assert isinstance(rise, WaveformError)
    assert re.search(match, str(rise))


def test_failed_capacitance_run_fails_the_rise(tmp_path, monkeypatch):
    def failing(deck, folder, name="run", timeout=None):
        raise enable.stack.MeasureError(f"ngspice failed on {name}.sp: exit code 1")

    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerRES.lib res_typ\n")
    monkeypatch.setattr(enable.stack, "run", failing)
    rise = enable.rise_run(str(tmp_path / "vcn_cap"), str(header), str(header))
    assert isinstance(rise, WaveformError) and "exit code 1" in str(rise)
    rise = enable.rise_run(str(tmp_path / "vcn_cap"), str(header), str(tmp_path / "missing.spice"))
    assert isinstance(rise, WaveformError)


def test_vcn_capacitance_holds_at_least_its_decap(tmp_path, netlists):
    from canstack.sizing import knee

    corner = knee.corner(knee.load_corners(LIMITS), "tt")
    header = tmp_path / "header.spice"
    header.write_text(knee.corner_text(corner, kit.kit_root(), passives=True))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(leakage.driver_netlist(netlists))
    capacitance = enable.cap_run(str(tmp_path / "vcn_cap"), str(header), str(netlist))

    # decap_bias by hand: area and perimeter times the kit's cap_cmim densities
    from driver import cells
    decap = cells.passive("decap_bias", cells.load_sizes()).capacitance("cap_typ")
    print(f"VCN {capacitance * 1e12:.4f} pF, decap_bias by hand {decap * 1e12:.4f} pF")
    assert decap < capacitance < 2 * decap


# ------------------------------------------------------------------------------
# Shutdown current by device
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def shutdown(tmp_path_factory, netlists):
    out = str(tmp_path_factory.mktemp("shutdown_dc"))
    return leakage.measure("ff_hot", out, netlists)


def test_device_currents_add_up_at_ff_hot(shutdown):
    figures, text, problems = shutdown
    print("\n".join(power.lines(figures).splitlines() + text))
    assert not problems, "; ".join(problems)
    assert figures["devices_on_supplies"] > 0
    for state in leakage.STATES:
        for supply in leakage.SUPPLIES:
            assert abs(figures[f"sum_gap_{state}_{supply}_pct"]) <= 100 * leakage.SUM_TOLERANCE
        ratio = figures[f"op_over_transient_{state}"]
        assert 1 / leakage.TRANSIENT_FACTOR <= ratio <= leakage.TRANSIENT_FACTOR


def test_static_transient_reads_the_operating_point(shutdown):
    figures, _, _ = shutdown
    gaps = [name for name in figures if name.startswith("static_gap_")]
    assert len(gaps) == 2
    for name in gaps:
        assert abs(figures[name]) <= 100 * leakage.STATIC_TOLERANCE


def test_ten_largest_listed_in_each_state(shutdown):
    _, text, _ = shutdown
    for state in leakage.STATES:
        start = text.index(f"largest in {state}:")
        entries = text[start + 1:start + 1 + leakage.LARGEST]
        assert len(entries) == leakage.LARGEST
        assert all(" nA from " in entry for entry in entries)


# ------------------------------------------------------------------------------
# Shutdown current: reading and checks
# ------------------------------------------------------------------------------

CELLS = """\
.subckt inner VDD VDDL VSS A
XMP A A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=2
XMN A VDDL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 VDD A VSS rppd w=1u l=4u b=0 m=3
XC1 VDDL VSS cap_cmim w=10u l=10u m=1
.ends inner
.subckt burst_driver VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN
XIN VDD VDDL VSS NODE inner
XOFF NODE EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends burst_driver
"""
LINE = "XDUT VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN burst_driver"


def small_devices(netlist=CELLS):
    return leakage.supplied(leakage.leaves(netlist, LINE))


def test_devices_on_the_supplies_and_their_vectors():
    devices = {leaf.name: on for leaf, on in small_devices()}
    assert sorted(devices) == ["xdut.xin.xc1", "xdut.xin.xmn", "xdut.xin.xmp", "xdut.xin.xr1"]
    assert [(node, scale) for node, _, scale in devices["xdut.xin.xmp"]] == [("vdd", -1.0), ("vdd", -1.0)]
    assert devices["xdut.xin.xmp"][0][1] == "@n.xdut.xin.xmp.nsg13_hv_pmos[ise]"
    assert devices["xdut.xin.xmn"] == [("vddl", "@n.xdut.xin.xmn.nsg13_lv_nmos[ige]", 1.0)]
    assert devices["xdut.xin.xr1"] == [("vdd", "@n.xdut.xin.xr1.nr1[ibody]", -3)]
    assert devices["xdut.xin.xc1"] == [("vddl", "@r.xdut.xin.xc1.r1[i]", 1)]


def values_of(devices, value=1e-9):
    return {vector: value for vector in leakage.vectors(devices)}


def test_drawn_currents_and_totals():
    devices = small_devices()
    values = values_of(devices)
    # the pMOS reads +1 nA at source and bulk in PSP's signs: it draws 2 nA
    values["@n.xdut.xin.xmp.nsg13_hv_pmos[ise]"] = -1.5e-9
    values["@n.xdut.xin.xmp.nsg13_hv_pmos[ibe]"] = -0.5e-9
    values["@n.xdut.xin.xr1.nr1[ibody]"] = -1e-9
    values["@r.xdut.xin.xc1.r1[i]"] = 0.0
    currents = leakage.drawn(devices, values)
    assert currents[("xdut.xin.xmp", "vdd")] == pytest.approx(2e-9)
    assert currents[("xdut.xin.xr1", "vdd")] == pytest.approx(3e-9)
    assert currents[("xdut.xin.xmn", "vddl")] == pytest.approx(1e-9)
    assert leakage.totals(currents) == pytest.approx({"vdd": 5e-9, "vddl": 1e-9})


def test_missing_device_current_fails():
    devices = small_devices()
    values = values_of(devices)
    del values["@n.xdut.xin.xmn.nsg13_lv_nmos[ige]"]
    with pytest.raises(leakage.LeakageError, match="xdut.xin.xmn"):
        leakage.drawn(devices, values)


@pytest.mark.parametrize("line", [
    "D1 VDD A dmodel",
    "L1 VDD A 1n",
    "XR2 A B VDD rppd w=1u l=4u b=0 m=1",
])
def test_unreadable_device_on_a_supply_fails(line):
    netlist = CELLS.replace(".ends inner", f"{line}\n.ends inner")
    with pytest.raises(leakage.LeakageError, match="cannot read"):
        small_devices(netlist)


def test_unknown_element_or_cell_fails():
    with pytest.raises(leakage.LeakageError):
        small_devices(CELLS.replace(".ends inner", "Z1 VDD A zz\n.ends inner"))
    with pytest.raises(leakage.LeakageError, match="multiplies"):
        small_devices(CELLS.replace("XIN VDD VDDL VSS NODE inner", "XIN VDD VDDL VSS NODE inner m=2"))
    with pytest.raises(leakage.LeakageError, match="missing_cell"):
        small_devices(CELLS.replace("XIN VDD VDDL VSS NODE inner", "XIN VDD VDDL VSS NODE missing_cell"))


def currents_text(states=tuple(leakage.STATES), names=("i(vvdd)", "i(vvddl)", "@n.x.nm[ide]")):
    lines = []
    for state in states:
        lines.append(f"state {state}")
        lines += [f"{name} = -1.000000e-09" for name in names]
    return "\n".join(lines) + "\n"


EXPECTED = ["i(vvdd)", "i(vvddl)", "@n.x.nm[ide]"]


def test_currents_read_in_every_state():
    found = leakage.read_currents(currents_text(), EXPECTED)
    assert sorted(found) == sorted(leakage.STATES)
    assert found["pre_high_p_low"]["@n.x.nm[ide]"] == -1e-9
    assert leakage.supply_currents(found["pre_low_p_high"]) == {"vdd": 1e-9, "vddl": 1e-9}


@pytest.mark.parametrize("text, match", [
    (currents_text(names=("i(vvdd)", "i(vvddl)")), "no @n.x.nm"),
    (currents_text(states=tuple(leakage.STATES)[:3]), "no currents of state"),
    (currents_text() + "Error: no such device\n", "cannot be read"),
    (currents_text().replace("@n.x.nm[ide] = -1.000000e-09", "@n.x.nm[ide] = seven", 1), "not a number"),
    (currents_text().replace("@n.x.nm[ide] = -1.000000e-09", "@n.x.nm[ide] = nan", 1), "nan"),
    (currents_text() + "i(vvdd) = 1e-9\n", "twice"),
    ("i(vvdd) = 1e-9\n" + currents_text(), "cannot be read"),
    (currents_text() + "state pre_low_p_high\n", "repeated"),
    (currents_text().replace("state pre_low_p_high", "state pre_mid"), "unknown"),
])
def test_garbled_currents_fail(text, match):
    with pytest.raises(leakage.LeakageError, match=match):
        leakage.read_currents(text, EXPECTED)


@pytest.mark.parametrize("devices, supply, fails", [
    (1.051e-9, 1e-9, True), (0.949e-9, 1e-9, True),
    (1.049e-9, 1e-9, False), (0.951e-9, 1e-9, False),
    (-1e-9, 1e-9, True),
])
def test_device_sum_tolerance(devices, supply, fails):
    gap = leakage.sum_gap(devices, supply)
    assert bool(leakage.sum_problems({"state": gap})) == fails


def test_zero_supply_current_cannot_be_judged():
    with pytest.raises(leakage.LeakageError):
        leakage.sum_gap(1e-9, 0.0)


@pytest.mark.parametrize("ratio, fails", [
    (4.01, True), (1 / 4.01, True), (3.99, False), (1 / 3.99, False), (float("nan"), True),
])
def test_transient_factor(ratio, fails):
    assert leakage.TRANSIENT_FACTOR == 4.0
    assert bool(leakage.transient_problems({"state": ratio})) == fails


@pytest.mark.parametrize("gap, fails", [(0.0101, True), (-0.0101, True), (0.0099, False), (-0.0099, False)])
def test_static_tolerance(gap, fails):
    assert bool(leakage.static_problems({"state": gap})) == fails


def test_largest_in_either_order():
    currents = {(f"d{index}", "vdd"): value for index, value in
                enumerate([1e-9, -5e-9, 3e-9, 2e-9, 4e-9, 0.5e-9, 6e-9, 7e-9, 8e-9, 9e-9, 10e-9, 0.1e-9])}
    forward = leakage.largest(currents)
    backward = leakage.largest(dict(reversed(list(currents.items()))))
    assert forward == backward
    assert [value for _, value in forward][:3] == [10e-9, 9e-9, 8e-9]
    assert (("d1", "vdd"), -5e-9) in forward
    assert (("d11", "vdd"), 0.1e-9) not in forward and len(forward) == 10


def test_op_deck_holds_the_shutdown_state():
    with open(leakage.DECK) as handle:
        deck = handle.read()
    devices = small_devices()
    text = leakage.op_deck(deck, devices)
    assert "VRFP   RFIN_P VSS {vddl}" in text and "VRFN   RFIN_N VSS 0" in text
    assert "PULSE" not in text and "tran " not in text
    assert text.count("\nop\n") == len(leakage.STATES)
    assert "VEN    EN     VSS 0" in text and "VMUTE  MUTE   VSS {vddl}" in text
    for vector in leakage.vectors(devices):
        assert text.count(f"print {vector} >>") == len(leakage.STATES)
    with pytest.raises(leakage.LeakageError, match="VRFP"):
        leakage.op_deck(deck.replace("VRFN   RFIN_N", "VRFP   RFIN_N"), devices)
