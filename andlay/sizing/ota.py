# ==============================================================================
# ota.py  Sizing and corner predictions of the shared OTA
# ==============================================================================

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import signal

from andlay.primitives.caparray import unit_side
from andlay.sizing import load as loads
from andlay.sizing.devices import Devices, Kit, SizingError, corners

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "cells" / "ota" / "design.toml"
UA = 1e-6
FF = 1e-15
SETTLE_POINTS = 20000       # samples of the normalised two-pole step response
DROP_ITERATIONS = 60        # bisection steps of a switch's on-state drop
UNIT_SEARCH = 400           # most units tried for a tail current

# ------------------------------------------------------------------------------
# Devices and sizes
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Device:
    kind: str               # "n" or "p"
    finger: float           # um
    length: float           # um
    fingers: int

    @property
    def width(self):
        return self.finger * self.fingers


@dataclass
class Sizes:
    devices: dict = field(default_factory=dict)
    caps: dict = field(default_factory=dict)          # fF
    units: dict = field(default_factory=dict)         # unit counts by name
    notes: dict = field(default_factory=dict)


def triple(value, what):
    if (not isinstance(value, list) or len(value) != 3 or not all(isinstance(x, (int, float)) for x in value)
            or not isinstance(value[2], int) or value[2] < 1 or value[0] <= 0 or value[1] <= 0):
        raise SizingError(f"design: {what} must be [finger um, length um, fingers], not {value!r}")
    return float(value[0]), float(value[1]), int(value[2])


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

REQUIRED = {
    "targets": ("window_ns", "settle_margin", "error_pct", "sink_ratio", "sink_design_ratio", "saturation_mv",
                "unit_guard_mv", "gain_db", "booster_gain_db", "ratio", "ratio_design", "swing_v", "vcmi_v", "full_step_v", "doublet_allowance",
                "ibias_ua", "clamp_share"),
    "units.n": ("length", "current", "finger", "fingers", "fingers_max"),
    "units.p": ("length", "current", "finger", "finger_step", "fingers_max"),
    "units.n2": ("length", "current", "finger"),
    "core": ("tail_units", "extra_units", "cmfb_share", "pair_length", "pair_finger", "pair_density",
             "ncas_length", "ncas_finger", "ncas_density", "pcas_length", "pcas_finger", "pcas_density",
             "switch_length", "switch_drop_mv", "cmfb_length", "loadx_trim", "kick_n", "kick_p"),
    "booster_n": ("tail_units", "sink_units", "input", "cascode", "mirror", "mirror_cas", "clamp", "compensation"),
    "booster_p": ("tail_units", "source_units", "input", "cascode", "mirror", "mirror_cas", "clamp",
                  "compensation"),
    "bias": ("master_units", "level1_units", "generator_cas", "stack_units", "pgen_units", "cmgen_units",
             "xref_units", "xmirror_units", "n2src_units", "n2diode_units", "rn_src_units", "rn_diode",
             "rn_follower", "rn_sink_units", "rp_sink_units", "rp_diode", "rp_follower", "rp_src_units",
             "cn_src_units", "cn_replica", "cp_sink_units", "cp_replica", "kn_follower", "kn_sink_units",
             "kp_diode", "kp_src_units"),
    "cmfb": ("sense_ff", "refresh_ff", "switch_n", "switch_p"),
}


def read_design(path=DESIGN):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"design file {path} not found")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    for section, keys in REQUIRED.items():
        table = design
        for part in section.split("."):
            table = table.get(part) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise SizingError(f"{path}: section [{section}] is missing")
        missing = [key for key in keys if key not in table]
        if missing:
            raise SizingError(f"{path}: [{section}] lacks {', '.join(missing)}")
    trim = design["core"]["loadx_trim"]
    if isinstance(trim, bool) or not isinstance(trim, int):
        raise SizingError(f"{path}: [core] loadx_trim must be a whole number of units, not {trim!r}")
    return design


# ------------------------------------------------------------------------------
# Circuit model at one corner
# ------------------------------------------------------------------------------

def switch_drop(devices, kind, length, width, vgs, current, vsb=0.0):
    """On-state VDS of a switch carrying current, by bisection on the table."""
    low, high = 0.0, 0.3
    if devices.at_vgs(kind, length, width, vgs, high, vsb).id < current:
        raise SizingError(f"switch of W {width:g} um cannot carry {current / UA:.1f} uA within 0.3 V "
                          f"at {devices.corner.name}")
    for _ in range(DROP_ITERATIONS):
        middle = 0.5 * (low + high)
        if devices.at_vgs(kind, length, width, vgs, middle, vsb).id < current:
            low = middle
        else:
            high = middle
    return high


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


def cascoded(op_cascode, op_below, boost=0.0):
    """Resistance looking into a cascode's drain over a device of output resistance r."""
    r_below = 1.0 / op_below if isinstance(op_below, float) else 1.0 / op_below.gds
    r_cascode = 1.0 / op_cascode.gds
    return r_below + r_cascode + (op_cascode.gm * (1.0 + boost) + op_cascode.gmb) * r_cascode * r_below


