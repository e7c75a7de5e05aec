# ------------------------------------------------------------------------------
# tests/test_outphase.py
# Outphased RFIN edges, PWL sources and drives
# ------------------------------------------------------------------------------

import math
import os
import re

import numpy as np
import pytest

from canstack.measure import imd, outphase, phase, stack, waveform
from canstack.measure.outphase import Edges, OutphaseError

F0      = 2.4e9
PERIOD  = 1 / F0
EDGE    = 30e-12
SPACING = 25e6
LOW     = F0 - SPACING / 2
HIGH    = F0 + SPACING / 2
PS      = 1e-12


def constant(value):
    return lambda time: np.full(np.shape(time), float(value))


def differential(rfin_p, rfin_n, stop, step=0.5e-12):
    """RFIN_P - RFIN_N on a fine grid that holds every corner, so the ramps are exact."""
    corners = [outphase.points(edges, EDGE)[0] for edges in (rfin_p, rfin_n)]
    time = np.union1d(np.arange(0, stop, step), np.concatenate(corners + [[stop]]))
    time = time[time <= stop]
    return time, outphase.levels(rfin_p, EDGE, time) - outphase.levels(rfin_n, EDGE, time)


def pulse_corners(delay, rise, fall, width, period, stop):
    """Corner times of an ngspice PULSE source up to STOP."""
    corners = []
    begin = delay
    while begin < stop:
        corners += [begin, begin + rise, begin + rise + width, begin + rise + width + fall]
        begin += period
    return np.array(corners)


# ------------------------------------------------------------------------------
# Constant envelope against the pout bench
# ------------------------------------------------------------------------------

# the pout bench's sources: PULSE(0 {vddl} {period/2 - edge/2} {edge} {edge}
# {period/2 - edge} {period}) for RFIN_P, and the same from {vddl} to 0 for RFIN_N
POUT_PULSE = (PERIOD / 2 - EDGE / 2, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD)


def test_constant_envelope_gives_the_antiphase_pair():
    stop = 40 * PERIOD + 10e-12
    rfin_p, rfin_n = outphase.edges(F0, constant(0), constant(0), 0, stop)
    pulse = pulse_corners(*POUT_PULSE, stop)
    centres = 0.5 * (pulse[0::2] + pulse[1::2])
    centres = centres[centres <= stop]

    assert not rfin_p.high and rfin_n.high
    for edges in (rfin_p, rfin_n):
        assert len(edges.times) == len(centres) == 80
        assert np.max(np.abs(edges.times - centres)) < 0.01 * PS
        corners, _ = outphase.points(edges, EDGE)
        assert np.max(np.abs(corners[1:] - pulse[:len(corners) - 1])) < 0.01 * PS
    assert list(rfin_p.rising[:4]) == [True, False, True, False]
    assert list(rfin_n.rising[:4]) == [False, True, False, True]


def test_constant_envelope_levels():
    stop = 4 * PERIOD
    rfin_p, rfin_n = outphase.edges(F0, constant(0), constant(0), 0, stop)
    quarter = np.array([0.25, 0.75, 1.25, 1.75]) * PERIOD
    assert list(outphase.levels(rfin_p, EDGE, quarter)) == [0, 1, 0, 1]
    assert list(outphase.levels(rfin_n, EDGE, quarter)) == [1, 0, 1, 0]


# ------------------------------------------------------------------------------
# Outphasing angle
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("degrees", [30, 90, 150])
def test_fundamental_follows_cos_half_angle(degrees):
    theta = math.radians(degrees)
    stop = 12 * PERIOD
    start = 4 * PERIOD
    time, wave = differential(*outphase.edges(F0, constant(0), constant(theta), 0, stop), stop)
    base_time, base = differential(*outphase.edges(F0, constant(0), constant(0), 0, stop), stop)

    amplitude = abs(phase.fundamental(time, wave, F0, start, stop))
    full = abs(phase.fundamental(base_time, base, F0, start, stop))
    x = math.pi * F0 * EDGE
    hand = 4 / math.pi * math.sin(x) / x
    assert abs(full / hand - 1) < 0.01
    assert abs(amplitude / full / math.cos(theta / 2) - 1) < 0.01

    # the mean phase stays the reference
    reference = np.interp(time, base_time, base)
    assert abs(phase.phase_deg(time, wave, F0, start, stop, reference)) < 0.1


