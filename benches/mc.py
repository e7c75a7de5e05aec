#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/mc.py
# Pout bench over mismatch samples at several corners
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pout as pout_bench  # noqa: E402

CONFIG  = "signoff/burst_driver.toml"
OUT     = os.path.join("build", "mc")
FIGURES = ("pout_dbm", "efficiency_pct", "h2_dbc") + tuple(pout_bench.DEAD_DIRECTIONS)
ROW     = "h2_mismatch"     # the row of the specification that runs the samples
FIGURE  = re.compile(r"^(\w+) = (\S+)$")
RUN     = re.compile(r"^(\w+)=(\d+)$")
# values.csv and post.log both print six significant digits
H2_AGREE_DB = 1e-3


class SummaryError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def parse_runs(words):
    """CORNER=SAMPLES words as (corner, samples) pairs."""
    runs = []
    for word in words:
        found = RUN.match(word)
        if not found:
            raise SummaryError(f"{word!r} is not CORNER=SAMPLES")
        corner, samples = found[1], int(found[2])
        if samples < 2:
            raise SummaryError(f"{corner} needs at least 2 samples for a sigma, not {samples}")
        if corner in dict(runs):
            raise SummaryError(f"corner {corner} is given twice")
        runs.append((corner, samples))
    if not runs:
        raise SummaryError("no corner given")
    return runs


def command(corner, samples, jobs, out):
    return ["signoff", "sim", CONFIG, "pout", "--corner", corner, "--schematic", "--samples", str(samples),
            "-j", str(jobs), "--out", os.path.join(out, corner)]


def run(corner, samples, jobs, out):
    """One signoff run; its log and its wall time go beside its folder."""
    os.makedirs(out, exist_ok=True)
    line = command(corner, samples, jobs, out)
    print(" ".join(line), flush=True)
    begin = time.monotonic()
    with open(os.path.join(out, f"{corner}.log"), "w") as log:
        status = subprocess.run(line, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - begin
    # signoff sim exits 1 when a sample misses a row, so the summary judges the results
    with open(os.path.join(out, f"{corner}.time"), "w") as handle:
        handle.write(f"wall_s = {wall:.1f}\nstatus = {status}\n")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_figures(path, names):
    """The figures NAMES of a post.log, each printed exactly once."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error}")
    for line in lines:
        if line.startswith("no valid value:"):
            raise SummaryError(f"{path}: {line}")
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise SummaryError(f"{path} prints {match[1]} twice")
            try:
                value = float(match[2])
            except ValueError:
                raise SummaryError(f"{path}: {match[1]} is not a number: {match[2]}")
            if not math.isfinite(value):
                raise SummaryError(f"{path}: {match[1]} is {match[2]}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SummaryError(f"{path} has no {', '.join(missing)}")
    return found


def read_time(path):
    values = read_figures(path, ("wall_s", "status"))
    if values["wall_s"] < 0:
        raise SummaryError(f"{path}: negative wall time")
    return values


def sample_h2(path, corner):
    """H2 of each mismatch sample at CORNER in signoff's values.csv, by sample number."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error}")
    prefix = f"{corner} sample "
    found = {}
    for row in rows:
        if row.get("row") != ROW or not (row.get("where") or "").startswith(prefix):
            continue
        number = row["where"][len(prefix):]
        try:
            found[int(number)] = float(row["value"])
        except (TypeError, ValueError):
            raise SummaryError(f"{path}: cannot read the {ROW} row at {row['where']!r}: {row['value']!r}")
    return found


def corner_results(out, corner, samples):
    """Figures of every sample at CORNER, checked against signoff's own list of samples."""
    folder = os.path.join(out, corner, "spec", "pout")
    listed = sample_h2(os.path.join(out, corner, "spec", "values.csv"), corner)
    if sorted(listed) != list(range(1, samples + 1)):
        raise SummaryError(f"{corner}: signoff's values hold {len(listed)} samples, not 1 to {samples}")
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise SummaryError(f"{corner}: no runs: {error}")
    folders = [name for name in names if name.startswith(f"{corner}_sample_")]
    if len(folders) != samples:
        raise SummaryError(f"{corner}: {len(folders)} sample folders, not {samples}")

    results = []
    for number in range(1, samples + 1):
        figures = read_figures(os.path.join(folder, f"{corner}_sample_{number}", "post.log"), FIGURES)
        if abs(figures["h2_dbc"] - listed[number]) > H2_AGREE_DB:
            raise SummaryError(f"{corner} sample {number}: H2 of {figures['h2_dbc']} dBc in post.log, "
                               f"{listed[number]} in values.csv")
        results.append(figures)
    return results


def statistics(results):
    column = {name: np.array([result[name] for result in results]) for name in FIGURES}
    h2 = column["h2_dbc"]
    values = {
        "samples":               len(results),
        "h2_mean_dbc":           float(np.mean(h2)),
        "h2_sigma_db":           float(np.std(h2, ddof=1)),
        "h2_worst_dbc":          float(np.max(h2)),
        "pout_least_dbm":        float(np.min(column["pout_dbm"])),
        "pout_spread_db":        float(np.ptp(column["pout_dbm"])),
        "efficiency_least_pct":  float(np.min(column["efficiency_pct"])),
        "efficiency_spread_pct": float(np.ptp(column["efficiency_pct"])),
    }
    for name in pout_bench.DEAD_DIRECTIONS:
        values[name.replace("_ps", "_least_ps")] = float(np.min(column[name]))
    return values


def summary(out, runs):
    """Lines of CORNER.NAME = VALUE for each corner, and the reasons of the corners that failed."""
    lines, errors = [], []
    for corner, samples in runs:
        try:
            values = statistics(corner_results(out, corner, samples))
            values.update(read_time(os.path.join(out, f"{corner}.time")))
        except SummaryError as error:
            errors.append(f"{corner}: {error}")
            continue
        width = max(len(name) for name in values) + len(corner) + 1
        lines += [f"{corner + '.' + name:<{width}} = {value:.6g}" for name, value in values.items()]
        lines.append("")
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="pout bench over mismatch samples")
    parser.add_argument("runs", nargs="+", help="CORNER=SAMPLES")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="simulations at once")
    parser.add_argument("--out", default=os.path.join(ROOT, OUT))
    parser.add_argument("--summary", action="store_true", help="summarise the runs in --out without running")
    args = parser.parse_args(argv)
    try:
        runs = parse_runs(args.runs)
    except SummaryError as error:
        parser.error(str(error))
    if args.jobs is None or args.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = os.path.abspath(args.out)

    if not args.summary:
        for corner, samples in runs:
            run(corner, samples, args.jobs, out)

    lines, errors = summary(out, runs)
    print("\n".join(lines), end="\n" if lines else "")
    if errors:
        print("\n".join(["mc: no summary for", *errors]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
