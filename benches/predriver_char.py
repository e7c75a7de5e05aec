#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/predriver_char.py
# Pre-driver characterisation at the specification's corners
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from canstack import kit  # noqa: E402
from canstack.measure import stack as ngspice  # noqa: E402
from canstack.measure import timing, waveform  # noqa: E402
from canstack.sizing import knee  # noqa: E402
from driver.predriver import Predriver  # noqa: E402

DECK    = os.path.join(ROOT, "benches", "predriver_char.sp")
NETWORK = os.path.join(ROOT, "benches", "load_network.sp")
LIMITS  = os.path.join(ROOT, "signoff", "burst_driver.limits.toml")
SIZES   = os.path.join(ROOT, "driver", "sizes.toml")
CELLS   = ("stack_n", "stack_p", "coupling_cap", "gate_bias_resistor", "decap_vddl")

# bench timing (s)
F0      = 2.4e9
EDGE    = 30e-12
LEAD    = 0.1e-9
RELEASE = 3e-9      # MUTE falls
PARKED  = 1.5e-9    # parked levels are read from here to RELEASE
SETTLE  = 2e-9      # from RELEASE to the first window
WINDOW  = 8         # periods
MAX_STEP = 1e-12
K_ESTIMATE = 0.8
D_ESTIMATE = 0.45

VECTORS = ("v(gna)", "v(gnb)", "v(dpa)", "v(dpb)", "v(gpa)", "v(gpb)", "v(drep)", "v(drepb)",
           "v(vddlg)", "v(vddl)", "v(rfinp)", "v(rfinn)", "v(mute)", "v(outp)", "v(outn)", "v(vss)", "v(vdd)",
           "i(vvddl)")

FIGURES = ("dead_a_rise_ps", "dead_a_fall_ps", "dead_b_rise_ps", "dead_b_fall_ps",
           "dead_a_rise_min_ps", "dead_a_fall_min_ps", "dead_b_rise_min_ps", "dead_b_fall_min_ps",
           "overlap_ps", "d_dpa", "d_drep", "d_gap", "drepb_skew_rise_ps", "drepb_skew_fall_ps",
           "vddlg_ripple_mv", "vddlg_mean_v", "p_vddl_mw", "gn_parked_max_v", "dp_parked_min_v",
           "gp_high_offset_v", "coupling_k")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def load_corners(path=LIMITS):
    try:
        return knee.load_corners(path)
    except knee.SizingError as error:
        raise BenchError(str(error))


def corner_text(corner):
    try:
        return knee.corner_text(corner, kit.kit_root(), passives=True)
    except knee.SizingError as error:
        raise BenchError(str(error))


def windows():
    period = 1 / F0
    first = RELEASE + SETTLE
    second = first + WINDOW * period
    return (first, second), (second, second + WINDOW * period)


def bench_text(multiplier):
    stop = windows()[1][1] + 0.3e-9
    values = {"f0": F0, "edge": EDGE, "tlead": LEAD, "trel": RELEASE, "tstop": stop, "tmax": MAX_STEP,
              "mult": multiplier, "kest": K_ESTIMATE, "dest": D_ESTIMATE}
    return "".join(f".param {name}={value:.6g}\n" for name, value in values.items())


def prepare(folder, corner, sizes, netlist_folder):
    os.makedirs(folder, exist_ok=True)
    cells = [os.path.join(netlist_folder, f"{name}.spice") for name in CELLS]
    missing = [path for path in cells if not os.path.isfile(path)]
    if missing:
        raise BenchError(f"cell netlists missing, run 'python3 driver/cells.py {' '.join(CELLS)}': {missing}")
    files = {"corner.spice": corner_text(corner), "bench.spice": bench_text(int(sizes["multiplier"])),
             "predriver.spice": Predriver(sizes).netlist()}
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    with open(DECK) as handle:
        deck = handle.read()
    includes = [os.path.join(folder, "corner.spice"), os.path.join(folder, "bench.spice")] + cells + \
        [os.path.join(folder, "predriver.spice"), NETWORK]
    return ngspice.with_includes(deck, includes)


