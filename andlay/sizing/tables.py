# ==============================================================================
# tables.py  gm/ID tables of the lv MOS devices from ngspice
# ==============================================================================

import argparse
import os
import pickle
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Devices, corners and stored quantities
# ------------------------------------------------------------------------------

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
WIDTH = 5.0                 # um, one finger; the tables hold values per um

# Only the corners and lengths that the OTA sizing reads are built, to keep the build
# short. tests/test_gmid.py holds both lists to the corners of signoff/ota.limits.toml and
# to the devices of cells/ota/sizes.spice and load.toml, so a new corner or length fails
# there first.
CORNERS = (("tt", -40), ("tt", 27), ("tt", 85),
           ("ss", -40), ("ss", 27), ("ss", 85),
           ("ff", -40),             ("ff", 85))
LENGTHS = {"nmos": (0.13, 0.3, 1.0, 2.0),
           "pmos": (0.13, 0.2, 0.3, 0.5, 2.0)}

AXES = ("L", "VGS", "VDS", "VSB")
QUANTITIES = ("ID", "GM", "GMB", "GDS", "CGG", "CGS", "CGD", "CDD", "CJD", "VDSAT", "VTH")
PER_WIDTH = ("ID", "GM", "GMB", "GDS", "CGG", "CGS", "CGD", "CDD", "CJD")

# PSP103 reports the PMOS values as magnitudes already, so no signs are turned.
# Its cgg, cgs and cgd leave out the overlap, and cdd is the intrinsic part only.
PARAMETERS = ("ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cjd", "cgsol", "cgdol", "vdss", "vth")
SWEPT = ("v(g)", "v(d)", "v(b)")

MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice")
LIBRARY = "cornerMOSlv.lib"
OSDI = "psp103.osdi"

MATCH = 1e-6                # V, sweep value against its axis
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)


def quantities(values):
    """Table quantities of one device from its PSP103 operating-point values."""
    return {
        "ID":    values["ids"],
        "GM":    values["gm"],
        "GMB":   values["gmb"],
        "GDS":   values["gds"],
        "CGG":   values["cgg"] + values["cgsol"] + values["cgdol"],
        "CGS":   values["cgs"] + values["cgsol"],
        "CGD":   values["cgd"] + values["cgdol"],
        "CDD":   values["cdd"] + values["cgdol"] + values["cjd"],
        "CJD":   values["cjd"],
        "VDSAT": values["vdss"],
        "VTH":   values["vth"],
    }


# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------

