#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/pout_stacks.py
# Pout of the driver with extracted output stacks
# ------------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from canstack.measure.power import FAILING  # noqa: E402
from canstack.merge import MergeError, device, logical_lines, value  # noqa: E402
from canstack.measure.wiring import base  # noqa: E402

CONFIG    = "signoff/burst_driver.toml"
CROSSING  = "signoff/pout_stacks.toml"
DRIVER    = os.path.join("build", "netlist", "burst_driver.spice")
SCHEMATIC = os.path.join("build", "netlist", "{cell}.spice")
EXTRACTED = os.path.join("build", "extracted", "{cell}.spice")
CELLS     = ("stack_n", "stack_p")
GROUND    = "0"

# Rparasitic, the kit's parasitic-resistor model in its ngspice resistor
# library, sets TC1 = 0.00353 and TC2 = 0 on a plain resistor and gives no TNOM,
# so ngspice's nominal 27 C applies. Its corner factor res_rpara is 1 at every
# corner.
TC1  = 3.53e-3
TNOM = 27.0

SIMULATED_NS = 40 / 2.4 + 0.01   # 40 periods at 2.4 GHz and 10 ps
SAMPLE_S     = 0.25              # /proc sampling of the ngspice processes

CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot", "ss_hot_bcs")
SPLIT   = ("ss_hot", "ff_hot")
LABELS  = {"tt": "tt", "ss_hot": "ss_hot", "ff_cold": "ff_cold", "ff_hot": "ff_hot",
           "ss_hot_bcs": "ss_hot with best-case passives"}

VARIANTS = {"schematic": "schematic", "devices": "devices without wiring", "extracted": "extracted",
            "c_only": "C only", "r_only": "R only"}
FIGURES  = {"pout_dbm": "Pout (dBm)", "efficiency_pct": "total efficiency (%)", "h2_dbc": "H2 (dBc)"}
NODE     = re.compile(r"^[A-Za-z0-9_.:#\[\]<>$-]+$")


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise StudyError(f"{path} not found")
    with open(path) as handle:
        return handle.read()


