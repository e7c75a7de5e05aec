# ------------------------------------------------------------------------------
# tests/test_power_down.py
# Level shifter and power-down path at rest in every input state
# ------------------------------------------------------------------------------

import importlib.util
import os
import re

import numpy as np
import pytest

from canstack import kit
from canstack.measure import stack
from canstack.sizing import knee
from driver import cells

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")
SPEC   = importlib.util.spec_from_file_location("bias_char", os.path.join(ROOT, "benches", "bias_char.py"))
bias_char = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_char)

CORNERS = ("tt", "ff_hot")
STATES  = bias_char.SHIFTER_STATES
OUTPUTS = bias_char.SHIFTER_OUTPUTS
BAND    = bias_char.SHIFTER_BAND     # V
STATIC  = 50.0                       # nA, VDD and VDDL together
PROBE   = 1e9                        # ohm, each power_down output to VDD/2
CLAMPED = ("ref", "vcn", "vcp", "vddlg")
FREE    = 0.5                        # V, least distance of an unclamped node from its clamp rail

# copies: level_shifter with power_down (t) and alone (a), one a state, and
# level_shifter with power_down, EN low and LOSS floating at VDDL/2 (f)
FLOATING = ((0, 0, 0), (0, 1, 1))    # EN, MUTE, PRE


def copy_names(config, index, with_power_down):
    names = [f"{config}_static_{index}_na"] + [f"{config}_{output}_{index}_v" for output in OUTPUTS]
    if with_power_down:
        names += [f"{config}_{node}_{index}_v" for node in CLAMPED + ("vddb",)]
    return names


def figure_names():
    names = []
    for index in range(1, len(STATES) + 1):
        names += copy_names("t", index, True) + copy_names("a", index, False)
    for index in range(1, len(FLOATING) + 1):
        names += copy_names("f", index, True)
    return tuple(names)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def copy_lines(config, index, inputs, with_power_down):
    """One copy on its own supplies; INPUTS are nets or 'mid' for VDDL/2."""
    supply, low = f"VD{config}{index}", f"VL{config}{index}"
    nets = [low if bit == 1 else ("LMID" if bit == "mid" else "0") for bit in inputs]
    outputs = [f"{config}{net}{index}" for net in bias_char.SHIFTER_NETS]
    lines = [f"V{supply} {supply} 0 {{vdd}}", f"V{low} {low} 0 {{vddl}}",
             f"XS{config}{index} {' '.join(nets + outputs[:1] + [f'{config}EB{index}'] + outputs[1:])} "
             f"{supply} {low} 0 level_shifter"]
    if with_power_down:
        enh, enhb = outputs[3], outputs[4]
        nodes = [f"{config}{node}{index}" for node in ("VDDB",) + tuple(name.upper() for name in CLAMPED)]
        lines.append(f"XP{config}{index} {supply} {nodes[0]} 0 {enh} {enhb} {' '.join(nodes[1:])} power_down")
        lines += [f"RP{node} {node} MID {PROBE:g}" for node in nodes]
    return lines


def control_lines(config, index, with_power_down):
    supply, low = f"VD{config}{index}", f"VL{config}{index}"
    names = copy_names(config, index, with_power_down)
    nets = [f"{config}{net}{index}" for net in bias_char.SHIFTER_NETS]
    if with_power_down:
        nets += [f"{config}{node.upper()}{index}" for node in CLAMPED + ("vddb",)]
    lines = [f"let {names[0]} = -1e9 * (i(v{supply}) + i(v{low}))"]
    lines += [f"let {name} = v({net})" for name, net in zip(names[1:], nets)]

    # less what the probes draw from the copy's supply
    for net in nets[len(bias_char.SHIFTER_NETS):]:
        lines += [f"let probe = (v({net}) - v(mid)) / {PROBE:g}",
                  f"let {names[0]} = {names[0]} - 1e9 * (probe + abs(probe)) / 2"]
    return lines + [f"print {' '.join(names)}"]


