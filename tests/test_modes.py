# ==============================================================================
# test_modes.py  Sequence and figures of the modes bench
# ==============================================================================

from pathlib import Path

import pytest

from andlay.bench import modes
from andlay.bench.modes import BenchError
from andlay.bench.settle import edges, ns

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "modes.sp"

I1 = 0.94e-3
I2 = 0.68e-3


# ------------------------------------------------------------------------------
# Files of known answer
# ------------------------------------------------------------------------------

def window(stage, period, current, end_current=None, shift_ns=0.0, length_ns=modes.WINDOW_NS):
    tick = edges(modes.STEP, period * modes.STEP.ticks)["a_rise" if stage == 1 else "b_rise"]
    start = (ns(tick) + 0.02 + shift_ns) * 1e-9
    stop = start + length_ns * 1e-9
    end_current = current if end_current is None else end_current
    return f"window {stage} {period} {start:.6e} {stop:.6e} {-current:.9e} {-end_current:.9e}"


def text(currents=None, drop=(), extra=()):
    """A modes.txt of every period; currents maps (stage, period) to a current drawn."""
    currents = currents or {}
    lines = []
    for period in range(1, modes.PERIODS + 1):
        for stage, current in ((1, I1), (2, I2)):
            if (stage, period) not in drop:
                lines.append(window(stage, period, currents.get((stage, period), current)))
    return "\n".join(lines + list(extra)) + "\n"


def figures(content, **options):
    return modes.figures(modes.read(content), **options)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_the_last_period():
    result = figures(text({(1, modes.PERIODS): 0.9401e-3}))
    assert result["i1_ma"] == pytest.approx(0.9401)
    assert result["i2_ma"] == pytest.approx(0.68)
    assert result["ratio"] == pytest.approx(0.68 / 0.9401)
    assert result["repeat_pct"] == pytest.approx(0.0001 / 0.9401 * 100)


def test_end_currents_are_read_apart_from_the_averages():
    last = modes.PERIODS
    content = text(drop={(1, last)}, extra=[window(1, last, I1, end_current=0.9e-3)])
    result = figures(content)
    assert result["i1_ma"] == pytest.approx(0.94)
    assert result["i1_end_ma"] == pytest.approx(0.9)


@pytest.mark.parametrize("first, second", [(0.9e-3, 0.6e-3), (0.6e-3, 0.9e-3)])
def test_ratio_for_unequal_currents_in_both_orders(first, second):
    currents = {}
    for period in range(1, modes.PERIODS + 1):
        currents[(1, period)] = first
        currents[(2, period)] = second
    result = figures(text(currents))
    assert result["ratio"] == pytest.approx(second / first)
    assert result["i1_ma"] == pytest.approx(first * 1e3)
    assert result["i2_ma"] == pytest.approx(second * 1e3)


# ------------------------------------------------------------------------------
# Repetition from one period to the next
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stage, current", [(1, I1), (2, I2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_change_just_inside_the_tolerance_passes(stage, current, sign):
    before = current * (1 + sign * (modes.TOLERANCE_PCT - 0.001) / 100)
    result = figures(text({(stage, modes.PERIODS - 1): before}))
    assert result["repeat_pct"] == pytest.approx(modes.TOLERANCE_PCT - 0.001)