def test_rfin_p_leads_by_half_the_angle():
    theta = math.radians(60)
    stop = 8 * PERIOD + 10e-12
    rfin_p, rfin_n = outphase.edges(F0, constant(0), constant(theta), 0, stop)
    base_p, base_n = outphase.edges(F0, constant(0), constant(0), 0, stop)
    time = np.linspace(0, stop, 20001)
    p = outphase.levels(rfin_p, EDGE, time)
    n = outphase.levels(rfin_n, EDGE, time)
    assert phase.phase_deg(time, p, F0, 2 * PERIOD, 8 * PERIOD, outphase.levels(base_p, EDGE, time)) \
        == pytest.approx(30, abs=0.1)
    assert phase.phase_deg(time, n, F0, 2 * PERIOD, 8 * PERIOD, outphase.levels(base_n, EDGE, time)) \
        == pytest.approx(-30, abs=0.1)

    # RFIN_P's edges come a twelfth of a period early, RFIN_N's as late
    shift = theta / 2 / (2 * math.pi * F0)
    assert np.max(np.abs(rfin_p.times - (base_p.times - shift))) < 0.01 * PS
    assert np.max(np.abs(rfin_n.times[1:] - (base_n.times[:-1] + shift))) < 0.01 * PS


def test_an_edge_just_after_the_start_is_taken_as_done():
    # at 10 degrees RFIN_N rises 5.8 ps after the start, inside half an edge
    rfin_p, rfin_n = outphase.edges(F0, constant(0), constant(math.radians(10)), 0, 3 * PERIOD)
    assert not rfin_n.high and rfin_n.times[0] < EDGE / 2
    corners, values = outphase.points(rfin_n, EDGE)
    assert corners[0] == 0 and values[0] == 1
    assert corners[1] == pytest.approx(rfin_n.times[1] - EDGE / 2, abs=0.01 * PS)


# ------------------------------------------------------------------------------
# Stepped sweep
# ------------------------------------------------------------------------------

SWEEP = [0, 30, 60, 90, 120, 150]
STEP  = 10


def test_sweep_changes_angle_only_at_step_boundaries():
    angles = np.radians(SWEEP)
    phase_of, angle_of = outphase.sweep(F0, angles, STEP)
    time = np.linspace(0, len(SWEEP) * STEP * PERIOD, 60001)
    values = angle_of(time)
    cycles = time * F0
    offset = cycles - STEP * np.floor(cycles / STEP)
    index = np.minimum(np.floor(cycles / STEP).astype(int), len(SWEEP) - 1)
    held = offset >= outphase.RAMP
    assert np.allclose(values[held], angles[index[held]], atol=1e-12)
    moving = ~held & (index > 0)
    assert np.all(values[moving] >= angles[index[moving] - 1] - 1e-12)
    assert np.all(values[moving] <= angles[index[moving]] + 1e-12)
    assert np.all(phase_of(time) == 0)


def test_sweep_steps_follow_cos_half_angle():
    angles = np.radians(SWEEP)
    stop = len(SWEEP) * STEP * PERIOD
    time, wave = differential(*outphase.edges(F0, *outphase.sweep(F0, angles, STEP), 0, stop), stop)
    amplitudes = []
    phases = []
    for index in range(len(SWEEP)):
        start = (index * STEP + 2) * PERIOD
        end = (index + 1) * STEP * PERIOD
        amplitudes.append(abs(phase.fundamental(time, wave, F0, start, end)))
        phases.append(phase.phase_deg(time, wave, F0, start, end))
    ratios = np.array(amplitudes) / amplitudes[0]
    assert np.allclose(ratios, np.cos(angles / 2), rtol=0.01)
    assert phase.am_pm(phases) < 0.1


# ------------------------------------------------------------------------------
# Two-tone pair
# ------------------------------------------------------------------------------

