# ==============================================================================
# devices.py  Operating points of sized devices from the gm/ID tables
# ==============================================================================

import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from andlay.sizing import lookup
from andlay.sizing.tables import AXES, QUANTITIES

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
DEVICE = {"n": "nmos", "p": "pmos"}
TABLE_TEMPS = (-40, 27, 85)
ITERATIONS = 40             # fixed-point steps for a source that moves with its own VGS
SETTLED = 1e-6              # V, fixed-point convergence

# Point values are interpolated here, linearly in every axis as pygmid's Lookup does, over
# the arrays that Lookup holds and after the same range check as lookup.Table. Calling
# pygmid once for each quantity is about a hundred times slower, and the sizing reads tens
# of thousands of points.


class SizingError(ValueError):
    """A design, corner or operating point that the sizing cannot use."""


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=LIMITS):
    """Corners of the locked specification, in file order."""
    path = Path(limits)
    if not path.is_file():
        raise SizingError(f"limits file {path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    result = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: a corner lacks a name, process, vdd or temp") from None
        if corner.process not in ("tt", "ss", "ff"):
            raise SizingError(f"{path}: corner {corner.name} has process {corner.process}, "
                              "and the tables hold tt, ss and ff only")
        if int(corner.temp) not in TABLE_TEMPS or corner.temp != int(corner.temp):
            raise SizingError(f"{path}: corner {corner.name} is at {corner.temp:g} C, "
                              f"and the tables hold {', '.join(str(t) for t in TABLE_TEMPS)} C only")
        result.append(corner)
    if not result:
        raise SizingError(f"{path} holds no corner")
    return result


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def bracket(axis, value):
    """Index of the grid step holding value and the fraction along it."""
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    step = axis[index + 1] - axis[index]
    return index, float(min(max((value - axis[index]) / step, 0.0), 1.0))


class Kit:
    """The gm/ID tables of both devices, loaded on first use."""

    def __init__(self, folder):
        self.folder = str(folder)
        self.tables = {}
        self.stacked = {}

    def table(self, kind, corner):
        key = (kind, corner.process, int(corner.temp))
        if key not in self.tables:
            table = lookup.load(DEVICE[kind], corner.process, int(corner.temp), self.folder)
            self.tables[key] = table
            self.stacked[key] = np.stack([np.asarray(table.lookup[quantity], dtype=float)
                                          for quantity in QUANTITIES], axis=-1)
        return self.tables[key]

    def _corner_block(self, kind, corner, length, vds, vsb):
        table = self.table(kind, corner)
        axes = table.axes
        l_index = int(np.argmin(np.abs(axes["L"] - length)))
        d_index, d_fraction = bracket(axes["VDS"], vds)
        b_index, b_fraction = bracket(axes["VSB"], vsb)
        block = self.stacked[(kind, corner.process, int(corner.temp))][l_index, :, d_index:d_index + 2,
                                                                        b_index:b_index + 2, :]
        weights = np.outer([1 - d_fraction, d_fraction], [1 - b_fraction, b_fraction])
        return table, np.einsum("gdbq,db->gq", block, weights)

    def values(self, kind, corner, length, vgs, vds, vsb):
        """Every quantity per um at one bias, after the table's own range check."""
        table = self.table(kind, corner)
        table.length(length)
        table.within("VGS", vgs)
        table.within("VDS", vds)
        table.within("VSB", vsb)
        _, curve = self._corner_block(kind, corner, length, vds, vsb)
        g_index, g_fraction = bracket(table.axes["VGS"], vgs)
        row = curve[g_index] * (1 - g_fraction) + curve[g_index + 1] * g_fraction
        return dict(zip(QUANTITIES, (float(value) for value in row)))

    def vgs(self, kind, corner, length, vds, vsb, id_w):
        """VGS that gives id_w (A/um); the same inversion as lookup.Table.vgs."""
        table = self.table(kind, corner)
        table.bias(length, vds, vsb)
        gates = table.axes["VGS"]
        _, curve = self._corner_block(kind, corner, length, vds, vsb)
        current = curve[:, QUANTITIES.index("ID")]
        low, high = float(np.min(current)), float(np.max(current))
        if not (low <= id_w <= high):
            raise lookup.RangeError("ID/W", id_w, low, high, f"at L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V")
        for index in range(len(gates) - 2, -1, -1):
            first, second = current[index], current[index + 1]
            if min(first, second) <= id_w <= max(first, second):
                fraction = 0.0 if second == first else (id_w - first) / (second - first)
                return float(gates[index] + fraction * (gates[index + 1] - gates[index]))
        raise lookup.RangeError("ID/W", id_w, low, high, "the current does not pass through this value")


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

