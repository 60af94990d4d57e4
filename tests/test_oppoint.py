# ==============================================================================
# test_oppoint.py  Openloop bench reader on the tt operating points
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from andlay.bench import oppoint
from andlay.bench.oppoint import BenchError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "openloop.sp"

# The openloop deck's own oppoint.txt at tt, written by
# `signoff sim signoff/ota.toml openloop --schematic --corner tt`. It is kept unchanged
# because the reader takes no comment lines.
TT = Path(__file__).resolve().parent / "cases" / "oppoint_tt.txt"

# limits of the own rows that the figures feed
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())["spec"]}
SATURATION_MV = ROWS["saturation_margin"]["min"]
CLAMP_SHARE = ROWS["booster_clamp"]["max"]

LOAD_X  = "xdut.xcore.xmloadxa"
SINK_A  = "xdut.xcore.xmsinka"
SINK_B  = "xdut.xcore.xmsinkb"
SINK_XA = "xdut.xcore.xmsinkxa"
TAIL    = "xdut.xcore.xmtail"
TAIL_X  = "xdut.xcore.xmtailx"
INPUT_1 = "xdut.xcore.xmp1a"
KICK_N  = "xdut.xcore.xmkickn"
KICK_P  = "xdut.xcore.xmkickp"

# limit of the own row sink_share, which signoff/ota.toml does not hold yet
SINK_RATIO = 1.25

# figures of the fixture
TT_MARGIN   = 79.12
TT_MARGIN_X = 29.398
TT_SINK1    = 1.372225
TT_SINK2    = 1.329093


@pytest.fixture(scope="module")
def lines():
    return TT.read_text().splitlines()


@pytest.fixture(scope="module")
def unheld_names():
    return oppoint.unheld()


# ------------------------------------------------------------------------------
# Editing the operating points
# ------------------------------------------------------------------------------

def edit(lines, mode, target, name, field, value):
    """Copy of lines with one field (vds, vdss, ids, gm) of one device at one point replaced."""
    column = 2 + ("vds", "vdss", "ids", "gm").index(field)
    result, point, found = [], None, False
    for line in lines:
        words = line.split()
        if words[0] == "point":
            point = (int(words[1]), float(words[2]))
        elif words[0] == "device" and words[1] == name and point == (mode, target):
            words[column] = value if isinstance(value, str) else repr(value)
            line = " ".join(words)
            found = True
        result.append(line)
    assert found, f"{name} not found at mode {mode} target {target}"
    return result


def field(lines, mode, target, name, index):
    point = None
    for line in lines:
        words = line.split()
        if words[0] == "point":
            point = (int(words[1]), float(words[2]))
        elif words[0] == "device" and words[1] == name and point == (mode, target):
            return float(words[2 + index])
    raise AssertionError(f"{name} not found at mode {mode} target {target}")


def with_margin(lines, mode, target, name, margin_mv):
    vdss = abs(field(lines, mode, target, name, 1))
    return edit(lines, mode, target, name, "vds", vdss + margin_mv / 1e3)


def with_ratio(lines, mode, target, side, ratio):
    """Copy of lines with the first sink of one side set for a given sink over tail ratio."""
    tail = sum(field(lines, mode, target, name, 2) for name in oppoint.TAILS[mode])
    first, *others = oppoint.SINKS[mode][side]
    rest = sum(field(lines, mode, target, name, 2) for name in others)
    return edit(lines, mode, target, first, "ids", ratio * tail - rest)


def with_share(lines, mode, booster, share):
    """Copy of lines with the clamp gm of one booster set for a given clamp share."""
    gain_db = next(float(line.split()[2 + oppoint.BOOSTERS.index(booster)]) for line in lines
                   if line.startswith(f"booster {mode} "))
    sense_gm = field(lines, mode, 0.0, f"{booster}.xmin2", 3)
    return edit(lines, mode, 0.0, f"{booster}.xmclamp", "gm", share * sense_gm / 10 ** (gain_db / 20))