def usable_cores():
    """Cores this process may run on, which taskset or a container may hold below the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def steps(*segments):
    """Axis from (start, stop, step) segments, each stop included."""
    values = []
    for start, stop, step in segments:
        count = int(round((stop - start) / step))
        values.extend(start + step * np.arange(count + 1))
    axis = np.round(np.array(values, dtype=float), 6)
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"axis segments {segments} overlap or run backwards")
    return axis


def runs(axis):
    """The axis cut into (start, stop, step) runs of equal step, for dc sweeps."""
    axis = np.asarray(axis, dtype=float)
    result = []
    start = 0
    while start < len(axis):
        if start == len(axis) - 1:
            result.append((axis[start], axis[start], 1.0))
            break
        step = axis[start + 1] - axis[start]
        stop = start + 1
        while stop + 1 < len(axis) and abs(axis[stop + 1] - axis[stop] - step) < MATCH:
            stop += 1
        result.append((axis[start], axis[stop], step))
        start = stop + 1
    return result


@dataclass(frozen=True)
class Grid:
    name: str
    lengths: dict               # um, for each device
    vgs: tuple
    vds: tuple
    vsb: tuple

    def axes(self, device):
        return {"L": np.array(self.lengths[device], dtype=float), "VGS": np.asarray(self.vgs),
                "VDS": np.asarray(self.vds), "VSB": np.asarray(self.vsb)}


FULL = Grid(
    name="full",
    lengths=LENGTHS,
    vgs=tuple(steps((0.0, 0.15, 0.0075), (0.15625, 0.6, 0.00625), (0.6075, 0.75, 0.0075),
                    (0.765, 0.9, 0.015), (0.93, 1.32, 0.03))),
    vds=tuple(steps((0.0, 0.04, 0.01), (0.05, 0.25, 0.005), (0.26, 0.4, 0.01),
                    (0.415, 0.55, 0.015), (0.58, 0.7, 0.03), (0.72, 1.32, 0.04))),
    vsb=tuple(steps((0.0, 0.36, 0.03), (0.4, 1.0, 0.04))),
)

REDUCED = Grid(
    name="reduced",
    lengths={"nmos": (0.13, 1.0), "pmos": (0.13, 1.0)},
    vgs=tuple(steps((0.0, 1.32, 0.04))),
    vds=tuple(steps((0.0, 1.32, 0.12))),
    vsb=tuple(steps((0.0, 0.5, 0.25))),
)

GRIDS = {grid.name: grid for grid in (FULL, REDUCED)}


def table_name(device, process, temp):
    return f"{device}_{process}_{temp:d}"


def selected(devices, processes, temps):
    """(device, process, temp) of every table corner among the processes and temperatures asked for."""
    chosen = [(device, process, temp) for device in devices for process, temp in CORNERS
              if process in processes and temp in temps]
    if not chosen:
        asked = ", ".join(f"{process} {temp}" for process in processes for temp in temps) or "none"
        listed = ", ".join(f"{process} {temp}" for process, temp in CORNERS)
        raise RunError(f"no table corner among those asked for ({asked}); the tables cover {listed}")
    return chosen


def run_name(device, process, temp, length):
    return f"{table_name(device, process, temp)}_l{length:g}".replace(".", "p")


# ------------------------------------------------------------------------------
# One ngspice run: one device, corner and length over the VGS, VDS and VSB axes
# ------------------------------------------------------------------------------

class RunError(RuntimeError):
    """An ngspice run that failed or came back short."""


@dataclass(frozen=True)
class Job:
    device: str
    process: str
    temp: int
    length: float
    vgs: tuple
    vds: tuple
    vsb: tuple
    folder: str

    def name(self):
        return run_name(self.device, self.process, self.temp, self.length)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set; the IHP SG13G2 models cannot be found")
    models = os.path.join(root, MODELS)
    for path in (os.path.join(models, "models", LIBRARY), os.path.join(models, "osdi", OSDI)):
        if not os.path.isfile(path):
            raise RunError(f"kit file {path} not found")
    return models


def deck(job, models):
    """SPICE deck of one job, writing one binary raw file a sweep."""
    instance = f"@n.x1.n{DEVICES[job.device]}"
    vectors = " ".join(SWEPT + tuple(f"{instance}[{name}]" for name in PARAMETERS))

    # The PMOS sources are turned so that every sweep runs over positive magnitudes.
    if job.device == "nmos":
        sources = ["vg g 0 dc 0", "vd d 0 dc 0", "vb 0 b dc 0"]
    else:
        sources = ["vg 0 g dc 0", "vd 0 d dc 0", "vb b 0 dc 0"]

    lines = [f"* gm/ID sweep {job.name()}",
             f".lib {os.path.join(models, 'models', LIBRARY)} mos_{job.process}",
             f".temp {job.temp}",
             *sources,
             f"x1 d g 0 b {DEVICES[job.device]} w={WIDTH:g}u l={job.length:g}u ng=1",
             ".control",
             "set num_threads=1",
             "set filetype=binary",
             f"pre_osdi {os.path.join(models, 'osdi', OSDI)}",
             f"save {vectors}"]
    # VDS is the inner sweep. A VDS step changes the current less than a VGS step, so the
    # points converge in about a sixth fewer Newton iterations than with VGS inside.
    count = 0
    for vsb in job.vsb:
        lines.append(f"alter vb dc={vsb:.6f}")
        for gate in runs(job.vgs):
            for drain in runs(job.vds):
                lines += [f"dc vd {drain[0]:.6f} {drain[1]:.6f} {drain[2]:.6f} vg {gate[0]:.6f} {gate[1]:.6f} {gate[2]:.6f}",
                          f"write sweep{count}.raw {vectors}",
                          "destroy all"]
                count += 1
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), count


def read_raw(path):
    """Variable names and values of a real binary raw file."""
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path} is not a binary raw file")
    header = content[:marker].decode("ascii", "replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", header, re.MULTILINE))
    if fields.get("Flags", "").strip() != "real":
        raise RunError(f"{path} does not hold real data")
    variables = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[1], re.MULTILINE)
    if len(names) != variables:
        raise RunError(f"{path} lists {len(names)} of its {variables} variables")
    data = np.frombuffer(content, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size != variables * points:
        raise RunError(f"{path} holds {data.size} values, not {variables} x {points}")
    return names, data.reshape(points, variables)


def place(axis, values, what):
    index = np.clip(np.searchsorted(axis, values - MATCH), 0, len(axis) - 1)
    if np.any(np.abs(axis[index] - values) > MATCH):
        raise RunError(f"{what} swept off its axis")
    return index


def simulate(job):
    """Run one job; the PSP103 values as arrays over (VGS, VDS, VSB)."""
    models = kit_root()
    program = shutil.which("ngspice")
    if program is None:
        raise RunError("ngspice is not on PATH")
    os.makedirs(job.folder, exist_ok=True)
    text, count = deck(job, models)
    path = os.path.join(job.folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(text)

    result = subprocess.run([program, "-b", "deck.sp"], cwd=job.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(job.folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or ERROR_LINE.search(log):
        raise RunError(f"ngspice failed on {path} (exit {result.returncode}):\n{log[-2000:]}")

    axes = [np.asarray(job.vgs), np.asarray(job.vds), np.asarray(job.vsb)]
    shape = tuple(len(axis) for axis in axes)
    values = {name: np.full(shape, np.nan) for name in PARAMETERS}
    filled = np.zeros(shape, dtype=int)
    sign = 1.0 if job.device == "nmos" else -1.0
    try:
        for number in range(count):
            names, data = read_raw(os.path.join(job.folder, f"sweep{number}.raw"))
            if (len(names) != 4 + len(PARAMETERS) or names[1:4] != list(SWEPT)
                    or any(f"[{name}]" not in found for name, found in zip(PARAMETERS, names[4:]))):
                raise RunError(f"unexpected vectors {names}")
            gate = place(axes[0], sign * data[:, 1], "VGS")
            drain = place(axes[1], sign * data[:, 2], "VDS")
            body = place(axes[2], -sign * data[:, 3], "VSB")
            for column, name in enumerate(PARAMETERS):
                values[name][gate, drain, body] = data[:, 4 + column]
            np.add.at(filled, (gate, drain, body), 1)
    except (OSError, RunError, KeyError, ValueError) as error:
        raise RunError(f"run of {path} is unreadable: {error}") from error

    if np.any(filled != 1):
        raise RunError(f"run of {path} is short: {np.count_nonzero(filled == 0)} of {filled.size} points missing, "
                       f"{np.count_nonzero(filled > 1)} repeated")
    for name, array in values.items():
        if not np.all(np.isfinite(array)):
            raise RunError(f"run of {path} gave non-finite {name}")
    return values


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def assemble(device, process, temp, grid, results, command):
    """Pickled-table dict from the runs of every length, in pygmid's layout."""
    axes = grid.axes(device)
    table = {"L": axes["L"], "VGS": axes["VGS"], "VDS": axes["VDS"], "VSB": axes["VSB"]}
    per_length = [quantities(results[length]) for length in grid.lengths[device]]
    for key in QUANTITIES:
        stack = np.stack([values[key] for values in per_length])
        if key in PER_WIDTH:
            stack = stack / WIDTH
        table[key] = stack.astype(np.float32)
    table.update({
        "W": 1.0,
        "NFING": 1,
        "WIDTH": WIDTH,
        "TEMP": np.float64(273.15 + temp),
        "DEVICE": DEVICES[device],
        "PROCESS": process,
        "MODEL": f"{LIBRARY} mos_{process}",
        "GRID": grid.name,
        "INFO": f"generated by {command}",
    })
    return table


