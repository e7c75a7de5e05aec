# ------------------------------------------------------------------------------
# tests/test_waveform_raw.py
# ngspice binary raw files against wrdata tables
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from canstack.measure import stack, waveform
from canstack.measure.waveform import WaveformError

# A subcircuit node, a numeric node, branches at the top and inside the
# subcircuit and a device current cover every way ngspice names a vector.
DECK = """\
rc ladder for raw files
.subckt ladder in out
r1 in inner 1k
c1 inner 0 1p
r2 inner out 1k
vsense out load 0
r3 load 0 100k
.ends
vvdd vdd 0 pulse(0 1 0.1n 0.1n 0.1n 2n 4n)
v7 7 0 sin(0 0.5 1g)
r7 7 0 1k
xdut vdd rfout ladder
rl rfout 0 10k
.save all @rl[i]
.control
tran 10p 8n
meas tran vmean avg v(rfout) from=1n to=5n
set filetype=binary
write ladder.raw
write picked.raw xdut.inner i(vvdd) v(rfout)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ladder.data all
.endc
.end
"""

NAMES = ["xdut.inner", "xdut.load", "rfout", "vdd", "v(7)", "vvdd#branch",
         "v.xdut.vsense#branch", "v7#branch", "@rl[i]"]

# wrdata prints 16 significant digits
DIGITS = 1e-14


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("raw"))
    stack.run(DECK, folder, "ladder")
    return folder


def synthetic(path, variables, rows, header=None):
    """A raw file of ROWS with VARIABLES (name, type), header lines replaceable."""
    lines = header or ["Title: synthetic", "Date: today", "Plotname: Transient Analysis",
                       "Flags: real", f"No. Variables: {len(variables)}",
                       f"No. Points: {len(rows)}", "Variables:"]
    lines = lines + [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.asarray(rows, dtype="<f8").tobytes())
    return path


PAIR = [("time", "time"), ("v(out)", "voltage")]


# ------------------------------------------------------------------------------
# Against the wrdata table of the same run
# ------------------------------------------------------------------------------

def test_raw_equals_table(ladder):
    raw = waveform.read_raw(os.path.join(ladder, "ladder.raw"), NAMES)
    table = waveform.read_table(os.path.join(ladder, "ladder.data"), NAMES)
    assert sorted(raw) == sorted(table)
    assert len(raw["time"]) > 300
    for name in table:
        np.testing.assert_allclose(raw[name], table[name], rtol=DIGITS, atol=0, err_msg=name)
    assert np.ptp(raw["xdut.inner"]) > 0.5
    assert np.ptp(raw["v7#branch"]) > 4e-4


def test_raw_of_a_list(ladder):
    picked = waveform.read_raw(os.path.join(ladder, "picked.raw"),
                               ["XDUT.INNER", "vvdd#branch", "rfout"])
    whole = waveform.read_raw(os.path.join(ladder, "ladder.raw"),
                              ["xdut.inner", "vvdd#branch", "rfout"])
    for name in whole:
        assert np.array_equal(picked[name], whole[name])


@pytest.mark.parametrize("name, kind, key", [
    ("time",              "time",    "time"),
    ("v(xdut.vcn)",       "voltage", "xdut.vcn"),
    ("V(RFOUT)",          "voltage", "rfout"),
    ("v(7)",              "voltage", "v(7)"),
    ("i(vvdd)",           "current", "vvdd#branch"),
    ("i(v.xdut.vsense)",  "current", "v.xdut.vsense#branch"),
    ("i(@m.xdut.xm1[id])", "current", "@m.xdut.xm1[id]"),
])
def test_raw_names(name, kind, key):
    assert waveform.raw_name(name, kind) == key


def test_raw_attributes_of_other_vectors_pass(tmp_path):
    variables = PAIR + [("v(in)", "voltage min=0 max=1"), ("scalar", "notype dims=1")]
    path = synthetic(tmp_path / "a.raw", variables, [[0, 1, 5, 7], [1, 2, 6, 0]])
    table = waveform.read_raw(path, ["out", "in"])
    assert list(table["out"]) == [1, 2]
    assert list(table["in"]) == [5, 6]


def test_raw_repeated_time_keeps_last(tmp_path):
    path = synthetic(tmp_path / "a.raw", PAIR, [[0, 1], [1, 2], [1, 3], [2, 4]])
    table = waveform.read_raw(path, ["out"])
    assert list(table["time"]) == [0, 1, 2]
    assert list(table["out"]) == [1, 3, 4]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read_raw(tmp_path / "absent.raw", ["out"])


def test_raw_measure_result_is_refused(ladder):
    with pytest.raises(WaveformError, match="whole transient"):
        waveform.read_raw(os.path.join(ladder, "ladder.raw"), ["rfout", "vmean"])