def without_point(lines, mode, target):
    result, skipping = [], False
    for line in lines:
        words = line.split()
        if words[0] in ("point", "booster"):
            skipping = words[0] == "point" and (int(words[1]), float(words[2])) == (mode, target)
        if not skipping:
            result.append(line)
    assert len(result) < len(lines)
    return result


def write(folder, lines):
    path = folder / "oppoint.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def evaluate(folder, lines, unheld_names):
    points, boosters = oppoint.read(write(folder, lines))
    return oppoint.figures(points, boosters, unheld_names)


# ------------------------------------------------------------------------------
# Real run at tt
# ------------------------------------------------------------------------------

def test_tt_figures(unheld_names):
    points, boosters = oppoint.read(TT)
    assert sorted(points) == sorted((mode, target) for mode in (1, 2) for target in oppoint.TARGETS)
    assert boosters[1] == (54.2189, 54.2189, 53.5917, 53.5917)

    result = oppoint.figures(points, boosters, unheld_names)
    assert result["margin_mv"] == pytest.approx(TT_MARGIN, abs=1e-6)
    assert result["margin_device"] == f"mode 1 {LOAD_X}"
    assert result["margin_x_mv"] == pytest.approx(TT_MARGIN_X, abs=1e-6)
    assert result["margin_x_device"] == "mode 1 +0.4 xdut.xcore.xmncasa"
    assert result["clamp_share"] == pytest.approx(0.00197, abs=5e-6)
    assert result["clamp_booster"] == "mode 1 xdut.xbpp"
    assert result["sink_ratio1"] == pytest.approx(TT_SINK1, abs=1e-6)
    assert result["sink_ratio2"] == pytest.approx(TT_SINK2, abs=1e-6)
    assert result["sink_ratio"] == result["sink_ratio2"]
    assert result["sink_device"] == f"mode 2 at -0.4 {SINK_B}"


def test_table_rows(unheld_names):
    points, _ = oppoint.read(TT)
    rows = {row[0]: row for row in oppoint.table(points, unheld_names, 1)}
    assert len(rows) == len(oppoint.devices())
    assert rows[LOAD_X][1] == pytest.approx(TT_MARGIN, abs=1e-6)
    assert rows[LOAD_X][4] is True
    assert rows["xdut.xcore.xmsw1"][4] is False


# ------------------------------------------------------------------------------
# Saturation margin and clamp share at the limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margin_mv, failing", [(49.9, True), (50.1, False)])
def test_margin_at_limit(tmp_path, lines, unheld_names, margin_mv, failing):
    result = evaluate(tmp_path, with_margin(lines, 2, 0.0, SINK_A, margin_mv), unheld_names)
    assert result["margin_mv"] == pytest.approx(margin_mv, abs=1e-6)
    assert result["margin_device"] == f"mode 2 {SINK_A}"
    assert (result["margin_mv"] < SATURATION_MV) is failing


@pytest.mark.parametrize("share, failing", [(0.1001, True), (0.0999, False)])
def test_clamp_share_at_limit(tmp_path, lines, unheld_names, share, failing):
    result = evaluate(tmp_path, with_share(lines, 2, "xdut.xbnp", share), unheld_names)
    assert result["clamp_share"] == pytest.approx(share, rel=1e-9)
    assert result["clamp_booster"] == "mode 2 xdut.xbnp"
    assert (result["clamp_share"] > CLAMP_SHARE) is failing


def test_extreme_margin_kept_apart(tmp_path, lines, unheld_names):
    result = evaluate(tmp_path, with_margin(lines, 2, -0.4, SINK_B, 10.0), unheld_names)
    assert result["margin_x_mv"] == pytest.approx(10.0, abs=1e-6)
    assert result["margin_x_device"] == f"mode 2 -0.4 {SINK_B}"
    assert result["margin_mv"] == pytest.approx(TT_MARGIN, abs=1e-6)


