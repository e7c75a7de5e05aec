# ------------------------------------------------------------------------------
# tests/test_rules.py
# Guard ring and mirror dummy rules on drawn layouts
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

from canstack import draw, kit
from canstack.rings import Ring
from rules import check
from rules.check import check_dummies, check_rings, main
from driver import cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MARGIN = 1.0
GRID = 0.005


def save(layout, tmp_path, name="cell"):
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


# ------------------------------------------------------------------------------
# Guarded devices
# ------------------------------------------------------------------------------

def place_ring(cell, ring, gap=None, layers=None):
    """Ring shapes in CELL, cut by the GAP box on LAYERS (every layer when None)."""
    if gap is None:
        ring.place(cell)
        return
    layout = cell.layout()
    scratch = layout.create_cell("scratch")
    ring.place(scratch)
    cut = [draw.layer_index(layout, name) for name in layers] if layers else layout.layer_indexes()
    for index in layout.layer_indexes():
        shapes = db.Region(scratch.shapes(index))
        cell.shapes(index).insert(shapes - db.Region(draw.box(*gap)) if index in cut else shapes)
    layout.delete_cell(scratch.cell_index())


def tie(cell, ring, labels, metal="Metal2", edge=None):
    """Metal up to METAL over the ring's left side, carrying LABELS.

    EDGE puts the labels that far outside the metal's left edge.
    """
    x0 = ring.outer[0]
    if metal != "Metal1":
        draw.via_stack(cell, "Metal1", metal, x0, ring.box[1], ring.box[0], ring.box[3])
    x = x0 + 0.5 if edge is None else x0 - edge
    for index, text in enumerate(labels):
        draw.label(cell, metal, text, x, ring.box[1] + 0.5 + index)


def draw_guarded(device="nmos", kinds=("p",), labels=(("VSS",),), gap=0.0, gap_layers=None,
                 metal="Metal2", edge=None):
    """DEVICE inside nested rings of KINDS, innermost first, each tied to its LABELS.

    A GAP of that width, when given, is cut across the bottom side of every ring.
    """
    layout = kit.new_layout()
    cell = layout.create_cell("guarded")
    pcell = kit.pcell(layout, device, {"w": "2u", "l": "0.13u", "ng": "2"})
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    bound = pcell.dbbox()
    box = (bound.left - MARGIN, bound.bottom - MARGIN, bound.right + MARGIN, bound.top + MARGIN)
    rings = []
    for kind, names in zip(kinds, labels):
        ring = Ring(kind, box, 1.0)
        cut = (box[0] + 1.0, ring.outer[1] - 1.0, box[0] + 1.0 + gap, box[1]) if gap else None
        place_ring(cell, ring, cut, gap_layers)
        tie(cell, ring, names, metal, edge)
        rings.append(ring)
        box = tuple(value + step for value, step in zip(ring.outer, (-MARGIN, -MARGIN, MARGIN, MARGIN)))
    return layout, cell, rings


def guarded(tmp_path, *args, **options):
    layout, _, _ = draw_guarded(*args, **options)
    return save(layout, tmp_path)


@pytest.mark.parametrize("device, kind, rail", [("nmos", "p", "VSS"), ("pmos", "n", "VDD")])
def test_clean_device_in_tied_ring_passes(tmp_path, device, kind, rail):
    assert check_rings(guarded(tmp_path, device, (kind,), ((rail,),))) == []


@pytest.mark.parametrize("width", [1.0, GRID])
@pytest.mark.parametrize("device, kind, rail", [("nmos", "p", "VSS"), ("pmos", "n", "VDD")])
def test_ring_with_a_gap_fails(tmp_path, device, kind, rail, width):
    findings = check_rings(guarded(tmp_path, device, (kind,), ((rail,),), gap=width))
    ring = "p+ ring" if kind == "p" else "n-well ring"
    assert len(findings) == 2
    assert all(f"lies in no closed {ring}" in finding for finding in findings)


@pytest.mark.parametrize("kind, layer", [("p", "Activ"), ("p", "pSD"), ("n", "Activ"), ("n", "NWell")])
def test_ring_with_a_gap_in_one_layer_fails(tmp_path, kind, layer):
    device, rail = ("nmos", "VSS") if kind == "p" else ("pmos", "VDD")
    findings = check_rings(guarded(tmp_path, device, (kind,), ((rail,),), gap=1.0, gap_layers=[layer]))
    assert len(findings) == 2
    assert all("lies in no closed" in finding for finding in findings)


@pytest.mark.parametrize("metal", ["Metal1", "Metal3"])
def test_ring_tied_on_any_metal_passes(tmp_path, metal):
    assert check_rings(guarded(tmp_path, metal=metal)) == []


