# ==============================================================================
# test_settle.py  Sequence and figures of the settle bench
# ==============================================================================

from pathlib import Path

import pytest

from andlay.bench import settle
from andlay.bench.settle import BenchError, Period

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "settle.sp"

GOOD = """\
clk1 p2 r3 -0.400100
clk1 p3 r4 0.400050
clk2 p4 r8 -0.200100 0.400300
ref1 r1 0.3 -3 0.000010
ref1 r2 -0.3 3 -0.000020
ref1 r3 0.2 -3 -0.400000
ref1 r4 -0.2 3 0.400000
ref2 r5 0.3001 -3 0.000400
ref2 r6 -0.3001 3 -0.000400
ref2 r7 0.2001 -3 -0.399600
ref2 r8 -0.2001 3 0.399600
cascode p2 xmncasa 1.0e-4 2.0e-4
cascode p3 xmncasb 1.5e-4 2.0e-4
window p2 2.125e-7 2.575e-7
window p3 3.125e-7 3.575e-7
window p4 4.625e-7 5.075e-7
vref 0.4
"""

# a step to -0.4 V that enters the 0.8 mV band 30 ns after the window opens, then stays
WAVE = [(2.125e-7, 0.4), (2.325e-7, -0.39), (2.425e-7, -0.4016), (2.475e-7, -0.3998),
        (2.575e-7, -0.4001)]


def figures(text=GOOD):
    return settle.figures(settle.read(text))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_good_file():
    result = figures()
    assert result["err1_pct"] == pytest.approx(0.0125)
    # stage 2: 0.4003 - 0.3996 - 4 * (-0.2001 + 0.2001) = 0.0007 V
    assert result["err2_pct"] == pytest.approx(0.0875)
    assert result["gainerr1_pct"] == pytest.approx(0.0025)
    # r5: 0.0004 - (4 * 0.3001 - 1.2) = 0 ; r7: -0.3996 - (0.8004 - 1.2) = 0
    assert result["gainerr2_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["cascode_share"] == pytest.approx(0.5)


def test_worst_stage1_sample_in_both_orders():
    lines = GOOD.splitlines()
    swapped = "\n".join([lines[1], lines[0]] + lines[2:])
    assert figures(swapped)["err1_pct"] == figures()["err1_pct"]


def test_least_cascode_share_in_both_orders():
    text = GOOD.replace("cascode p2 xmncasa 1.0e-4 2.0e-4\ncascode p3 xmncasb 1.5e-4 2.0e-4",
                        "cascode p3 xmncasb 1.5e-4 2.0e-4\ncascode p2 xmncasa 1.0e-4 2.0e-4")
    assert figures(text)["cascode_share"] == pytest.approx(0.5)


def test_stage2_reference_is_shifted_by_four_times_the_held_difference():
    # the clocked run held 1 mV more than the reference, so its residue may be 4 mV higher
    text = GOOD.replace("clk2 p4 r8 -0.200100 0.400300", "clk2 p4 r8 -0.199100 0.403600")
    assert figures(text)["err2_pct"] == pytest.approx(0.0)


def test_gain_error_uses_the_held_input_of_stage2():
    text = GOOD.replace("ref2 r7 0.2001 -3 -0.399600", "ref2 r7 0.2001 -3 -0.398800")
    assert figures(text)["gainerr2_pct"] == pytest.approx(0.1)


def test_gain_error_just_past_its_limit():
    text = GOOD.replace("ref1 r3 0.2 -3 -0.400000", "ref1 r3 0.2 -3 -0.401604")
    assert figures(text)["gainerr1_pct"] == pytest.approx(0.2005)


def test_negative_cascode_current_gives_a_negative_share():
    text = GOOD.replace("cascode p2 xmncasa 1.0e-4 2.0e-4", "cascode p2 xmncasa -1.0e-5 2.0e-4")
    assert figures(text)["cascode_share"] == pytest.approx(-0.05)


@pytest.mark.parametrize("old, new, message", [
    ("cascode p3 xmncasb 1.5e-4 2.0e-4", "cascode p3 xmncasb 1.5e-4 0", "no current"),
    ("clk1 p2 r3", "clk1 p2 r9", "missing reference r9"),
    ("clk2 p4 r8", "clk2 p4 r1", "missing reference r1"),
])
def test_bad_values_fail(old, new, message):
    with pytest.raises(BenchError, match=message):
        figures(GOOD.replace(old, new))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ref1", "ref2", "clk1", "clk2", "cascode", "window"])
def test_missing_kind_fails(kind):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(kind + " "))
    with pytest.raises(BenchError, match=f"no {kind} line"):
        settle.read(text)


