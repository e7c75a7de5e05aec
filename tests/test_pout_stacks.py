# ------------------------------------------------------------------------------
# tests/test_pout_stacks.py
# Stack substitution of the extracted-stack pout study
# ------------------------------------------------------------------------------

import importlib.util
import os

import pytest

from canstack.measure import stack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("pout_stacks", os.path.join(ROOT, "benches", "pout_stacks.py"))
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

PORTS = "OUTA OUTB GA GB VCN VSS XA XB"

SCHEMATIC = f"""* stack_n.spice, test input
.subckt stack_n {PORTS}
XMN1A XA GA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=2
XMN1B XB GB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=2
XMN2A OUTA VCN XA VSS sg13_hv_nmos w=9u l=0.45u ng=1 m=2
XMN2B OUTB VCN XB VSS sg13_hv_nmos w=9u l=0.45u ng=1 m=2
.ends stack_n
"""

DEVICES = """X0 XA__t0 GA__t0 VSS__t0 VSS__t1 sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X1 XB__t0 GB__t0 VSS__t2 VSS__t1 sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X2 OUTA__t0 VCN__t0 XA__t1 VSS__t1 sg13_hv_nmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X3 OUTB__t0 VCN__t1 XB__t1 VSS__t1 sg13_hv_nmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
"""
WIRES = """Rw0 OUTA OUTA__n0 2.5
Rw1 OUTA__n0 OUTA__t0 1.5
Rw2 OUTB OUTB__t0 4
Rw3 GA GA__t0 10.2
Rw4 GB GB__t0 10.2
Rw5 VCN VCN__t0 30
Rw6 VCN__t0 VCN__t1 1m
Rw7 VSS VSS__t0 0.4
Rw8 VSS__t0 VSS__t2 0.3
Rw9 VSS VSS__t1 3.4e+12
Rw10 XA XA__t0 0.8
Rw11 XA__t0 XA__t1 0.9
Rw12 XB XB__t0 0.8
Rw13 XB__t0 XB__t1 0.9
"""
CAPACITORS = """Cw0 XA__t1 XB__t1 7.9e-15
Cw1 OUTA__n0 VSS 2e-15
Cw2 GA__t0 untied_substrate 4e-17
"""
TIES = """Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
"""


def extracted(ports=PORTS, body=None):
    body = DEVICES + WIRES + CAPACITORS + TIES if body is None else body
    return f"* stack_n, extracted by Magic\n.subckt stack_n {ports}\n{body}.ends stack_n\n"


DRIVER = f"""* burst_driver.spice, test input
.subckt predriver A Y VDD VSS
XINV Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends predriver

.subckt burst_driver VDD VSS IN OUTP OUTN
XPRE IN GNA VDD VSS predriver
XSN  OUTP OUTN GNA GNB VCN VSS XNA XNB stack_n
.ends burst_driver
"""


def lines(text, letter):
    return [line for line in text.splitlines() if line[:1].lower() == letter]


def variant(name, ports=PORTS, body=None, tc1=study.TC1):
    return study.stack_variant(name, "stack_n", SCHEMATIC, extracted(ports, body), tc1)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def test_ports_checked_in_order():
    assert variant("extracted").splitlines()[0] == f".subckt stack_n {PORTS}"


@pytest.mark.parametrize("ports, message", [
    ("OUTB OUTA GA GB VCN VSS XA XB", "order differs"),
    ("OUTA OUTB GA GB VCN VSS XA", "missing XB"),
    ("OUTA OUTB GA GB VCN VSS XA XB SUB", "extra SUB"),
    ("OUTA OUTB GA GB VCN VSS XA XC", "missing XB, extra XC"),
])
def test_port_difference_fails(ports, message):
    with pytest.raises(study.StudyError, match=message):
        variant("extracted", ports=ports)


@pytest.mark.parametrize("name", ["c_only", "r_only"])
def test_every_extracted_variant_checks_ports(name):
    with pytest.raises(study.StudyError, match="order differs"):
        variant(name, ports="OUTA OUTB GB GA VCN VSS XA XB")