# ------------------------------------------------------------------------------
# Least and greatest, both orders
# ------------------------------------------------------------------------------

def test_least_both_orders():
    assert oppoint.least({"first": 1.0, "second": 2.0}) == (1.0, "first")
    assert oppoint.least({"first": 2.0, "second": 1.0}) == (1.0, "second")
    assert oppoint.least({"first": -3.0, "second": 0.5}) == (-3.0, "first")
    with pytest.raises(BenchError, match="nothing to choose"):
        oppoint.least({})


@pytest.mark.parametrize("margin_a, margin_b, device", [(60.0, 70.0, SINK_A), (70.0, 60.0, SINK_B)])
def test_least_margin_both_orders(tmp_path, lines, unheld_names, margin_a, margin_b, device):
    edited = with_margin(lines, 1, 0.0, SINK_A, margin_a)
    edited = with_margin(edited, 1, 0.0, SINK_B, margin_b)
    result = evaluate(tmp_path, edited, unheld_names)
    assert result["margin_mv"] == pytest.approx(60.0, abs=1e-6)
    assert result["margin_device"] == f"mode 1 {device}"


@pytest.mark.parametrize("share_nn, share_np, booster", [(0.05, 0.03, "xdut.xbnn"), (0.03, 0.05, "xdut.xbnp")])
def test_clamp_share_both_orders(tmp_path, lines, unheld_names, share_nn, share_np, booster):
    edited = with_share(lines, 1, "xdut.xbnn", share_nn)
    edited = with_share(edited, 1, "xdut.xbnp", share_np)
    result = evaluate(tmp_path, edited, unheld_names)
    assert result["clamp_share"] == pytest.approx(0.05, rel=1e-9)
    assert result["clamp_booster"] == f"mode 1 {booster}"


