# ==============================================================================
# settle.py  Sequence and figures of the settle bench
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

BEGIN = "* begin sequence"
END = "* end sequence"
CONTROL_BEGIN = "* begin measures"
CONTROL_END = "* end measures"
GENERATOR = "python3 -m andlay.bench.settle --update"

TICK_NS = 2.5
START_NS = 12.5                 # tick 0 of the first period, after the logic's reset
SWITCH_IN_TICK = 21.5           # phase b of period 0, the only edge is the fall of phia_e
NORMAL = 18                     # ticks of an early phase
HOLD = 200                      # ticks of an early phase in the reference run
EDGE_NS = 0.02
INPUT_EDGE_NS = 0.1
FULL_GAIN = 4.0
SAMPLE_LEAD_NS = 0.1            # read before the sampling edge, away from its charge kick
CLOCKED_STEP_NS = 2             # largest time step of the clocked run
REFERENCE_STEP_NS = 5           # and of the reference run
WAVE = "settle_wave.txt"
BAND = 0.001                    # settling band, a share of the full-scale step
WINDOW_SLACK_NS = 0.5           # a window's measured opening against its planned tick

CASCODES = ("xmncasa", "xmncasb", "xmpcasa", "xmpcasb")
CORE = "xdut.xota.xcore"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Period:
    vin: float                  # stage-1 input amplified in this period, differential
    d1: int
    d2: int
    early1: int = NORMAL
    early2: int = NORMAL
    clocked: bool = False

    @property
    def ticks(self):
        return self.early1 + self.early2 + 4


# Clocked periods: full-scale stage-1 steps in periods 2 and 3, a 0.6 V stage-2 step in
# period 4. The reference periods hold stage 1 at the four gain points of stage 1, then
# stage 2 at the four gain points of stage 2, whose inputs come from stage 1.
CLOCKED = (
    Period(0.0, 0, 0, clocked=True),
    Period(-0.2, 3, -3, clocked=True),
    Period(0.2, -3, 3, clocked=True),
    Period(-0.2, 3, -3, clocked=True),
    Period(-0.35, 3, 3, clocked=True),
)
REFERENCE = (
    Period(0.3, -3, 0, early1=HOLD),
    Period(-0.3, 3, 0, early1=HOLD),
    Period(0.2, -3, 3, early1=HOLD),
    Period(-0.2, 3, -3, early1=HOLD),
    Period(0.375, -3, -3, early2=HOLD),
    Period(-0.375, 3, 3, early2=HOLD),
    Period(0.35, -3, -3, early2=HOLD),
    Period(-0.35, 3, 3, early2=HOLD),
)
START = Period(0.0, 0, 0)        # period 0 of the reference run, only its phase b runs
STAGE1_SAMPLES = (2, 3)
STAGE2_SAMPLES = (4,)


# The mc bench steps stage 1 only, on one OTA built beside its MDACs in the deck.
@dataclass(frozen=True)
class Plan:
    deck: str
    clocked: tuple
    reference: tuple
    stage1: tuple
    stage2: tuple
    core: str


PLANS = {
    "settle": Plan("benches/settle.sp", CLOCKED, REFERENCE, STAGE1_SAMPLES, STAGE2_SAMPLES, CORE),
    "mc":     Plan("benches/mc.sp", CLOCKED[:4], REFERENCE[2:4], STAGE1_SAMPLES, (), "xota.xcore"),
}


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def starts(periods):
    """Start tick of each period and the tick after the last."""
    ticks, now = [], 0
    for period in periods:
        ticks.append(now)
        now += period.ticks
    return ticks, now


def edges(period, start):
    """Ticks of the phase edges of one period."""
    a_rise = start
    a_early_fall = start + period.early1
    a_fall = a_early_fall + 1
    b_rise = a_fall + 1
    b_early_fall = b_rise + period.early2
    b_fall = b_early_fall + 1
    return {"a_rise": a_rise, "a_early_fall": a_early_fall, "a_fall": a_fall,
            "b_rise": b_rise, "b_early_fall": b_early_fall, "b_fall": b_fall}


def ns(tick):
    return START_NS + tick * TICK_NS