class Model:
    """The OTA of one set of sizes at one corner."""

    def __init__(self, design, sizes, kit, corner, fault=False):
        self.design = design
        self.sizes = sizes
        self.devices = Devices(kit, corner)
        self.corner = corner
        self.vdd = corner.vdd
        self.fault = fault
        self.dev = sizes.devices
        self.results = {}
        self.ops = {}
        self.bias()

    # --------------------------------------------------------------------------
    # Helpers
    # --------------------------------------------------------------------------

    def unit(self, family):
        return self.dev[f"unit_{family}"]

    def at_vgs(self, name, device, vgs, vds, vsb=0.0, record=True):
        op = self.devices.at_vgs(device.kind, device.length, device.width, vgs, vds, vsb)
        if record:
            self.ops[name] = op
        return op

    def at_current(self, name, device, current, vds, vsb=0.0, record=True):
        op = self.devices.at_current(device.kind, device.length, device.width, current, vds, vsb)
        if record:
            self.ops[name] = op
        return op

    def units(self, family, count):
        device = self.unit(family)
        return replace(device, fingers=int(count) * device.fingers)

    # --------------------------------------------------------------------------
    # Bias lines and references
    # --------------------------------------------------------------------------

    def bias(self):
        d = self.design
        b = d["bias"]
        dv = self.devices
        vdd = self.vdd
        n, p = self.unit("n"), self.unit("p")
        ibias = d["targets"]["ibias_ua"] * UA

        # master and the per-finger unit current of exactly matched generators
        master = self.units("n", b["master_units"])
        op = dv.diode("n", master.length, master.width, ibias)
        self.ops["bias_master"] = op
        self.vgs_n = op.vgs
        self.i_unit_n = ibias / b["master_units"]

        # pmos unit line from a cascoded generator
        self.vsg_p = dv.diode("p", p.length, p.width * b["pgen_units"], self.i_unit_n * b["pgen_units"]).vgs
        self.vsg_cm = dv.diode("p", self.design["core"]["cmfb_length"], p.width * b["cmgen_units"],
                               self.i_unit_n * b["cmgen_units"]).vgs

        # level-1 pmos line from a plain mirror
        vsg = self.vsg_p
        for _ in range(20):
            i_level1 = self.at_vgs("bias_level1_n", self.units("n", b["level1_units"]), self.vgs_n, vdd - vsg).id
            vsg = dv.diode("p", p.length, p.width * b["level1_units"], i_level1).vgs
        self.vsg_p0 = vsg

        # extra branch: the reference device sets every increment
        xref = b["xref_units"] / (2.0 if self.fault else 1.0)
        self.i_extra = self.i_unit_n * xref
        self.vsg_x = dv.diode("p", p.length, p.width * b["xref_units"], self.i_extra).vgs
        vgs = self.vgs_n
        for _ in range(20):
            i_mirror = self.at_vgs("bias_xmirror", self.units("p", b["xmirror_units"]), self.vsg_x, vdd - vgs).id
            vgs = dv.diode("n", n.length, n.width * b["xmirror_units"], i_mirror).vgs
        self.vgs_nx = vgs
        self.i_xmirror = i_mirror

        # booster sink line
        n2 = self.unit("n2")
        vgs = 0.3
        for _ in range(20):
            i_n2 = self.at_vgs("bias_n2src", self.units("p", b["n2src_units"]), self.vsg_p, vdd - vgs).id
            vgs = dv.diode("n", n2.length, n2.width * b["n2diode_units"], i_n2).vgs
        self.vgs_n2 = vgs
        self.i_n2 = i_n2

        self.references()

    def references(self):
        b = self.design["bias"]
        dv = self.devices
        vdd = self.vdd
        rn_diode = Device("n", *triple(b["rn_diode"], "rn_diode"))
        rn_follower = Device("n", *triple(b["rn_follower"], "rn_follower"))
        cn_replica = Device("n", *triple(b["cn_replica"], "cn_replica"))
        rp_diode = Device("p", *triple(b["rp_diode"], "rp_diode"))
        rp_follower = Device("p", *triple(b["rp_follower"], "rp_follower"))
        cp_replica = Device("p", *triple(b["cp_replica"], "cp_replica"))
        kn_follower = Device("n", *triple(b["kn_follower"], "kn_follower"))
        kp_diode = Device("n", *triple(b["kp_diode"], "kp_diode"))

        # vrefn: short diode less a long follower
        vrefn, vcasn, rng = 0.2, 0.55, 0.45
        for _ in range(60):
            i_r1 = self.at_vgs("bias_rn_src", self.units("p", b["rn_src_units"]), self.vsg_p, vdd - rng).id
            diode = dv.diode("n", rn_diode.length, rn_diode.width, i_r1)
            self.ops["bias_rn_diode"] = diode
            rng = diode.vgs
            i_r4 = self.at_vgs("bias_rn_sink", self.units("n", b["rn_sink_units"]), self.vgs_n, vrefn).id
            i_c1 = self.at_vgs("bias_cn_src", self.units("p", b["cn_src_units"]), self.vsg_p, vdd - vcasn).id
            if i_r4 <= i_c1:
                raise SizingError(f"vrefn follower gets no current at {self.corner.name}")
            moved, op = dv.follower("n", rn_follower.length, rn_follower.width, i_r4 - i_c1, rng, vdd, 0.0)
            self.ops["bias_rn_follower"] = op
            replica = dv.diode("n", cn_replica.length, cn_replica.width, i_c1, vsb=moved)
            self.ops["bias_cn_replica"] = replica
            new_vcasn = moved + replica.vgs
            if abs(moved - vrefn) < 1e-6 and abs(new_vcasn - vcasn) < 1e-6:
                break
            vrefn, vcasn = moved, new_vcasn
        self.vrefn, self.vcasn, self.i_cn = vrefn, vcasn, i_c1

        # vrefp: the same below vdd
        vrefp, vcasp, vclp, rpg = vdd - 0.2, vdd - 0.75, vdd - 0.4, vdd - 0.5
        for _ in range(60):
            i_r5 = self.at_vgs("bias_rp_sink", self.units("n", b["rp_sink_units"]), self.vgs_n, rpg).id
            diode = dv.diode("p", rp_diode.length, rp_diode.width, i_r5)
            self.ops["bias_rp_diode"] = diode
            rpg = vdd - diode.vgs
            i_r8 = self.at_vgs("bias_rp_source", self.units("p", b["rp_src_units"]), self.vsg_p, vdd - vrefp).id
            i_c3 = self.at_vgs("bias_cp_sink", self.units("n", b["cp_sink_units"]), self.vgs_n, vcasp).id
            i_k4 = self.at_vgs("bias_kp_src", self.units("p", b["kp_src_units"]), self.vsg_p, vdd - vclp).id
            i_c4 = max(i_c3 - i_k4, 0.05 * i_c3)
            moved, op = dv.follower("p", rp_follower.length, rp_follower.width, max(i_r8 - i_c4, 0.05 * i_r8),
                                    rpg, 0.0, vdd)
            self.ops["bias_rp_follower"] = op
            replica = dv.diode("p", cp_replica.length, cp_replica.width, i_c4, vsb=vdd - moved)
            self.ops["bias_cp_replica"] = replica
            new_vcasp = moved - replica.vgs
            kp = dv.diode("n", kp_diode.length, kp_diode.width, i_k4, vsb=new_vcasp)
            self.ops["bias_kp_diode"] = kp
            new_vclp = new_vcasp + kp.vgs
            if max(abs(moved - vrefp), abs(new_vcasp - vcasp), abs(new_vclp - vclp)) < 1e-6:
                break
            vrefp, vcasp, vclp = moved, new_vcasp, new_vclp
        if i_c3 <= i_k4 or i_r8 <= i_c3 - i_k4:
            raise SizingError(f"vrefp branches out of balance at {self.corner.name}: the follower would carry "
                              f"{(i_r8 - i_c3 + i_k4) / UA:.1f} uA and the replica {(i_c3 - i_k4) / UA:.1f} uA")
        self.vrefp, self.vcasp, self.vclp = vrefp, vcasp, vclp

        # vcln: a follower below the nmos cascode replica
        vcln = 0.3
        for _ in range(60):
            i_k2 = self.at_vgs("bias_kn_sink", self.units("n", b["kn_sink_units"]), self.vgs_n, vcln).id
            moved, op = dv.follower("n", kn_follower.length, kn_follower.width, i_k2, self.vcasn, vdd, 0.0)
            self.ops["bias_kn_follower"] = op
            if abs(moved - vcln) < 1e-6:
                break
            vcln = moved
        self.vcln = vcln

        # bias current drawn from vdd, ibias excluded
        self.i_bias = sum(self.ops[name].id for name in (
            "bias_rn_src", "bias_cn_src", "bias_rp_source", "bias_kp_src", "bias_n2src", "bias_xmirror"))
        self.i_bias += self.ops["bias_rn_follower"].id + self.ops["bias_kn_follower"].id + self.ops["bias_rp_diode"].id
        self.i_bias += self.i_unit_n * (b["pgen_units"] + b["cmgen_units"] + b["stack_units"])
        self.i_bias += self.i_extra
        self.i_bias += self.ops["bias_level1_n"].id

    # --------------------------------------------------------------------------
    # Boosters
    # --------------------------------------------------------------------------

    def booster_n(self, out):
        """Folded cascode with pmos inputs at vrefn; out is the nmos cascode gate."""
        b = self.design["booster_n"]
        dv = self.devices
        vdd = self.vdd
        tail = self.units("p", b["tail_units"])
        sink = self.units("n2", b["sink_units"])
        inp = Device("p", *triple(b["input"], "booster_n.input"))
        cas = Device("n", *triple(b["cascode"], "booster_n.cascode"))
        mirror = Device("p", *triple(b["mirror"], "booster_n.mirror"))
        mcas = Device("p", *triple(b["mirror_cas"], "booster_n.mirror_cas"))

        bs, fold = self.vrefn + 0.5, self.vrefn
        for _ in range(60):
            i_tail = self.at_vgs("bn_tail", tail, self.vsg_p, vdd - bs).id
            bs_new, op_in = dv.follower("p", inp.length, inp.width, i_tail / 2, self.vrefn, fold, vdd)
            i_sink = self.at_vgs("bn_sink", sink, self.vgs_n2, fold).id
            i_branch = i_sink - i_tail / 2
            if i_branch <= 0:
                raise SizingError(f"booster_n folding branch has no current at {self.corner.name}")
            fold_new, op_cas = dv.follower("n", cas.length, cas.width, i_branch, self.vcasn, out, 0.0)
            if abs(bs_new - bs) < 1e-6 and abs(fold_new - fold) < 1e-6:
                break
            bs, fold = bs_new, fold_new
        self.ops["bn_in"] = op_in
        self.ops["bn_cas"] = op_cas
        self.ops["bn_mirror_in"] = dv.diode("p", mirror.length, mirror.width, i_branch)
        top, op_mcas = dv.follower("p", mcas.length, mcas.width, i_branch, self.vcasp, out, vdd)
        self.ops["bn_mirror_cas"] = op_mcas
        op_mirror = self.at_current("bn_mirror", mirror, i_branch, vdd - top)

        r_down = cascoded(op_cas, op_in.gds + self.ops["bn_sink"].gds)
        r_up = cascoded(op_mcas, op_mirror)
        gain = op_in.gm * parallel(r_down, r_up)
        clamp = Device("p", *triple(b["clamp"], "booster_n.clamp"))
        vsg_clamp = out - self.vcln
        op_clamp = self.at_vgs("bn_clamp", clamp, max(vsg_clamp, 0.0), out, vdd - out)
        load = self.ops["core_ncas"].cgs + self.ops["core_ncas"].cgd + self.sizes.caps["bn_cc"] * FF
        return {"gain": gain, "gain_db": 20 * math.log10(gain), "current": i_tail + 2 * i_branch,
                "clamp_ua": op_clamp.id / UA, "clamp_share": op_clamp.gm * parallel(r_down, r_up),
                "ugf_mhz": op_in.gm / (2 * math.pi * load) / 1e6, "branch_ua": i_branch / UA}

    def booster_p(self, out):
        """Folded cascode with nmos inputs at vrefp; out is the pmos cascode gate."""
        b = self.design["booster_p"]
        dv = self.devices
        vdd = self.vdd
        tail = self.units("n", b["tail_units"])
        source = self.units("p", b["source_units"])
        inp = Device("n", *triple(b["input"], "booster_p.input"))
        cas = Device("p", *triple(b["cascode"], "booster_p.cascode"))
        mirror = Device("n", *triple(b["mirror"], "booster_p.mirror"))
        mcas = Device("n", *triple(b["mirror_cas"], "booster_p.mirror_cas"))
        gcas = self.design["bias"]["generator_cas"]

        # the tail's cascode holds its drain near the master's VDS
        i_tail = b["tail_units"] * self.i_unit_n
        tail_cas = Device("n", float(gcas[0]), float(gcas[1]), b["tail_units"] * self.unit("n").fingers)
        bottom, op_tc = self.devices.follower("n", tail_cas.length, tail_cas.width, i_tail, self.vcasn, 0.6, 0.0)
        self.ops["bp_tail"] = self.at_current("bp_tail", tail, i_tail, bottom)
        fold = self.vrefp
        for _ in range(60):
            bs, op_in = dv.follower("n", inp.length, inp.width, i_tail / 2, self.vrefp, fold, 0.0)
            i_source = self.at_vgs("bp_source", source, self.vsg_p, vdd - fold).id
            i_branch = i_source - i_tail / 2
            if i_branch <= 0:
                raise SizingError(f"booster_p folding branch has no current at {self.corner.name}")
            fold_new, op_cas = dv.follower("p", cas.length, cas.width, i_branch, self.vcasp, out, vdd)
            if abs(fold_new - fold) < 1e-6:
                break
            fold = fold_new
        op_tc = self.devices.at_current("n", tail_cas.length, tail_cas.width, i_tail, bs - bottom, bottom)
        self.ops["bp_tail_cas"] = op_tc
        self.ops["bp_in"] = op_in
        self.ops["bp_cas"] = op_cas
        self.ops["bp_mirror_in"] = dv.diode("n", mirror.length, mirror.width, i_branch)
        bottom2, op_mcas = dv.follower("n", mcas.length, mcas.width, i_branch, self.vcasn, out, 0.0)
        self.ops["bp_mirror_cas"] = op_mcas
        op_mirror = self.at_current("bp_mirror", mirror, i_branch, bottom2)

        r_up = cascoded(op_cas, op_in.gds + self.ops["bp_source"].gds)
        r_down = cascoded(op_mcas, op_mirror)
        gain = op_in.gm * parallel(r_down, r_up)
        clamp = Device("n", *triple(b["clamp"], "booster_p.clamp"))
        op_clamp = self.at_vgs("bp_clamp", clamp, max(self.vclp - out, 0.0), vdd - out, out)
        load = self.ops["core_pcas"].cgs + self.ops["core_pcas"].cgd + self.sizes.caps["bp_cc"] * FF
        return {"gain": gain, "gain_db": 20 * math.log10(gain), "current": 2 * i_source,
                "clamp_ua": op_clamp.id / UA, "clamp_share": op_clamp.gm * parallel(r_down, r_up),
                "ugf_mhz": op_in.gm / (2 * math.pi * load) / 1e6, "branch_ua": i_branch / UA}

    # --------------------------------------------------------------------------
    # Core in one mode
    # --------------------------------------------------------------------------

    def core(self, mode, vout):
        """Operating point and small-signal values with both outputs at vout."""
        t = self.design["targets"]
        c = self.design["core"]
        dv = self.devices
        dev = self.dev
        vdd = self.vdd
        vrefn, vrefp = self.vrefn, self.vrefp
        extra = mode == 1
        vcmi = t["vcmi_v"]
        pair = dev["core_in1"] if mode == 1 else dev["core_in2"]
        idle = dev["core_in2"] if mode == 1 else dev["core_in1"]

        # tail, through its steering switch
        source = vcmi + 0.5
        for _ in range(60):
            i_tail = self.at_vgs("core_tail", dev["core_tail"], self.vsg_p, vdd - source - 0.01).id
            i_extra = 0.0
            if extra:
                i_extra = self.at_vgs("core_tailx", dev["core_tailx"], self.vsg_x, vdd - source - 0.01).id
            i_total = i_tail + i_extra
            moved, op_pair = dv.follower("p", pair.length, pair.width, i_total / 2, vcmi, vrefn, vdd)
            if abs(moved - source) < 1e-6:
                break
            source = moved
        drop = switch_drop(dv, "p", dev["core_sw_tail"].length, dev["core_sw_tail"].width, source, i_tail,
                           vdd - source)
        i_tail = self.at_vgs("core_tail", dev["core_tail"], self.vsg_p, vdd - source - drop).id
        if extra:
            drop_x = switch_drop(dv, "p", dev["core_sw_tailx"].length, dev["core_sw_tailx"].width, source,
                                 i_extra, vdd - source)
            i_extra = self.at_vgs("core_tailx", dev["core_tailx"], self.vsg_x, vdd - source - drop_x).id
        i_total = i_tail + i_extra
        source, op_pair = dv.follower("p", pair.length, pair.width, i_total / 2, vcmi, vrefn, vdd)
        self.ops["core_pair"] = op_pair
        op_idle = dv.at_vgs("p", idle.length, idle.width, 0.0, max(source - vrefn, 0.05), 0.0)
        self.ops["core_idle"] = op_idle

        # folding sinks
        op_sink = self.at_vgs("core_sink", dev["core_sink"], self.vgs_n, vrefn)
        i_sink = op_sink.id
        gds_fold = op_sink.gds + op_pair.gds + op_idle.gds
        cap_fold = op_sink.cdd + op_pair.cdd + op_idle.cdd
        if extra:
            guess = self.at_vgs("core_sinkx", dev["core_sinkx"], self.vgs_nx, vrefn, record=False).id
            drop_s = switch_drop(dv, "n", dev["core_sw_sinkx"].length, dev["core_sw_sinkx"].width,
                                 vdd - vrefn, guess, vrefn)
            op_sinkx = self.at_vgs("core_sinkx", dev["core_sinkx"], self.vgs_nx, vrefn - drop_s)
            i_sink += op_sinkx.id
            gds_fold += op_sinkx.gds
            op_swn = dv.at_vgs("n", dev["core_sw_sinkx"].length, dev["core_sw_sinkx"].width, vdd - vrefn + drop_s,
                               drop_s, vrefn - drop_s)
            cap_fold += op_swn.cdd
        i_cascode = i_sink - i_total / 2
        if i_cascode <= 0:
            raise SizingError(f"nmos cascodes carry no current in mode {mode} at {self.corner.name}")

        # loads: fixed part, extra part through its switch, the rest under vcmfb
        op_load = self.at_vgs("core_load", dev["core_load"], self.vsg_p, vdd - vrefp)
        i_load = op_load.id
        gds_pfold = op_load.gds
        cap_pfold = op_load.cdd
        if extra:
            guess = self.at_vgs("core_loadx", dev["core_loadx"], self.vsg_x, vdd - vrefp, record=False).id
            drop_l = switch_drop(dv, "p", dev["core_sw_loadx"].length, dev["core_sw_loadx"].width, vrefp, guess,
                                 0.0)
            op_loadx = self.at_vgs("core_loadx", dev["core_loadx"], self.vsg_x, vdd - vrefp - drop_l)
            i_load += op_loadx.id
            gds_pfold += op_loadx.gds
            cap_pfold += dv.at_vgs("p", dev["core_sw_loadx"].length, dev["core_sw_loadx"].width, vrefp, drop_l,
                                   0.0).cdd
        i_cmfb = i_cascode - i_load
        if i_cmfb <= 0:
            raise SizingError(f"the vcmfb load part would need {i_cmfb / UA:.1f} uA in mode {mode} "
                              f"at {self.corner.name}")
        op_cmfb = self.at_current("core_cmfb", dev["core_cmfb"], i_cmfb, vdd - vrefp)
        gds_pfold += op_cmfb.gds
        cap_pfold += op_cmfb.cdd

        # cascodes; the pmos cascode's body is its source
        op_ncas = self.at_current("core_ncas", dev["core_ncas"], i_cascode, vout - vrefn, vrefn)
        op_pcas = self.at_current("core_pcas", dev["core_pcas"], i_cascode, vrefp - vout, 0.0)
        cap_fold += op_ncas.cgs
        cap_pfold += op_pcas.cgs
        return {
            "i_tail": i_total, "i_sink": i_sink, "i_cascode": i_cascode, "i_cmfb": i_cmfb,
            "i_load": i_load, "source": source, "gcn": vrefn + op_ncas.vgs, "gcp": vrefp - op_pcas.vgs,
            "vcmfb": vdd - op_cmfb.vgs, "pair": op_pair, "ncas": op_ncas, "pcas": op_pcas,
            "r_fold": 1.0 / gds_fold, "r_pfold": 1.0 / gds_pfold, "cap_fold": cap_fold, "cap_pfold": cap_pfold,
            "cap_out": op_ncas.cdd + op_pcas.cdd,
        }

    def side(self, mode, vout):
        """One output at vout: its resistance, the boosters and the device margins."""
        core = self.core(mode, vout)
        bn = self.booster_n(core["gcn"])
        bp = self.booster_p(core["gcp"])
        r_n = cascoded(core["ncas"], 1.0 / core["r_fold"], bn["gain"])
        r_p = cascoded(core["pcas"], 1.0 / core["r_pfold"], bp["gain"])
        core.update(r_out=parallel(r_n, r_p), booster_n=bn, booster_p=bp,
                    margins={name: op.margin for name, op in self.ops.items()})
        return core

    # --------------------------------------------------------------------------
    # Predictions of one mode
    # --------------------------------------------------------------------------

    def mode(self, mode, load):
        t = self.design["targets"]
        vcmo = self.vdd / 2
        swing = t["swing_v"]
        balanced = self.side(mode, vcmo)
        margins = balanced["margins"]
        high = self.side(mode, vcmo + swing)
        low = self.side(mode, vcmo - swing)
        gm = balanced["pair"].gm
        gain = gm * balanced["r_out"]
        # the common-mode loop holds the outputs opposite, so the smaller resistance rules
        gain_extreme = gm * 2 * parallel(high["r_out"], low["r_out"])

        # closed loop of the stage
        cin = balanced["pair"].cgg
        beta = load["cf"] / (load["cf"] + load["cs"] + load["cp"] + cin)
        own = balanced["cap_out"] + (self.sizes.caps["cmfb_sense"] + self.sizes.caps["cmfb_refresh"]) * FF
        c_load = load["cl"] + own
        c_eff = c_load + load["cf"] * (1 - beta)
        omega = beta * gm / c_eff
        pole = (balanced["ncas"].gm + balanced["ncas"].gmb) / balanced["cap_fold"]
        phase = 90.0 - math.degrees(math.atan(omega / pole))
        periods = settling_periods(omega, pole)
        slew, t_slew, t_linear = step_time(balanced["i_tail"], c_eff, omega, periods, t["full_step_v"] / 2,
                                           t["error_pct"] / 100)
        t_linear *= 1 + t["doublet_allowance"]
        current = balanced["i_sink"] * 2 + balanced["booster_n"]["current"] * 2 + \
            balanced["booster_p"]["current"] * 2 + self.i_bias
        worst = min(margins.items(), key=lambda item: item[1])
        return {
            "gain_db": 20 * math.log10(gain), "gain_extreme_db": 20 * math.log10(gain_extreme),
            "gain_high_db": 20 * math.log10(gm * high["r_out"]), "gain_low_db": 20 * math.log10(gm * low["r_out"]),
            "gbw_mhz": gm / (2 * math.pi * c_load) / 1e6, "beta": beta, "cin_ff": cin / FF,
            "c_eff_ff": c_eff / FF, "c_load_ff": c_load / FF, "tau_ns": 1e9 / omega, "pole_mhz": pole / 2 / math.pi / 1e6,
            "phase_deg": phase, "periods": periods, "slew_v_us": slew / 1e6, "t_slew_ns": t_slew * 1e9,
            "t_settle_ns": (t_slew + t_linear) * 1e9, "current_ua": current / UA, "tail_ua": balanced["i_tail"] / UA,
            "sink_ua": balanced["i_sink"] / UA, "sink_ratio": balanced["i_sink"] / balanced["i_tail"],
            "cmfb_ua": balanced["i_cmfb"] / UA, "gm_ms": gm * 1e3, "gcn": balanced["gcn"], "gcp": balanced["gcp"],
            "vcmfb": balanced["vcmfb"], "booster_n_db": min(balanced["booster_n"]["gain_db"],
                                                            high["booster_n"]["gain_db"], low["booster_n"]["gain_db"]),
            "booster_p_db": min(balanced["booster_p"]["gain_db"], high["booster_p"]["gain_db"],
                                low["booster_p"]["gain_db"]),
            "booster_n_ugf_mhz": balanced["booster_n"]["ugf_mhz"], "booster_p_ugf_mhz": balanced["booster_p"]["ugf_mhz"],
            "clamp_n_ua": balanced["booster_n"]["clamp_ua"], "clamp_p_ua": balanced["booster_p"]["clamp_ua"],
            "clamp_share": max(balanced["booster_n"]["clamp_share"], balanced["booster_p"]["clamp_share"]),
            "worst_margin_mv": worst[1] * 1e3, "worst_device": worst[0], "margins_mv": {k: v * 1e3 for k, v in margins.items()},
            "margins_high_mv": {k: v * 1e3 for k, v in high["margins"].items()},
            "margins_low_mv": {k: v * 1e3 for k, v in low["margins"].items()},
            "vrefn": self.vrefn, "vrefp": self.vrefp, "vcasn": self.vcasn, "vcasp": self.vcasp,
        }


