# ==============================================================================
# structure.py  Guard ring and dummy check of built cells
# ==============================================================================

import argparse
import json
import os
import sys

import klayout.db as db

from andlay import tech

TAP_TYPES = ("ptap", "ntap")
DEVICES = ("n", "p")
KNOWN_KEYS = ("cell", "rings", "rows", "dummy_units")
RING_KEYS = ("type", "net")
ROW_KEYS = ("device", "gates", "rail")
DUMMY_UNIT_KEYS = ("rows", "columns", "net")
SIDES = ("left", "right", "bottom", "top")

LAYERS = {**tech.LAYERS,
          "Via3":    (49, 0),
          "Metal4":  (50, 0),
          "Via4":    (66, 0),
          "Metal5":  (67, 0),
          "TopVia1": (125, 0)}
LABELS = {**tech.LABEL,
          "Metal4":    (50, 25),
          "Metal5":    (67, 25),
          "TopMetal1": (126, 25)}


# ------------------------------------------------------------------------------
# Declaration
# ------------------------------------------------------------------------------

def is_empty(value):
    return value is None or value == [] or value == {} or value == ""


def is_name(value):
    return isinstance(value, str) and value.strip() != "" and value == value.strip()


def unknown_keys(entry, known, where):
    """Unknown keys pass only while empty, because a filled one would go unchecked."""
    return [f"{where}: key '{key}' is not checked by the structure check"
            for key in sorted(entry) if key not in known and not is_empty(entry[key])]


def validate(declaration):
    """Failures of the declaration itself; an empty list means it can be checked."""
    if not isinstance(declaration, dict):
        return [f"declaration is a {type(declaration).__name__}, not an object"]
    failures = unknown_keys(declaration, KNOWN_KEYS, "declaration")
    if not is_name(declaration.get("cell")):
        failures.append(f"declaration: 'cell' is {declaration.get('cell')!r}, not a cell name")

    rings = declaration.get("rings", [])
    rows = declaration.get("rows", [])
    units = declaration.get("dummy_units")
    for key, entries in (("rings", rings), ("rows", rows)):
        if not isinstance(entries, list):
            failures.append(f"declaration: '{key}' is a {type(entries).__name__}, not a list")
    if not is_empty(units) and not isinstance(units, dict):
        failures.append(f"declaration: 'dummy_units' is a {type(units).__name__}, not an object")
    if failures:
        return failures

    for index, ring in enumerate(rings, 1):
        where = f"ring {index}"
        if not isinstance(ring, dict):
            failures.append(f"{where}: {ring!r} is not an object")
            continue
        failures += unknown_keys(ring, RING_KEYS, where)
        if ring.get("type") not in TAP_TYPES:
            failures.append(f"{where}: type {ring.get('type')!r} is not ptap or ntap")
        if not is_name(ring.get("net")):
            failures.append(f"{where}: net {ring.get('net')!r} is not a net name")

    for index, row in enumerate(rows, 1):
        where = f"row {index}"
        if not isinstance(row, dict):
            failures.append(f"{where}: {row!r} is not an object")
            continue
        failures += unknown_keys(row, ROW_KEYS, where)
        if row.get("device") not in DEVICES:
            failures.append(f"{where}: device {row.get('device')!r} is not n or p")
        gates = row.get("gates")
        if not isinstance(gates, int) or isinstance(gates, bool) or gates < 2:
            failures.append(f"{where}: gates {gates!r} is not an integer of at least 2 "
                            f"(two end dummies)")
        if not is_name(row.get("rail")):
            failures.append(f"{where}: rail {row.get('rail')!r} is not a net name")

    if not is_empty(units):
        failures += unknown_keys(units, DUMMY_UNIT_KEYS, "dummy units")
        for key in ("rows", "columns"):
            count = units.get(key)
            if not isinstance(count, int) or isinstance(count, bool) or count < 3:
                failures.append(f"dummy units: {key} {count!r} is not an integer of at least 3 "
                                f"(a ring of dummies round one live unit)")
        if not is_name(units.get("net")):
            failures.append(f"dummy units: net {units.get('net')!r} is not a net name")

    if not failures and not rings and not rows and is_empty(units):
        failures.append("declaration: declares no ring, row or dummy unit, so nothing can be checked")
    return failures


def load_declaration(path):
    """The declaration in a JSON file, and the failures met reading it."""
    if not os.path.isfile(path):
        return None, [f"declaration {path} not found"]
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle), []
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return None, [f"declaration {path} is not readable JSON ({error})"]


