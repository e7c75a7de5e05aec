# ------------------------------------------------------------------------------
# tests/test_pout_losses.py
# Probed netlist and loss breakdown of a pout run
# ------------------------------------------------------------------------------

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("pout_losses", os.path.join(ROOT, "benches", "pout_losses.py"))
losses = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(losses)

TOP = """* cells
.subckt other A B
R1 A B 1k
.ends other
.subckt burst_driver VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN
XSHIFT  EN MUTE MUTEH MUTEHB VDD VDDL VSS level_shifter
XPRE    RFIN_P RFIN_N MUTE VDD VDDL VDDLG VSS GNA GNB DPA DPB DREP DREPB predriver
XBIAS   VDD VDDLG VSS MUTE MUTEHB EN PRE DREP DREPB VCN VCP VBP XNA XNB XPA XPB replica_bias
XCLAMP  VDD VBP RBF MUTEH MUTEHB gate_clamp
XSN     OUTP OUTN GNA GNB VCN VSS XNA XNB stack_n
XSP     OUTP OUTN GPA GPB VCP VDD XPA XPB stack_p
.ends burst_driver
"""


# ------------------------------------------------------------------------------
# Probed netlist
# ------------------------------------------------------------------------------

def test_probes_join_each_pin_back_to_its_net():
    text = losses.probed(TOP)
    assert "XSN P_snp P_snn GNA GNB VCN P_snvss XNA XNB stack_n" in text
    assert "XSP P_spp P_spn GPA GPB VCP P_spvdd XPA XPB stack_p" in text
    assert "XPRE RFIN_P RFIN_N MUTE VDD VDDL VDDLG VSS P_gna P_gnb P_dpa P_dpb DREP DREPB predriver" in text
    assert "VPGNA GNA P_gna 0" in text
    assert "VPBIAS VDD P_bias 0" in text
    # the probes sit inside the subckt, and other subckts are untouched
    body = text[text.index(".subckt burst_driver"):text.index(".ends burst_driver")]
    assert body.count("\nVP") == 13
    assert ".subckt other A B\nR1 A B 1k\n.ends other" in text


def test_missing_instance_or_net_fails():
    with pytest.raises(losses.LossError):
        losses.probed(TOP.replace("XCLAMP  VDD VBP RBF MUTEH MUTEHB gate_clamp\n", ""))
    with pytest.raises(losses.LossError):
        losses.probed(TOP.replace("XSP     OUTP OUTN GPA GPB VCP VDD", "XSP     OUTP OUTN GPA GPB VCP VDDX"))
    with pytest.raises(losses.LossError):
        losses.probed(TOP.replace("burst_driver", "driver"))


# ------------------------------------------------------------------------------
# Breakdown
# ------------------------------------------------------------------------------

def table(gate_charge=1e-12, stack_current=10e-3, bias_current=0.1e-3):
    """A run with constant supplies, a sine on the load and known probe currents."""
    time = np.linspace(0, 45 * losses.PERIOD, 45 * 400 + 1)
    period_index = np.floor(time / losses.PERIOD)
    phase = time / losses.PERIOD - period_index
    values = {name: np.zeros_like(time) for name in (
        "vss", "rfin_p", "rfin_n", "en", "pre", "mute", "vrfp#branch", "vrfn#branch", "ven#branch",
        "vpre#branch", "vmute#branch")}
    values.update({
        "time": time, "vdd": np.full_like(time, 3.3), "vddpad": np.full_like(time, 3.3),
        "vddlpad": np.full_like(time, 1.2), "xdut.vddlg": np.full_like(time, 1.2),
        "rfout": np.sin(2 * np.pi * losses.F0 * time),
        "outp": np.full_like(time, 3.3), "outn": np.full_like(time, 1.65),
    })
    # each gate takes GATE_CHARGE in the first tenth of every period, and gives it back after
    pulse = np.where(phase < 0.1, 1.0, np.where((phase >= 0.5) & (phase < 0.6), -1.0, 0.0))
    for name in ("gna", "gnb", "dpa", "dpb"):
        values[losses.probe(name)] = -pulse * gate_charge / (0.1 * losses.PERIOD)
    values[losses.probe("bias")] = np.full_like(time, bias_current)
    values[losses.probe("shift")] = np.zeros_like(time)
    values[losses.probe("clamp")] = np.zeros_like(time)
    values[losses.probe("spvdd")] = np.full_like(time, stack_current)
    values[losses.probe("snvss")] = np.full_like(time, -stack_current / 2)
    values[losses.probe("spp")] = np.zeros_like(time)
    values[losses.probe("snp")] = np.full_like(time, -stack_current / 2)
    values[losses.probe("spn")] = np.zeros_like(time)
    values[losses.probe("snn")] = np.zeros_like(time)
    values["vvdd#branch"] = np.full_like(time, -(stack_current + bias_current))
    values["vvddl#branch"] = np.full_like(time, -5e-3)
    return values


def test_breakdown_against_hand_values():
    parts = losses.breakdown(table(), 1.2)
    # four gates of 1 pC each period at 1.2 V
    assert parts["switch_gates_mw"] == pytest.approx(4 * 1e-12 * 1.2 * losses.F0 * 1e3, rel=1e-3)
    assert parts["chains_mw"] == pytest.approx(6.0 - parts["switch_gates_mw"], rel=1e-6)
    assert parts["bias_mw"] == pytest.approx(0.33, rel=1e-6)
    # 5 mA leaves at OUTP, which sits at VDD, so it counts as conduction at zero drop
    assert parts["network_mw"] + parts["load_mw"] == pytest.approx(3.3 * 5, rel=1e-6)
    assert parts["stack_conduction_mw"] == pytest.approx(0.0, abs=1e-9)
    assert parts["stack_switching_mw"] == pytest.approx(33.0 - 16.5, rel=1e-6)
    assert parts["load_mw"] == pytest.approx(10.0, rel=1e-3)
    assert parts["total_in_mw"] == pytest.approx(3.3 * 10.1 + 6.0, rel=1e-6)


def test_breakdown_doubles_with_the_gate_charge():
    single = losses.breakdown(table(gate_charge=1e-12), 1.2)["switch_gates_mw"]
    double = losses.breakdown(table(gate_charge=2e-12), 1.2)["switch_gates_mw"]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_missing_probe_fails():
    values = table()
    del values[losses.probe("clamp")]
    with pytest.raises(KeyError):
        losses.breakdown(values, 1.2)