def step_time(i_tail, c_eff, omega, periods, step, error):
    """Slew rate of each output, slewing time and linear settling time of a step on each output.

    periods is the number of time constants 1/omega that a full step needs to reach error."""
    # a fully steered pair moves each output by half the tail current
    slew = i_tail / (2 * c_eff)
    linear_start = min(step, slew / omega)
    t_slew = (step - linear_start) / slew
    t_linear = periods * math.log(linear_start / (error * step)) / math.log(1 / error) / omega
    return slew, t_slew, t_linear


def settling_periods(omega, pole, error=1e-3):
    """Time constants 1/omega for the two-pole loop's step error to stay below error."""
    ratio = pole / omega
    system = signal.lti([1.0], [1.0 / ratio, 1.0, 1.0])     # time in units of 1/omega
    times = np.linspace(0, 40, SETTLE_POINTS)
    _, response = system.step(T=times)
    outside = np.nonzero(np.abs(1.0 - response) > error)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= len(times) - 1:
        raise SizingError(f"two-pole loop with pole ratio {ratio:.2f} does not settle within 40 time constants")
    return float(times[outside[-1] + 1])


# ------------------------------------------------------------------------------
# Sizes from the design choices
# ------------------------------------------------------------------------------

def fingers_for(width, finger):
    return max(1, math.ceil(width / finger - 1e-9))


