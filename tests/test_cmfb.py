# ==============================================================================
# test_cmfb.py  Sequence and figures of the cmfb bench
# ==============================================================================

from pathlib import Path

import pytest

from andlay.bench import cmfb
from andlay.bench.cmfb import BenchError
from andlay.bench.settle import ns

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cmfb.sp"

LAST = cmfb.PERIODS - 1
BEFORE = cmfb.STEP_PERIOD - 1
CM = {1: 4.0e-3, 2: 6.0e-3}             # before the step
CM_STEP = {1: 7.5e-3, 2: 5.5e-3}        # after it, 0.5 mV from the stage-2 value before
STEP_S = cmfb.step_ns() * 1e-9
MV = 1e-3


# ------------------------------------------------------------------------------
# Files of known answer
# ------------------------------------------------------------------------------

def sample_ns(stage, period):
    return ns(cmfb.window_tick(stage, period)) + 0.02 + cmfb.WINDOW_NS


def window(stage, period, cm, highest=None, lowest=None, shift_ns=0.0, length_ns=cmfb.WINDOW_NS):
    start = (ns(cmfb.window_tick(stage, period)) + 0.02 + shift_ns) * 1e-9
    stop = start + length_ns * 1e-9
    highest = cm if highest is None else highest
    lowest = cm if lowest is None else lowest
    return f"window {stage} {period} {start:.9e} {stop:.9e} {cm:.9e} {highest:.9e} {lowest:.9e}"


def level(stage, period):
    """The common mode that the step reaches from stage 1 of the period after it."""
    if period > cmfb.STEP_PERIOD:
        return CM_STEP[stage]
    return CM[stage]


def text(values=None, drop=(), extra=(), step=None):
    """A cmfb.txt; values maps (stage, period) to a cm, or to (cm, highest, lowest)."""
    values = values or {}
    lines = []
    for period in range(1, cmfb.PERIODS):
        for stage in (1, 2):
            if (stage, period) in drop:
                continue
            value = values.get((stage, period), level(stage, period))
            if isinstance(value, tuple):
                lines.append(window(stage, period, *value))
            else:
                lines.append(window(stage, period, value))
    lines.append(step or f"step {STEP_S:.12e} {cmfb.STEP_V:g}")
    return "\n".join(lines + list(extra)) + "\n"


def figures(content):
    return cmfb.figures(*cmfb.read(content))


def recover_ns(stage, period):
    return sample_ns(stage, period) - cmfb.step_ns()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_settled_run():
    result = figures(text())
    assert result["err_mv"] == pytest.approx(6.0)
    assert result["cm1_mv"] == pytest.approx(4.0)
    assert result["cm2_mv"] == pytest.approx(6.0)
    assert result["err_step_mv"] == pytest.approx(7.5)
    assert result["cm1_step_mv"] == pytest.approx(7.5)
    assert result["cm2_step_mv"] == pytest.approx(5.5)
    assert result["drift_mv"] == pytest.approx(0.0)
    assert result["recover_ns"] == pytest.approx(recover_ns(2, cmfb.STEP_PERIOD))


@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_error_is_the_largest_distance_in_either_stage_and_sense(stage, sign):
    other = 3 - stage
    values = {}
    for period in (BEFORE - 1, BEFORE):
        values[(stage, period)] = (CM[stage], max(CM[stage], sign * 9 * MV), min(CM[stage], sign * 9 * MV))
        values[(other, period)] = (CM[other], 8 * MV, -7 * MV)
    assert figures(text(values))["err_mv"] == pytest.approx(9.0)


@pytest.mark.parametrize("first, second", [(-8 * MV, 7 * MV), (7 * MV, -8 * MV)])
def test_error_of_unequal_highest_and_lowest_in_both_orders(first, second):
    values = {(1, period): (0.0, max(first, second), min(first, second)) for period in (BEFORE - 1, BEFORE)}
    assert figures(text(values))["err_mv"] == pytest.approx(8.0)