def deck(corner_text, netlists):
    lines = ["* level shifter and power_down at rest", corner_text, netlists,
             "VMID MID 0 {vdd/2}", "VLMID LMID 0 {vddl/2}"]
    controls = [".control", "op"]
    for index, state in enumerate(STATES, start=1):
        lines += copy_lines("t", index, state, True) + copy_lines("a", index, state, False)
        controls += control_lines("t", index, True) + control_lines("a", index, False)
    for index, (enable, mute, pre) in enumerate(FLOATING, start=1):
        lines += copy_lines("f", index, (enable, mute, pre, "mid"), True)
        controls += control_lines("f", index, True)
    return "\n".join(lines + controls + [".endc", ".end", ""])


def netlists():
    sizes = cells.load_sizes()
    return cells.NETLISTS["level_shifter"](sizes) + cells.NETLISTS["power_down"](sizes)


def rest(corner, folder, cell_text=None):
    text = knee.corner_text(corner, kit.kit_root(), passives=True)
    output = stack.run(deck(text, netlists() if cell_text is None else cell_text), folder)
    return stack.figures(output, figure_names())


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    corners = knee.load_corners(LIMITS)
    found = {}

    def point(name):
        if name not in found:
            found[name] = rest(corners[name], str(tmp_path_factory.mktemp(name)))
        return corners[name], found[name]

    return point


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def levels(values, config, index):
    return {output: values[f"{config}_{output}_{index}_v"] for output in OUTPUTS
            if f"{config}_{output}_{index}_v" in values}


def clamp_misses(values, config, index, enable, vdd, band=BAND):
    """power_down outputs away from what EN asks: clamps on and the supply off, or the reverse."""
    misses = []
    rails = {"ref": 0.0, "vcn": 0.0, "vcp": vdd, "vddlg": 0.0}
    for node, rail in rails.items():
        level = values[f"{config}_{node}_{index}_v"]
        if not enable and not abs(level - rail) <= band:
            misses.append(f"{node} {level:.3f} V, not clamped to {rail:g} V")
        if enable and not abs(level - rail) >= FREE:
            misses.append(f"{node} {level:.3f} V, held near {rail:g} V with EN high")
    supply = values[f"{config}_vddb_{index}_v"]
    if enable and not abs(supply - vdd) <= band:
        misses.append(f"vddb {supply:.3f} V with EN high")
    if not enable and not abs(supply - vdd) >= FREE:
        misses.append(f"vddb {supply:.3f} V with EN low")
    return misses


def worst_static(values, config, count):
    """Index and current of the copy that draws most, first of equals."""
    currents = [values[f"{config}_static_{index}_na"] for index in range(1, count + 1)]
    worst = max(range(count), key=lambda index: currents[index])
    return worst + 1, currents[worst]


def state_text(state):
    return " ".join(f"{name.upper()}={bit}" for name, bit in zip(bias_char.SHIFTER_INPUTS, state))


# ------------------------------------------------------------------------------
# Operating points at tt and ff_hot
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_outputs_at_their_rails(points, name):
    corner, values = points(name)
    failures = []
    for index, state in enumerate(STATES, start=1):
        for config in ("t", "a"):
            misses = bias_char.shifter_misses(levels(values, config, index), state, corner["vdd"], corner["vddl"])
            if misses:
                failures.append(f"{config} {state_text(state)}: {', '.join(misses)}")
    assert failures == []


@pytest.mark.parametrize("name", CORNERS)
def test_power_down_follows_enable(points, name):
    corner, values = points(name)
    failures = []
    for index, state in enumerate(STATES, start=1):
        misses = clamp_misses(values, "t", index, state[0], corner["vdd"])
        if misses:
            failures.append(f"{state_text(state)}: {', '.join(misses)}")
    assert failures == []


@pytest.mark.parametrize("name", CORNERS)
def test_pre_without_enable_stays_low(points, name):
    """Design review finding 12: PRE high with EN low leaves the fast charge off."""
    corner, values = points(name)
    for index, state in enumerate(STATES, start=1):
        enable, _, pre, _ = state
        if pre and not enable:
            assert values[f"t_preh_{index}_v"] <= BAND, state_text(state)
            assert values[f"t_prehb_{index}_v"] >= corner["vdd"] - BAND, state_text(state)
            assert values[f"t_enhb_{index}_v"] >= corner["vdd"] - BAND, state_text(state)


