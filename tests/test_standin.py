# ==============================================================================
# test_standin.py  Figures of the CMFB stand-in bench
# ==============================================================================

import re
from pathlib import Path

import pytest

from andlay.bench import standin
from andlay.bench.standin import BenchError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "standin.sp"

VCMO = 0.6
POINTS = 2501
PERIOD = 100
LAST = (POINTS - 1) // PERIOD - 1
STANDIN = {"standin1": 0.2e-3, "standin2": 0.25e-3}


# ------------------------------------------------------------------------------
# Files of known answer
# ------------------------------------------------------------------------------

def waveform(first=3.5e-3, second=5.6e-3):
    """Common mode of a settled clocked run, first in stage-1 mode and second in stage-2."""
    table = {name: [] for name in standin.COLUMNS}
    for k in range(POINTS):
        cm = first if k % PERIOD < 50 else second
        table["time"].append(k * 1e-9)
        table["outp"].append(VCMO + cm + 0.1)
        table["outn"].append(VCMO + cm - 0.1)
        table["vcmo"].append(VCMO)
    return table


def shift(table, index, volts):
    table["outp"][index] += volts
    table["outn"][index] += volts


def last(k):
    return LAST * PERIOD + k


def render(table, points=None, extra=()):
    points = STANDIN if points is None else points
    lines = [f"{name} = {value:.15e}" for name, value in points.items()]
    lines += list(extra)
    lines.append(" " + "  ".join(f"{name:<22}" for name in standin.COLUMNS))
    for row in zip(*(table[name] for name in standin.COLUMNS)):
        lines.append(" " + "  ".join(f"{value: .15e}" for value in row))
    return "\n".join(lines) + "\n"


def figures(content, **options):
    return standin.figures(*standin.read(content), **options)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_both_modes():
    result = figures(render(waveform()))
    assert result["cmsi1_mv"] == pytest.approx(0.2)
    assert result["cmsi2_mv"] == pytest.approx(0.25)
    assert result["cmsc1_mv"] == pytest.approx(3.5)
    assert result["cmsc2_mv"] == pytest.approx(5.6)
    assert result["standin_mv"] == pytest.approx(5.35)
    assert result["standin_drift_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second, gap", [(8e-3, 5e-3, 7.8), (5e-3, 8e-3, 7.75),
                                                (-8e-3, 5e-3, 8.2), (5e-3, -8e-3, 8.25)])
def test_larger_gap_for_unequal_modes_in_both_orders(first, second, gap):
    assert figures(render(waveform(first, second)))["standin_mv"] == pytest.approx(gap)


@pytest.mark.parametrize("one, two, gap", [(6e-3, 0.0, 6.0), (0.0, 6e-3, 6.1)])
def test_larger_gap_for_unequal_stand_in_points_in_both_orders(one, two, gap):
    points = {"standin1": 3.5e-3 + one, "standin2": 5.6e-3 + two}
    assert figures(render(waveform(3.5e-3, 5.5e-3), points))["standin_mv"] == pytest.approx(gap)


