# ==============================================================================
# test_sizing.py  Load model and OTA sizing checks
# ==============================================================================

import math
import os
from pathlib import Path

import pytest

from andlay.sizing import load, ota
from andlay.sizing.devices import Corner, SizingError, corners

CASES = Path(__file__).resolve().parent / "cases" / "sizing"


# ------------------------------------------------------------------------------
# Wiring of an extracted array
# ------------------------------------------------------------------------------

def test_wiring_counts_outside_couplings_and_doubles_the_opposite_side():
    text = (CASES / "array_wiring.spice").read_text()
    # ap-bp is inside the group; vss 4 + 6, top 3, and an twice
    assert load.wiring(text, ("ap", "bp"), ("an", "bn")) == pytest.approx(4 + 6 + 3 + 2 * 1)
    assert load.wiring(text, ("an",), ("ap",)) == pytest.approx(100 + 2 * 1)


def test_wiring_of_a_missing_net_fails():
    text = (CASES / "array_wiring.spice").read_text()
    with pytest.raises(SizingError, match="no capacitor touches cp"):
        load.wiring(text, ("ap", "cp"))


def test_wiring_with_a_garbled_value_fails():
    with pytest.raises(SizingError, match="unreadable capacitance"):
        load.wiring("Cw0 ap vss fourf\n", ("ap",))
    with pytest.raises(SizingError, match="without two nets"):
        load.wiring("Cw0 ap vss\n", ("ap",))


# ------------------------------------------------------------------------------
# Load file and slew current
# ------------------------------------------------------------------------------

def test_slew_current_repeats_the_plan_figure():
    data = load.read_loads()
    # the plan's first estimate: Cother 450 fF gives CL 1200 fF and 107 uA at 89 V/us
    result = load.slew_current(data, 1, 450.0)
    assert result["cl"] == pytest.approx(1200.0)
    assert result["slew_v_us"] == pytest.approx(0.4 / 4.5e-9 / 1e6)
    assert result["current_ua"] == pytest.approx(106.7, abs=0.1)


def test_reference_current_is_its_slew_rate_times_its_load():
    # stage 1 of the reference's Table 1 is 600 V/us times its load; stage 2's estimate
    # is 8% below that product, as the table prints it
    first, second = load.REFERENCE[1], load.REFERENCE[2]
    assert load.REFERENCE_SLEW * first["cl"] * 1e-3 == pytest.approx(first["estimate_ua"], rel=0.001)
    assert load.REFERENCE_SLEW * second["cl"] * 1e-3 == pytest.approx(1338.0)
    assert second["estimate_ua"] == 1234.0


@pytest.mark.parametrize("text, message", [
    ("unit_ff = 125.0\n", "is missing"),
    ("unit_ff = \n", "Invalid|Expected"),
])
def test_bad_load_file_fails(tmp_path, text, message):
    path = tmp_path / "load.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        load.read_loads(path)


def test_missing_load_file_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        load.read_loads(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Design file and corners
# ------------------------------------------------------------------------------

def test_missing_design_section_fails(tmp_path):
    text = ota.DESIGN.read_text().replace("[cmfb]", "[not_cmfb]")
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=r"\[cmfb\] is missing"):
        ota.read_design(path)


def test_missing_design_key_fails(tmp_path):
    text = "\n".join(line for line in ota.DESIGN.read_text().splitlines() if not line.startswith("sink_ratio"))
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="lacks sink_ratio"):
        ota.read_design(path)


@pytest.mark.parametrize("value", ["0.5", '"1"', "true"])
def test_extra_load_trim_of_no_whole_units_fails(tmp_path, value):
    text = ota.DESIGN.read_text().replace("loadx_trim     = 1 ", f"loadx_trim     = {value} ")
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="loadx_trim must be a whole number"):
        ota.read_design(path)


@pytest.mark.parametrize("key", ["cmfb_length", "loadx_trim"])
def test_missing_cmfb_key_fails(tmp_path, key):
    text = "\n".join(line for line in ota.DESIGN.read_text().splitlines() if not line.startswith(key))
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=f"lacks {key}"):
        ota.read_design(path)