def test_error_counts_only_the_settled_periods_before_the_step():
    values = {(1, 5): 90 * MV, (2, BEFORE - 2): 12 * MV, (1, BEFORE + 2): 20 * MV}
    result = figures(text(values))
    assert result["err_mv"] == pytest.approx(6.0)


# ------------------------------------------------------------------------------
# Periodic state
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("period", [BEFORE - 1, LAST - 1])
def test_change_just_inside_the_drift_bound_passes(stage, sign, period):
    value = level(stage, period) + sign * (cmfb.DRIFT_MV - 0.001) * MV
    result = figures(text({(stage, period): value}))
    name = "drift_mv" if period < cmfb.STEP_PERIOD else "drift_step_mv"
    assert result[name] == pytest.approx(cmfb.DRIFT_MV - 0.001, abs=1e-6)


@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("period, when", [(BEFORE - 1, "before"), (LAST - 1, "after")])
def test_sample_change_just_past_the_drift_bound_fails(stage, sign, period, when):
    value = level(stage, period) + sign * (cmfb.DRIFT_MV + 0.001) * MV
    with pytest.raises(BenchError, match=f"{when} the step, the stage {stage} sample changes .* not periodic"):
        figures(text({(stage, period): value}))


@pytest.mark.parametrize("stage", [1, 2])
def test_window_change_between_settled_periods_is_taken_at_its_larger(stage):
    cm = CM[stage]
    values = {(stage, BEFORE - 1): (cm, cm + 2 * MV, cm), (stage, BEFORE): (cm, cm + 5 * MV, cm)}
    assert figures(text(values))["err_mv"] == pytest.approx(cm / MV + 5)
    values = {(stage, BEFORE - 1): (cm, cm + 5 * MV, cm), (stage, BEFORE): (cm, cm + 2 * MV, cm)}
    assert figures(text(values))["err_mv"] == pytest.approx(cm / MV + 5)


# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_sample_just_inside_the_band_counts_as_recovered(stage, sign):
    period = cmfb.STEP_PERIOD + 1
    value = CM_STEP[stage] + sign * (cmfb.BAND_MV - 0.001) * MV
    assert figures(text({(stage, period): value}))["recover_ns"] == \
        pytest.approx(recover_ns(2, cmfb.STEP_PERIOD))


@pytest.mark.parametrize("stage, after", [(1, (2, cmfb.STEP_PERIOD + 1)), (2, (1, cmfb.STEP_PERIOD + 2))])
@pytest.mark.parametrize("sign", [1, -1])
def test_sample_just_past_the_band_delays_the_recovery(stage, after, sign):
    period = cmfb.STEP_PERIOD + 1
    value = CM_STEP[stage] + sign * (cmfb.BAND_MV + 0.001) * MV
    assert figures(text({(stage, period): value}))["recover_ns"] == pytest.approx(recover_ns(*after))


@pytest.mark.parametrize("early, late, after", [
    ((1, cmfb.STEP_PERIOD + 1), (2, cmfb.STEP_PERIOD + 2), (1, cmfb.STEP_PERIOD + 3)),
    ((2, cmfb.STEP_PERIOD + 1), (1, cmfb.STEP_PERIOD + 2), (2, cmfb.STEP_PERIOD + 2)),
])
def test_recovery_follows_the_last_sample_outside_the_band(early, late, after):
    values = {early: CM_STEP[early[0]] + 3 * MV, late: CM_STEP[late[0]] - 2 * MV}
    assert figures(text(values))["recover_ns"] == pytest.approx(recover_ns(*after))


def test_stage_2_sample_of_the_step_period_counts():
    values = {(2, cmfb.STEP_PERIOD): CM_STEP[2] + 1.5 * MV}
    assert figures(text(values))["recover_ns"] == pytest.approx(recover_ns(1, cmfb.STEP_PERIOD + 1))