def test_label_on_the_metal_edge_ties_the_ring(tmp_path):
    assert check_rings(guarded(tmp_path, edge=0.0)) == []


@pytest.mark.parametrize("device, kind, rail, expected", [
    ("nmos", "n", "VDD", "nMOS at (0.41, 0.50) um lies in no closed p+ ring (only in an n-well ring)"),
    ("pmos", "p", "VSS", "pMOS at (0.41, 0.50) um lies in no closed n-well ring (only in a p+ ring)"),
])
def test_ring_of_the_wrong_type_fails(tmp_path, device, kind, rail, expected):
    findings = check_rings(guarded(tmp_path, device, (kind,), ((rail,),)))
    assert findings[0] == "guarded: " + expected
    assert len(findings) == 2


@pytest.mark.parametrize("side", [-1, 1])
def test_device_beside_a_closed_ring_fails(tmp_path, side):
    layout, cell, (ring,) = draw_guarded()
    x = ring.outer[2] + 2.0 if side > 0 else ring.outer[0] - 3.0
    pcell = kit.pcell(layout, "nmos", {"w": "2u", "l": "0.13u", "ng": "2"})
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(kit.um(x), 0)))
    findings = check_rings(save(layout, tmp_path))
    assert len(findings) == 2
    assert all(finding.endswith("lies in no closed p+ ring") for finding in findings)
    for finding in findings:
        found_x = float(finding.split("nMOS at (")[1].split(",")[0])
        assert (found_x - ring.outer[2]) * side > 0 and (found_x - ring.outer[0]) * side > 0


def test_device_in_the_notch_of_an_l_shaped_ring_fails(tmp_path):
    layout = kit.new_layout()
    cell = layout.create_cell("notch")
    outer = db.Region(draw.box(0.0, 0.0, 12.0, 12.0)) - db.Region(draw.box(6.0, 6.0, 12.0, 12.0))
    inner = outer.sized(-kit.um(1.0))
    for name, shapes in (("Activ", outer - inner), ("Metal1", outer - inner),
                         ("pSD", outer.sized(kit.um(0.3)) - inner.sized(-kit.um(0.3)))):
        cell.shapes(draw.layer_index(layout, name)).insert(shapes)
    draw.cut_array(cell, "Cont", 1.0, 0.0, 11.0, 1.0, margin=kit.rule("Cnt_c"))
    draw.label(cell, "Metal1", "VSS", 0.5, 6.0)
    pcell = kit.pcell(layout, "nmos", {"w": "2u", "l": "0.13u", "ng": "2"})
    for x, y in ((2.0, 2.0), (8.0, 8.0)):
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(kit.um(x), kit.um(y))))
    findings = check_rings(save(layout, tmp_path))
    assert len(findings) == 2
    assert all(finding.startswith("notch: nMOS at (8.") and finding.endswith("lies in no closed p+ ring")
               for finding in findings)


def test_pmos_outside_any_ring_fails(tmp_path):
    findings = check_rings(guarded(tmp_path, "pmos", (), ()))
    assert len(findings) == 2
    assert all("lies in no closed n-well ring" in finding for finding in findings)


@pytest.mark.parametrize("kind, labels, edge, net", [
    ("p", (), None, "an unlabelled net"),
    ("p", ("VDD",), None, "net VDD"),
    ("n", ("VSS",), None, "net VSS"),
    ("p", ("VSS", "OUTA"), None, "net OUTA,VSS"),
    ("p", ("VSS",), GRID, "an unlabelled net"),
])
def test_ring_not_tied_to_its_rail_fails(tmp_path, kind, labels, edge, net):
    device = "nmos" if kind == "p" else "pmos"
    findings = check_rings(guarded(tmp_path, device, (kind,), (labels,), edge=edge))
    assert len(findings) == 1
    assert "around 2 devices" in findings[0]
    assert findings[0].endswith(f"is on {net}, not {'VSS' if kind == 'p' else 'VDD'}")


@pytest.mark.parametrize("layer", ["Cont", "Via1"])
def test_ring_cut_from_its_label_fails(tmp_path, layer):
    layout, cell, _ = draw_guarded()
    cell.shapes(draw.layer_index(layout, layer)).clear()
    findings = check_rings(save(layout, tmp_path))
    assert len(findings) == 1
    assert findings[0].endswith("is on an unlabelled net, not VSS")