# ------------------------------------------------------------------------------
# Folding sink over tail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, target, side", [(1, 0.0, 0), (2, 0.4, 1)])
@pytest.mark.parametrize("ratio, failing", [(1.2499, True), (1.2501, False)])
def test_sink_ratio_at_limit(tmp_path, lines, unheld_names, mode, target, side, ratio, failing):
    result = evaluate(tmp_path, with_ratio(lines, mode, target, side, ratio), unheld_names)
    sink = oppoint.SINKS[mode][side][0]
    assert result["sink_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert result["sink_device"] == f"mode {mode} at {target:g} {sink}"
    assert result[f"sink_ratio{mode}"] == pytest.approx(ratio, rel=1e-9)
    assert (result["sink_ratio"] < SINK_RATIO) is failing


@pytest.mark.parametrize("ratio_a, ratio_b, device", [(1.30, 1.32, SINK_A), (1.32, 1.30, SINK_B)])
def test_sink_ratio_sides_both_orders(tmp_path, lines, unheld_names, ratio_a, ratio_b, device):
    edited = with_ratio(lines, 1, 0.0, 0, ratio_a)
    edited = with_ratio(edited, 1, 0.0, 1, ratio_b)
    result = evaluate(tmp_path, edited, unheld_names)
    assert result["sink_ratio1"] == pytest.approx(1.30, rel=1e-9)
    assert result["sink_device1"] == f"mode 1 at 0 {device}"
    assert result["sink_ratio2"] == pytest.approx(TT_SINK2, abs=1e-6)


@pytest.mark.parametrize("ratio_1, ratio_2, mode", [(1.26, 1.28, 1), (1.28, 1.26, 2)])
def test_sink_ratio_modes_both_orders(tmp_path, lines, unheld_names, ratio_1, ratio_2, mode):
    edited = with_ratio(lines, 1, 0.0, 0, ratio_1)
    edited = with_ratio(edited, 2, 0.0, 0, ratio_2)
    result = evaluate(tmp_path, edited, unheld_names)
    assert result["sink_ratio"] == pytest.approx(1.26, rel=1e-9)
    assert result["sink_device"] == f"mode {mode} at 0 {SINK_A}"
    assert result["sink_ratio1"] == pytest.approx(ratio_1, rel=1e-9)
    assert result["sink_ratio2"] == pytest.approx(ratio_2, rel=1e-9)


@pytest.mark.parametrize("target", [0.4, -0.4])
def test_sink_ratio_at_an_extreme(tmp_path, lines, unheld_names, target):
    result = evaluate(tmp_path, with_ratio(lines, 2, target, 1, 1.1), unheld_names)
    assert result["sink_ratio"] == pytest.approx(1.1, rel=1e-9)
    assert result["sink_device"] == f"mode 2 at {target:g} {SINK_B}"


def test_extra_tail_counts_in_stage1(tmp_path, lines, unheld_names):
    tail = field(lines, 1, 0.0, TAIL, 2)
    tail_x = field(lines, 1, 0.0, TAIL_X, 2)
    sink = sum(field(lines, 1, 0.0, name, 2) for name in (SINK_A, SINK_XA))
    result = evaluate(tmp_path, edit(lines, 1, 0.0, TAIL_X, "ids", 2 * tail_x), unheld_names)
    assert result["sink_ratio1"] == pytest.approx(sink / (tail + 2 * tail_x), rel=1e-9)
    assert result["sink_ratio1"] < 1.05


def test_extra_sink_counts_in_stage1(tmp_path, lines, unheld_names):
    sink = field(lines, 1, 0.0, SINK_A, 2)
    tail = sum(field(lines, 1, 0.0, name, 2) for name in (TAIL, TAIL_X))
    result = evaluate(tmp_path, edit(lines, 1, 0.0, SINK_XA, "ids", 0.0), unheld_names)
    assert result["sink_ratio1"] == pytest.approx(sink / tail, rel=1e-9)
    assert result["sink_device1"] == f"mode 1 at 0 {SINK_A}"


def test_extra_devices_ignored_in_stage2(tmp_path, lines, unheld_names):
    edited = lines
    for target in oppoint.TARGETS:
        edited = edit(edited, 2, target, TAIL_X, "ids", 1e-3)
        edited = edit(edited, 2, target, SINK_XA, "ids", -1e-3)
    result = evaluate(tmp_path, edited, unheld_names)
    assert result["sink_ratio2"] == pytest.approx(TT_SINK2, abs=1e-6)


@pytest.mark.parametrize("current", [0.0, -1e-4])
def test_tail_without_current_fails(tmp_path, lines, unheld_names, current):
    with pytest.raises(BenchError, match="mode 2: the active tail carries"):
        evaluate(tmp_path, edit(lines, 2, 0.4, TAIL, "ids", current), unheld_names)


@pytest.mark.parametrize("word, message", [("abc", "unreadable value 'abc'"), ("nan", "not finite")])
def test_garbled_sink_current_fails(tmp_path, lines, word, message):
    with pytest.raises(BenchError, match=message):
        oppoint.read(write(tmp_path, edit(lines, 1, -0.4, SINK_XA, "ids", word)))


def test_missing_sink_row_fails(tmp_path, lines):
    edited = [line for line in lines if not line.startswith(f"device {SINK_XA} ")]
    with pytest.raises(BenchError, match=rf"missing \['{SINK_XA}'\]"):
        oppoint.read(write(tmp_path, edited))


@pytest.mark.parametrize("name", [TAIL_X, SINK_XA])
def test_sink_ratio_without_a_device_fails(name):
    points, _ = oppoint.read(TT)
    point = dict(points[(1, 0.0)], devices=dict(points[(1, 0.0)]["devices"]))
    del point["devices"][name]
    with pytest.raises(BenchError, match=f"mode 1: no current of {name}"):
        oppoint.sink_ratios(point, 1)


# ------------------------------------------------------------------------------
# Devices not held to saturation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, name", [
    (1, "xdut.xcore.xmsw2"),
    (1, "xdut.xbias.xmmaster"),
    (1, "xdut.xbnn.xmclamp"),
    (1, "xdut.xcmfb.xrap.xsout.xmn"),
    (1, "xdut.xcore.xmp2a"),
    (2, INPUT_1),
    (2, "xdut.xcore.xmloadxb"),
], ids=["switch", "diode", "clamp", "cmfb", "pair 2 in mode 1", "pair 1 in mode 2", "load in mode 2"])
def test_unheld_device_ignored(tmp_path, lines, unheld_names, mode, name):
    edited = lines
    for target in oppoint.TARGETS:
        edited = with_margin(edited, mode, target, name, 1.0)
    result = evaluate(tmp_path, edited, unheld_names)
    assert result["margin_mv"] == pytest.approx(TT_MARGIN, abs=1e-6)
    assert result["margin_x_mv"] == pytest.approx(TT_MARGIN_X, abs=1e-6)


