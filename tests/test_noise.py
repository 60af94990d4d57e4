# ==============================================================================
# test_noise.py  Figures of the noise bench
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from andlay.bench import noise
from andlay.bench.noise import BenchError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise.sp"

LOW = 1e3
TOP = 1e10
POINTS = 40                     # a decade
GAIN0 = 4.0
POLE = 50e6
PAIR = 8e-9                     # white input densities, V/rtHz
SINK = 6e-9
FLICKER = 1e-10                 # input flicker power at 1 Hz, V^2
PAIR_NAME = "n.xdut.xcore.xmp1a.nsg13_lv_pmos"
SINK_NAME = "n.xdut.xcore.xmsinka.nsg13_lv_nmos"
OPPOINT = """temp 27
cm 0.25
gm pair 2e-3 2e-3
gm sink 4e-3 4e-3
gm load 3e-3 3e-3
"""


# ------------------------------------------------------------------------------
# Files of known answer
# ------------------------------------------------------------------------------

def grid():
    count = round(math.log10(TOP / LOW) * POINTS)
    return [LOW * 10 ** (index / POINTS) for index in range(count + 1)]


def single_pole(at, pole=POLE, gain0=GAIN0):
    return gain0 / complex(1, at / pole)


def row(values):
    return " ".join(f"{value:.12e}" for value in values)


def gain_text(gain=single_pole):
    lines = [" frequency gain gain"]
    for at in grid():
        value = gain(at)
        lines.append(row([at, value.real, value.imag]))
    return "\n".join(lines) + "\n"


def noise_text(gain=single_pole, extra=(), scale=None, pair=PAIR, sink=SINK):
    """A noise.txt of a flicker and white pair and a white sink.

    extra holds (element, input density function) pairs outside the two devices, and
    scale maps a column name to a factor on its values after the totals are formed.
    """
    scale = scale or {}
    elements = [
        (PAIR_NAME, [("idid", lambda at: pair), ("flicker", lambda at: 0.0),
                     ("flicker", lambda at: math.sqrt(FLICKER / at))]),
        (SINK_NAME, [("idid", lambda at: sink), ("flicker", lambda at: 0.0)]),
    ] + [(name, [("thermal", density)]) for name, density in extra]

    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum"]
    for element, sources in elements:
        names.append(f"onoise_{element}")
        names.extend(f"onoise_{element}_{kind}" for kind, _ in sources)

    lines = [" " + " ".join(names)]
    for at in grid():
        magnitude = abs(gain(at))
        columns = []
        output = 0.0
        for element, sources in elements:
            parts = [density(at) * magnitude for _, density in sources]
            total = math.sqrt(sum(part ** 2 for part in parts))
            output += total ** 2
            columns.append(total)
            columns.extend(parts)
        output = math.sqrt(output)
        values = [at, at, output / magnitude, output] + columns
        values = [value * scale.get(name, 1.0) for name, value in zip(names, values)]
        lines.append(row(values))
    return "\n".join(lines) + "\n"


def figures(gain=single_pole, oppoint=OPPOINT, **options):
    return noise.figures(gain_text(gain), noise_text(gain, **options), oppoint)


def lorentz(low, high, pole=POLE):
    return pole * (math.atan(high / pole) - math.atan(low / pole))


def flicker_in_band(low, high, pole=POLE):
    return FLICKER * (math.log(high / low)
                      - 0.5 * math.log((1 + (high / pole) ** 2) / (1 + (low / pole) ** 2)))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_integrated_noise_of_a_single_pole_loop():
    result = figures()
    white = (PAIR ** 2 + SINK ** 2) * lorentz(LOW, TOP)
    flicker = flicker_in_band(LOW, TOP)
    assert result["white_uvrms"] == pytest.approx(math.sqrt(white) * 1e6, rel=1e-3)
    assert result["flicker_uvrms"] == pytest.approx(math.sqrt(flicker) * 1e6, rel=1e-3)
    assert result["in_uvrms"] == pytest.approx(math.sqrt(white + flicker) * 1e6, rel=1e-3)
    assert result["out_uvrms"] == pytest.approx(result["in_uvrms"] * GAIN0, rel=1e-9)
    assert result["stage_uvrms"] == pytest.approx(result["out_uvrms"] / 4, rel=1e-9)


def test_band_edges_and_noise_gain():
    result = figures()
    assert result["f_low_khz"] == pytest.approx(1.0)
    assert result["noise_gain"] == pytest.approx(abs(single_pole(LOW)))
    assert result["f3db_mhz"] == pytest.approx(POLE / 1e6, rel=2e-3)
    assert result["fnoise_mhz"] == pytest.approx(lorentz(LOW, TOP) / 1e6, rel=1e-3)


