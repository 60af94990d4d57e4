# ==============================================================================
# test_mc.py  Figures of the mc bench
# ==============================================================================

from pathlib import Path

import pytest

from andlay.bench import mc, settle
from andlay.bench.settle import BenchError

DECK = Path(__file__).resolve().parents[1] / "benches" / "mc.sp"

SETTLE = """\
clk1 p2 r1 -0.399957
window p2 2.1252E-07 2.5742E-07
clk1 p3 r2 0.399958
window p3 3.1252E-07 3.5742E-07
ref1 r1 0.2 -3 -0.39996
ref1 r2 -0.2 3 0.399961
vref 0.4
"""


def run(folder, gain="gain 95.1243\n", settle_text=SETTLE):
    if gain is not None:
        (folder / "gain.txt").write_text(gain)
    if settle_text is not None:
        (folder / "settle.txt").write_text(settle_text)
    return mc.main(["--folder", str(folder)])


def figures(gain_db, first, second):
    text = SETTLE.replace("-0.399957", f"{-0.39996 + first:.6f}").replace("0.399958", f"{0.399961 + second:.6f}")
    return mc.figures(gain_db, settle.read(text, required=mc.REQUIRED))


# ------------------------------------------------------------------------------
# Figures and the pass rule
# ------------------------------------------------------------------------------

def test_good_sample_passes(tmp_path, capsys):
    assert run(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(95.1243)
    assert float(printed["err_pct"]) == pytest.approx(0.000375, abs=1e-6)
    assert printed["pass"] == "1"


@pytest.mark.parametrize("gain_db, passed", [(72.0, 1), (71.999, 0)])
def test_gain_just_past_its_limit_fails(gain_db, passed):
    assert figures(gain_db, 0.0, 0.0)["pass"] == passed


@pytest.mark.parametrize("error_v, passed", [(0.00079, 1), (0.00081, 0)])
def test_error_just_past_its_limit_fails(error_v, passed):
    # 0.8 mV is 0.1 % of the 0.8 V full scale
    assert figures(90.0, error_v, 0.0)["pass"] == passed


def test_larger_error_is_taken_in_either_order():
    first = figures(90.0, 0.0004, -0.0002)["err_pct"]
    second = figures(90.0, -0.0002, 0.0004)["err_pct"]
    assert first == pytest.approx(0.05, abs=1e-6)
    assert second == pytest.approx(0.05, abs=1e-6)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [None, "", "gain\n", "gain abc\n", "gain 90\ngain 91\n", "loss 90\n",
                                  "gain nan\n"])
def test_bad_gain_file_fails(tmp_path, gain):
    assert run(tmp_path, gain=gain) == 1


@pytest.mark.parametrize("settle_text", [None, "", SETTLE.replace("vref 0.4\n", ""),
                                         SETTLE.replace("ref1 r2", "ref1 r9"),
                                         SETTLE + "clk1 p2\n"])
def test_bad_settle_file_fails(tmp_path, settle_text):
    assert run(tmp_path, settle_text=settle_text) == 1


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mc.main([]) == 1


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_committed_deck_is_up_to_date(tmp_path):
    copy = tmp_path / "mc.sp"
    copy.write_text(DECK.read_text())
    settle.update(copy)
    assert copy.read_text() == DECK.read_text()


def test_deck_reads_only_stage1_steps():
    text = DECK.read_text()
    assert "clk1 p2" in text and "clk1 p3" in text
    assert "clk2" not in text and "ref2" not in text


def test_unknown_deck_name_fails(tmp_path):
    copy = tmp_path / "other.sp"
    copy.write_text(DECK.read_text())
    with pytest.raises(BenchError, match="no sequence is planned"):
        settle.update(copy)
