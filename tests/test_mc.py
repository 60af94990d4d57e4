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


# limit of the own common-mode row on mc.cm_mv, which signoff/ota.toml does not hold yet
CM_MAX_MV = 20.0

GAIN = "gain 95.1243\ncm 0.4127\n"


def run(folder, gain=GAIN, settle_text=SETTLE):
    if gain is not None:
        (folder / "gain.txt").write_text(gain)
    if settle_text is not None:
        (folder / "settle.txt").write_text(settle_text)
    return mc.main(["--folder", str(folder)])


def figures(gain_db, first, second):
    text = SETTLE.replace("-0.399957", f"{-0.39996 + first:.6f}").replace("0.399958", f"{0.399961 + second:.6f}")
    return mc.figures(gain_db, settle.read(text, required=mc.REQUIRED), 0.4127)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ------------------------------------------------------------------------------
# Figures and the pass rule
# ------------------------------------------------------------------------------

def test_good_sample_passes(tmp_path, capsys):
    assert run(tmp_path) == 0
    values = printed(capsys)
    assert float(values["gain_db"]) == pytest.approx(95.1243)
    assert float(values["err_pct"]) == pytest.approx(0.000375, abs=1e-6)
    assert values["pass"] == "1"
    assert float(values["cm_mv"]) == pytest.approx(0.4127)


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
# Output common mode of the hold state
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cm_mv, failing", [(20.0001, True), (19.9999, False), (-20.0001, True),
                                            (-19.9999, False)])
def test_common_mode_just_past_its_limit_is_printed(tmp_path, capsys, cm_mv, failing):
    assert run(tmp_path, gain=f"gain 95.1243\ncm {cm_mv}\n") == 0
    value = float(printed(capsys)["cm_mv"])
    assert value == cm_mv
    assert (abs(value) > CM_MAX_MV) is failing


@pytest.mark.parametrize("gain", ["gain 95.1243\ncm -3.25\n", "cm -3.25\ngain 95.1243\n"])
def test_common_mode_read_in_either_order(tmp_path, capsys, gain):
    assert run(tmp_path, gain=gain) == 0
    values = printed(capsys)
    assert float(values["gain_db"]) == pytest.approx(95.1243)
    assert float(values["cm_mv"]) == pytest.approx(-3.25)


def test_common_mode_leaves_the_pass_rule_alone():
    assert figures(90.0, 0.0, 0.0)["pass"] == 1
    assert figures(71.0, 0.0, 0.0)["cm_mv"] == pytest.approx(0.4127)


def test_deck_reads_the_common_mode_of_the_hold_state():
    text = DECK.read_text()
    hold = text.index("alter vhold dc = 1")
    ac = text.index("ac dec 1 10 10", hold)
    common = text.index('echo "cm $&cm" >> gain.txt', ac)
    release = text.index("alter vhold dc = 0", hold)
    assert text.index("option keepopinfo", hold) < ac
    assert ac < text.index("setplot previous", ac) < common < release < text.index("tran ", release)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [None, "", "gain\n", "gain abc\ncm 0.4\n", "gain 90\ngain 91\ncm 0.4\n",
                                  "loss 90\ncm 0.4\n", "gain nan\ncm 0.4\n"])
def test_bad_gain_file_fails(tmp_path, gain):
    assert run(tmp_path, gain=gain) == 1


@pytest.mark.parametrize("gain", ["gain 95.1\n", "gain 95.1\ncm\n", "gain 95.1\ncm abc\n", "gain 95.1\ncm nan\n",
                                  "gain 95.1\ncm 0.4,-0.01\n", "gain 95.1\ncm 0.4\ncm 0.5\n",
                                  "gain 95.1\ncm 0.4 mV\n"])
def test_bad_common_mode_fails(tmp_path, capsys, gain):
    assert run(tmp_path, gain=gain) == 1
    assert "cm_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("settle_text", [None, "", SETTLE.replace("vref 0.4\n", ""),
                                         SETTLE.replace("ref1 r2", "ref1 r9"),
                                         SETTLE + "clk1 p2\n",
                                         SETTLE.replace("window p3 3.1252E-07", "window p3 3.1502E-07"),
                                         SETTLE.replace("window p3", "window p5")])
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
