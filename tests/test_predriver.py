# ------------------------------------------------------------------------------
# tests/test_predriver.py
# Pre-driver netlist and a short transient at tt
# ------------------------------------------------------------------------------

import concurrent.futures
import copy
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from driver import cells
from driver.predriver import PORTS, Predriver

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import predriver_char  # noqa: E402

FAULT = os.path.join(ROOT, "tests", "faults", "symmetric_drive_gates.patch")


def sizes():
    with open(os.path.join(ROOT, "driver", "sizes.toml"), "rb") as handle:
        return tomllib.load(handle)


def devices(netlist):
    """Device lines of a subcircuit: nets, model and total width (um); w is already the total over ng."""
    result = {}
    for line in netlist.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        if not fields[5].startswith("sg13_"):
            continue
        values = dict(field.split("=") for field in fields[6:])
        result[fields[0]] = {"d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
                             "model": fields[5],
                             "w": float(values["w"].rstrip("u")) * int(values["m"])}
    return result


# ------------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------------

def test_ports():
    header = Predriver(sizes()).netlist().splitlines()[0]
    assert header == ".subckt predriver " + " ".join(PORTS)
    assert PORTS == ["RFINP", "RFINN", "MUTE", "ENH", "VDDL", "VDDLG", "VSS",
                     "GNA", "GNB", "DPA", "DPB", "DREP", "DREPB"]


def test_one_hv_device_gates_vddl():
    parts = devices(Predriver(sizes()).netlist())
    high_voltage = {name: d for name, d in parts.items() if d["model"].startswith("sg13_hv")}
    assert list(high_voltage) == ["XGATE"]
    gate = high_voltage["XGATE"]
    assert (gate["model"], gate["d"], gate["g"], gate["s"], gate["b"]) == ("sg13_hv_nmos", "VDDL", "ENG", "VDDLG", "VSS")
    for name, d in parts.items():
        if name != "XGATE":
            assert d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"), name
            assert "VDDL" not in (d["d"], d["g"], d["s"], d["b"]), name


def test_gate_device_turned_on_through_rppd():
    table = sizes()["predriver"]["gate_device"]
    lines = [line.split() for line in Predriver(sizes()).netlist().splitlines() if line.startswith("XRGATE")]
    assert len(lines) == 1
    assert lines[0][1:5] == ["ENH", "ENG", "VSS", "rppd"]
    assert f"w={table['resistor_width']:g}u" in lines[0] and f"l={table['resistor_length']:g}u" in lines[0]
    caps = [line.split() for line in Predriver(sizes()).netlist().splitlines() if line.startswith("XCGATE")]
    assert len(caps) == 1 and caps[0][1:4] == ["ENG", "VSS", "cap_cmim"]


def test_mute_gates_drives_and_never_the_replica():
    parts = devices(Predriver(sizes()).netlist())
    assert parts["XMUTEN"]["g"] == "MUTE" and parts["XMUTEN"]["d"] == "MUTEB"
    for side, source in (("A", "RFINP"), ("B", "RFINN")):
        assert {parts[f"XNAND{side}N0"]["g"], parts[f"XNAND{side}N1"]["g"]} == {source, "MUTEB"}
        assert {parts[f"XNOR{side}P0"]["g"], parts[f"XNOR{side}P1"]["g"]} == {source, "MUTE"}
        assert parts[f"XLASTN{side}N"]["d"] == f"GN{side}"
        assert parts[f"XLASTP{side}N"]["d"] == f"DP{side}"
    replica = [d for name, d in parts.items() if name.startswith(("XNORR", "XLASTR", "XCOMP", "XLOADR"))]
    assert replica
    for d in replica:
        assert "MUTE" not in d.values() and "MUTEB" not in d.values()


def test_last_stages_follow_switch_widths():
    table = sizes()
    parts = devices(Predriver(table).netlist())
    drive = table["predriver"]
    multiplier = table["multiplier"]
    mn1 = table["stack_n"]["switch"]["width"] * multiplier
    mp1 = table["stack_p"]["switch"]["width"] * multiplier
    last_n = mn1 / drive["fanout"] / (1 + drive["p_to_n"])
    last_p = drive["coupling"] * mp1 / drive["fanout"] / (1 + drive["p_to_n"])
    assert parts["XLASTNAN"]["w"] == pytest.approx(last_n, rel=1e-3)
    assert parts["XLASTNAP"]["w"] == pytest.approx(drive["p_to_n"] * last_n, rel=1e-3)
    assert parts["XLASTPBN"]["w"] == pytest.approx(last_p, rel=1e-3)
    assert parts["XNANDAN0"]["w"] == pytest.approx(drive["drive_n"]["series"] * last_n / drive["taper"], rel=1e-3)
    assert parts["XNORAP0"]["w"] == pytest.approx(drive["drive_p"]["series"] * drive["p_to_n"] * last_p / drive["taper"],
                                                  rel=1e-3)
    assert parts["XGATE"]["w"] == pytest.approx(drive["gate_device"]["width_per_m"] * multiplier)


