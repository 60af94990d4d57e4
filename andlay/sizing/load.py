# ==============================================================================
# load.py  Stage loads, Cother and the slew-rate current
# ==============================================================================

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from andlay.sizing import switch_load
from andlay.sizing.devices import SizingError

ROOT = Path(__file__).resolve().parents[2]
LOADS = ROOT / "cells" / "ota" / "load.toml"
FF = 1e-15

# The reference design of "Low-power 11-bit pipeline ADC with shared four-input OTAs and
# adaptive bias", section 4 and its Table 1, in 0.35 um CMOS at 3.3 V: 3 V peak to peak
# in 5 ns, or 600 V/us.
REFERENCE = {
    1: {"cs": 780.0, "cf": 260.0, "cother": 2500.0, "cl": 3360.0, "estimate_ua": 2016.0, "bias_ua": 2048.0,
        "total_ua": 3000.0},
    2: {"cs": 450.0, "cf": 150.0, "cother": 1600.0, "cl": 2230.0, "estimate_ua": 1234.0, "bias_ua": 1335.0,
        "total_ua": 2280.0},
}
REFERENCE_SLEW = 600.0      # V/us


def read_loads(path=LOADS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"load file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    for key in ("unit_ff", "step_v", "window_ns", "slew_fraction", "gates", "comparators", "wiring", "stage"):
        if key not in data:
            raise SizingError(f"{path}: {key} is missing")
    for stage in ("1", "2", "3"):
        if stage not in data["stage"]:
            raise SizingError(f"{path}: [stage.{stage}] is missing")
    return data


# ------------------------------------------------------------------------------
# Wiring of the extracted arrays
# ------------------------------------------------------------------------------

def wiring(text, nets, opposite=()):
    """Wiring capacitance (fF) that a group of nets moving together drives.

    Couplings inside the group carry no charge. A coupling to a net of the opposite
    side counts twice, because a differential signal moves that net the other way.
    """
    nets, opposite = set(nets), set(opposite)
    total, seen = 0.0, set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise SizingError(f"line {number}: capacitor without two nets and a value: {line!r}")
        first, second = fields[1], fields[2]
        try:
            value = float(fields[3].replace("f", "e-15").replace("F", "e-15"))
        except ValueError:
            raise SizingError(f"line {number}: unreadable capacitance {fields[3]!r}") from None
        seen.update((first, second))
        inside = (first in nets) + (second in nets)
        if inside != 1:
            continue
        other = second if first in nets else first
        total += value * (2.0 if other in opposite else 1.0)
    missing = nets - seen
    if missing:
        raise SizingError(f"no capacitor touches {', '.join(sorted(missing))}")
    return total / FF


# ------------------------------------------------------------------------------
# Cother and the stage loads
# ------------------------------------------------------------------------------

class Loads:
    """Stage loads at each corner, with the switch capacitances measured once a corner."""

    def __init__(self, data, spice=switch_load.SPICE, limits=switch_load.ROOT / "signoff" / "ota.limits.toml",
                 cache=None):
        self.data = data
        self.spice = spice
        self.limits = limits
        self.cache_path = Path(cache) if cache else None
        self.measured = {}
        if self.cache_path and self.cache_path.is_file():
            self.measured = json.loads(self.cache_path.read_text())

    def gate(self, role, state, corner):
        cell = self.data["gates"][role]
        key = f"{cell}/{state}/{corner}"
        if key not in self.measured:
            self.measured[key] = switch_load.gate_capacitance(cell, state, corner, self.spice, self.limits)
            if self.cache_path:
                self.cache_path.parent.mkdir(parents=True, exist_ok=True)
                self.cache_path.write_text(json.dumps(self.measured, indent=1, sort_keys=True))
        return self.measured[key]

    def capacitors(self, stage):
        unit = self.data["unit_ff"]
        entry = self.data["stage"][str(stage)]
        return unit * entry["cf_units"], unit * entry["cs_units"]

    def cother(self, stage, corner, comparator_ff):
        """The parts of Cother outside the OTA, in fF, by name."""
        d = self.data
        wiring_ff = d["wiring"]
        parts = {}
        if stage == 1:
            parts["stage-2 sampling gates, on"] = self.gate("sampling", "on", corner)
            parts["stage-1 feedback gate, on"] = self.gate("feedback", "on", corner)
            parts["stage-2 feedback gate, off"] = self.gate("feedback2", "off", corner)
            parts["stage-3 sampling gates, off"] = self.gate("feedback", "off", corner)
            parts["array wiring"] = wiring_ff["stage1_ff"]
        else:
            parts["stage-3 sampling gates, on"] = self.gate("feedback", "on", corner)
            parts["stage-2 feedback gate, on"] = self.gate("feedback2", "on", corner)
            parts["stage-1 feedback gate, off"] = self.gate("feedback", "off", corner)
            parts["stage-2 sampling gates, off"] = self.gate("sampling", "off", corner)
            parts["array wiring"] = wiring_ff["stage2_ff"]
        parts["comparator inputs"] = d["comparators"]["count"] * comparator_ff
        return parts

    def stage(self, stage, corner, comparator_ff):
        """Capacitors of a stage in its amplify phase, in F: cf, cs, cp and cl (outside the OTA)."""
        cf, cs = self.capacitors(stage)
        cf_next, cs_next = self.capacitors(stage + 1)
        parts = self.cother(stage, corner, comparator_ff)
        cother = sum(parts.values())
        return {"cf": cf * FF, "cs": cs * FF, "cp": self.data["stage"][str(stage)]["summing_ff"] * FF,
                "cl": (cs_next + cf_next + cother) * FF, "cother_ff": cother, "parts": parts}


def slew_current(data, stage, cother_ff):
    """The reference's I = SR CL, with CL = Cf,n + Cs,n+1 + Cf,n+1 + Cother,n."""
    unit = data["unit_ff"]
    entry, following = data["stage"][str(stage)], data["stage"][str(stage + 1)]
    cl = unit * (entry["cf_units"] + following["cs_units"] + following["cf_units"]) + cother_ff
    slew = data["step_v"] / (data["slew_fraction"] * data["window_ns"] * 1e-9) / 1e6
    return {"cf": unit * entry["cf_units"], "cs_next": unit * following["cs_units"],
            "cf_next": unit * following["cf_units"], "cother": cother_ff, "cl": cl,
            "slew_v_us": slew, "current_ua": slew * cl * 1e-3}


# ------------------------------------------------------------------------------
# Command line: wiring of the extracted arrays
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring load of the extracted capacitor arrays")
    parser.add_argument("--stage1-array", required=True, help="extracted netlist of the stage-1 array")
    parser.add_argument("--stage2-array", required=True, help="extracted netlist of the stage-2 array")
    args = parser.parse_args(argv)
    try:
        first = Path(args.stage1_array).read_text()
        second = Path(args.stage2_array).read_text()
        p_side, n_side = ("cfp", "cs1p", "cs2p", "cs3p"), ("cfn", "cs1n", "cs2n", "cs3n")
        sampling = max(wiring(second, p_side, n_side), wiring(second, n_side, p_side))
        feedback1 = max(wiring(first, ("cfp",), ("cfn",)), wiring(first, ("cfn",), ("cfp",)))
        feedback2 = max(wiring(second, ("cfp",), ("cfn",)), wiring(second, ("cfn",), ("cfp",)))
    except (OSError, SizingError) as error:
        print(f"load: {error}", file=sys.stderr)
        return 1
    print(f"stage-2 array, one side sampling   {sampling:8.1f} fF")
    print(f"stage-1 array, Cf bottom plate     {feedback1:8.1f} fF")
    print(f"stage-2 array, Cf bottom plate     {feedback2:8.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