LEAKY = ("at ff_hot the level shifter draws up to 117.5 nA (EN and PRE high, MUTE and LOSS low), most of it "
         "the off devices of the MUTEI buffer's wide inverters, over the 50 nA that the shutdown budget gives "
         "the level shifter and bias switches (plan:case:shifter_leakage)")


@pytest.mark.parametrize("name", [
    "tt", pytest.param("ff_hot", marks=pytest.mark.xfail(strict=True, reason=LEAKY))])
def test_static_current(points, name):
    _, values = points(name)
    for config in ("t", "a"):
        index, current = worst_static(values, config, len(STATES))
        print(f"{name} {config}: most {current:.2f} nA at {state_text(STATES[index - 1])}")
        assert current < STATIC, f"{config} {state_text(STATES[index - 1])}: {current:.2f} nA"


@pytest.mark.parametrize("name", [
    "tt", pytest.param("ff_hot", marks=pytest.mark.xfail(strict=True, reason=LEAKY))])
def test_floating_loss_with_enable_low(points, name):
    """LOSS comes from the gated VDDL and floats while EN is low; nothing may conduct through it."""
    corner, values = points(name)
    for index, (enable, mute, pre) in enumerate(FLOATING, start=1):
        state = (enable, mute, pre, 1)
        misses = bias_char.shifter_misses(levels(values, "f", index), state, corner["vdd"], corner["vddl"])
        misses += clamp_misses(values, "f", index, enable, corner["vdd"])
        assert misses == [], f"EN={enable} MUTE={mute} PRE={pre}: {misses}"
        assert values[f"f_static_{index}_na"] < STATIC


# ------------------------------------------------------------------------------
# The checks themselves
# ------------------------------------------------------------------------------

VDD, VDDL = 3.3, 1.2


def ideal(state):
    return {name: ((VDDL if name == "mutei" else VDD) if high else 0.0)
            for name, high in bias_char.shifter_logic(*state).items()}


def test_truth_table_rows():
    # EN, MUTE, PRE, LOSS: MUTEI, ENH, PREH
    rows = {(1, 0, 0, 0): (0, 1, 0), (1, 1, 0, 0): (1, 1, 0), (1, 0, 0, 1): (1, 1, 0),
            (1, 1, 1, 0): (1, 1, 1), (0, 0, 0, 0): (1, 0, 0), (0, 0, 1, 0): (1, 0, 0),
            (0, 1, 1, 1): (1, 0, 0)}
    for state, (mutei, enh, preh) in rows.items():
        logic = bias_char.shifter_logic(*state)
        assert (logic["mutei"], logic["enh"], logic["preh"]) == (mutei, enh, preh), state
        assert logic["muteh"] == mutei and logic["mutehb"] == 1 - mutei
        assert logic["enhb"] == 1 - enh and logic["prehb"] == 1 - preh


def test_copies_follow_the_state_order():
    text = bias_char.shifter_copies()
    for index, state in enumerate(STATES, start=1):
        line = next(line for line in text.splitlines() if line.startswith(f"XS{index} "))
        inputs = line.split()[1:5]
        assert inputs == [f"VL{index}" if bit else "0" for bit in state]
    assert len(set(STATES)) == 16


def test_check_passes_ideal_levels_and_the_band_edge():
    for state in STATES:
        assert bias_char.shifter_misses(ideal(state), state, VDD, VDDL) == []
    state = (1, 0, 1, 0)
    for offset, fails in ((0.0499, False), (0.0501, True)):
        for name in OUTPUTS:
            values = ideal(state)
            values[name] += offset if values[name] == 0 else -offset
            assert bool(bias_char.shifter_misses(values, state, VDD, VDDL)) == fails, (name, offset)


def test_check_catches_swapped_senses():
    for state in ((1, 0, 0, 0), (1, 1, 1, 0), (0, 0, 1, 0)):
        for high, low in (("muteh", "mutehb"), ("enh", "enhb"), ("preh", "prehb")):
            values = ideal(state)
            values[high], values[low] = values[low], values[high]
            assert bias_char.shifter_misses(values, state, VDD, VDDL), (state, high)
    # MUTEI taken at the VDD rail, and PREH following PRE with EN low
    values = ideal((1, 1, 0, 0))
    values["mutei"] = VDD
    assert bias_char.shifter_misses(values, (1, 1, 0, 0), VDD, VDDL) == ["mutei 3.300 V, not 1.2 V"]
    values = ideal((0, 0, 1, 0))
    values["preh"], values["prehb"] = VDD, 0.0
    assert len(bias_char.shifter_misses(values, (0, 0, 1, 0), VDD, VDDL)) == 2