def test_two_tone_peak_for_the_back_off():
    assert outphase.two_tone_peak(4) == pytest.approx(0.8924, abs=1e-4)
    phase_of, angle_of = outphase.two_tone(SPACING, 4)
    time = np.linspace(0, 80e-9, 800001)[:-1]
    envelope = np.cos(angle_of(time) / 2)
    assert 10 * math.log10(np.mean(envelope ** 2)) == pytest.approx(-4, abs=1e-3)
    assert np.max(envelope) == pytest.approx(0.8924, abs=1e-4)


def test_two_tone_back_off_just_below_the_least_fails():
    outphase.two_tone_peak(3.02)
    with pytest.raises(OutphaseError):
        outphase.two_tone_peak(3.0)


def test_two_tone_envelope_zero_steps_the_phase_by_180_degrees():
    stop = 84e-9
    time, wave = differential(*outphase.edges(F0, *outphase.two_tone(SPACING, 4), 0, stop), stop)

    # windows centred on the envelope peaks either side of the zero at 60 ns
    before = phase.phase_deg(time, wave, F0, 40e-9 - 2 * PERIOD, 40e-9 + 2 * PERIOD)
    after = phase.phase_deg(time, wave, F0, 80e-9 - 2 * PERIOD, 80e-9 + 2 * PERIOD)
    assert abs(phase.wrap(after - before)) == pytest.approx(180, abs=0.1)

    # and two periods either side of the zero itself
    near_before = phase.phase_deg(time, wave, F0, 60e-9 - 3 * PERIOD, 60e-9 - PERIOD)
    near_after = phase.phase_deg(time, wave, F0, 60e-9 + PERIOD, 60e-9 + 3 * PERIOD)
    assert abs(phase.wrap(near_after - near_before)) == pytest.approx(180, abs=0.1)
    assert abs(phase.wrap(near_before - before)) < 0.1


def test_two_tone_pair_holds_no_intermodulation():
    stop = 80e-9
    time, wave = differential(*outphase.edges(F0, *outphase.two_tone(SPACING, 4), 0, stop), stop)
    x = math.pi * F0 * EDGE
    hand = 4 / math.pi * math.sin(x) / x * outphase.two_tone_peak(4) / 2
    for method in (imd.imd3_fft, imd.imd3_time):
        result = method(time, wave, LOW, HIGH, 0, stop)
        assert result.imd3_dbc < -80
        assert abs(result.tone_low) == pytest.approx(hand, rel=0.01)
        assert abs(result.tone_high) == pytest.approx(hand, rel=0.01)


def test_two_tone_phase_keeps_rising():
    phase_of, _ = outphase.two_tone(SPACING, 4)
    time = np.array([0, 19.9e-9, 20.1e-9, 59.9e-9, 60.1e-9, 99.9e-9, 100.1e-9])
    assert list(phase_of(time) / math.pi) == [0, 0, 1, 1, 2, 2, 3]


# ------------------------------------------------------------------------------
# PWL sources
# ------------------------------------------------------------------------------

def parse(line):
    body = line.replace("\n+", " ")
    match = re.fullmatch(r"(\S+) (\S+) (\S+) PWL\((.*)\)", body)
    assert match, body
    words = match.group(4).split()
    times = np.array([0.0 if word == "0" else float(word[:-1]) * PS for word in words[0::2]])
    return match.group(1, 2, 3), times, words[1::2]


def test_pwl_line_holds_the_corners():
    rfin_p, _ = outphase.edges(F0, constant(0), constant(math.radians(45)), 0, 20 * PERIOD)
    line = outphase.pwl("VRFP", "RFIN_P", "VSS", rfin_p, "{vddl}", EDGE)
    names, times, values = parse(line)
    corners, levels = outphase.points(rfin_p, EDGE)
    assert names == ("VRFP", "RFIN_P", "VSS")
    assert np.max(np.abs(times - corners)) < 1e-4 * PS
    assert values == ["{vddl}" if level else "0" for level in levels]
    assert max(len(row) for row in line.splitlines()) <= 100
    assert all(row.startswith("+ ") for row in line.splitlines()[1:])


