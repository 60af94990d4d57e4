# ==============================================================================
# build.py  Layouts, netlists and declarations of every grid point
# ==============================================================================

import json
import os
import sys
import tomllib


def stop(message):
    """Exit with a message and status 2; KLayout turns a SystemExit with text into status 0."""
    print(message, file=sys.stderr)
    sys.stderr.flush()
    sys.exit(2)


def load_grid(folder):
    """Grid points of every primitive: (kind, parameters) in file and point order."""
    from andlay.primitives import lookup

    points = []
    files = sorted(name for name in os.listdir(folder) if name.endswith(".toml"))
    if not files:
        stop(f"build: no grid files in {folder}")
    for file_name in files:
        try:
            with open(os.path.join(folder, file_name), "rb") as handle:
                grid = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            stop(f"build: {file_name}: {error}")
        kind = grid.get("primitive")
        if lookup(kind) is None:
            stop(f"build: {file_name}: primitive {kind!r} is not a module of andlay.primitives")
        for parameters in grid.get("point", []):
            points.append((kind, dict(parameters)))
    return points


def make(kind, parameters):
    from andlay.primitives import lookup

    return lookup(kind)(**parameters)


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
    from andlay.errors import ParameterError

    # every point is checked before the first file is written
    primitives = []
    for kind, parameters in load_grid(cases):
        try:
            primitives.append(make(kind, parameters))
        except ParameterError as error:
            stop(f"build: {error}")
        except TypeError as error:
            stop(f"build: {kind} {parameters}: {error}")

    names = []
    for primitive in primitives:
        if only and primitive.name() not in only:
            continue
        try:
            names.append(write_cell(primitive, out))
        except ParameterError as error:
            stop(f"build: {error}")
    with open(os.path.join(out, "cells.txt"), "w") as handle:
        handle.write("\n".join(names) + "\n")
    print(f"build: {len(names)} cells into {out}")


if __name__ == "__main__" or "root" in globals():
    _root = globals().get("root") or os.getcwd()
    _only = globals().get("only")
    main(_root, globals().get("cases") or os.path.join(_root, "tests/cases"),
         globals().get("out") or os.path.join(_root, "build"),
         _only.split(",") if _only else None)