def test_brick_wall_band_up_to_the_corner():
    result = figures()
    expected = (PAIR ** 2 + SINK ** 2) * (POLE - LOW) + FLICKER * math.log(POLE / LOW)
    assert result["in3db_uvrms"] == pytest.approx(math.sqrt(expected) * 1e6, rel=2e-3)


def test_lowest_decade_of_flicker():
    assert figures()["decade_uvrms"] == pytest.approx(math.sqrt(FLICKER * math.log(10)) * 1e6, rel=1e-3)


def test_spot_densities_at_10_mhz():
    result = figures()
    white = math.hypot(PAIR, SINK)
    assert result["white_nv"] == pytest.approx(white * 1e9, rel=1e-6)
    assert result["core_nv"] == pytest.approx(white * 1e9, rel=1e-6)
    assert result["density_nv"] == pytest.approx(math.sqrt(white ** 2 + FLICKER / 10e6) * 1e9, rel=1e-6)


def test_shares_of_the_groups():
    result = figures()
    pair = PAIR ** 2 * lorentz(LOW, TOP) + flicker_in_band(LOW, TOP)
    sink = SINK ** 2 * lorentz(LOW, TOP)
    assert result["pair_pct"] == pytest.approx(pair / (pair + sink) * 100, rel=2e-3)
    assert result["pair_pct"] + result["sink_pct"] == pytest.approx(100)
    assert result["load_pct"] == 0 and result["booster_pct"] == 0 and result["bench_pct"] == 0


def test_common_mode_is_passed_on():
    assert figures()["cm_mv"] == pytest.approx(0.25)


def test_core_density_leaves_out_the_other_groups():
    result = figures(extra=[("n.xdut.xbnn.xmin1.nsg13_lv_pmos", lambda at: 5e-9)])
    assert result["core_nv"] == pytest.approx(math.hypot(PAIR, SINK) * 1e9, rel=1e-6)
    assert result["white_nv"] == pytest.approx(math.sqrt(PAIR ** 2 + SINK ** 2 + 25e-18) * 1e9, rel=1e-6)
    assert result["booster_pct"] > 0


def test_group_of_each_device():
    assert noise.group("n.xdut.xcore.xmp1b.nsg13_lv_pmos") == "pair"
    assert noise.group("n.xdut.xcore.xmswsa.nsg13_lv_nmos") == "sink"
    assert noise.group("n.xdut.xcore.xmcmfbb.nsg13_lv_pmos") == "load"
    assert noise.group("n.xdut.xcore.xmpcasa.nsg13_lv_pmos") == "cascode"
    assert noise.group("r.xdut.xbpp.xccomp.r1") == "booster"
    assert noise.group("n.xdut.xbias.xmmaster.nsg13_lv_nmos") == "bias"
    assert noise.group("n.xdut.xcore.xmp2a.nsg13_lv_pmos") == "other"
    assert noise.group("rs2p") is None


# ------------------------------------------------------------------------------
# Hand estimate
# ------------------------------------------------------------------------------

def hand(pair, others, celsius=27.0):
    return math.sqrt(8 * noise.BOLTZMANN * (celsius + noise.KELVIN) / 3 / pair * (1 + others / pair))


def test_hand_estimate():
    expected = math.sqrt(2) * hand(2e-3, 7e-3)
    assert figures()["hand_nv"] == pytest.approx(expected * 1e9, rel=1e-9)


@pytest.mark.parametrize("first, second", [(2e-3, 2.5e-3), (2.5e-3, 2e-3)])
def test_hand_estimate_of_unequal_sides_in_both_orders(first, second):
    oppoint = OPPOINT.replace("gm pair 2e-3 2e-3", f"gm pair {first} {second}")
    expected = math.hypot(hand(first, 7e-3), hand(second, 7e-3))
    assert figures(oppoint=oppoint)["hand_nv"] == pytest.approx(expected * 1e9, rel=1e-9)


def test_hand_estimate_follows_the_temperature():
    hot = figures(oppoint=OPPOINT.replace("temp 27", "temp 85"))["hand_nv"]
    assert hot / figures()["hand_nv"] == pytest.approx(math.sqrt((85 + 273.15) / (27 + 273.15)))


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def bench_density(share):
    """White input density of a bench element that gives this share of the output noise."""
    frequency = grid()
    output = noise.integral(frequency, [(PAIR ** 2 + SINK ** 2 + FLICKER / at) * abs(single_pole(at)) ** 2
                                        for at in frequency])
    unit = noise.integral(frequency, [abs(single_pole(at)) ** 2 for at in frequency])
    return math.sqrt(share * output / ((1 - share) * unit))