@pytest.mark.parametrize("arguments", [
    ("RRFP", "RFIN_P", "VSS", "{vddl}"),
    ("", "RFIN_P", "VSS", "{vddl}"),
    ("VRFP", "", "VSS", "{vddl}"),
    ("VRFP", "RFIN P", "VSS", "{vddl}"),
    ("VRFP", "RFIN_P", "VSS", ""),
    ("VRFP", "RFIN_P", None, "{vddl}"),
])
def test_pwl_bad_words_fail(arguments):
    rfin_p, _ = outphase.edges(F0, constant(0), constant(0), 0, 4 * PERIOD)
    name, plus, minus, high = arguments
    with pytest.raises(OutphaseError):
        outphase.pwl(name, plus, minus, rfin_p, high, EDGE)


@pytest.mark.parametrize("edges, edge", [
    (Edges(0.0, False, np.array([100e-12, 120e-12])), EDGE),
    (Edges(0.0, False, np.array([100e-12, 129.99e-12])), EDGE),
    (Edges(0.0, False, np.array([200e-12, 100e-12])), EDGE),
    (Edges(0.0, False, np.array([100e-12, np.nan])), EDGE),
    (Edges(-1e-9, False, np.array([100e-12])), EDGE),
    (Edges(0.0, False, np.array([100e-12])), 0.0),
    (Edges(0.0, False, np.array([100e-12])), -EDGE),
    (Edges(0.0, False, np.array([100e-12])), math.nan),
])
def test_pwl_bad_edges_fail(edges, edge):
    with pytest.raises(OutphaseError):
        outphase.pwl("VRFP", "RFIN_P", "VSS", edges, "{vddl}", edge)


def test_pwl_edges_just_over_an_edge_time_apart_pass():
    edges = Edges(0.0, False, np.array([100e-12, 130.01e-12]))
    outphase.pwl("VRFP", "RFIN_P", "VSS", edges, "{vddl}", EDGE)


DECK = """* outphase_pwl.sp, PWL sources against the pout bench's PULSE sources
.param vddl   = 1.2
.param period = {period:.12e}
.param edge   = {edge:.12e}
.param shift  = {shift:.12e}
VRFP  RFIN_P 0 PULSE(0 {{vddl}} {{period/2 - edge/2 - shift}} {{edge}} {{edge}} {{period/2 - edge}} {{period}})
VRFN  RFIN_N 0 PULSE({{vddl}} 0 {{period/2 - edge/2 + shift}} {{edge}} {{edge}} {{period/2 - edge}} {{period}})
{pwl_p}
{pwl_n}
RP  RFIN_P 0 1k
RN  RFIN_N 0 1k
RQ  PWL_P  0 1k
RM  PWL_N  0 1k
.control
tran 0.5p {stop:.12e} 0 0.5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.txt v(rfin_p) v(rfin_n) v(pwl_p) v(pwl_n)
quit
.endc
.end
"""


