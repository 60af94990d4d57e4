# ==============================================================================
# build.py  Layouts, netlists and declarations of every grid point
# ==============================================================================

import json
import os
import sys
import tomllib


def load_grid(folder):
    """Grid points of every primitive: (kind, parameters) in file and point order."""
    from andlay.primitives import KINDS

    points = []
    files = sorted(name for name in os.listdir(folder) if name.endswith(".toml"))
    if not files:
        raise SystemExit(f"build: no grid files in {folder}")
    for file_name in files:
        with open(os.path.join(folder, file_name), "rb") as handle:
            grid = tomllib.load(handle)
        kind = grid.get("primitive")
        if kind not in KINDS:
            raise SystemExit(f"build: {file_name}: primitive {kind!r} is not one of {sorted(KINDS)}")
        for parameters in grid.get("point", []):
            points.append((kind, dict(parameters)))
    return points


def make(kind, parameters):
    from andlay.primitives import KINDS

    return KINDS[kind](**parameters)


def write_cell(primitive, out):
    """Draw first, so that a bad parameter leaves no file behind."""
    from andlay import pcells

    layout = pcells.new_layout()
    cell = primitive.draw(layout)
    name = primitive.name()
    for folder in ("gds", "spice", "expects"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)
    layout.write(os.path.join(out, "gds", f"{name}.gds"))
    with open(os.path.join(out, "spice", f"{name}.spice"), "w") as handle:
        handle.write(f"* {name}.spice  written by andlay.build from the cell's parameters\n")
        handle.write(primitive.netlist())
    with open(os.path.join(out, "expects", f"{name}.json"), "w") as handle:
        json.dump(primitive.expects(), handle, indent=1)
    return name


def main(root, cases, out, only=None):
    sys.path.insert(0, root)
    names = []
    for kind, parameters in load_grid(cases):
        primitive = make(kind, parameters)
        if only and primitive.name() not in only:
            continue
        names.append(write_cell(primitive, out))
    with open(os.path.join(out, "cells.txt"), "w") as handle:
        handle.write("\n".join(names) + "\n")
    print(f"build: {len(names)} cells into {out}")


if __name__ == "__main__" or "root" in globals():
    _root = globals().get("root") or os.getcwd()
    _only = globals().get("only")
    main(_root, globals().get("cases") or os.path.join(_root, "tests/cases"),
         globals().get("out") or os.path.join(_root, "build"),
         _only.split(",") if _only else None)
