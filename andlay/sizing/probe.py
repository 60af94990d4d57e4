# ==============================================================================
# probe.py  Transistor-level check of the sizing predictions
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from multiprocessing import Pool
from pathlib import Path

from andlay.sizing.devices import SizingError, corners

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "cells" / "ota" / "ota.spice"
SIZES = ROOT / "build" / "sizing" / "sizes.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
DEVICE = re.compile(r"^dev_(\S+) = (\S+) (\S+) (\S+)$", re.MULTILINE)
TIMES = (25, 30, 35, 40, 45)            # ns after the step at which the error is read
STEP_AT = 150.0                         # ns
END = 700.0                             # ns, the final value
SWITCHED = ("xmsw", "xcmfb", "xmclamp")  # devices that are switches or clamps by design

# The probe closes the common-mode loop with a bench-only stand-in on vcmfb and drives the
# summing nodes through ideal capacitors, so it checks the sizing, not the block.


def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set; the IHP SG13G2 models cannot be found")
    ngspice = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    files = (ngspice / "models" / "cornerMOSlv.lib", ngspice / "models" / "cornerCAP.lib",
             ngspice / "osdi" / "psp103.osdi")
    for path in files:
        if not path.is_file():
            raise SizingError(f"kit file {path} not found")
    return files


def header(corner, sizes):
    mos, cap, _ = kit_files()
    passive = {"ss": "cap_wcs", "ff": "cap_bcs"}.get(corner.process, "cap_typ")
    return (f".lib {mos} mos_{corner.process}\n.lib {cap} {passive}\n.temp {corner.temp:g}\n"
            + Path(sizes).read_text() + Path(NETLIST).read_text())


def devices(netlist=NETLIST):
    """Hierarchical names of every MOS of ota, and whether it is diode-connected."""
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subcircuits, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            subcircuits[current] = []
        elif fields[0].lower() == ".ends":
            current = None
        elif current and fields[0].upper().startswith("X"):
            subcircuits[current].append(fields)
    if "ota" not in subcircuits:
        raise SizingError(f"{netlist} holds no subcircuit ota")
    found = []

    def walk(name, prefix):
        for fields in subcircuits[name]:
            model = next((item for item in fields[1:] if item in subcircuits or item.startswith("sg13_")
                          or item == "cap_cmim"), None)
            if model is None:
                raise SizingError(f"{netlist}: instance {fields[0]} of an unknown subcircuit")
            if model.startswith("sg13_"):
                found.append((f"{prefix}.{fields[0].lower()}", model, fields[1] == fields[2]))
            elif model in subcircuits:
                walk(model, f"{prefix}.{fields[0].lower()}")

    walk("ota", "xdut")
    return found


def supplies(corner, mode, target=0.0):
    vdd = corner.vdd
    one = mode == 1
    return (f".param vdd={vdd:g} vcmi=0.3 vcmo={vdd / 2:g} vtarget={target:g}\n"
            "vsup vdd 0 {vdd}\nibias vdd ib 20u\nvcmo vcmo 0 {vcmo}\n"
            f"vm1 mode1 0 {vdd if one else 0:g}\nvm1b mode1_b 0 {0 if one else vdd:g}\n"
            f"vm2 mode2 0 {0 if one else vdd:g}\nvm2b mode2_b 0 {vdd if one else 0:g}\n"
            "vpa phia 0 {vdd}\nvpab phia_b 0 0\nvpb phib 0 0\nvpbb phib_b 0 {vdd}\n"
            "xdut inp1 inn1 inp2 inn2 outp outn mode1 mode1_b mode2 mode2_b phia phia_b phib phib_b "
            "vcmo vcmfb ib vdd 0 ota\n")


