# ==============================================================================
# test_startup.py  Figures of the start-up bench
# ==============================================================================

import re
from pathlib import Path

import pytest

from andlay.bench import startup
from andlay.bench.startup import BenchError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup.sp"

VDD = 1.2
POINTS = 2501                   # 0 to 2500 ns on a 1 ns grid, as the deck writes them
PERIOD = 100
LAST = (POINTS - 1) // PERIOD - 1
START = 600                     # ns, end of the start-up transient
OFFSET = 0.05                   # V off the periodic state before START
CURRENT = 720e-6


# ------------------------------------------------------------------------------
# Waveforms of known answer
# ------------------------------------------------------------------------------

def shape(k):
    return 0.005 if k < 50 else -0.003


def waveform():
    """Columns of an OTA that holds its periodic state from START on."""
    table = {name: [] for name in startup.COLUMNS}
    for k in range(POINTS):
        cm = shape(k % PERIOD) + (OFFSET if k < START else 0.0)
        table["time"].append(k * 1e-9)
        table["outp"].append(VDD / 2 + cm)
        table["outn"].append(VDD / 2 + cm)
        table["vcmo"].append(VDD / 2)
        table["vcmfb"].append(0.5)
        table["vdd"].append(VDD)
        table["i(vsupply)"].append(-CURRENT)
    return table


def shift(table, index, volts):
    table["outp"][index] += volts
    table["outn"][index] += volts


def last(k):
    return LAST * PERIOD + k


def render(table):
    lines = [" " + "  ".join(f"{name:<22}" for name in startup.COLUMNS)]
    for row in zip(*(table[name] for name in startup.COLUMNS)):
        lines.append(" " + "  ".join(f"{value: .15e}" for value in row))
    return "\n".join(lines) + "\n"


def figures(table, **options):
    return startup.figures(startup.read(render(table)), **options)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_clean_start():
    result = figures(waveform())
    assert result["startup_ns"] == pytest.approx(START)
    assert result["startup_cm_mv"] == pytest.approx(5)
    assert result["startup_cm1_mv"] == pytest.approx(5)
    assert result["startup_cm2_mv"] == pytest.approx(-3)
    assert result["startup_drift_mv"] == pytest.approx(0, abs=1e-9)
    assert result["startup_vd_mv"] == 0
    assert result["startup_isup_ua"] == pytest.approx(CURRENT * 1e6)


@pytest.mark.parametrize("high, low", [(0.008, -0.012), (0.012, -0.008)])
def test_largest_common_mode_error_for_unequal_values_in_both_orders(high, low):
    table = waveform()
    for cycle in range(START // PERIOD, LAST + 1):
        shift(table, cycle * PERIOD + 20, high - shape(20))
        shift(table, cycle * PERIOD + 70, low - shape(70))
    assert figures(table)["startup_cm_mv"] == pytest.approx(12)


def test_differential_output_is_rounded_to_a_microvolt():
    table = waveform()
    table["outp"][last(PERIOD - 1)] += 0.5e-3 + 0.3e-6
    table["outn"][last(PERIOD - 1)] -= 0.5e-3 + 0.3e-6
    assert figures(table)["startup_vd_mv"] == pytest.approx(1.001)


# ------------------------------------------------------------------------------
# Start-up band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_sample_just_past_the_band_sets_the_start_up(sign):
    table = waveform()
    shift(table, 1523, sign * (startup.BAND + 1e-5))
    assert figures(table)["startup_ns"] == pytest.approx(1524)


@pytest.mark.parametrize("sign", [1, -1])
def test_sample_just_inside_the_band_is_settled(sign):
    table = waveform()
    shift(table, 1523, sign * (startup.BAND - 1e-5))
    assert figures(table)["startup_ns"] == pytest.approx(START)


@pytest.mark.parametrize("early, late", [(0.03, 0.025), (0.025, 0.03)])
def test_latest_sample_outside_the_band_is_taken_in_both_orders(early, late):
    table = waveform()
    shift(table, 1210, early)
    shift(table, 1870, late)
    assert figures(table)["startup_ns"] == pytest.approx(1871)


def test_latest_sample_of_a_period_is_taken():
    table = waveform()
    shift(table, 1870, 0.03)
    shift(table, 1810, 0.04)
    assert figures(table)["startup_ns"] == pytest.approx(1871)


def test_start_up_in_the_period_before_the_last():
    table = waveform()
    shift(table, last(-1), 0.03)
    assert figures(table, drift_limit=50)["startup_ns"] == pytest.approx(LAST * PERIOD)


def test_no_start_up_fails():
    table = waveform()
    for k in range(START):
        shift(table, k, -OFFSET)
    with pytest.raises(BenchError, match="no start-up was found"):
        figures(table)


# ------------------------------------------------------------------------------
# Drift over the last period
# ------------------------------------------------------------------------------

def drifted(mv):
    table = waveform()
    for k in range(PERIOD):
        shift(table, last(k), mv * 1e-3)
    return table


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_inside_the_limit_passes(sign):
    result = figures(drifted(sign * (startup.DRIFT_MV - 0.001)))
    assert result["startup_drift_mv"] == pytest.approx(startup.DRIFT_MV - 0.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_past_the_limit_fails(sign):
    with pytest.raises(BenchError, match="still moves .* mV a period"):
        figures(drifted(sign * (startup.DRIFT_MV + 0.001)))


def test_drift_of_one_millivolt_fails():
    with pytest.raises(BenchError, match="past 0.5 mV"):
        figures(drifted(1.0))


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2), (-0.2, -0.4), (-0.4, -0.2)])
def test_largest_drift_for_unequal_changes_in_both_orders(first, second):
    table = waveform()
    shift(table, last(10), first * 1e-3)
    shift(table, last(60), second * 1e-3)
    assert figures(table)["startup_drift_mv"] == pytest.approx(0.4)