def write_table(table, path):
    partial = path + ".partial"
    with open(partial, "wb") as handle:
        pickle.dump(table, handle, protocol=pickle.HIGHEST_PROTOCOL)
    os.replace(partial, path)


def build(out, grid=FULL, devices=tuple(DEVICES), processes=PROCESSES, temps=TEMPERATURES,
          jobs=None, command="andlay.sizing.tables", report=print):
    """Simulate and write every table asked for; the paths written."""
    tables = selected(devices, processes, temps)
    kit_root()
    os.makedirs(out, exist_ok=True)
    work = os.path.join(out, "work")
    for key in tables:
        path = os.path.join(out, table_name(*key) + ".pkl")
        for stale in (path, path + ".partial"):
            if os.path.exists(stale):
                os.remove(stale)

    pending = {key: {} for key in tables}
    written = []
    failures = []
    with ProcessPoolExecutor(max_workers=jobs or usable_cores()) as pool:
        futures = {}
        for key in tables:
            for length in grid.lengths[key[0]]:
                folder = os.path.join(work, run_name(*key, length))
                job = Job(*key, length, grid.vgs, grid.vds, grid.vsb, folder)
                futures[pool.submit(simulate, job)] = (key, job)
        for future in as_completed(list(futures)):
            key, job = futures.pop(future)
            if future.cancelled():
                continue
            try:
                pending[key][job.length] = future.result()
            except Exception as error:
                failures.append(f"{job.name()}: {error}")
                for other in futures:
                    other.cancel()
                continue
            shutil.rmtree(job.folder, ignore_errors=True)
            if len(pending[key]) == len(grid.lengths[key[0]]):
                path = os.path.join(out, table_name(*key) + ".pkl")
                write_table(assemble(*key, grid, pending.pop(key), command), path)
                written.append(path)
                report(f"wrote {path}")

    if failures:
        raise RunError("\n".join(failures))
    if os.path.isdir(work) and not os.listdir(work):
        os.rmdir(work)
    return written


