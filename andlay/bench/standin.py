# ==============================================================================
# standin.py  Figures of the CMFB stand-in bench
# ==============================================================================

import argparse
import sys

from andlay.bench.settle import BenchError
from andlay.bench.startup import (DRIFT_MV, SAMPLE1_NS, SAMPLE2_NS, check_drift, common_mode,
                                  drift_mv, grid, number, read_table, result_path, sample, show)

RESULT = "standin.txt"
COLUMNS = ("time", "outp", "outn", "vcmo")
MODES = ("standin1", "standin2")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read(text):
    """Stand-in common mode of each mode in V, and the table of the clocked run."""
    lines = [line for line in text.splitlines() if line.strip()]
    points = {}
    index = 0
    while index < len(lines) and lines[index].split()[0] != "time":
        line = lines[index]
        fields = line.split()
        if len(fields) != 3 or fields[0] not in MODES or fields[1] != "=":
            raise BenchError(f"unread line in {RESULT}: {line!r}")
        if fields[0] in points:
            raise BenchError(f"{fields[0]} appears twice in {RESULT}")
        points[fields[0]] = number(fields[2], line, RESULT)
        index += 1
    table = read_table(lines[index:], COLUMNS, RESULT)
    for name in MODES:
        if name not in points:
            raise BenchError(f"{RESULT} has no {name} line")
    return points, table


def figures(points, table, drift_limit=DRIFT_MV):
    step, period, cycles = grid(table["time"], RESULT)
    first = (cycles - 1) * period
    cm = common_mode(table)
    drift = drift_mv(cm, first, period)
    check_drift(drift, drift_limit)

    si1 = 1000 * points["standin1"]
    si2 = 1000 * points["standin2"]
    sc1 = 1000 * cm[first + sample(step, SAMPLE1_NS)]
    sc2 = 1000 * cm[first + sample(step, SAMPLE2_NS)]
    return {"cmsi1_mv": si1, "cmsi2_mv": si2, "cmsc1_mv": sc1, "cmsc2_mv": sc2,
            "standin_mv": max(abs(sc1 - si1), abs(sc2 - si2)), "standin_drift_mv": drift}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the CMFB stand-in bench")
    parser.add_argument("--file", metavar="STANDIN", help=f"read this {RESULT}")
    args = parser.parse_args(argv)
    try:
        show(figures(*read(result_path(args.file, RESULT).read_text())))
    except BenchError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
