# ==============================================================================
# test_structure.py  Guard ring and dummy check, clean and faulty cells
# ==============================================================================

import copy
import json
import os
import random
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from andlay import structure, tech
from andlay.build import load_grid, make

ROOT = Path(__file__).resolve().parents[1]
STEP = 5                    # one 0.005 um grid step in 0.001 um database units
SIDES = ("left", "right", "bottom", "top")

GRID_FILES = sorted((ROOT / "tests" / "cases").glob("*.toml"))
GRID = load_grid(str(ROOT / "tests" / "cases"))
CELLS = [make(kind, parameters).name() for kind, parameters in GRID]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def declaration(folder, name):
    return json.loads((folder / "expects" / f"{name}.json").read_text())


def gds(folder, name):
    return str(folder / "gds" / f"{name}.gds")


def first_cell(folder, wanted):
    """First built cell whose declaration satisfies a test."""
    for name in (folder / "cells.txt").read_text().split():
        if wanted(declaration(folder, name)):
            return name
    pytest.fail("no built cell fits this case; the grid lacks one")


def ring_cell(folder, tap_type, with_rows):
    return first_cell(folder, lambda found: [ring["type"] for ring in found["rings"]] == [tap_type]
                      and bool(found["rows"]) == with_rows)


def row_cell(folder, prefix):
    return first_cell(folder, lambda found: found["cell"].startswith(prefix) and found["rows"])


