# ==============================================================================
# test_benches.py  Bench arithmetic on cells of known answer
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = Path(__file__).resolve().parent / "cases" / "benches"

FIGURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Deck assembly and run
# ------------------------------------------------------------------------------

def assemble(bench, cell, values, vdd):
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    lines = [title, f".param vdd = {vdd!r}"]
    lines += [f".param {name} = {value!r}" for name, value in values.items()]
    lines += [cell, body]
    return "\n".join(lines)


def simulate(folder, bench, cell, values, vdd=1.2):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH; the bench cannot run")
    deck = folder / f"{bench}.sp"
    deck.write_text(assemble(bench, cell, values, vdd))
    result = subprocess.run([program, "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)

    figures = {}
    for name, text in FIGURE.findall(result.stdout):
        try:
            figures[name] = float(text)
        except ValueError:
            pass
    return result.returncode, figures, result.stdout + result.stderr


def measure(folder, bench, cell, values, names, vdd=1.2):
    code, figures, log = simulate(folder, bench, cell, values, vdd)
    if code != 0:
        pytest.fail(f"ngspice exited with {code} on the {bench} bench:\n{log[-3000:]}")
    missing = [name for name in names if name not in figures]
    if missing:
        pytest.fail(f"the {bench} bench printed no {', '.join(missing)}:\n{log[-3000:]}")
    return figures


def cell(name):
    return (CELLS / name).read_text()


def one_port_short(text):
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            line = line.rsplit(None, 1)[0]
        lines.append(line)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Pair offset
# ------------------------------------------------------------------------------

ITAIL = 175e-6
VCMI  = 0.30
SPAN  = 0.1

PAIR = {"gm": 1e-3, "vt_a": 0.40, "vt_b": 0.40}


@pytest.mark.parametrize("vt_a, vt_b", [
    (0.400, 0.403),
    (0.403, 0.400),
    (0.400, 0.490),
    (0.490, 0.400),
])
def test_pair_offset(tmp_path, vt_a, vt_b):
    values = dict(PAIR, vt_a=vt_a, vt_b=vt_b)
    figures = measure(tmp_path, "pair", cell("pair_vccs.sp"), values,
                      ["offset_mv", "vs_v", "ida_ua", "idb_ua"])

    assert figures["offset_mv"] == pytest.approx(1000*(vt_a - vt_b), rel=1e-3, abs=1e-3)
    assert figures["ida_ua"] == pytest.approx(1e6*ITAIL/2, rel=1e-3)
    assert figures["idb_ua"] == pytest.approx(1e6*ITAIL/2, rel=1e-3)
    assert figures["vs_v"] == pytest.approx(VCMI + vt_a + ITAIL/2/values["gm"], abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_pair_offset_past_clamp(tmp_path, sign):
    # An offset past the clamp of gb must still read at least the clamp, with its
    # own sign. At the default reltol the operating point can settle with gb up to
    # about 10 mV outside the clamp, so no tighter reading is asked for.
    values = dict(PAIR, vt_a=0.40 + sign*0.11, vt_b=0.40)
    figures = measure(tmp_path, "pair", cell("pair_vccs.sp"), values, ["offset_mv"])

    assert sign*figures["offset_mv"] > 1000*SPAN - 0.1


# ------------------------------------------------------------------------------
# Mirror ratio and output resistance
# ------------------------------------------------------------------------------

IREF   = 55e-6
RATIO  = 4
TARGET = 0.20

MIRROR = {"mirror_error": 0.0, "rout": 50e6, "fold_gain": 0.85}


@pytest.mark.parametrize("error, rout, vdd", [
    (0.004, 50e6, 1.2),
    (-0.004, 50e6, 1.2),
    (0.004, 50e6, 1.08),
    (-0.004, 50e6, 1.08),
    (0.0101, 50e6, 1.2),
    (0.0, 0.99e6, 1.2),
])
def test_mirror(tmp_path, error, rout, vdd):
    values = dict(MIRROR, mirror_error=error, rout=rout)
    figures = measure(tmp_path, "mirror", cell("mirror_vccs.sp"), values,
                      ["ratio_err_pct", "iout_ua", "vcas_v", "fold_v", "rout_mohm"], vdd)

    # output resistance to vss adds its DC current at vout = vdd/2
    iout = RATIO*(1 + error)*IREF + vdd/2/rout
    assert figures["ratio_err_pct"] == pytest.approx(100*(iout/(RATIO*IREF) - 1), abs=1e-4)
    assert figures["iout_ua"] == pytest.approx(1e6*iout, rel=1e-5)
    assert figures["rout_mohm"] == pytest.approx(rout/1e6, rel=1e-4)

    assert figures["fold_v"] == pytest.approx(TARGET, abs=1e-5)
    assert figures["vcas_v"] == pytest.approx(TARGET/values["fold_gain"], abs=1e-5)


def test_mirror_without_fold_node_fails(tmp_path):
    code, figures, _ = simulate(tmp_path, "mirror", cell("mirror_no_fold.sp"), MIRROR)
    assert code != 0 or "ratio_err_pct" not in figures


# ------------------------------------------------------------------------------
# Switch on-resistance
# ------------------------------------------------------------------------------

SWEEP_START   = 0.3
SWEEP_STOP    = 0.9
RON_TOLERANCE = 2e-3

SWITCH = {"r_floor": 40.0, "r_peak": 25.0, "v_peak": 0.6, "v_width": 0.04}


def resistance(values, signal):
    offset = (signal - values["v_peak"])/values["v_width"]
    return values["r_floor"] + values["r_peak"]*math.exp(-offset**2)


@pytest.mark.parametrize("v_peak", [0.35, 0.85, 0.6, 0.25, 0.95])
def test_switch_peak(tmp_path, v_peak):
    values = dict(SWITCH, v_peak=v_peak)
    figures = measure(tmp_path, "switch", cell("switch_peak.sp"), values,
                      ["ron_max_ohm", "ron_peak_v", "ron_0v3_ohm", "ron_0v6_ohm", "ron_0v9_ohm"])

    # A sweep point is only solved to the default reltol, so a reading may sit up to
    # 0.1 % off. The peak is kept narrow enough that its neighbours are 0.6 % lower.
    at = min(max(v_peak, SWEEP_START), SWEEP_STOP)
    assert figures["ron_max_ohm"] == pytest.approx(resistance(values, at), rel=RON_TOLERANCE)
    assert figures["ron_peak_v"] == pytest.approx(at, abs=1e-4)

    assert figures["ron_0v3_ohm"] == pytest.approx(resistance(values, 0.3), rel=RON_TOLERANCE)
    assert figures["ron_0v6_ohm"] == pytest.approx(resistance(values, 0.6), rel=RON_TOLERANCE)
    assert figures["ron_0v9_ohm"] == pytest.approx(resistance(values, 0.9), rel=RON_TOLERANCE)


def test_switch_flat(tmp_path):
    figures = measure(tmp_path, "switch", cell("switch_flat.sp"), {"r_flat": 47.0},
                      ["ron_max_ohm", "ron_peak_v", "ron_0v3_ohm", "ron_0v6_ohm", "ron_0v9_ohm"])

    for name in ["ron_max_ohm", "ron_0v3_ohm", "ron_0v6_ohm", "ron_0v9_ohm"]:
        assert figures[name] == pytest.approx(47.0, rel=RON_TOLERANCE)
    assert SWEEP_START <= figures["ron_peak_v"] <= SWEEP_STOP


# ------------------------------------------------------------------------------
# Capacitor ratio and unit
# ------------------------------------------------------------------------------

GROUPS = ["cfp", "cs1p", "cs2p", "cs3p", "cfn", "cs1n", "cs2n", "cs3n"]

CAP = {f"cap_a_{group}": 250e-15 for group in GROUPS}
CAP.update({f"cap_b_{group}": 125e-15 for group in GROUPS})


def ratio_ppm(values, side):
    sampling = sum(values[f"cap_a_cs{index}{side}"] for index in (1, 2, 3))
    return 1e6*(sampling/(3*values[f"cap_a_cf{side}"]) - 1)


# Values sit on six significant digits, clear of the bench's own rounding.
@pytest.mark.parametrize("changes", [
    {"cap_a_cs1p": 250.15e-15, "cap_a_cs1n": 249.955e-15},
    {"cap_a_cs1p": 249.955e-15, "cap_a_cs1n": 250.15e-15},
    {"cap_a_cs1p": 249.85e-15, "cap_a_cs1n": 250.045e-15},
    {"cap_a_cs1p": 250.045e-15, "cap_a_cs1n": 249.85e-15},
    {"cap_a_cfp": 249.95e-15, "cap_a_cs2n": 250.015e-15},
], ids=["p_high", "n_high", "p_low", "n_low", "p_feedback"])
def test_cap_ratio(tmp_path, changes):
    values = dict(CAP, **changes)
    figures = measure(tmp_path, "cap", cell("cap_ideal.sp"), values,
                      ["ratio_err_ppm", "ratio_p_ppm", "ratio_n_ppm", "cf_ff", "cs_ff"])

    p_side = ratio_ppm(values, "p")
    n_side = ratio_ppm(values, "n")
    assert figures["ratio_p_ppm"] == pytest.approx(p_side, abs=0.1)
    assert figures["ratio_n_ppm"] == pytest.approx(n_side, abs=0.1)
    assert figures["ratio_err_ppm"] == pytest.approx(max(abs(p_side), abs(n_side)), abs=0.1)

    sampling = sum(values[f"cap_a_cs{index}p"] for index in (1, 2, 3))
    assert figures["cf_ff"] == pytest.approx(1e15*values["cap_a_cfp"], rel=1e-5)
    assert figures["cs_ff"] == pytest.approx(1e15*sampling, rel=1e-5)


def test_cap_ratio_resolution(tmp_path):
    values = dict(CAP, cap_a_cfp=250.0004999e-15)
    values.update({f"cap_a_cs{index}p": 250.0016e-15 for index in (1, 2, 3)})
    figures = measure(tmp_path, "cap", cell("cap_ideal.sp"), values,
                      ["ratio_err_ppm", "ratio_p_ppm"])

    assert figures["ratio_p_ppm"] == pytest.approx(ratio_ppm(values, "p"), abs=1)
    assert figures["ratio_err_ppm"] == pytest.approx(ratio_ppm(values, "p"), abs=1)


@pytest.mark.parametrize("changes", [
    {"cap_b_cfp": 126e-15},
    {"cap_b_cfp": 124e-15},
    {"cap_b_cs2n": 126e-15},
], ids=["unit_high", "unit_low", "other_high"])
def test_cap_unit(tmp_path, changes):
    values = dict(CAP, **changes)
    figures = measure(tmp_path, "cap", cell("cap_ideal.sp"), values,
                      ["unit_err_pct", "unit_ff", "mean_ff"])

    mean = sum(values[f"cap_b_{group}"] for group in GROUPS)/8
    assert figures["unit_err_pct"] == pytest.approx(100*(values["cap_b_cfp"]/mean - 1), abs=1e-4)
    assert figures["unit_ff"] == pytest.approx(1e15*values["cap_b_cfp"], rel=1e-5)
    assert figures["mean_ff"] == pytest.approx(1e15*mean, rel=1e-5)


# ------------------------------------------------------------------------------
# Garbled cells
# ------------------------------------------------------------------------------

BENCH_CASES = [
    ("pair", "pair_vccs.sp", PAIR, "offset_mv"),
    ("mirror", "mirror_vccs.sp", MIRROR, "ratio_err_pct"),
    ("switch", "switch_peak.sp", SWITCH, "ron_max_ohm"),
    ("cap", "cap_ideal.sp", CAP, "ratio_err_ppm"),
]


@pytest.mark.parametrize("bench, name, values, figure", BENCH_CASES,
                         ids=[case[0] for case in BENCH_CASES])
def test_missing_cell_fails(tmp_path, bench, name, values, figure):
    code, figures, _ = simulate(tmp_path, bench, "", values)
    assert code != 0 or figure not in figures


@pytest.mark.parametrize("bench, name, values, figure", BENCH_CASES,
                         ids=[case[0] for case in BENCH_CASES])
def test_port_short_fails(tmp_path, bench, name, values, figure):
    code, figures, _ = simulate(tmp_path, bench, one_port_short(cell(name)), values)
    assert code != 0 or figure not in figures