def check_sequence(clocked, reference, stage1=STAGE1_SAMPLES, stage2=STAGE2_SAMPLES):
    if not clocked or not reference:
        raise BenchError("the sequence needs clocked and reference periods")
    for period in clocked:
        if period.early1 != NORMAL or period.early2 != NORMAL:
            raise BenchError("a clocked period must have the logic's phase lengths")
    for period in clocked + reference:
        if not -3 <= period.d1 <= 3 or not -3 <= period.d2 <= 3:
            raise BenchError(f"DAC code out of -3 to 3 in {period}")
        if abs(period.vin) > 0.4:
            raise BenchError(f"stage-1 input past 0.4 V in {period}")
    for index in stage1 + stage2:
        if not 0 < index < len(clocked):
            raise BenchError(f"sampled period {index} is not a clocked period after the first")
    for index in stage1:
        stage1_reference(clocked[index], reference)
    for index in stage2:
        stage2_reference(clocked[index], reference)


def stage1_reference(period, reference):
    for index, candidate in enumerate(reference):
        if candidate.early1 == HOLD and (candidate.vin, candidate.d1) == (period.vin, period.d1):
            return index
    raise BenchError(f"no stage-1 reference holds {period.vin} V with D = {period.d1}")


def stage2_reference(period, reference):
    for index, candidate in enumerate(reference):
        if candidate.early2 == HOLD and (candidate.vin, candidate.d1, candidate.d2) == \
                (period.vin, period.d1, period.d2):
            return index
    raise BenchError(f"no stage-2 reference holds {period.vin} V with D = {period.d1}, {period.d2}")


# ------------------------------------------------------------------------------
# Deck block
# ------------------------------------------------------------------------------

def pwl(points):
    """PWL text from (ns, level) steps: each level holds until the next step's ramp."""
    text = []
    for time, level in points:
        text.append(f"{time:.3f}n {level:g}")
    return " ".join(text)


