# ==============================================================================
# test_switch_load.py  OTA-side capacitance of the transmission gates
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from andlay.primitives.tgate import TransmissionGate
from andlay.sizing import switch_load
from andlay.sizing.switch_load import SwitchLoadError, gate_capacitance

FEEDBACK = TransmissionGate(30.0, 1.75, 0.13, 3, 7)


@pytest.fixture
def spice(tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / f"{FEEDBACK.name()}.spice").write_text(FEEDBACK.netlist())
    return folder


# ------------------------------------------------------------------------------
# Hand check against the devices' own capacitances
# ------------------------------------------------------------------------------

def terminals_on_a(netlist):
    """(instance, model, parameters) for each device terminal wired to a."""
    found = []
    for line in netlist.splitlines():
        if not line.startswith("X"):
            continue
        name, drain, _, source, _, model = line.split()[:6]
        if drain == "a":
            found.append((name, model, ("cjd", "cgdol")))
        if source == "a":
            found.append((name, model, ("cjs", "cgsol")))
    return found


def operating_capacitance(folder, gate, corner_name):
    """Sum of junction and overlap capacitances on a of the off gate, from .op."""
    point = switch_load.corner(corner_name)
    library, model = switch_load.kit()
    netlist = folder / f"{gate.name()}.spice"
    vdd = point["vdd"]

    terms = terminals_on_a(gate.netlist())
    probes = [f"@n.xdut.{name.lower()}.n{device}[{parameter}]"
              for name, device, parameters in terms for parameter in parameters]
    lines = [f"op_check  junction and overlap capacitance of {gate.name()} on a",
             f".lib {library} mos_{point['process']}",
             f".include {netlist}",
             f".temp {point['temp']:g}",
             f"vsupply  vdd   0     {vdd:g}",
             f"va       a     0     {vdd / 2:g}",
             f"vb       b     0     {vdd / 2:g}",
             "ven      en    0     0",
             f"venb     en_b  0     {vdd:g}",
             f"xdut     a b en en_b 0 vdd  {gate.name()}",
             ".control",
             f"pre_osdi {model}",
             "set num_threads=1",
             "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += [".endc", ".end", ""]
    deck = folder / "op_check.sp"
    deck.write_text("\n".join(lines))

    result = subprocess.run([shutil.which("ngspice"), "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    values = dict(re.findall(r"^(@\S+) = (\S+)$", result.stdout, re.MULTILINE))
    missing = [probe for probe in probes if probe not in values]
    assert result.returncode == 0 and not missing, result.stdout[-2000:] + result.stderr[-2000:]
    return 1e15 * sum(float(values[probe]) for probe in probes)


def test_off_capacitance_matches_operating_point(spice):
    # Off, with b held, a sees only junctions and gate overlaps; the channel terms
    # of an off device are below 1e-26 F.
    measured = gate_capacitance(FEEDBACK.name(), "off", "tt", spice)
    expected = operating_capacitance(spice, FEEDBACK, "tt")
    assert measured == pytest.approx(expected, rel=0.01)


def test_on_capacitance_adds_the_channel(spice):
    on = gate_capacitance(FEEDBACK.name(), "on", "tt", spice)
    off = gate_capacitance(FEEDBACK.name(), "off", "tt", spice)
    assert 1.5 * off < on < 4 * off


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_cell_file_fails(spice):
    with pytest.raises(SwitchLoadError, match="not found"):
        gate_capacitance("tgate_lv_w2_r1_l0p13_fn1_fp1", "on", "tt", spice)


def test_cell_file_without_its_subcircuit_fails(spice):
    (spice / "tgate_other.spice").write_text(FEEDBACK.netlist())
    with pytest.raises(SwitchLoadError, match="holds no subcircuit tgate_other"):
        gate_capacitance("tgate_other", "on", "tt", spice)


def test_failed_run_fails(spice):
    text = FEEDBACK.netlist().replace("sg13_lv_nmos", "nokit_nmos")
    (spice / f"{FEEDBACK.name()}.spice").write_text(text)
    with pytest.raises(SwitchLoadError, match="ngspice"):
        gate_capacitance(FEEDBACK.name(), "off", "tt", spice)


@pytest.mark.parametrize("state, corner_name, message", [
    ("closed", "tt", "state 'closed'"),
    ("on", "sf_cold_lo", "no corner named 'sf_cold_lo'"),
])
def test_unknown_state_or_corner_fails(spice, state, corner_name, message):
    with pytest.raises(SwitchLoadError, match=message):
        gate_capacitance(FEEDBACK.name(), state, corner_name, spice)


def test_missing_limits_file_fails(spice, tmp_path):
    with pytest.raises(SwitchLoadError, match="limits file"):
        gate_capacitance(FEEDBACK.name(), "on", "tt", spice, limits=tmp_path / "none.toml")


def test_missing_kit_fails(spice, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SwitchLoadError, match="PDK_ROOT"):
        gate_capacitance(FEEDBACK.name(), "on", "tt", spice)


# ------------------------------------------------------------------------------
# Output of a run that exits cleanly
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stdout, message", [
    ("", "0 cap_ff lines"),
    ("cap_ff = 12.5\ncap_ff = 12.5\n", "2 cap_ff lines"),
    ("cap_ff = 12,5\n", "unreadable"),
    ("cap_ff = -3.2\n", "not a capacitance"),
    ("cap_ff = 0\n", "not a capacitance"),
    ("cap_ff = nan\n", "not a capacitance"),
])
def test_unusable_output_fails(spice, monkeypatch, stdout, message):
    def fake_run(*arguments, **options):
        return subprocess.CompletedProcess(arguments, 0, stdout, "")

    monkeypatch.setattr(switch_load.subprocess, "run", fake_run)
    with pytest.raises(SwitchLoadError, match=message):
        gate_capacitance(FEEDBACK.name(), "on", "tt", spice)


def test_smallest_output_passes(spice, monkeypatch):
    def fake_run(*arguments, **options):
        return subprocess.CompletedProcess(arguments, 0, "cap_ff = 1e-3\n", "")

    monkeypatch.setattr(switch_load.subprocess, "run", fake_run)
    assert gate_capacitance(FEEDBACK.name(), "on", "tt", spice) == pytest.approx(1e-3)