def test_cmfb_length_and_trim_reach_the_devices():
    design = ota.read_design()
    design["core"]["cmfb_length"] = 0.3
    base = ota.build(design, 2, 8.0, 28, 14, fingers_p=2)
    design["core"]["loadx_trim"] = 3
    trimmed = ota.build(design, 2, 8.0, 28, 14, fingers_p=2)
    assert base.devices["core_cmfb"].length == 0.3
    assert base.devices["bias_cmdiode"].length == 0.3
    assert base.devices["core_load"].length == design["units"]["p"]["length"]
    assert trimmed.units["loadx"] == base.units["loadx"] + 2


# ------------------------------------------------------------------------------
# Kick-cancelling capacitors of the core
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["kick_n", "kick_p"])
def test_missing_kick_key_fails(tmp_path, key):
    text = "\n".join(line for line in ota.DESIGN.read_text().splitlines() if not line.startswith(key))
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=f"lacks {key}"):
        ota.read_design(path)


@pytest.mark.parametrize("key", ["kick_n", "kick_p"])
@pytest.mark.parametrize("value", ['"70u"', "[5.0, 1.0]", "[5.0, 1.0, 14.5]", "[5.0, 0.0, 14]", '[5.0, "1", 14]',
                                   "[5.0, 1.0, 0]"])
def test_garbled_kick_value_fails(key, value):
    import tomllib
    design = ota.read_design()
    design["core"][key] = tomllib.loads(f"value = {value}")["value"]
    with pytest.raises(SizingError, match=rf"core\.{key} must be \[finger um, length um, fingers\]"):
        ota.build(design, 2, 8.0, 28, 14, fingers_p=2)


def test_writer_emits_the_kick_capacitors(tmp_path):
    design = ota.read_design()
    design["core"]["kick_n"] = [5.0, 1.0, 14]
    design["core"]["kick_p"] = [8.0, 0.5, 13]
    sizes = ota.build(design, 2, 8.0, 28, 14, fingers_p=2)
    assert sizes.devices["core_kick_n"] == ota.Device("n", 5.0, 1.0, 14)
    assert sizes.devices["core_kick_p"] == ota.Device("p", 8.0, 0.5, 13)
    path = tmp_path / "sizes.spice"
    ota.write_sizes(sizes, path, "test")
    lines = path.read_text().splitlines()
    assert ".param w_core_kick_n      =        70u  l_core_kick_n      =       1u  nf_core_kick_n      = 14" in lines
    assert ".param w_core_kick_p      =       104u  l_core_kick_p      =     0.5u  nf_core_kick_p      = 13" in lines