def openloop_deck(corner, sizes, mode, target, load_ff):
    """DC feedback through a huge RC, a high-gain stand-in on vcmfb, AC into the active pair."""
    active, idle = ("1", "2") if mode == 1 else ("2", "1")
    _, _, osdi = kit_files()
    deck = "openloop probe\n" + header(corner, sizes) + supplies(corner, mode, target)
    deck += ("bcm vcmfb 0 V = max(0, min({vdd}, v(xdut.vcm) + 20*((v(outp)+v(outn))/2 - {vcmo})))\n"
             "bfb fb 0 V = {vtarget} - (v(outp)-v(outn))\nrfb fb fbf 1e9\ncfb fbf 0 1\n"
             f"bip inp{active}x 0 V = {{vcmi}} + v(fbf)/2\nvacp inp{active} inp{active}x dc 0 ac 0.5\n"
             f"bin inn{active}x 0 V = {{vcmi}} - v(fbf)/2\nvacn inn{active} inn{active}x dc 0 ac -0.5\n"
             f"vi{idle}p inp{idle} 0 {{vcmi}}\nvi{idle}n inn{idle} 0 {{vcmi}}\n"
             f"cln outn 0 {load_ff:g}f\nclp outp 0 {load_ff:g}f\n")
    deck += f".control\npre_osdi {osdi}\nset num_threads=1\nop\necho isup = $&i(vsup)\n"
    for path, model, _ in devices():
        vector = f"@n.{path}.n{model}"
        deck += f"echo dev_{path} = $&{vector}[vds] $&{vector}[vdss] $&{vector}[ids]\n"
    deck += ("ac dec 20 1 10G\nlet g = db(v(outp)-v(outn))\nmeas ac gain find g at=10\nmeas ac ugf when g=0\n"
             "let bn = db(v(xdut.gcnn)/v(xdut.fn))\nlet bp = db(v(xdut.gcpn)/v(xdut.pfn))\n"
             "meas ac booster_n find bn at=10\nmeas ac booster_p find bp at=10\n.endc\n.end\n")
    return deck


def step_deck(corner, sizes, mode, stage):
    """Capacitive feedback of the stage, a full-scale differential step at STEP_AT."""
    active, idle = ("1", "2") if mode == 1 else ("2", "1")
    _, _, osdi = kit_files()
    half = 0.8 * stage["cf_ff"] / stage["cs_ff"] / 4
    deck = "step probe\n" + header(corner, sizes) + supplies(corner, mode)
    deck += ("bcmerr cme 0 V = (v(outp)+v(outn))/2 - {vcmo}\nrcmi cme cmi 1k\nccmi cmi 0 1p\n"
             "bcm vcmfb 0 V = max(0, min({vdd}, v(xdut.vcm) + v(cme) + v(cmi)))\n"
             f"vdp dp 0 pwl(0 0.3 1n {0.3 + half:g} {STEP_AT:g}n {0.3 + half:g} {STEP_AT + 0.1:g}n {0.3 - half:g})\n"
             f"vdn dn 0 pwl(0 0.3 1n {0.3 - half:g} {STEP_AT:g}n {0.3 - half:g} {STEP_AT + 0.1:g}n {0.3 + half:g})\n"
             f"csp dp inp{active} {stage['cs_ff']:g}f\ncsn dn inn{active} {stage['cs_ff']:g}f\n"
             f"cfp outn inp{active} {stage['cf_ff']:g}f\ncfn outp inn{active} {stage['cf_ff']:g}f\n"
             f"cpp inp{active} 0 {stage['cp_ff']:g}f\ncpn inn{active} 0 {stage['cp_ff']:g}f\n"
             "bshp shp 0 V = v(outn) - {vcmo} + {vcmi}\nbshn shn 0 V = v(outp) - {vcmo} + {vcmi}\n"
             "vctl ctl 0 pwl(0 1 0.5n 1 0.6n 0)\n.model hold sw vt=0.5 vh=0.01 ron=1e6 roff=1e16\n"
             f"sfp shp inp{active} ctl 0 hold\nsfn shn inn{active} ctl 0 hold\n"
             f"vi{idle}p inp{idle} 0 {{vcmi}}\nvi{idle}n inn{idle} 0 {{vcmi}}\n"
             f"cln outn 0 {stage['cl_ff']:g}f\nclp outp 0 {stage['cl_ff']:g}f\n")
    deck += f".control\npre_osdi {osdi}\nset num_threads=1\ntran 0.05n {END:g}n\nlet vd = v(outp)-v(outn)\n"
    deck += f"meas tran final find vd at={END - 1:g}n\n"
    for time in TIMES:
        deck += f"meas tran at{time} find vd at={STEP_AT + time:g}n\n"
    deck += f"meas tran isupply avg i(vsup) from={STEP_AT:g}n to={STEP_AT + 45:g}n\n"
    deck += f"let rate = abs(deriv(vd))\nmeas tran slew max rate from={STEP_AT + 0.2:g}n to={STEP_AT + 20:g}n\n"
    deck += ".endc\n.end\n"
    return deck


# ------------------------------------------------------------------------------
# Runs and their reading
# ------------------------------------------------------------------------------

def simulate(deck, names):
    """Run a deck; the figures it must print, or an error naming what is missing."""
    program = shutil.which("ngspice")
    if program is None:
        raise SizingError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="probe_") as folder:
        path = Path(folder) / "probe.sp"
        path.write_text(deck)
        result = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True)
    return read(result.stdout, names, result.returncode, result.stdout + result.stderr)


