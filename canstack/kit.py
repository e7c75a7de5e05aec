# ------------------------------------------------------------------------------
# canstack/kit.py
# SG13_dev PCells, layers and rule values
# ------------------------------------------------------------------------------

import json
import os
import re
import sys
import tempfile

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit folders
# ------------------------------------------------------------------------------

def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported, only {KIT!r}")
    root = os.path.join(pdk_root, kit)
    if not os.path.isdir(root):
        raise KitError(f"kit {kit!r} not found under PDK_ROOT={pdk_root}")
    return root


def klayout_folder(kit=KIT):
    return os.path.join(kit_root(kit), "libs.tech", "klayout")


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

_layers = {}


def layers(kit=KIT):
    """Layer name to (layer, datatype), read from the kit's layer properties."""
    if kit in _layers:
        return _layers[kit]
    path = os.path.join(klayout_folder(kit), "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise KitError(f"layer properties not found: {path}")
    with open(path) as handle:
        text = handle.read()
    table = {}
    for match in re.finditer(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)</source>", text):
        table[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if "Activ.drawing" not in table or "Metal1.drawing" not in table:
        raise KitError(f"no usable layer table in {path}")
    _layers[kit] = table
    return table


def layer(name, kit=KIT):
    """Layer number pair of NAME, such as 'Metal1' or 'Metal1.text'."""
    full = name if "." in name else name + ".drawing"
    table = layers(kit)
    if full not in table:
        raise KitError(f"unknown layer {name!r}")
    return table[full]


# ------------------------------------------------------------------------------
# Rule values
# ------------------------------------------------------------------------------

_rules = {}


def _json_section(path, section, what):
    """SECTION of the kit's JSON file at PATH, which must hold it."""
    if not os.path.isfile(path):
        raise KitError(f"{what} not found: {path}")
    with open(path) as handle:
        table = json.load(handle).get(section)
    if not table:
        raise KitError(f"no {section} section in {path}")
    return table


def rules(kit=KIT):
    """Rule values in um, from the kit's own DRC deck settings."""
    if kit not in _rules:
        path = os.path.join(klayout_folder(kit), "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
        _rules[kit] = _json_section(path, "drc_rules", "rule values")
    return _rules[kit]


def rule(name, kit=KIT):
    table = rules(kit)
    if name not in table:
        raise KitError(f"unknown rule {name!r}")
    return float(table[name])


# ------------------------------------------------------------------------------
# PCell parameters
# ------------------------------------------------------------------------------

_tech_params = {}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def tech_params(kit=KIT):
    """Technology parameters that the kit's PCells are drawn from."""
    if kit not in _tech_params:
        path = os.path.join(klayout_folder(kit), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
        _tech_params[kit] = _json_section(path, "techParams", "PCell technology parameters")
    return _tech_params[kit]


def si_value(text):
    """Number from an SI string such as '0.50u', '1m' or '5625.0'."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumk]?)\s*", str(text))
    if not match:
        raise KitError(f"not a value: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def tech_param(name, kit=KIT):
    """PCell technology parameter NAME as a number in SI units."""
    table = tech_params(kit)
    if name not in table:
        raise KitError(f"unknown technology parameter {name!r}")
    return si_value(table[name])


# ------------------------------------------------------------------------------
# Passive models
# ------------------------------------------------------------------------------

def model_text(file, kit=KIT):
    path = os.path.join(kit_root(kit), "libs.tech", "ngspice", "models", file)
    if not os.path.isfile(path):
        raise KitError(f"model file not found: {path}")
    with open(path) as handle:
        return handle.read()


def _section(text, name, file):
    name = re.escape(name)
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\s+{name}\s*$", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"no section {name} in {file}")
    return match.group(1)


def _number(text, pattern, what, file):
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != 1:
        raise KitError(f"{what} is given {len(found)} times in {file}, not once")
    return found[0]


def eval_product(text):
    """Value of a model parameter written as a number or a product such as 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*"):
        value *= si_value(factor)
    return value


def cmim_density(section="cap_typ", kit=KIT):
    """cap_cmim capacitance per um2 and per um of perimeter, in F.

    The kit's subcircuit passes w and l in um to cmim_core, so CJ is read per
    um2 and CJSW per um.
    """
    corner = _section(model_text("cornerCAP.lib", kit), section, "cornerCAP.lib")
    area = eval_product(_number(corner, r"^\s*\.param\s+cap_carea\s*=\s*(\S+)", "cap_carea", "cornerCAP.lib"))
    model = _number(model_text("capacitors_mod.lib", kit), r"^\.model\s+cmim_core\s+C\s*\((.*)\)",
                    "cmim_core", "capacitors_mod.lib")
    perimeter = re.search(r"\bCJSW\s*=\s*(\S+)", model, re.I)
    if not perimeter:
        raise KitError("cmim_core has no CJSW in capacitors_mod.lib")
    return {"area": area, "perimeter": si_value(perimeter.group(1))}


def rppd_model(section="res_typ", kit=KIT):
    """rppd sheet resistance (ohm), width offset (um) and head resistance (ohm um)."""
    corner = _section(model_text("cornerRES.lib", kit), section, "cornerRES.lib")
    sheet = si_value(_number(corner, r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", "rsh_rppd", "cornerRES.lib"))
    text = model_text("resistors_mod.lib", kit)
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd", text, re.M | re.S | re.I)
    if not body:
        raise KitError("no rppd subcircuit in resistors_mod.lib")
    offset = _number(body.group(1), r"^\+\s*weff\s*=\s*w\s*\+\s*(\S+)", "weff", "resistors_mod.lib")
    head = _number(body.group(1), r"^\+\s*rzspec\s*=\s*(\S+)", "rzspec", "resistors_mod.lib")
    return {"sheet": sheet, "width_offset": si_value(offset) * 1e6, "head": si_value(head) * 1e6}


# ------------------------------------------------------------------------------
# PCells
# ------------------------------------------------------------------------------

_library = None


def library(kit=KIT):
    global _library
    if _library is not None:
        return _library
    python = os.path.join(klayout_folder(kit), "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if not os.path.isdir(folder):
            raise KitError(f"PCell folder not found: {folder}")
        if folder not in sys.path:
            sys.path.insert(0, folder)
    # The kit writes preprocessed modules under a fixed name in the temporary
    # folder, so builds started together collide; each import gets its own folder.
    shared_folder = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="canstack_pycells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared_folder
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise KitError(f"PCell library {LIBRARY} did not register")
    _library = found
    return found


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def pcell(layout, name, params):
    """Variant of the kit PCell NAME; every value is passed as a string."""
    declaration = library().layout().pcell_declaration(name)
    if declaration is None:
        raise KitError(f"unknown PCell {name!r}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise KitError(f"unknown parameter(s) {unknown} for PCell {name}")
    cell = layout.create_cell(name, LIBRARY, {k: str(v) for k, v in params.items()})
    if cell is None:
        raise KitError(f"PCell {name} could not be created")
    return cell


def um(value):
    """Length in um as a database integer."""
    return int(round(value / DBU))


def length(value):
    """Length in um as the kit's string form, such as '5u'."""
    return f"{value:g}u"