def test_netlist_reads_the_kick_sizes():
    netlist = (Path(__file__).resolve().parents[1] / "cells" / "ota" / "ota.spice").read_text()
    design = ota.read_design()
    for name, key in (("core_kick_n", "kick_n"), ("core_kick_p", "kick_p")):
        finger, length, fingers = design["core"][key]
        assert sized(name) == pytest.approx((finger * fingers, length, fingers))
        for prefix in ("w", "l", "nf"):
            assert f"{{{prefix}_{name}}}" in netlist


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[targets\n")
    with pytest.raises(SizingError):
        ota.read_design(path)


def test_corner_outside_the_tables_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "sf_cold"\nprocess = "sf"\nvdd = 1.08\ntemp = -40\n')
    with pytest.raises(SizingError, match="tt, ss and ff only"):
        corners(path)
    path.write_text('[[corner]]\nname = "tt_warm"\nprocess = "tt"\nvdd = 1.2\ntemp = 50\n')
    with pytest.raises(SizingError, match="-40, 27, 85 C only"):
        corners(path)


def test_locked_corners_are_read():
    names = [corner.name for corner in corners()]
    assert len(names) == 14 and names[0] == "tt" and "ss_hot_lo" in names


@pytest.mark.parametrize("length, vgs, vds, vsb", [(0.13, 0.517, 0.433, 0.11), (1.0, 0.703, 0.95, 0.37)])
def test_kit_interpolates_as_pygmid_does(length, vgs, vds, vsb):
    from andlay.sizing import lookup
    from andlay.sizing.devices import Kit
    folder = Path(__file__).resolve().parent / "cases" / "gmid"
    tt = Corner("tt", "tt", 1.2, 27)
    ours = Kit(folder).values("n", tt, length, vgs, vds, vsb)
    theirs = lookup.load("nmos", "tt", 27, folder).point(length, vgs, vds, vsb)
    for quantity, value in theirs.items():
        assert ours[quantity] == pytest.approx(value, rel=1e-5, abs=1e-30), quantity


def test_kit_refuses_a_point_outside_the_table():
    from andlay.sizing import lookup
    from andlay.sizing.devices import Kit
    folder = Path(__file__).resolve().parent / "cases" / "gmid"
    with pytest.raises(lookup.RangeError):
        Kit(folder).values("n", Corner("tt", "tt", 1.2, 27), 1.0, 0.5, 0.5, 0.6)


# ------------------------------------------------------------------------------
# Checks of the predictions
# ------------------------------------------------------------------------------

def prediction(**changes):
    result = {"gain_db": 90.0, "gain_extreme_db": 85.0, "booster_n_db": 55.0, "booster_p_db": 55.0,
              "sink_ratio": 1.3, "margins_mv": {"core_sink": 80.0, "core_ncas": 120.0, "core_sw_tail": -300.0,
                                                "bias_master": 20.0},
              "clamp_share": 0.01, "t_settle_ns": 35.0, "current_ua": 1000.0}
    result.update(changes)
    return result


def verdicts(results):
    design = ota.read_design()
    return {(row["corner"], row["mode"], row["check"]): row["passed"] for row in ota.checks(design, results)}


def test_margin_just_below_the_limit_fails():
    margins = {"core_sink": 49.0, "core_ncas": 120.0}
    result = verdicts({"tt": {1: prediction(margins_mv=margins)}})
    assert result[("tt", 1, "saturation_mv")] is False
    margins["core_sink"] = 50.0
    assert verdicts({"tt": {1: prediction(margins_mv=margins)}})[("tt", 1, "saturation_mv")] is True


def test_switches_and_diodes_are_not_held_to_saturation():
    assert verdicts({"tt": {1: prediction()}})[("tt", 1, "saturation_mv")] is True


def test_sink_just_below_its_ratio_fails():
    assert verdicts({"tt": {2: prediction(sink_ratio=1.24)}})[("tt", 2, "sink_ratio")] is False
    assert verdicts({"tt": {2: prediction(sink_ratio=1.25)}})[("tt", 2, "sink_ratio")] is True


def test_settling_just_past_its_limit_fails():
    limit = 45.0 / 1.12
    assert verdicts({"tt": {1: prediction(t_settle_ns=limit + 0.01)}})[("tt", 1, "t_settle_ns")] is False
    assert verdicts({"tt": {1: prediction(t_settle_ns=limit - 0.01)}})[("tt", 1, "t_settle_ns")] is True


def test_gain_and_booster_limits():
    result = verdicts({"tt": {1: prediction(gain_extreme_db=77.99, booster_p_db=49.99)}})
    assert result[("tt", 1, "gain_extreme_db")] is False
    assert result[("tt", 1, "booster_p_db")] is False
    assert result[("tt", 1, "gain_db")] is True


def test_current_ratio_just_past_its_limit_fails():
    result = verdicts({"tt": {1: prediction(current_ua=1000.0), 2: prediction(current_ua=801.0)}})
    assert result[("tt", 0, "current_ratio")] is False
    result = verdicts({"tt": {1: prediction(current_ua=1000.0), 2: prediction(current_ua=800.0)}})
    assert result[("tt", 0, "current_ratio")] is True


def test_clamp_share_just_past_its_limit_fails():
    assert verdicts({"tt": {1: prediction(clamp_share=0.101)}})[("tt", 1, "clamp_share")] is False
    assert verdicts({"tt": {1: prediction(clamp_share=0.1)}})[("tt", 1, "clamp_share")] is True


def test_no_device_held_to_saturation_fails():
    with pytest.raises(SizingError, match="no device held to saturation"):
        verdicts({"tt": {1: prediction(margins_mv={"core_sw_tail": 10.0})}})


def test_a_missed_target_fails_the_command(monkeypatch, capsys):
    row = {"corner": "tt", "mode": 1, "check": "gain_db", "value": 77.0, "limit": 78.0, "passed": False}
    monkeypatch.setattr(ota, "run", lambda *args, **kwargs: ({"checks": [row]}, [row]))
    assert ota.main(["--check", "sizes.spice"]) == 1
    assert "0 of 1 checks met" in capsys.readouterr().out
    row = dict(row, passed=True)
    monkeypatch.setattr(ota, "run", lambda *args, **kwargs: ({"checks": [row]}, []))
    assert ota.main(["--check", "sizes.spice"]) == 0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_row_in_both_orders(order):
    values = {"a": 80.0, "b": 75.0}
    rows = [{"corner": name, "mode": 1, "check": "gain_db", "value": values[name], "limit": 78, "passed": True}
            for name in order]
    assert ota.worst_of(rows, "gain_db")["corner"] == "b"
    assert ota.worst_of(rows, "gain_db", max)["corner"] == "a"


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_least_margin_of_each_device_in_both_orders(order):
    margins = {"hot": {"core_ncas": -20.0, "core_pcas": 70.0}, "cold": {"core_ncas": 40.0, "core_pcas": 60.0}}
    results = {corner: {1: {"margins_mv": margins[corner], "margins_high_mv": margins[corner],
                            "margins_low_mv": margins[corner]}} for corner in order}
    least = ota.least_margins(results)
    assert least["core_ncas"][0] == (-20.0, "hot 1")
    assert least["core_pcas"][2] == (60.0, "cold 1")


def test_least_margin_missing_at_a_point_fails():
    results = {"tt": {1: {"margins_mv": {"core_ncas": 50.0}, "margins_high_mv": {}, "margins_low_mv": {}}}}
    with pytest.raises(SizingError, match="core_ncas"):
        ota.least_margins(results)


def test_worst_of_a_missing_check_fails():
    with pytest.raises(SizingError, match="no row of check"):
        ota.worst_of([], "gain_db")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    times = {"slow": 41.0, "fast": 30.0}

    class Stub(ota.Study):
        def evaluate(self, sizes, corner, modes=(1, 2), fault=False):
            return {mode: {"t_settle_ns": times[corner.name]} for mode in modes}

    corner_list = [Corner(name, "tt", 1.2, 27) for name in order]
    study = Stub(None, None, None, corner_list)
    assert study.worst(None, 1, "t_settle_ns") == (41.0, "slow")


# ------------------------------------------------------------------------------
# Settling of a two-pole loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("i_tail, t_slew_ns, t_linear_ns", [
    (200e-6, 4.0, 4.0 * math.log(500)),       # each output slews at 50 V/us until 0.2 V is left
    (2e-3, 0.0, 4.0 * math.log(1000)),        # fast enough to stay linear
])
def test_step_time_slews_each_output_at_half_the_tail(i_tail, t_slew_ns, t_linear_ns):
    slew, t_slew, t_linear = ota.step_time(i_tail, 2e-12, 1 / 4e-9, math.log(1000), 0.4, 1e-3)
    assert slew == pytest.approx(i_tail / 4e-12)
    assert t_slew * 1e9 == pytest.approx(t_slew_ns, abs=1e-9)
    assert t_linear * 1e9 == pytest.approx(t_linear_ns)