def test_only_the_last_two_periods_are_compared_for_drift():
    table = waveform()
    shift(table, (LAST - 1) * PERIOD - 30, 5e-3)
    assert figures(table)["startup_drift_mv"] == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------------------
# Start of the OTA
# ------------------------------------------------------------------------------

RULES = [
    ("outp", startup.RAIL + 1e-4, startup.RAIL - 1e-4),
    ("outn", startup.RAIL + 1e-4, startup.RAIL - 1e-4),
    ("outp", VDD - startup.RAIL - 1e-4, VDD - startup.RAIL + 1e-4),
    ("outn", VDD - startup.RAIL - 1e-4, VDD - startup.RAIL + 1e-4),
    ("vcmfb", startup.CONTROL_RAIL + 1e-4, startup.CONTROL_RAIL - 1e-4),
    ("vcmfb", VDD - startup.CONTROL_RAIL - 1e-4, VDD - startup.CONTROL_RAIL + 1e-4),
]


def railed(column, value):
    """A sample at the same place in every period, so that drift and start-up are unchanged."""
    table = waveform()
    for cycle in range(LAST + 1):
        table[column][cycle * PERIOD + 30] = value
    return table


@pytest.mark.parametrize("column, inside, outside", RULES)
def test_output_or_control_just_inside_the_rails_starts(column, inside, outside):
    assert "startup_ns" in figures(railed(column, inside))


@pytest.mark.parametrize("column, inside, outside", RULES)
def test_output_or_control_just_past_the_rails_fails(column, inside, outside):
    with pytest.raises(BenchError, match="did not start"):
        figures(railed(column, outside))


def test_rails_follow_the_supply_at_the_end():
    table = railed("outp", VDD - startup.RAIL - 1e-4)
    table["vdd"][last(PERIOD - 1)] = VDD - 2e-4
    with pytest.raises(BenchError, match="did not start"):
        figures(table)


@pytest.mark.parametrize("current_ua, fails", [(startup.LEAST_CURRENT_UA + 0.01, False),
                                               (startup.LEAST_CURRENT_UA, True),
                                               (0.0, True), (-50.0, True)])
def test_supply_current_of_a_started_ota(current_ua, fails):
    table = waveform()
    table["i(vsupply)"] = [-current_ua * 1e-6] * POINTS
    if fails:
        with pytest.raises(BenchError, match="did not start"):
            figures(table)
    else:
        assert figures(table)["startup_isup_ua"] == pytest.approx(current_ua)