# ------------------------------------------------------------------------------
# Interpolation error at grid midpoints
# ------------------------------------------------------------------------------

CHECKED = ("ID", "GM", "GDS", "CGG")
DESIGN_GM_ID = (5.0, 25.0)  # S/A, strong-inversion side of the gm/ID peak
DESIGN_VDS = 0.1            # V, lowest VDS of the design region
TRIODE_VDS = 0.05           # V, lowest VDS at which GDS is read
OFFSETS = {"VGS": ("VGS",), "VDS": ("VDS",), "VSB": ("VSB",), "centre": ("VGS", "VDS", "VSB")}


def midpoints(axis):
    axis = np.asarray(axis, dtype=float)
    return np.round((axis[:-1] + axis[1:]) / 2, 6)


def design_region(gm_id, vds):
    """Masks over (VGS, VDS, VSB) of the design region and of its triode strip."""
    usable = np.where(np.isfinite(gm_id), gm_id, -np.inf)
    peak = np.argmax(usable, axis=0)
    strong = np.arange(gm_id.shape[0])[:, None, None] >= peak[None, :, :]
    inside = strong & (gm_id >= DESIGN_GM_ID[0]) & (gm_id <= DESIGN_GM_ID[1])
    vds = np.asarray(vds)[None, :, None]
    return inside & (vds >= DESIGN_VDS - MATCH), inside & (vds >= TRIODE_VDS - MATCH) & (vds < DESIGN_VDS - MATCH)


def worst(interpolated, direct, mask):
    """Greatest relative error over the mask and its flat index, or None for an empty mask."""
    if not np.any(mask):
        return None
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.abs(np.asarray(interpolated, dtype=float) / np.asarray(direct, dtype=float) - 1.0)
    error = np.where(np.isfinite(error), error, np.inf)
    error = np.where(mask, error, -1.0)
    index = int(np.argmax(error))
    return float(error.flat[index]), index