def test_check_fails_a_missing_output():
    values = ideal((1, 0, 0, 0))
    del values["enhb"]
    assert bias_char.shifter_misses(values, (1, 0, 0, 0), VDD, VDDL) == ["enhb missing"]


def test_clamp_check_both_senses():
    def point(enable, ref, vcn, vcp, vddlg, vddb):
        return {"t_ref_1_v": ref, "t_vcn_1_v": vcn, "t_vcp_1_v": vcp, "t_vddlg_1_v": vddlg,
                "t_vddb_1_v": vddb}

    assert clamp_misses(point(0, 0.0, 0.0, VDD, 0.0, 1.65), "t", 1, 0, VDD) == []
    assert clamp_misses(point(1, 1.65, 1.65, 1.65, 1.65, VDD), "t", 1, 1, VDD) == []
    # clamps of the wrong sense, the supply switch on with EN low
    assert len(clamp_misses(point(1, 0.0, 0.0, VDD, 0.0, VDD), "t", 1, 1, VDD)) == 4
    assert len(clamp_misses(point(0, 1.65, 1.65, 1.65, 1.65, VDD), "t", 1, 0, VDD)) == 5
    assert clamp_misses(point(0, 0.051, 0.0, VDD, 0.0, 1.65), "t", 1, 0, VDD) == [
        "ref 0.051 V, not clamped to 0 V"]
    assert clamp_misses(point(0, 0.0, 0.0, VDD, 0.051, 1.65), "t", 1, 0, VDD) == [
        "vddlg 0.051 V, not clamped to 0 V"]


def test_worst_static_in_both_orders():
    for currents, expected in (((10.0, 60.0), (2, 60.0)), ((60.0, 10.0), (1, 60.0))):
        values = {f"t_static_{index}_na": value for index, value in enumerate(currents, start=1)}
        assert worst_static(values, "t", 2) == expected
        assert not worst_static(values, "t", 2)[1] < STATIC
    values = {"t_static_1_na": 49.9, "t_static_2_na": 50.1}
    assert not worst_static(values, "t", 2)[1] < STATIC
    values["t_static_2_na"] = 49.8
    assert worst_static(values, "t", 2)[1] < STATIC


def test_garbled_or_missing_output_fails():
    names = figure_names()
    printed = {name: f"{name} = 1.0" for name in names}
    assert len(stack.figures("\n".join(printed.values()), names)) == len(names)
    with pytest.raises(stack.MeasureError, match="not printed"):
        stack.figures("\n".join(line for name, line in printed.items() if name != "t_preh_4_v"), names)
    printed["a_static_9_na"] = "a_static_9_na = 3.1e-0x9"
    with pytest.raises(stack.MeasureError, match="not a number"):
        stack.figures("\n".join(printed.values()), names)
    printed["a_static_9_na"] = "a_static_9_na = 3.1"
    printed["a_mutei_2_v"] = "a_mutei_2_v = nan"
    with pytest.raises(stack.MeasureError):
        stack.figures("\n".join(printed.values()), names)


def test_run_without_power_down_fails(tmp_path):
    corner = knee.load_corners(LIMITS)["tt"]
    sizes = cells.load_sizes()
    with pytest.raises(stack.MeasureError):
        rest(corner, str(tmp_path), cells.NETLISTS["level_shifter"](sizes))


# ------------------------------------------------------------------------------
# Bench figures on made-up waveforms
# ------------------------------------------------------------------------------

BENCH = os.path.join(ROOT, "benches", "bias_shifter.sp")
UNITS = {"n": 1e-9, "p": 1e-12}