def test_supply_current_is_averaged_over_the_last_period():
    table = waveform()
    table["i(vsupply)"][last(0)] = -CURRENT - 100e-6
    table["i(vsupply)"][last(PERIOD)] = -5 * CURRENT
    assert figures(table)["startup_isup_ua"] == pytest.approx(CURRENT * 1e6 + 1)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_empty_file_fails():
    with pytest.raises(BenchError, match="holds no waveform table"):
        startup.read("\n")


def test_missing_column_fails():
    content = render(waveform()).replace("i(vsupply)", "vsupply#branch", 1)
    with pytest.raises(BenchError, match="has the columns"):
        startup.read(content)


def test_short_row_fails():
    lines = render(waveform()).splitlines()
    lines[40] = lines[40].rsplit(None, 1)[0]
    with pytest.raises(BenchError, match="unread line"):
        startup.read("\n".join(lines))


def test_error_line_in_the_table_fails():
    with pytest.raises(BenchError, match="unread line"):
        startup.read(render(waveform()) + "error: the OTA did not start\n")


@pytest.mark.parametrize("value, message", [("garbled", "not a number"), ("nan", "not a finite number"),
                                            ("inf", "not a finite number"),
                                            ("-inf", "not a finite number")])
def test_garbled_number_fails(value, message):
    lines = render(waveform()).splitlines()
    fields = lines[900].split()
    fields[4] = value
    lines[900] = " ".join(fields)
    with pytest.raises(BenchError, match=message):
        startup.read("\n".join(lines))


def test_header_alone_fails():
    with pytest.raises(BenchError, match="fewer than two time points"):
        figures({name: [] for name in startup.COLUMNS})


def test_missing_time_point_fails():
    table = waveform()
    for column in table.values():
        del column[1300]
    with pytest.raises(BenchError, match="not uniform at 1301 ns"):
        figures(table)


def test_grid_off_zero_fails():
    table = waveform()
    table["time"] = [time + 0.5e-9 for time in table["time"]]
    with pytest.raises(BenchError, match="does not start at 0"):
        figures(table)


def test_step_that_misses_a_sampling_instant_fails():
    table = {name: values[::2] for name, values in waveform().items()}
    with pytest.raises(BenchError, match="45 ns is not a whole number"):
        figures(table)


def test_run_of_one_period_fails():
    table = {name: values[:PERIOD + 1] for name, values in waveform().items()}
    with pytest.raises(BenchError, match="1 whole periods, fewer than 2"):
        figures(table)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / startup.RESULT).write_text(render(waveform()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) == 0
    result = printed(capsys.readouterr().out)
    assert result["startup_ns"] == pytest.approx(START)
    assert result["startup_isup_ua"] == pytest.approx(720)
    assert set(result) == {"startup_ns", "startup_cm_mv", "startup_cm1_mv", "startup_cm2_mv",
                           "startup_drift_mv", "startup_vd_mv", "startup_isup_ua"}


def test_missing_file_fails(tmp_path, capsys):
    assert startup.main(["--file", str(tmp_path / startup.RESULT)]) == 1
    output = capsys.readouterr()
    assert "is missing" in output.err
    assert output.out == ""


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_unsettled_run_prints_no_figure(tmp_path, capsys):
    path = tmp_path / startup.RESULT
    path.write_text(render(drifted(startup.DRIFT_MV + 0.001)))
    assert startup.main(["--file", str(path)]) == 1
    output = capsys.readouterr()
    assert "too short" in output.err
    assert output.out == ""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_writes_the_columns_that_the_reader_takes():
    written = re.findall(r"^wrdata\s+(\S+)\s+(.+)$", DECK.read_text(), re.MULTILINE)
    assert written == [(startup.RESULT, " ".join(startup.COLUMNS[1:]))]


def test_deck_writes_a_fresh_file_at_full_precision():
    deck = DECK.read_text()
    assert f"shell rm -f {startup.RESULT}" in deck
    assert "set numdgt=15" in deck
    assert "set wr_singlescale" in deck and "set wr_vecnames" in deck
    assert "echo" not in deck.split(".control", 1)[1]
