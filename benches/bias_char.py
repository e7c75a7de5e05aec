#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/bias_char.py
# Replica bias characterisation at the specification's corners
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack import kit, spice  # noqa: E402
from canstack.measure import bias as measure  # noqa: E402
from canstack.measure.stack import MeasureError, figures, run, with_includes  # noqa: E402
from canstack.measure.waveform import WaveformError, mean, read_table  # noqa: E402
from canstack.mirror import Mirror  # noqa: E402
from canstack.sizing import knee  # noqa: E402
from driver import bias, cells  # noqa: E402

LIMITS  = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")
BENCHES = os.path.join(ROOT, "benches")
OUT     = os.path.join(ROOT, "build", "bias_char")

FREQUENCY = 2.4e9
PERIOD    = 1 / FREQUENCY
EDGE      = 30e-12
START     = PERIOD       # DREP starts toggling
PREROLL   = 5e-9         # muted, as in the pout bench
# MUTE falls a quarter period ahead of the drives' first edge: with the edges of
# MUTE, DREP and the drives at one time point, ngspice stopped at ff_hot with
# "timestep too small".
LEAD      = PERIOD / 4
WINDOW    = 20           # periods of each measurement window
DUTIES    = (0.2, 0.3, 0.4)
BAND      = 0.010        # V, settling band of VBP
JOBS      = 2

# op-amp runs: on-fractions at the corner's VDDL, then VDDLG at D = 0.45
AMP_DUTIES = (0.40, 0.45, 0.50)
AMP_LEVELS = (1.14, 1.26)
AMP_DUTY   = 0.45
AMP_STOP   = START + 2400 * PERIOD + 10e-12
AMP_FINAL  = 0.85e-6      # VBP level and ripple from here to the end
AMP_NAMES  = ("amp_ua", "vbp_dc_v", "loop_dc_db", "ugf_hz", "pm_deg", "vbp_v", "block_ua", "ripple_mv")

DC_NAMES = ("vcn_v", "vcp_v", "vbp_v", "xna_v", "xnb_v", "xpa_v", "xpb_v", "gpa_v", "sp_v",
            "bleed_na_ua", "bleed_nb_ua", "bleed_pa_ua", "bleed_pb_ua", "replica_n_ua",
            "replica_p_ua", "vdd_ua", "vddlg_ua", "vddl_ua")

# level shifter: copy k rests with EN, MUTE, PRE and LOSS the bits of k - 1
SHIFTER_INPUTS  = ("en", "mute", "pre", "loss")
SHIFTER_OUTPUTS = ("mutei", "muteh", "mutehb", "enh", "enhb", "preh", "prehb")
SHIFTER_NETS    = ("MI", "MH", "MHB", "EH", "EHB", "PH", "PHB")
SHIFTER_STATES  = tuple(tuple((index >> bit) & 1 for bit in (3, 2, 1, 0)) for index in range(16))
SHIFTER_NAMES   = tuple(f"static_{index}_na" for index in range(1, 17)) + \
    tuple(f"{output}_{index}_v" for output in SHIFTER_OUTPUTS for index in range(1, 17))
SHIFTER_BAND    = 0.050   # V, an output from its rail


# ------------------------------------------------------------------------------
# Corners and netlists
# ------------------------------------------------------------------------------

def load_corners(path=LIMITS):
    try:
        return knee.load_corners(path)
    except knee.SizingError as error:
        raise MeasureError(str(error))


def corner_text(corner):
    try:
        return knee.corner_text(corner, kit.kit_root(), passives=True)
    except knee.SizingError as error:
        raise MeasureError(str(error))


def with_switch_drains(netlist):
    """Stack netlist with XA and XB as ports, unless it has them already."""
    match = re.search(r"^\.subckt\s+(stack_[np])\s+(.*)$", netlist, re.M)
    if not match:
        raise MeasureError("no stack subcircuit in the netlist")
    ports = match.group(2).split()
    if "XA" in ports and "XB" in ports:
        return netlist
    line = f".subckt {match.group(1)} {' '.join(ports + ['XA', 'XB'])}"
    return netlist[:match.start()] + line + netlist[match.end():]


