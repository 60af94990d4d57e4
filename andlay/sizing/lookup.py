# ==============================================================================
# lookup.py  Range-checked reader of the gm/ID tables
# ==============================================================================

import math
import os
import pickle

import numpy as np
from pygmid import Lookup

from andlay.sizing.tables import AXES, DEVICES, QUANTITIES, table_name

# pygmid interpolates with interpn and bounds_error off, so it extrapolates
# without a word. Every point is therefore checked here before pygmid sees it.
# pygmid's look_upVGS prints a warning and returns NaN for a gm/ID beyond the
# peak, so Table.vgs inverts the table's own piecewise-linear curve with numpy.

TOLERANCE = 1e-9            # V or um, on an axis edge
LENGTH_MATCH = 1e-6         # um, a length against a table length
SETTINGS = ("METHOD",)


class TableError(ValueError):
    """A gm/ID table that is missing, unreadable or malformed."""


class RangeError(ValueError):
    """A point outside what a gm/ID table holds."""

    def __init__(self, quantity, value, low, high, detail="", text=None):
        self.quantity = quantity
        self.value = value
        self.low = low
        self.high = high
        text = text or f"{quantity} = {value:g} is outside the table ({low:g} to {high:g})"
        super().__init__(text + (f"; {detail}" if detail else ""))


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def load(device, process, temp, folder="build/gmid"):
    """The table of a device at one corner, checked for keys, shapes and corner."""
    path = os.path.join(folder, table_name(device, process, temp) + ".pkl")
    if not os.path.isfile(path):
        raise TableError(f"gm/ID table {path} not found; `make tables` builds it")
    try:
        with open(path, "rb") as handle:
            data = pickle.load(handle)
    except Exception as error:
        raise TableError(f"gm/ID table {path} cannot be read: {type(error).__name__}: {error}") from error
    if not isinstance(data, dict):
        raise TableError(f"gm/ID table {path} holds a {type(data).__name__}, not a dict")

    missing = [key for key in (*AXES, *QUANTITIES, "W", "WIDTH", "TEMP", "DEVICE", "PROCESS", "MODEL")
               if key not in data]
    if missing:
        raise TableError(f"gm/ID table {path} lacks {', '.join(missing)}")

    axes = {}
    for key in AXES:
        axis = np.asarray(data[key], dtype=float)
        if axis.ndim != 1 or axis.size < 1 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(f"gm/ID table {path}: axis {key} is not a rising 1-D list of numbers")
        axes[key] = axis
    shape = tuple(axes[key].size for key in AXES)
    for key in QUANTITIES:
        array = np.asarray(data[key])
        if array.shape != shape:
            raise TableError(f"gm/ID table {path}: {key} has shape {array.shape}, the axes need {shape}")
        if not np.all(np.isfinite(array)):
            raise TableError(f"gm/ID table {path}: {key} holds non-finite values")

    if data["W"] != 1.0:
        raise TableError(f"gm/ID table {path}: W is {data['W']}, values per um need 1.0")
    expected = (DEVICES.get(device, device), process, temp + 273.15)
    found = (data["DEVICE"], data["PROCESS"], float(data["TEMP"]))
    if found[:2] != expected[:2] or abs(found[2] - expected[2]) > 1e-6:
        raise TableError(f"gm/ID table {path} holds {found[0]} {found[1]} at {found[2] - 273.15:g} C, "
                         f"not {expected[0]} {expected[1]} at {temp} C")
    return Table(path, axes, data)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

