# ==============================================================================
# test_parameters.py  Bad primitive parameters and the grid's names
# ==============================================================================

import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from andlay.errors import ParameterError
from andlay.primitives import DiffPair, GuardRing, MosRow, lookup

ROOT = Path(__file__).resolve().parents[1]


def build(cases, out):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    klayout_path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "andlay/build.py"), "-rd", f"root={ROOT}",
                           "-rd", f"cases={cases}", "-rd", f"out={out}"],
                          capture_output=True, text=True, env=environment)


# ------------------------------------------------------------------------------
# Limits, each side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("make, parameter", [
    (lambda: MosRow("n", 0.145, 0.13, 4), "'w'"),
    (lambda: MosRow("n", 0.155, 0.13, 4), "'w'"),
    (lambda: MosRow("n", 0.295, 0.13, 4), "'w'"),
    (lambda: MosRow("n", 1.0, 0.125, 4), "'l'"),
    (lambda: MosRow("n", 1.0, 0.13, 0), "'fingers'"),
    (lambda: MosRow("n", 1.0, 0.13, 65), "'fingers'"),
    (lambda: MosRow("q", 1.0, 0.13, 4), "'kind'"),
    (lambda: MosRow("nokit", 1.0, 0.13, 4), "'kind'"),
    (lambda: DiffPair("p", 3.0, 0.3, 6), "'fingers'"),
    (lambda: DiffPair("p", 3.0, 0.3, 2), "'fingers'"),
    (lambda: DiffPair("p", 3.0, 0.3, 68), "'fingers'"),
    (lambda: GuardRing("p", 5.0, 3.0, content=[3.805, 1.8]), "'width, height'"),
    (lambda: GuardRing("p", 5.0, 3.0, content=[3.8, 1.805]), "'width, height'"),
    (lambda: GuardRing("p", 0.995, 3.0), "'width'"),
    (lambda: GuardRing("x", 5.0, 3.0), "'kind'"),
])
def test_past_limit_fails(make, parameter):
    with pytest.raises(ParameterError) as raised:
        make()
    assert parameter in str(raised.value)
    assert "allowed" in str(raised.value)


@pytest.mark.parametrize("make", [
    lambda: MosRow("n", 0.15, 0.13, 1),
    lambda: MosRow("n", 0.29, 0.13, 1),
    lambda: MosRow("n", 0.305, 0.13, 1),
    lambda: MosRow("p", 10.0, 10.0, 64),
    lambda: DiffPair("n", 1.0, 0.13, 4),
    lambda: DiffPair("p", 1.0, 0.13, 64),
    lambda: GuardRing("p", 5.0, 3.0, content=[3.8, 1.8]),
    lambda: GuardRing("n", 1.0, 1.0),
])
def test_at_limit_passes(make):
    assert make().name()


def test_names_use_whole_parameters():
    assert MosRow("n", 0.5, 0.13, 1).name() == "mosrow_n_w0p5_l0p13_f1"
    assert DiffPair("p", 3.0, 0.3, 16).name() == "diffpair_p_w3_l0p3_f16"
    assert GuardRing("n", 5.0, 3.0).name() == "ring_ntap_w5_h3"


# ------------------------------------------------------------------------------
# Bad input through the build writes nothing
# ------------------------------------------------------------------------------

BAD = [
    ("fingers", 'primitive = "diffpair"\n[[point]]\nkind = "p"\nw = 3.0\nl = 0.3\nfingers = 6\n'),
    ("w", 'primitive = "mosrow"\n[[point]]\nkind = "n"\nw = 0.1\nl = 0.13\nfingers = 4\n'),
    ("l", 'primitive = "mosrow"\n[[point]]\nkind = "n"\nw = 1.0\nl = 0.1\nfingers = 4\n'),
    ("width, height", 'primitive = "ring"\n[[point]]\nkind = "p"\nwidth = 5.0\nheight = 3.0\ncontent = [6.0, 2.0]\n'),
    ("kind", 'primitive = "mosrow"\n[[point]]\nkind = "nokit"\nw = 1.0\nl = 0.13\nfingers = 4\n'),
    ("unit", 'primitive = "caparray"\n[[point]]\nunit = 2.0\ngroups = { cf = 2, cs1 = 2 }\n'),
    ("groups.cf", 'primitive = "caparray"\n[[point]]\nunit = 125\ngroups = { cf = 3, cs1 = 2 }\n'),
    ("ratio", 'primitive = "mirror"\n[[point]]\nkind = "n"\nw = 5.0\nl = 1.0\ncascode_l = 1.0\n'
              'ratio = 0\nfingers = 4\n'),
    ("ratio", 'primitive = "tgate"\n[[point]]\nwidth = 16.5\nratio = -2.0\nlength = 0.13\nfingers = 2\n'),
]


@pytest.mark.parametrize("parameter, text", BAD, ids=[f"{index}-{entry[0]}" for index, entry in enumerate(BAD)])
def test_bad_point_writes_no_gds(tmp_path, parameter, text):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "good.toml").write_text('primitive = "mosrow"\n[[point]]\nkind = "n"\nw = 1.0\nl = 0.13\nfingers = 2\n')
    (cases / "zz_bad.toml").write_text(text)
    result = build(cases, tmp_path / "out")
    assert result.returncode != 0
    assert f"'{parameter}'" in result.stdout + result.stderr
    assert not list((tmp_path / "out").glob("gds/*.gds"))


def test_unknown_primitive_fails(tmp_path):
    (tmp_path / "bad.toml").write_text('primitive = "nokit_resistor"\n')
    result = build(tmp_path, tmp_path / "out")
    assert result.returncode != 0
    assert "nokit_resistor" in result.stdout + result.stderr


def test_garbled_grid_fails(tmp_path):
    (tmp_path / "bad.toml").write_text('primitive = "mosrow"\n[[point]\nkind = \n')
    assert build(tmp_path, tmp_path / "out").returncode != 0


# ------------------------------------------------------------------------------
# Grid and sign-off configuration agree
# ------------------------------------------------------------------------------

def grid_names():
    names = []
    for path in sorted((ROOT / "tests/cases").glob("*.toml")):
        grid = tomllib.loads(path.read_text())
        names += [lookup(grid["primitive"])(**point).name() for point in grid.get("point", [])]
    return names


def test_every_grid_point_is_signed_off():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(grid_names())
    assert len(grid_names()) >= 12
    assert any(name.startswith("diffpair_p_") and name.endswith(("_f16", "_f20", "_f24")) for name in grid_names())