@pytest.mark.parametrize("degrees", [0, 90])
def test_pwl_against_pulse_in_ngspice(tmp_path, degrees):
    theta = math.radians(degrees)
    shift = theta / 2 / (2 * math.pi * F0)
    stop = 6 * PERIOD
    rfin_p, rfin_n = outphase.edges(F0, constant(0), constant(theta), 0, stop)
    if degrees:
        # a PULSE source cannot start mid-level, so RFIN_N's rise at SHIFT is compared from there on
        assert not rfin_n.high and rfin_n.times[0] == pytest.approx(shift, abs=0.01 * PS)
        rfin_n = Edges(0.0, True, rfin_n.times[1:])
    deck = DECK.format(period=PERIOD, edge=EDGE, shift=shift, stop=stop,
                       pwl_p=outphase.pwl("VQ", "PWL_P", "0", rfin_p, "{vddl}", EDGE),
                       pwl_n=outphase.pwl("VM", "PWL_N", "0", rfin_n, "{vddl}", EDGE))
    stack.run(deck, str(tmp_path), "outphase_pwl")
    table = waveform.read_table(os.path.join(str(tmp_path), "waves.txt"),
                                ["v(rfin_p)", "v(rfin_n)", "v(pwl_p)", "v(pwl_n)"])
    assert np.max(np.abs(table["v(pwl_p)"] - table["v(rfin_p)"])) < 1e-3
    assert np.max(np.abs(table["v(pwl_n)"] - table["v(rfin_n)"])) < 1e-3
    assert np.max(table["v(pwl_p)"]) == pytest.approx(1.2, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def falling_phase(time):
    return -1.5 * 2 * math.pi * F0 * np.asarray(time)


def stepped_angle(time):
    # a jump from 0 to 90 degrees sets RFIN_N's phase back by 45 degrees
    return np.where(np.asarray(time) < 2.1 * PERIOD, 0.0, math.pi / 2)


@pytest.mark.parametrize("frequency, phase_of, angle_of, start, stop", [
    (F0, constant(0), constant(0), 4 * PERIOD, 0),
    (F0, constant(0), constant(0), 0, -PERIOD),
    (F0, constant(0), constant(0), PERIOD, PERIOD),
    (F0, constant(0), constant(-1e-6), 0, 4 * PERIOD),
    (F0, constant(0), constant(math.pi + 1e-6), 0, 4 * PERIOD),
    (F0, constant(0), constant(math.nan), 0, 4 * PERIOD),
    (F0, constant(math.nan), constant(0), 0, 4 * PERIOD),
    (F0, constant(0), constant(0), 0, math.nan),
    (F0, constant(0), constant(0), math.nan, PERIOD),
    (math.nan, constant(0), constant(0), 0, 4 * PERIOD),
    (-F0, constant(0), constant(0), 0, 4 * PERIOD),
    (0, constant(0), constant(0), 0, 4 * PERIOD),
    (F0, falling_phase, constant(0), 0, 4 * PERIOD),
    (F0, constant(0), stepped_angle, 0, 4 * PERIOD),
    (F0, lambda time: np.zeros(3), constant(0), 0, 4 * PERIOD),
])
def test_bad_drive_fails(frequency, phase_of, angle_of, start, stop):
    with pytest.raises(OutphaseError):
        outphase.edges(frequency, phase_of, angle_of, start, stop)


def narrow_dip(time):
    # 1 rad deep and 1 ps wide, 2 ps after RFIN_P's first rise, between two grid points
    return -np.maximum(0.0, 1 - np.abs(np.asarray(time) - PERIOD / 2 - 2e-12) / 0.5e-12)


@pytest.mark.xfail(strict=True, reason="the total phase is checked for a rise only on a grid "
                   "of 64 points a period, so a dip narrower than a grid step, which sets "
                   "RFIN_P back across its edge, is not refused")
def test_phase_dip_between_grid_points_fails():
    with pytest.raises(OutphaseError):
        outphase.edges(F0, narrow_dip, constant(0), 0, 4 * PERIOD)


def test_angle_of_exactly_pi_passes():
    rfin_p, rfin_n = outphase.edges(F0, constant(0), constant(math.pi), 0, 4 * PERIOD)
    assert np.allclose(rfin_p.times, rfin_n.times, atol=0.01 * PS, rtol=0)


@pytest.mark.parametrize("angles, periods, ramp", [
    ([], 10, 0.5),
    ([0, -0.1], 10, 0.5),
    ([0, math.pi + 0.01], 10, 0.5),
    ([0, math.nan], 10, 0.5),
    ([0, 1], 0, 0.5),
    ([0, 1], 2.5, 0.5),
    ([0, 1], True, 0.5),
    ([0, 1], 10, 0),
    ([0, 1], 10, 10),
])
def test_bad_sweep_fails(angles, periods, ramp):
    with pytest.raises(OutphaseError):
        outphase.sweep(F0, angles, periods, ramp)


def test_sweep_with_a_ramp_too_short_fails():
    stop = 4 * STEP * PERIOD
    with pytest.raises(OutphaseError):
        outphase.edges(F0, *outphase.sweep(F0, [0, math.pi], STEP, ramp=0.2), 0, stop)


@pytest.mark.parametrize("spacing, backoff", [
    (0, 4), (-SPACING, 4), (math.nan, 4), (SPACING, math.nan), (SPACING, 2),
])
def test_bad_two_tone_fails(spacing, backoff):
    with pytest.raises(OutphaseError):
        outphase.two_tone(spacing, backoff)