def test_samples_are_read_at_45_and_95_ns_of_the_last_period():
    table = waveform()
    shift(table, last(45), 1e-3)
    shift(table, last(95), -1e-3)
    result = figures(render(table), drift_limit=5)
    assert result["cmsc1_mv"] == pytest.approx(4.5)
    assert result["cmsc2_mv"] == pytest.approx(4.6)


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
    result = figures(render(drifted(sign * (standin.DRIFT_MV - 0.001))))
    assert result["standin_drift_mv"] == pytest.approx(standin.DRIFT_MV - 0.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_past_the_limit_fails(sign):
    with pytest.raises(BenchError, match="still moves .* mV a period"):
        figures(render(drifted(sign * (standin.DRIFT_MV + 0.001))))


@pytest.mark.parametrize("first, second", [(0.2, 0.45), (0.45, 0.2)])
def test_largest_drift_for_unequal_changes_in_both_orders(first, second):
    table = waveform()
    shift(table, last(3), first * 1e-3)
    shift(table, last(97), -second * 1e-3)
    assert figures(render(table))["standin_drift_mv"] == pytest.approx(0.45)


def test_only_the_last_two_periods_are_compared_for_drift():
    table = waveform()
    shift(table, last(-130), 5e-3)
    assert figures(render(table))["standin_drift_mv"] == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", standin.MODES)
def test_missing_stand_in_point_fails(name):
    points = {key: value for key, value in STANDIN.items() if key != name}
    with pytest.raises(BenchError, match=f"no {name} line"):
        standin.read(render(waveform(), points))


def test_repeated_stand_in_point_fails():
    with pytest.raises(BenchError, match="appears twice"):
        standin.read(render(waveform(), extra=["standin1 = 1e-4"]))


@pytest.mark.parametrize("line", ["standin3 = 1e-4", "standin1 1e-4", "op1.op1.standin1 = 1e-4",
                                  "Error: no such vector standin2"])
def test_unread_line_fails(line):
    with pytest.raises(BenchError, match="unread line"):
        standin.read(render(waveform(), extra=[line]))


def test_stand_in_point_below_the_table_fails():
    points = {"standin1": STANDIN["standin1"]}
    content = render(waveform(), points) + "standin2 = 2.5e-4\n"
    with pytest.raises(BenchError, match="unread line"):
        standin.read(content)


@pytest.mark.parametrize("value, message", [("garbled", "not a number"), ("nan", "not a finite number"),
                                            ("inf", "not a finite number")])
def test_garbled_stand_in_point_fails(value, message):
    content = render(waveform(), {"standin1": 1e-4}, extra=[f"standin2 = {value}"])
    with pytest.raises(BenchError, match=message):
        standin.read(content)


@pytest.mark.parametrize("value, message", [("garbled", "not a number"), ("nan", "not a finite number")])
def test_garbled_sample_fails(value, message):
    lines = render(waveform()).splitlines()
    fields = lines[1500].split()
    fields[2] = value
    lines[1500] = " ".join(fields)
    with pytest.raises(BenchError, match=message):
        standin.read("\n".join(lines))


def test_missing_table_fails():
    content = "\n".join(f"{name} = {value:e}" for name, value in STANDIN.items())
    with pytest.raises(BenchError, match="holds no waveform table"):
        standin.read(content)


def test_empty_file_fails():
    with pytest.raises(BenchError, match="holds no waveform table"):
        standin.read("")


def test_missing_column_fails():
    content = render(waveform()).replace("vcmo", "vcm", 1)
    with pytest.raises(BenchError, match="has the columns"):
        standin.read(content)


def test_short_run_fails():
    table = {name: values[:PERIOD + 50] for name, values in waveform().items()}
    with pytest.raises(BenchError, match="fewer than 2"):
        figures(render(table))


def test_missing_time_point_fails():
    table = waveform()
    for column in table.values():
        del column[700]
    with pytest.raises(BenchError, match="not uniform"):
        figures(render(table))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / standin.RESULT).write_text(render(waveform()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert standin.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["standin_mv"]) == pytest.approx(5.35)
    assert set(printed) == {"cmsi1_mv", "cmsi2_mv", "cmsc1_mv", "cmsc2_mv", "standin_mv",
                            "standin_drift_mv"}


def test_missing_file_fails(tmp_path, capsys):
    assert standin.main(["--file", str(tmp_path / standin.RESULT)]) == 1
    output = capsys.readouterr()
    assert "is missing" in output.err
    assert output.out == ""


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert standin.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_unsettled_run_prints_no_figure(tmp_path, capsys):
    path = tmp_path / standin.RESULT
    path.write_text(render(drifted(standin.DRIFT_MV + 0.001)))
    assert standin.main(["--file", str(path)]) == 1
    output = capsys.readouterr()
    assert "too short" in output.err
    assert output.out == ""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_writes_what_the_reader_takes():
    deck = DECK.read_text()
    written = re.findall(r"^wrdata\s+(\S+)\s+(.+)$", deck, re.MULTILINE)
    assert written == [(standin.RESULT, " ".join(standin.COLUMNS[1:]))]
    printed = re.findall(r"^print\s+(\S+)\s+>>\s+(\S+)$", deck, re.MULTILINE)
    assert printed == [(name, standin.RESULT) for name in standin.MODES]


def test_deck_appends_to_a_fresh_file_at_full_precision():
    deck = DECK.read_text()
    control = deck.split(".control", 1)[1]
    assert control.index(f"shell rm -f {standin.RESULT}") < control.index("print standin1")
    assert "set appendwrite" in control and "set numdgt=15" in control
    assert "echo" not in control
