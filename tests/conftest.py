# ==============================================================================
# conftest.py  Grid and fault cells built once per test session
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# Cells drawn with the library's own helpers, each with one dummy fault. Every one keeps
# the declaration of the clean mos row it is derived from.
FAULT_SCRIPT = '''
import os
import sys

sys.path.insert(0, root)
from andlay.build import write_cell
from andlay.primitives.mosrow import MosRow


class LeftDummyLeftOut(MosRow):
    def name(self):
        return "nodummy_" + super().name()

    def gates(self):
        return super().gates()[1:]

    def diffusions(self):
        return super().diffusions()[1:]


class RightDummyGateOnSignal(MosRow):
    def name(self):
        return "gatesignal_" + super().name()

    def gates(self):
        return super().gates()[:-1] + ["g"]


class LeftDummyOuterCrossed(MosRow):
    def name(self):
        return "outerdiff_" + super().name()

    def diffusions(self):
        nets = super().diffusions()
        return [{"s": "d", "d": "s"}[nets[1]]] + nets[1:]


names = [write_cell(LeftDummyLeftOut("n", 1.0, 0.13, 4), out),
         write_cell(RightDummyGateOnSignal("p", 2.0, 0.5, 3), out),
         write_cell(LeftDummyOuterCrossed("n", 1.0, 0.13, 4), out)]
with open(os.path.join(out, "cells.txt"), "w") as handle:
    handle.write("\\n".join(names) + "\\n")
'''


def klayout_environment():
    """KLayout and the kit's klayout folder, or a test failure naming what is missing."""
    program = shutil.which("klayout")
    if program is None:
        pytest.fail("klayout is not on PATH; the grid cannot be built")
    kit = os.environ.get("KLAYOUT_PATH")
    if not kit:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            pytest.fail("neither KLAYOUT_PATH nor PDK_ROOT is set; the IHP SG13G2 kit cannot be found")
        kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(kit):
        pytest.fail(f"IHP SG13G2 klayout folder {kit} not found")
    environment = dict(os.environ, KLAYOUT_PATH=kit)
    return program, environment


def run_klayout(script, out, *extra):
    program, environment = klayout_environment()
    command = [program, "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"out={out}", *extra]
    result = subprocess.run(command, env=environment, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"klayout build failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    cells = out / "cells.txt"
    if not cells.is_file() or not cells.read_text().split():
        pytest.fail(f"klayout build wrote no cell list:\n{result.stdout}\n{result.stderr}")
    return out


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The grid of tests/cases, built as andlay.build does it."""
    out = tmp_path_factory.mktemp("grid")
    return run_klayout(ROOT / "andlay" / "build.py", out)


@pytest.fixture(scope="session")
def faults(tmp_path_factory):
    """Mos rows with a left-out, miswired or crossed end dummy."""
    folder = tmp_path_factory.mktemp("faults")
    script = folder / "faults.py"
    script.write_text(FAULT_SCRIPT)
    out = folder / "out"
    out.mkdir()
    return run_klayout(script, out)