@dataclass
class Op:
    """A device at its bias: terminal voltages as magnitudes, totals for its width."""
    kind: str
    length: float
    width: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    cjd: float
    vdsat: float
    vth: float

    @property
    def margin(self):
        return self.vds - self.vdsat

    @property
    def gain(self):
        return self.gm / self.gds


def _op(kind, length, width, vgs, vds, vsb, values):
    scaled = {key.lower(): values[key] * width for key in ("ID", "GM", "GMB", "GDS", "CGG", "CGS", "CGD", "CDD", "CJD")}
    return Op(kind, length, width, vgs, vds, vsb, vdsat=values["VDSAT"], vth=values["VTH"], **scaled)


class Devices:
    """Operating points at one corner, memoised on the rounded bias."""

    def __init__(self, kit, corner):
        self.kit = kit
        self.corner = corner
        self.vgs_cache = {}

    def at_vgs(self, kind, length, width, vgs, vds, vsb):
        values = self._values(kind, length, round(vgs, 7), round(max(vds, 0.0), 7), round(max(vsb, 0.0), 7))
        return _op(kind, length, width, vgs, vds, vsb, values)

    @functools.lru_cache(maxsize=None)
    def _values(self, kind, length, vgs, vds, vsb):
        return self.kit.values(kind, self.corner, length, vgs, vds, vsb)

    def at_current(self, kind, length, width, current, vds, vsb):
        """The device carrying current (A) at vds and vsb; VGS solved from the table."""
        if width <= 0 or current <= 0:
            raise SizingError(f"{DEVICE[kind]} of W {width:g} um asked to carry {current:g} A")
        key = (kind, length, round(current / width, 15), round(max(vds, 0.0), 7), round(max(vsb, 0.0), 7))
        if key not in self.vgs_cache:
            self.vgs_cache[key] = self.kit.vgs(kind, self.corner, length, key[3], key[4], current / width)
        return self.at_vgs(kind, length, width, self.vgs_cache[key], vds, vsb)

    def diode(self, kind, length, width, current, vsb=0.0):
        """A diode-connected device: VDS equals VGS."""
        vgs = 0.5
        for _ in range(ITERATIONS):
            op = self.at_current(kind, length, width, current, vgs, vsb)
            if abs(op.vgs - vgs) < SETTLED:
                return op
            vgs = op.vgs
        raise SizingError(f"diode of {DEVICE[kind]} L {length:g} um W {width:g} um at {current:g} A "
                          f"did not settle at {self.corner.name}")

    def follower(self, kind, length, width, current, gate, drain, body):
        """A device whose source moves with its own VGS; returns (source, op).

        Voltages are node voltages from vss. For a PMOS the source lies above the gate.
        """
        sign = 1.0 if kind == "n" else -1.0
        low, high = sorted((body, drain))

        def inside(value):
            return min(max(value, low), high)

        source = inside(gate - sign * 0.4)
        for _ in range(ITERATIONS):
            vds = sign * (drain - source)
            vsb = sign * (source - body)
            op = self.at_current(kind, length, width, current, vds, vsb)
            moved = inside(gate - sign * op.vgs)
            if abs(moved - source) < SETTLED:
                return moved, op
            source = 0.5 * (source + moved)
        raise SizingError(f"source of {DEVICE[kind]} L {length:g} um W {width:g} um at {current:g} A "
                          f"did not settle at {self.corner.name}")

    def mirrored(self, kind, length, width, vgs, vds, vsb=0.0):
        """A device driven at a given VGS; its current follows from the table."""
        return self.at_vgs(kind, length, width, vgs, vds, vsb)