def blocks(text, source):
    """Logical lines of TEXT and its subcircuits, name -> (first, last, ports)."""
    if not text.strip():
        raise StudyError(f"{source} is empty")
    lines = logical_lines(text)
    found, open_block = {}, None
    for index, (number, line, _) in enumerate(lines):
        tokens = line.split()
        word = tokens[0].lower() if tokens else ""
        where = f"{source}:{number}"
        if word == ".subckt":
            if open_block is not None:
                raise StudyError(f"{where}: .subckt inside .subckt {open_block[0]}")
            if len(tokens) < 2:
                raise StudyError(f"{where}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            open_block = (tokens[1].lower(), index, ports)
        elif word == ".ends":
            if open_block is None:
                raise StudyError(f"{where}: .ends without .subckt")
            name, first, ports = open_block
            if len(tokens) > 1 and tokens[1].lower() != name:
                raise StudyError(f"{where}: .ends {tokens[1]} closes .subckt {name}")
            if name in found:
                raise StudyError(f"{source}: subcircuit {name} is defined twice")
            found[name] = (first, index, ports)
            open_block = None
    if open_block is not None:
        raise StudyError(f"{source}: .subckt {open_block[0]} has no .ends")
    return lines, found


def subcircuit(text, name, source):
    """Ports and body lines (where, text) of subcircuit NAME, defined exactly once."""
    lines, found = blocks(text, source)
    if name.lower() not in found:
        raise StudyError(f"{source}: no subcircuit {name}")
    first, last, ports = found[name.lower()]
    body = [(f"{source}:{number}", line) for number, line, _ in lines[first + 1:last]]
    return ports, body


def check_ports(cell, schematic, extracted):
    """Fails unless the extracted ports equal the schematic's in name and order."""
    wanted = [port.lower() for port in schematic]
    got = [port.lower() for port in extracted]
    if wanted == got:
        return
    missing = [port for port in schematic if port.lower() not in got]
    extra = [port for port in extracted if port.lower() not in wanted]
    detail = []
    if missing:
        detail.append(f"missing {' '.join(missing)}")
    if extra:
        detail.append(f"extra {' '.join(extra)}")
    if not detail:
        detail.append("order differs")
    raise StudyError(f"{cell}: extracted ports {' '.join(extracted)} against schematic ports "
                     f"{' '.join(schematic)}: {', '.join(detail)}")


# ------------------------------------------------------------------------------
# Elements of a stack
# ------------------------------------------------------------------------------

def net(node):
    """The net of a node, in lower case."""
    return base(node).lower()


def elements(body):
    """Every line of a stack body as an element: comment, mos, wire, tie or c."""
    items = []
    for where, line in body:
        if not line or line.startswith("*"):
            items.append({"kind": "comment", "text": line})
            continue
        tokens = line.split()
        letter = tokens[0][0].lower()
        if letter in "rc":
            coefficient = None
            if letter == "r" and len(tokens) == 5 and tokens[4].lower().startswith("tc1="):
                coefficient = tokens.pop()[4:]
            if len(tokens) != 4:
                raise StudyError(f"{where}: cannot read {line!r}, want NAME NODE NODE VALUE")
            for node in tokens[1:3]:
                if not NODE.match(node):
                    raise StudyError(f"{where}: cannot read node {node!r}")
            try:
                amount = value(tokens[3], where)
            except MergeError as error:
                raise StudyError(str(error))
            if not amount > 0 or math.isinf(amount):
                raise StudyError(f"{where}: {tokens[0]} has value {tokens[3]}")
            kind = "c" if letter == "c" else resistor_kind(tokens, where)
            if coefficient is not None:
                try:
                    coefficient = value(coefficient, where)
                except MergeError as error:
                    raise StudyError(str(error))
            items.append({"kind": kind, "name": tokens[0], "nodes": tokens[1:3], "value": tokens[3],
                          "tc1": coefficient, "text": line})
        elif letter in "xm":
            try:
                fields = device(line, where)
            except MergeError as error:
                raise StudyError(str(error))
            if fields is None:
                raise StudyError(f"{where}: {tokens[0]} is not a MOS device")
            items.append({"kind": "mos", "name": tokens[0], "nodes": fields["nets"], "fields": fields,
                          "text": line})
        else:
            raise StudyError(f"{where}: cannot read {line!r}")
    return items


def resistor_kind(tokens, where):
    """wire for two pieces of one net, tie for a substrate tie to the ground node."""
    first, second = tokens[1:3]
    if GROUND in (first, second):
        return "tie"
    if net(first) != net(second):
        raise StudyError(f"{where}: {tokens[0]} joins nets {net(first)} and {net(second)}")
    return "wire"


def lines_of(name, ports, items):
    return [f".subckt {name} {' '.join(ports)}", *(item["text"] for item in items), f".ends {name}"]


# ------------------------------------------------------------------------------
# Variants of a stack
# ------------------------------------------------------------------------------

def with_coefficient(items, tc1=TC1):
    """Every wiring resistor with TC1, every other element as it was."""
    out = []
    for item in items:
        if item["kind"] == "wire":
            if item["tc1"] is not None:
                raise StudyError(f"{item['name']} already has tc1")
            item = item | {"tc1": tc1, "text": f"{item['text']} tc1={tc1:g}"}
        out.append(item)
    return out


def resistance_only(items, tc1=TC1):
    """Wiring capacitors removed, every wiring resistor with TC1."""
    kept = [item for item in items if item["kind"] != "c"]
    return with_coefficient(kept, tc1) if tc1 is not None else kept


def capacitance_only(items, ports):
    """Wiring resistors removed with their nodes merged, onto the port where a net has one."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    named = {port.lower() for port in ports}
    for item in items:
        if item["kind"] != "wire":
            continue
        first, second = (root(node) for node in item["nodes"])
        if first == second:
            continue
        if second.lower() in named and first.lower() in named:
            raise StudyError(f"{item['name']} joins ports {first} and {second}")
        if second.lower() in named or (first.lower() not in named and second < first):
            first, second = second, first
        parent[second] = first

    out = []
    for item in items:
        kind = item["kind"]
        if kind == "wire":
            continue
        if kind in ("c", "tie"):
            nodes = [root(node) for node in item["nodes"]]
            if kind == "c" and nodes[0] == nodes[1]:
                continue
            text = " ".join([item["name"], *nodes, item["value"]])
            out.append(item | {"nodes": nodes, "text": text})
        elif kind == "mos":
            nodes = [root(node) for node in item["nodes"]]
            tail = item["text"].split()[5:]
            out.append(item | {"nodes": nodes, "text": " ".join([item["name"], *nodes, *tail])})
        else:
            out.append(item)
    return out


def without_estimate(items):
    """pre_layout=0 on every MOS line, so the kit adds no layout estimate."""
    out = []
    for item in items:
        if item["kind"] == "mos":
            if "pre_layout" in item["fields"]["params"]:
                raise StudyError(f"{item['name']} already sets pre_layout")
            item = item | {"text": f"{item['text']} pre_layout=0"}
        out.append(item)
    return out


def stack_variant(variant, cell, schematic_text, extracted_text, tc1=TC1):
    """Subcircuit text of CELL for VARIANT, None for the schematic driver."""
    if variant == "schematic":
        return None
    sources = (SCHEMATIC.format(cell=cell), EXTRACTED.format(cell=cell))
    ports, body = subcircuit(schematic_text, cell, sources[0])
    if variant == "devices":
        items = without_estimate(elements(body))
        return "\n".join(lines_of(cell, ports, items)) + "\n"

    extracted_ports, extracted_body = subcircuit(extracted_text, cell, sources[1])
    check_ports(cell, ports, extracted_ports)
    items = elements(extracted_body)
    if not any(item["kind"] == "mos" for item in items):
        raise StudyError(f"{sources[1]}: {cell} holds no MOS device")
    if variant == "extracted":
        items = with_coefficient(items, tc1) if tc1 is not None else items
    elif variant == "c_only":
        items = capacitance_only(items, extracted_ports)
    elif variant == "r_only":
        items = resistance_only(items, tc1)
    else:
        raise StudyError(f"unknown variant {variant!r}")
    return "\n".join(lines_of(cell, extracted_ports, items)) + "\n"


# ------------------------------------------------------------------------------
# Driver netlist
# ------------------------------------------------------------------------------

def instances(lines, cell):
    """Instance lines of CELL: (where, net count)."""
    found = []
    for number, line, _ in lines:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if positional and positional[-1].lower() == cell.lower():
            found.append((number, len(positional) - 1))
    return found


def substitute(driver_text, stacks, source=DRIVER):
    """DRIVER_TEXT with each subcircuit of STACKS (cell -> text) in place of its own.

    The assembled driver takes the stacks from signoff's library, so a stack that
    it does not define is added at its end.
    """
    lines, found = blocks(driver_text, source)
    replaced, added = {}, []
    for cell, text in stacks.items():
        _, own = blocks(text, f"{cell} variant")
        if list(own) != [cell.lower()]:
            raise StudyError(f"the {cell} variant defines {', '.join(own) or 'nothing'}")
        ports = own[cell.lower()][2]
        used = instances(lines, cell)
        if not used:
            raise StudyError(f"{source}: no instance of {cell}")
        for number, count in used:
            if count != len(ports):
                raise StudyError(f"{source}:{number}: {count} nets on {cell}, which has {len(ports)} ports")
        if cell.lower() in found:
            replaced[found[cell.lower()][0]] = (found[cell.lower()][1], text)
        else:
            added.append(text)

    out, index = [], 0
    while index < len(lines):
        if index in replaced:
            last, text = replaced[index]
            out.append(text.rstrip("\n"))
            index = last + 1
            continue
        out.extend(lines[index][2])
        index += 1
    if added:
        out += ["", "* output stacks of benches/pout_stacks.py", *(text.rstrip("\n") for text in added)]
    return "\n".join(out) + "\n"


def element_counts(text, cell, source):
    """Counts of each element kind in subcircuit CELL of TEXT."""
    _, body = subcircuit(text, cell, source)
    counts = {}
    for item in elements(body):
        kind = item["kind"]
        if kind == "comment":
            continue
        if item.get("tc1") is not None:
            kind += f" tc1={item['tc1']:g}"
        if kind == "mos" and "pre_layout" in item["fields"]["params"]:
            kind += f" pre_layout={item['fields']['params']['pre_layout']}"
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def driver_netlist(variant, root=ROOT, tc1=TC1):
    """Driver text of VARIANT, None for the schematic, and the element counts of its stacks."""
    paths = {cell: SCHEMATIC.format(cell=cell) for cell in CELLS}
    schematics = {cell: read_text(os.path.join(root, path)) for cell, path in paths.items()}
    if variant == "schematic":
        return None, {cell: element_counts(schematics[cell], cell, paths[cell]) for cell in CELLS}

    driver = read_text(os.path.join(root, DRIVER))
    stacks = {}
    for cell in CELLS:
        extracted = None
        if variant != "devices":
            extracted = read_text(os.path.join(root, EXTRACTED.format(cell=cell)))
        stacks[cell] = stack_variant(variant, cell, schematics[cell], extracted, tc1)
    counts = {cell: element_counts(text, cell, f"{cell} variant") for cell, text in stacks.items()}
    return substitute(driver, stacks), counts


# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

def printed_figures(text, corner, names=tuple(FIGURES)):
    """Figures of the line 'pout CORNER: name=number, ...' that signoff printed."""
    found = [line for line in text.splitlines() if line.startswith(f"pout {corner}: ")]
    if len(found) != 1:
        raise StudyError(f"signoff printed {len(found)} pout lines for {corner}, not one")
    pairs = {}
    for entry in found[0].split(": ", 1)[1].split(","):
        name, equals, number = entry.strip().partition("=")
        if not equals:
            raise StudyError(f"cannot read {entry.strip()!r} in signoff's pout line")
        pairs[name] = number
    values = {}
    for name in names:
        if name not in pairs:
            raise StudyError(f"no {name} in signoff's pout line for {corner}")
        try:
            number = float(pairs[name])
        except ValueError:
            raise StudyError(f"{name} is not a number: {pairs[name]!r}")
        if not math.isfinite(number) or abs(number) == FAILING:
            raise StudyError(f"{name} = {pairs[name]} is no valid value")
        values[name] = number
    return values


def analysis_temperature(log):
    """TEMP and TNOM from the ngspice log."""
    found = re.findall(r"Doing analysis at TEMP = (\S+) and TNOM = (\S+)", log)
    if not found:
        raise StudyError("the ngspice log gives no analysis temperature")
    if len(set(found)) != 1:
        raise StudyError(f"the ngspice log gives {len(set(found))} analysis temperatures")
    try:
        return tuple(float(item) for item in found[0])
    except ValueError:
        raise StudyError(f"cannot read the analysis temperature {found[0]}")


def wiring_factor(temp, tnom=TNOM, tc1=TC1):
    return 1 + tc1 * (temp - tnom)


def run_folder(folder, corner, counts):
    """Checks a finished run folder: post script, temperature and the stacks simulated."""
    where = os.path.join(folder, "spec", "pout", corner)
    post = read_text(os.path.join(where, "post.log"))
    if re.search(r"^no valid value", post, re.MULTILINE):
        raise StudyError(f"{where}: the post script found no valid value")
    temp, tnom = analysis_temperature(read_text(os.path.join(where, "run.log")))
    cells = read_text(os.path.join(where, "cells.spice"))
    for cell, wanted in counts.items():
        got = element_counts(cells, cell, os.path.join(where, "cells.spice"))
        if got != wanted:
            raise StudyError(f"{where}: {cell} was simulated with {got}, not {wanted}")
    return temp, tnom


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def descendants(pid):
    """PID's descendant processes, pid -> (command, CPU seconds, threads)."""
    tick = os.sysconf("SC_CLK_TCK")
    table = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                stat = handle.read()
        except OSError:
            continue
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        table[int(entry)] = (int(fields[1]), command, (int(fields[11]) + int(fields[12])) / tick,
                             int(fields[17]))
    found, frontier = {}, {pid}
    while frontier:
        children = {child for child, row in table.items() if row[0] in frontier and child not in found}
        found.update({child: table[child][1:] for child in children})
        frontier = children
    return found


def start(job, log_folder):
    command = ["signoff", "sim", job["config"], "pout", "--corner", job["corner"], "--samples", "0",
               "-j", "1", "--out", job["folder"]]
    if job["netlist"]:
        command += ["-D", f"driver={job['netlist']}"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = open(os.path.join(log_folder, f"{job['key']}.log"), "w")
    log.write(" ".join(command) + "\n")
    log.flush()
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return job | {"process": process, "begin": time.monotonic(), "ngspice": {}, "threads": 0,
                  "log": os.path.join(log_folder, f"{job['key']}.log")}


def sample(run):
    for pid, (command, cpu, threads) in descendants(run["process"].pid).items():
        if command == "ngspice":
            run["ngspice"][pid] = max(cpu, run["ngspice"].get(pid, 0.0))
            run["threads"] = max(run["threads"], threads)


def run_all(jobs, parallel, log_folder):
    """Runs JOBS, PARALLEL at once, noting each run's CPU time."""
    waiting, running, done = list(jobs), [], []
    while waiting or running:
        while waiting and len(running) < parallel:
            running.append(start(waiting.pop(0), log_folder))
            print(f"started {running[-1]['key']}", flush=True)
        time.sleep(SAMPLE_S)
        for run in list(running):
            sample(run)
            pid, status, usage = os.wait4(run["process"].pid, os.WNOHANG)
            if pid == 0:
                continue
            run["process"].returncode = os.waitstatus_to_exitcode(status)
            run["wall"] = time.monotonic() - run["begin"]
            run["cpu"] = usage.ru_utime + usage.ru_stime
            running.remove(run)
            done.append(run)
            print(f"finished {run['key']} in {run['wall']:.0f} s", flush=True)
    return done


def result(run):
    """Figures and costs of a finished run, or StudyError."""
    # signoff sim exits 1 when a row of the specification is missed, which this
    # study reports and does not judge.
    if run["process"].returncode not in (0, 1):
        raise StudyError(f"{run['key']}: signoff exit {run['process'].returncode}, see {run['log']}")
    figures = printed_figures(read_text(run["log"]), run["corner"])
    temp, tnom = run_folder(run["folder"], run["corner"], run["counts"])
    if len(run["ngspice"]) != 1:
        raise StudyError(f"{run['key']}: {len(run['ngspice'])} ngspice processes seen, not one")
    if run["threads"] != 1:
        raise StudyError(f"{run['key']}: ngspice ran {run['threads']} threads, not 1")
    ngspice = next(iter(run["ngspice"].values()))
    return figures | {"temp": temp, "tnom": tnom, "ngspice_cpu": ngspice, "run_cpu": run["cpu"],
                      "wall": run["wall"]}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def header():
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.split()[1::2]
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    if not version.startswith("signoff "):
        raise StudyError("signoff version not found")
    modified = f" (modified: {', '.join(dirty)})" if dirty else ""
    return f"commit {commit}{modified}, {version}, {datetime.date.today()}"


def cell(values, name):
    if values is None:
        return "failed"
    return f"{values[name]:.3f}" if name in FIGURES else f"{values[name] / SIMULATED_NS:.2f}"


def fingerprint(root=ROOT):
    """Short digests of the extracted stacks, because Magic's node pieces change between extractions."""
    parts = []
    for cell in CELLS:
        path = os.path.join(root, EXTRACTED.format(cell=cell))
        with open(path, "rb") as handle:
            parts.append(f"{cell} {hashlib.sha256(handle.read()).hexdigest()[:12]}")
    return "extracted netlists (sha256): " + ", ".join(parts)


def table(results, corners, variants, tc1, title):
    """Text of the summary, RESULTS mapping (variant, corner) to figures or None."""
    coefficient = "no temperature coefficient"
    if tc1 is not None:
        coefficient = f"TC1 = {tc1:g} /K, factor 1 + TC1 (TEMP - TNOM) from the run's ngspice log"
    lines = ["Pout of the driver with extracted output stacks (Burst Driver Architecture, section 7.1)",
             title,
             f"wiring resistors of the extracted stacks: {coefficient}",
             "C only: wiring resistors removed and their nodes merged, R only: wiring capacitors removed",
             f"core-s/ns: CPU seconds over {SIMULATED_NS:.2f} simulated ns, of the ngspice process "
             f"(sampled from /proc every {SAMPLE_S} s) and of the whole signoff run (wait4)", ""]
    rows = [("pout_dbm", FIGURES["pout_dbm"]), ("efficiency_pct", FIGURES["efficiency_pct"]),
            ("h2_dbc", FIGURES["h2_dbc"]), ("ngspice_cpu", "ngspice core-s/ns"),
            ("run_cpu", "run core-s/ns")]
    for corner in corners:
        shown = [variant for variant in variants if (variant, corner) in results]
        if not shown:
            continue
        temperatures = {(values["temp"], values["tnom"]) for values in
                        (results[(variant, corner)] for variant in shown) if values is not None}
        if tc1 is None:
            factor = "none applied"
        elif len(temperatures) == 1:
            factor = f"{wiring_factor(*temperatures.pop(), tc1=tc1):.3f}"
        else:
            factor = "unknown"
        title = f"{LABELS[corner]}, wiring factor {factor}"
        width = max(len(title), *(len(label) for _, label in rows))
        widths = [max(len(VARIANTS[variant]), 8) for variant in shown]
        lines.append(" | ".join([title.ljust(width)] + [VARIANTS[variant].rjust(size)
                                                        for variant, size in zip(shown, widths)]))
        for name, label in rows:
            lines.append(" | ".join([label.ljust(width)] + [cell(results[(variant, corner)], name).rjust(size)
                                                            for variant, size in zip(shown, widths)]))
        lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def plan(corners, variants, out, tc1):
    """Run jobs, one for each corner and variant, with their driver netlists written."""
    netlists = os.path.join(out, "netlists")
    os.makedirs(netlists, exist_ok=True)
    written, jobs = {}, []
    for variant in variants:
        text, counts = driver_netlist(variant, tc1=tc1)
        path = None
        if text is not None:
            path = os.path.join(netlists, f"{variant}.spice")
            with open(path, "w") as handle:
                handle.write(f"* {variant}.spice, burst_driver with {VARIANTS[variant]} stacks, written by "
                             f"benches/pout_stacks.py from {DRIVER} and the stack netlists\n")
                handle.write(text)
            path = os.path.relpath(path, ROOT)
        written[variant] = (path, counts)
    for corner in corners:
        for variant in variants:
            if variant in ("c_only", "r_only") and corner not in SPLIT:
                continue
            path, counts = written[variant]
            key = f"{variant}_{corner}"
            jobs.append({"key": key, "variant": variant, "corner": corner, "netlist": path, "counts": counts,
                         "config": CROSSING if corner == "ss_hot_bcs" else CONFIG,
                         "folder": os.path.relpath(os.path.join(out, key), ROOT)})
    # the extracted runs take about ten times as long, so they start first
    return sorted(jobs, key=lambda job: job["variant"] in ("schematic", "devices"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="pout bench on the driver with extracted output stacks")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--variants", nargs="+", choices=list(VARIANTS), default=list(VARIANTS))
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    parser.add_argument("--no-tc", action="store_true", help="wiring resistors without temperature coefficient")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "pout_stacks"))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    tc1 = None if args.no_tc else TC1
    out = os.path.abspath(args.out)

    try:
        title = header() + "\n" + fingerprint()
        jobs = plan(args.corners, args.variants, out, tc1)
    except StudyError as error:
        print(f"pout_stacks: {error}", file=sys.stderr)
        return 1

    runs = run_all(jobs, args.jobs, out)
    results, errors = {}, []
    for run in runs:
        try:
            results[(run["variant"], run["corner"])] = result(run)
        except StudyError as error:
            results[(run["variant"], run["corner"])] = None
            errors.append(f"{run['key']}: {error}")

    text = table(results, args.corners, args.variants, tc1, title)
    if errors:
        text += "\n".join(["failed runs:", *errors]) + "\n"
    with open(os.path.join(out, "summary.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    if errors:
        print(f"pout_stacks: {len(errors)} of {len(runs)} runs gave no valid value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
