# ==============================================================================
# noise.py  Figures of the noise bench
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from andlay.bench.settle import FULL_GAIN, BenchError
from andlay.bench.settle import number as settle_number

GAIN = "gain.txt"
NOISE = "noise.txt"
OPPOINT = "oppoint.txt"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

FLICKER = ("flicker", "1overf")
DENSITY_HZ = 10e6               # spot frequency of the densities
SUM_TOLERANCE = 0.01            # contributions against their total, in power
FLAT_TOLERANCE = 0.01           # noise gain over the lowest decade
BENCH_SHARE = 0.001             # largest share of the output noise from bench elements

# contributor groups, first match wins
GROUPS = (
    ("pair", ("xdut.xcore.xmp1",)),
    ("sink", ("xdut.xcore.xmsink", "xdut.xcore.xmsws")),
    ("load", ("xdut.xcore.xmload", "xdut.xcore.xmcmfb", "xdut.xcore.xmswl")),
    ("cascode", ("xdut.xcore.xmncas", "xdut.xcore.xmpcas")),
    ("booster", ("xdut.xbn", "xdut.xbp")),
    ("cmfb", ("xdut.xcmfb.",)),
    ("bias", ("xdut.xbias.",)),
    ("other", ("xdut.",)),
)
HAND_GROUPS = ("pair", "sink", "load")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def number(text, where):
    return settle_number(text, text, where)


def table(text, name):
    """The scale of a wrdata file with vector names, and {name: [values of each such column]}."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{name} holds fewer than two rows")
    header, rows = lines[0], lines[1:]
    if header[0] != "frequency":
        raise BenchError(f"{name} does not start with a frequency column")
    for index, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise BenchError(f"line {index} of {name} has {len(row)} fields, not {len(header)}")
    columns = {}
    for position, label in enumerate(header):
        values = [number(row[position], name) for row in rows]
        columns.setdefault(label, []).append(values)

    frequency = columns.pop("frequency")[0]
    if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise BenchError(f"the frequencies of {name} do not rise from above zero")
    return frequency, columns


def read_gain(text):
    frequency, columns = table(text, GAIN)
    if list(columns) != ["gain"] or len(columns["gain"]) != 2:
        raise BenchError(f"{GAIN} must hold the real and imaginary parts of gain alone")
    real, imaginary = columns["gain"]
    return frequency, [abs(complex(a, b)) for a, b in zip(real, imaginary)]


def read_noise(text):
    """Frequencies, input and output densities and {element: (output density, flicker power)}."""
    frequency, columns = table(text, NOISE)
    for label in ("inoise_spectrum", "onoise_spectrum"):
        if label not in columns:
            raise BenchError(f"{NOISE} has no {label}")
    inoise = columns.pop("inoise_spectrum")[0]
    onoise = columns.pop("onoise_spectrum")[0]

    names = set()
    for label in columns:
        if not label.startswith("onoise_"):
            raise BenchError(f"unread column in {NOISE}: {label!r}")
        names.add(label[len("onoise_"):])

    # a source is named after its element: n.xdut.xcore.xmp1a.nsg13_lv_pmos_flicker
    sources = {}
    for name in names:
        owner, _, kind = name.rpartition("_")
        if owner in names:
            sources.setdefault(owner, []).extend((kind, values) for values in columns["onoise_" + name])
    count = len(frequency)
    spectra = {}
    for element in sorted(names):
        if element.rpartition("_")[0] in names:
            continue
        if element not in sources:
            raise BenchError(f"{NOISE} has no source breakdown for {element}")
        if len(columns["onoise_" + element]) != 1:
            raise BenchError(f"element {element} appears twice in {NOISE}")
        total = columns["onoise_" + element][0]
        flicker = [0.0] * count
        for index in range(count):
            power = sum(values[index] ** 2 for _, values in sources[element])
            check(power, total[index] ** 2, f"the sources of {element}", frequency[index])
            flicker[index] = sum(values[index] ** 2 for kind, values in sources[element] if kind in FLICKER)
        spectra[element] = (total, flicker)
    if not spectra:
        raise BenchError(f"{NOISE} has no noise contributions; was the summary point count given?")
    for index in range(count):
        power = sum(values[index] ** 2 for values, _ in spectra.values())
        check(power, onoise[index] ** 2, "the contributions", frequency[index])
    return frequency, inoise, onoise, spectra


def check(power, total, what, frequency):
    scale = max(power, total)
    if scale > 0 and abs(power - total) > SUM_TOLERANCE * scale:
        raise BenchError(f"{what} add up to {math.sqrt(power):.4g} V/rtHz at {frequency:.4g} Hz, "
                         f"not {math.sqrt(total):.4g}")


def read_oppoint(text):
    """The temperature in C, the output common mode in mV and {group: [[gm a, gm b], ...]}."""
    temperature = None
    common = None
    gm = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "temp" and len(fields) == 2:
            if temperature is not None:
                raise BenchError(f"{OPPOINT} gives the temperature twice")
            temperature = number(fields[1], OPPOINT)
        elif fields[0] == "gm" and len(fields) == 4 and fields[1] in HAND_GROUPS:
            values = [number(field, OPPOINT) for field in fields[2:]]
            if min(values) <= 0:
                raise BenchError(f"a gm of the {fields[1]} is not positive: {line!r}")
            gm.setdefault(fields[1], []).append(values)
        elif fields[0] == "cm" and len(fields) == 2:
            if common is not None:
                raise BenchError(f"{OPPOINT} gives the common mode twice")
            common = number(fields[1], OPPOINT)
        else:
            raise BenchError(f"unread line in {OPPOINT}: {line!r}")
    if temperature is None:
        raise BenchError(f"{OPPOINT} gives no temperature")
    if common is None:
        raise BenchError(f"{OPPOINT} gives no common mode")
    for group in HAND_GROUPS:
        if group not in gm:
            raise BenchError(f"{OPPOINT} gives no gm of the {group}")
    if len(gm["pair"]) != 1:
        raise BenchError(f"{OPPOINT} must give the gm of one pair")
    return temperature, common, gm


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def integral(frequency, power, top=None):
    """Integral of a power density over frequency, linear in log f, up to top if given."""
    total = 0.0
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        low_power, high_power = power[index], power[index + 1]
        if top is not None and high > top:
            if top <= low:
                break
            high_power = interpolate(frequency, power, top)
            high = top
        total += (low_power * low + high_power * high) / 2 * math.log(high / low)
        if top is not None and high >= top:
            break
    return total


def interpolate(frequency, values, at):
    """Value at a frequency, linear in log f."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:.4g} Hz lies outside the analysed range")
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        if low <= at <= high:
            share = math.log(at / low) / math.log(high / low)
            return values[index] + share * (values[index + 1] - values[index])
    return values[-1]


