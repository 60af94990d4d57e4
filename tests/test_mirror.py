# ==============================================================================
# test_mirror.py  Cascode mirror parameters, netlist and hand check
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from andlay.errors import ParameterError
from andlay.primitives import lookup
from andlay.primitives.mirror import CascodeMirror, unit_order

ROOT = Path(__file__).resolve().parents[1]


def devices(netlist):
    """Instance lines as (name, drain, gate, source, bulk, model, sizes)."""
    found = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, bulk, model, *sizes = line.split()
            found.append((name, drain, gate, source, bulk, model,
                          dict(size.split("=") for size in sizes)))
    return found


def microns(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------------------
# Limits, each side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parameters, parameter", [
    (("n", 0.145, 1.0, 1.0, 4, 4), "'w'"),
    (("n", 5.0, 0.125, 1.0, 4, 4), "'l'"),
    (("n", 5.0, 1.0, 0.125, 4, 4), "'cascode_l'"),
    (("n", 5.0, 1.0, 10.005, 4, 4), "'cascode_l'"),
    (("nokit", 5.0, 1.0, 1.0, 4, 4), "'kind'"),
    (("n", 5.0, 1.0, 1.0, 0, 4), "'ratio'"),
    (("n", 5.0, 1.0, 1.0, -1, 4), "'ratio'"),
    (("n", 5.0, 1.0, 1.0, 2.5, 4), "'ratio'"),
    (("n", 5.0, 1.0, 1.0, 4.0, 4), "'ratio'"),
    (("n", 5.0, 1.0, 1.0, 17, 2), "'ratio'"),
    (("n", 5.0, 1.0, 1.0, 4, 0), "'fingers'"),
    (("n", 5.0, 1.0, 1.0, 4, 3), "'fingers'"),
    (("n", 5.0, 1.0, 1.0, 4, 14), "'fingers'"),
    (("n", 5.0, 1.0, 1.0, 1, 34), "'fingers'"),
    (("n", 5.0, 1.0, 1.0, 1, 2), "'fingers'"),
    (("p", 5.0, 1.0, 1.0, 3, 6), "'fingers'"),
])
def test_past_limit_fails(parameters, parameter):
    with pytest.raises(ParameterError) as raised:
        CascodeMirror(*parameters)
    assert parameter in str(raised.value)
    assert "allowed" in str(raised.value)


@pytest.mark.parametrize("parameters", [
    ("n", 0.15, 0.13, 0.13, 1, 4),
    ("p", 10.0, 10.0, 10.0, 1, 32),
    ("n", 1.0, 1.0, 1.0, 16, 2),
    ("n", 1.0, 1.0, 1.0, 4, 12),
    ("p", 1.0, 1.0, 1.0, 3, 4),
    ("p", 1.0, 1.0, 1.0, 2, 2),
])
def test_at_limit_passes(parameters):
    assert CascodeMirror(*parameters).name()


def test_name_uses_whole_parameters():
    assert CascodeMirror("n", 5.0, 1.0, 1.0, 4, 4).name() == "mirror_n_w5_l1_lc1_r4_f4"
    assert CascodeMirror("p", 4.0, 0.5, 0.5, 2, 4).name() == "mirror_p_w4_l0p5_lc0p5_r2_f4"


def test_found_by_module_name():
    assert lookup("mirror") is CascodeMirror


def test_grid_points_build():
    grid = tomllib.loads((ROOT / "tests/cases/mirror.toml").read_text())
    assert grid["primitive"] == "mirror"
    names = [CascodeMirror(**point).name() for point in grid["point"]]
    assert "mirror_n_w5_l1_lc1_r4_f4" in names
    assert any(name.startswith("mirror_p_") for name in names)


# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference, output", [(1, 4), (2, 8), (2, 2), (2, 6), (1, 2), (4, 12), (3, 6), (16, 16)])
def test_unit_order_is_common_centroid(reference, output):
    order = unit_order(reference, output)
    assert order.count("r") == reference and order.count("o") == output
    assert order == order[::-1]