def test_widths_scale_with_multiplier():
    table = sizes()
    doubled = copy.deepcopy(table)
    doubled["multiplier"] = 2 * table["multiplier"]
    base, wide = devices(Predriver(table).netlist()), devices(Predriver(doubled).netlist())
    for name in ("XLASTNAN", "XLASTPAP", "XNANDBN0", "XNORBP1", "XGATE", "XLASTRN", "XLOADRP", "XCOMPLN"):
        assert wide[name]["w"] == pytest.approx(2 * base[name]["w"], rel=2e-3), name
    assert wide["XMUTEN"]["w"] == base["XMUTEN"]["w"]


@pytest.mark.parametrize("key, value", [("fanout", 0), ("taper", -1), ("coupling", 0)])
def test_bad_ratio_fails(key, value):
    table = sizes()
    table["predriver"][key] = value
    with pytest.raises(ValueError):
        Predriver(table)


def test_gate_device_off_finger_grid_fails():
    table = sizes()
    table["predriver"]["gate_device"]["width_per_m"] += 1
    with pytest.raises(ValueError):
        Predriver(table).netlist()


# ------------------------------------------------------------------------------
# Transient at tt
# ------------------------------------------------------------------------------

def short_run(arguments):
    """Figures of the short bench at tt, with the sizes file SIZES_PATH, in FOLDER."""
    sizes_path, folder = arguments
    predriver_char.RELEASE = 1.5e-9
    predriver_char.PARKED = 0.8e-9
    predriver_char.SETTLE = 1.2e-9
    predriver_char.WINDOW = 3
    with open(sizes_path, "rb") as handle:
        table = tomllib.load(handle)
    netlists = os.path.join(folder, "cells")
    for name in predriver_char.CELLS:
        cells.write(name, netlists, table)
    corner = predriver_char.load_corners()["tt"]
    return predriver_char.characterise("tt", corner, table, folder, os.path.join(netlists, "netlist"))


@pytest.fixture(scope="module")
def transients(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    folder = tmp_path_factory.mktemp("predriver")
    nominal = os.path.join(ROOT, "driver", "sizes.toml")
    faulty = folder / "fault"
    (faulty / "driver").mkdir(parents=True)
    shutil.copy(nominal, faulty / "driver" / "sizes.toml")
    with open(FAULT) as handle:
        result = subprocess.run(["patch", "-p1", "-d", str(faulty)], stdin=handle, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    jobs = [(nominal, str(folder / "nominal_run")), (str(faulty / "driver" / "sizes.toml"), str(folder / "fault_run"))]
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        nominal_figures, fault_figures = pool.map(short_run, jobs)
    return nominal_figures, fault_figures


def test_mute_parks_switches_off(transients):
    figures, _ = transients
    assert figures["gn_parked_max_v"] < 0.05
    assert figures["dp_parked_min_v"] > 1.2 - 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: the gate device's gate, behind its rppd and 2 pF, follows "
                   "VDDLG at the carrier by about half, and the drives overlap 0.2 ps at tt on this bench "
                   "(plan:case:gate_device_drive)")
def test_drives_never_overlap(transients):
    figures, _ = transients
    for side in ("a", "b"):
        for edge in ("rise", "fall"):
            assert figures[f"dead_{side}_{edge}_min_ps"] > 0
    assert figures["overlap_ps"] == 0


def test_symmetric_drive_gates_overlap(transients):
    _, figures = transients
    worst = min(figures[f"dead_{side}_{edge}_min_ps"] for side in ("a", "b") for edge in ("rise", "fall"))
    assert worst < 0
    assert figures["overlap_ps"] > 0


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

def test_missing_cell_netlists_fail(tmp_path):
    corner = predriver_char.load_corners()["tt"]
    with pytest.raises(predriver_char.BenchError):
        predriver_char.prepare(str(tmp_path / "run"), corner, sizes(), str(tmp_path / "none"))


def test_run_without_waveforms_fails(tmp_path):
    with pytest.raises(predriver_char.waveform.WaveformError):
        predriver_char.waveform.read_table(str(tmp_path / "waves.txt"), predriver_char.VECTORS)
    (tmp_path / "waves.txt").write_text("time v(gna)\n0 0\n1e-9 x\n")
    with pytest.raises(predriver_char.waveform.WaveformError):
        predriver_char.waveform.read_table(str(tmp_path / "waves.txt"), predriver_char.VECTORS)
