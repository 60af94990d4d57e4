# ==============================================================================
# test_caparray.py  Capacitor array parameters, netlist and unit capacitance
# ==============================================================================

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from andlay.build import load_grid, make
from andlay.errors import ParameterError
from andlay.primitives.caparray import CapArray

ROOT = Path(__file__).resolve().parents[1]
STAGE1 = {"cf": 2, "cs1": 2, "cs2": 2, "cs3": 2}
STAGE2 = {"cf": 1, "cs1": 1, "cs2": 1, "cs3": 1}
ARRAYS = [make(kind, parameters) for kind, parameters in load_grid(str(ROOT / "tests" / "cases"))
          if kind == "caparray"]

# Unit of every grid cell as the build reports it in the netlist's first comment, and the
# cap_cmim of one unit as ngspice gave it (signoff sim signoff/cap_scratch.toml cap
# --corner tt --schematic, figure unit_ff).
RECORDED = {
    "caparray_u125_cfx2_cs1x2_cs2x2_cs3x2": (9.075, 124.99),
    "caparray_u125_cfx1_cs1x1_cs2x1_cs3x1": (9.075, 124.99),
}
SIMULATED_UNIT_FF = 124.98


# ------------------------------------------------------------------------------
# Limits, each side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("unit, groups, parameter", [
    (2.14, STAGE2, "'unit'"),
    (8000.5, STAGE2, "'unit'"),
    (True, STAGE2, "'unit'"),
    ("125", STAGE2, "'unit'"),
    (125, {}, "'groups'"),
    (125, {f"g{index}": 2 for index in range(9)}, "'groups'"),
    (125, [("cf", 2)], "'groups'"),
    (125, {"Cf": 2}, "'groups'"),
    (125, {"1cf": 2}, "'groups'"),
    (125, {"top": 2}, "'groups'"),
    (125, {"cf_1": 2}, "'groups'"),
    (125, {"feedback": 2, "samplings": 2}, "'groups'"),
    (125, {"cf": 0}, "'groups.cf'"),
    (125, {"cf": 3}, "'groups.cf'"),
    (125, {"cf": 18}, "'groups.cf'"),
    (125, {"cf": True}, "'groups.cf'"),
    (125, {"cf": 2.0}, "'groups.cf'"),
], ids=["unit_low", "unit_high", "unit_bool", "unit_text", "no_group", "nine_groups", "groups_list",
        "name_upper", "name_digit", "name_top", "name_underscore", "name_long", "count_0", "count_odd",
        "count_high", "count_bool", "count_float"])
def test_past_limit_fails(unit, groups, parameter):
    with pytest.raises(ParameterError) as raised:
        CapArray(unit, groups)
    assert parameter in str(raised.value)
    assert "allowed" in str(raised.value)


def test_unit_error_names_both_limits():
    with pytest.raises(ParameterError) as raised:
        CapArray(2.14, STAGE2)
    assert "2.15 to 8000 fF" in str(raised.value) and "1.145 um" in str(raised.value)


@pytest.mark.parametrize("unit, groups", [
    (2.15, STAGE2),
    (8000, {"cf": 1}),
    (125, {f"g{index}": 2 for index in range(8)}),
    (125, {"feedback": 16}),
    (125, {"cf": 1, "cs": 4}),
])
def test_at_limit_passes(unit, groups):
    assert CapArray(unit, groups).name()


def test_smallest_unit_is_drawable():
    array = CapArray(2.15, STAGE2)
    assert array.side == pytest.approx(1.145)
    assert array.side ** 2 >= 1.3


# ------------------------------------------------------------------------------
# Names and shape
# ------------------------------------------------------------------------------

def test_names_use_whole_parameters():
    assert CapArray(125, STAGE1).name() == "caparray_u125_cfx2_cs1x2_cs2x2_cs3x2"
    assert CapArray(125, STAGE2).name() == "caparray_u125_cfx1_cs1x1_cs2x1_cs3x1"
    assert CapArray(2.15, {"cf": 1}).name() == "caparray_u2p15_cfx1"


def test_grid_holds_both_stages():
    assert [array.name() for array in ARRAYS] == [CapArray(125, STAGE1).name(), CapArray(125, STAGE2).name()]