def test_single_pole_settles_in_ln_1000_time_constants():
    assert ota.settling_periods(1.0, 1e4) == pytest.approx(math.log(1000), rel=0.01)


def test_phase_margin_sets_the_periods():
    # a second pole at 4 times the crossover damps the loop critically and settles faster
    # than one pole; at tan(60 deg) times it needs about 8, as the plan's 8.4 for 60 degrees
    assert ota.settling_periods(1.0, 4.0) < math.log(1000)
    assert 7.0 < ota.settling_periods(1.0, math.tan(math.radians(60))) < 9.0
    assert ota.settling_periods(1.0, 1.0) > ota.settling_periods(1.0, 2.0)


def test_loop_that_never_settles_fails():
    with pytest.raises(SizingError, match="does not settle"):
        ota.settling_periods(1.0, 1e-3)


# ------------------------------------------------------------------------------
# Transistor-level probe: reading its output
# ------------------------------------------------------------------------------

def test_probe_reads_figures_and_operating_points():
    from andlay.sizing import probe
    text = ("gain                =  9.8e+01\nugf = 1.5e+08\nisupply = -1.0e-03 from= 1.5e-07 to= 1.9e-07\n"
            "dev_xdut.xcore.xmsinka = 0.2 0.13 1.2e-04\n")
    figures = probe.read(text, ("gain", "ugf", "isupply"))
    assert figures["gain"] == 98.0 and figures["isupply"] == -1.0e-03
    assert figures["margins"]["xdut.xcore.xmsinka"][0] == pytest.approx(0.07)