def cells_text(sizes):
    """Every netlist that the decks instantiate, written from SIZES."""
    table = sizes["bias_mirror"]
    mirror = Mirror("bias_mirror", table["device"], table["finger_width"], table["length"],
                    table["fingers"], [(net, int(ratio)) for net, ratio in table["branches"]])
    parts = [with_switch_drains(cells.stack(polarity, sizes).netlist()) for polarity in ("n", "p")]
    parts.append(mirror.netlist())
    for name in ("reference_resistor", "gate_bias_resistor", "coupling_cap", "decap_bias"):
        parts.append(cells.passive(name, sizes).netlist(name))
    parts += [cell(sizes).netlist() for cell in bias.CELLS.values()]
    return "".join(parts)


def open_text(sizes):
    """replica_bias with the op-amp's inverting gate on port VS, VN a port too."""
    replica = bias.ReplicaBias(sizes)
    return spice.subcircuit("replica_open", replica.ports + ["VN", "VS"], replica.lines(sense="VS"))


def gain(sizes):
    """Feedback units over input units, a of VBP = VDD - a (VDDLG - mean(DREP))."""
    table = sizes["replica_bias"]["vbp"]
    return table["feedback_units"] / sum(table["input_units"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck(name, folder, extra=None):
    """Bench NAME with the corner, the cells and EXTRA (file name to text) included."""
    includes = [os.path.join(folder, "..", "corner.spice"), os.path.join(folder, "..", "cells.spice")]
    os.makedirs(folder, exist_ok=True)
    for file, text in (extra or {}).items():
        path = os.path.join(folder, file)
        with open(path, "w") as handle:
            handle.write(text)
        includes.append(path)
    with open(os.path.join(BENCHES, name)) as handle:
        return with_includes(handle.read(), [os.path.abspath(path) for path in includes])


def drives(corner, duty, release, tstop, start_low=False):
    """Ideal sources of bias_vbp.sp: DREP from START, pMOS drives and outputs from RELEASE."""
    vddl, vdd = corner["vddl"], corner["vdd"]
    low = duty * PERIOD - EDGE
    high = (1 - duty) * PERIOD - EDGE
    if low <= 0 or high <= 0:
        raise MeasureError(f"on-fraction {duty} leaves no flat part at {EDGE * 1e12:g} ps edges")
    # DREP low for D of each period; a start from D = 1 rests low before START
    if start_low:
        drep = f"PULSE(0 {vddl} {START:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})"
        drepb = f"PULSE({vddl} 0 {START:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})"
    else:
        drep = f"PULSE({vddl} 0 {START:.6e} {EDGE:.3e} {EDGE:.3e} {low:.6e} {PERIOD:.6e})"
        drepb = f"PULSE(0 {vddl} {START:.6e} {EDGE:.3e} {EDGE:.3e} {low:.6e} {PERIOD:.6e})"
    first = START + math.ceil((release - START) / PERIOD) * PERIOD
    lines = [f".param tstop = {tstop:.6e}",
             f"VDREP  DREP  0 {drep}",
             f"VDREPB DREPB 0 {drepb}",
             f"VMUTE  MUTE  0 PWL(0 {vddl} {release:.6e} {vddl} {release + EDGE:.6e} 0)"]
    for side, delay in (("A", first), ("B", first + PERIOD / 2)):
        lines += [f"VD{side} D{side} 0 PULSE({vddl} 0 {delay:.6e} {EDGE:.3e} {EDGE:.3e} {low:.6e} {PERIOD:.6e})",
                  f"VOP{side} OP{side} 0 PULSE(0 {vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {low:.6e} {PERIOD:.6e})"]
    return "\n".join(lines) + "\n", first


VBP_COLUMNS = ("v(vbp)", "v(gpa)", "v(gpb)", "v(da)", "v(db)", "i(vblk)")


def vbp_transmit(corner, folder, duty):
    """Coupling ratio and MP1 gate levels in Transmit at DUTY.

    VBP takes hundreds of ns to settle from the muted start, longer than this
    run, so its level comes from the op-amp runs instead.
    """
    release = START + PREROLL - LEAD
    tstop = release + 3 * WINDOW * PERIOD + PERIOD
    text, first = drives(corner, duty, release, tstop)
    run(deck("bias_vbp.sp", folder, {"drives.spice": text}), folder)
    table = read_table(os.path.join(folder, "waves.txt"), VBP_COLUMNS)
    time = table["time"]
    vdd, vddl = corner["vdd"], corner["vddl"]

    # first window after release, last window at the end
    early = (first, first + WINDOW * PERIOD)
    late = (first + 2 * WINDOW * PERIOD, first + 3 * WINDOW * PERIOD)
    values = {}
    values["k"] = measure.coupling(time, table["v(gpa)"], table["v(da)"], FREQUENCY, *late)
    # high plateau: the last 40 % of each off time, clear of the edges
    phases = (duty + 0.6 * (1 - duty), 1 - 0.02)
    for side, offset in (("a", 0.0), ("b", 0.5)):
        gate = table[f"v(gp{side})"]
        for label, window in (("early", early), ("late", late)):
            start = window[0] + offset * PERIOD
            level = measure.plateau(time, gate, start, start + WINDOW * PERIOD, PERIOD, *phases)
            values[f"gate_{side}_high_{label}_mv"] = 1e3 * (level - vdd)
    values["gate_a_mean_v"] = mean(time, table["v(gpa)"], *late)
    return values


def amplifier(corner, folder, duty, vddlg, sizes):
    """VBP against VDD - a D VDDLG, its settling from D = 0, ripple, loop gain and current."""
    low = duty * PERIOD - EDGE
    if low <= 0 or (1 - duty) * PERIOD - EDGE <= 0:
        raise MeasureError(f"on-fraction {duty} leaves no flat part at {EDGE * 1e12:g} ps edges")
    text = "\n".join([
        f".param tstop = {AMP_STOP:.6e}",
        f".param settled = {AMP_FINAL:.6e}",
        f".param vddlg = {vddlg:g}",
        f".param duty = {duty:g}",
        f"VDREP  DREP  0 PULSE({{vddlg}} 0 {START:.6e} {EDGE:.3e} {EDGE:.3e} {low:.6e} {PERIOD:.6e})",
        f"VDREPB DREPB 0 PULSE(0 {{vddlg}} {START:.6e} {EDGE:.3e} {EDGE:.3e} {low:.6e} {PERIOD:.6e})",
    ]) + "\n"
    output = run(deck("bias_amp.sp", folder, {"drives.spice": text}), folder)
    if "amp run done" not in output:
        raise MeasureError(f"bias_amp.sp stopped early in {folder}")
    values = figures(output, AMP_NAMES)
    values["vbp_hand_v"] = corner["vdd"] - gain(sizes) * duty * vddlg
    values["vbp_gap_mv"] = 1e3 * (values["vbp_v"] - values["vbp_hand_v"])
    table = read_table(os.path.join(folder, "waves.txt"), ("v(vbp)",))
    settle, _ = measure.settle_time(table["time"], table["v(vbp)"], START, PERIOD, BAND)
    values["settle_ns"] = 1e9 * settle
    return values


def shifter_logic(enable, mute, pre, loss):
    """Logic level of each level shifter output for one input state."""
    mutei = int(bool(mute or not enable or loss))
    preh = int(bool(pre and enable))
    return {"mutei": mutei, "muteh": mutei, "mutehb": 1 - mutei,
            "enh": int(bool(enable)), "enhb": 1 - int(bool(enable)), "preh": preh, "prehb": 1 - preh}


def shifter_misses(levels, state, vdd, vddl, band=SHIFTER_BAND):
    """Outputs in LEVELS (name to volts) that sit more than BAND from the rail STATE asks for."""
    misses = []
    for name, high in shifter_logic(*state).items():
        if name not in levels:
            misses.append(f"{name} missing")
            continue
        rail = (vddl if name == "mutei" else vdd) if high else 0.0
        if not abs(levels[name] - rail) <= band:
            misses.append(f"{name} {levels[name]:.3f} V, not {rail:g} V")
    return misses


def shifter_copies():
    """The copies at rest of bias_shifter.sp, one a state of SHIFTER_STATES."""
    lines = ["* level_shifter copies at rest, written by benches/bias_char.py"]
    for index, state in enumerate(SHIFTER_STATES, start=1):
        inputs = [f"VL{index}" if bit else "0" for bit in state]
        outputs = [f"{net}{index}" for net in SHIFTER_NETS]
        lines += [f"VD{index} VD{index} 0 {{vdd}}", f"VL{index} VL{index} 0 {{vddl}}",
                  f"XS{index} {' '.join(inputs + outputs[:1] + [f'EB{index}'] + outputs[1:])} "
                  f"VD{index} VL{index} 0 level_shifter"]
    return "\n".join(lines) + "\n"


SHIFTER_COLUMNS = ("v(pre)", "v(mute)", "v(loss)", "v(en)") + tuple(f"v({name})" for name in SHIFTER_OUTPUTS)

# name: input, its sense, earliest time, output, its sense
SHIFTER_EDGES = {
    "precharge_preh":  ("v(pre)", True, 0.5e-9, "v(preh)", True),
    "precharge_prehb": ("v(pre)", True, 0.5e-9, "v(prehb)", False),
    "charged_preh":    ("v(pre)", False, 3.5e-9, "v(preh)", False),
    "charged_prehb":   ("v(pre)", False, 3.5e-9, "v(prehb)", True),
    "release_mutei":   ("v(mute)", False, 6.5e-9, "v(mutei)", False),
    "release_muteh":   ("v(mute)", False, 6.5e-9, "v(muteh)", False),
    "release_mutehb":  ("v(mute)", False, 6.5e-9, "v(mutehb)", True),
    "loss_muteh":      ("v(loss)", True, 9.5e-9, "v(muteh)", True),
    "loss_mutehb":     ("v(loss)", True, 9.5e-9, "v(mutehb)", False),
    "return_muteh":    ("v(loss)", False, 12.5e-9, "v(muteh)", False),
    "mute_muteh":      ("v(mute)", True, 15.5e-9, "v(muteh)", True),
    "mute_mutehb":     ("v(mute)", True, 15.5e-9, "v(mutehb)", False),
    "disable_enh":     ("v(en)", False, 18.5e-9, "v(enh)", False),
    "disable_enhb":    ("v(en)", False, 18.5e-9, "v(enhb)", True),
    "enable_enh":      ("v(en)", True, 24.5e-9, "v(enh)", True),
    "enable_preh":     ("v(en)", True, 24.5e-9, "v(preh)", True),
}
GATED = (22.0e-9, 25.0e-9)   # s, PRE high with EN low


def shifter(corner, folder):
    output = run(deck("bias_shifter.sp", folder, {"states.spice": shifter_copies()}), folder)
    if "shifter run done" not in output:
        raise MeasureError(f"bias_shifter.sp stopped early in {folder}")
    table = read_table(os.path.join(folder, "waves.txt"), SHIFTER_COLUMNS)
    return shifter_figures(corner, figures(output, SHIFTER_NAMES), table)


def shifter_figures(corner, values, table):
    """Static current, gated PREH and delays from the operating point VALUES and the waveforms TABLE."""
    vdd, vddl = corner["vdd"], corner["vddl"]

    # logic levels and current at rest
    for index, state in enumerate(SHIFTER_STATES, start=1):
        levels = {name: values[f"{name}_{index}_v"] for name in SHIFTER_OUTPUTS}
        misses = shifter_misses(levels, state, vdd, vddl)
        if misses:
            inputs = " ".join(f"{name.upper()}={bit}" for name, bit in zip(SHIFTER_INPUTS, state))
            raise MeasureError(f"level shifter at {inputs}: {', '.join(misses)}")
    static = max(values[f"static_{index}_na"] for index in range(1, 17))

    # edges of the switching copy
    time = table["time"]
    delays = {}
    for name, (data, rising_in, after, output_name, rising_out) in SHIFTER_EDGES.items():
        level_out = (vddl if output_name == "v(mutei)" else vdd) / 2
        delays[name] = measure.delay(time, table[data], table[output_name], vddl / 2, level_out,
                                     after, rising_in, rising_out)

    # PRE with EN low must leave PREH at VSS
    window = (time >= GATED[0]) & (time <= GATED[1])
    gated = float(table["v(preh)"][window].max()) if window.any() else math.nan
    if not gated <= SHIFTER_BAND:
        raise MeasureError(f"PREH reached {gated:.3f} V while PRE was high with EN low")
    return {"static_na": static, "gated_preh_mv": 1e3 * gated,
            **{f"delay_{name}_ps": 1e12 * value for name, value in delays.items()}}


def characterise(name, corner, sizes, root=OUT):
    """Every figure of one corner, in its own folder."""
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "corner.spice"), "w") as handle:
        handle.write(corner_text(corner))
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells_text(sizes) + open_text(sizes))
    replica = bias.ReplicaBias(sizes)
    widths = {polarity: bias.stack_width(sizes, polarity, "cascode") for polarity in ("n", "p")}
    result = {}

    # DC points, Settle and Transmit
    for label, muted in (("settle", 1), ("transmit", 0)):
        subfolder = os.path.join(folder, f"dc_{label}")
        output = run(deck("bias_dc.sp", subfolder, {"point.spice": f".param muted = {muted}\n"}), subfolder)
        values = figures(output, DC_NAMES)
        if label == "settle":
            result.update({key: values[key] for key in DC_NAMES if key not in ("vdd_ua", "vddlg_ua", "vddl_ua")})
            result["bleed_n_hand_ua"] = values["replica_n_ua"] / replica.width_n * widths["n"]
            result["bleed_p_hand_ua"] = values["replica_p_ua"] / replica.width_p * widths["p"]
        result[f"{label}_vdd_ua"] = values["vdd_ua"]
        result[f"{label}_vddlg_ua"] = values["vddlg_ua"]
        result[f"{label}_vdd_uw"] = corner["vdd"] * values["vdd_ua"]

    # gate levels in Transmit at each on-fraction
    for duty in DUTIES:
        values = vbp_transmit(corner, os.path.join(folder, f"vbp_{duty:g}"), duty)
        result.update({f"{key}_d{round(duty * 100)}": value for key, value in values.items()})

    # VBP op-amp over on-fraction and VDDLG
    points = [(duty, corner["vddl"]) for duty in AMP_DUTIES] + [(AMP_DUTY, level) for level in AMP_LEVELS]
    for duty, level in points:
        label = f"amp_d{round(duty * 100)}_{level:g}"
        values = amplifier(corner, os.path.join(folder, label), duty, level, sizes)
        result.update({f"{label}_{key}": value for key, value in values.items()})

    # level shifter
    result.update({f"shifter_{key}": value for key, value in shifter(corner, os.path.join(folder, "shifter")).items()})
    return result


def safe(name, corner, sizes, root):
    try:
        return name, characterise(name, corner, sizes, root), None
    except (MeasureError, WaveformError, kit.KitError, KeyError, OSError, ValueError) as error:
        return name, None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="replica bias characterisation")
    parser.add_argument("corners", nargs="*", help="corner names, default all of the specification's")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    corners = load_corners()
    names = args.corners or list(corners)
    unknown = [name for name in names if name not in corners]
    if unknown:
        sys.exit(f"bias_char: unknown corner(s) {unknown}")
    sizes = cells.load_sizes()

    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(safe, names, [corners[name] for name in names],
                                [sizes] * len(names), [args.out] * len(names)))

    failed = False
    for name, values, error in results:
        if error:
            print(f"bias_char: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in values.items():
            print(f"{name}.{key} = {value:.6g}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