def simulate(folder, deck):
    output = ngspice.run(deck, folder, "predriver")
    if "predriver done" not in output:
        raise BenchError(f"transient in {folder} did not finish")
    return waveform.read_table(os.path.join(folder, "waves.txt"), VECTORS)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table, corner):
    """Figures of one run; the nMOS gates and drives are taken against VSS, the MP1 gates against VDD."""
    time = table["time"]
    period = 1 / F0
    _, (start, stop) = windows()
    vss = table["v(vss)"]
    rail = table["v(vddlg)"] - vss
    level_n = corner["vddl"] / 2
    result = {}

    # switch gate dead times
    overlap = 0.0
    for side in ("a", "b"):
        gate_n = table[f"v(gn{side})"] - vss
        gate_p = table[f"v(gp{side})"] - table["v(vdd)"]
        high = timing.extreme(time, gate_p, start, stop, True)
        low = timing.extreme(time, gate_p, start, stop, False)
        level_p = (high + low) / 2
        dead = timing.dead_times(time, gate_n, level_n, gate_p, level_p, start, stop, period)
        for edge in ("rise", "fall"):
            result[f"dead_{side}_{edge}_ps"] = 1e12 * float(np.mean(dead[edge]))
            result[f"dead_{side}_{edge}_min_ps"] = 1e12 * float(np.min(dead[edge]))
        overlap += timing.overlap(time, gate_n, level_n, gate_p, level_p, PARKED, stop)
        if side == "a":
            result["gp_high_offset_v"] = high
            result["coupling_k"] = (high - low) / waveform.mean(time, rail, start, stop)
    result["overlap_ps"] = 1e12 * overlap

    # on-fractions of the pMOS drive and its replica
    drive, replica, complement = (table[name] - vss for name in ("v(dpa)", "v(drep)", "v(drepb)"))
    result["d_dpa"] = timing.low_fraction(time, drive, rail / 2, start, stop)
    result["d_drep"] = timing.low_fraction(time, replica, rail / 2, start, stop)
    result["d_gap"] = result["d_drep"] - result["d_dpa"]

    # DREPB crossings against DREP's opposite edges, positive when DREPB is late
    for edge, rising in (("rise", True), ("fall", False)):
        skew = timing.delays(time, replica, rail / 2, not rising, complement, rail / 2, rising,
                             start, stop, period)
        result[f"drepb_skew_{edge}_ps"] = 1e12 * float(np.mean(skew))

    # gated VDDL and power
    result["vddlg_ripple_mv"] = 1e3 * timing.peak_to_peak(time, rail, start, stop)
    result["vddlg_mean_v"] = waveform.mean(time, rail, start, stop)
    result["p_vddl_mw"] = -1e3 * corner["vddl"] * waveform.mean(time, table["i(vvddl)"], start, stop)

    # parked levels
    result["gn_parked_max_v"] = max(timing.extreme(time, table[f"v(gn{side})"] - vss, PARKED, RELEASE, True)
                                    for side in ("a", "b"))
    result["dp_parked_min_v"] = min(timing.extreme(time, table[f"v(dp{side})"] - vss, PARKED, RELEASE, False)
                                    for side in ("a", "b"))
    return result


def characterise(name, corner, sizes, out, netlist_folder):
    folder = os.path.join(out, name)
    deck = prepare(folder, corner, sizes, netlist_folder)
    return figures(simulate(folder, deck), corner)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="pre-driver characterisation at the corners")
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "predriver_char"))
    parser.add_argument("--netlists", default=os.path.join(ROOT, "build", "netlist"))
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    corners = load_corners()
    names = args.corners or list(corners)
    unknown = [name for name in names if name not in corners]
    if unknown:
        parser.error(f"unknown corner(s) {unknown}, not among {list(corners)}")
    with open(args.sizes, "rb") as handle:
        sizes = tomllib.load(handle)

    results, failures = {}, {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(characterise, name, corners[name], sizes, args.out, args.netlists): name
                for name in names}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            try:
                results[name] = job.result()
            except (BenchError, ngspice.MeasureError, timing.TimingError, waveform.WaveformError,
                    OSError, KeyError) as error:
                failures[name] = str(error)

    for name in names:
        if name in failures:
            print(f"{name}: failed: {failures[name]}")
            continue
        print(f"[{name}]")
        for figure in FIGURES:
            print(f"{figure:20s} = {results[name][figure]:.4f}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