def test_samples_before_the_step_do_not_count():
    values = {(1, cmfb.STEP_PERIOD): CM[1] + 0.1 * MV}
    assert figures(text(values))["recover_ns"] == pytest.approx(recover_ns(2, cmfb.STEP_PERIOD))


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("period", [1, BEFORE, LAST])
def test_missing_window_fails(stage, period):
    with pytest.raises(BenchError, match=f"no stage {stage} window in period {period}"):
        figures(text(drop={(stage, period)}))


def test_window_past_the_last_period_fails():
    with pytest.raises(BenchError, match="outside periods"):
        figures(text(extra=[window(1, cmfb.PERIODS, 0.0)]))


def test_repeated_window_fails():
    with pytest.raises(BenchError, match="appears twice"):
        cmfb.read(text(extra=[window(2, 3, 0.0)]))


def test_empty_file_fails():
    with pytest.raises(BenchError, match="holds no window"):
        cmfb.read("\n")


def test_missing_step_fails():
    content = "\n".join(line for line in text().splitlines() if not line.startswith("step"))
    with pytest.raises(BenchError, match="no step line"):
        cmfb.read(content)


def test_second_step_line_fails():
    with pytest.raises(BenchError, match="two step lines"):
        cmfb.read(text(extra=[f"step {STEP_S:.12e} 0.05"]))


@pytest.mark.parametrize("step", [f"step {STEP_S + 1e-9:.12e} 0.05", f"step {STEP_S:.12e} 0.04"])
def test_step_other_than_planned_fails(step):
    with pytest.raises(BenchError, match="not the planned"):
        figures(text(step=step))


@pytest.mark.parametrize("line", [
    "window 1 2 1.1e-07 1.5e-07 0.004 0.004",
    "window 3 2 1.1e-07 1.5e-07 0.004 0.004 0.004",
    "window 1 x 1.1e-07 1.5e-07 0.004 0.004 0.004",
    "step 2.26125e-06",
    "Error: measure hi1_2 failed",
])
def test_unread_line_fails(line):
    with pytest.raises(BenchError, match="unread line"):
        cmfb.read(text(extra=[line]))


@pytest.mark.parametrize("field", [3, 5, 6, 7])
@pytest.mark.parametrize("value, message", [("garbled", "not a number"), ("nan", "not a finite number"),
                                            ("inf", "not a finite number")])
def test_garbled_number_fails(field, value, message):
    fields = window(1, 1, 0.0).split()
    fields[field] = value
    with pytest.raises(BenchError, match=message):
        cmfb.read(" ".join(fields) + f"\nstep {STEP_S:.12e} 0.05")


def test_garbled_step_fails():
    with pytest.raises(BenchError, match="not a number"):
        cmfb.read(text(step="step soon 0.05"))


def test_lowest_above_highest_fails():
    with pytest.raises(BenchError, match="lowest common mode lies above"):
        cmfb.read(text({(1, 4): (0.0, -1 * MV, 1 * MV)}))


def shifted(shift_ns, first=1):
    """A file whose windows from period first on start shift_ns off the plan."""
    lines = []
    for line in text().splitlines():
        fields = line.split()
        if fields[0] == "window" and int(fields[2]) >= first:
            stage, period = int(fields[1]), int(fields[2])
            value = level(stage, period)
            line = window(stage, period, value, shift_ns=shift_ns)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("ticks", [-cmfb.SLIP_TICKS, -1, 1, cmfb.SLIP_TICKS])
def test_grid_shifted_by_whole_ticks_is_accepted_and_printed(ticks):
    result = figures(shifted(ticks * cmfb.TICK_NS))
    assert result["slip_ticks"] == ticks
    assert result["err_mv"] == pytest.approx(6.0)


def test_grid_shifted_early_in_the_run_only_is_accepted():
    assert figures(shifted(-cmfb.TICK_NS, first=cmfb.STEP_PERIOD - cmfb.SETTLED))["slip_ticks"] == -1
    assert figures(shifted(-cmfb.TICK_NS, first=6))["slip_ticks"] == -1