def check(out, devices=tuple(DEVICES), processes=PROCESSES, temps=TEMPERATURES, jobs=None, report=print):
    """Worst midpoint error of each table in out; rows of (table, offset, quantity, region, error, place)."""
    from andlay.sizing.lookup import load

    chosen = selected(devices, processes, temps)
    kit_root()
    work = os.path.join(out, "work")
    tables = {}
    futures = {}
    rows = []
    with ProcessPoolExecutor(max_workers=jobs or usable_cores()) as pool:
        for device, process, temp in chosen:
            table = load(device, process, temp, out)
            tables[(device, process, temp)] = table
            axes = table.axes
            for offset, moved in OFFSETS.items():
                shifted = {name: (midpoints(axes[name]) if name in moved else axes[name])
                           for name in ("VGS", "VDS", "VSB")}
                for length in axes["L"]:
                    folder = os.path.join(work, f"{run_name(device, process, temp, length)}_{offset}")
                    job = Job(device, process, temp, float(length), tuple(shifted["VGS"]),
                              tuple(shifted["VDS"]), tuple(shifted["VSB"]), folder)
                    futures[pool.submit(simulate, job)] = (job, offset)

        found = {}
        for future in as_completed(list(futures)):
            job, offset = futures.pop(future)
            try:
                values = quantities(future.result())
            except Exception:
                for other in futures:
                    other.cancel()
                raise
            shutil.rmtree(job.folder, ignore_errors=True)
            table = tables[(job.device, job.process, job.temp)]
            direct = {key: values[key] / WIDTH for key in CHECKED}
            with np.errstate(divide="ignore", invalid="ignore"):
                design, triode = design_region(direct["GM"] / direct["ID"], job.vds)
            shape = direct["ID"].shape
            for key in CHECKED:
                interpolated = np.reshape(table.lookup.look_up(key, L=job.length, VGS=np.array(job.vgs),
                                                               VDS=np.array(job.vds), VSB=np.array(job.vsb)), shape)
                for region, mask in (("design", design), ("triode", triode)):
                    result = worst(interpolated, direct[key], mask)
                    if result is None:
                        continue
                    error, index = result
                    gate, drain, body = np.unravel_index(index, shape)
                    place = (job.length, job.vgs[gate], job.vds[drain], job.vsb[body])
                    slot = (table_name(job.device, job.process, job.temp), offset, key, region)
                    if slot not in found or error > found[slot][0]:
                        found[slot] = (error, place)
    if os.path.isdir(work) and not os.listdir(work):
        os.rmdir(work)

    order = {name: index for index, name in enumerate((*OFFSETS, *CHECKED, "design", "triode"))}
    for slot in sorted(found, key=lambda slot: (slot[0], *(order[part] for part in slot[1:]))):
        error, place = found[slot]
        rows.append((*slot, error, place))
        report(f"{slot[0]:14s} {slot[1]:7s} {slot[2]:4s} {slot[3]:7s} {100 * error:7.3f} %  "
               f"at L {place[0]:g} VGS {place[1]:.4f} VDS {place[2]:.4f} VSB {place[3]:.4f}")
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andlay.sizing.tables",
                                     description="Build the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos.")
    parser.add_argument("--out", required=True, help="folder of the tables")
    parser.add_argument("--jobs", type=int, default=usable_cores(), help="ngspice runs at once")
    parser.add_argument("--grid", choices=sorted(GRIDS), default="full")
    parser.add_argument("--devices", nargs="+", choices=sorted(DEVICES), default=list(DEVICES))
    parser.add_argument("--processes", nargs="+", choices=PROCESSES, default=list(PROCESSES),
                        help="keep the table corners of these processes")
    parser.add_argument("--temps", nargs="+", type=int, choices=TEMPERATURES, default=list(TEMPERATURES),
                        help="keep the table corners at these temperatures (C)")
    parser.add_argument("--check", action="store_true",
                        help="measure the interpolation error of the tables in --out at grid midpoints")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    command = "python3 -m andlay.sizing.tables " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        if arguments.check:
            check(arguments.out, arguments.devices, arguments.processes, arguments.temps, arguments.jobs)
        else:
            build(arguments.out, GRIDS[arguments.grid], arguments.devices, arguments.processes,
                  arguments.temps, arguments.jobs, command)
    except (RunError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