def test_label_in_a_child_cell_does_not_tie_the_ring(tmp_path):
    layout, cell, (ring,) = draw_guarded(labels=((),))
    child = layout.create_cell("labels")
    draw.label(child, "Metal2", "VSS", ring.outer[0] + 0.5, ring.box[1] + 0.5)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    findings = check_rings(save(layout, tmp_path))
    assert len(findings) == 1
    assert findings[0].endswith("is on an unlabelled net, not VSS")


def test_pmos_in_a_well_apart_from_the_ring_fails(tmp_path):
    layout, cell, (ring,) = draw_guarded("pmos", ("n",), (("VDD",),))
    well = draw.layer_index(layout, "NWell")
    band = db.Region(cell.shapes(well)) - db.Region(draw.box(*[value + step for value, step in
                                                              zip(ring.box, (0.3, 0.3, -0.3, -0.3))]))
    cell.shapes(well).clear()
    cell.shapes(well).insert(band)
    findings = check_rings(save(layout, tmp_path))
    assert len(findings) == 2
    assert all(finding.endswith("lies in an n-well ring whose NWell does not cover it")
               for finding in findings)


@pytest.mark.parametrize("labels", [(("VSS",), ()), ((), ("VSS",))])
def test_one_tied_ring_of_two_nested_passes(tmp_path, labels):
    assert check_rings(guarded(tmp_path, "nmos", ("p", "p"), labels)) == []


def test_p_band_inside_a_well_is_no_p_ring(tmp_path):
    findings = check_rings(guarded(tmp_path, "nmos", ("p", "n"), (("VSS",), ("VDD",))))
    assert len(findings) == 2
    assert all(finding.endswith("lies in no closed p+ ring (only in an n-well ring)")
               for finding in findings)


# ------------------------------------------------------------------------------
# Hand-drawn pMOS with no well of its own
# ------------------------------------------------------------------------------

def bare_pmos(tmp_path, notch):
    """A pMOS in an n ring whose NWell is cut back NOTCH um over the active's left edge."""
    layout = kit.new_layout()
    cell = layout.create_cell("bare")
    draw.rect(cell, "Activ", 0.0, 0.0, 2.0, 2.0)
    draw.rect(cell, "GatPoly", 0.935, -0.18, 1.065, 2.18)
    draw.rect(cell, "pSD", -0.3, -0.3, 2.3, 2.3)
    ring = Ring("n", (-MARGIN, -MARGIN, 2.0 + MARGIN, 2.0 + MARGIN), 1.0)
    ring.place(cell)
    tie(cell, ring, ("VDD",))
    well = draw.layer_index(layout, "NWell")
    region = db.Region(cell.shapes(well)) - db.Region(draw.box(-0.5, -0.2, notch, 2.2))
    cell.shapes(well).clear()
    cell.shapes(well).insert(region)
    return save(layout, tmp_path)


def test_well_up_to_the_active_edge_passes(tmp_path):
    assert check_rings(bare_pmos(tmp_path, 0.0)) == []


def test_well_short_of_the_active_fails(tmp_path):
    findings = check_rings(bare_pmos(tmp_path, GRID))
    assert findings == ["bare: pMOS at (1.00, 1.00) um lies in an n-well ring whose NWell does not cover it"]


def test_gate_forming_no_device_fails(tmp_path):
    layout = kit.new_layout()
    cell = layout.create_cell("stray")
    draw.rect(cell, "Activ", 0.0, 0.0, 2.0, 2.0)
    draw.rect(cell, "GatPoly", 1.0, -0.18, 2.2, 2.18)
    ring = Ring("p", (-MARGIN, -MARGIN, 2.0 + MARGIN, 2.0 + MARGIN), 1.0)
    ring.place(cell)
    tie(cell, ring, ("VSS",))
    findings = check_rings(save(layout, tmp_path))
    assert findings == ["stray: gate at (1.50, 1.00) um forms no complete nMOS",
                        "stray: holds no MOS device to judge"]


# ------------------------------------------------------------------------------
# Mirror rows
# ------------------------------------------------------------------------------

# gate, left stripe and right stripe nets, and whether one plate joins them
KINDS = {
    "D": (("VSS", "VSS", "VSS"), True),
    "V": (("VDD", "VDD", "VDD"), True),
    "N": (("NB", "NB", "NB"), True),
    "X": (("VSS", "VDD", "VDD"), False),
    "M": (("G", "VSS", "X"), False),
}
PITCH = (2.0, 4.0)