# ------------------------------------------------------------------------------
# MOS capacitors: drain and source on one net
# ------------------------------------------------------------------------------

def test_capacitors_of_the_netlist():
    assert oppoint.capacitors() == {KICK_N, KICK_P}
    assert oppoint.unheld() == oppoint.diodes() | {KICK_N, KICK_P}


@pytest.mark.parametrize("mode", [1, 2])
def test_capacitor_row_skipped(tmp_path, lines, unheld_names, mode):
    assert field(lines, mode, 0.0, KICK_N, 0) == 0.0
    edited = lines
    for target in oppoint.TARGETS:
        edited = with_margin(edited, mode, target, KICK_N, -500.0)
        edited = with_margin(edited, mode, target, KICK_P, -500.0)
    result = evaluate(tmp_path, edited, unheld_names)
    assert result["margin_mv"] == pytest.approx(TT_MARGIN, abs=1e-6)
    assert result["margin_x_mv"] == pytest.approx(TT_MARGIN_X, abs=1e-6)
    rows = {row[0]: row for row in oppoint.table(oppoint.read(write(tmp_path, edited))[0], unheld_names, mode)}
    assert rows[KICK_N][4] is False and rows[KICK_P][4] is False


def test_normal_row_judged_beside_a_capacitor(tmp_path, lines, unheld_names):
    edited = with_margin(lines, 1, 0.0, KICK_P, -500.0)
    edited = with_margin(edited, 1, 0.0, SINK_A, 49.9)
    result = evaluate(tmp_path, edited, unheld_names)
    assert result["margin_mv"] == pytest.approx(49.9, abs=1e-6)
    assert result["margin_device"] == f"mode 1 {SINK_A}"


@pytest.mark.parametrize("word, message", [("abc", "unreadable value 'abc'"), ("nan", "not finite")])
def test_garbled_capacitor_row_fails(tmp_path, lines, word, message):
    edited = edit(lines, 1, 0.0, KICK_N, "vds", word)
    with pytest.raises(BenchError, match=message):
        oppoint.read(write(tmp_path, edited))


def test_missing_capacitor_row_fails(tmp_path, lines):
    edited = [line for line in lines if not line.startswith(f"device {KICK_P} ")]
    with pytest.raises(BenchError, match=rf"missing \['{KICK_P}'\]"):
        oppoint.read(write(tmp_path, edited))


NETLIST = """\
.subckt pair a b vdd vss
XMheld   a     b   vss vss sg13_lv_nmos w=1u l=1u ng=1
XMkickn  a     b   b   vss sg13_lv_nmos w=1u l=1u ng=1
XMshort  a     b   a   vss sg13_lv_nmos w=1u l=1u ng=1
XMground 0     b   0   vss sg13_lv_nmos w=1u l=1u ng=1
.ends pair
.subckt ota in out vdd vss
XMtied   out   in  out vss sg13_lv_pmos w=1u l=1u ng=1
+ m=1
XMsrc    out   in  vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMlocal  nd    in  0   vss sg13_lv_nmos w=1u l=1u ng=1
Xone     mid   in  vdd vss pair
Xjoined  out   in  vdd out pair
.ends ota
"""