@pytest.mark.parametrize("stage, current", [(1, I1), (2, I2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_change_just_past_the_tolerance_fails(stage, current, sign):
    before = current * (1 + sign * (modes.TOLERANCE_PCT + 0.001) / 100)
    with pytest.raises(BenchError, match=f"stage {stage} current changes .* does not repeat"):
        figures(text({(stage, modes.PERIODS - 1): before}))


def test_only_the_last_two_periods_are_compared():
    assert figures(text({(1, 1): 2 * I1}))["i1_ma"] == pytest.approx(0.94)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("period", [1, modes.PERIODS])
def test_missing_window_fails(stage, period):
    with pytest.raises(BenchError, match=f"no stage {stage} window in period {period}"):
        figures(text(drop={(stage, period)}))


def test_window_past_the_last_period_fails():
    with pytest.raises(BenchError, match="outside the"):
        figures(text(extra=[window(1, modes.PERIODS + 1, I1)]))


def test_repeated_window_fails():
    with pytest.raises(BenchError, match="appears twice"):
        modes.read(text(extra=[window(2, 1, I2)]))


def test_empty_file_fails():
    with pytest.raises(BenchError, match="holds no window"):
        modes.read("\n")


@pytest.mark.parametrize("line", [
    "window 1 2 1.1e-07 1.5e-07 -9e-04",
    "window 3 2 1.1e-07 1.5e-07 -9e-04 -9e-04",
    "window 1 x 1.1e-07 1.5e-07 -9e-04 -9e-04",
    "cascode 1 2 1.1e-07 1.5e-07 -9e-04 -9e-04",
    "Error: measure isup1_2 failed",
])
def test_unread_line_fails(line):
    with pytest.raises(BenchError, match="unread line"):
        modes.read(text(extra=[line]))


@pytest.mark.parametrize("value, message", [("garbled", "not a number"), ("nan", "not a finite number"),
                                            ("inf", "not a finite number")])
def test_garbled_number_fails(value, message):
    fields = window(1, 1, I1).split()
    fields[5] = value
    with pytest.raises(BenchError, match=message):
        modes.read(" ".join(fields))


@pytest.mark.parametrize("current", [0.0, -1e-4])
@pytest.mark.parametrize("end", [False, True])
def test_zero_or_negative_current_fails(current, end):
    line = window(1, 1, I1, end_current=current) if end else window(1, 1, current, end_current=I1)
    with pytest.raises(BenchError, match="draws no current"):
        modes.read(line)


@pytest.mark.parametrize("shift, fails", [(modes.SLACK_NS - 0.05, False), (modes.SLACK_NS + 0.05, True),
                                          (-modes.SLACK_NS - 0.05, True), (modes.TICK_NS, True)])
def test_window_off_its_tick(shift, fails):
    line = window(2, 2, I2, shift_ns=shift)
    if fails:
        with pytest.raises(BenchError, match="starts at .* not at tick 100"):
            modes.read(line)
    else:
        assert (2, 2) in modes.read(line)


@pytest.mark.parametrize("length, fails", [(modes.WINDOW_NS + modes.SLACK_NS - 0.05, False),
                                           (modes.WINDOW_NS + modes.SLACK_NS + 0.05, True),
                                           (modes.WINDOW_NS - modes.SLACK_NS - 0.05, True)])
def test_window_of_the_wrong_length(length, fails):
    line = window(1, 2, I1, length_ns=length)
    if fails:
        with pytest.raises(BenchError, match="lasts"):
            modes.read(line)
    else:
        assert (1, 2) in modes.read(line)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    assert modes.main(["--file", str(tmp_path / "modes.txt")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modes.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "modes.txt").write_text(text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modes.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["i1_ma"]) == pytest.approx(0.94)
    assert float(printed["ratio"]) == pytest.approx(0.68 / 0.94, rel=1e-5)


def test_failed_repetition_exits_with_an_error(tmp_path, capsys):
    path = tmp_path / "modes.txt"
    path.write_text(text({(2, modes.PERIODS - 1): 2 * I2}))
    assert modes.main(["--file", str(path)]) == 1
    assert "does not repeat" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_holds_the_generated_blocks():
    deck = DECK.read_text()
    assert modes.sequence() in deck
    assert modes.measures() in deck


def test_deck_measures_every_window_of_every_period():
    block = modes.measures()
    for period in range(1, modes.PERIODS + 1):
        for stage in (1, 2):
            assert f'echo "window {stage} {period} ' in block


def test_too_few_periods_fail():
    with pytest.raises(BenchError, match="two clocked periods"):
        modes.measures(count=1)
    with pytest.raises(BenchError, match="two periods"):
        modes.figures({}, count=1)


def test_step_outside_the_range_fails():
    with pytest.raises(BenchError, match="past 0.4 V"):
        modes.sequence(step=modes.Period(0.45, 3, 3, clocked=True))
    with pytest.raises(BenchError, match="out of -3 to 3"):
        modes.sequence(step=modes.Period(-0.35, 4, 3, clocked=True))


def test_update_needs_both_markers(tmp_path):
    deck = tmp_path / "modes.sp"
    deck.write_text(DECK.read_text().replace(modes.CONTROL_END, ""))
    with pytest.raises(BenchError, match="must hold one"):
        modes.update(deck)


def test_update_keeps_the_committed_deck(tmp_path):
    deck = tmp_path / "modes.sp"
    deck.write_text(DECK.read_text())
    modes.update(deck)
    assert deck.read_text() == DECK.read_text()
