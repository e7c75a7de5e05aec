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


def rules(kit=KIT):
    """Rule values in um, from the kit's own DRC deck settings."""
    if kit in _rules:
        return _rules[kit]
    path = os.path.join(klayout_folder(kit), "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    if not os.path.isfile(path):
        raise KitError(f"rule values not found: {path}")
    with open(path) as handle:
        table = json.load(handle).get("drc_rules")
    if not table:
        raise KitError(f"no drc_rules section in {path}")
    _rules[kit] = table
    return table


def rule(name, kit=KIT):
    table = rules(kit)
    if name not in table:
        raise KitError(f"unknown rule {name!r}")
    return float(table[name])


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
