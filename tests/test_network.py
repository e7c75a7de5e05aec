# ------------------------------------------------------------------------------
# tests/test_network.py
# Bench load network against ngspice, its netlist and refusals
# ------------------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.sizing import network  # noqa: E402

DECK      = os.path.join(ROOT, "benches", "load_network_ac.sp")
GENERATOR = "tests/test_network.py"
F0        = 2.4e9
Q         = 10.0
AGREE     = 0.01    # relative, nodal analysis against ngspice and design targets
CASES     = {"class_f": (400.0, 20e-9), "linear": (300.0, 28e-9)}
CHOSEN    = (250.0, 15.3e-9, "class_f")   # chosen point of the sizing study, M = 2
ESTIMATE  = 6 - 126j   # ohm a side at f0, Design Review of the Burst Driver Plan, finding 27


def close(value, reference, tolerance=AGREE):
    return abs(value - reference) <= tolerance * abs(reference)


@pytest.fixture(scope="module", params=sorted(CASES))
def built(request):
    rl, lsh = CASES[request.param]
    return network.Network(rl, lsh, request.param)


@pytest.fixture(scope="module")
def simulated(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp(built.termination)
    return network.ac_run(network.deck_text(built, GENERATOR), DECK, str(folder))


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def test_ac_agrees_with_nodal(built, simulated):
    f0 = built.f0
    pairs = {"z_odd_f0":   built.z_odd(f0),
             "z_even_f0":  built.z_even(f0),
             "z_even_2f0": built.z_even(2 * f0),
             "z_odd_3f0":  built.z_odd(3 * f0),
             "z_even_3f0": built.z_even(3 * f0),
             "transfer":   built.transfer()}
    for name, reference in pairs.items():
        assert close(simulated[name], reference), (name, simulated[name], reference)


def test_agreement_misses_gross_errors(built):
    # 1 % of the magnitude is under half the smaller part of every even-mode figure here
    for frequency in (built.f0, 3 * built.f0):
        z = built.z_even(frequency)
        for wrong in (complex(2 * z.real, z.imag), complex(z.real / 2, z.imag),
                      complex(z.real, 2 * z.imag), complex(z.real, z.imag / 2), z.conjugate()):
            assert not close(wrong, z), (frequency, wrong, z)


def test_odd_admittance_at_f0(built, simulated):
    admittance = 1 / simulated["z_odd_f0"]
    assert close(admittance.real, 2 / built.rl)
    assert close(admittance.imag, -2 / (2 * math.pi * F0 * built.lsh))


def test_third_harmonic(built, simulated):
    impedance = simulated["z_odd_3f0"]
    if built.termination == "class_f":
        assert abs(impedance) > 5 * built.rl / 2
    else:
        assert abs(impedance) < 0.1 * built.rl / 2
        assert impedance.imag > 0


def test_even_short_at_2f0(built, simulated):
    assert abs(simulated["z_even_2f0"]) < 0.1 * built.rl / 2


def test_modes_apart(built):
    # even mode at f0 sees leakage and the centre-tap capacitor, not RL
    odd, even = 1 / built.z_odd(built.f0), 1 / built.z_even(built.f0)
    assert even.real < odd.real / 3
    assert even.imag > 0 > odd.imag

    # so that a bench with its modes swapped misses the 2 f0 agreement
    assert abs(built.z_odd(2 * built.f0)) > 5 * abs(built.z_even(2 * built.f0))


def test_even_mode_hand_formula(built):
    # Each side drives its series path, one primary half and the centre tap, which
    # carries the current of both sides. The halves' fluxes cancel, so each half
    # shows only its leakage and its own resistance, and the secondary is idle:
    #   Ze = Zs + R_LPP + j w LPP (1 - k) + 2 (RCT || 1 / (j w CCT))
    #   Zs = (R_LSP + j w LSP) || 1 / (j w C3P) + 1 / (j w CSP), no C3P in the linear set
    parts = {e.name: e for e in built.elements}
    for frequency in (built.f0, 3 * built.f0):
        omega = 2 * math.pi * frequency
        series = parts["LSP"].resistance + 1j * omega * parts["LSP"].value
        if "C3P" in parts:
            series = 1 / (1 / series + 1j * omega * parts["C3P"].value)
        series += 1 / (1j * omega * parts["CSP"].value)
        half = parts["LPP"].resistance + 1j * omega * parts["LPP"].value * (1 - network.K_HALVES)
        centre = 1 / (1 / parts["RCT"].value + 1j * omega * parts["CCT"].value)
        assert close(built.z_even(frequency), series + half + 2 * centre, 1e-6)


def test_even_f0_near_review_estimate():
    # The estimate is rounded to the ohm. A factor of 2 in either part misses by 3 ohm or more.
    impedance = network.Network(*CHOSEN).z_even(F0)
    assert abs(impedance.real - ESTIMATE.real) <= 1.0
    assert abs(impedance.imag - ESTIMATE.imag) <= 2.0


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuit(text):
    lines = text.splitlines()
    start = lines.index(".subckt load_network OUTP OUTN RFOUT")
    stop = lines.index(".ends load_network")
    return [line.split() for line in lines[start + 1:stop]]


def test_deck_first_line(built):
    first = network.deck_text(built, GENERATOR).splitlines()[0]
    assert first.startswith("*")
    assert f"generated by {GENERATOR}" in first


def test_inductor_resistors(built):
    rows = subcircuit(network.deck_text(built, GENERATOR))
    inductors = [k for k, row in enumerate(rows) if row[0].upper().startswith("L")]
    assert len(inductors) >= 5
    for k in inductors:
        name, a, inner, henry = rows[k]
        resistor = rows[k + 1]
        assert resistor[0].upper() == "R" + name.upper()
        assert resistor[1] == inner and inner not in (a, "0")
        assert float(resistor[3]) == pytest.approx(2 * math.pi * F0 * float(henry) / Q, rel=2e-5)


def test_couplings_name_inductors(built):
    rows = subcircuit(network.deck_text(built, GENERATOR))
    inductors = {row[0] for row in rows if row[0].upper().startswith("L")}
    couplings = [row for row in rows if row[0].upper().startswith("K")]
    assert len(couplings) == 3
    for _, first, second, k in couplings:
        assert first in inductors and second in inductors and first != second
        assert 0 < float(k) < 1


def test_values_match_netlist(built):
    rows = subcircuit(network.deck_text(built, GENERATOR))
    written = {row[0]: float(row[3]) for row in rows if not row[0].upper().startswith(("K", "RL"))}
    assert written == built.values()


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_unknown_termination():
    with pytest.raises(network.NetworkError, match="nokit_set"):
        network.Network(400.0, 20e-9, "nokit_set")


@pytest.mark.parametrize("rl", [0.0, -400.0, float("nan")])
def test_bad_rl(rl):
    with pytest.raises(network.NetworkError):
        network.Network(rl, 20e-9)


def test_zero_shunt_inductance():
    with pytest.raises(network.NetworkError):
        network.Network(400.0, 0.0)


def test_loss_limits():
    assert network.loss_db(1.0) == 0.0
    assert network.loss_db(0.5) == pytest.approx(3.0103, abs=1e-4)
    for share in (0.0, 1.0 + 1e-9, float("nan")):
        with pytest.raises(network.NetworkError):
            network.loss_db(share)


def test_ac_run_missing_deck(tmp_path):
    text = network.deck_text(network.Network(400.0, 20e-9), GENERATOR)
    with pytest.raises(OSError):
        network.ac_run(text, str(tmp_path / "absent.sp"), str(tmp_path / "run"))