def mirror(tmp_path, rows, reverse=False, shift=None):
    """Rows of one-finger nMOS, bottom row first, one letter of KINDS a device.

    SHIFT (row, column) moves that device up by one grid step.
    """
    layout = kit.new_layout()
    cell = layout.create_cell("mirror")
    pcell = kit.pcell(layout, "nmos", {"w": "2u", "l": "0.13u", "ng": "1"})
    places = [(row, column) for row, letters in enumerate(rows) for column in range(len(letters))]
    for row, column in (reversed(places) if reverse else places):
        x = column * PITCH[0]
        y = row * PITCH[1] + (GRID if shift == (row, column) else 0.0)
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(kit.um(x), kit.um(y))))

        # gate contact above the active
        draw.rect(cell, "GatPoly", x + 0.205, y + 2.1, x + 0.605, y + 2.6)
        draw.rect(cell, "Cont", x + 0.325, y + 2.27, x + 0.485, y + 2.43)
        draw.rect(cell, "Metal1", x + 0.255, y + 2.2, x + 0.555, y + 2.5)

        (gate, left, right), joined = KINDS[rows[row][column]]
        if joined:
            draw.rect(cell, "Metal1", x + 0.07, y, x + 0.74, y + 2.5)
        for text, (label_x, label_y) in ((gate, (0.405, 2.35)), (left, (0.15, 1.0)), (right, (0.66, 1.0))):
            draw.label(cell, "Metal1", text, x + label_x, y + label_y)
    return save(layout, tmp_path)


def test_row_with_dummies_at_both_ends_passes(tmp_path):
    assert check_dummies(mirror(tmp_path, ["DDDD", "DMMD", "VVVV"])) == []


def test_dummies_on_either_rail_pass(tmp_path):
    assert check_dummies(mirror(tmp_path, ["VDDV", "VMMD", "DMMV", "DVDV"])) == []


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("row, end", [("DMMM", "right"), ("MMMD", "left")])
def test_dummy_on_one_end_only_fails(tmp_path, row, end, reverse):
    findings = check_dummies(mirror(tmp_path, ["DDDD", row, "DDDD"], reverse))
    assert len(findings) == 1
    x = "6.41" if end == "right" else "0.41"
    assert findings[0] == (f"mirror: row 2 of 3 (y 4.00 to 6.00 um), {end} end: nMOS at ({x}, 5.00) um "
                           f"(gate G, drain X, source VSS) is not a dummy")


@pytest.mark.parametrize("rows, place", [(["DDDD", "DMMD"], "highest"), (["DMMD", "DDDD"], "lowest")])
def test_missing_dummy_row_fails(tmp_path, rows, place):
    findings = check_dummies(mirror(tmp_path, rows))
    assert len(findings) == 1
    assert f"is the {place} row and must hold dummies only, but 2 of its 4 devices" in findings[0]


@pytest.mark.parametrize("rows", [["DDMD", "DMMD", "DDDD"], ["DDDD", "DMMD", "DMDD"]])
def test_one_device_in_a_dummy_row_fails(tmp_path, rows):
    findings = check_dummies(mirror(tmp_path, rows))
    assert len(findings) == 1
    assert "1 of its 4 devices are not dummies" in findings[0]


@pytest.mark.parametrize("row, end", [("NMMD", "left"), ("DMMX", "right")])
def test_dummy_off_a_single_rail_net_fails(tmp_path, row, end):
    findings = check_dummies(mirror(tmp_path, ["DDDD", row, "DDDD"]))
    assert len(findings) == 1
    assert f"{end} end" in findings[0]


def test_dummy_one_grid_step_off_its_row_fails(tmp_path):
    findings = check_dummies(mirror(tmp_path, ["DDDD", "DMMD", "DDDD"], shift=(1, 3)))
    assert findings == ["mirror: row 2 of 4 (y 4.00 to 6.00 um), right end: nMOS at (4.41, 5.00) um "
                        "(gate G, drain X, source VSS) is not a dummy"]


def test_dummies_only_fails(tmp_path):
    findings = check_dummies(mirror(tmp_path, ["DDD", "DDD", "DDD"]))
    assert findings == ["mirror: holds dummies only, so there is no mirror to judge"]


def test_single_row_fails(tmp_path):
    findings = check_dummies(mirror(tmp_path, ["DMMD"]))
    assert len(findings) == 1
    assert "is the only row" in findings[0]


# ------------------------------------------------------------------------------
# Files that cannot be judged
# ------------------------------------------------------------------------------

def ring_alone(tmp_path):
    layout = kit.new_layout()
    Ring("p", (0.0, 0.0, 5.0, 5.0)).draw(layout)
    return save(layout, tmp_path, "ring")


