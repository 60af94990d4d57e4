# ==============================================================================
# test_pair_routing.py  Equal drain and source wiring of the pairs
# ==============================================================================

import klayout.db as db
import pytest

from andlay import structure, tech


def wiring(cell, net_name):
    """Metal1 and Metal2 area (um2) and Via1 count of one labelled net."""
    circuit = cell.l2n.netlist().circuit_by_name(cell.cell.name)
    net = circuit.net_by_name(net_name) if circuit else None
    assert net is not None, f"{cell.cell.name} has no net {net_name}"
    conductors = {name: cell.l2n.layer_by_name(name) for name in ("conductor3", "conductor4", "conductor5")}
    metal1, via1, metal2 = (cell.l2n.shapes_of_net(net, conductors[name], True) for name in sorted(conductors))
    scale = tech.DBU ** 2
    return round(metal1.area() * scale, 4), via1.count(), round(metal2.area() * scale, 4)


def pair_cells(built):
    names = [name for name in (built / "cells.txt").read_text().split() if name.startswith("diffpair_")]
    assert names, "the grid holds no differential pair"
    return names


def flattened(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    return structure.Cell(layout, layout.cell(name))


def test_drains_are_wired_alike(built):
    for name in pair_cells(built):
        cell = flattened(built, name)
        drain_a, drain_b = wiring(cell, "da"), wiring(cell, "db")
        assert drain_a == drain_b, f"{name}: da {drain_a} against db {drain_b}"
        gate_a, gate_b = wiring(cell, "ga"), wiring(cell, "gb")
        assert gate_a[1] == gate_b[1], f"{name}: ga {gate_a} against gb {gate_b} vias"


def test_unequal_wiring_is_seen(built):
    name = pair_cells(built)[0]
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    top.flatten(True)
    via1 = layout.find_layer(*tech.LAYERS["Via1"])
    cell = structure.Cell(layout, top)
    before = wiring(cell, "da")

    # drop one Via1 on the da track
    track = next(shape for shape in top.shapes(layout.find_layer(*tech.LABEL["Metal2"])).each()
                 if shape.text_string == "da")
    victim = next(shape for shape in top.shapes(via1).each()
                  if abs(shape.bbox().center().y - track.text_pos.y) < 100)
    top.shapes(via1).erase(victim)
    after = wiring(structure.Cell(layout, top), "da")
    assert after[1] == before[1] - 1
    assert after != wiring(structure.Cell(layout, top), "db")