def test_bench_noise_just_inside_the_limit_passes():
    density = bench_density(noise.BENCH_SHARE * 0.99)
    result = figures(extra=[("rs1p", lambda at: density)])
    assert result["bench_pct"] == pytest.approx(noise.BENCH_SHARE * 99, rel=1e-6)


def test_bench_noise_just_past_the_limit_fails():
    density = bench_density(noise.BENCH_SHARE * 1.01)
    with pytest.raises(BenchError, match="bench elements give"):
        figures(extra=[("rs1p", lambda at: density)])


@pytest.mark.parametrize("sign", [1, -1])
def test_sources_off_their_total_within_the_tolerance_pass(sign):
    factor = math.sqrt(1 + sign * (noise.SUM_TOLERANCE - 0.001))
    figures(scale={f"onoise_{PAIR_NAME}_idid": factor})


@pytest.mark.parametrize("sign", [1, -1])
def test_sources_off_their_total_past_the_tolerance_fail(sign):
    factor = math.sqrt(1 + sign * (noise.SUM_TOLERANCE + 0.001))
    with pytest.raises(BenchError, match=f"the sources of {re.escape(PAIR_NAME)} add up"):
        figures(scale={f"onoise_{PAIR_NAME}_idid": factor})


@pytest.mark.parametrize("sign", [1, -1])
def test_contributions_off_the_output_noise(sign):
    for margin, fails in ((-0.001, False), (0.001, True)):
        factor = math.sqrt(1 + sign * (noise.SUM_TOLERANCE + margin))
        scale = {"onoise_spectrum": factor, "inoise_spectrum": factor}
        if fails:
            with pytest.raises(BenchError, match="the contributions add up"):
                figures(scale=scale)
        else:
            figures(scale=scale)


@pytest.mark.parametrize("sign", [1, -1])
def test_input_noise_off_the_gain(sign):
    figures(scale={"inoise_spectrum": 1 + sign * (noise.SUM_TOLERANCE - 0.001)})
    with pytest.raises(BenchError, match="does not follow from"):
        figures(scale={"inoise_spectrum": 1 + sign * (noise.SUM_TOLERANCE + 0.001)})


def rising(deviation):
    """A loop whose noise gain at the lowest frequency lies deviation above its flat value."""
    def gain(at):
        return single_pole(at) * (1 + deviation * (LOW / at) ** 4)
    return gain


def test_gain_nearly_flat_over_the_lowest_decade_passes():
    figures(gain=rising(noise.FLAT_TOLERANCE * 0.9))


def test_gain_rising_at_the_low_end_fails():
    with pytest.raises(BenchError, match="no flat low end"):
        figures(gain=rising(noise.FLAT_TOLERANCE * 1.1))