def test_sink_order():
    assert CascodeMirror("n", 5.0, 1.0, 1.0, 4, 4).units() == "oorooooroo"
    assert CascodeMirror("n", 0.5, 0.13, 0.13, 1, 4).units() == "roor"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, rail, model", [("n", "vss", "sg13_lv_nmos"), ("p", "vdd", "sg13_lv_pmos")])
def test_netlist_ports_and_devices(kind, rail, model):
    mirror = CascodeMirror(kind, 5.0, 1.0, 0.5, 4, 4)
    netlist = mirror.netlist()
    assert netlist.splitlines()[0] == f".subckt {mirror.name()} iref out vcas {rail}"
    assert mirror.ports() == ["iref", "out", "vcas", rail]
    assert netlist.splitlines()[-1] == f".ends {mirror.name()}"

    found = {name: rest for name, *rest in devices(netlist)}
    assert found["XREF"][:4] == ["ref_mid", "iref", rail, rail]
    assert found["XOUT"][:4] == ["out_mid", "iref", rail, rail]
    assert found["XREF_CAS"][:4] == ["iref", "vcas", "ref_mid", rail]
    assert found["XOUT_CAS"][:4] == ["out", "vcas", "out_mid", rail]
    assert {rest[4] for rest in found.values()} == {model}

    assert found["XREF"][5] == {"w": "20u", "l": "1u", "ng": "4"}
    assert found["XOUT"][5] == {"w": "80u", "l": "1u", "ng": "16"}
    assert found["XREF_CAS"][5] == {"w": "20u", "l": "0.5u", "ng": "4"}
    assert found["XOUT_CAS"][5] == {"w": "80u", "l": "0.5u", "ng": "16"}


def test_netlist_dummies_match_rows():
    mirror = CascodeMirror("n", 5.0, 1.0, 1.0, 4, 4)
    found = devices(mirror.netlist())
    dummies = [device for device in found if device[2] == "vss"]
    assert len(found) == 4 + len(dummies)

    # two end dummies a row, one more in the cascode row wherever the unit changes
    changes = sum(1 for left, right in zip(mirror.units(), mirror.units()[1:]) if left != right)
    assert len(dummies) == 4 + changes == 8
    assert all(device[4] == "vss" and device[6] == {"w": "5u", "l": "1u", "ng": "1"} for device in dummies)

    # every finger and dummy is one gate of a declared row
    rows = mirror.expects()["rows"]
    fingers = sum(int(device[6]["ng"]) for device in found if device[2] != "vss")
    assert sum(row["gates"] for row in rows) == fingers + len(dummies)
    assert [row["gates"] for row in rows] == [2 * 10 + 2, 2 * 10 + 2 + changes]
    assert mirror.expects()["rings"] == [{"type": "ptap", "net": "vss"}]


# ------------------------------------------------------------------------------
# Output resistance against a hand calculation
# ------------------------------------------------------------------------------

# Operating point of the schematic of mirror_n_w5_l1_lc1_r4_f4 at tt with the bench bias
# (vcas 0.57742 V, out 0.6 V), and the bench's rout_mohm at tt (doc/mirror_bench.rst).
GM_CASCODE = 2.8456e-3
GMB_CASCODE = 3.2802e-4
GDS_CASCODE = 1.1186e-4
GDS_MIRROR = 1.4951e-4
ROUT_BENCH = 0.20539e6


def test_output_resistance_hand_check():
    simple = GM_CASCODE / (GDS_CASCODE * GDS_MIRROR)
    assert 0.75 < simple / ROUT_BENCH < 1.0

    # with the body effect and both output resistances, the product meets the bench within 3%
    full = (GM_CASCODE + GMB_CASCODE + GDS_CASCODE) / (GDS_CASCODE * GDS_MIRROR) + 1 / GDS_MIRROR
    assert abs(full / ROUT_BENCH - 1) < 0.03