class Table:
    """One device at one corner; values per um of width, lengths in um.

    The values hold for fingers of the simulated width (``finger``, um) in any
    number. Fingers of another width carry another current for each um.
    """

    def __init__(self, path, axes, data):
        self.path = path
        self.axes = axes
        self.finger = float(data["WIDTH"])
        self.device = data["DEVICE"]
        self.process = data["PROCESS"]
        self.temp = float(data["TEMP"]) - 273.15
        self.model = data["MODEL"]
        self.lookup = Lookup(path)

    def __repr__(self):
        return f"Table({self.path!r})"

    # --------------------------------------------------------------------------
    # Range checks
    # --------------------------------------------------------------------------

    def length(self, value):
        lengths = self.axes["L"]
        for item in np.atleast_1d(np.asarray(value, dtype=float)).ravel():
            if not np.any(np.abs(lengths - item) <= LENGTH_MATCH):
                listed = ", ".join(f"{length:g}" for length in lengths)
                raise RangeError("L", float(item), lengths[0], lengths[-1],
                                 "lengths between them are not interpolated",
                                 f"L = {item:g} um is not one of the table lengths ({listed} um)")
        return value

    def within(self, key, value):
        axis = self.axes[key]
        for item in np.atleast_1d(np.asarray(value, dtype=float)).ravel():
            if not (axis[0] - TOLERANCE <= item <= axis[-1] + TOLERANCE):
                raise RangeError(key, float(item), axis[0], axis[-1])
        return value

    def bias(self, L, VDS, VSB, VGS=None):
        self.length(L)
        self.within("VDS", VDS)
        self.within("VSB", VSB)
        if VGS is not None:
            self.within("VGS", VGS)

    # --------------------------------------------------------------------------
    # Point values
    # --------------------------------------------------------------------------

    def point(self, L, VGS, VDS, VSB):
        """Every quantity at one bias, per um of width."""
        for name, value in (("L", L), ("VGS", VGS), ("VDS", VDS), ("VSB", VSB)):
            if np.ndim(value) != 0:
                raise ValueError(f"point() takes one value of {name}, not {value!r}")
        self.bias(L, VDS, VSB, VGS)
        return {key: float(self.lookup.look_up(key, L=L, VGS=VGS, VDS=VDS, VSB=VSB)) for key in QUANTITIES}

    def curve(self, L, VDS, VSB):
        """ID and GM per um over the VGS axis at one length, VDS and VSB."""
        vgs = self.axes["VGS"]
        current = np.reshape(self.lookup.look_up("ID", L=L, VGS=vgs, VDS=VDS, VSB=VSB), vgs.shape)
        gm = np.reshape(self.lookup.look_up("GM", L=L, VGS=vgs, VDS=VDS, VSB=VSB), vgs.shape)
        return vgs, current.astype(float), gm.astype(float)

    # --------------------------------------------------------------------------
    # Gate voltage of a current density or a gm/ID
    # --------------------------------------------------------------------------

    def vgs(self, L, VDS, VSB, id_w=None, gm_id=None):
        """VGS that gives id_w (A/um) or gm_id (S/A), the latter above the gm/ID peak."""
        if (id_w is None) == (gm_id is None):
            raise ValueError("vgs() takes exactly one of id_w and gm_id")
        for name, value in (("L", L), ("VDS", VDS), ("VSB", VSB), ("id_w", id_w), ("gm_id", gm_id)):
            if value is not None and np.ndim(value) != 0:
                raise ValueError(f"vgs() takes one value of {name}, not {value!r}")
        self.bias(L, VDS, VSB)
        vgs, current, gm = self.curve(L, VDS, VSB)

        # Between two VGS grid points the interpolated ID and GM are both linear in
        # VGS, so each step is solved in closed form and point() gives the target back.
        if id_w is not None:
            low, high = float(np.min(current)), float(np.max(current))
            if not (low <= id_w <= high):
                raise RangeError("ID/W", id_w, low, high, f"at L {L:g} um, VDS {VDS:g} V, VSB {VSB:g} V")
            for index in range(len(vgs) - 2, -1, -1):
                first, second = current[index], current[index + 1]
                if min(first, second) <= id_w <= max(first, second):
                    fraction = 0.0 if second == first else (id_w - first) / (second - first)
                    return float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))

        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, gm / current, np.nan)
        if not np.any(np.isfinite(ratio)):
            raise RangeError("gm/ID", gm_id, math.nan, math.nan, f"no positive ID at L {L:g} um, VDS {VDS:g} V")
        peak = int(np.nanargmax(ratio))
        strong = ratio[peak:]
        high = float(strong[0])
        low = float(np.nanmin(strong))
        if not (low <= gm_id <= high):
            raise RangeError("gm/ID", gm_id, low, high,
                             f"strong-inversion side at L {L:g} um, VDS {VDS:g} V, VSB {VSB:g} V")
        for index in range(peak, len(vgs) - 1):
            first, second = ratio[index], ratio[index + 1]
            if first >= gm_id >= second:
                g0, g1 = gm[index], gm[index + 1]
                i0, i1 = current[index], current[index + 1]
                slope = (g1 - g0) - gm_id * (i1 - i0)
                fraction = 0.0 if slope == 0 else (gm_id * i0 - g0) / slope
                return float(vgs[index] + min(max(fraction, 0.0), 1.0) * (vgs[index + 1] - vgs[index]))
        raise RangeError("gm/ID", gm_id, low, high, "the gm/ID curve does not fall through this value")

    # --------------------------------------------------------------------------
    # pygmid look_up behind the range check
    # --------------------------------------------------------------------------

    def look_up(self, out, **kwargs):
        """pygmid's look_up, after every argument is checked against the table."""
        if not kwargs:
            raise ValueError("look_up() needs at least one argument, as pygmid's does")
        arguments = {key.upper(): value for key, value in kwargs.items()}
        first = next(iter(arguments))
        for part in out.upper().split("_"):
            if part not in QUANTITIES and part != "W":
                raise ValueError(f"look_up(): the table holds no {part}")
        unknown = [key for key in arguments if key not in AXES and key not in SETTINGS and key != first]
        if unknown:
            raise ValueError(f"look_up(): unknown arguments {', '.join(unknown)}")

        lengths = arguments.get("L", self.axes["L"][0])
        gates = arguments.get("VGS", self.axes["VGS"])
        drains = arguments.get("VDS", self.axes["VDS"][-1] / 2)
        bodies = arguments.get("VSB", 0.0)
        self.bias(lengths, drains, bodies, gates)

        if first not in AXES:
            parts = first.split("_")
            if len(parts) != 2 or any(part not in QUANTITIES and part != "W" for part in parts):
                raise ValueError(f"look_up(): {first} is neither an axis nor a ratio of two table quantities")
            if "_" not in out:
                raise ValueError(f"look_up(): pygmid reads a ratio such as {first} only into a ratio, not into {out}")
            self.reach(first, arguments[first], lengths, gates, drains, bodies)
        return self.lookup.look_up(out, **kwargs)

    def reach(self, ratio, wanted, lengths, gates, drains, bodies):
        """Refuse a ratio that pygmid would extrapolate, over the part of the curve it reads."""
        numerator, denominator = ratio.split("_")
        lengths, gates = np.atleast_1d(lengths), np.atleast_1d(gates)
        drains, bodies = np.atleast_1d(drains), np.atleast_1d(bodies)
        curves = np.reshape(self.lookup.look_up(ratio, L=lengths, VGS=gates, VDS=drains, VSB=bodies),
                            (lengths.size, gates.size, drains.size, bodies.size))
        for l_index, length in enumerate(lengths):
            for d_index, drain in enumerate(drains):
                for b_index, body in enumerate(bodies):
                    curve = curves[l_index, :, d_index, b_index]
                    peak = int(np.argmax(curve))
                    if numerator == "GM" and denominator == "ID":
                        used = curve[peak:-1]
                    elif denominator == "CGG":
                        used = curve[:peak]
                    else:
                        used = curve
                    if used.size == 0:
                        raise RangeError(ratio.replace("_", "/"), float(np.max(wanted)), math.nan, math.nan,
                                         "pygmid reads no part of this curve")
                    low, high = float(np.min(used)), float(np.max(used))
                    for item in np.atleast_1d(wanted):
                        if not (low <= item <= high):
                            raise RangeError(ratio.replace("_", "/"), float(item), low, high,
                                             f"at L {length:g} um, VDS {drain:g} V, VSB {body:g} V")
                        crossings = np.count_nonzero(np.diff(np.sign(used - item + np.finfo(float).eps)))
                        if used is curve and crossings > 1:
                            raise ValueError(f"look_up(): {ratio} = {item:g} is met {crossings} times along VGS "
                                             f"at L {length:g} um, VDS {drain:g} V, VSB {body:g} V")
