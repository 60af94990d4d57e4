# ==============================================================================
# test_control.py  Control logic under Icarus and through d_cosim
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODEL = ROOT / "build" / "rtl" / "control.so"
DECK = Path(__file__).resolve().parent / "cases" / "control_cosim.sp"
PHASE_SWAP = Path(__file__).resolve().parent / "faults" / "phase_swap.patch"

FIGURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)
LOAD_FAILURE = "failed to load simulation binary"

TICK       = 2.5e-9
TICKS      = 40
PERIOD     = TICKS * TICK
FIRST_EDGE = 12.5e-9
LATENCY    = 0.1e-9
TOLERANCE  = 2e-12

# ticks in which each phase is high, as in the phase table of the plan
HIGH = {
    "phia_e": range(0, 18),
    "phia":   range(0, 19),
    "phib_e": range(20, 38),
    "phib":   range(20, 39),
    "mode2":  range(19, 39),
}
SIGNALS = ["phia_e", "phia", "phib_e", "phib", "mode1", "mode2",
           "phia_e_b", "phia_b", "phib_e_b", "phib_b", "mode1_b", "mode2_b"]


# ------------------------------------------------------------------------------
# Expected edges
# ------------------------------------------------------------------------------

def level(name, tick):
    base = name[:-2] if name.endswith("_b") else name
    if base == "mode1":
        high = tick % TICKS not in HIGH["mode2"]
    else:
        high = tick % TICKS in HIGH[base]
    return high != name.endswith("_b")


def expected_edges(name):
    """Tick of the first two rises and falls of one output, None for a rise out of reset."""
    previous = level(name, TICKS - 1)
    edges = {"rise": [None] if previous else [], "fall": []}
    for tick in range(3 * TICKS):
        now = level(name, tick)
        if now != previous:
            edges["rise" if now else "fall"].append(tick)
        previous = now
    return {f"{name}_{kind}{index + 1}": ticks[index]
            for kind, ticks in edges.items() for index in range(2)}


EXPECTED = {key: tick for name in SIGNALS for key, tick in expected_edges(name).items()}


# ------------------------------------------------------------------------------
# Reading and judging the deck's output
# ------------------------------------------------------------------------------

def read_edges(output):
    if LOAD_FAILURE in output:
        line = next(line for line in output.splitlines() if LOAD_FAILURE in line)
        raise ValueError(f"ngspice did not load the control model: {line.strip()}")
    values = {}
    for name, text in FIGURE.findall(output):
        if name not in EXPECTED:
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"unreadable value {text!r} of {name} in the ngspice output") from None
    missing = [name for name in EXPECTED if name not in values]
    if missing:
        raise ValueError(f"no measurement of {', '.join(missing)} in the ngspice output")
    return values


def compare(edges):
    """Every way in which the measured edges depart from the phase table."""
    problems = []
    start = edges["phia_e_rise1"] - FIRST_EDGE
    if not 0 < start < LATENCY:
        problems.append(f"phia_e rises {start * 1e9:.3f} ns after the first clock edge, "
                        f"not within {LATENCY * 1e9:.1f} ns")

    # every edge at its tick
    for key, tick in EXPECTED.items():
        measured = edges[key]
        if tick is None:
            if not 0 <= measured < FIRST_EDGE:
                problems.append(f"{key} at {measured * 1e9:.3f} ns, not during reset")
            continue
        wanted = FIRST_EDGE + start + tick * TICK
        if abs(measured - wanted) > TOLERANCE:
            problems.append(f"{key} at {measured * 1e9:.4f} ns, the table puts it at "
                            f"{wanted * 1e9:.4f} ns (tick {tick})")

    # period, early phases and mode changes
    for name in ("phia_e", "phia", "phib_e", "phib"):
        period = edges[f"{name}_rise2"] - edges[f"{name}_rise1"]
        if abs(period - PERIOD) > TOLERANCE:
            problems.append(f"{name} repeats after {period * 1e9:.4f} ns, not 100 ns")
    for phase in ("phia", "phib"):
        lead = edges[f"{phase}_fall1"] - edges[f"{phase}_e_fall1"]
        if abs(lead - TICK) > TOLERANCE:
            problems.append(f"{phase}_e falls {lead * 1e9:.4f} ns before {phase}, not 2.5 ns")
        if abs(edges[f"{phase}_rise1"] - edges[f"{phase}_e_rise1"]) > TOLERANCE:
            problems.append(f"{phase}_e and {phase} do not rise together")
    gaps = [("mode1_fall1", "phia_fall1", "phib_e_rise1"),
            ("mode1_rise2", "phib_fall1", "phia_e_rise2")]
    for key, opens, closes in gaps:
        if not edges[opens] - TOLERANCE <= edges[key] <= edges[closes] + TOLERANCE:
            problems.append(f"{key} at {edges[key] * 1e9:.4f} ns lies outside the gap "
                            f"{edges[opens] * 1e9:.4f} to {edges[closes] * 1e9:.4f} ns")
    return problems


def ideal_edges():
    start = FIRST_EDGE + 37e-12
    return {key: 36e-12 if tick is None else start + tick * TICK for key, tick in EXPECTED.items()}


