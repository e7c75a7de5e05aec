#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/speed.py
# Core-seconds per simulated ns of the stacks
# ------------------------------------------------------------------------------

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure import stack  # noqa: E402
from canstack.merge import merge_file, merge_text  # noqa: E402

DECK         = os.path.join(ROOT, "benches", "speed.sp")
BUILD        = os.path.join(ROOT, "build")
CELLS        = ("stack_n", "stack_p")
SOURCES      = {"extracted": "extracted", "merged": "merged", "merged_ng": "merged_ng",
                "schematic": "netlist"}
MODES        = {"merged": "m", "merged_ng": "ng"}
MEASURES     = ("pout", "vdmax", "vdmin", "idd")
SIMULATED_NS = 20.0
AGREEMENT    = 0.01


class SpeedError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def merge_extracted():
    for case, mode in MODES.items():
        os.makedirs(os.path.join(BUILD, SOURCES[case]), exist_ok=True)
        for cell in CELLS:
            merge_file(os.path.join(BUILD, "extracted", f"{cell}.spice"),
                       os.path.join(BUILD, SOURCES[case], f"{cell}.spice"), mode)


def device_count(case):
    total = 0
    for cell in CELLS:
        path = os.path.join(BUILD, SOURCES[case], f"{cell}.spice")
        with open(path) as handle:
            total += merge_text(handle.read(), path)[1]
    return total


def prepare(case, repeat):
    folder = os.path.join(BUILD, "speed", f"{case}_{repeat}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    stack.spiceinit(folder)
    shutil.copy(DECK, folder)
    for cell in CELLS:
        source = os.path.join(BUILD, SOURCES[case], f"{cell}.spice")
        if not os.path.isfile(source):
            raise SpeedError(f"{source} not found")
        shutil.copy(source, folder)
    return folder


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def start(folder, core):
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = open(os.path.join(folder, "ngspice.log"), "w")
    process = subprocess.Popen(["taskset", "-c", str(core), "ngspice", "-b", "speed.sp"],
                               cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return {"pid": process.pid, "process": process, "folder": folder, "core": core,
            "threads": 0, "start": time.monotonic()}


def threads(pid):
    try:
        return len(os.listdir(f"/proc/{pid}/task"))
    except FileNotFoundError:
        return 0


def wait_all(runs):
    """Waits for every run, noting CPU time from wait4 and the most threads seen."""
    pending = {run["pid"]: run for run in runs}
    while pending:
        for pid, run in list(pending.items()):
            done, status, usage = os.wait4(pid, os.WNOHANG)
            if done == 0:
                run["threads"] = max(run["threads"], threads(pid))
                continue
            run["wall"] = time.monotonic() - run["start"]
            run["cpu"] = usage.ru_utime + usage.ru_stime
            run["status"] = os.waitstatus_to_exitcode(status)
            run["process"].returncode = run["status"]
            del pending[pid]
        time.sleep(0.2)


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def number(text, what, folder):
    """A finite SPICE number, or SpeedError naming the run and the figure."""
    if not NUMBER.fullmatch(text):
        raise SpeedError(f"{folder}: {what} is not a number: {text!r}")
    return float(text)


def read_log(run):
    path = os.path.join(run["folder"], "ngspice.log")
    if not os.path.isfile(path):
        raise SpeedError(f"{run['folder']}: no ngspice.log")
    with open(path) as handle:
        text = handle.read()
    if run["status"] != 0:
        raise SpeedError(f"{run['folder']}: ngspice exit {run['status']}")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*error", line, re.I) or re.search(r"simulation\(s\) aborted|timestep too small", line, re.I)]
    if errors:
        raise SpeedError(f"{run['folder']}: {errors[0].strip()}")
    if run["threads"] != 1:
        raise SpeedError(f"{run['folder']}: {run['threads']} threads seen, not 1")
    values = {}
    for name in MEASURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise SpeedError(f"{run['folder']}: no measurement {name}")
        values[name] = number(match.group(1), name, run["folder"])
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    if not match:
        raise SpeedError(f"{run['folder']}: no analysis time")
    values["analysis"] = number(match.group(1), "analysis time", run["folder"])
    values["vpp"] = values["vdmax"] - values["vdmin"]
    return values


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def agreement(reference, other):
    """Largest relative difference of the waveform figures."""
    differences = []
    for name in ("pout", "vpp", "idd"):
        if not reference[name]:
            raise SpeedError(f"reference {name} is zero")
        difference = abs(other[name] - reference[name]) / abs(reference[name])
        if difference != difference:
            raise SpeedError(f"{name} is not a number")
        differences.append(difference)
    return max(differences)


def header():
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.split()[1::2]
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", version)
    if not match:
        raise SpeedError("ngspice version not found")
    modified = f" (modified: {', '.join(dirty)})" if dirty else ""
    return (f"commit {commit}{modified}, "
            f"ngspice-{match.group(1)}, {datetime.date.today()}, {os.cpu_count()} cores")


def main(argv=None):
    parser = argparse.ArgumentParser(description="time the stack transient on one core a run")
    parser.add_argument("--cases", nargs="+", default=list(SOURCES), choices=list(SOURCES))
    parser.add_argument("--cores", nargs="+", type=int, default=[4, 5, 6, 7])
    parser.add_argument("--repeat", type=int, default=1)
    args = parser.parse_args(argv)

    merge_extracted()
    jobs = [(case, repeat) for repeat in range(1, args.repeat + 1) for case in args.cases]
    results = []
    while jobs:
        batch, jobs = jobs[:len(args.cores)], jobs[len(args.cores):]
        runs = [start(prepare(case, repeat), core) | {"case": case, "repeat": repeat}
                for (case, repeat), core in zip(batch, args.cores)]
        wait_all(runs)
        for run in runs:
            results.append(run | read_log(run))

    lines = [header(), "",
             f"{'case':<10} {'run':>3} {'core':>4} {'devices':>7} {'cpu s':>8} {'analysis s':>10} "
             f"{'core-s/ns':>9} {'pout mW':>8} {'vpp V':>6} {'idd mA':>7}"]
    for run in results:
        lines.append(f"{run['case']:<10} {run['repeat']:>3} {run['core']:>4} {device_count(run['case']):>7} "
                     f"{run['cpu']:>8.2f} {run['analysis']:>10.2f} {run['cpu'] / SIMULATED_NS:>9.3f} "
                     f"{run['pout'] * 1e3:>8.4f} {run['vpp']:>6.4f} {-run['idd'] * 1e3:>7.4f}")

    failed = False
    first = {run["case"]: run for run in reversed(results)}
    if "extracted" not in first or "merged" not in first:
        lines.append("merged against extracted: not run, FAIL")
        failed = True
    else:
        for case in ("merged", "merged_ng", "schematic"):
            if case in first:
                difference = agreement(first["extracted"], first[case])
                checked = case == "merged"
                verdict = ("PASS" if difference <= AGREEMENT else "FAIL") if checked else "not checked"
                failed |= checked and difference > AGREEMENT
                lines.append(f"{case} against extracted: largest difference {difference * 100:.3f} % "
                             f"(pout, vpp, idd), {verdict}")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(BUILD, "speed", "summary.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
