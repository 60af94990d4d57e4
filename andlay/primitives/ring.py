# ==============================================================================
# ring.py  Closed ptap and n-well ntap guard rings
# ==============================================================================

from andlay import pcells, tech
from andlay.canvas import Canvas
from andlay.primitives.base import Primitive

SIDE = {"p": tech.PTAP_WIDTH, "n": tech.NTAP_WIDTH}
RAIL = {"p": "vss", "n": "vdd"}
INNER_MIN = 1.0
CORNER_GAP = 0.30
METAL_INSET = {"p": 0.14, "n": 0.08}     # as the tap PCells draw their Metal1


def ring_box(kind, inner):
    """Outer box of a ring whose Activ starts at the inner box."""
    side = SIDE[kind]
    return (inner[0] - side, inner[1] - side, inner[2] + side, inner[3] + side)


def draw_ring(canvas, kind, inner):
    """Four tap PCells around the inner box, joined by a closed Metal1 loop; returns the outer box.

    The top and bottom taps stop short of the sides, and plain Activ fills the gap, because
    the PCells put their end contacts closer to their edges than half the contact space.
    """
    inner = tuple(tech.snap(value) for value in inner)
    x0, y0, x1, y1 = inner
    side = SIDE[kind]
    layout = canvas.layout
    tall = pcells.tap(layout, kind, side, (y1 - y0) + 2 * side)
    wide = pcells.tap(layout, kind, (x1 - x0) - 2 * CORNER_GAP, side)
    canvas.insert(tall, x0 - side, y0 - side)
    canvas.insert(tall, x1, y0 - side)
    canvas.insert(wide, x0 + CORNER_GAP, y0 - side)
    canvas.insert(wide, x0 + CORNER_GAP, y1)

    # corner fillers
    for left in (x0, x1 - CORNER_GAP):
        for bottom in (y0 - side, y1):
            canvas.box("Activ", left, bottom, left + CORNER_GAP, bottom + side)
            if kind == "p":
                canvas.box("pSD", left, bottom - 0.03, left + CORNER_GAP, bottom + side + 0.03)

    # closed Metal1 loop
    inset = METAL_INSET[kind]
    outer = ring_box(kind, inner)
    canvas.box("Metal1", outer[0] + inset, outer[1] + inset, x0 - inset, outer[3] - inset)
    canvas.box("Metal1", x1 + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset)
    canvas.box("Metal1", outer[0] + inset, outer[1] + inset, outer[2] - inset, y0 - inset)
    canvas.box("Metal1", outer[0] + inset, y1 + inset, outer[2] - inset, outer[3] - inset)
    if kind == "n":
        well = tech.NWELL_ENCLOSURE
        canvas.box("NWell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
    canvas.port("Metal1", RAIL[kind], outer[0] + inset, outer[1] + inset, outer[2] - inset, y0 - inset)
    return outer


class GuardRing(Primitive):
    """A closed tap ring around an empty box: ptap for NMOS, ntap in n-well for PMOS."""

    kind_name = "ring"

    def __init__(self, kind, width, height, content=None):
        self.kind = kind
        self.width = width
        self.height = height
        self.content = content
        if kind not in SIDE:
            self.fail("kind", kind, "'p' (ptap ring) or 'n' (ntap ring in n-well)")
        for parameter, value in (("width", width), ("height", height)):
            if not isinstance(value, (int, float)) or value < INNER_MIN or abs(tech.snap(value) - value) > 1e-9:
                self.fail(parameter, value, f"at least {INNER_MIN} um on the {tech.GRID} um grid")
        if content is not None:
            need_w = content[0] + 2 * tech.RING_CLEARANCE
            need_h = content[1] + 2 * tech.RING_CLEARANCE
            if width < need_w or height < need_h:
                self.fail("width, height", (width, height),
                          f"at least {need_w:.3f} x {need_h:.3f} um to hold a content of "
                          f"{content[0]} x {content[1]} um with {tech.RING_CLEARANCE} um clearance")

    def name(self):
        kind = {"p": "ptap", "n": "ntap"}[self.kind]
        return f"ring_{kind}_w{tech.name_number(self.width)}_h{tech.name_number(self.height)}"

    def ports(self):
        return [RAIL[self.kind]]

    def netlist(self):
        return f".subckt {self.name()} {RAIL[self.kind]}\n.ends {self.name()}\n"

    def expects(self):
        return {"cell": self.name(), "rings": [{"type": {"p": "ptap", "n": "ntap"}[self.kind], "net": RAIL[self.kind]}],
                "rows": []}

    def draw(self, layout):
        canvas = Canvas(layout, self.name())
        draw_ring(canvas, self.kind, (0.0, 0.0, self.width, self.height))
        return canvas.cell


PRIMITIVE = GuardRing
