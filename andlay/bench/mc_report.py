# ==============================================================================
# mc_report.py  Histograms of the mc bench's samples
# ==============================================================================

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from andlay.bench.mc import ERROR_MAX_PCT, GAIN_MIN_DB
from andlay.bench.settle import BenchError

FIGURES = ("gain_db", "err_pct", "pass")
FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")
LINE = re.compile(r"^(\w+) = (\S+)$")

WIDTH, HEIGHT = 360, 240
MARGIN = 48
BINS = 20


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def read_sample(path):
    """Figures that the reader printed for one sample; a missing figure is an error."""
    log = path / "post.log"
    if not log.is_file():
        raise BenchError(f"{path.name}: no post.log, so the run or its reader failed")
    values = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path.name}: not a number in {line!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{path.name}: not a finite number in {line!r}")
            values[match.group(1)] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"{path.name}: post.log lacks {', '.join(missing)}")
    return values


def read_samples(folder, expected):
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder of runs")
    samples, failures = {}, []
    for path in sorted(folder.iterdir()):
        match = FOLDER.match(path.name)
        if not path.is_dir() or not match:
            continue
        try:
            samples[int(match.group("number"))] = read_sample(path)
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError(f"{len(failures)} samples gave no figures: " + "; ".join(failures[:3]))
    if len(samples) != expected:
        raise BenchError(f"{folder} holds {len(samples)} samples, not {expected}")
    return [samples[number] for number in sorted(samples)]


def summary(samples):
    count = len(samples)
    result = {"samples": count, "passed": int(sum(sample["pass"] for sample in samples))}
    for name in ("gain_db", "err_pct"):
        values = [sample[name] for sample in samples]
        mean = sum(values) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
        result[name] = {"mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}
    return result


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def histogram(values, bins=BINS):
    low, high = min(values), max(values)
    if high == low:
        high = low + 1e-9
    step = (high - low) / bins
    counts = [0] * bins
    for value in values:
        counts[min(int((value - low) / step), bins - 1)] += 1
    return low, step, counts


def panel(x0, values, title, unit, limit, limit_side):
    low, step, counts = histogram(values)
    high = low + step * len(counts)
    pad = (high - low) * 0.1
    low, high = (low - pad if low - pad >= 0 or low < 0 else 0.0), high + pad
    scale_x = (WIDTH - 2 * MARGIN) / (high - low)
    scale_y = (HEIGHT - 2 * MARGIN) / max(counts)
    base = HEIGHT - MARGIN
    bar_low = min(values)
    parts = [f'<text x="{x0 + WIDTH / 2}" y="20" text-anchor="middle">{title}</text>']
    for index, count in enumerate(counts):
        left = x0 + MARGIN + (bar_low + index * step - low) * scale_x
        parts.append(f'<rect x="{left:.1f}" y="{base - count * scale_y:.1f}" width="{max(step * scale_x - 1, 1):.1f}" '
                     f'height="{count * scale_y:.1f}" fill="#4a7ebb"/>')

    # the limit is drawn where it falls on the axis, else named at the side it lies off
    if low <= limit <= high:
        limit_x = x0 + MARGIN + (limit - low) * scale_x
        parts.append(f'<line x1="{limit_x:.1f}" y1="{MARGIN - 10}" x2="{limit_x:.1f}" y2="{base}" '
                     f'stroke="#c0392b" stroke-dasharray="4 3"/>')
        parts.append(f'<text x="{limit_x:.1f}" y="{MARGIN - 14}" text-anchor="middle" fill="#c0392b">'
                     f'limit {limit:g}</text>')
    else:
        left = limit < low
        arrow = f"&#8592; limit {limit:g} {unit}" if left else f"limit {limit:g} {unit} &#8594;"
        x = x0 + MARGIN if left else x0 + WIDTH - MARGIN
        anchor = "start" if left else "end"
        parts.append(f'<text x="{x:.1f}" y="{MARGIN - 14}" text-anchor="{anchor}" fill="#c0392b">{arrow}</text>')

    parts.append(f'<line x1="{x0 + MARGIN}" y1="{base}" x2="{x0 + WIDTH - MARGIN}" y2="{base}" stroke="black"/>')
    for value in (low, (low + high) / 2, high):
        x = x0 + MARGIN + (value - low) * scale_x
        parts.append(f'<text x="{x:.1f}" y="{base + 16}" text-anchor="middle">{value:.4g}</text>')
    parts.append(f'<text x="{x0 + WIDTH / 2}" y="{base + 34}" text-anchor="middle">{unit}</text>')
    parts.append(f'<text x="{x0 + 14}" y="{base}" text-anchor="middle">0</text>')
    parts.append(f'<text x="{x0 + 14}" y="{MARGIN + 4}" text-anchor="middle">{max(counts)}</text>')
    return parts


def svg(samples, run):
    gains = [sample["gain_db"] for sample in samples]
    errors = [sample["err_pct"] for sample in samples]
    stats = summary(samples)
    # an XML comment may not hold a double hyphen, so the run's options are named in the plot
    lines = ["<!-- generated by python3 -m andlay.bench.mc_report (make mc); the run is named below the plots -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{2 * WIDTH}" height="{HEIGHT + 40}" '
             f'font-family="sans-serif" font-size="11">',
             '<rect width="100%" height="100%" fill="white"/>']
    lines += panel(0, gains, "DC gain, stage-1 mode", "dB", GAIN_MIN_DB, "min")
    lines += panel(WIDTH, errors, "stage-1 settling error", "% of full scale", ERROR_MAX_PCT, "max")
    lines.append(f'<text x="{WIDTH}" y="{HEIGHT + 12}" text-anchor="middle">{stats["passed"]} of '
                 f'{stats["samples"]} samples meet both limits</text>')
    lines.append(f'<text x="{WIDTH}" y="{HEIGHT + 30}" text-anchor="middle" font-size="9">{run}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="histograms of the mc bench's samples")
    parser.add_argument("--runs", required=True, help="folder of the sample runs (spec/mc)")
    parser.add_argument("--samples", type=int, required=True, help="samples that must be there")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--svg", required=True, help="histogram to write")
    args = parser.parse_args(argv)
    try:
        samples = read_samples(args.runs, args.samples)
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        tree = commit.stdout.strip() if commit.returncode == 0 else "unknown"
        run = (f"signoff sim signoff/ota.toml mc --schematic --samples {args.samples} --seed {args.seed} "
               f"on the tree of commit {tree}")
        Path(args.svg).write_text(svg(samples, run))
        stats = summary(samples)
        print(f"passed = {stats['passed']} of {stats['samples']}")
        for name in ("gain_db", "err_pct"):
            figure = stats[name]
            print(f"{name}: mean {figure['mean']:.6g}, sigma {figure['sigma']:.3g}, "
                  f"from {figure['least']:.6g} to {figure['greatest']:.6g}")
    except BenchError as error:
        print(f"mc_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
