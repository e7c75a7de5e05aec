# ------------------------------------------------------------------------------
# tests/test_stress.py
# Device terminal stress from netlists and waveforms
# ------------------------------------------------------------------------------

import os
import tomllib

import numpy as np
import pytest

from canstack.measure import stress, waveform
from canstack.measure.stress import NetlistError
from canstack.measure.waveform import WaveformError

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES  = os.path.join(ROOT, "tests", "cases")
LIMITS = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")

PAIR = """* two devices inside a subcircuit
.subckt pair D G S B HV_D HV_G
XMN D G S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMH HV_D HV_G X
+ B sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XR  X S 0 rppd w=0.5u l=2u b=0 m=1
.ends pair
"""
TOP = "XDUT d g 0 b hd hg pair"


def limit(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def table(**nodes):
    """Waveforms over 0 to 1 ns, one entry per node, constants or arrays."""
    time = np.linspace(0, 1e-9, 1001)
    result = {"time": time}
    for name, value in nodes.items():
        result[name.replace("__", ".")] = np.broadcast_to(np.asarray(value, float), time.shape)
    return result


def peak(height, at=0.4e-9, width=0.1e-9):
    time = np.linspace(0, 1e-9, 1001)
    return height * np.clip(1 - abs(time - at) / width, 0, None)


def quiet(**changes):
    nodes = dict(d=0.5, g=0.6, b=0.0, hd=1.0, hg=1.5, xdut__x=0.1)
    nodes.update(changes)
    return table(**nodes)


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def test_two_devices_and_their_vectors():
    found = stress.devices(PAIR, TOP)
    assert [(device.name, device.model, device.kind) for device in found] == [
        ("xdut.xmn", "sg13_lv_nmos", "lv"), ("xdut.xmh", "sg13_hv_nmos", "hv")]
    assert found[0].nodes == ("d", "g", None, "b")
    assert found[1].nodes == ("hd", "hg", "xdut.x", "b")
    assert stress.vectors(found) == ["b", "d", "g", "hd", "hg", "xdut.x"]


def test_nested_names_ports_ground_and_globals():
    netlist = """
.global vsub
.subckt inner A Z params: w=1u
XM Z A 0 vsub sg13_lv_pmos w={w} l=0.13u    ; inline comment
XQ z q gnd vsub sg13_hv_pmos W = 1u L = 0.45u $ spaced parameters
.ends
.subckt OUTER P Q
XIN P MID inner w=2u
XC MID Q cap_cmim w=5u l=5u m=1
C1 MID 0 1f
.ends outer
"""
    found = stress.devices(netlist, "xtop n1 GND outer")
    assert [device.name for device in found] == ["xtop.xin.xm", "xtop.xin.xq"]
    assert found[0].nodes == ("xtop.mid", "n1", None, "vsub")
    assert found[1].nodes == ("xtop.mid", "xtop.xin.q", None, "vsub")


def test_instance_line_from_a_deck():
    deck = "* bench\nXDUT d g 0\n+ b hd hg pair\nVD d 0 1\n"
    assert stress.instance(deck, "xdut") == "xdut d g 0 b hd hg pair"
    with pytest.raises(NetlistError):
        stress.instance(deck, "XBIAS")
    with pytest.raises(NetlistError):
        stress.instance(deck + "XDUT a b c d e f pair\n", "XDUT")


@pytest.mark.parametrize("netlist, line, reason", [
    (PAIR.replace(".ends pair", ""), TOP, "no .ends"),
    (PAIR + ".ends\n", TOP, "outside a subcircuit"),
    (PAIR.replace(".ends pair", ".ends other"), TOP, "closes pair"),
    (PAIR + PAIR, TOP, "defined twice"),
    ("+ continued\n" + PAIR, TOP, "nothing to continue"),
    (PAIR.replace("XR  X S 0 rppd", "XR  X S 0 nokit_res"), TOP, "neither defined"),
    (PAIR.replace("XMN D G S B sg13_lv_nmos", "MMN D G S B nmos"), TOP, "not a kit device"),
    (PAIR.replace("XMN D G S B sg13_lv_nmos", "XMN D G S sg13_lv_nmos"), TOP, "needs 4 nodes"),
    (PAIR.replace("XR  X S 0 rppd", "XR  X S 0 pair"), TOP, "instantiates itself"),
    (PAIR.replace(".subckt pair", ".include other.spice\n.subckt pair"), TOP, "cannot read"),
    (PAIR.replace("XR  X S 0", "XR"), TOP, "no nodes"),
    (PAIR, "XDUT d g 0 b hd pair", "which has 6 ports"),
    (PAIR, "XDUT d g 0 b hd hg other", "not in the netlist"),
    (PAIR, "VDUT d 0 1", "not one instance"),
    (PAIR, "", "not one instance"),
    ("", TOP, "not in the netlist"),
    (PAIR.replace("sg13_hv_nmos", "sg13_lv_nmos"), TOP, "no HV device"),
    (PAIR.replace("sg13_lv_nmos", "sg13_hv_nmos"), TOP, "no LV device"),
])
def test_garbled_or_unknown_netlist_fails(netlist, line, reason):
    with pytest.raises(NetlistError, match=reason):
        found = stress.devices(netlist, line)
        stress.worst(quiet(), found, 0, 1e-9)


# ------------------------------------------------------------------------------
# Worst device, pair and time
# ------------------------------------------------------------------------------

def test_known_waveforms():
    found = stress.devices(PAIR, TOP)
    result = stress.worst(quiet(b=-0.2, hd=1.0 + peak(2.0, at=0.7e-9)), found, 0, 1e-9)
    assert result["lv"].volts == pytest.approx(0.8)       # Vgb, 0.6 - (-0.2)
    assert result["lv"].pair == "vgb"
    assert result["hv"].volts == pytest.approx(2.9)       # Vds, 3.0 - 0.1
    assert (result["hv"].device, result["hv"].pair) == ("xdut.xmh", "vds")
    assert result["hv"].time == pytest.approx(0.7e-9)
    assert stress.figures(result) == {"lv_stress_v": result["lv"].volts,
                                      "hv_stress_v": result["hv"].volts}


def test_each_pair_in_both_orders():
    found = stress.devices(PAIR, TOP)
    expected = {"vgs": dict(g=peak(1.4)), "vgd": dict(d=-peak(1.3)),
                "vgb": dict(b=-peak(1.2)), "vds": dict(d=peak(1.45))}
    for pair, nodes in expected.items():
        result = stress.worst(quiet(**nodes), found, 0, 1e-9)
        assert result["lv"].pair == pair
    # Vgs above Vds, and the other way round
    result = stress.worst(quiet(g=0.2 + peak(1.2), d=0.5 + peak(0.8, at=0.6e-9)), found, 0, 1e-9)
    assert (result["lv"].pair, result["lv"].volts) == ("vgs", pytest.approx(1.4))
    result = stress.worst(quiet(g=0.2 + peak(1.1), d=0.5 + peak(0.9, at=0.6e-9)), found, 0, 1e-9)
    assert (result["lv"].pair, result["lv"].volts) == ("vds", pytest.approx(1.4))


FOUR = """
.subckt four D1 D2 G VH1 VH2
XA D1 G 0 0 sg13_lv_nmos w=1u l=0.13u
XB D2 G 0 0 sg13_lv_pmos w=1u l=0.13u
XC VH1 G 0 0 sg13_hv_nmos w=1u l=0.45u
XD VH2 G 0 0 sg13_hv_pmos w=1u l=0.4u
.ends
"""


@pytest.mark.parametrize("first, second, lv_device, hv_device", [
    (1.2, 1.3, "xdut.xb", "xdut.xd"),
    (1.3, 1.2, "xdut.xa", "xdut.xc"),
])
def test_worst_device_in_both_orders(first, second, lv_device, hv_device):
    found = stress.devices(FOUR, "XDUT d1 d2 g vh1 vh2 four")
    waves = table(d1=peak(first, at=0.2e-9), d2=peak(second, at=0.8e-9), g=0.0,
                  vh1=peak(first + 2, at=0.3e-9), vh2=peak(second + 2, at=0.6e-9))
    result = stress.worst(waves, found, 0, 1e-9)
    assert result["lv"].device == lv_device
    assert result["hv"].device == hv_device
    assert result["lv"].volts == pytest.approx(max(first, second))
    assert result["hv"].volts == pytest.approx(max(first, second) + 2)
    assert result["lv"].time == pytest.approx(0.2e-9 if first > second else 0.8e-9)


def test_time_span_leaves_out_a_peak_outside_it():
    found = stress.devices(PAIR, TOP)
    waves = quiet(g=0.4, d=0.5 + peak(1.0, at=0.2e-9))
    assert stress.worst(waves, found, 0, 1e-9)["lv"].volts == pytest.approx(1.5)
    assert stress.worst(waves, found, 0.35e-9, 1e-9)["lv"].volts == pytest.approx(0.5)


def test_span_edges_are_interpolated():
    found = stress.devices(PAIR, TOP)
    waves = quiet(d=0.5 + peak(1.0, at=0.2e-9))
    # the ramp is 0.5 V high 50 ps after the peak, between two points
    result = stress.worst(waves, found, 0.25e-9 + 0.3e-12, 1e-9)
    assert result["lv"].volts == pytest.approx(1.0 - 0.003, abs=1e-9)
    assert result["lv"].time == pytest.approx(0.25e-9 + 0.3e-12)


@pytest.mark.parametrize("kind, name, above", [
    ("lv", "lv_stress", True), ("lv", "lv_stress", False),
    ("hv", "hv_stress", True), ("hv", "hv_stress", False),
])
def test_just_past_and_just_inside_the_limits(kind, name, above):
    bound = limit(name)
    height = bound + (1e-4 if above else -1e-4)
    found = stress.devices(PAIR, TOP)
    if kind == "lv":
        waves = quiet(g=peak(height))
    else:
        waves = quiet(hd=0.1 + peak(height))
    volts = stress.worst(waves, found, 0, 1e-9)[kind].volts
    assert volts == pytest.approx(height, abs=1e-9)
    assert (volts > bound) == above


@pytest.mark.parametrize("missing", ["d", "g", "b", "hd", "hg", "xdut.x"])
def test_missing_vector_fails(missing):
    found = stress.devices(PAIR, TOP)
    waves = quiet()
    del waves[missing]
    with pytest.raises(WaveformError, match="no vector"):
        stress.worst(waves, found, 0, 1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-12, 1e-9), (0, 1.001e-9), (0.5e-9, 0.5e-9)])