def test_capacitor_found_by_its_nets_not_its_name(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(NETLIST)
    found = oppoint.capacitors(path)
    assert found == {"xdut.xmtied", "xdut.xone.xmshort", "xdut.xone.xmground", "xdut.xjoined.xmheld",
                     "xdut.xjoined.xmshort", "xdut.xjoined.xmground"}
    assert "xdut.xone.xmkickn" not in found


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".subckt ota", ".subckt other"), "no subcircuit ota"),
    (NETLIST.replace("vss pair\nXjoined", "vss pairs\nXjoined"), "unknown subcircuit"),
    (NETLIST.replace("XMsrc    out   in  vdd vdd", "XMsrc    out   in  vdd"), "3 terminals, not 4"),
    (NETLIST.replace("Xone     mid   in  vdd vss", "Xone     mid   in  vss"), "connects 3 nets to the 4 ports"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        oppoint.capacitors(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="netlist not readable"):
        oppoint.unheld(tmp_path / "none.spice")


def test_idle_device_held_in_its_mode(tmp_path, lines, unheld_names):
    result = evaluate(tmp_path, with_margin(lines, 1, 0.0, INPUT_1, 1.0), unheld_names)
    assert result["margin_mv"] == pytest.approx(1.0, abs=1e-6)
    assert result["margin_device"] == f"mode 1 {INPUT_1}"


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no operating points"):
        oppoint.read(tmp_path / "oppoint.txt")


def test_empty_file(tmp_path):
    with pytest.raises(BenchError, match="is empty"):
        oppoint.read(write(tmp_path, [""]))


@pytest.mark.parametrize("word, message", [
    ("nan", "not finite"),
    ("inf", "not finite"),
    ("abc", "unreadable value 'abc'"),
])
def test_garbled_device_value(tmp_path, lines, word, message):
    edited = edit(lines, 1, 0.4, SINK_A, "vdss", word)
    with pytest.raises(BenchError, match=message):
        oppoint.read(write(tmp_path, edited))


def test_garbled_booster_gain(tmp_path, lines):
    edited = [line.replace("53.4735", "abc", 1) if line.startswith("booster 2") else line for line in lines]
    with pytest.raises(BenchError, match="unreadable value 'abc'"):
        oppoint.read(write(tmp_path, edited))


@pytest.mark.parametrize("extra", [
    "margin_mv = 79.12",
    "* comment",
    "device xdut.xcore.xmsinka 0.2 0.1 0.001",
    "point 1 0.2 0.2 0.1",
])
def test_unparsed_line(tmp_path, lines, extra):
    with pytest.raises(BenchError, match="unparsed line"):
        oppoint.read(write(tmp_path, lines[:5] + [extra] + lines[5:]))


def test_device_before_point(tmp_path, lines):
    with pytest.raises(BenchError, match="device line before any point"):
        oppoint.read(write(tmp_path, lines[1:]))


def test_missing_point(tmp_path, lines):
    with pytest.raises(BenchError, match="no operating point of mode 2 at target -0.4"):
        oppoint.read(write(tmp_path, without_point(lines, 2, -0.4)))


def test_missing_booster(tmp_path, lines):
    edited = [line for line in lines if not line.startswith("booster 2")]
    with pytest.raises(BenchError, match="no booster gains of mode 2"):
        oppoint.read(write(tmp_path, edited))


def test_missing_device(tmp_path, lines):
    index = lines.index(next(line for line in lines if line.startswith("point 1 0.4 ")))
    removed = next(number for number in range(index + 1, len(lines))
                   if lines[number].startswith(f"device {SINK_B} "))
    edited = lines[:removed] + lines[removed + 1:]
    with pytest.raises(BenchError, match=rf"mode 1 target 0.4: .*missing \['{SINK_B}'\]"):
        oppoint.read(write(tmp_path, edited))


def test_unknown_device(tmp_path, lines):
    index = lines.index(next(line for line in lines if line.startswith("point 2 0 ")))
    edited = lines[:index + 1] + ["device xdut.xcore.xmghost 0.3 0.1 1e-05 0.0002"] + lines[index + 1:]
    with pytest.raises(BenchError, match=r"mode 2 target 0: .*unknown \['xdut.xcore.xmghost'\]"):
        oppoint.read(write(tmp_path, edited))


def test_point_written_twice(tmp_path, lines):
    index = lines.index(next(line for line in lines if line.startswith("point 2 0.4 ")))
    edited = lines[:index] + [lines[index]] + lines[index:]
    with pytest.raises(BenchError, match="point mode 2 target 0.4 written twice"):
        oppoint.read(write(tmp_path, edited))


def test_booster_input_without_gm():
    points, boosters = oppoint.read(TT)
    point = dict(points[(1, 0.0)], devices=dict(points[(1, 0.0)]["devices"]))
    point["devices"]["xdut.xbpn.xmin2"] = point["devices"]["xdut.xbpn.xmin2"][:3] + (0.0,)
    with pytest.raises(BenchError, match="booster xdut.xbpn input gm is 0"):
        oppoint.clamp_shares(point, boosters[1])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert oppoint.main([]) == 1
    output = capsys.readouterr()
    assert "error: SIGNOFF_DIR is not set" in output.out
    assert "margin_mv" not in output.out


def test_main_without_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oppoint.main([]) == 1
    assert "error: no operating points" in capsys.readouterr().out


def test_main_tt(tmp_path, lines, monkeypatch, capsys):
    write(tmp_path, lines)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oppoint.main([]) == 0
    output = capsys.readouterr().out.splitlines()
    assert "margin_mv = 79.12" in output
    assert "margin_x_mv = 29.40" in output
    assert "clamp_share = 0.00197" in output
    assert "sink_ratio = 1.3291" in output
    assert "sink_ratio1 = 1.3722" in output
    assert "sink_ratio2 = 1.3291" in output
    assert not any(line.startswith("error") for line in output)


def test_main_table(capsys):
    assert oppoint.main(["--table", str(TT)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert len(output) == 2 * len(oppoint.devices())
    assert output[0].startswith("1 ")
    assert output[-1].startswith("2 ")


def test_device_table_current(tmp_path):
    assert oppoint.update(DECK) == DECK.read_text()

    copy = tmp_path / "openloop.sp"
    copy.write_text(DECK.read_text())
    assert oppoint.main(["--update", str(copy)]) == 0
    assert copy.read_text() == DECK.read_text()


def test_update_without_markers(tmp_path):
    deck = tmp_path / "openloop.sp"
    deck.write_text(DECK.read_text().replace(oppoint.END, "* table ends"))
    with pytest.raises(BenchError, match="no device table"):
        oppoint.update(deck)


def test_device_written_twice_fails(tmp_path, lines):
    repeated = [line for line in lines if line.startswith(f"device {SINK_A} ")][:1]
    at = lines.index(repeated[0])
    with pytest.raises(BenchError, match="written twice"):
        oppoint.read(write(tmp_path, lines[:at] + repeated + lines[at:]))


@pytest.mark.parametrize("line", ["point 3 0 0 0 800", "point 1 0.3 0 0 800", "booster 1.5 50 50 50 50",
                                  "booster 1 50 50 50 50"])
def test_unknown_or_repeated_mode_fails(tmp_path, lines, line):
    with pytest.raises(BenchError, match="unknown"):
        oppoint.read(write(tmp_path, lines + [line]))
