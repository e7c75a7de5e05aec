#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/pout_losses.py
# Loss breakdown of a pout run, outside CI
# ------------------------------------------------------------------------------
# Reruns a pout run folder that signoff sim left behind, with zero-volt probes
# added to the driver's top schematic, and splits the supply power of the second
# window into the driver's parts.
#
#   signoff sim signoff/burst_driver.toml pout --corner ss_hot --schematic --samples 0
#   python3 benches/pout_losses.py build/signoff/burst_driver.sim.pout/spec/pout/ss_hot

import argparse
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure import waveform  # noqa: E402

F0     = 2.4e9
PERIOD = 1 / F0
LATE   = 32 * PERIOD
END    = 40 * PERIOD
SHARE  = 0.1        # an output this close to a rail counts as conducting

# net renamed on an instance line, and the probe that joins it back
PROBES = {
    "XPRE":   {"GNA": "gna", "GNB": "gnb", "DPA": "dpa", "DPB": "dpb"},
    "XBIAS":  {"VDD": "bias"},
    "XSHIFT": {"VDD": "shift"},
    "XCLAMP": {"VDD": "clamp"},
    "XSN":    {"OUTP": "snp", "OUTN": "snn", "VSS": "snvss"},
    "XSP":    {"OUTP": "spp", "OUTN": "spn", "VDD": "spvdd"},
}


class LossError(Exception):
    pass


# ------------------------------------------------------------------------------
# Probed netlist
# ------------------------------------------------------------------------------

def probed(cells):
    """CELLS with a zero-volt source between each probed pin and its net."""
    lines = cells.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt burst_driver "))
        stop = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    except StopIteration:
        raise LossError("the netlist holds no subckt burst_driver")
    seen = set()
    body, added = [], []
    for line in lines[start + 1:stop]:
        words = line.split()
        if words and words[0] in PROBES:
            for net, probe in PROBES[words[0]].items():
                if net not in words[1:-1]:
                    raise LossError(f"{words[0]} has no pin on net {net}")
                words = [f"P_{probe}" if word == net else word for word in words]
                # the source's current is positive from the net into the pin
                added.append(f"VP{probe.upper()} {net} P_{probe} 0")
            seen.add(line.split()[0])
            line = " ".join(words)
        body.append(line)
    missing = sorted(set(PROBES) - seen)
    if missing:
        raise LossError(f"burst_driver has no instance {missing}")
    return "\n".join(lines[:start + 1] + body + added + lines[stop:]) + "\n"


def rerun(folder, out):
    """Copies FOLDER's deck to OUT with the probed netlist and runs it."""
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise LossError(f"{folder} holds no {name}")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    shutil.copy(os.path.join(folder, "run.sp"), out)
    with open(os.path.join(folder, "cells.spice")) as handle:
        text = probed(handle.read())
    with open(os.path.join(out, "cells.spice"), "w") as handle:
        handle.write(text)
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, out)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(os.path.join(out, "pout.data")):
        raise LossError(f"ngspice failed in {out}: {result.stdout[-400:]}{result.stderr[-400:]}")


# ------------------------------------------------------------------------------
# Breakdown
# ------------------------------------------------------------------------------

def probe(name):
    return f"v.xdut.vp{name}#branch"


def breakdown(table, vddl):
    time = table["time"]

    def avg(values):
        return waveform.mean(time, values, LATE, END)

    vdd, vss = table["vdd"], table["vss"]
    pad_vdd = -avg(table["vddpad"] * table["vvdd#branch"])
    pad_vddl = -avg(table["vddlpad"] * table["vvddl#branch"])
    inputs = sum(-avg((table[net] - vss) * table[f"{source}#branch"])
                 for source, net in (("vrfp", "rfin_p"), ("vrfn", "rfin_n"), ("ven", "en"),
                                     ("vpre", "pre"), ("vmute", "mute")))
    load = avg(table["rfout"] ** 2) / 50

    # charge that the last inverters push into the switch gates and CC; each
    # probe's current is positive from the net into the pre-driver's pin
    inside = (time >= LATE) & (time <= END)
    charge = sum(np.trapezoid(np.clip(-table[probe(name)], 0, None)[inside], time[inside])
                 for name in ("gna", "gnb", "dpa", "dpb"))
    gated = avg(table["xdut.vddlg"] - vss)
    gates = gated * charge / (END - LATE)

    bias = sum(avg((vdd - vss) * table[probe(name)]) for name in ("bias", "shift", "clamp"))
    stack_in = avg(vdd * table[probe("spvdd")] + vss * table[probe("snvss")])
    outputs = {}
    for side, stack_n, stack_p in (("outp", "snp", "spp"), ("outn", "snn", "spn")):
        outputs[side] = -(table[probe(stack_n)] + table[probe(stack_p)])
    net = avg(table["outp"] * outputs["outp"] + table["outn"] * outputs["outn"])

    conduction = np.zeros_like(time)
    for side in ("outp", "outn"):
        level = (table[side] - vss) / (vdd - vss)
        drop = np.where(level < SHARE, table[side] - vss, np.where(level > 1 - SHARE, vdd - table[side], 0.0))
        conduction += np.abs(drop * outputs[side])
    conduction = avg(conduction)

    parts = {
        "switch_gates_mw": gates,
        "chains_mw": pad_vddl - gates,
        "bias_mw": bias,
        "stack_conduction_mw": conduction,
        "stack_switching_mw": stack_in - net - conduction,
        "network_mw": net - load,
        "supply_network_mw": pad_vdd - stack_in - bias,
        "inputs_mw": inputs,
        "load_mw": load,
    }
    parts = {name: 1e3 * value for name, value in parts.items()}
    parts["total_in_mw"] = 1e3 * (pad_vdd + pad_vddl + inputs)
    parts["efficiency_pct"] = 100 * parts["load_mw"] / parts["total_in_mw"]
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="loss breakdown of a pout run")
    parser.add_argument("folder", help="run folder of signoff sim, with run.sp and cells.spice")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "losses"))
    args = parser.parse_args(argv)
    rerun(args.folder, args.out)
    with open(os.path.join(args.out, "run.sp")) as handle:
        header = handle.read()
    vddl = next((float(line.split("=")[1]) for line in header.splitlines()
                 if line.replace(" ", "").startswith(".paramvddl=")), None)
    if vddl is None:
        raise LossError("the deck sets no vddl")
    names = (["time", "vdd", "vss", "vddpad", "vddlpad", "vvdd#branch", "vvddl#branch", "rfout", "outp",
              "outn", "xdut.vddlg", "rfin_p", "rfin_n", "en", "pre", "mute"]
             + [f"{name}#branch" for name in ("vrfp", "vrfn", "ven", "vpre", "vmute")]
             + [probe(name) for group in PROBES.values() for name in group.values()])
    table = waveform.read_table(os.path.join(args.out, "pout.data"), names[1:])
    for name, value in breakdown(table, vddl).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
