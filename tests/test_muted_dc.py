# ------------------------------------------------------------------------------
# tests/test_muted_dc.py
# LV stress of the muted driver at ff_cold
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from canstack import kit
from canstack.measure import stack, stress
from canstack.sizing import knee

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "burst_driver.toml")
CORNER = "ff_cold"
DUT    = "XDUT VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN burst_driver"
VALUE  = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# inner nodes of both stacks, each against the rail of its own LV switch
INNER = {"xdut.xna": "vss", "xdut.xnb": "vss", "xdut.xpa": "vdd", "xdut.xpb": "vdd"}

# Settle: bias up, switches parked, carrier stopped at opposite levels
DECK = """\
muted burst_driver at {corner}, operating point
{models}
.include {network}
.include {cells}

* ------------------------------------------------------------------------------
* Supplies through bond wires
* ------------------------------------------------------------------------------
VVDD   VDDPAD  0 {{vdd}}
XBVDD  VDDPAD  VDD bond_wire
VVDDL  VDDLPAD 0 {{vddl}}
XBVDDL VDDLPAD VDDL bond_wire
XBVSS  0       VSS bond_wire

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
VRFP   RFIN_P VSS 0
VRFN   RFIN_N VSS {{vddl}}
VEN    EN     VSS {{vddl}}
VPRE   PRE    VSS 0
VMUTE  MUTE   VSS {{vddl}}

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------
{dut}
XNET   OUTP OUTN RFOUT load_network
RLOAD  RFOUT 0 50

.save nointernals
.control
op
print all
.endc
.end
"""


def limit(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


LV_LIMIT = limit("lv_stress")


# ------------------------------------------------------------------------------
# Netlist and operating point
# ------------------------------------------------------------------------------

def driver_netlist(folder):
    """The top cell's netlist followed by every cell netlist it calls."""
    with open(CONFIG, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    result = subprocess.run([sys.executable, os.path.join(ROOT, "driver", "cells.py"),
                             "--out", folder, *cells, "burst_driver"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"driver/cells.py failed: {result.stderr}"

    netlists = os.path.join(folder, "netlist")
    with open(os.path.join(netlists, "burst_driver.spice")) as handle:
        text = handle.read()
    while True:
        subckts, _ = stress.parse(text)
        called = {stress.split_call(number, words)[1]
                  for subckt in subckts.values() for number, words in subckt.body}
        missing = sorted(called - set(subckts) - set(stress.KINDS) - set(stress.KIT_PASSIVES))
        if not missing:
            return text
        for cell in missing:
            path = os.path.join(netlists, cell + ".spice")
            assert os.path.isfile(path), f"the driver calls {cell}, which has no netlist"
            with open(path) as handle:
                text += handle.read()


def operating_point(output, names):
    """Values of NAMES from the 'name = value' lines of print all, each printed once."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in names:
            continue
        assert name not in found, f"{name} printed twice"
        try:
            value = float(match.group(2))
        except ValueError:
            raise AssertionError(f"{name} is not a number: {match.group(2)!r}")
        assert math.isfinite(value), f"{name} is {value}"
        found[name] = value
    missing = [name for name in names if name not in found]
    assert not missing, f"not printed: {', '.join(missing)}"
    return found


@pytest.fixture(scope="module")
def muted(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("muted_dc"))
    cells = os.path.join(folder, "cells.spice")
    with open(cells, "w") as handle:
        handle.write(driver_netlist(folder))

    corner = knee.corner(knee.load_corners(LIMITS), CORNER)
    deck = DECK.format(corner=CORNER, models=knee.corner_text(corner, kit.kit_root(), passives=True),
                       network=os.path.join(ROOT, "benches", "load_network.sp"),
                       cells=cells, dut=DUT)
    output = stack.run(deck, folder, "muted")

    with open(cells) as handle:
        found = stress.devices(handle.read(), DUT)
    names = sorted(set(stress.vectors(found)) | set(INNER) | set(INNER.values()) | {"vddl"})
    return corner, output, operating_point(output, names), found


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def table(values):
    """The operating point VALUES as constant waveforms, for the stress module."""
    result = {"time": np.array([0.0, 1.0])}
    result.update({name: np.full(2, value) for name, value in values.items()})
    return result


def worst(values, found):
    """Largest LV terminal voltage or inner-node swing of the operating point VALUES, and where."""
    lv = stress.worst(table(values), found, 0.0, 1.0)["lv"]
    result = (lv.volts, f"{lv.pair} of {lv.device} ({lv.model})")
    for node, rail in INNER.items():
        volts = abs(values[node] - values[rail])
        if volts > result[0]:
            result = (volts, f"{node} against {rail}")
    return result


def test_muted_driver_holds_every_lv_device(muted):
    corner, output, values, found = muted
    assert "TEMP = -40" in output
    assert values["vdd"] == pytest.approx(corner["vdd"], abs=0.01)
    assert values["vddl"] == pytest.approx(corner["vddl"], abs=0.01)
    assert sum(device.kind == "lv" for device in found) > 0

    volts, where = worst(values, found)
    print(f"muted at {CORNER}: {volts:.4f} V, {where}")
    assert volts <= LV_LIMIT, f"muted at {CORNER}: {volts:.4f} V, {where}, limit {LV_LIMIT} V"


# ------------------------------------------------------------------------------
# Planted violations
# ------------------------------------------------------------------------------

def planted(values, found, volts):
    """Copies of VALUES and FOUND whose worst LV device has its drain VOLTS from its source.

    The drain moves to a node of its own, on the side of the source where its gate lies,
    so no other device moves and the gate-drain voltage stays below VOLTS.
    """
    name = stress.worst(table(values), found, 0.0, 1.0)["lv"].device
    target = next(device for device in found if device.name == name)
    level = lambda node: 0.0 if node is None else values[node]
    drain, gate, source, bulk = target.nodes
    sense = 1 if level(gate) >= level(source) else -1
    copy = dict(values, planted=level(source) + sense * volts)
    devices = [stress.Device(device.name, device.model, ("planted", gate, source, bulk))
               if device is target else device for device in found]
    return copy, devices, name


@pytest.mark.parametrize("volts, fails", [(LV_LIMIT + 0.01, True), (LV_LIMIT - 0.01, False)])
def test_planted_lv_pair(muted, volts, fails):
    _, _, values, found = muted
    copy, devices, name = planted(values, found, volts)
    read, where = worst(copy, devices)
    assert read == pytest.approx(volts, abs=1e-9)
    assert name in where
    assert (read > LV_LIMIT) == fails


@pytest.mark.parametrize("node", sorted(INNER))
@pytest.mark.parametrize("volts, fails", [(LV_LIMIT + 0.01, True), (LV_LIMIT - 0.01, False)])
def test_planted_inner_node(muted, node, volts, fails):
    _, _, values, found = muted
    rail = INNER[node]
    sense = 1 if rail == "vss" else -1
    copy = dict(values, **{node: values[rail] + sense * volts})
    read, _ = worst(copy, found)
    # the switch gate is parked within millivolts of the same rail
    assert read == pytest.approx(volts, abs=1e-3)
    assert (read > LV_LIMIT) == fails


@pytest.mark.parametrize("output", [
    "vdd = 3.3\n",
    "vdd = 3.3\nvss = 0\nvss = 0\n",
    "vdd = 3.3\nvss = nan\n",
    "vdd = 3.3\nvss = zero\n",
])
def test_garbled_operating_point_fails(output):
    with pytest.raises(AssertionError):
        operating_point(output, ["vdd", "vss"])
