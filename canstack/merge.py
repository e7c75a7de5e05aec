# ------------------------------------------------------------------------------
# canstack/merge.py
# Parallel fingers of an extracted netlist merged
# ------------------------------------------------------------------------------

import argparse
import os
import re

from canstack.spice import MODELS

MOS_MODELS = {model.lower() for model in MODELS.values()}
GEOMETRY   = ("ad", "as", "pd", "ps")
SUMMED     = ("w", "ng") + GEOMETRY
MODES      = ("m", "ng")
MIRRORED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES     = {"w": ("u", 1e-6), "pd": ("u", 1e-6), "ps": ("u", 1e-6),
              "ad": ("p", 1e-12), "as": ("p", 1e-12)}
SUFFIXES   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER     = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class MergeError(ValueError):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def logical_lines(text):
    """(line number, joined text, physical lines) with '+' continuations folded in."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
            lines[-1][2].append(line)
        else:
            lines.append([number, line.strip(), [line]])
    return lines


def device(text, where):
    """Fields of a MOS instance line, or None for any other instance."""
    tokens = text.split()
    positional, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, item = token.partition("=")
            if not key or not item:
                raise MergeError(f"{where}: unparsed parameter {token!r}")
            params[key.lower()] = item
        elif params:
            raise MergeError(f"{where}: {token!r} after the parameters")
        else:
            positional.append(token)

    model = positional[-1].lower() if positional else ""
    mos_like = tokens[0][0] in "mM" or model in MOS_MODELS or params.keys() & set(SUMMED) - {"w"}
    if not mos_like:
        return None
    if len(positional) != 5 or (tokens[0][0] in "xX" and model not in MOS_MODELS):
        raise MergeError(f"{where}: MOS line needs four nets and a known model")
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: MOS line has no {key}")

    sizes = {key: value(params[key], where) for key in SUMMED if key in params}
    sizes.setdefault("ng", 1.0)
    length = value(params["l"], where)
    others = tuple(sorted((key, item.lower()) for key, item in params.items()
                          if key not in SUMMED and key != "l"))
    geometry = tuple(key for key in GEOMETRY if key in params)
    return {"name": tokens[0], "nets": positional[:4], "model": positional[4],
            "sizes": sizes, "order": list(params), "params": params,
            "key": (model, round(length / 1e-12), others, geometry)}


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def merge_text(text, source="netlist", mode="m"):
    """Merged netlist text, and the MOS counts before and after.

    Mode m keeps the finger as drawn and sets m to the finger count. Mode ng
    sums w and ng instead. The kit's models scale some parameters with ng (cfrw
    of the LV devices, for example), so mode ng changes the waveform.
    """
    if mode not in MODES:
        raise MergeError(f"unknown mode {mode!r}")
    if not text.strip():
        raise MergeError(f"{source} is empty")

    entries, groups = [], {}
    depth, subckts, count = 0, 0, 0
    for number, line, physical in logical_lines(text):
        where = f"{source}:{number}"
        word = line.split()[0].lower() if line else ""
        if word == ".subckt":
            depth += 1
            subckts += 1
        elif word == ".ends":
            depth -= 1
            if depth < 0:
                raise MergeError(f"{where}: .ends without .subckt")
        if not line or line[0] not in "xXmM":
            entries.append(physical)
            continue

        fields = device(line, where)
        if fields is None:
            entries.append(physical)
            continue
        fields["physical"] = physical
        count += 1
        drain, gate, source_net, bulk = (net.lower() for net in fields["nets"])
        key = (subckts, fields["key"], gate, bulk, tuple(sorted((drain, source_net))))
        if mode == "m":
            key += (round(fields["sizes"]["w"] / 1e-12), fields["sizes"]["ng"])
        if key in groups:
            groups[key].append(fields)
        else:
            groups[key] = [fields]
            entries.append(groups[key])

    if subckts == 0 or depth != 0:
        raise MergeError(f"{source}: no complete .subckt block")

    out = []
    for entry in entries:
        if isinstance(entry[0], str):
            out.extend(entry)
        elif len(entry) == 1:
            out.extend(entry[0]["physical"])
        else:
            out.append(merged_line(entry, mode))
    return "\n".join(out) + "\n", count, len(groups)


def merged_line(members, mode):
    """One instance for MEMBERS, oriented as the first of them."""
    first = members[0]
    drain = first["nets"][0].lower()
    total = dict.fromkeys(first["sizes"], 0.0)
    for member in members:
        swapped = member["nets"][0].lower() != drain
        for key, item in member["sizes"].items():
            total[MIRRORED.get(key, key) if swapped else key] += item

    params, order = dict(first["params"]), list(first["order"])
    if mode == "ng":
        changed = total
    else:
        changed = {key: total[key] / len(members) for key in GEOMETRY if key in total}
        changed["m"] = value(params.get("m", "1"), first["name"]) * len(members)
    for key, item in changed.items():
        if key not in order:
            order.append(key)
        if key in ("ng", "m"):
            params[key] = f"{item:.10g}"
        else:
            suffix, scale = SCALES[key]
            params[key] = f"{item / scale:.10g}{suffix}"
    text = " ".join([first["name"], *first["nets"], first["model"]])
    return text + " " + " ".join(f"{key}={params[key]}" for key in order)


def merge_file(source, target, mode="m"):
    if not os.path.isfile(source):
        raise MergeError(f"{source} not found")
    with open(source) as handle:
        text, before, after = merge_text(handle.read(), source, mode)
    with open(target, "w") as handle:
        handle.write(f"* {os.path.basename(target)}, generated by canstack/merge.py "
                     f"--mode {mode} from {source}\n")
        handle.write(f"* {before} MOS instances merged into {after}\n")
        handle.write(text)
    return before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--mode", choices=MODES, default="m")
    args = parser.parse_args(argv)
    before, after = merge_file(args.source, args.target, args.mode)
    print(f"merged {args.source}: {before} MOS instances into {after}")


if __name__ == "__main__":
    main()