@pytest.mark.parametrize("line", [
    "clk1 p2 r3",                       # a measure that failed prints nothing after the name
    "clk1 p2 r3 nan",
    "ref1 r1 0.3 -3 abc",
    "vref 0.4 0.4",
    "settled 1",
])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError):
        settle.read(GOOD + line + "\n")


@pytest.mark.parametrize("vref", ["", "vref 0\n", "vref -0.4\n"])
def test_missing_or_bad_vref_fails(vref):
    text = GOOD.replace("vref 0.4\n", vref)
    with pytest.raises(BenchError, match="vref"):
        settle.read(text)


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_with_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_with_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "settle.txt").write_text(GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1
    assert settle.WAVE in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "settle.txt").write_text(GOOD)
    wave = [(t, v) for t, v in WAVE] + [(3.125e-7, -0.4), (3.575e-7, 0.4001), (4.625e-7, -0.2), (5.075e-7, 0.4003)]
    (tmp_path / settle.WAVE).write_text("".join(f" {t:.6e}  {v:.6e}\n" for t, v in sorted(wave)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    printed = capsys.readouterr().out
    for name in ("err1_pct", "err2_pct", "gainerr1_pct", "gainerr2_pct", "cascode_share",
                 "settle1_ns", "settle2_ns"):
        assert f"{name} = " in printed


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_settling_time_is_the_last_entry_into_the_band():
    # leaves the band at 30 ns (overshoot to -0.4016) and enters it for good in the last segment
    time = settle.settling_time(WAVE, 2.125e-7, 2.575e-7, -0.4, 0.0008)
    assert time == pytest.approx(30.0 + 5.0 * 0.8 / 1.8)


def test_settling_time_just_inside_and_past_the_band():
    wave = [(0.0, 0.0), (10e-9, 0.3992), (20e-9, 0.3993)]
    assert settle.settling_time(wave, 0.0, 20e-9, 0.4, 0.0008) == pytest.approx(10.0 * 0.3992 / 0.3992)
    wave = [(0.0, 0.0), (10e-9, 0.3990), (20e-9, 0.3991)]
    assert settle.settling_time(wave, 0.0, 20e-9, 0.4, 0.0008) == pytest.approx(20.0)


def test_settling_time_of_a_falling_and_a_rising_step_agree():
    rising = [(0.0, -0.4), (10e-9, 0.4), (20e-9, 0.4)]
    falling = [(t, -v) for t, v in rising]
    assert settle.settling_time(rising, 0.0, 20e-9, 0.4, 0.0008) == \
        pytest.approx(settle.settling_time(falling, 0.0, 20e-9, -0.4, 0.0008))


def test_settling_time_needs_points_in_the_window():
    with pytest.raises(BenchError, match="no points"):
        settle.settling_time(WAVE, 1e-6, 2e-6, 0.0, 0.0008)


def test_worst_settling_time_in_both_orders():
    data = settle.read(GOOD)
    wave = WAVE + [(3.125e-7, -0.4), (3.375e-7, 0.4), (3.575e-7, 0.4001)]
    wave += [(4.625e-7, -0.2), (4.7e-7, 0.4), (5.075e-7, 0.4003)]
    first = settle.settling(data, sorted(wave))
    lines = GOOD.splitlines()
    swapped = "\n".join([lines[1], lines[0]] + lines[2:])
    assert settle.settling(settle.read(swapped), sorted(wave)) == first
    assert first["settle1_ns"] == pytest.approx(30.0 + 5.0 * 0.8 / 1.8)


@pytest.mark.parametrize("text", ["", "1e-9\n2e-9 0.1\n", "1e-9 abc\n2e-9 0.1\n", "1e-9 0.1\n"])
def test_garbled_waveform_fails(text):
    with pytest.raises(BenchError):
        settle.read_wave(text)


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_normal_period_follows_the_logic():
    tick = settle.edges(Period(0.0, 0, 0), 0)
    assert (tick["a_early_fall"], tick["a_fall"], tick["b_rise"]) == (18, 19, 20)
    assert (tick["b_early_fall"], tick["b_fall"]) == (38, 39)
    assert Period(0.0, 0, 0).ticks == 40


def test_reference_holds_last_500_ns():
    period = Period(0.3, -3, 0, early1=settle.HOLD)
    tick = settle.edges(period, 0)
    assert (tick["a_early_fall"] - tick["a_rise"]) * settle.TICK_NS == 500.0


def test_every_reference_point_is_a_gain_point():
    stage1 = {(p.vin, p.d1) for p in settle.REFERENCE if p.early1 == settle.HOLD}
    assert stage1 == {(0.3, -3), (-0.3, 3), (0.2, -3), (-0.2, 3)}
    stage2 = {(round(4 * p.vin + 0.4 * p.d1, 6), p.d2) for p in settle.REFERENCE if p.early2 == settle.HOLD}
    assert stage2 == {(0.3, -3), (-0.3, 3), (0.2, -3), (-0.2, 3)}


def test_clocked_stage1_samples_are_full_scale_steps():
    periods = settle.CLOCKED
    for index in settle.STAGE1_SAMPLES:
        before = 4 * (4 * periods[index - 1].vin + 0.4 * periods[index - 1].d1) + 0.4 * periods[index - 1].d2
        after = 4 * periods[index].vin + 0.4 * periods[index].d1
        assert abs(after - before) == pytest.approx(0.8)


@pytest.mark.parametrize("clocked, reference, message", [
    (settle.CLOCKED[:2] + (Period(0.2, -3, 3, early1=20, clocked=True),) + settle.CLOCKED[3:],
     settle.REFERENCE, "phase lengths"),
    (settle.CLOCKED, settle.REFERENCE[:3] + (Period(-0.2, 4, -3, early1=settle.HOLD),) + settle.REFERENCE[4:],
     "DAC code"),
    (settle.CLOCKED, settle.REFERENCE[:1] + (Period(-0.41, 3, 0, early1=settle.HOLD),) + settle.REFERENCE[2:],
     "past 0.4 V"),
    (settle.CLOCKED, settle.REFERENCE[:3] + settle.REFERENCE[4:], "no stage-1 reference"),
    (settle.CLOCKED, settle.REFERENCE[:-1], "no stage-2 reference"),
    ((), settle.REFERENCE, "clocked and reference"),
])
def test_bad_sequence_fails(clocked, reference, message):
    with pytest.raises(BenchError, match=message):
        settle.check_sequence(clocked, reference)


def test_committed_deck_is_up_to_date(tmp_path):
    copy = tmp_path / "settle.sp"
    copy.write_text(DECK.read_text())
    settle.update(copy)
    assert copy.read_text() == DECK.read_text()


def test_update_needs_both_markers(tmp_path):
    copy = tmp_path / "settle.sp"
    copy.write_text(DECK.read_text().replace(settle.END, "* end"))
    with pytest.raises(BenchError, match="must hold one"):
        settle.update(copy)


@pytest.mark.parametrize("start_ns, rise, fails", [
    (212.99, "a_rise", False), (213.01, "a_rise", True), (212.01, "a_rise", False), (211.99, "a_rise", True),
    (262.5, "b_rise", False), (265.0, "b_rise", True)])
def test_window_off_its_tick_fails(start_ns, rise, fails):
    if fails:
        with pytest.raises(BenchError, match="slipped"):
            settle.check_window("p2", start_ns * 1e-9, rise)
    else:
        settle.check_window("p2", start_ns * 1e-9, rise)


@pytest.mark.parametrize("name", ["p0", "p9", "px", "q"])
def test_window_of_no_clocked_period_fails(name):
    with pytest.raises(BenchError, match="names no clocked period"):
        settle.check_window(name, 212.5e-9, "a_rise")


def test_slipped_window_fails_the_settling_time():
    text = GOOD.replace("window p3 3.125e-7", "window p3 3.150e-7")
    with pytest.raises(BenchError, match="slipped"):
        settle.settling(settle.read(text), WAVE)