def build(design, fingers_n, finger_p, tail_units, extra_units, switches=None, fingers_p=1):
    """Every device of the OTA for the sized values; switches maps a switch to its fingers.

    An nmos unit is fingers_n fingers of the nmos finger width; a pmos unit is fingers_p
    fingers of finger_p.
    """
    t, c, b = design["targets"], design["core"], design["bias"]
    units = design["units"]
    i_n, i_p = units["n"]["current"], units["p"]["current"]
    sizes = Sizes()
    dev = sizes.devices
    dev["unit_n"] = Device("n", float(units["n"]["finger"]), units["n"]["length"], int(fingers_n))
    dev["unit_p"] = Device("p", finger_p, units["p"]["length"], int(fingers_p))
    dev["unit_n2"] = Device("n", float(units["n2"]["finger"]), units["n2"]["length"], 1)

    def unit(family, count):
        base = dev[f"unit_{family}"]
        return replace(base, fingers=int(count) * base.fingers)

    # currents in units
    sink = math.ceil(t["sink_design_ratio"] * tail_units * i_p / i_n - 1e-9)
    sinkx = math.ceil(t["sink_design_ratio"] * extra_units * i_p / i_n - 1e-9)
    permanent = round((sink * i_n - tail_units * i_p / 2) / i_p)
    extra_load = round((sinkx * i_n - extra_units * i_p / 2) / i_p) + c["loadx_trim"]
    cmfb = max(1, round(c["cmfb_share"] * permanent))
    sizes.units = {"tail": tail_units, "extra": extra_units, "sink": sink, "sinkx": sinkx,
                   "load": permanent - cmfb, "cmfb": cmfb, "loadx": extra_load}

    dev["core_tail"] = unit("p", tail_units)
    dev["core_tailx"] = unit("p", extra_units)
    dev["core_sink"] = unit("n", sink)
    dev["core_sinkx"] = unit("n", sinkx)
    dev["core_load"] = unit("p", permanent - cmfb)
    dev["core_cmfb"] = replace(unit("p", cmfb), length=float(c["cmfb_length"]))
    dev["core_loadx"] = unit("p", extra_load)

    # pairs from the density at their nominal tail current
    for name, current in (("core_in1", (tail_units + extra_units) * i_p / 2), ("core_in2", tail_units * i_p / 2)):
        dev[name] = Device("p", c["pair_finger"], c["pair_length"],
                           fingers_for(current / c["pair_density"], c["pair_finger"]))

    # cascodes from the density at the stage-1 cascode current
    cascode = (sink + sinkx) * i_n - (tail_units + extra_units) * i_p / 2
    dev["core_ncas"] = Device("n", c["ncas_finger"], c["ncas_length"],
                              fingers_for(cascode / c["ncas_density"], c["ncas_finger"]))
    dev["core_pcas"] = Device("p", c["pcas_finger"], c["pcas_length"],
                              fingers_for(cascode / c["pcas_density"], c["pcas_finger"]))

    # mode switches, 2 um fingers
    switches = switches or {}
    for name, kind in (("core_sw_tail", "p"), ("core_sw_tailx", "p"), ("core_sw_sinkx", "n"),
                       ("core_sw_loadx", "p")):
        dev[name] = Device(kind, 2.0, c["switch_length"], switches.get(name, 20))

    # capacitors against the mode switches' kick on vbnx and vbpx
    dev["core_kick_n"] = Device("n", *triple(c["kick_n"], "core.kick_n"))
    dev["core_kick_p"] = Device("p", *triple(c["kick_p"], "core.kick_p"))

    # boosters and bias, as designed
    bn, bp = design["booster_n"], design["booster_p"]
    dev["bn_tail"] = unit("p", bn["tail_units"])
    dev["bn_sink"] = unit("n2", bn["sink_units"])
    for key in ("input", "cascode", "mirror", "mirror_cas", "clamp"):
        kind = {"input": "p", "cascode": "n", "mirror": "p", "mirror_cas": "p", "clamp": "p"}[key]
        dev[f"bn_{key}"] = Device(kind, *triple(bn[key], f"booster_n.{key}"))
    dev["bp_tail"] = unit("n", bp["tail_units"])
    dev["bp_tail_cas"] = Device("n", float(b["generator_cas"][0]), float(b["generator_cas"][1]),
                                bp["tail_units"] * dev["unit_n"].fingers)
    dev["bp_source"] = unit("p", bp["source_units"])
    for key in ("input", "cascode", "mirror", "mirror_cas", "clamp"):
        kind = {"input": "n", "cascode": "p", "mirror": "n", "mirror_cas": "n", "clamp": "n"}[key]
        dev[f"bp_{key}"] = Device(kind, *triple(bp[key], f"booster_p.{key}"))

    gcas = (float(b["generator_cas"][0]), float(b["generator_cas"][1]))
    for name, family, count in (("bias_master", "n", b["master_units"]), ("bias_level1_n", "n", b["level1_units"]),
                                ("bias_level1_p", "p", b["level1_units"]), ("bias_stack_src", "p", b["stack_units"]),
                                ("bias_stack_n", "n", b["stack_units"]), ("bias_pgen", "n", b["pgen_units"]),
                                ("bias_pdiode", "p", b["pgen_units"]), ("bias_cmgen", "n", b["cmgen_units"]),
                                ("bias_cmdiode", "p", b["cmgen_units"]), ("bias_xref", "n", b["xref_units"]),
                                ("bias_xdiode", "p", b["xref_units"]), ("bias_xmirror", "p", b["xmirror_units"]),
                                ("bias_xndiode", "n", b["xmirror_units"]), ("bias_n2src", "p", b["n2src_units"]),
                                ("bias_n2diode", "n2", b["n2diode_units"]), ("bias_rn_src", "p", b["rn_src_units"]),
                                ("bias_rn_sink", "n", b["rn_sink_units"]), ("bias_rp_sink", "n", b["rp_sink_units"]),
                                ("bias_cn_src", "p", b["cn_src_units"]), ("bias_cp_sink", "n", b["cp_sink_units"]),
                                ("bias_kn_sink", "n", b["kn_sink_units"]), ("bias_kp_src", "p", b["kp_src_units"]),
                                ("bias_rp_source", "p", b["rp_src_units"])):
        dev[name] = unit(family, count)
    dev["bias_cmdiode"] = replace(dev["bias_cmdiode"], length=float(c["cmfb_length"]))
    for name, units_of in (("bias_stack_cas", b["stack_units"]), ("bias_pgen_cas", b["pgen_units"]),
                           ("bias_cmgen_cas", b["cmgen_units"]), ("bias_xref_cas", b["xref_units"])):
        dev[name] = Device("n", gcas[0], gcas[1], units_of * dev["unit_n"].fingers)
    for key, kind in (("rn_diode", "n"), ("rn_follower", "n"), ("rp_diode", "p"), ("rp_follower", "p"),
                      ("cn_replica", "n"), ("cp_replica", "p"), ("kn_follower", "n"),
                      ("kp_diode", "n")):
        dev[f"bias_{key}"] = Device(kind, *triple(b[key], f"bias.{key}"))

    cm = design["cmfb"]
    dev["cmfb_switch_n"] = Device("n", *triple(cm["switch_n"], "cmfb.switch_n"))
    dev["cmfb_switch_p"] = Device("p", *triple(cm["switch_p"], "cmfb.switch_p"))
    sizes.caps = {"bn_cc": float(bn["compensation"]), "bp_cc": float(bp["compensation"]),
                  "cmfb_sense": float(cm["sense_ff"]), "cmfb_refresh": float(cm["refresh_ff"])}
    return sizes


