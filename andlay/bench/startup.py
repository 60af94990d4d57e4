# ==============================================================================
# startup.py  Figures of the start-up bench
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from andlay.bench.settle import BenchError
from andlay.bench.settle import number as settle_number

RESULT = "startup.txt"
COLUMNS = ("time", "outp", "outn", "vcmo", "vcmfb", "vdd", "i(vsupply)")
PERIOD_NS = 100
SAMPLE1_NS = 45                 # fall of phia_e, stage-1 sampling instant
SAMPLE2_NS = 95                 # fall of phib_e, stage-2 sampling instant
BAND = 0.02                     # V about the last period
RAIL = 0.15                     # V, outputs off either rail
CONTROL_RAIL = 0.1              # V, vcmfb off either rail
LEAST_CURRENT_UA = 100
GRID_SLACK = 1e-3               # of a step, on the spacing of the time grid

# The common mode closes on its periodic state by about 0.64 a period at the end of the run,
# so a drift d between the last two periods leaves about 1.8 d still to come. 0.5 mV keeps
# that under 1 mV, a tenth of the 10 mV standin_gap row. It is not set lower because the
# samples just after a mode edge change by up to 0.4 mV from one period to the next on the
# 1 ns grid, however settled the run.
DRIFT_MV = 0.5


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def number(text, line, source):
    return settle_number(text, line, source)


def read_table(lines, columns, source):
    """Columns of a wrdata table, its header line first."""
    if not lines:
        raise BenchError(f"{source} holds no waveform table")
    header = tuple(lines[0].split())
    if header != tuple(columns):
        raise BenchError(f"{source} has the columns '{' '.join(header)}', "
                         f"not '{' '.join(columns)}'")
    table = {name: [] for name in columns}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(columns):
            raise BenchError(f"unread line in {source}: {line!r}")
        for name, field in zip(columns, fields):
            table[name].append(number(field, line, source))
    return table


def grid(times, source, least=2):
    """Time step, samples a period and whole periods of a uniform grid from zero."""
    if len(times) < 2:
        raise BenchError(f"{source} holds fewer than two time points")
    step = times[1] - times[0]
    if step <= 0 or abs(times[0]) > GRID_SLACK * step:
        raise BenchError(f"the time grid of {source} does not start at 0 and rise")
    for before, after in zip(times, times[1:]):
        if abs(after - before - step) > GRID_SLACK * step:
            raise BenchError(f"the time grid of {source} is not uniform at {after * 1e9:.6g} ns")

    period = round(PERIOD_NS * 1e-9 / step)
    for length in (PERIOD_NS, SAMPLE1_NS, SAMPLE2_NS):
        if abs(round(length * 1e-9 / step) * step - length * 1e-9) > GRID_SLACK * step:
            raise BenchError(f"{length} ns is not a whole number of {step * 1e9:.6g} ns steps")
    cycles = (len(times) - 1) // period
    if cycles < least:
        raise BenchError(f"{source} holds {cycles} whole periods, fewer than {least}")
    return step, period, cycles


def common_mode(table):
    return [(p + n) / 2 - c for p, n, c in zip(table["outp"], table["outn"], table["vcmo"])]


def drift_mv(cm, first, period):
    """Largest change of the common mode from the period before the last, in mV."""
    return 1000 * max(abs(cm[first + k] - cm[first - period + k]) for k in range(period))


def check_drift(drift, limit):
    if drift > limit:
        raise BenchError(f"the common mode still moves {drift:.4g} mV a period at the end, "
                         f"past {limit:g} mV, so the run is too short")


def sample(step, length_ns):
    return round(length_ns * 1e-9 / step)


def read(text):
    return read_table([line for line in text.splitlines() if line.strip()], COLUMNS, RESULT)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table, drift_limit=DRIFT_MV, band=BAND):
    times = table["time"]
    step, period, cycles = grid(times, RESULT)
    first = (cycles - 1) * period
    final = first + period - 1
    cm = common_mode(table)
    last = cm[first:final + 1]

    # started: outputs and vcmfb off the rails, supply current drawn
    outp = table["outp"][first:final + 1]
    outn = table["outn"][first:final + 1]
    control = table["vcmfb"][first:final + 1]
    supply = table["vdd"][final]
    current = -1e6 * sum(table["i(vsupply)"][first:final + 1]) / period
    started = (min(outp) > RAIL and min(outn) > RAIL
               and max(outp) < supply - RAIL and max(outn) < supply - RAIL
               and CONTROL_RAIL < min(control) and max(control) < supply - CONTROL_RAIL
               and current > LEAST_CURRENT_UA)
    if not started:
        raise BenchError(f"the OTA did not start, outp {min(outp):.4g} to {max(outp):.4g} V, "
                         f"outn {min(outn):.4g} to {max(outn):.4g} V, vcmfb {min(control):.4g} "
                         f"to {max(control):.4g} V, {current:.4g} uA")

    drift = drift_mv(cm, first, period)
    check_drift(drift, drift_limit)

    # The start-up time is read against the last period, not against VCMO, because the
    # common mode moves with the mode in every period.
    settled = None
    for cycle in range(cycles - 2, -1, -1):
        start = cycle * period
        outside = [k for k in range(period) if abs(cm[start + k] - last[k]) > band]
        if outside:
            settled = 1e9 * times[start + outside[-1] + 1]
            break
    if settled is None:
        raise BenchError(f"the common mode never leaves {band * 1e3:g} mV of its last period, "
                         f"so no start-up was found")

    return {"startup_ns": settled,
            "startup_cm_mv": 1000 * max(abs(value) for value in last),
            "startup_cm1_mv": 1000 * cm[first + sample(step, SAMPLE1_NS)],
            "startup_cm2_mv": 1000 * cm[first + sample(step, SAMPLE2_NS)],
            "startup_drift_mv": drift,
            "startup_vd_mv": math.floor(1e6 * (outp[-1] - outn[-1]) + 0.5) / 1000,
            "startup_isup_ua": current}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def result_path(given, result):
    if given:
        path = Path(given)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set, so the bench's folder is unknown")
        path = Path(folder) / result
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def show(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the start-up bench")
    parser.add_argument("--file", metavar="STARTUP", help=f"read this {RESULT}")
    args = parser.parse_args(argv)
    try:
        show(figures(read(result_path(args.file, RESULT).read_text())))
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
