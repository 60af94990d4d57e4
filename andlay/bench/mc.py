# ==============================================================================
# mc.py  Figures of one Monte Carlo sample
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from andlay.bench import settle
from andlay.bench.settle import BenchError

GAIN_FILE = "gain.txt"
SETTLE_FILE = "settle.txt"

# limits of the rows dc_gain_stage1 and settling_stage1, which a passing sample meets
GAIN_MIN_DB = 72.0
ERROR_MAX_PCT = 0.1

REQUIRED = ("ref1", "clk1", "window")


def read_gain(text):
    """The gain in dB and the output common mode less VCMO in mV, both of the hold state."""
    values = {"gain": [], "cm": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in values:
            raise BenchError(f"unread line in {GAIN_FILE}: {line!r}")
        values[fields[0]].append(settle.number(fields[1], line))
    for name, found in values.items():
        if len(found) != 1:
            raise BenchError(f"{GAIN_FILE} must hold one {name} line, not {len(found)}")
    return values["gain"][0], values["cm"][0]


def stage1_error(data):
    """Larger stage-1 settling error of the clocked steps, in % of full scale."""
    scale = 100.0 / (2 * data["vref"])
    errors = []
    for name, ref, out in data["clk1"]:
        if name not in data["window"]:
            raise BenchError(f"no window for the stage-1 sample {name}")
        settle.check_window(name, data["window"][name][0], "a_rise")
        if ref not in data["ref1"]:
            raise BenchError(f"stage-1 sample names the missing reference {ref}")
        errors.append(abs(out - data["ref1"][ref][2]) * scale)
    return max(errors)


def figures(gain_db, data, cm_mv):
    error = stage1_error(data)
    passed = gain_db >= GAIN_MIN_DB and error <= ERROR_MAX_PCT
    return {"gain_db": gain_db, "err_pct": error, "pass": 1 if passed else 0, "cm_mv": cm_mv}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of one sample of the mc bench")
    parser.add_argument("--folder", help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set, so the bench's folder is unknown")
        paths = {name: Path(folder) / name for name in (GAIN_FILE, SETTLE_FILE)}
        for path in paths.values():
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        gain_db, cm_mv = read_gain(paths[GAIN_FILE].read_text())
        data = settle.read(paths[SETTLE_FILE].read_text(), required=REQUIRED)
        for name, value in figures(gain_db, data, cm_mv).items():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