def corner_frequency(frequency, gain):
    """First frequency at which the gain falls 3 dB below its low-frequency value."""
    level = gain[0] / math.sqrt(2)
    for index in range(1, len(frequency)):
        if gain[index] < level:
            low, high = frequency[index - 1], frequency[index]
            share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
            return low * (high / low) ** share
    raise BenchError(f"the noise gain does not fall by 3 dB below {frequency[-1]:.4g} Hz")


def group(element):
    path = element.split(".", 1)[-1]
    for name, prefixes in GROUPS:
        if path.startswith(prefixes):
            return name
    return None


def hand_density(temperature, gm):
    """Thermal input density, (8kT/3)(1/gm1)(1 + gm sinks/gm1 + gm loads/gm1) a side."""
    kelvin = temperature + KELVIN
    power = 0.0
    for side, pair in enumerate(gm["pair"][0]):
        others = sum(values[side] for name in ("sink", "load") for values in gm[name])
        power += 8 * BOLTZMANN * kelvin / 3 / pair * (1 + others / pair)
    return math.sqrt(power)


def figures(gain_text, noise_text, oppoint_text):
    gain_frequency, gain = read_gain(gain_text)
    frequency, inoise, onoise, spectra = read_noise(noise_text)
    temperature, common, gm = read_oppoint(oppoint_text)
    if len(gain_frequency) != len(frequency) or any(
            abs(a / b - 1) > 1e-6 for a, b in zip(gain_frequency, frequency)):
        raise BenchError(f"{GAIN} and {NOISE} are not on the same frequencies")
    if min(gain) <= 0:
        raise BenchError(f"{GAIN} holds a zero gain")
    for index, at in enumerate(frequency):
        if onoise[index] <= 0:
            raise BenchError(f"{NOISE} gives no output noise at {at:.4g} Hz")
        if abs(inoise[index] * gain[index] / onoise[index] - 1) > SUM_TOLERANCE:
            raise BenchError(f"the input noise of {NOISE} does not follow from {GAIN} at {at:.4g} Hz")

    # noise gain, flat over the lowest decade
    low = frequency[0]
    noise_gain = gain[0]
    decade = interpolate(frequency, gain, 10 * low)
    if abs(decade / noise_gain - 1) > FLAT_TOLERANCE:
        raise BenchError(f"the noise gain moves from {noise_gain:.4g} to {decade:.4g} over the "
                         f"lowest decade, so the band has no flat low end")
    f3db = corner_frequency(frequency, gain)
    bandwidth = integral(frequency, [(value / noise_gain) ** 2 for value in gain])

    # output power by group, outside the OTA as bench
    count = len(frequency)
    power = {name: [0.0] * count for name, _ in GROUPS}
    power["bench"] = [0.0] * count
    flicker = [0.0] * count
    core_white = [0.0] * count
    for element, (values, element_flicker) in spectra.items():
        name = group(element) or "bench"
        for index in range(count):
            power[name][index] += values[index] ** 2
            flicker[index] += element_flicker[index]
            if name in HAND_GROUPS:
                core_white[index] += values[index] ** 2 - element_flicker[index]
    output = integral(frequency, [value ** 2 for value in onoise])
    bench_share = integral(frequency, power["bench"]) / output
    if bench_share > BENCH_SHARE:
        raise BenchError(f"bench elements give {bench_share:.3%} of the output noise, "
                         f"past {BENCH_SHARE:.1%}")

    white = [max(0.0, value ** 2 - part) for value, part in zip(onoise, flicker)]
    spot_gain = interpolate(frequency, gain, DENSITY_HZ)
    result = {
        "in_uvrms": math.sqrt(output) / noise_gain * 1e6,
        "white_uvrms": math.sqrt(integral(frequency, white)) / noise_gain * 1e6,
        "flicker_uvrms": math.sqrt(integral(frequency, flicker)) / noise_gain * 1e6,
        "decade_uvrms": math.sqrt(integral(frequency, flicker, top=10 * low)) / noise_gain * 1e6,
        "in3db_uvrms": math.sqrt(integral(frequency, [value ** 2 for value in inoise], top=f3db)) * 1e6,
        "out_uvrms": math.sqrt(output) * 1e6,
        "stage_uvrms": math.sqrt(output) / FULL_GAIN * 1e6,
        "f_low_khz": low / 1e3,
        "f3db_mhz": f3db / 1e6,
        "fnoise_mhz": bandwidth / 1e6,
        "noise_gain": noise_gain,
        "density_nv": interpolate(frequency, inoise, DENSITY_HZ) * 1e9,
        "white_nv": math.sqrt(interpolate(frequency, white, DENSITY_HZ)) / spot_gain * 1e9,
        "core_nv": math.sqrt(max(0.0, interpolate(frequency, core_white, DENSITY_HZ))) / spot_gain * 1e9,
        "hand_nv": hand_density(temperature, gm) * 1e9,
        "bench_pct": bench_share * 100,
        "cm_mv": common,
    }
    for name, _ in GROUPS:
        result[f"{name}_pct"] = integral(frequency, power[name]) / output * 100
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the noise bench")
    parser.add_argument("--folder", metavar="DIR", help="read the bench's files from this folder")
    args = parser.parse_args(argv)
    try:
        if args.folder:
            folder = Path(args.folder)
        else:
            name = os.environ.get("SIGNOFF_DIR")
            if not name:
                raise BenchError("SIGNOFF_DIR is not set, so the bench's folder is unknown")
            folder = Path(name)
        texts = []
        for name in (GAIN, NOISE, OPPOINT):
            path = folder / name
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            texts.append(path.read_text())
        for name, value in figures(*texts).items():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