def test_raw_missing_name_fails(ladder):
    with pytest.raises(WaveformError, match="no vector"):
        waveform.read_raw(os.path.join(ladder, "ladder.raw"), ["xdut.absent"])


@pytest.mark.parametrize("cut", [8, 1, 4000])
def test_raw_truncated_copy_fails(ladder, tmp_path, cut):
    with open(os.path.join(ladder, "ladder.raw"), "rb") as handle:
        body = handle.read()
    path = tmp_path / "cut.raw"
    path.write_bytes(body[:-cut])
    with pytest.raises(WaveformError, match="truncated"):
        waveform.read_raw(path, ["rfout"])


def test_raw_second_plot_fails(ladder, tmp_path):
    with open(os.path.join(ladder, "ladder.raw"), "rb") as handle:
        body = handle.read()
    path = tmp_path / "twice.raw"
    path.write_bytes(body + body)
    with pytest.raises(WaveformError):
        waveform.read_raw(path, ["rfout"])


def test_raw_ascii_file_fails(ladder, tmp_path):
    with open(os.path.join(ladder, "ladder.raw"), "rb") as handle:
        body = handle.read()
    head = body[:body.index(b"Binary:\n")]
    path = tmp_path / "ascii.raw"
    path.write_bytes(head + b"Values:\n 0\t0.0\n\t1.0\n")
    with pytest.raises(WaveformError, match="Binary"):
        waveform.read_raw(path, ["rfout"])


GOOD = ["Title: t", "Date: d", "Plotname: Transient Analysis", "Flags: real",
        "No. Variables: 2", "No. Points: 3", "Variables:"]


@pytest.mark.parametrize("header", [
    [line for line in GOOD if not line.startswith("Flags")],
    [line for line in GOOD if not line.startswith("Title")],
    [line for line in GOOD if not line.startswith("Variables")],
    GOOD[:3] + ["Flags: complex"] + GOOD[4:],
    GOOD[:3] + ["Flags: real unpadded"] + GOOD[4:],
    GOOD[:4] + ["No. Variables: 3"] + GOOD[5:],
    GOOD[:5] + ["No. Points: 4"] + GOOD[6:],
    GOOD[:5] + ["No. Points: 2"] + GOOD[6:],
    GOOD[:5] + ["No. Points: three"] + GOOD[6:],
    GOOD[:4] + ["Dimensions: 3,1"] + GOOD[4:],
    GOOD[:1] + ["Title: again"] + GOOD[1:],
    ["Garbage line"] + GOOD,
])
def test_raw_garbled_header_fails(tmp_path, header):
    path = synthetic(tmp_path / "bad.raw", PAIR, [[0, 1], [1, 2], [2, 3]], header)
    with pytest.raises(WaveformError):
        waveform.read_raw(path, ["out"])


@pytest.mark.parametrize("variables", [
    [("v(out)", "voltage"), ("time", "time")],
    [("frequency", "frequency"), ("v(out)", "voltage")],
    [("time", "time"), ("v(out)", "voltage dims=0")],
    [("time", "time"), ("v(out)", "voltage width=2")],
    [("time", "time")],
    [("time", "time"), ("v(out)", "")],
])
def test_raw_bad_variables_fail(tmp_path, variables):
    rows = [[0, 1], [1, 2], [2, 3]]
    path = synthetic(tmp_path / "bad.raw", variables, rows,
                     GOOD[:4] + ["No. Variables: 2"] + GOOD[5:])
    with pytest.raises(WaveformError):
        waveform.read_raw(path, ["out"])


def test_raw_wrong_index_fails(tmp_path):
    header = GOOD + ["\t0\ttime\ttime", "\t2\tv(out)\tvoltage"]
    path = synthetic(tmp_path / "bad.raw", [], [[0, 1], [1, 2], [2, 3]], header)
    with pytest.raises(WaveformError, match="index"):
        waveform.read_raw(path, ["out"])


def test_raw_repeated_name_fails(tmp_path):
    variables = PAIR + [("out", "voltage")]
    path = synthetic(tmp_path / "twice.raw", variables, [[0, 1, 1], [1, 2, 2]])
    with pytest.raises(WaveformError, match="repeats"):
        waveform.read_raw(path, ["out"])


@pytest.mark.parametrize("rows", [
    [[0, 1], [1, np.nan], [2, 3]],
    [[0, 1], [1, np.inf], [2, 3]],
    [[0, 1], [np.nan, 2], [2, 3]],
    [[0, 1], [2, 2], [1, 3]],
    [[0, 1]],
])
def test_raw_garbled_values_fail(tmp_path, rows):
    path = synthetic(tmp_path / "bad.raw", PAIR, rows)
    with pytest.raises(WaveformError):
        waveform.read_raw(path, ["out"])