def garbled(tmp_path, how):
    path = tmp_path / f"{how}.gds"
    text = open_bytes(ring_alone(tmp_path))
    content = {"empty": b"", "random": os.urandom(2000), "truncated": text[:len(text) // 2],
               "scrambled": text[:200] + bytes(reversed(text[200:]))}[how]
    path.write_bytes(content)
    return str(path)


def open_bytes(path):
    with open(path, "rb") as handle:
        return handle.read()


@pytest.mark.parametrize("rule", [check_rings, check_dummies])
def test_missing_gds_fails(tmp_path, rule):
    path = str(tmp_path / "absent.gds")
    assert rule(path) == [f"{path}: no such file"]


def test_folder_in_place_of_a_gds_fails(tmp_path):
    assert check_rings(str(tmp_path)) == [f"{tmp_path}: not a file"]


@pytest.mark.parametrize("how", ["empty", "random", "truncated", "scrambled"])
@pytest.mark.parametrize("rule", [check_rings, check_dummies])
def test_unreadable_gds_fails(tmp_path, rule, how):
    findings = rule(garbled(tmp_path, how))
    assert len(findings) == 1
    assert "unreadable GDS" in findings[0]


@pytest.mark.parametrize("rule", [check_rings, check_dummies])
def test_gds_with_no_device_fails(tmp_path, rule):
    assert rule(ring_alone(tmp_path)) == ["ring: holds no MOS device to judge"]


@pytest.mark.parametrize("names, reason", [
    ((), "holds no cell"),
    (("a", "b"), "holds 2 top cells (a, b), not one"),
])
def test_gds_without_a_single_top_cell_fails(tmp_path, names, reason):
    layout = kit.new_layout()
    for name in names:
        layout.create_cell(name)
    path = save(layout, tmp_path)
    assert check_rings(path) == [f"{path}: {reason}"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_passes_clean_files(tmp_path, capsys):
    clean = guarded(tmp_path)
    assert main(["--rings", clean]) == 0
    assert capsys.readouterr().out.splitlines() == ["rules: PASS"]


def test_command_line_fails_on_any_finding(tmp_path, capsys):
    clean = guarded(tmp_path)
    missing = str(tmp_path / "absent.gds")
    assert main(["--rings", clean, "--dummies", missing]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"rules: {missing}: no such file", "rules: FAIL (1 finding)"]


def test_command_line_without_files_fails():
    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code != 0


def test_command_line_counts_a_crash_as_a_finding(tmp_path, capsys, monkeypatch):
    def crash(path):
        raise ValueError("broken extraction")

    monkeypatch.setattr(check, "Cell", crash)
    assert main(["--rings", guarded(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("check stopped (ValueError: broken extraction)")
    assert lines[-1] == "rules: FAIL (1 finding)"


def test_module_runs_from_the_shell(tmp_path):
    clean = guarded(tmp_path)
    environment = dict(os.environ, PYTHONPATH=ROOT)
    run = subprocess.run([sys.executable, "-m", "rules.check", "--rings", clean, "--dummies", clean],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "rules: FAIL (1 finding)"


# ------------------------------------------------------------------------------
# The driver's own stacks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_stacks_pass_the_ring_rule(tmp_path, polarity):
    layout, _, _, _ = cells.build_stack(polarity, cells.load_sizes())
    assert check_rings(save(layout, tmp_path, f"stack_{polarity}")) == []


def cut_stack(tmp_path, polarity, layer, sides):
    """A stack with LAYER removed from the given SIDES of its ring, and its device count."""
    layout, cell, _, stack = cells.build_stack(polarity, cells.load_sizes())
    bottom, top, left, right = stack.ring.sides()
    boxes = {"bottom": bottom, "top": top, "left": left, "right": right}
    index = draw.layer_index(layout, layer)
    kept = db.Region(cell.shapes(index))
    for side in sides:
        kept -= db.Region(draw.box(*boxes[side]))
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    count = sum(len(row.sequence) * row.fingers for row in (stack.switch, stack.cascode))
    return save(layout, tmp_path, f"stack_{polarity}"), count


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_stack_with_a_gap_in_its_ring_fails(tmp_path, polarity):
    path, count = cut_stack(tmp_path, polarity, "Activ", ["top"])
    findings = check_rings(path)
    assert len(findings) == count
    assert all("lies in no closed" in finding for finding in findings)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_stack_with_its_ring_off_the_rail_fails(tmp_path, polarity):
    path, count = cut_stack(tmp_path, polarity, "Via1", ["left", "right"])
    findings = check_rings(path)
    assert len(findings) == 1
    assert f"around {count} devices" in findings[0]
    assert findings[0].endswith("is on an unlabelled net, not " + ("VSS" if polarity == "n" else "VDD"))
