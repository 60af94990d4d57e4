# ==============================================================================
# switch_load.py  OTA-side capacitance of a transmission gate
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "build" / "spice"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

STATES = ("on", "off")
FREQUENCY = 1e6             # Hz, far below the gate's own RC corner
HOLD_RESISTANCE = 1e12      # Ohm, the DC path to b of a gate that is on

FIGURE = re.compile(r"^cap_ff = (\S+)\s*$", re.MULTILINE)


class SwitchLoadError(RuntimeError):
    """A capacitance that could not be measured."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def corner(name, limits=LIMITS):
    """Process, supply and temperature of a corner of the limits file."""
    path = Path(limits)
    if not path.is_file():
        raise SwitchLoadError(f"limits file {path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SwitchLoadError(f"{path}: {error}") from None

    for entry in table.get("corner", []):
        if entry.get("name") == name:
            try:
                return {"process": str(entry["process"]), "vdd": float(entry["vdd"]),
                        "temp": float(entry["temp"])}
            except (KeyError, TypeError, ValueError):
                raise SwitchLoadError(f"{path}: corner {name!r} lacks a process, vdd or temp") from None
    raise SwitchLoadError(f"{path}: no corner named {name!r}")


def kit():
    """MOS corner library and PSP model of the IHP SG13G2 kit."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SwitchLoadError("PDK_ROOT is not set; the IHP SG13G2 models cannot be found")
    ngspice = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = ngspice / "models" / "cornerMOSlv.lib"
    model = ngspice / "osdi" / "psp103.osdi"
    for path in (library, model):
        if not path.is_file():
            raise SwitchLoadError(f"kit file {path} not found")
    return library, model


def cell_netlist(cell, spice=SPICE):
    path = Path(spice) / f"{cell}.spice"
    if not path.is_file():
        raise SwitchLoadError(f"schematic netlist {path} not found; run make build")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s+a\s+b\s+en\s+en_b\s+vss\s+vdd\s*$",
                     text, re.MULTILINE | re.IGNORECASE):
        raise SwitchLoadError(f"{path} holds no subcircuit {cell} with ports a b en en_b vss vdd")
    return path


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(cell, netlist, state, point, library, model):
    """Gate biased at mid-supply, a driven with 1 V of AC, b floating with a on gate.

    An on gate charges its b side too, so b follows a through the channel and only a
    teraohm holds its DC level. An off gate sees the capacitor side held at mid-supply.
    """
    vdd = point["vdd"]
    enable, enable_bar = (vdd, 0.0) if state == "on" else (0.0, vdd)
    if state == "on":
        side = f"rhold    b     mid   {HOLD_RESISTANCE:g}"
    else:
        side = "vb       b     mid   0"

    return (f"switch_load  {state} capacitance of {cell} on a\n"
            f".lib {library} mos_{point['process']}\n"
            f".include {netlist}\n"
            f".temp {point['temp']:g}\n"
            f"vsupply  vdd   0     {vdd:g}\n"
            f"vmid     mid   0     {vdd / 2:g}\n"
            f"ven      en    0     {enable:g}\n"
            f"venb     en_b  0     {enable_bar:g}\n"
            f"va       a     mid   0 ac 1\n"
            f"{side}\n"
            f"xdut     a b en en_b 0 vdd  {cell}\n"
            f".control\n"
            f"pre_osdi {model}\n"
            f"set num_threads=1\n"
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            f"let cap_ff = -1e15*imag(i(va))/(2*pi*real(frequency))\n"
            f"echo \"cap_ff = $&cap_ff\"\n"
            f".endc\n"
            f".end\n")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def gate_capacitance(cell, state, corner_name, spice=SPICE, limits=LIMITS):
    """Small-signal capacitance of the gate on a, in fF."""
    if state not in STATES:
        raise SwitchLoadError(f"state {state!r} is not one of {', '.join(STATES)}")
    netlist = cell_netlist(cell, spice)
    point = corner(corner_name, limits)
    library, model = kit()
    program = shutil.which("ngspice")
    if program is None:
        raise SwitchLoadError("ngspice is not on PATH")

    with tempfile.TemporaryDirectory(prefix="switch_load_") as folder:
        path = Path(folder) / "load.sp"
        path.write_text(deck(cell, netlist.resolve(), state, point, library, model))
        result = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True)

    log = (result.stdout + result.stderr)[-2000:]
    where = f"{cell} {state} at {corner_name}"
    if result.returncode != 0:
        raise SwitchLoadError(f"ngspice exited with {result.returncode} for {where}:\n{log}")
    found = FIGURE.findall(result.stdout)
    if len(found) != 1:
        raise SwitchLoadError(f"ngspice printed {len(found)} cap_ff lines for {where}:\n{log}")
    try:
        value = float(found[0])
    except ValueError:
        raise SwitchLoadError(f"unreadable cap_ff {found[0]!r} for {where}") from None
    if not math.isfinite(value) or value <= 0:
        raise SwitchLoadError(f"cap_ff = {found[0]} for {where} is not a capacitance")
    return value


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA-side capacitance of transmission gates")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", default="tt,ss_cold_lo,ff_hot_hi")
    parser.add_argument("--spice", default=str(SPICE))
    arguments = parser.parse_args(argv)

    print(f"{'cell':40s} {'corner':12s} {'on_ff':>8s} {'off_ff':>8s}")
    try:
        for cell in arguments.cells:
            for name in arguments.corners.split(","):
                on = gate_capacitance(cell, "on", name, arguments.spice)
                off = gate_capacitance(cell, "off", name, arguments.spice)
                print(f"{cell:40s} {name:12s} {on:8.2f} {off:8.2f}")
    except SwitchLoadError as error:
        print(f"switch_load: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
