# ==============================================================================
# test_tgate.py  Transmission gate parameters, netlist and hand check
# ==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from andlay.errors import ParameterError
from andlay.primitives import lookup
from andlay.primitives.tgate import TransmissionGate

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Limits, each side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("make, parameter", [
    (lambda: TransmissionGate(1.0, 0, 0.13, 1), "'ratio'"),
    (lambda: TransmissionGate(1.0, -0.5, 0.13, 1), "'ratio'"),
    (lambda: TransmissionGate(1.0, 10.005, 0.13, 1), "'ratio'"),
    (lambda: TransmissionGate(1.0, "2", 0.13, 1), "'ratio'"),
    (lambda: TransmissionGate(0.145, 2.0, 0.13, 1), "'width'"),
    (lambda: TransmissionGate(0.295, 2.0, 0.13, 2), "'width'"),
    (lambda: TransmissionGate(10.005, 0.5, 0.13, 1), "'width'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.125, 1), "'length'"),
    (lambda: TransmissionGate(1.0, 2.0, 10.005, 1), "'length'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.132, 1), "'length'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.13, 1, kind="hv"), "'kind'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.13, 1, kind="nokit"), "'kind'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.13, 0), "'fingers'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.13, 65), "'fingers'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.13, True), "'fingers'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.13, 3), "'fingers'"),
    (lambda: TransmissionGate(0.45, 2.0, 0.13, 2), "'fingers'"),
    (lambda: TransmissionGate(1.0, 2.0, 0.13, 1, pmos_fingers=0), "'pmos_fingers'"),
    (lambda: TransmissionGate(33.0, 2.0, 0.13, 4, pmos_fingers=6), "'pmos_fingers'"),
    (lambda: TransmissionGate(33.0, 2.0, 0.13, 4, pmos_fingers=7), "'pmos_fingers'"),
    (lambda: TransmissionGate(1.0, 0.14, 0.13, 1), "'pmos_fingers'"),
    (lambda: TransmissionGate(0.3, 0.95, 0.13, 1), "'pmos_fingers'"),
])
def test_past_limit_fails(make, parameter):
    with pytest.raises(ParameterError) as raised:
        make()
    assert parameter in str(raised.value)
    assert "allowed" in str(raised.value)


@pytest.mark.parametrize("make", [
    lambda: TransmissionGate(0.15, 1.0, 0.13, 1),
    lambda: TransmissionGate(0.3, 0.5, 0.13, 1),
    lambda: TransmissionGate(1.0, 10.0, 0.13, 1),
    lambda: TransmissionGate(640.0, 1.0, 10.0, 64),
    lambda: TransmissionGate(0.44, 2.0, 0.13, 2),
    lambda: TransmissionGate(33.0, 2.0, 0.13, 4, pmos_fingers=8),
])
def test_at_limit_passes(make):
    assert make().name()


def test_name_uses_whole_parameters():
    assert TransmissionGate(33.0, 2.0, 0.13, 4, 8).name() == "tgate_lv_w33_r2_l0p13_fn4_fp8"
    assert TransmissionGate(1.0, 1.5, 0.2, 1).name() == "tgate_lv_w1_r1p5_l0p2_fn1_fp1"
    assert lookup("tgate") is TransmissionGate


# ------------------------------------------------------------------------------
# Netlist and declaration
# ------------------------------------------------------------------------------

def devices(gate):
    lines = gate.netlist().strip().splitlines()
    assert lines[0] == f".subckt {gate.name()} {' '.join(gate.ports())}"
    assert lines[-1] == f".ends {gate.name()}"
    found = {}
    for line in lines[1:-1]:
        name, drain, control, source, body, model, *sizes = line.split()
        size = dict(item.split("=") for item in sizes)
        assert "m" not in size
        found[name] = (drain, control, source, body, model, size)
    return found


def micron(text):
    return float(re.fullmatch(r"([0-9.]+)u", text).group(1))