# ------------------------------------------------------------------------------
# Predictions over the corners
# ------------------------------------------------------------------------------

_STUDY = None


def _evaluate(arguments):
    sizes, corner, modes, fault = arguments
    return _STUDY.evaluate(sizes, corner, modes, fault)


class Study:
    """The design, its tables and its loads; evaluates sizes at corners."""

    def __init__(self, design, kit, loads_, corner_list, jobs=1):
        self.design = design
        self.kit = kit
        self.loads = loads_
        self.corners = corner_list
        self.jobs = jobs
        self.pool = None

    def comparator_ff(self, corner):
        comp = self.loads.data["comparators"]
        finger, length, count = triple(comp["device"], "comparators.device")
        table = self.kit.values("n", corner, length, comp["vgs_v"], comp["vds_v"], 0.0)
        return table["CGG"] * finger * count / FF

    def stage_load(self, stage, corner):
        return self.loads.stage(stage, corner.name, self.comparator_ff(corner))

    def evaluate(self, sizes, corner, modes=(1, 2), fault=False):
        model = Model(self.design, sizes, self.kit, corner, fault=fault)
        result = {}
        for mode in modes:
            result[mode] = model.mode(mode, self.stage_load(mode, corner))
        return result

    def evaluate_all(self, sizes, modes=(1, 2), fault=False, corner_list=None):
        """Every corner, in corner order; over a process pool when jobs is above one."""
        corner_list = corner_list or self.corners
        jobs = [(sizes, corner, modes, fault) for corner in corner_list]
        if self.jobs <= 1:
            return [self.evaluate(*job) for job in jobs]
        global _STUDY
        if self.pool is None:
            import multiprocessing
            for corner in self.corners:
                self.stage_load(1, corner)
                self.stage_load(2, corner)
            _STUDY = self
            self.pool = multiprocessing.get_context("fork").Pool(self.jobs)
        return self.pool.map(_evaluate, jobs)

    def close(self):
        if self.pool is not None:
            self.pool.close()
            self.pool.join()
            self.pool = None

    def worst(self, sizes, mode, key, corner_list=None, fault=False):
        corner_list = corner_list or self.corners
        results = self.evaluate_all(sizes, (mode,), fault, corner_list)
        return max((result[mode][key], corner.name) for result, corner in zip(results, corner_list))


