# ==============================================================================
# diffpair.py  Common-centroid differential pair, ABBA in one row
# ==============================================================================

from andlay import tech
from andlay.canvas import Canvas
from andlay.primitives.base import MODEL, RAIL, Primitive, draw_strip, dummy_lines, finish_strip
from andlay.primitives.ring import draw_ring

FINGERS_MAX = 64


class DiffPair(Primitive):
    """Two matched devices with a shared source, units of two fingers in ABBA order.

    A unit is source, gate, drain, gate, source, so each device owns exactly the drain
    diffusions of its units and both drains carry equal junction area.
    """

    kind_name = "diffpair"

    def __init__(self, kind, w, l, fingers):
        self.kind = kind
        self.w = w
        self.l = l
        self.fingers = fingers
        self.check_device(kind, w, l)
        if (not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 4
                or fingers % 4 or fingers > FINGERS_MAX):
            self.fail("fingers", fingers,
                      f"fingers a side, a multiple of 4 from 4 to {FINGERS_MAX} (ABBA units of two fingers)")

    def name(self):
        return f"diffpair_{self.kind}_w{tech.name_number(self.w)}_l{tech.name_number(self.l)}_f{self.fingers}"

    def ports(self):
        return ["da", "db", "ga", "gb", "s", RAIL[self.kind]]

    def units(self):
        return ("ABBA" * (self.fingers // 4))

    def gates(self):
        rail = RAIL[self.kind]
        inner = []
        for unit in self.units():
            inner += ["g" + unit.lower()] * 2
        return [rail] + inner + [rail]

    def diffusions(self):
        inner = ["s"]
        for unit in self.units():
            inner += ["d" + unit.lower(), "s"]
        return ["s"] + inner + ["s"]

    def netlist(self):
        rail = RAIL[self.kind]
        size = f"w={tech.um_text(self.w * self.fingers)} l={tech.um_text(self.l)} ng={self.fingers}"
        return (f".subckt {self.name()} da db ga gb s {rail}\n"
                f"XMA da ga s {rail} {MODEL[self.kind]} {size}\n"
                f"XMB db gb s {rail} {MODEL[self.kind]} {size}\n"
                + dummy_lines(self.kind, self.w, self.l, self.diffusions())
                + f".ends {self.name()}\n")

    def expects(self):
        rail = RAIL[self.kind]
        return {"cell": self.name(),
                "rings": [{"type": {"n": "ptap", "p": "ntap"}[self.kind], "net": rail}],
                "rows": [{"device": self.kind, "gates": 2 * self.fingers + 2, "rail": rail}]}

    def draw(self, layout):
        canvas = Canvas(layout, self.name())
        content, dummies, tracks = draw_strip(canvas, self.kind, self.w, self.l, self.gates(),
                                              self.diffusions(), ["ga", "gb"], ["da", "db", "s"])
        clearance = tech.RING_CLEARANCE
        inner = (content[0] - clearance, content[1] - clearance, content[2] + clearance, content[3] + clearance)
        draw_ring(canvas, {"n": "p", "p": "n"}[self.kind], inner)
        finish_strip(canvas, self.kind, dummies, tracks, inner)
        return canvas.cell


PRIMITIVE = DiffPair