@pytest.mark.parametrize("width, ratio, fingers, pmos_fingers", [
    (33.0, 2.0, 4, 8), (16.5, 2.0, 2, 4), (1.0, 1.5, 1, 1), (6.0, 1.5, 3, 3)])
def test_netlist_from_parameters(width, ratio, fingers, pmos_fingers):
    gate = TransmissionGate(width, ratio, 0.13, fingers, pmos_fingers)
    found = devices(gate)
    assert sorted(found) == ["XDNL", "XDNR", "XDPL", "XDPR", "XMN", "XMP"]

    # main devices
    for name, control, body, model, total, count in (
            ("XMN", "en", "vss", "sg13_lv_nmos", width, fingers),
            ("XMP", "en_b", "vdd", "sg13_lv_pmos", ratio * width, pmos_fingers)):
        drain, gate_net, source, bulk, found_model, size = found[name]
        assert (drain, gate_net, source, bulk, found_model) == ("a", control, "b", body, model)
        assert micron(size["w"]) == pytest.approx(total)
        assert int(size["ng"]) == count
        assert micron(size["l"]) == pytest.approx(0.13)

    # dummies: gate and body on the rail, both diffusions on the inner neighbour's net
    for name, rail, count in (("XDNL", "vss", fingers), ("XDNR", "vss", fingers),
                              ("XDPL", "vdd", pmos_fingers), ("XDPR", "vdd", pmos_fingers)):
        drain, gate_net, source, bulk, _, size = found[name]
        assert gate_net == bulk == rail
        outer = "a" if name.endswith("L") or count % 2 == 0 else "b"
        assert drain == source == outer
        assert int(size["ng"]) == 1


def test_declaration_holds_both_rings_and_rows():
    expected = TransmissionGate(33.0, 2.0, 0.13, 4, 8).expects()
    assert expected["rings"] == [{"type": "ptap", "net": "vss"}, {"type": "ntap", "net": "vdd"}]
    assert expected["rows"] == [{"device": "n", "gates": 6, "rail": "vss"},
                                {"device": "p", "gates": 10, "rail": "vdd"}]


def test_bench_names_a_grid_cell():
    grid = tomllib.loads((ROOT / "tests/cases/tgate.toml").read_text())
    names = [TransmissionGate(**point).name() for point in grid["point"]]
    deck = (ROOT / "benches/switch.sp").read_text()
    cell = re.search(r"^xdut\s.*\s(\S+)\s*$", deck, re.M).group(1)
    assert cell in names
    gate = TransmissionGate(**grid["point"][names.index(cell)])
    assert gate.width * (1 + gate.ratio) == max(point["width"] * (1 + point["ratio"]) for point in grid["point"])


# ------------------------------------------------------------------------------
# Square-law hand check of the stage-2 gate at tt and 0.6 V
# ------------------------------------------------------------------------------

# Operating point of the two devices 1 mV apart at 0.6 V, from the switch_op deck of
# doc/switch_bench.rst, and the bench's ron_0v6_ohm at tt on the schematic.
VDS = 1e-3
OPERATING = {
    "n": {"vgs": 0.6005, "vth": 0.4780186, "gm": 5.268117e-05, "gds": 5.264952e-03},
    "p": {"vgs": 0.6005, "vth": 0.5150125, "gm": 3.423187e-05, "gds": 3.452471e-03},
}
BENCH_RON_0V6 = 114.17


def square_law(device):
    """Triode conductance k' W/L (Vgs - Vth), with k' W/L = gm / Vds."""
    point = OPERATING[device]
    return point["gm"] / VDS * (point["vgs"] - point["vth"])


def test_hand_estimate_within_factor_two_margin():
    estimate = 1 / (square_law("n") + square_law("p"))
    assert 0.8 < estimate / BENCH_RON_0V6 < 1.25
    for device in "np":
        assert 0.7 < square_law(device) / OPERATING[device]["gds"] < 1.43
    assert 1 / (OPERATING["n"]["gds"] + OPERATING["p"]["gds"]) == pytest.approx(BENCH_RON_0V6, rel=0.01)
