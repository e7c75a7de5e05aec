# ------------------------------------------------------------------------------
# tests/test_mirror.py
# Common-centroid mirror patterns, parameters and netlist
# ------------------------------------------------------------------------------

import os
import re

import pytest

from canstack import kit
from canstack.mirror import Mirror, centroid_rows
from driver import cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BRANCHES = [("IREF", 1), ("ICN", 1), ("ICP", 1), ("IBP", 1)]


def make(branches=BRANCHES, device="nmosHV"):
    return Mirror("mirror", device, 6, 2, 2, branches)


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def test_one_to_one_is_abba_over_baab():
    assert centroid_rows([1, 1]) == [[0, 1, 1, 0], [1, 0, 0, 1]]


@pytest.mark.parametrize("ratios", [[1, 1], [1, 2], [2, 1], [1, 1, 1, 1], [1, 3, 2], [4, 1, 1, 2]])
def test_every_centroid_is_the_middle(ratios):
    rows = centroid_rows(ratios)
    length = len(rows[0])
    assert all(len(row) == length for row in rows)
    middle = (length - 1) / 2
    for device, ratio in enumerate(ratios):
        places = [x for row in rows for x, unit in enumerate(row) if unit == device]
        assert len(places) == 4 * ratio
        assert sum(places) / len(places) == pytest.approx(middle)
        assert [row.count(device) for row in rows] == [2 * ratio, 2 * ratio]
    assert all(row == row[::-1] for row in rows)


def test_units_spread_through_the_half_row():
    half = centroid_rows([1, 3])[0][:4]
    assert half.count(1) == 3 and half[1:3] != [0, 0]


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("branches", [
    [("IREF", 1)],
    BRANCHES + [("IXX", 1)],
    [("IREF", 1), ("ICN", 0)],
    [("IREF", 1), ("ICN", 1.5)],
    [("IREF", 1), ("ICN", True)],
    [("IREF", 1), ("IREF", 1)],
    [("IREF", 1), ("VSS", 1)],
    [("IREF", 1), ("", 1)],
])
def test_bad_branches_are_refused(branches):
    with pytest.raises(ValueError):
        make(branches)


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="unknown device"):
        make(device="npn13G2")


def test_pmos_mirror_sits_on_vdd():
    mirror = make(device="pmosHV")
    assert mirror.rail == "VDD" and mirror.ports[-1] == "VDD"


# ------------------------------------------------------------------------------
# Netlist and layout
# ------------------------------------------------------------------------------

def test_netlist_holds_one_device_a_branch():
    lines = make([("IREF", 1), ("ICN", 2)]).netlist().splitlines()
    assert lines[0] == ".subckt mirror IREF ICN VSS"
    assert lines[1].startswith("XMNIREF IREF IREF VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=8 ")
    assert lines[2].startswith("XMNICN ICN IREF VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=16 ")
    assert len(lines) == 4


def test_rows_end_in_dummies_and_dummy_rows_frame_them():
    mirror = make()
    layout = kit.new_layout()
    mirror.draw(layout)
    rows = mirror.geometry["rows"]
    assert len(rows) == 4
    for geometry in rows[1:-1]:
        letters = [letter for letter, _, _ in geometry["groups"]]
        assert letters[0] == letters[-1] == "D" and "D" not in letters[1:-1]
    for geometry in (rows[0], rows[-1]):
        assert {letter for letter, _, _ in geometry["groups"]} == {"Z"}
        assert len(geometry["groups"]) == len(rows[1]["groups"])


def test_bias_mirror_from_sizes():
    layout, _, netlist, mirror = cells.build_mirror(cells.load_sizes())
    assert netlist.splitlines()[0] == ".subckt bias_mirror IREF ICN ICP IBP VSS"
    assert mirror.ring.kind == "p" and mirror.ring.net == "VSS"


def test_ratio_bench_uses_the_sized_ratios():
    deck = os.path.join(ROOT, "benches", "mirror_ratio.sp")
    with open(deck) as handle:
        params = dict(re.findall(r"^\.param\s+ratio_(\w+)\s*=\s*(\d+)\s*$", handle.read(), re.MULTILINE))
    branches = cells.load_sizes()["bias_mirror"]["branches"]
    assert {net.lower(): int(ratio) for net, ratio in branches[1:]} == {net: int(r) for net, r in params.items()}