# ------------------------------------------------------------------------------
# Unreadable netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("body", [
    DEVICES + "Rw0 OUTA OUTA__n0 two\n",
    DEVICES + "Rw0 OUTA OUTA__n0\n",
    DEVICES + "Rw0 OUTA OUTA__n0 2.5 tc2=1e-6\n",
    DEVICES + "Cw0 XA XB -1e-15\n",
    DEVICES + "Q0 OUTA XA VSS npn\n",
    DEVICES + "X9 OUTA XA VSS VSS\n",
    DEVICES + "X9 OUTA XA VSS VSS sg13_lv_nmos l=0.13u\n",
    DEVICES + "Rw0 OUTA XA 2.5\n",
    DEVICES + "Rw0 OUTA OUTA__n0 2.5 tc1=0.00353\n",
    WIRES + CAPACITORS,
], ids=["value", "short", "parameter", "negative", "element", "model", "width", "two_nets", "has_tc1",
        "no_device"])
def test_garbled_extraction_fails(body):
    with pytest.raises(study.StudyError):
        variant("extracted", body=body)


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    "* only a title\n",
    f".subckt stack_n {PORTS}\n" + DEVICES,
    DEVICES + ".ends stack_n\n",
    f".subckt stack_n {PORTS}\n.subckt inner A\n.ends inner\n.ends stack_n\n",
    f".subckt stack_n {PORTS}\n" + DEVICES + ".ends stack_p\n",
    extracted() + extracted(),
    extracted().replace("stack_n", "stack_p"),
], ids=["empty", "blank", "title", "no_ends", "no_subckt", "nested", "wrong_ends", "twice", "other_cell"])
def test_unreadable_or_missing_subcircuit_fails(text):
    with pytest.raises(study.StudyError):
        study.stack_variant("extracted", "stack_n", SCHEMATIC, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not found"):
        study.driver_netlist("extracted", root=str(tmp_path))


def test_missing_extraction_fails(tmp_path):
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    for cell in study.CELLS:
        (tmp_path / "build" / "netlist" / f"{cell}.spice").write_text(SCHEMATIC.replace("stack_n", cell))
    (tmp_path / "build" / "netlist" / "burst_driver.spice").write_text(DRIVER)
    with pytest.raises(study.StudyError, match="extracted.*not found"):
        study.driver_netlist("extracted", root=str(tmp_path))


# ------------------------------------------------------------------------------
# Substitution into the driver
# ------------------------------------------------------------------------------

def outside(text, cell):
    """Lines of TEXT outside subcircuit CELL."""
    kept, inside = [], False
    for line in text.splitlines():
        word = line.split()[:2]
        if word and word[0].lower() == ".subckt" and word[1] == cell:
            inside = True
        if not inside:
            kept.append(line)
        if word and word[0].lower() == ".ends" and word[1:] == [cell]:
            inside = False
    return kept


def test_substitution_adds_the_stack_to_the_driver():
    stack_text = variant("extracted")
    text = study.substitute(DRIVER, {"stack_n": stack_text})
    assert text.startswith(DRIVER)
    assert text[len(DRIVER):].count(".subckt") == 1
    assert stack_text in text


def test_substitution_replaces_only_the_stack():
    driver = DRIVER + SCHEMATIC.split("\n", 1)[1] + ".subckt stack_p A\n.ends stack_p\n"
    stack_text = variant("extracted")
    text = study.substitute(driver, {"stack_n": stack_text})
    assert outside(text, "stack_n") == outside(driver, "stack_n")
    assert stack_text in text
    assert text.count(".subckt stack_n") == 1
    assert "XMN1A" not in text


def test_substitution_needs_an_instance():
    driver = DRIVER.replace("XSN ", "* XSN ")
    with pytest.raises(study.StudyError, match="no instance of stack_n"):
        study.substitute(driver, {"stack_n": variant("extracted")})


def test_substitution_counts_instance_nets():
    driver = DRIVER.replace("XNA XNB stack_n", "XNA stack_n")
    with pytest.raises(study.StudyError, match="7 nets on stack_n"):
        study.substitute(driver, {"stack_n": variant("extracted")})


def test_driver_defining_the_stack_twice_fails():
    twice = DRIVER + SCHEMATIC + SCHEMATIC
    with pytest.raises(study.StudyError, match="twice"):
        study.substitute(twice, {"stack_n": variant("extracted")})


def test_driver_netlist_from_files(tmp_path):
    for folder in ("netlist", "extracted"):
        (tmp_path / "build" / folder).mkdir(parents=True)
    driver = DRIVER.replace("XNA XNB stack_n", "XNA XNB stack_n\nXSP OUTP OUTN GPA GPB VCN VSS XPA XPB stack_p")
    (tmp_path / "build" / "netlist" / "burst_driver.spice").write_text(driver)
    for cell in study.CELLS:
        (tmp_path / "build" / "netlist" / f"{cell}.spice").write_text(SCHEMATIC.replace("stack_n", cell))
        (tmp_path / "build" / "extracted" / f"{cell}.spice").write_text(extracted().replace("stack_n", cell))
    text, counts = study.driver_netlist("extracted", root=str(tmp_path))
    assert outside("\n".join(outside(text, "stack_n")), "stack_p") == driver.splitlines() + [
        "", "* output stacks of benches/pout_stacks.py"]
    assert counts["stack_p"] == {"mos pre_layout=0": 4, "wire tc1=0.00353": 14, "c": 3, "tie": 2}
    assert study.driver_netlist("schematic", root=str(tmp_path)) == (
        None, {cell: {"mos": 4} for cell in study.CELLS})


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

def test_coefficient_on_every_wiring_resistor_only():
    text = variant("extracted")
    source = extracted()
    wires = [line for line in lines(text, "r") if line.startswith("Rw")]
    assert wires == [line + " tc1=0.00353" for line in lines(source, "r") if line.startswith("Rw")]
    assert len(wires) == WIRES.count("\n")
    assert [line for line in lines(text, "r") if not line.startswith("Rw")] == TIES.splitlines()
    assert lines(text, "c") == lines(source, "c")
    assert lines(text, "x") == lines(source, "x")


def test_no_coefficient_leaves_the_extraction_as_read():
    assert variant("extracted", tc1=None) == "\n".join(extracted().splitlines()[1:]) + "\n"


def test_capacitance_only_merges_wiring_onto_ports():
    text = variant("c_only")
    assert [line for line in lines(text, "r")] == TIES.splitlines()
    assert lines(text, "c") == ["Cw0 XA XB 7.9e-15", "Cw1 OUTA VSS 2e-15", "Cw2 GA untied_substrate 4e-17"]
    devices = [line.split()[1:5] for line in lines(text, "x")]
    assert devices == [["XA", "GA", "VSS", "VSS"], ["XB", "GB", "VSS", "VSS"],
                       ["OUTA", "VCN", "XA", "VSS"], ["OUTB", "VCN", "XB", "VSS"]]
    assert all(line.endswith("pre_layout=0") for line in lines(text, "x"))


def test_capacitance_only_keeps_a_net_without_port_apart():
    body = DEVICES + "Rw0 XA__t0 XA__t1 0.9\nRw1 NX__a NX__b 2\nCw0 NX__b XA__t0 1e-15\n"
    text = variant("c_only", body=body)
    assert lines(text, "c") == ["Cw0 NX__a XA__t0 1e-15"]
    assert lines(text, "x")[2].split()[3] == "XA__t0"


def test_capacitance_only_drops_a_capacitor_inside_one_net():
    body = DEVICES + "Rw0 XA__t0 XA__t1 0.9\nCw0 XA__t0 XA__t1 1e-15\nCw1 XA__t0 XB__t0 1e-15\n"
    assert lines(variant("c_only", body=body), "c") == ["Cw1 XA__t0 XB__t0 1e-15"]


def test_resistance_only_removes_capacitors():
    text = variant("r_only")
    assert lines(text, "c") == []
    assert lines(text, "r") == lines(variant("extracted"), "r")
    assert lines(text, "x") == lines(extracted(), "x")


def test_devices_without_wiring_take_pre_layout_zero():
    text = variant("devices")
    schematic = lines(SCHEMATIC, "x")
    assert lines(text, "x") == [line + " pre_layout=0" for line in schematic]
    assert lines(text, "r") == lines(text, "c") == []


def test_devices_already_set_fail():
    schematic = SCHEMATIC.replace("m=2\n", "m=2 pre_layout=1\n", 1)
    with pytest.raises(study.StudyError, match="pre_layout"):
        study.stack_variant("devices", "stack_n", schematic, None)


# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

PRINTED = ("pout ss_hot: vdd_mean=0.04, pout_dbm=12.031, efficiency_pct=29.301, h2_dbc=-60.5, "
           "lv_stress_v=1.4\nrow pout_sat, met on the schematic: 12.031 dBm (at least 10) at ss_hot\n")


def test_printed_figures_read():
    assert study.printed_figures(PRINTED, "ss_hot") == {"pout_dbm": 12.031, "efficiency_pct": 29.301,
                                                        "h2_dbc": -60.5}


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("h2_dbc=-60.5, ", ""), "no h2_dbc"),
    (PRINTED.replace("29.301", "nan"), "no valid value"),
    (PRINTED.replace("29.301", "n/a"), "not a number"),
    (PRINTED.replace("12.031,", "-99,"), "no valid value"),
    (PRINTED.replace("vdd_mean=0.04", "vdd_mean 0.04"), "cannot read"),
    (PRINTED + PRINTED, "2 pout lines"),
    (PRINTED.replace("pout ss_hot", "pout ff_hot"), "0 pout lines"),
])
def test_bad_printed_figures_fail(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.printed_figures(text, "ss_hot")


def test_analysis_temperature():
    log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
    assert study.analysis_temperature(log) == (85.0, 27.0)
    with pytest.raises(study.StudyError):
        study.analysis_temperature("Circuit: run\n")
    with pytest.raises(study.StudyError):
        study.analysis_temperature(log + log.replace("85.0", "27.0"))


def test_wiring_factor_by_hand():
    assert study.wiring_factor(85.0) == pytest.approx(1 + 0.00353 * 58)
    assert study.wiring_factor(85.0) == pytest.approx(1.2047, abs=1e-4)
    assert study.wiring_factor(-40.0) == pytest.approx(0.7635, abs=1e-4)
    assert study.wiring_factor(27.0) == 1.0


def run_folder(tmp_path, cells, post="pout_dbm = 12.3\n"):
    where = tmp_path / "spec" / "pout" / "tt"
    where.mkdir(parents=True)
    (where / "post.log").write_text(post)
    (where / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    (where / "cells.spice").write_text(cells)
    return str(tmp_path)


def test_run_folder_holds_the_written_stack(tmp_path):
    text = variant("extracted")
    counts = {"stack_n": study.element_counts(text, "stack_n", "variant")}
    assert study.run_folder(run_folder(tmp_path, DRIVER + text), "tt", counts) == (27.0, 27.0)


def test_run_folder_with_the_library_stack_fails(tmp_path):
    counts = {"stack_n": study.element_counts(variant("extracted"), "stack_n", "variant")}
    with pytest.raises(study.StudyError, match="simulated with"):
        study.run_folder(run_folder(tmp_path, DRIVER + SCHEMATIC), "tt", counts)


def test_run_folder_without_valid_value_fails(tmp_path):
    folder = run_folder(tmp_path, DRIVER + SCHEMATIC, post="no valid value: the windows differ\n")
    with pytest.raises(study.StudyError, match="no valid value"):
        study.run_folder(folder, "tt", {"stack_n": {"mos": 4}})


def test_run_folder_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, DRIVER + SCHEMATIC)
    os.remove(os.path.join(folder, "spec", "pout", "tt", "run.log"))
    with pytest.raises(study.StudyError, match="not found"):
        study.run_folder(folder, "tt", {"stack_n": {"mos": 4}})


# ------------------------------------------------------------------------------
# Coefficient in ngspice
# ------------------------------------------------------------------------------

def resistance(folder, temp):
    chain = [line for line in lines(variant("extracted"), "r") if line.split()[1].startswith("OUTA")]
    deck = "\n".join([f"* wiring chain at {temp} C", f".temp {temp}", "VS OUTA 0 1", *chain,
                      "VG OUTA__t0 0 0", ".control", "op", "let r_ohm = 1/abs(i(vg))", "print r_ohm",
                      ".endc", ".end", ""])
    output = stack.run(deck, str(folder), f"chain_{temp}")
    return stack.figures(output, ("r_ohm",))["r_ohm"]


def test_ngspice_applies_the_factor(tmp_path):
    nominal = resistance(tmp_path, 27)
    assert nominal == pytest.approx(4.0, rel=1e-6)
    for temp in (85, -40):
        assert resistance(tmp_path, temp) / nominal == pytest.approx(study.wiring_factor(temp), rel=1e-6)


# ------------------------------------------------------------------------------
# Finished runs
# ------------------------------------------------------------------------------

class Finished:
    def __init__(self, returncode):
        self.returncode = returncode


def finished(tmp_path, returncode=1, ngspice=None, threads=1, printed=PRINTED):
    text = variant("extracted")
    folder = tmp_path / "extracted_ss_hot"
    where = folder / "spec" / "pout" / "ss_hot"
    where.mkdir(parents=True)
    (where / "post.log").write_text("pout_dbm = 12.031\n")
    (where / "run.log").write_text("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    (where / "cells.spice").write_text(DRIVER + text)
    (tmp_path / "extracted_ss_hot.log").write_text(printed)
    return {"key": "extracted_ss_hot", "corner": "ss_hot", "folder": str(folder),
            "log": str(tmp_path / "extracted_ss_hot.log"), "process": Finished(returncode),
            "counts": {"stack_n": study.element_counts(text, "stack_n", "variant")},
            "ngspice": {101: 200.0} if ngspice is None else ngspice, "threads": threads,
            "cpu": 205.0, "wall": 210.0}


@pytest.mark.parametrize("returncode", [0, 1])
def test_finished_run_read(tmp_path, returncode):
    values = study.result(finished(tmp_path, returncode))
    assert values["efficiency_pct"] == 29.301
    assert study.wiring_factor(values["temp"], values["tnom"]) == pytest.approx(1.2047, abs=1e-4)
    assert (values["ngspice_cpu"], values["run_cpu"]) == (200.0, 205.0)


@pytest.mark.parametrize("changes, message", [
    ({"returncode": 2}, "signoff exit 2"),
    ({"returncode": -9}, "signoff exit -9"),
    ({"ngspice": {}}, "0 ngspice processes"),
    ({"ngspice": {101: 100.0, 102: 100.0}}, "2 ngspice processes"),
    ({"threads": 2}, "2 threads"),
    ({"printed": "row pout_sat, not measured\n"}, "0 pout lines"),
])
def test_bad_finished_run_fails(tmp_path, changes, message):
    with pytest.raises(study.StudyError, match=message):
        study.result(finished(tmp_path, **changes))


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def figures(temp=85.0):
    return {"pout_dbm": 10.486, "efficiency_pct": 28.831, "h2_dbc": -44.424, "ngspice_cpu": 271.9,
            "run_cpu": 276.1, "temp": temp, "tnom": 27.0}


def test_summary_names_factor_and_failed_runs():
    results = {("schematic", "ss_hot"): figures(), ("extracted", "ss_hot"): None,
               ("c_only", "ss_hot"): figures()}
    text = study.table(results, ["ss_hot"], list(study.VARIANTS), study.TC1, "commit")
    rows = {line.split("|")[0].strip(): [cell.strip() for cell in line.split("|")[1:]]
            for line in text.splitlines() if "|" in line}
    assert rows["ss_hot, wiring factor 1.205"] == ["schematic", "extracted", "C only"]
    assert rows["total efficiency (%)"] == ["28.831", "failed", "28.831"]
    assert rows["ngspice core-s/ns"][0] == f"{271.9 / study.SIMULATED_NS:.2f}"


def test_summary_with_two_temperatures_gives_no_factor():
    results = {("schematic", "tt"): figures(27.0), ("extracted", "tt"): figures(85.0)}
    text = study.table(results, ["tt"], ["schematic", "extracted"], study.TC1, "commit")
    assert "tt, wiring factor unknown" in text