class Flat:
    """Flattened copy of a built cell, edited with boolean operations and written back."""

    def __init__(self, folder, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.read(gds(folder, name))
        self.cell = self.layout.cell(name)
        self.layout.flatten(self.cell, -1, True)

    def index(self, layer):
        return self.layout.layer(*structure.LAYERS[layer])

    def region(self, layer):
        return db.Region(self.cell.shapes(self.index(layer)))

    def replace(self, layer, region):
        shapes = self.cell.shapes(self.index(layer))
        shapes.clear()
        shapes.insert(region)

    def ring(self):
        """Outer and hole box of the one looped Activ polygon."""
        found = [polygon for polygon in self.region("Activ").merged().each() if polygon.holes()]
        assert len(found) == 1, f"{self.name}: expected one looped Activ polygon, found {len(found)}"
        hole = db.Polygon(list(found[0].each_point_hole(0)))
        return found[0].bbox(), hole.bbox()

    def side(self, side):
        outer, hole = self.ring()
        return {"left":   db.Box(outer.left, hole.bottom, hole.left, hole.top),
                "right":  db.Box(hole.right, hole.bottom, outer.right, hole.top),
                "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
                "top":    db.Box(hole.left, hole.top, hole.right, outer.top)}[side]

    def slot(self, side, leave=0):
        """Box across the middle of one ring side, short of the outer edge by leave."""
        outer, hole = self.ring()
        middle_x = (hole.left + hole.right) // 2
        middle_y = (hole.bottom + hole.top) // 2
        return {"left":   db.Box(outer.left + leave, middle_y, hole.left, middle_y + STEP),
                "right":  db.Box(hole.right, middle_y, outer.right - leave, middle_y + STEP),
                "bottom": db.Box(middle_x, outer.bottom + leave, middle_x + STEP, hole.bottom),
                "top":    db.Box(middle_x, hole.top, middle_x + STEP, outer.top - leave)}[side]

    def end_gate(self, end):
        gates = list((self.region("GatPoly") & self.region("Activ")).merged().each())
        if end == "left":
            return min(gates, key=lambda gate: gate.bbox().left)
        return max(gates, key=lambda gate: gate.bbox().right)

    def write(self, folder):
        path = str(folder / f"{self.name}.gds")
        self.layout.write(path)
        return path


def edited_declaration(folder, name, change):
    found = copy.deepcopy(declaration(folder, name))
    change(found)
    return found


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "andlay.structure", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Clean cells
# ------------------------------------------------------------------------------

def test_grid_built_and_every_kind_covered(built):
    assert (built / "cells.txt").read_text().split() == CELLS
    kinds = {tomllib.loads(path.read_text()).get("primitive") for path in GRID_FILES}
    assert kinds and kinds == {kind for kind, parameters in GRID}


@pytest.mark.parametrize("name", CELLS)
def test_clean_cell_passes(built, name):
    assert structure.check(gds(built, name), declaration(built, name)) == []


def test_undeclared_strip_is_allowed(built):
    name = row_cell(built, "mosrow")
    found = edited_declaration(built, name, lambda entry: entry.update(rows=[]))
    assert structure.check(gds(built, name), found) == []


def test_empty_unknown_keys_are_ignored(built):
    name = row_cell(built, "mosrow")
    found = edited_declaration(built, name, lambda entry: entry.update(dummy_units=[], notes=""))
    assert structure.check(gds(built, name), found) == []


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("tap_type, with_rows", [("ptap", False), ("ntap", True)])
def test_ring_gap_of_one_step_fails(built, tmp_path, tap_type, with_rows, side):
    name = ring_cell(built, tap_type, with_rows)
    flat = Flat(built, name)
    flat.replace("Activ", flat.region("Activ") - db.Region(flat.slot(side)))
    failures = structure.check(flat.write(tmp_path), declaration(built, name))
    assert any(f"no closed {tap_type} loop" in failure for failure in failures), failures


@pytest.mark.parametrize("tap_type, with_rows", [("ptap", False), ("ntap", True)])
def test_ring_notch_leaving_one_step_passes(built, tmp_path, tap_type, with_rows):
    name = ring_cell(built, tap_type, with_rows)
    flat = Flat(built, name)
    flat.replace("Activ", flat.region("Activ") - db.Region(flat.slot("left", leave=STEP)))
    assert structure.check(flat.write(tmp_path), declaration(built, name)) == []


@pytest.mark.parametrize("side", SIDES)
def test_ring_side_without_contacts_fails(built, tmp_path, side):
    name = ring_cell(built, "ptap", False)
    flat = Flat(built, name)
    contacts = flat.region("Cont")
    flat.replace("Cont", contacts - contacts.inside(db.Region(flat.side(side))))
    failures = structure.check(flat.write(tmp_path), declaration(built, name))
    assert any(f"on its {side} side" in failure for failure in failures), failures


def test_ring_on_wrong_net_fails(built):
    name = ring_cell(built, "ptap", False)
    found = edited_declaration(built, name, lambda entry: entry["rings"][0].update(net="vdd"))
    failures = structure.check(gds(built, name), found)
    assert any("not vdd" in failure for failure in failures), failures


def test_ring_of_wrong_tap_type_fails(built):
    name = ring_cell(built, "ptap", False)
    found = edited_declaration(built, name, lambda entry: entry["rings"][0].update(type="ntap"))
    failures = structure.check(gds(built, name), found)
    assert any("no closed ntap loop" in failure for failure in failures), failures


def test_second_ring_on_one_loop_fails(built):
    name = ring_cell(built, "ptap", False)
    found = edited_declaration(built, name, lambda entry: entry["rings"].append(dict(entry["rings"][0])))
    failures = structure.check(gds(built, name), found)
    assert len(failures) == 1 and "taken by another declared ring" in failures[0], failures


def test_gate_outside_ring_fails(built, tmp_path):
    name = ring_cell(built, "ptap", False)
    flat = Flat(built, name)
    outer, hole = flat.ring()
    device = db.Box(outer.right + 2000, 0, outer.right + 3000, 1000)
    flat.replace("Activ", flat.region("Activ") + db.Region(device))
    flat.replace("GatPoly", flat.region("GatPoly") + db.Region(db.Box(device.left + 400, -200,
                                                                      device.left + 530, 1200)))
    failures = structure.check(flat.write(tmp_path), declaration(built, name))
    assert any("encloses 0 of 1 NMOS gates" in failure for failure in failures), failures


# ------------------------------------------------------------------------------
# Rows and end dummies
# ------------------------------------------------------------------------------

def test_drawn_row_without_left_dummy_fails(faults):
    name = first_cell(faults, lambda found: found["cell"].startswith("nodummy_"))
    failures = structure.check(gds(faults, name), declaration(faults, name))
    assert len(failures) == 1 and "left end dummy missing" in failures[0], failures


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("prefix", ["mosrow", "diffpair"])
def test_removed_end_dummy_fails(built, tmp_path, prefix, end):
    name = row_cell(built, prefix)
    flat = Flat(built, name)
    poly = flat.region("GatPoly").merged()
    flat.replace("GatPoly", poly - poly.interacting(db.Region(flat.end_gate(end))))
    failures = structure.check(flat.write(tmp_path), declaration(built, name))
    assert len(failures) == 1 and f"{end} end dummy missing" in failures[0], failures


def test_dummy_gate_on_signal_fails(faults):
    name = first_cell(faults, lambda found: found["cell"].startswith("gatesignal_"))
    failures = structure.check(gds(faults, name), declaration(faults, name))
    assert len(failures) == 1 and "right end dummy gate is on g, not vdd" in failures[0], failures


def test_dummy_outer_diffusion_on_other_net_fails(faults):
    name = first_cell(faults, lambda found: found["cell"].startswith("outerdiff_"))
    failures = structure.check(gds(faults, name), declaration(faults, name))
    assert len(failures) == 1 and "left end dummy outer diffusion is on d" in failures[0], failures


@pytest.mark.parametrize("offset", [-1, 1])
def test_gate_count_off_by_one_fails(built, offset):
    name = row_cell(built, "diffpair")
    found = edited_declaration(built, name, lambda entry: entry["rows"][0].update(
        gates=entry["rows"][0]["gates"] + offset))
    failures = structure.check(gds(built, name), found)
    assert len(failures) == 1 and "row 1" in failures[0], failures


def test_row_of_wrong_device_fails(built):
    name = row_cell(built, "mosrow")
    found = edited_declaration(built, name, lambda entry: entry["rows"][0].update(
        device={"n": "p", "p": "n"}[entry["rows"][0]["device"]]))
    failures = structure.check(gds(built, name), found)
    assert len(failures) == 1 and "strip found" in failures[0], failures


def test_row_on_wrong_rail_fails(built):
    name = row_cell(built, "mosrow")
    found = edited_declaration(built, name, lambda entry: entry["rows"][0].update(rail="bias"))
    failures = structure.check(gds(built, name), found)
    assert len(failures) == 1, failures
    assert "left end dummy gate is on" in failures[0] and "right end dummy gate is on" in failures[0]


def test_two_rows_on_one_strip_fail(built):
    name = row_cell(built, "mosrow")
    found = edited_declaration(built, name, lambda entry: entry["rows"].append(dict(entry["rows"][0])))
    failures = structure.check(gds(built, name), found)
    assert len(failures) == 1 and failures[0].startswith("row 2") and "taken by another" in failures[0]


# ------------------------------------------------------------------------------
# Dummy capacitor units
# ------------------------------------------------------------------------------

def array_cell(folder):
    return first_cell(folder, lambda found: not structure.is_empty(found.get("dummy_units")))


def unit_box(flat, row, column):
    """MIM box of one unit, row 0 and column 0 at the lower left."""
    boxes = [polygon.bbox() for polygon in flat.region("MIM").merged().each()]
    xs = sorted({box.center().x for box in boxes})
    ys = sorted({box.center().y for box in boxes})
    return next(box for box in boxes if box.center() == db.Point(xs[column], ys[row]))


def edge_units(found):
    rows, columns = found["dummy_units"]["rows"], found["dummy_units"]["columns"]
    return {"bottom": (0, columns // 2), "left": (rows // 2, 0), "corner": (rows - 1, columns - 1)}


def test_clean_array_passes(built):
    name = array_cell(built)
    assert declaration(built, name)["dummy_units"]["net"] == "vss"
    assert structure.check(gds(built, name), declaration(built, name)) == []


def test_dummy_units_alone_can_be_checked(built):
    name = array_cell(built)
    found = edited_declaration(built, name, lambda entry: entry.update(rings=[]))
    assert structure.check(gds(built, name), found) == []


@pytest.mark.parametrize("place", ["bottom", "left", "corner"])
def test_array_missing_edge_unit_fails(built, tmp_path, place):
    name = array_cell(built)
    row, column = edge_units(declaration(built, name))[place]
    flat = Flat(built, name)
    flat.replace("MIM", flat.region("MIM") - db.Region(unit_box(flat, row, column)))
    failures = structure.check(flat.write(tmp_path), declaration(built, name))
    assert len(failures) == 1 and f"dummy unit missing at row {row}, column {column}" in failures[0], failures


def test_dummy_with_open_top_plate_fails(built, tmp_path):
    name = array_cell(built)
    row, column = edge_units(declaration(built, name))["bottom"]
    flat = Flat(built, name)
    unit = unit_box(flat, row, column)
    below = db.Box(unit.left, unit.bottom - 4000, unit.right, unit.bottom)
    vias = flat.region("TopVia1")
    flat.replace("TopVia1", vias - vias.interacting(db.Region(below)))
    failures = structure.check(flat.write(tmp_path), declaration(built, name))
    assert len(failures) == 1, failures
    assert f"dummy unit at row {row}, column {column}" in failures[0]
    assert "bottom plate on vss, not tied together" in failures[0]


def test_dummy_on_other_rail_fails(built):
    name = array_cell(built)
    found = edited_declaration(built, name, lambda entry: entry["dummy_units"].update(net="vdd"))
    failures = structure.check(gds(built, name), found)
    found_units = found["dummy_units"]
    edge = 2 * (found_units["rows"] + found_units["columns"]) - 4
    assert len(failures) == edge and all("tied onto vss, not vdd" in failure for failure in failures)


@pytest.mark.parametrize("offset", [(1, 0), (0, -1)])
def test_declared_array_size_off_by_one_fails(built, offset):
    name = array_cell(built)
    found = edited_declaration(built, name, lambda entry: entry["dummy_units"].update(
        rows=entry["dummy_units"]["rows"] + offset[0], columns=entry["dummy_units"]["columns"] + offset[1]))
    failures = structure.check(gds(built, name), found)
    assert len(failures) == 1 and "the MIM units stand in" in failures[0], failures


@pytest.mark.parametrize("change, expected", [
    (lambda units: units.update(rows="6"), "rows '6'"),
    (lambda units: units.update(rows=2), "rows 2"),
    (lambda units: units.update(columns=True), "columns True"),
    (lambda units: units.pop("columns"), "columns None"),
    (lambda units: units.update(net=""), "net ''"),
    (lambda units: units.update(net=" vss"), "net ' vss'"),
    (lambda units: units.update(pitch=11.3), "key 'pitch' is not checked"),
], ids=["rows_text", "rows_2", "columns_bool", "columns_missing", "net_empty", "net_padded", "unknown"])
def test_garbled_dummy_declaration_fails(built, change, expected):
    name = array_cell(built)
    found = edited_declaration(built, name, lambda entry: change(entry["dummy_units"]))
    failures = structure.check(gds(built, name), found)
    assert any(expected in failure for failure in failures), failures


def test_dummy_declaration_as_list_fails(built):
    name = array_cell(built)
    found = edited_declaration(built, name, lambda entry: entry.update(dummy_units=[entry["dummy_units"]]))
    failures = structure.check(gds(built, name), found)
    assert failures == ["declaration: 'dummy_units' is a list, not an object"]


def test_dummy_units_on_a_cell_without_mim_fail(built):
    name = row_cell(built, "mosrow")
    found = edited_declaration(built, name, lambda entry: entry.update(
        dummy_units={"rows": 3, "columns": 3, "net": "vss"}))
    failures = structure.check(gds(built, name), found)
    assert failures == ["dummy units: the cell holds no MIM"]


# ------------------------------------------------------------------------------
# Declarations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, expected", [
    (lambda entry: entry.update(rings=[], rows=[]), "declares no ring"),
    (lambda entry: entry.update(dummy_units=[{"unit": 1}]), "'dummy_units' is a list, not an object"),
    (lambda entry: entry.update(extra=1), "'extra' is not checked"),
    (lambda entry: entry["rows"][0].update(gates=1), "gates 1"),
    (lambda entry: entry["rows"][0].update(gates=True), "gates True"),
    (lambda entry: entry["rows"][0].update(gates="6"), "gates '6'"),
    (lambda entry: entry["rows"][0].update(device="nmos"), "device 'nmos'"),
    (lambda entry: entry["rings"][0].update(type="nwell"), "type 'nwell'"),
    (lambda entry: entry["rings"][0].update(net=""), "net ''"),
    (lambda entry: entry["rings"][0].update(width=1.0), "'width' is not checked"),
    (lambda entry: entry.pop("cell"), "'cell' is None"),
    (lambda entry: entry.update(rows={"device": "n"}), "'rows' is a dict"),
    (lambda entry: entry.update(cell="absent_cell"), "has no cell absent_cell"),
], ids=["nothing", "dummy_units", "unknown", "gates_1", "gates_bool", "gates_text", "device",
        "tap_type", "net_empty", "ring_key", "no_cell", "rows_object", "cell_absent"])
def test_bad_declaration_fails(built, change, expected):
    name = row_cell(built, "mosrow")
    failures = structure.check(gds(built, name), edited_declaration(built, name, change))
    assert any(expected in failure for failure in failures), failures


def test_declaration_not_an_object_fails(built):
    name = row_cell(built, "mosrow")
    assert structure.check(gds(built, name), [declaration(built, name)]) != []


def test_missing_declaration_fails(built, tmp_path):
    found, failures = structure.load_declaration(str(tmp_path / "absent.json"))
    assert found is None and "not found" in failures[0]


@pytest.mark.parametrize("text", ['{"cell": "ring", "rings": [', "", "\xff\xfe"])
def test_garbled_declaration_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_bytes(text.encode("latin-1"))
    found, failures = structure.load_declaration(str(path))
    assert found is None and "not readable JSON" in failures[0]


# ------------------------------------------------------------------------------
# Layout files
# ------------------------------------------------------------------------------

def test_missing_layout_fails(built, tmp_path):
    name = CELLS[0]
    failures = structure.check(str(tmp_path / "absent.gds"), declaration(built, name))
    assert len(failures) == 1 and "not found" in failures[0]


@pytest.mark.parametrize("content", ["random", "empty", "text", "truncated"])
def test_garbled_layout_fails(built, tmp_path, content):
    name = row_cell(built, "diffpair")
    clean = Path(gds(built, name)).read_bytes()
    data = {"random": random.Random(1).randbytes(4096), "empty": b"", "text": b"not a layout\n",
            "truncated": clean[:len(clean) // 2]}[content]
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    failures = structure.check(str(path), declaration(built, name))
    assert failures and ("not readable GDS" in failures[0] or "has no cell" in failures[0]), failures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_passes_clean_build(built):
    result = run_cli("--build", str(built))
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[:-1] == [f"pass {name}" for name in CELLS]
    assert lines[-1] == f"structure: {len(CELLS)} cells, {len(CELLS)} pass, 0 fail"


def test_cli_fails_a_broken_cell(built, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(built, folder)
    name = ring_cell(built, "ptap", False)
    flat = Flat(built, name)
    flat.replace("Activ", flat.region("Activ") - db.Region(flat.slot("top")))
    flat.write(folder / "gds")
    result = run_cli("--build", str(folder))
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"FAIL {name}: " in result.stdout
    assert result.stdout.splitlines()[-1].endswith(", 1 fail")


def test_cli_fails_on_missing_and_garbled_files(built, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(built, folder)
    first, second, third = CELLS[:3]
    os.remove(folder / "gds" / f"{first}.gds")
    (folder / "expects" / f"{second}.json").write_text("{ not json")
    os.remove(folder / "expects" / f"{third}.json")
    result = run_cli("--build", str(folder), first, second, third, CELLS[3])
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert lines[0].startswith(f"FAIL {first}: layout") and "not found" in lines[0]
    assert lines[1].startswith(f"FAIL {second}: declaration") and "not readable JSON" in lines[1]
    assert lines[2].startswith(f"FAIL {third}: declaration") and "not found" in lines[2]
    assert lines[3] == f"pass {CELLS[3]}"


def test_cli_fails_a_declaration_of_another_cell(built, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(built, folder)
    shutil.copy(folder / "expects" / f"{CELLS[1]}.json", folder / "expects" / f"{CELLS[0]}.json")
    result = run_cli("--build", str(folder), CELLS[0])
    assert result.returncode == 1 and f"not {CELLS[0]}" in result.stdout


def test_cli_without_cell_list_fails(tmp_path):
    result = run_cli("--build", str(tmp_path))
    assert result.returncode == 1 and "cells.txt" in result.stderr


def test_cli_usage_error_fails():
    assert run_cli().returncode != 0
    assert run_cli("--bogus").returncode != 0
