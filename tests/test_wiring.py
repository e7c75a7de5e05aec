# ------------------------------------------------------------------------------
# tests/test_wiring.py
# Wiring capacitance per net pair
# ------------------------------------------------------------------------------

import os

import pytest

from canstack.measure.wiring import WiringError, main, table, wiring_file, wiring_text

FIXTURE = os.path.join(os.path.dirname(__file__), "cases", "wiring_cell.spice")
HEAD = "* cell, extracted by Magic\n.subckt cell OUTA OUTB XA XB VDD\n"
TAIL = "Rw0 XA XA__label6xn12 12.5\n.ends cell\n"


def netlist(*lines):
    return HEAD + "".join(line + "\n" for line in lines) + TAIL


def femto(wiring, first, second):
    return wiring.pairs[tuple(sorted((first, second)))] / 1e-15


def rows(text):
    return [line.split()[0] for line in text.splitlines()[2:]]


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

def test_pieces_of_one_net_summed():
    wiring = wiring_text(netlist("Cw0 XA__label6xn12 XB__label7xn11 1e-15",
                                 "Cw1 XA__label6xt22 XB__label7xt3 2e-15",
                                 "Cw2 XA XB__label7xt9 0.5e-15"))
    assert list(wiring.pairs) == [("XA", "XB")]
    assert femto(wiring, "XA", "XB") == pytest.approx(3.5)
    assert wiring.count == 3


def test_pair_counted_once_in_either_order():
    wiring = wiring_text(netlist("Cw0 XA__label6xn12 XB__label7xn11 1e-15",
                                 "Cw1 XB__label7xt3 XA__label6xt22 2e-15"))
    assert list(wiring.pairs) == [("XA", "XB")]
    assert femto(wiring, "XB", "XA") == pytest.approx(3.0)


def test_capacitor_inside_one_net_kept_under_that_net():
    wiring = wiring_text(netlist("Cw0 XA__label6xn12 XA__label6xt22 1e-15",
                                 "Cw1 XA__label6xn12 XB__label7xn11 2e-15"))
    assert femto(wiring, "XA", "XA") == pytest.approx(1.0)
    assert wiring.total / 1e-15 == pytest.approx(3.0)


@pytest.mark.parametrize("text, farads", [("7.9f", 7.9e-15), ("1e-15", 1e-15),
                                          ("7.95668e-15", 7.95668e-15), ("0.002p", 2e-15),
                                          ("3.1E-17", 3.1e-17)])
def test_suffixed_values(text, farads):
    wiring = wiring_text(netlist(f"Cw0 OUTA__label1xn2 OUTB__label2xn1 {text}"))
    assert wiring.total == pytest.approx(farads)


def test_continued_line_read():
    wiring = wiring_text(netlist("Cw0 OUTA__label1xn2", "+ OUTB__label2xn1 4f"))
    assert femto(wiring, "OUTA", "OUTB") == pytest.approx(4.0)


# ------------------------------------------------------------------------------
# Sorting
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("1f", "2f"), ("2f", "1f")])
def test_table_largest_first(first, second):
    wiring = wiring_text(netlist(f"Cw0 XA__a XB__b {first}", f"Cw1 OUTA__c OUTB__d {second}"))
    larger = "XA-XB" if first == "2f" else "OUTA-OUTB"
    smaller = "OUTA-OUTB" if first == "2f" else "XA-XB"
    assert rows(table(wiring, "cell.spice")) == [larger, smaller, "total"]


@pytest.mark.parametrize("first, second", [("1f", "2f"), ("2f", "1f")])
def test_comparison_union_largest_first(tmp_path, capsys, first, second):
    now = tmp_path / "now.spice"
    before = tmp_path / "before.spice"
    now.write_text(netlist(f"Cw0 XA__a XB__b {first}", f"Cw1 OUTA__c OUTB__d {second}"))
    before.write_text(netlist("Cw0 XA__a VDD__b 5f", "Cw1 OUTB__c OUTA__d 3f"))
    main([str(now), "--before", str(before)])
    lines = capsys.readouterr().out.splitlines()
    names = [line.split()[0] for line in lines[3:]]
    larger = "XA-XB" if first == "2f" else "OUTA-OUTB"
    smaller = "OUTA-OUTB" if first == "2f" else "XA-XB"
    assert names == [larger, smaller, "VDD-XA", "total"]
    assert lines[3 + names.index("OUTA-OUTB")].split()[1:] == ["3.00", second[0] + ".00",
                                                              f"{int(second[0]) - 3:.2f}"]
    assert lines[-1].split()[1:] == ["8.00", "3.00", "-5.00"]


def test_top_rows_and_rest():
    wiring = wiring_text(netlist("Cw0 XA__a XB__b 4f", "Cw1 OUTA__c OUTB__d 3f",
                                 "Cw2 VDD__e XA__f 2f", "Cw3 VDD__g XB__h 1f"))
    lines = table(wiring, "cell.spice", top=2).splitlines()
    assert [line.split()[0] for line in lines[2:]] == ["XA-XB", "OUTA-OUTB", "2", "total"]
    assert lines[4].split()[-2:] == ["3.00", "30.0"]
    assert lines[5].split()[-2:] == ["10.00", "100.0"]


# ------------------------------------------------------------------------------
# Second method
# ------------------------------------------------------------------------------

def test_fixture_against_line_sum():
    # awk '/^C/ {s += $4} END {printf "%.5f\n", s * 1e15}' tests/cases/wiring_cell.spice
    wiring = wiring_file(FIXTURE)
    assert wiring.total / 1e-15 == pytest.approx(27.85872, abs=1e-5)
    assert wiring.count == 10
    assert femto(wiring, "XA", "XB") == pytest.approx(7.95668 + 1.04432)
    assert femto(wiring, "OUTA", "OUTB") == pytest.approx(2.70312 + 0.45)
    assert femto(wiring, "XA", "XA") == pytest.approx(0.031)
    assert femto(wiring, "OUTB", "0") == pytest.approx(0.22)
    assert femto(wiring, "XA", "untied_substrate") == pytest.approx(0.069)
    assert len(wiring.pairs) == 8


# ------------------------------------------------------------------------------
# Faulty input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["Cw0 XA__a XB__b 7.9x", "Cw0 XA__a XB__b ten",
                                  "Cw0 XA__a XB__b -1e-15", "Cw0 XA__a XB__b 1..5f"])
def test_garbled_value_fails(line):
    with pytest.raises(WiringError):
        wiring_text(netlist(line))


@pytest.mark.parametrize("line", ["Cw0 XA__a 1e-15", "Cw0 XA__a XB__b 1e-15 m=2",
                                  "Lw0 XA__a XB__b 1n", ".param wide=1", "garbage here"])
def test_unreadable_line_fails(line):
    with pytest.raises(WiringError):
        wiring_text(netlist(line))


@pytest.mark.parametrize("text", ["", "\n\n", "* cell, extracted by Magic\n",
                                  "Cw0 XA__a XB__b 1e-15\n",
                                  HEAD + "Cw0 XA__a XB__b 1e-15\n",
                                  netlist() + "Cw9 XA__a XB__b 1e-15\n",
                                  netlist() + ".subckt other A\n.ends other\n"])
def test_no_single_subcircuit_fails(text):
    with pytest.raises(WiringError):
        wiring_text(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WiringError):
        wiring_file(str(tmp_path / "absent.spice"))


def test_command_line_error_exits(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent.spice")])
    assert stop.value.code != 0
    with pytest.raises(SystemExit) as stop:
        main([FIXTURE, FIXTURE, "--before", FIXTURE])
    assert stop.value.code != 0