def steps(changes, edge):
    """Points of a staircase from (ns, level) changes; the first is the level at 0."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        points.append((time, points[-1][1]))
        points.append((time + edge, level))
    return points


def inputs(periods, run):
    """Stage-1 input and DAC code sources of one run."""
    first, _ = starts(periods)
    lines = []

    # input of stage 1, sampled in phase b of the period before
    vin = [(0.0, periods[1].vin)]
    for index in range(1, len(periods) - 1):
        gap = edges(periods[index], first[index])["a_fall"] + 0.5
        vin.append((ns(gap), periods[index + 1].vin))
    lines.append(f"vvin_{run}   vin_{run}  0      pwl({pwl(steps(vin, INPUT_EDGE_NS))})")

    # DAC codes, changed in the gap before each amplify phase
    for stage in (1, 2):
        for code, select in (("p", 1), ("z", 0), ("m", -1)):
            changes = []
            for period, start in zip(periods, first):
                d = period.d1 if stage == 1 else period.d2
                level = 1 if (d > 0 and select == 1) or (d < 0 and select == -1) or \
                    (d == 0 and select == 0) else 0
                tick = edges(period, start)
                moment = tick["a_rise"] - 0.5 if stage == 1 else tick["b_rise"] - 0.5
                changes.append((ns(moment), level))
            changes = [(0.0, changes[0][1])] + changes[1:]
            lines.append(f"v{code}{stage}_{run}    {code}{stage}_{run}  0      "
                         f"pwl({pwl(steps(changes, INPUT_EDGE_NS))})")
    return lines


def sequence(clocked=CLOCKED, reference=REFERENCE, stage1=STAGE1_SAMPLES, stage2=STAGE2_SAMPLES,
             deck="benches/settle.sp"):
    check_sequence(clocked, reference, stage1, stage2)
    lines = [BEGIN, f"* generated by `{GENERATOR} {deck}`; do not edit"]
    references = (START,) + reference
    first, _ = starts(references)

    # logic from the switch-in on, in the clocked run
    sel = [(0.0, 0), (ns(SWITCH_IN_TICK), 1)]
    lines.append(f"vsel     sel_pwl 0      pwl({pwl(steps(sel, EDGE_NS))})")

    # ideal phases: both top plates reset, stage 1 sampling and stage 2 in its own mode,
    # then phase b of the first period and the reference periods
    names = ("phia_e", "phia", "phib_e", "phib", "mode1")
    ideal = {name: [(0.0, level)] for name, level in zip(names, (1, 0, 1, 1, 0))}
    ideal["phia_e"].append((ns(SWITCH_IN_TICK), 0))
    tick = edges(START, 0)
    ideal["phib_e"].append((ns(tick["b_early_fall"]), 0))
    ideal["phib"].append((ns(tick["b_fall"]), 0))
    ideal["mode1"].append((ns(tick["b_fall"]), 1))
    for period, start in zip(reference, first[1:]):
        tick = edges(period, start)
        ideal["phia_e"] += [(ns(tick["a_rise"]), 1), (ns(tick["a_early_fall"]), 0)]
        ideal["phia"] += [(ns(tick["a_rise"]), 1), (ns(tick["a_fall"]), 0)]
        ideal["mode1"] += [(ns(tick["a_fall"]), 0), (ns(tick["b_fall"]), 1)]
        ideal["phib_e"] += [(ns(tick["b_rise"]), 1), (ns(tick["b_early_fall"]), 0)]
        ideal["phib"] += [(ns(tick["b_rise"]), 1), (ns(tick["b_fall"]), 0)]
    for name in names:
        lines.append(f"vi_{name:<7s}i_{name:<7s}0      pwl({pwl(steps(ideal[name], EDGE_NS))})")

    # inputs of each run
    lines += inputs(clocked, "c")
    lines += inputs(references, "r")

    # op clamp and stand-in until the switch-in
    keep = [(0.0, 1), (ns(SWITCH_IN_TICK), 0)]
    lines.append(f"vkeep    keep    0      pwl({pwl(steps(keep, EDGE_NS))})")

    # clock for the clocked periods only
    stop = ns(starts(clocked)[1] + 1)
    lines.append(f"vrun     run     0      pwl(0 1 {stop:.3f}n 1 {stop + EDGE_NS:.3f}n 0)")
    lines.append(END)
    return "\n".join(lines)


def measures(clocked=CLOCKED, reference=REFERENCE, stage1=STAGE1_SAMPLES, stage2=STAGE2_SAMPLES,
             deck="benches/settle.sp", core=CORE):
    check_sequence(clocked, reference, stage1, stage2)
    first, end = starts(clocked)
    references = (START,) + reference
    first_reference, end_reference = starts(references)
    lines = [CONTROL_BEGIN, f"* generated by `{GENERATOR} {deck}`; do not edit"]
    lines.append("save diff phia_e phib_e phia phib half vcmfb outp outn vrefp vrefn " + " ".join(saved_vectors(core)))

    def sample(name, edge, td_tick):
        lines.append(f"meas tran t_{name} when v(phi{edge}_e)=v(half) fall=1 td={ns(td_tick):.3f}n")
        lines.append(f"let s_{name} = t_{name} - {SAMPLE_LEAD_NS}e-9")
        lines.append(f"meas tran v_{name} find v(diff) at=$&s_{name}")

    # clocked run, and the cascode currents of its steps
    lines.append(f"tran 0.1n {ns(end + 1):.3f}n 0 {CLOCKED_STEP_NS}n")
    def window(name, edge, td_tick, sample_name):
        lines.append(f"meas tran w_{name} when v(phi{edge})=v(half) rise=1 td={ns(td_tick):.3f}n")
        lines.append(f"echo \"window {name} $&w_{name} $&s_{sample_name}\" >> settle.txt")

    for index in stage1:
        start = first[index]
        sample(f"c{index}", "a", start)
        ref = stage1_reference(clocked[index], reference)
        lines.append(f"echo \"clk1 p{index} r{ref + 1} $&v_c{index}\" >> settle.txt")
        window(f"p{index}", "a", start - 0.5, f"c{index}")
        cascode_lines(lines, f"p{index}", ns(start), f"$&s_c{index}", core)
    for index in stage2:
        start = first[index]
        sample(f"h{index}", "a", start)
        sample(f"c{index}", "b", start + NORMAL + 2)
        ref = stage2_reference(clocked[index], reference)
        lines.append(f"echo \"clk2 p{index} r{ref + 1} $&v_h{index} $&v_c{index}\" >> settle.txt")
        window(f"p{index}", "b", start + NORMAL + 1.5, f"c{index}")
        cascode_lines(lines, f"p{index}", ns(start + NORMAL + 2), f"$&s_c{index}", core)

    lines.append(f"wrdata {WAVE} diff")

    # reference run: the same sample with the ideal phases only
    lines.append("alter vclocked dc = 0")
    lines.append(f"tran 0.1n {ns(end_reference + 1):.3f}n 0 {REFERENCE_STEP_NS}n")
    for offset, period in enumerate(reference):
        start = first_reference[offset + 1]
        tick = edges(period, start)
        name = f"r{offset + 1}"
        sample(f"{name}a", "a", start)
        sample(f"{name}b", "b", tick["b_rise"])
        if period.early1 == HOLD:
            lines.append(f"echo \"ref1 {name} {period.vin:g} {period.d1} $&v_{name}a\" >> settle.txt")
        if period.early2 == HOLD:
            lines.append(f"echo \"ref2 {name} $&v_{name}a {period.d2} $&v_{name}b\" >> settle.txt")
    lines.append(CONTROL_END)
    return "\n".join(lines)


def cascode_lines(lines, step, start_ns, end, core=CORE):
    for device in CASCODES:
        kind = "nmos" if device.startswith("xmn") else "pmos"
        vector = f"@n.{core}.{device}.nsg13_lv_{kind}[ids]"
        label = f"{step}_{device}"
        lines.append(f"meas tran imin_{label} min {vector} from={start_ns:.3f}n to={end}")
        lines.append(f"meas tran iq_{label} find {vector} at={end}")
        lines.append(f"echo \"cascode {step} {device} $&imin_{label} $&iq_{label}\" >> settle.txt")


def saved_vectors(core=CORE):
    names = []
    for device in CASCODES:
        kind = "nmos" if device.startswith("xmn") else "pmos"
        names.append(f"@n.{core}.{device}.nsg13_lv_{kind}[ids]")
    return names


def update(deck):
    path = Path(deck)
    plan = PLANS.get(path.stem)
    if plan is None:
        raise BenchError(f"no sequence is planned for a deck named {path.name}; known: {', '.join(PLANS)}")
    arguments = (plan.clocked, plan.reference, plan.stage1, plan.stage2)
    blocks = ((BEGIN, END, sequence(*arguments, deck=plan.deck)),
              (CONTROL_BEGIN, CONTROL_END, measures(*arguments, deck=plan.deck, core=plan.core)))
    replace_blocks(path, blocks)


def replace_blocks(path, blocks):
    """Rewrite the generated blocks of a deck, each between its one begin and one end line."""
    text = path.read_text()
    for begin, end, block in blocks:
        if text.count(begin) != 1 or text.count(end) != 1:
            raise BenchError(f"{path} must hold one '{begin}' and one '{end}' line")
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = head + block + tail
    path.write_text(text)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def number(text, line, source="settle.txt"):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number in {source}: {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number in {source}: {line!r}")
    return value


KINDS = ("ref1", "ref2", "clk1", "clk2", "cascode", "window")


def read(text, required=KINDS):
    data = {"ref1": {}, "ref2": {}, "clk1": [], "clk2": [], "cascode": [], "window": {}, "vref": None}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "ref1" and len(fields) == 5:
            data["ref1"][fields[1]] = (number(fields[2], line), int(number(fields[3], line)),
                                       number(fields[4], line))
        elif kind == "ref2" and len(fields) == 5:
            data["ref2"][fields[1]] = (number(fields[2], line), int(number(fields[3], line)),
                                       number(fields[4], line))
        elif kind == "clk1" and len(fields) == 4:
            data["clk1"].append((fields[1], fields[2], number(fields[3], line)))
        elif kind == "clk2" and len(fields) == 5:
            data["clk2"].append((fields[1], fields[2], number(fields[3], line), number(fields[4], line)))
        elif kind == "cascode" and len(fields) == 5:
            data["cascode"].append((fields[1], fields[2], number(fields[3], line), number(fields[4], line)))
        elif kind == "window" and len(fields) == 4:
            data["window"][fields[1]] = (number(fields[2], line), number(fields[3], line))
        elif kind == "vref" and len(fields) == 2:
            data["vref"] = number(fields[1], line)
        else:
            raise BenchError(f"unread line in settle.txt: {line!r}")
    for kind in required:
        if not data[kind]:
            raise BenchError(f"settle.txt has no {kind} line")
    if data["vref"] is None or data["vref"] <= 0:
        raise BenchError("settle.txt has no positive vref line")
    return data


def figures(data):
    vref = data["vref"]
    scale = 100.0 / (2 * vref)

    errors1 = []
    for _, ref, out in data["clk1"]:
        if ref not in data["ref1"]:
            raise BenchError(f"stage-1 sample names the missing reference {ref}")
        errors1.append(abs(out - data["ref1"][ref][2]) * scale)
    errors2 = []
    for _, ref, held, out in data["clk2"]:
        if ref not in data["ref2"]:
            raise BenchError(f"stage-2 sample names the missing reference {ref}")
        ref_held, _, ref_out = data["ref2"][ref]
        errors2.append(abs(out - ref_out - FULL_GAIN * (held - ref_held)) * scale)

    gain1 = [abs(out - FULL_GAIN * vin - d * vref) * scale for vin, d, out in data["ref1"].values()]
    gain2 = [abs(out - FULL_GAIN * held - d * vref) * scale for held, d, out in data["ref2"].values()]

    shares = []
    for step, device, least, quiescent in data["cascode"]:
        if quiescent <= 0:
            raise BenchError(f"cascode {device} carries no current at the end of step {step}")
        shares.append(least / quiescent)

    return {"err1_pct": max(errors1), "err2_pct": max(errors2),
            "gainerr1_pct": max(gain1), "gainerr2_pct": max(gain2),
            "cascode_share": min(shares)}


def read_wave(text):
    """Time and differential output of the clocked run, as wrdata writes them."""
    wave = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchError(f"unread line in {WAVE}: {line!r}")
        wave.append((number(fields[0], line), number(fields[1], line)))
    if len(wave) < 2:
        raise BenchError(f"{WAVE} holds no waveform")
    return wave


def settling_time(wave, start, sample, final, band):
    """Time from start until the output last enters final +- band, read up to sample, in ns."""
    points = [(t, v) for t, v in wave if start <= t <= sample]
    if len(points) < 2:
        raise BenchError(f"the waveform has no points between {start:.4g} and {sample:.4g} s")
    entered = start
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if abs(v0 - final) > band and abs(v1 - final) <= band:
            edge = final + band if v0 > final else final - band
            entered = t0 + (edge - v0) / (v1 - v0) * (t1 - t0)
    if abs(points[-1][1] - final) > band:
        entered = sample
    return (entered - start) * 1e9


def check_window(name, start, rise):
    """A window that opens off its planned tick means the logic slipped against the plan."""
    index = int(name[1:]) if name[1:].isdigit() else None
    first, _ = starts(CLOCKED)
    if index is None or not 0 < index < len(CLOCKED):
        raise BenchError(f"window {name} names no clocked period")
    planned = ns(edges(CLOCKED[index], first[index])[rise]) * 1e-9
    if abs(start - planned) > WINDOW_SLACK_NS * 1e-9:
        raise BenchError(f"window {name} opens at {start * 1e9:.3f} ns, not at its tick at "
                         f"{planned * 1e9:.3f} ns, so the logic has slipped")


def settling(data, wave):
    """Worst settling time of each stage in the clocked run, in ns."""
    band = BAND * 2 * data["vref"]
    times = {1: [], 2: []}
    for name, ref, out in data["clk1"]:
        if name not in data["window"]:
            raise BenchError(f"no window for the stage-1 sample {name}")
        start, sample = data["window"][name]
        check_window(name, start, "a_rise")
        final = data["ref1"][ref][2] if ref in data["ref1"] else None
        if final is None:
            raise BenchError(f"stage-1 sample names the missing reference {ref}")
        times[1].append(settling_time(wave, start, sample, final, band))
    for name, ref, held, out in data["clk2"]:
        if name not in data["window"]:
            raise BenchError(f"no window for the stage-2 sample {name}")
        start, sample = data["window"][name]
        check_window(name, start, "b_rise")
        ref_held, _, ref_out = data["ref2"][ref]
        final = ref_out + FULL_GAIN * (held - ref_held)
        times[2].append(settling_time(wave, start, sample, final, band))
    return {"settle1_ns": max(times[1]), "settle2_ns": max(times[2])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequence and figures of the settle bench")
    parser.add_argument("--update", metavar="DECK", help="rewrite the generated blocks of a deck")
    parser.add_argument("--file", metavar="SETTLE", help="read this settle.txt, beside its waveform")
    args = parser.parse_args(argv)
    try:
        if args.update:
            update(args.update)
            return 0
        if args.file:
            path = Path(args.file)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("SIGNOFF_DIR is not set, so the bench's folder is unknown")
            path = Path(folder) / "settle.txt"
        wave_path = path.parent / WAVE
        for needed in (path, wave_path):
            if not needed.is_file():
                raise BenchError(f"{needed} is missing")
        data = read(path.read_text())
        results = figures(data)
        results.update(settling(data, read_wave(wave_path.read_text())))
        for name, value in results.items():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