@pytest.mark.parametrize("groups, rows, columns", [
    (STAGE1, 6, 6),
    (STAGE2, 4, 6),
    ({"cf": 1}, 3, 4),
    ({"cf": 1, "cs": 4}, 4, 7),
])
def test_array_has_a_dummy_ring(groups, rows, columns):
    array = CapArray(125, groups)
    assert (array.rows, array.columns) == (rows, columns)
    assert array.expects()["dummy_units"] == {"rows": rows, "columns": columns, "net": "vss"}


@pytest.mark.parametrize("groups", [STAGE1, STAGE2, {"cf": 1, "cs": 4}, {"a": 2, "b": 6}])
def test_groups_share_the_centroid(groups):
    array = CapArray(125, groups)
    placed = array.placement()
    middle = ((array.rows - 1) / 2, (array.columns - 1) / 2)
    for group, count in groups.items():
        for nets in ([group + "p", group + "n"], [group + "p"], [group + "n"]):
            if count == 1 and len(nets) == 1:
                continue
            cells = [cell for cell, (net, side) in placed.items() if net in nets]
            assert len(cells) == count * len(nets)
            assert sum(row for row, column in cells) / len(cells) == middle[0]
            assert sum(column for row, column in cells) / len(cells) == middle[1]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def instances(array):
    return [line.split() for line in array.netlist().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("groups", [STAGE1, STAGE2])
def test_netlist_units_and_dummies(groups):
    array = CapArray(125, groups)
    lines = array.netlist().splitlines()
    assert lines[1] == f".subckt {array.name()} {' '.join(array.ports())}"
    assert lines[-1] == f".ends {array.name()}"
    assert array.ports()[-3:] == ["topp", "topn", "vss"]

    found = instances(array)
    assert all(fields[3:] == ["cap_cmim", "w=9.075u", "l=9.075u"] for fields in found)
    assert "m=" not in array.netlist()
    live = Counter((fields[1], fields[2]) for fields in found if fields[0].startswith("XC"))
    expected = Counter()
    for group, count in groups.items():
        expected[("topp", group + "p")] = count
        expected[("topn", group + "n")] = count
    assert live == expected

    dummies = [fields for fields in found if fields[0].startswith("XD")]
    assert len(dummies) == 2 * (array.rows + array.columns) - 4
    assert all(fields[1:3] == ["vss", "vss"] for fields in dummies)
    assert len({fields[0] for fields in found}) == array.rows * array.columns


def test_declaration_names_the_cell_and_ring():
    found = CapArray(125, STAGE1).expects()
    assert found["cell"] == "caparray_u125_cfx2_cs1x2_cs2x2_cs3x2"
    assert found["rings"] == [{"type": "ptap", "net": "vss"}]


# ------------------------------------------------------------------------------
# Unit capacitance from the kit's model
# ------------------------------------------------------------------------------

def kit_terms():
    """cap_carea of the typical corner in fF/um2 and CJSW of cmim_core in fF/um."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    model = (models / "capacitors_mod.lib").read_text()
    core = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model, re.M | re.I).group(1)
    assert re.search(r"\bCJ\s*=\s*cap_carea\b", core, re.I)
    perimeter = float(re.search(r"\bCJSW\s*=\s*([0-9.eE+-]+)", core, re.I).group(1))
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corners, re.M | re.S).group(1)
    area = float(re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)", typical).group(1))
    return area * 1e15, perimeter * 1e15


def by_hand(side):
    area, perimeter = kit_terms()
    return area * side * side + perimeter * 2 * (side + side)


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_recorded_unit_matches_hand_calculation(name):
    side, femtofarad = RECORDED[name]
    assert femtofarad == pytest.approx(by_hand(side), rel=0.001)


def test_simulated_unit_matches_hand_calculation():
    assert SIMULATED_UNIT_FF == pytest.approx(by_hand(9.075), rel=0.001)


@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name())
def test_generator_reports_the_recorded_unit(array):
    side, femtofarad = RECORDED[array.name()]
    assert array.netlist().splitlines()[0] == f"* unit cap_cmim {side}u square, {femtofarad:.2f} fF"


def test_build_reports_each_unit_once(built):
    for array in ARRAYS:
        text = (built / "spice" / f"{array.name()}.spice").read_text()
        side, femtofarad = RECORDED[array.name()]
        assert text.count(" fF") == 1
        assert f"* unit cap_cmim {side}u square, {femtofarad:.2f} fF" in text


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_fault_patch_applies_and_says_so():
    path = ROOT / "tests" / "faults" / "cap_dummy_removed.patch"
    assert path.read_text().startswith("Deliberate test bug:")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