def test_span_outside_the_run_fails(start, stop):
    with pytest.raises(WaveformError):
        stress.worst(quiet(), stress.devices(PAIR, TOP), start, stop)


# ------------------------------------------------------------------------------
# ngspice waveforms
# ------------------------------------------------------------------------------
# stress_bench.data is written by tests/cases/fixtures.sh from stress_bench.sp on
# stress_cells.spice, with .save nointernals and wrdata all.

def fixture_line():
    with open(os.path.join(CASES, "stress_bench.sp")) as handle:
        return stress.instance(handle.read(), "XDUT")


def test_ngspice_names_every_vector():
    with open(os.path.join(CASES, "stress_cells.spice")) as handle:
        found = stress.devices(handle.read(), fixture_line())
    with open(os.path.join(CASES, "stress_bench.data")) as handle:
        header = handle.readline().lower().split()
    assert set(stress.vectors(found)) <= set(header)
    assert "xdut.mid__label0xt1" in header
    # no device-internal nodes with nointernals, but the scale twice
    assert not any("#" in name and "branch" not in name for name in header)
    assert header.count("time") == 2


def test_ngspice_stress_against_hand_calculation():
    result = stress.measure(os.path.join(CASES, "stress_cells.spice"), fixture_line(),
                            os.path.join(CASES, "stress_bench.data"), 0, 1e-9)
    assert (result["lv"].device, result["lv"].pair) == ("xdut.xmn", "vgb")
    assert result["lv"].volts == pytest.approx(1.45, abs=2e-3)
    assert result["lv"].time == pytest.approx(0.5e-9, abs=5e-12)
    assert (result["hv"].device, result["hv"].pair) == ("xdut.xh.xmp", "vds")
    assert result["hv"].volts == pytest.approx(3.45, abs=2e-3)
    assert result["hv"].time == pytest.approx(0.6e-9, abs=5e-12)


def test_missing_netlist_or_waveform_file_fails(tmp_path):
    cells = os.path.join(CASES, "stress_cells.spice")
    data = os.path.join(CASES, "stress_bench.data")
    with pytest.raises(WaveformError):
        stress.measure(tmp_path / "cells.spice", fixture_line(), data, 0, 1e-9)
    with pytest.raises(WaveformError):
        stress.measure(cells, fixture_line(), tmp_path / "stress.data", 0, 1e-9)
    garbled = tmp_path / "garbled.data"
    garbled.write_text(open(data).read().replace("e-01", "e-0x", 1))
    with pytest.raises(WaveformError):
        stress.measure(cells, fixture_line(), garbled, 0, 1e-9)


def test_second_time_column_must_match_the_scale(tmp_path):
    text = open(os.path.join(CASES, "stress_bench.data")).read().splitlines()
    header = text[0].split()
    index = header.index("time", 1)
    rows = [row.split() for row in text[1:]]
    rows[5][index] = "1.0e-3"
    path = tmp_path / "shifted.data"
    path.write_text("\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(WaveformError, match="second time column"):
        waveform.read_table(path, ["d"])