def test_probe_missing_figure_or_failed_run_fails():
    from andlay.sizing import probe
    with pytest.raises(SizingError, match="printed no ugf"):
        probe.read("gain = 98.0\n", ("gain", "ugf"))
    with pytest.raises(SizingError, match="printed no gain"):
        probe.read("gain = nan\n", ("gain",))
    with pytest.raises(SizingError, match="exited with 1"):
        probe.read("gain = 98.0\n", ("gain",), returncode=1, log="error")


def test_probe_garbled_operating_point_fails():
    from andlay.sizing import probe
    with pytest.raises(SizingError, match="unreadable operating point"):
        probe.read("gain = 1\ndev_x = 0.2 nan? 1e-4\n", ("gain",))


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_probe_settle_time_interpolates_and_counts_the_last_crossing(order):
    from andlay.sizing import probe
    errors = {25: 0.4, 30: 0.2, 35: 0.05, 40: 0.02, 45: 0.01}
    if order == "rising":
        errors = dict(reversed(list(errors.items())))
    time = probe.settle_time(errors, 0.1)
    assert 30 < time < 35
    assert time == pytest.approx(30 + 5 * math.log(2) / math.log(4))


def test_probe_settle_time_never_reached_is_infinite():
    from andlay.sizing import probe
    assert probe.settle_time({25: 1.0, 45: 0.5}, 0.1) == math.inf
    assert probe.settle_time({25: 0.05, 45: 0.01}, 0.1) == 25


def test_probe_finds_every_device_of_the_netlist():
    from andlay.sizing import probe
    found = probe.devices()
    names = [name for name, _, _ in found]
    assert "xdut.xcore.xmsinka" in names and "xdut.xbnn.xmmir1" in names
    diodes = {name for name, _, diode in found if diode}
    assert "xdut.xbias.xmmaster" in diodes and "xdut.xcore.xmsinka" not in diodes


def test_probe_netlist_without_ota_fails(tmp_path):
    from andlay.sizing import probe
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=1u ng=1\n.ends other\n")
    with pytest.raises(SizingError, match="no subcircuit ota"):
        probe.devices(path)


# ------------------------------------------------------------------------------
# A sized device against an ngspice operating point
# ------------------------------------------------------------------------------

SIZES = Path(__file__).resolve().parents[1] / "cells" / "ota" / "sizes.spice"
TABLES = Path(__file__).resolve().parents[1] / "build" / "gmid"