# ------------------------------------------------------------------------------
# Layout and nets
# ------------------------------------------------------------------------------

class Cell:
    """One cell flattened into regions, with its nets extracted."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

        activ = self.region("Activ")
        poly = self.region("GatPoly")
        psd = self.region("pSD")
        nwell = self.region("NWell")

        # diffusion and tap types
        self.taps = {"ptap": ((activ & psd) - nwell).merged(),
                     "ntap": ((activ & nwell) - psd).merged()}
        self.diffusions = {"n": (activ - psd - nwell).merged(),
                           "p": (activ & psd & nwell).merged()}
        self.gates = (poly & (self.diffusions["n"] + self.diffusions["p"])).merged()
        self.gates_of = {"ptap": (poly & self.diffusions["n"]).merged(),
                         "ntap": (poly & self.diffusions["p"]).merged()}
        self.poly = poly
        self.cont = self.region("Cont")
        self.metal1 = self.region("Metal1").merged()

        # capacitor plates
        self.mim = self.region("MIM").merged()
        self.metal5 = self.region("Metal5")
        self.top_metal = self.region("TopMetal1")

        # connectivity
        self.l2n = db.LayoutToNetlist(cell.name, self.dbu)
        self.diff_layer = activ - poly
        conductors = [self.diff_layer, poly, self.cont, self.metal1, self.region("Via1"),
                      self.region("Metal2"), self.region("Via2"), self.region("Metal3"),
                      self.region("Via3"), self.region("Metal4"), self.region("Via4"), self.metal5,
                      self.region("TopVia1"), self.top_metal]
        for index, layer in enumerate(conductors):
            self.l2n.register(layer, f"conductor{index}")
            self.l2n.connect(layer)
        self.l2n.connect(self.diff_layer, self.cont)
        self.l2n.connect(poly, self.cont)
        for lower, upper in zip(conductors[2:], conductors[3:]):
            self.l2n.connect(lower, upper)

        # the MIM is the top plate, apart from the Metal5 under it
        vmim = self.region("Vmim")
        for layer, name in ((self.mim, "mim"), (vmim, "vmim")):
            self.l2n.register(layer, name)
            self.l2n.connect(layer)
        self.l2n.connect(self.mim, vmim)
        self.l2n.connect(vmim, self.top_metal)

        metals = ((self.metal1, "Metal1"), (conductors[5], "Metal2"), (conductors[7], "Metal3"),
                  (conductors[9], "Metal4"), (self.metal5, "Metal5"), (self.top_metal, "TopMetal1"))
        for metal, name in metals:
            names = self.texts(LABELS[name])
            self.l2n.register(names, f"{name}_labels")
            self.l2n.connect(metal, names)
        self.l2n.extract_netlist()

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def net(self, layer, polygon):
        """Net under a polygon of a conductor layer, or None when it cannot be probed."""
        for piece in polygon.decompose_convex():
            points = list(piece.each_point())
            inside = db.Point(sum(point.x for point in points) // len(points),
                              sum(point.y for point in points) // len(points))
            if not piece.inside(inside):
                continue
            net = self.l2n.probe_net(layer, inside)
            if net is not None:
                return net
        return None

    def um(self, value):
        return f"{value * self.dbu:.3f}".rstrip("0").rstrip(".")

    def where(self, box):
        return f"({self.um(box.center().x)}, {self.um(box.center().y)}) um"


def labels(net):
    if net is None or not net.name:
        return set()
    return set(net.name.split(","))


def net_text(net):
    if net is None:
        return "no net"
    return "/".join(sorted(labels(net))) or "an unlabelled net"


def same_net(first, second):
    return first is not None and second is not None and first.cluster_id == second.cluster_id


def match(declared, candidates, problems):
    """One-to-one assignment of declared items to candidates without problems.

    Returns the candidate index of every declared item, None where none is left.
    """
    fits = [[index for index, candidate in enumerate(candidates) if not problems(item, candidate)]
            for item in declared]
    owner = {}

    def assign(item, seen):
        for index in fits[item]:
            if index in seen:
                continue
            seen.add(index)
            if index not in owner or assign(owner[index], seen):
                owner[index] = item
                return True
        return False

    for item in range(len(declared)):
        assign(item, set())
    chosen = [None] * len(declared)
    for index, item in owner.items():
        chosen[item] = index
    return chosen


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def loops(cell, tap_type):
    """Every (polygon, hole) of the merged tap region of one type."""
    found = []
    for polygon in cell.taps[tap_type].each():
        for hole in range(polygon.holes()):
            found.append((polygon, db.Polygon(list(polygon.each_point_hole(hole)))))
    return found


def contacted_sides(contacts, outer, hole):
    """Sides of a loop holding a contact, each contact given to its nearest outer edge.

    Contacts beyond the hole's span (the corners) count for no side. The outer box is used
    for the nearest edge because a notch in the inner edge widens the hole's box.
    """
    sides = set()
    for contact in contacts.each():
        centre = contact.bbox().center()
        distance = {"left": centre.x - outer.left, "right": outer.right - centre.x,
                    "bottom": centre.y - outer.bottom, "top": outer.top - centre.y}
        side = min(SIDES, key=distance.get)
        if side in ("left", "right"):
            along, low, high = centre.y, hole.bottom, hole.top
        else:
            along, low, high = centre.x, hole.left, hole.right
        if low <= along <= high:
            sides.add(side)
    return sides


def ring_problems(cell, ring, loop):
    polygon, hole = loop
    problems = []

    # a ptap ring holds every NMOS gate, an ntap ring every PMOS gate
    gates = cell.gates_of[ring["type"]]
    outside = gates.count() - gates.inside(db.Region(hole)).count()
    if outside:
        device = {"ptap": "NMOS", "ntap": "PMOS"}[ring["type"]]
        problems.append(f"encloses {gates.count() - outside} of {gates.count()} {device} gates")

    # contacts on every side
    landed = cell.cont.inside(db.Region(polygon)).inside(cell.metal1)
    contacted = contacted_sides(landed, polygon.bbox(), hole.bbox())
    bare = [side for side in SIDES if side not in contacted]
    if bare:
        problems.append(f"has no contacts under Metal1 on its {', '.join(bare)} side")

    # ring net
    net = cell.net(cell.diff_layer, polygon)
    if net is None:
        problems.append("has no diffusion to probe its net on")
    elif ring["net"] not in labels(net):
        problems.append(f"is on {net_text(net)}, not {ring['net']}")
    elif labels(net) != {ring["net"]}:
        problems.append(f"net {ring['net']} is shorted to {', '.join(sorted(labels(net) - {ring['net']}))}")
    return problems


def check_rings(cell, rings):
    failures = []
    candidates = {tap_type: loops(cell, tap_type) for tap_type in TAP_TYPES}
    for tap_type in TAP_TYPES:
        declared = [ring for ring in rings if ring["type"] == tap_type]
        found = candidates[tap_type]
        chosen = match(declared, found, lambda ring, loop: ring_problems(cell, ring, loop))
        for ring, index in zip(declared, chosen):
            if index is not None:
                continue
            name = f"{tap_type} ring on {ring['net']}"
            if not found:
                state = "an open one" if not cell.taps[tap_type].is_empty() else "no tap of that type"
                failures.append(f"{name}: no closed {tap_type} loop ({state})")
                continue
            reports = [(ring_problems(cell, ring, loop), loop) for loop in found]
            problems, loop = min(reports, key=lambda report: len(report[0]))
            if not problems:
                problems = ["its only fitting loop is taken by another declared ring"]
            failures.append(f"{name}: loop at {cell.where(loop[0].bbox())}: " + "; ".join(problems))
    return failures


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Strip:
    """One merged diffusion polygon with its gates and diffusions in order along it."""

    def __init__(self, cell, device, polygon):
        self.cell = cell
        self.device = device
        self.box = polygon.bbox()
        region = db.Region(polygon)
        gates = list((cell.gates & region).merged().each())
        pieces = list((region - cell.poly).merged().each())

        # strip axis from the spread of the gate centres
        centres = [gate.bbox().center() for gate in gates] or [self.box.center()]
        spread_x = max(centre.x for centre in centres) - min(centre.x for centre in centres)
        spread_y = max(centre.y for centre in centres) - min(centre.y for centre in centres)
        self.vertical = spread_y > spread_x
        self.ends = ("bottom", "top") if self.vertical else ("left", "right")
        self.gates = sorted(gates, key=self.position)
        self.pieces = sorted(pieces, key=self.position)

    def position(self, polygon):
        centre = polygon.bbox().center()
        return centre.y if self.vertical else centre.x

    def low(self, polygon):
        return polygon.bbox().bottom if self.vertical else polygon.bbox().left

    def high(self, polygon):
        return polygon.bbox().top if self.vertical else polygon.bbox().right

    def pieces_between(self, low, high):
        """Diffusion pieces wholly between two positions along the strip, in order."""
        return [piece for piece in self.pieces if self.low(piece) >= low and self.high(piece) <= high]

    def end_dummy(self, end, rail):
        """Whether the end gate is on the rail, and the problems of the dummy at that end."""
        cell = self.cell
        first = end == self.ends[0]
        gate = self.gates[0] if first else self.gates[-1]
        neighbour = None
        if len(self.gates) > 1:
            neighbour = self.gates[1] if first else self.gates[-2]
        far = 1 << 60

        problems = []
        gate_net = cell.net(cell.poly, gate)
        on_rail = rail in labels(gate_net)
        if not on_rail:
            problems.append(f"{end} end dummy gate is on {net_text(gate_net)}, not {rail}")

        # outer and inner diffusion of the end gate
        if first:
            outer = self.pieces_between(-far, self.low(gate))[-1:]
            inner = self.pieces_between(self.high(gate), self.low(neighbour) if neighbour else far)[:1]
        else:
            outer = self.pieces_between(self.high(gate), far)[:1]
            inner = self.pieces_between(self.high(neighbour) if neighbour else -far, self.low(gate))[-1:]
        if not outer:
            problems.append(f"{end} end dummy has no outer diffusion")
            return on_rail, problems
        outer_net = cell.net(cell.diff_layer, outer[0])
        inner_net = cell.net(cell.diff_layer, inner[0]) if inner else None
        if outer_net is None:
            problems.append(f"{end} end dummy outer diffusion cannot be probed")
        elif not same_net(outer_net, inner_net) and rail not in labels(outer_net):
            problems.append(f"{end} end dummy outer diffusion is on {net_text(outer_net)}, "
                            f"neither its inner diffusion's net ({net_text(inner_net)}) nor {rail}")
        return on_rail, problems


def row_problems(row, strip):
    if strip.device != row["device"]:
        return [f"is a {strip.device} strip"]
    if not strip.gates:
        return ["carries no gate"]
    count = len(strip.gates)
    dummies = {end: strip.end_dummy(end, row["rail"]) for end in strip.ends}

    # a dummy short of the count with an active end gate was left out
    problems = []
    missing = []
    if count != row["gates"]:
        problems.append(f"carries {count} gates")
        if count == row["gates"] - 1:
            missing = [end for end in strip.ends if not dummies[end][0]]
        problems += [f"{end} end dummy missing (its end gate is active)" for end in missing]
    for end in strip.ends:
        if end not in missing:
            problems += dummies[end][1]
    return problems


def check_rows(cell, rows):
    strips = []
    for device in DEVICES:
        for polygon in cell.diffusions[device].each():
            strips.append(Strip(cell, device, polygon))
    strips.sort(key=lambda strip: (strip.box.bottom, strip.box.left))

    failures = []
    chosen = match(rows, strips, row_problems)
    for number, (row, index) in enumerate(zip(rows, chosen), 1):
        if index is not None:
            continue
        name = f"row {number} ({row['device']}, {row['gates']} gates, rail {row['rail']})"
        same = [strip for strip in strips if strip.device == row["device"]]
        if not same:
            failures.append(f"{name}: no {row['device']} strip found")
            continue
        reports = [(row_problems(row, strip), strip) for strip in same]
        problems, strip = min(reports, key=lambda report: (abs(len(report[1].gates) - row["gates"]),
                                                           len(report[0])))
        if not problems:
            problems = ["its only fitting strip is taken by another declared row"]
        failures.append(f"{name}: nearest strip at {cell.where(strip.box)}: " + "; ".join(problems))
    return failures


# ------------------------------------------------------------------------------
# Dummy capacitor units
# ------------------------------------------------------------------------------

def lines_of(values, tolerance):
    """Centres of the rows or columns that a set of coordinates falls into."""
    lines = []
    for value in sorted(values):
        if lines and value - lines[-1][-1] <= tolerance:
            lines[-1].append(value)
        else:
            lines.append([value])
    return [sum(line) / len(line) for line in lines]


def nearest(lines, value):
    return min(range(len(lines)), key=lambda index: abs(lines[index] - value))


def dummy_unit_problems(cell, polygon, rail):
    """Why one edge unit is not a dummy: plates apart, or tied onto another net than the rail."""
    top = cell.net(cell.mim, polygon)
    bottom = cell.l2n.probe_net(cell.metal5, polygon.bbox().center())
    if top is None:
        return ["its top plate cannot be probed"]
    if bottom is None:
        return ["has no Metal5 bottom plate"]
    if not same_net(top, bottom):
        return [f"top plate on {net_text(top)} and bottom plate on {net_text(bottom)}, not tied together"]
    if labels(top) - {rail}:
        return [f"plates tied onto {net_text(top)}, not {rail}"]
    return []


def check_dummy_units(cell, units):
    """Every unit of the array's outer ring present, with both plates on one net.

    Units are the MIM shapes. They are sorted into rows and columns by their centres, so a
    missing edge unit is told by position as long as its row and column hold other units.
    """
    rows, columns, rail = units["rows"], units["columns"], units["net"]
    mims = list(cell.mim.each())
    if not mims:
        return ["dummy units: the cell holds no MIM"]
    boxes = [polygon.bbox() for polygon in mims]
    tolerance = min(min(box.width(), box.height()) for box in boxes) / 2
    xs = lines_of([box.center().x for box in boxes], tolerance)
    ys = lines_of([box.center().y for box in boxes], tolerance)
    if (len(ys), len(xs)) != (rows, columns):
        return [f"dummy units: the MIM units stand in {len(ys)} rows and {len(xs)} columns, "
                f"not {rows} x {columns}"]

    found = {}
    for polygon, box in zip(mims, boxes):
        found.setdefault((nearest(ys, box.center().y), nearest(xs, box.center().x)), polygon)

    failures = []
    for row in range(rows):
        for column in range(columns):
            if row not in (0, rows - 1) and column not in (0, columns - 1):
                continue
            where = f"row {row}, column {column} ({cell.um(xs[column])}, {cell.um(ys[row])}) um"
            if (row, column) not in found:
                failures.append(f"dummy unit missing at {where}")
                continue
            problems = dummy_unit_problems(cell, found[(row, column)], rail)
            if problems:
                failures.append(f"dummy unit at {where}: " + "; ".join(problems))
    return failures


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def load_layout(gds_path):
    if not os.path.isfile(gds_path):
        return None, f"layout {gds_path} not found"
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except (RuntimeError, OSError) as error:
        return None, f"layout {gds_path} is not readable GDS ({str(error).strip()})"
    return layout, None


def check(gds_path, declaration):
    """Failures of one cell against its declaration; an empty list is a pass."""
    failures = validate(declaration)
    layout, problem = load_layout(gds_path)
    if problem:
        failures.append(problem)
    if failures:
        return failures

    name = declaration["cell"]
    top = layout.cell(name)
    if top is None:
        return [f"layout {gds_path} has no cell {name}"]

    cell = Cell(layout, top)
    failures = check_rings(cell, declaration.get("rings", [])) + check_rows(cell, declaration.get("rows", []))
    if not is_empty(declaration.get("dummy_units")):
        failures += check_dummy_units(cell, declaration["dummy_units"])
    return failures


def check_built(build, name):
    """Failures of one cell of a build folder, declaration and layout read by name."""
    declaration, failures = load_declaration(os.path.join(build, "expects", f"{name}.json"))
    if failures:
        return failures
    if isinstance(declaration, dict) and declaration.get("cell") != name:
        return [f"declaration names cell {declaration.get('cell')!r}, not {name}"]
    return check(os.path.join(build, "gds", f"{name}.gds"), declaration)


def cell_list(build):
    """Cells of a build folder, or a reason why there are none."""
    path = os.path.join(build, "cells.txt")
    if not os.path.isfile(path):
        return [], f"{path} not found; name the cells or build first"
    with open(path, encoding="utf-8") as handle:
        names = [line.strip() for line in handle if line.strip()]
    if not names:
        return [], f"{path} lists no cell"
    return names, None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m andlay.structure",
                                     description="Check guard rings, end dummies and dummy capacitor "
                                                 "units of built cells.")
    parser.add_argument("--build", required=True, help="build folder with gds/, expects/ and cells.txt")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of cells.txt)")
    options = parser.parse_args(arguments)

    names, problem = (options.cells, None) if options.cells else cell_list(options.build)
    if problem:
        print(f"structure: {problem}", file=sys.stderr)
        return 1

    failed = 0
    for name in names:
        try:
            failures = check_built(options.build, name)
        except Exception as error:  # report a crash as this cell's failure and go on
            failures = [f"check crashed ({type(error).__name__}: {error})"]
        if failures:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(failures))
        else:
            print(f"pass {name}")
    print(f"structure: {len(names)} cells, {len(names) - failed} pass, {failed} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