def printed(edges):
    return "\n".join(f"{key:<20}=  {value:.6e}" for key, value in edges.items()) + "\n"


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def program(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the control logic cannot be tested")
    return path


def run_testbench(folder, design):
    image = folder / "control_tb.vvp"
    compiled = subprocess.run([program("iverilog"), "-g2012", "-o", str(image),
                               str(RTL / "control_tb.v"), str(design)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        return compiled
    return subprocess.run([program("vvp"), "-n", str(image)], capture_output=True, text=True,
                          timeout=120)


MUTATIONS = {
    "modes_exchanged": [
        ("mode1    <= !stage2;", "mode1    <= stage2;"),
        ("mode1_b  <= stage2;", "mode1_b  <= !stage2;"),
        ("mode2    <= stage2;", "mode2    <= !stage2;"),
        ("mode2_b  <= !stage2;", "mode2_b  <= stage2;"),
    ],
    "early_falls_with_late": [
        ("wire a_early = next <= 6'd17;", "wire a_early = next <= 6'd18;"),
    ],
    "phib_overlaps_phia": [
        ("wire b_late  = next >= 6'd20", "wire b_late  = next >= 6'd18"),
    ],
    "module_renamed": [
        ("module control (", "module phases ("),
    ],
}


def mutated(folder, name):
    text = (RTL / "control.v").read_text()
    for old, new in MUTATIONS[name]:
        if text.count(old) != 1:
            pytest.fail(f"mutation {name} no longer matches rtl/control.v: {old!r}")
        text = text.replace(old, new)
    design = folder / "control.v"
    design.write_text(text)
    return design


def test_testbench_passes(tmp_path):
    result = run_testbench(tmp_path, RTL / "control.v")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "control_tb: PASS" in result.stdout


@pytest.mark.parametrize("name", ["modes_exchanged", "early_falls_with_late", "phib_overlaps_phia"])
def test_testbench_fails_on_wrong_logic(tmp_path, name):
    result = run_testbench(tmp_path, mutated(tmp_path, name))
    assert result.returncode != 0
    assert "control_tb: FAIL" in result.stdout


def test_testbench_fails_on_design_without_module(tmp_path):
    result = run_testbench(tmp_path, mutated(tmp_path, "module_renamed"))
    assert result.returncode != 0
    assert "control" in result.stdout + result.stderr


def test_phase_swap_patch_fails_testbench(tmp_path):
    lines = PHASE_SWAP.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    shutil.copytree(RTL, tmp_path / "rtl")
    applied = subprocess.run([program("patch"), "-p1", "-i", str(PHASE_SWAP)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = run_testbench(tmp_path, tmp_path / "rtl" / "control.v")
    assert result.returncode != 0
    assert "control_tb: FAIL" in result.stdout


# ------------------------------------------------------------------------------
# Judging edges
# ------------------------------------------------------------------------------

def test_table_edges_pass():
    assert compare(read_edges(printed(ideal_edges()))) == []


@pytest.mark.parametrize("shift, caught", [(1.5 * TOLERANCE, True), (-1.5 * TOLERANCE, True),
                                           (0.5 * TOLERANCE, False)])
def test_edge_just_past_tolerance(shift, caught):
    edges = ideal_edges()
    edges["phia_e_fall2"] += shift
    problems = compare(edges)
    assert len(problems) == caught
    assert all("phia_e_fall2" in problem for problem in problems)


def test_exchanged_modes_are_caught():
    edges = ideal_edges()
    for kind in ("rise1", "fall1", "rise2", "fall2"):
        edges[f"mode1_{kind}"], edges[f"mode2_{kind}"] = edges[f"mode2_{kind}"], edges[f"mode1_{kind}"]
    assert any("mode1_fall1" in problem for problem in compare(edges))


@pytest.mark.parametrize("start, caught", [(LATENCY + 1e-12, True), (LATENCY - 1e-12, False),
                                           (1e-12, False), (-1e-12, True)])
def test_start_just_past_latency(start, caught):
    edges = {key: value if EXPECTED[key] is None else value - 37e-12 + start
             for key, value in ideal_edges().items()}
    problems = compare(edges)
    assert len(problems) == caught
    assert all("after the first clock edge" in problem for problem in problems)


def test_mode_change_before_gap_is_caught():
    edges = ideal_edges()
    edges["mode1_fall1"] -= 1.5 * TOLERANCE
    assert any("outside the gap" in problem for problem in compare(edges))


def test_missing_measurement_fails():
    output = printed(ideal_edges()).replace("mode2_b_fall2", "mode2_b_fallx")
    with pytest.raises(ValueError, match="no measurement of mode2_b_fall2"):
        read_edges(output)


def test_garbled_value_fails():
    output = printed(ideal_edges()).replace("=  1.2537", "=  x1.2537", 1)
    with pytest.raises(ValueError, match="unreadable value"):
        read_edges(output)


# ------------------------------------------------------------------------------
# ngspice through d_cosim
# ------------------------------------------------------------------------------

def run_deck(folder, root):
    """The deck with $ROOT replaced as signoff replaces it, in a folder of its own."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", str(root)))
    result = subprocess.run([program("ngspice"), "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr, result.returncode


def test_cosim_edges_follow_table(tmp_path):
    if not MODEL.is_file():
        pytest.fail(f"{MODEL.relative_to(ROOT)} is missing; run make rtl first")
    output, status = run_deck(tmp_path, ROOT)
    assert status == 0, output
    problems = compare(read_edges(output))
    assert problems == [], "\n".join(problems)


def test_cosim_without_model_fails(tmp_path):
    output, _ = run_deck(tmp_path, tmp_path)
    with pytest.raises(ValueError, match="did not load the control model"):
        read_edges(output)