def test_loop_without_a_corner_fails():
    with pytest.raises(BenchError, match="does not fall by 3 dB"):
        figures(gain=lambda at: single_pole(at, pole=1e12))


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def garble(text, line, old, new):
    lines = text.splitlines()
    assert old in lines[line]
    lines[line] = lines[line].replace(old, new, 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("value, message", [("garbled", "not a number"), ("nan", "not a finite number"),
                                            ("inf", "not a finite number")])
def test_garbled_number_fails(value, message):
    text = noise_text()
    first = text.splitlines()[5].split()[3]
    with pytest.raises(BenchError, match=message):
        noise.read_noise(garble(text, 5, first, value))


def test_short_row_fails():
    text = noise_text()
    last = text.splitlines()[3].split()[-1]
    with pytest.raises(BenchError, match="fields, not"):
        noise.read_noise(garble(text, 3, " " + last, ""))


@pytest.mark.parametrize("column, message", [
    ("onoise_spectrum", "has no onoise_spectrum"),
    ("inoise_spectrum", "has no inoise_spectrum"),
    (f"onoise_{SINK_NAME}", "no source breakdown"),
])
def test_missing_column_fails(column, message):
    text = noise_text()
    renamed = garble(text, 0, f" {column} ", " onoise_renamed ")
    with pytest.raises(BenchError, match=message):
        noise.read_noise(renamed)


def test_foreign_column_fails():
    lines = noise_text().splitlines()
    text = "\n".join([lines[0] + " foreign"] + [line + " 0" for line in lines[1:]]) + "\n"
    with pytest.raises(BenchError, match="unread column in noise.txt: 'foreign'"):
        noise.read_noise(text)


def test_element_twice_fails():
    text = noise_text()
    with pytest.raises(BenchError, match="appears twice"):
        noise.read_noise(garble(text, 0, f" onoise_{SINK_NAME} ", f" onoise_{PAIR_NAME} "))


def test_summary_missing_fails():
    lines = [line.split()[:4] for line in noise_text().splitlines()]
    with pytest.raises(BenchError, match="no noise contributions"):
        noise.read_noise("\n".join(" ".join(line) for line in lines) + "\n")


def test_too_few_rows_fail():
    text = "\n".join(noise_text().splitlines()[:2]) + "\n"
    with pytest.raises(BenchError, match="fewer than two rows"):
        noise.read_noise(text)


def test_falling_frequencies_fail():
    lines = gain_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(BenchError, match="do not rise"):
        noise.read_gain("\n".join(lines) + "\n")


def test_header_without_frequency_fails():
    with pytest.raises(BenchError, match="does not start with a frequency"):
        noise.read_gain(gain_text().replace(" frequency gain gain", " f gain gain"))


def test_gain_of_more_vectors_fails():
    with pytest.raises(BenchError, match="real and imaginary parts"):
        noise.read_gain(gain_text().replace(" frequency gain gain", " frequency gain other"))


def test_files_on_different_frequencies_fail():
    lines = gain_text().splitlines()
    moved = [lines[0]] + [row([float(line.split()[0]) * 1.01] + [float(value) for value in line.split()[1:]])
                          for line in lines[1:]]
    with pytest.raises(BenchError, match="not on the same frequencies"):
        noise.figures("\n".join(moved) + "\n", noise_text(), OPPOINT)


@pytest.mark.parametrize("old, new, message", [
    ("temp 27\n", "", "no temperature"),
    ("temp 27\n", "temp 27\ntemp 28\n", "temperature twice"),
    ("gm sink 4e-3 4e-3\n", "", "no gm of the sink"),
    ("gm pair 2e-3 2e-3\n", "gm pair 2e-3 2e-3\ngm pair 2e-3 2e-3\n", "one pair"),
    ("gm load 3e-3 3e-3", "gm load 3e-3 0", "not positive"),
    ("gm load 3e-3 3e-3", "gm load 3e-3 -3e-3", "not positive"),
    ("gm load 3e-3 3e-3", "gm load 3e-3 x", "not a number"),
    ("gm load 3e-3 3e-3", "gm cascode 3e-3 3e-3", "unread line"),
    ("cm 0.25", "Error: no such vector", "unread line"),
    ("cm 0.25\n", "", "no common mode"),
    ("cm 0.25\n", "cm 0.25\ncm 0.3\n", "common mode twice"),
    ("cm 0.25", "cm nan", "not a finite number"),
])
def test_garbled_operating_point_fails(old, new, message):
    with pytest.raises(BenchError, match=message):
        noise.read_oppoint(OPPOINT.replace(old, new))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write(folder, skip=None):
    for name, text in ((noise.GAIN, gain_text()), (noise.NOISE, noise_text()), (noise.OPPOINT, OPPOINT)):
        if name != skip:
            (folder / name).write_text(text)


def test_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["noise_gain"]) == pytest.approx(GAIN0, rel=1e-5)
    assert "in_uvrms" in printed and "f3db_mhz" in printed


@pytest.mark.parametrize("name", [noise.GAIN, noise.NOISE, noise.OPPOINT])
def test_missing_file_fails(tmp_path, capsys, name):
    write(tmp_path, skip=name)
    assert noise.main(["--folder", str(tmp_path)]) == 1
    assert f"{name} is missing" in capsys.readouterr().err


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_failed_check_exits_with_an_error(tmp_path, capsys):
    write(tmp_path)
    (tmp_path / noise.NOISE).write_text(noise_text(scale={"inoise_spectrum": 2.0}))
    assert noise.main(["--folder", str(tmp_path)]) == 1
    assert "does not follow" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_lines():
    return [line for line in DECK.read_text().splitlines() if line and not line.startswith("*")]


def test_deck_writes_the_files_of_the_reader():
    deck = DECK.read_text()
    for name in (noise.GAIN, noise.NOISE, noise.OPPOINT):
        assert name in deck
    assert "wrdata noise.txt all" in deck


def test_deck_asks_for_the_source_breakdown():
    lines = [line.split() for line in deck_lines()[1:] if line.startswith("noise ")]
    assert len(lines) == 1 and lines[0][-1] == "1"


def test_deck_gives_the_gm_of_each_hand_group():
    deck = DECK.read_text()
    for group in noise.HAND_GROUPS:
        assert f'echo "gm {group} ' in deck


def test_every_bench_resistor_is_noiseless():
    resistors = [line for line in deck_lines() if line[0] in "rR"]
    assert resistors
    for line in resistors:
        assert "noisy=0" in line