@pytest.mark.parametrize("ticks", [-cmfb.SLIP_TICKS - 1, cmfb.SLIP_TICKS + 1])
def test_grid_shifted_past_the_limit_fails(ticks):
    with pytest.raises(BenchError, match="not within"):
        figures(shifted(ticks * cmfb.TICK_NS))


@pytest.mark.parametrize("shift, fails", [(cmfb.SLACK_NS - 0.05, False), (cmfb.SLACK_NS + 0.05, True),
                                          (-cmfb.SLACK_NS - 0.05, True)])
def test_grid_off_whole_ticks(shift, fails):
    if fails:
        with pytest.raises(BenchError, match="not within"):
            figures(shifted(shift))
    else:
        assert figures(shifted(shift))["slip_ticks"] == 0


@pytest.mark.parametrize("period", [cmfb.STEP_PERIOD - cmfb.SETTLED + 1, cmfb.STEP_PERIOD + 1, LAST])
@pytest.mark.parametrize("sign", [1, -1])
def test_count_lost_within_the_measured_periods_fails(period, sign):
    with pytest.raises(BenchError, match="lost its count"):
        figures(shifted(sign * cmfb.TICK_NS, first=period))


@pytest.mark.parametrize("length, fails", [(cmfb.WINDOW_NS + cmfb.SLACK_NS - 0.05, False),
                                           (cmfb.WINDOW_NS + cmfb.SLACK_NS + 0.05, True),
                                           (cmfb.WINDOW_NS - cmfb.SLACK_NS - 0.05, True)])
def test_window_of_the_wrong_length(length, fails):
    content = window(1, 2, 0.0, length_ns=length) + f"\nstep {STEP_S:.12e} 0.05"
    if fails:
        with pytest.raises(BenchError, match="lasts"):
            cmfb.read(content)
    else:
        assert (1, 2) in cmfb.read(content)[0]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    assert cmfb.main(["--file", str(tmp_path / "cmfb.txt")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cmfb.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "cmfb.txt").write_text(text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmfb.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["err_mv"]) == pytest.approx(6.0)
    assert float(printed["recover_ns"]) == pytest.approx(recover_ns(2, cmfb.STEP_PERIOD), rel=1e-5)


def test_unsettled_run_exits_with_an_error(tmp_path, capsys):
    path = tmp_path / "cmfb.txt"
    path.write_text(text({(1, BEFORE - 1): CM[1] - 1 * MV}))
    assert cmfb.main(["--file", str(path)]) == 1
    assert "not periodic" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_holds_the_generated_blocks():
    deck = DECK.read_text()
    assert cmfb.sequence() in deck
    assert cmfb.measures() in deck


def test_deck_measures_every_window_of_every_period():
    block = cmfb.measures()
    for period in range(1, cmfb.PERIODS):
        for stage in (1, 2):
            assert f'echo "window {stage} {period} ' in block
    assert 'echo "step ' in block


@pytest.mark.parametrize("periods, step_period, message", [
    (cmfb.PERIODS, cmfb.SETTLED, "fewer than"),
    (cmfb.STEP_PERIOD + cmfb.SETTLED + 1, cmfb.STEP_PERIOD, "too few"),
])
def test_plan_without_room_fails(periods, step_period, message):
    with pytest.raises(BenchError, match=message):
        cmfb.measures(periods, step_period)
    with pytest.raises(BenchError, match=message):
        cmfb.figures({}, (STEP_S, cmfb.STEP_V), periods, step_period)


def test_update_needs_both_markers(tmp_path):
    deck = tmp_path / "cmfb.sp"
    deck.write_text(DECK.read_text().replace(cmfb.CONTROL_END, ""))
    with pytest.raises(BenchError, match="must hold one"):
        cmfb.update(deck)


def test_update_keeps_the_committed_deck(tmp_path):
    deck = tmp_path / "cmfb.sp"
    deck.write_text(DECK.read_text())
    cmfb.update(deck)
    assert deck.read_text() == DECK.read_text()