def unit_margin(kit, corner, kind, length, finger, current, vds):
    """VDS - VDSAT of one unit finger carrying its current at vds."""
    devices = Devices(kit, corner)
    return devices.at_current(kind, length, finger, current, vds, 0.0).margin


def size(design, kit, loads_, corner_list, log=print, jobs=1):
    """Choose the sized values from the worst corner."""
    t, units = design["targets"], design["units"]
    study = Study(design, kit, loads_, corner_list, jobs)
    guard = (t["saturation_mv"] + t["unit_guard_mv"]) / 1000

    # references first, with provisional units
    provisional = build(design, 2, 10.0, 40, 20)
    references = {corner.name: Model(design, provisional, kit, corner) for corner in corner_list}

    def keeps(family, width, vds_of):
        unit = units[family]
        return all(unit_margin(kit, corner, family, unit["length"], width, unit["current"] * UA,
                               vds_of(references[corner.name])) >= guard for corner in corner_list)

    finger = float(units["n"]["finger"])
    fingers_n = next((count for count in range(1, units["n"]["fingers_max"] + 1)
                      if keeps("n", finger * count, lambda model: model.vrefn)), None)
    if fingers_n is None:
        raise SizingError(f"no nmos unit of up to {units['n']['fingers_max']} fingers keeps "
                          f"{guard * 1000:.0f} mV of margin")
    step = units["p"]["finger_step"]
    candidates = sorted(((round(step * count, 6), fingers) for fingers in range(1, units["p"]["fingers_max"] + 1)
                         for count in range(1, int(10.0 / step) + 1)), key=lambda item: (item[0] * item[1], item[1]))
    drop = design["core"]["switch_drop_mv"] / 1000
    chosen = next(((width, fingers) for width, fingers in candidates
                   if keeps("p", width * fingers, lambda model: model.vdd - model.vrefp - drop)), None)
    if chosen is None:
        raise SizingError(f"no pmos unit of up to {units['p']['fingers_max']} fingers of 10 um keeps "
                          f"{guard * 1000:.0f} mV of margin")
    finger_p, fingers_p = chosen
    log(f"sizing: nmos unit {fingers_n} fingers of {finger:g} um, pmos unit {fingers_p} fingers of {finger_p:g} um")

    # settling targets
    limit = t["window_ns"] / (1 + t["settle_margin"])

    def settles(tail, extra, mode):
        sizes = build(design, fingers_n, finger_p, tail, extra, fingers_p=fingers_p)
        value, where = study.worst(sizes, mode, "t_settle_ns")
        log(f"sizing: tail {tail} + extra {extra} units, stage {mode} settles in {value:.1f} ns at {where}")
        return value <= limit

    cache = {}

    def passes(tail_, extra_, mode):
        key = (tail_, extra_, mode)
        if key not in cache:
            cache[key] = settles(tail_, extra_, mode)
        return cache[key]

    def least(test, start):
        """Fewest even units from start upward that pass, by doubling and halving."""
        start = max(2, start // 2 * 2)
        if test(start):
            lower = start - 2
            while lower >= 2 and test(lower):
                start, lower = lower, lower - 2
            return start
        low, high = start, start * 2
        while not test(high):
            low, high = high, high * 2
            if high > UNIT_SEARCH:
                raise SizingError(f"no current up to {UNIT_SEARCH} units settles within {limit:.1f} ns")
        while high - low > 2:
            middle = (low + high) // 2 // 2 * 2
            if test(middle):
                high = middle
            else:
                low = middle
        return high

    # stage 2 and the extra branch settle each other through the cascode widths, so the
    # two searches repeat until neither moves
    tail, extra = 16, 8
    for _ in range(6):
        new_tail = least(lambda units_: passes(units_, extra, 2), tail)
        new_extra = least(lambda units_: passes(new_tail, units_, 1), extra)
        if (new_tail, new_extra) == (tail, extra):
            break
        tail, extra = new_tail, new_extra
    else:
        raise SizingError(f"tail and extra currents did not settle on one value: {tail}, {extra} units")
    sizes = build(design, fingers_n, finger_p, tail, extra, fingers_p=fingers_p)

    # The ratio row binds when stage 2 needs most of stage 1's current; stage 1 then gets
    # more current than its settling needs, one pair of units at a time.
    for _ in range(UNIT_SEARCH // 2):
        ratios = [(both[2]["current_ua"] / both[1]["current_ua"], corner.name)
                  for both, corner in zip(study.evaluate_all(sizes), corner_list)]
        ratio, where = max(ratios)
        if ratio <= t["ratio_design"]:
            break
        log(f"sizing: current ratio {ratio:.3f} at {where} with {extra} extra units, above {t['ratio_design']}")
        extra += 2
        sizes = build(design, fingers_n, finger_p, tail, extra, fingers_p=fingers_p)
    else:
        raise SizingError(f"no extra current up to {UNIT_SEARCH} units brings the ratio to {t['ratio_design']}")

    # mode switches from their on-state drop at the worst corner
    switches = {}
    for name in ("core_sw_tail", "core_sw_tailx", "core_sw_sinkx", "core_sw_loadx"):
        switches[name] = size_switch(design, sizes, kit, corner_list, name)
    sizes = build(design, fingers_n, finger_p, tail, extra, switches, fingers_p)
    sizes.notes = {"fingers_n": fingers_n, "finger_p": finger_p, "fingers_p": fingers_p, "settle_limit_ns": limit,
                   "switches": switches}
    study.close()
    return sizes


def size_switch(design, sizes, kit, corner_list, name):
    """Fewest 2 um fingers that keep the switch's drop within the design's limit.

    In triode the drop falls as the width grows, so the drop of a reference width scales to
    the width needed; the result is then checked at every corner.
    """
    limit = design["core"]["switch_drop_mv"] / 1000
    device = sizes.devices[name]
    reference = 40

    def drops(fingers):
        trial = replace(device, fingers=fingers)
        values = []
        for corner in corner_list:
            model = Model(design, sizes, kit, corner)
            core = model.core(1, corner.vdd / 2)
            if name in ("core_sw_tail", "core_sw_tailx"):
                current = model.ops["core_tail" if name == "core_sw_tail" else "core_tailx"].id
                vgs, vsb = core["source"], corner.vdd - core["source"]
            elif name == "core_sw_sinkx":
                current = model.ops["core_sinkx"].id
                vgs, vsb = corner.vdd - model.vrefn, 0.0
            else:
                current = model.ops["core_loadx"].id
                vgs, vsb = model.vrefp, 0.0
            values.append(switch_drop(model.devices, trial.kind, trial.length, trial.width, vgs, current, vsb))
        return max(values)

    fingers = max(1, math.ceil(reference * drops(reference) / limit))
    for _ in range(20):
        if drops(fingers) <= limit:
            return fingers
        fingers += max(1, fingers // 10)
    raise SizingError(f"{name}: no width keeps the on-state drop within {limit * 1000:.0f} mV")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

SWITCHES = ("core_sw_tail", "core_sw_tailx", "core_sw_sinkx", "core_sw_loadx")
DIODES = ("bias_master", "bias_rn_diode", "bias_rp_diode", "bias_cn_replica", "bias_cp_replica", "bias_kp_diode",
          "bn_mirror_in", "bp_mirror_in")
CLAMPS = ("bn_clamp", "bp_clamp")


def checks(design, results):
    """Every target against the predictions: a list of (corner, mode, check, value, limit, passed)."""
    t = design["targets"]
    rows = []

    def add(corner, mode, check, value, limit, passed):
        rows.append({"corner": corner, "mode": mode, "check": check, "value": value, "limit": limit,
                     "passed": bool(passed)})

    settle_limit = t["window_ns"] / (1 + t["settle_margin"])
    for corner, modes in results.items():
        for mode, r in modes.items():
            add(corner, mode, "gain_db", r["gain_db"], t["gain_db"], r["gain_db"] >= t["gain_db"])
            add(corner, mode, "gain_extreme_db", r["gain_extreme_db"], t["gain_db"],
                r["gain_extreme_db"] >= t["gain_db"])
            add(corner, mode, "booster_n_db", r["booster_n_db"], t["booster_gain_db"],
                r["booster_n_db"] >= t["booster_gain_db"])
            add(corner, mode, "booster_p_db", r["booster_p_db"], t["booster_gain_db"],
                r["booster_p_db"] >= t["booster_gain_db"])
            add(corner, mode, "sink_ratio", r["sink_ratio"], t["sink_ratio"], r["sink_ratio"] >= t["sink_ratio"])
            held = [(value, name) for name, value in r["margins_mv"].items() if saturated(name)]
            if not held:
                raise SizingError(f"no device held to saturation at {corner} mode {mode}")
            worst = min(held)
            add(corner, mode, "saturation_mv", worst[0], t["saturation_mv"], worst[0] >= t["saturation_mv"])
            add(corner, mode, "clamp_share", r["clamp_share"], t["clamp_share"], r["clamp_share"] <= t["clamp_share"])
            add(corner, mode, "t_settle_ns", r["t_settle_ns"], settle_limit, r["t_settle_ns"] <= settle_limit)
        if 1 in modes and 2 in modes:
            ratio = modes[2]["current_ua"] / modes[1]["current_ua"]
            add(corner, 0, "current_ratio", ratio, t["ratio"], ratio <= t["ratio"])
    return rows


def saturated(name):
    """Devices held to the saturation margin: all but switches, diodes and clamps."""
    return name not in SWITCHES and name not in DIODES and name not in CLAMPS and not name.startswith("core_idle")


def worst_of(rows, check, pick=min):
    """The worst row of one check; pick is min for lower bounds and max for upper bounds."""
    chosen = [row for row in rows if row["check"] == check]
    if not chosen:
        raise SizingError(f"no row of check {check}")
    return pick(chosen, key=lambda row: row["value"])


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def spice_number(value, unit):
    return f"{value:.6g}{unit}"


def sized_line(sizes):
    notes = sizes.notes
    if not notes:
        return "* sized: none"
    switches = " ".join(f"{name}={count}" for name, count in sorted(notes.get("switches", {}).items()))
    return (f"* sized: fingers_n={notes['fingers_n']} finger_p={notes['finger_p']:g} fingers_p={notes['fingers_p']} "
            f"tail={sizes.units['tail']} extra={sizes.units['extra']} {switches}")


def read_sized(text):
    """The sized values of a sizes file's header, for build()."""
    import re
    found = re.search(r"^\* sized: (.*)$", text, re.MULTILINE)
    if not found:
        raise SizingError("the sizes file has no '* sized:' line")
    values = {}
    for item in found.group(1).split():
        if "=" not in item:
            raise SizingError(f"unreadable sized value {item!r}")
        key, value = item.split("=", 1)
        try:
            values[key] = float(value) if "." in value else int(value)
        except ValueError:
            raise SizingError(f"unreadable sized value {item!r}") from None
    switches = {key: value for key, value in values.items() if key.startswith("core_sw_")}
    try:
        return {"fingers_n": values["fingers_n"], "finger_p": float(values["finger_p"]),
                "fingers_p": values["fingers_p"], "tail_units": values["tail"], "extra_units": values["extra"],
                "switches": switches}
    except KeyError as error:
        raise SizingError(f"the sizes file lacks the sized value {error}") from None


def from_sized(design, values):
    """The sizes of a design for recorded sized values."""
    sizes = build(design, values["fingers_n"], values["finger_p"], values["tail_units"], values["extra_units"],
                  values["switches"], values["fingers_p"])
    sizes.notes = {"fingers_n": values["fingers_n"], "finger_p": values["finger_p"], "fingers_p": values["fingers_p"],
                   "switches": values["switches"],
                   "settle_limit_ns": design["targets"]["window_ns"] / (1 + design["targets"]["settle_margin"])}
    return sizes


def write_sizes(sizes, path, command):
    lines = [f"* sizes.spice  generated by `{command}`; do not edit, run the sizing again",
             "* Widths are totals over the fingers, lengths per finger.", sized_line(sizes), ""]
    for name in sorted(sizes.devices):
        device = sizes.devices[name]
        lines.append(f".param w_{name:<16} = {spice_number(device.width, 'u'):>10}  "
                     f"l_{name:<16} = {spice_number(device.length, 'u'):>8}  nf_{name:<16} = {device.fingers}")
    lines.append("")
    for name in sorted(sizes.caps):
        value = sizes.caps[name]
        if value <= 0:
            continue
        side = unit_side(value)
        lines.append(f".param c_{name:<16} = {spice_number(value, 'f'):>10}  s_{name:<16} = "
                     f"{spice_number(side, 'u'):>8}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def summary(sizes):
    return {"devices": {name: {"kind": d.kind, "finger": d.finger, "length": d.length, "fingers": d.fingers,
                               "width": d.width} for name, d in sorted(sizes.devices.items())},
            "caps_ff": sizes.caps, "units": sizes.units, "notes": sizes.notes}


def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def least_margins(results):
    """Each device's least margin and where it occurs, at the balanced point and both extremes."""
    least = {}
    for corner, modes in results.items():
        for mode, r in sorted(modes.items(), key=lambda item: str(item[0])):
            for point, key in enumerate(("margins_mv", "margins_high_mv", "margins_low_mv")):
                for name, value in r[key].items():
                    entry = least.setdefault(name, [None, None, None])
                    if entry[point] is None or value < entry[point][0]:
                        entry[point] = (value, f"{corner} {mode}")
    missing = sorted(name for name, points in least.items() if None in points)
    if missing:
        raise SizingError(f"margins missing at a point for {', '.join(missing)}")
    return least


def corner_report(report, command):
    """The generated tables of doc/sizing_corners.rst."""
    results, faulted = report["results"], report["faulted"]
    out = [f".. sizing_corners.rst  generated by `{command}`; do not edit", "", ""]

    def section(title, text, header, rows):
        out.extend([title, "-" * len(title), "", text, "", rst_table(header, rows), "", ""])

    for mode in ("1", "2"):
        rows = []
        for corner, modes in results.items():
            r = modes[mode] if mode in modes else modes[int(mode)]
            rows.append([corner, f"{r['gain_db']:.1f}", f"{r['gain_extreme_db']:.1f}", f"{r['gbw_mhz']:.0f}",
                         f"{r['beta']:.3f}", f"{r['c_eff_ff']:.0f}", f"{r['tau_ns']:.2f}", f"{r['phase_deg']:.0f}",
                         f"{r['periods']:.2f}", f"{r['t_slew_ns']:.1f}", f"{r['t_settle_ns']:.1f}",
                         f"{r['current_ua']:.0f}",
                         f"{min(v for n, v in r['margins_mv'].items() if saturated(n)):.0f}"])
        section(f"Stage-{mode} mode",
                f"The following table gives the predictions in stage-{mode} mode at every corner of the "
                "locked specification. GBW is gm / (2 pi CL) of the input pair into the stage load and the "
                "OTA's own output capacitance. Headroom is the least VDS - VDSAT at the balanced point over "
                "the devices held to saturation (all but switches, diodes and clamps).",
                ["Corner", "Gain dB", "Gain +-0.2 V dB", "GBW MHz", "Beta", "Ceff fF", "Tau ns", "PM deg",
                 "Tau count", "Slew ns", "Settle ns", "Supply uA", "Headroom mV"], rows)

    rows = []
    for corner, modes in faulted.items():
        r = modes["1"] if "1" in modes else modes[1]
        r2 = modes["2"] if "2" in modes else modes[2]
        clean = results[corner]["1"] if "1" in results[corner] else results[corner][1]
        rows.append([corner, f"{clean['tail_ua']:.0f}", f"{r['tail_ua']:.0f}", f"{clean['tau_ns']:.2f}",
                     f"{r['tau_ns']:.2f}", f"{clean['t_settle_ns']:.1f}", f"{r['t_settle_ns']:.1f}",
                     f"{r['current_ua']:.0f}", f"{r2['current_ua'] / r['current_ua']:.3f}"])
    section("Extra branch halved",
            "The following table compares stage-1 mode with the extra branch's reference device halved "
            "against the sized design, with the supply current in stage-1 mode and the current ratio of "
            "the halved design.",
            ["Corner", "Tail uA", "Tail halved uA", "Tau ns", "Tau halved ns", "Settle ns", "Settle halved ns",
             "Supply halved uA", "Ratio halved"],
            rows)

    rows = []
    for corner, modes in results.items():
        for mode in ("1", "2"):
            r = modes[mode] if mode in modes else modes[int(mode)]
            rows.append([corner, mode, f"{r['booster_n_db']:.1f}", f"{r['booster_p_db']:.1f}",
                         f"{r['booster_n_ugf_mhz']:.0f}", f"{r['booster_p_ugf_mhz']:.0f}",
                         f"{r['gcn']:.3f}", f"{r['gcp']:.3f}", f"{r['clamp_share'] * 100:.2f}",
                         f"{r['sink_ratio']:.3f}", f"{r['vrefn']:.3f}", f"{r['vrefp']:.3f}"])
    section("Boosters and references",
            "The following table gives the booster gains, their unity-gain frequencies into the cascode gates, "
            "the cascode gate voltages, the share of the booster output conductance taken by the clamp, the "
            "sink-to-tail ratio and the fold references.",
            ["Corner", "Mode", "Bn dB", "Bp dB", "Bn MHz", "Bp MHz", "gcn V", "gcp V", "Clamp %",
             "Sink/tail", "vrefn V", "vrefp V"], rows)

    rows = []
    for corner, modes in results.items():
        for mode in ("1", "2"):
            r = modes[mode] if mode in modes else modes[int(mode)]
            held = {name: value for name, value in r["margins_mv"].items() if saturated(name)}
            name, value = min(held.items(), key=lambda item: item[1])
            high = {n: v for n, v in r["margins_high_mv"].items() if saturated(n)}
            low = {n: v for n, v in r["margins_low_mv"].items() if saturated(n)}
            hname, hvalue = min(high.items(), key=lambda item: item[1])
            lname, lvalue = min(low.items(), key=lambda item: item[1])
            rows.append([corner, mode, name, f"{value:.0f}", hname, f"{hvalue:.0f}", lname, f"{lvalue:.0f}"])
    section("Headroom",
            "The following table gives the least VDS - VDSAT over the devices held to saturation, at the "
            "balanced point and with both outputs at VCMO + 0.2 V and at VCMO - 0.2 V.",
            ["Corner", "Mode", "Balanced", "mV", "Outputs high", "mV", "Outputs low", "mV"], rows)

    rows = [[name] + [f"{value:.0f}  {where}" for value, where in points]
            for name, points in sorted(least_margins(results).items())]
    section("Device margins",
            "The following table gives each device's least VDS - VDSAT in mV over the corners and both modes, "
            "with the corner and mode where it occurs, at the balanced point and with both outputs at "
            "VCMO + 0.2 V and VCMO - 0.2 V. Switches, diodes and clamps are listed too, although they are "
            "not held to saturation, and a device off in one mode shows its margin there.",
            ["Device", "Balanced", "Outputs high", "Outputs low"], rows)

    rows = [[name, d["kind"], f"{d['finger']:g}", f"{d['length']:g}", str(d["fingers"]), f"{d['width']:g}"]
            for name, d in report["sizes"]["devices"].items()]
    section("Sized devices", "The following table gives every device of the OTA.",
            ["Device", "Type", "Finger um", "L um", "Fingers", "W um"], rows)
    rows = [[name, f"{value:g}"] for name, value in report["sizes"]["caps_ff"].items()]
    section("Capacitors", "The following table gives the capacitors of the OTA.", ["Capacitor", "fF"], rows)
    return "\n".join(out).rstrip() + "\n"


def run(design_path, tables, load_path, out, spice_out=None, doc_out=None, log=print, jobs=1, sized_from=None):
    design = read_design(design_path)
    kit = Kit(tables)
    loads_ = loads.Loads(loads.read_loads(load_path), cache=Path(out) / "switch_caps.json")
    corner_list = corners()
    if sized_from:
        path = Path(sized_from)
        if not path.is_file():
            raise SizingError(f"sizes file {path} not found")
        sizes = from_sized(design, read_sized(path.read_text()))
    else:
        sizes = size(design, kit, loads_, corner_list, log, jobs)
    study = Study(design, kit, loads_, corner_list, jobs)

    clean = study.evaluate_all(sizes)
    halved = study.evaluate_all(sizes, (1, 2), fault=True)
    study.close()
    results = {corner.name: result for corner, result in zip(corner_list, clean)}
    faulted = {corner.name: result for corner, result in zip(corner_list, halved)}
    stage_loads = {corner.name: {stage: study.stage_load(stage, corner) for stage in (1, 2)}
                   for corner in corner_list}
    rows = checks(design, results)
    # Cother of the reference's rule includes the OTA's own output capacitance
    slew = {}
    for stage in (1, 2):
        tt = results["tt"][stage]
        own_ff = tt["c_load_ff"] - stage_loads["tt"][stage]["cl"] / FF
        slew[stage] = loads.slew_current(loads_.data, stage, stage_loads["tt"][stage]["cother_ff"] + own_ff)
    report = {"sizes": summary(sizes), "results": results, "faulted": faulted, "checks": rows,
              "loads": {name: {str(k): {kk: vv for kk, vv in v.items()} for k, v in value.items()}
                        for name, value in stage_loads.items()},
              "slew": slew, "reference": loads.REFERENCE, "reference_slew_v_us": loads.REFERENCE_SLEW}
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "report.json").write_text(json.dumps(report, indent=1, default=float))
    command = "python3 -m andlay.sizing.ota --write cells/ota/sizes.spice --doc doc/sizing_corners.rst"
    write_sizes(sizes, Path(out) / "sizes.spice", command)
    if spice_out:
        write_sizes(sizes, spice_out, command)
    text = corner_report(json.loads(json.dumps(report, default=float)), "python3 -m andlay.sizing.ota --doc doc/sizing_corners.rst")
    (Path(out) / "sizing_corners.rst").write_text(text)
    if doc_out:
        Path(doc_out).write_text(text)
    failed = [row for row in rows if not row["passed"]]
    for row in failed:
        log(f"sizing: {row['check']} misses at {row['corner']} mode {row['mode']}: "
            f"{row['value']:.4g} against {row['limit']:.4g}")
    return report, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the shared OTA from the gm/ID tables")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--loads", default=str(loads.LOADS))
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--write", help="also write the sizes to this file (cells/ota/sizes.spice)")
    parser.add_argument("--doc", help="also write the corner tables to this file (doc/sizing_corners.rst)")
    parser.add_argument("--jobs", type=int, default=1, help="corners evaluated at once")
    parser.add_argument("--check", metavar="SIZES",
                        help="evaluate the sizes of this file at every corner instead of sizing again")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        report, failed = run(args.design, args.tables, args.loads, args.out, args.write, args.doc, jobs=args.jobs,
                             sized_from=args.check)
    except (SizingError, ValueError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(f"sizing: {len(report['checks']) - len(failed)} of {len(report['checks'])} checks met; "
          f"report in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