def bench_inputs(vddl=VDDL):
    """Time and value points of PRE, MUTE, LOSS and EN in bias_shifter.sp."""
    with open(BENCH) as handle:
        text = handle.read()
    edge = re.search(r"^\.param\s+edge\s*=\s*(\d+)([np])", text, re.M)
    edge = float(edge.group(1)) * UNITS[edge.group(2)]

    def value(token):
        token = token.strip("{}")
        token = re.sub(r"(\d+(?:\.\d+)?)([np])\b",
                       lambda match: f"({match.group(1)}*{UNITS[match.group(2)]})", token)
        return float(eval(token, {"__builtins__": {}}, {"edge": edge, "vddl": vddl}))

    points = {}
    for name in ("PRE", "MUTE", "LOSS", "EN"):
        body = re.search(rf"^V{name}\s+{name}\s+0\s+PWL\((.*)\)\s*$", text, re.M).group(1).split()
        values = [value(token) for token in body]
        points[name.lower()] = (np.array(values[0::2]), np.array(values[1::2]))
    return points


def made_up_waves(delay=300e-12, vdd=VDD, vddl=VDDL, stuck=None):
    """Waveforms of the bench with every output following its logic DELAY after the inputs."""
    time = np.arange(0, 28e-9, 1e-12)
    inputs = bench_inputs(vddl)
    table = {"time": time}
    for name, (times, values) in inputs.items():
        table[f"v({name})"] = np.interp(time, times, values)
    late = {name: np.interp(time - delay, times, values) > vddl / 2 for name, (times, values) in inputs.items()}
    mutei = late["mute"] | ~late["en"] | late["loss"]
    preh = late["pre"] & late["en"]
    levels = {"mutei": mutei, "muteh": mutei, "mutehb": ~mutei, "enh": late["en"], "enhb": ~late["en"],
              "preh": preh if stuck is None else preh | stuck(time), "prehb": ~preh}
    assert set(levels) == set(OUTPUTS)
    for name, high in levels.items():
        table[f"v({name})"] = np.where(high, vddl if name == "mutei" else vdd, 0.0)
    return table


def resting_values(vdd=VDD, vddl=VDDL):
    values = {}
    for index, state in enumerate(STATES, start=1):
        values[f"static_{index}_na"] = 1.0 + index
        for name, level in ideal(state).items():
            values[f"{name}_{index}_v"] = level
    return values


def test_bench_figures_on_made_up_waves():
    corner = {"vdd": VDD, "vddl": VDDL}
    figures = bias_char.shifter_figures(corner, resting_values(), made_up_waves())
    assert figures["static_na"] == pytest.approx(1.0 + len(STATES))
    assert figures["gated_preh_mv"] == 0.0
    delays = {name: value for name, value in figures.items() if name.startswith("delay_")}
    assert set(delays) == {f"delay_{name}_ps" for name in bias_char.SHIFTER_EDGES}
    for name, value in delays.items():
        assert value == pytest.approx(300.0, abs=2.0), name


def test_bench_edges_follow_the_schedule():
    """Each timed edge is the first of its input and sense after its start time."""
    inputs = bench_inputs()
    for name, (data, rising, after, _, _) in bias_char.SHIFTER_EDGES.items():
        times, values = inputs[data[2:-1]]
        edges = [times[index] for index in range(len(times) - 1)
                 if (values[index + 1] > values[index]) == rising and values[index + 1] != values[index]]
        following = [time for time in edges if time >= after]
        assert following and following[0] - after < 1e-9, name


def test_bench_figures_fail_on_preh_without_enable():
    corner = {"vdd": VDD, "vddl": VDDL}
    table = made_up_waves(stuck=lambda time: (time > 23e-9) & (time < 23.2e-9))
    with pytest.raises(stack.MeasureError, match="PREH"):
        bias_char.shifter_figures(corner, resting_values(), table)


def test_bench_figures_fail_on_a_state_off_its_rail():
    corner = {"vdd": VDD, "vddl": VDDL}
    values = resting_values()
    values["enhb_3_v"] = VDD - 0.06
    with pytest.raises(stack.MeasureError, match="EN=0 MUTE=0 PRE=1 LOSS=0: enhb"):
        bias_char.shifter_figures(corner, values, made_up_waves())


def test_bench_figures_fail_on_a_missing_edge():
    corner = {"vdd": VDD, "vddl": VDDL}
    table = made_up_waves()
    table["v(enh)"] = np.full_like(table["time"], VDD)
    with pytest.raises(bias_char.WaveformError):
        bias_char.shifter_figures(corner, resting_values(), table)