def read(text, names, returncode=0, log=""):
    if returncode != 0:
        raise SizingError(f"ngspice exited with {returncode}:\n{log[-2000:]}")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SizingError(f"the probe printed no {', '.join(missing)}:\n{log[-2000:] or text[-2000:]}")
    margins = {}
    for name, vds, vdsat, current in DEVICE.findall(text):
        try:
            margins[name] = (abs(float(vds)) - abs(float(vdsat)), abs(float(current)))
        except ValueError:
            raise SizingError(f"unreadable operating point of {name}: {vds} {vdsat} {current}") from None
    figures["margins"] = margins
    return figures


def settle_time(errors, limit):
    """First time the error falls to limit, by exponential interpolation between the samples."""
    points = sorted(errors.items())
    if abs(points[0][1]) <= limit:
        return points[0][0]
    for (t0, e0), (t1, e1) in zip(points, points[1:]):
        e0, e1 = abs(e0), abs(e1)
        if e0 > limit >= e1:
            if e1 <= 0:
                return t1
            return t0 + (t1 - t0) * math.log(e0 / limit) / math.log(e0 / e1)
    return math.inf


def check(corner, sizes, mode, stage, error_pct=0.1):
    """Open-loop figures at the balanced point and the extremes, and the step's settling."""
    diodes = {path for path, _, diode in devices() if diode}
    balanced = simulate(openloop_deck(corner, sizes, mode, 0.0, stage["cl_ff"]),
                        ("isup", "gain", "ugf", "booster_n", "booster_p"))
    extreme = simulate(openloop_deck(corner, sizes, mode, 0.4, stage["cl_ff"]), ("gain",))
    step = simulate(step_deck(corner, sizes, mode, stage),
                    ("final", "isupply", "slew") + tuple(f"at{t}" for t in TIMES))
    # the extra branch and the idle pair carry no current in stage-2 mode, or only leakage
    idle = ("xmtailx", "xmsinkx", "xmloadx", "xmp1") if mode == 2 else ("xmp2",)
    held = {name: margin for name, (margin, current) in balanced["margins"].items()
            if current > 1e-7 and name not in diodes and not any(tag in name for tag in SWITCHED)
            and not any(name.split(".")[-1].startswith(tag) for tag in idle)}
    worst = min(held.items(), key=lambda item: item[1])
    errors = {t: (step[f"at{t}"] - step["final"]) / 0.8 * 100 for t in TIMES}
    return {"corner": corner.name, "mode": mode, "gain_db": balanced["gain"], "gain_extreme_db": extreme["gain"],
            "booster_n_db": balanced["booster_n"], "booster_p_db": balanced["booster_p"],
            "ugf_mhz": balanced["ugf"] / 1e6, "current_ua": -balanced["isup"] * 1e6,
            "worst_device": worst[0], "worst_margin_mv": worst[1] * 1e3, "errors_pct": errors,
            "t_settle_ns": settle_time(errors, error_pct), "slew_v_us": step["slew"] / 2 / 1e6}


def _check(arguments):
    return check(*arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor-level check of the OTA sizing")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--report", default=str(ROOT / "build" / "sizing" / "report.json"))
    parser.add_argument("--corners", default="tt", help="comma-separated corners of the locked table")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    import json
    try:
        report = json.loads(Path(args.report).read_text())
        known = {corner.name: corner for corner in corners()}
        chosen = [known[name] for name in args.corners.split(",")]
    except (OSError, ValueError, KeyError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 2
    jobs = []
    for corner in chosen:
        for mode in (1, 2):
            load = report["loads"][corner.name][str(mode)]
            stage = {"cf_ff": load["cf"] * 1e15, "cs_ff": load["cs"] * 1e15, "cp_ff": load["cp"] * 1e15,
                     "cl_ff": load["cl"] * 1e15}
            jobs.append((corner, args.sizes, mode, stage))
    try:
        with Pool(max(1, args.jobs)) as pool:
            results = pool.map(_check, jobs)
    except SizingError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    for r in results:
        errors = " ".join(f"{t}ns {value:+.4f}%" for t, value in r["errors_pct"].items())
        print(f"{r['corner']:11s} mode {r['mode']}  gain {r['gain_db']:6.2f} dB  extremes {r['gain_extreme_db']:6.2f} dB  "
              f"boosters {r['booster_n_db']:5.1f} {r['booster_p_db']:5.1f} dB  ugf {r['ugf_mhz']:5.1f} MHz  "
              f"supply {r['current_ua']:6.1f} uA  margin {r['worst_margin_mv']:5.0f} mV ({r['worst_device']})  "
              f"slew {r['slew_v_us']:5.1f} V/us  settle {r['t_settle_ns']:5.1f} ns  [{errors}]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