def sized(name):
    import re
    text = SIZES.read_text()
    found = re.search(rf"^\.param w_{name}\s*=\s*(\S+)u\s+l_{name}\s*=\s*(\S+)u\s+nf_{name}\s*=\s*(\d+)", text,
                      re.MULTILINE)
    if not found:
        pytest.fail(f"{SIZES} holds no sizes of {name}")
    return float(found.group(1)), float(found.group(2)), int(found.group(3))


@pytest.mark.parametrize("name, kind, bias", [
    ("core_ncas", "n", (0.353, 0.381, 0.219)),   # VGS, VDS, VSB at tt, outputs at 0.6 V
    ("core_load", "p", (0.389, 0.210, 0.0)),
])
def test_sized_device_matches_ngspice(tmp_path, name, kind, bias):
    import shutil
    import subprocess
    from andlay.sizing.devices import Devices, Kit
    if not (TABLES / "built").is_file():
        pytest.fail(f"the gm/ID tables in {TABLES} are not built; run make tables")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or shutil.which("ngspice") is None:
        pytest.fail("ngspice and PDK_ROOT are needed for the operating-point comparison")
    width, length, fingers = sized(name)
    vgs, vds, vsb = bias
    tt = next(corner for corner in corners() if corner.name == "tt")
    predicted = Devices(Kit(TABLES), tt).at_vgs(kind, length, width, vgs, vds, vsb)

    sign = 1 if kind == "n" else -1
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    deck = (f"sized device\n.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
            f"vg g 0 {sign * vgs}\nvd d 0 {sign * vds}\nvb b 0 {-sign * vsb}\n"
            f"xm d g 0 b {model} w={width}u l={length}u ng={fingers}\n.control\n"
            f"pre_osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\nset num_threads=1\nop\n"
            f"echo gm = $&@n.xm.n{model}[gm]\necho gds = $&@n.xm.n{model}[gds]\n"
            f"echo ids = $&@n.xm.n{model}[ids]\n.endc\n.end\n")
    (tmp_path / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True)
    import re
    values = dict(re.findall(r"^(gm|gds|ids) = (\S+)$", result.stdout, re.MULTILINE))
    if set(values) != {"gm", "gds", "ids"}:
        pytest.fail(f"ngspice printed no operating point:\n{result.stdout[-1500:]}")
    gm, gds, ids = (abs(float(values[key])) for key in ("gm", "gds", "ids"))
    # PSP103 reports gm as a positive magnitude for both types; a device biased the wrong
    # way round would carry almost no current and miss by far more than 5%
    assert float(values["gm"]) > 0
    assert predicted.gm == pytest.approx(gm, rel=0.05)
    assert predicted.gds == pytest.approx(gds, rel=0.05)
    assert predicted.id == pytest.approx(ids, rel=0.05)


# ------------------------------------------------------------------------------
# Committed sizes and corner tables against their generator
# ------------------------------------------------------------------------------

def test_committed_sizes_follow_the_design():
    from andlay.sizing.ota import from_sized, read_design, read_sized, write_sizes
    text = SIZES.read_text()
    rebuilt = from_sized(read_design(), read_sized(text))
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "sizes.spice"
        command = text.splitlines()[0].split("`")[1]
        write_sizes(rebuilt, path, command)
        assert path.read_text() == text


def test_committed_corner_tables_are_the_built_ones():
    root = Path(__file__).resolve().parents[1]
    built = root / "build" / "sizing" / "sizing_corners.rst"
    if not built.is_file():
        pytest.fail(f"{built} is missing; make sizing-check writes it")
    assert (root / "doc" / "sizing_corners.rst").read_text() == built.read_text()


@pytest.mark.parametrize("text, message", [
    ("* no header\n", "no '\\* sized:' line"),
    ("* sized: fingers_n=2 finger_p=8\n", "lacks the sized value"),
    ("* sized: fingers_n=two\n", "unreadable sized value"),
    ("* sized: fingers_n\n", "unreadable sized value"),
])
def test_garbled_sizes_header_fails(text, message):
    from andlay.sizing.ota import read_sized
    with pytest.raises(SizingError, match=message):
        read_sized(text)
