# ==============================================================================
# mosrow.py  Single transistor row with end dummies and ring
# ==============================================================================

from andlay import tech
from andlay.canvas import Canvas
from andlay.primitives.base import MODEL, RAIL, Primitive, draw_strip, dummy_lines, finish_strip
from andlay.primitives.ring import draw_ring

FINGERS_MAX = 64


class MosRow(Primitive):
    """n fingers of one device, a dummy finger at each end tied to the rail, in its own ring."""

    kind_name = "mosrow"

    def __init__(self, kind, w, l, fingers):
        self.kind = kind
        self.w = w
        self.l = l
        self.fingers = fingers
        self.check_device(kind, w, l)
        if not isinstance(fingers, int) or isinstance(fingers, bool) or not 1 <= fingers <= FINGERS_MAX:
            self.fail("fingers", fingers, f"an integer from 1 to {FINGERS_MAX}")

    def name(self):
        return f"mosrow_{self.kind}_w{tech.name_number(self.w)}_l{tech.name_number(self.l)}_f{self.fingers}"

    def ports(self):
        return ["d", "g", "s", RAIL[self.kind]]

    def diffusions(self):
        """Nets of the diffusions from left to right, the dummies' outer ones included."""
        inner = ["s" if index % 2 == 0 else "d" for index in range(self.fingers + 1)]
        return [inner[0]] + inner + [inner[-1]]

    def gates(self):
        rail = RAIL[self.kind]
        return [rail] + ["g"] * self.fingers + [rail]

    def netlist(self):
        rail = RAIL[self.kind]
        return (f".subckt {self.name()} d g s {rail}\n"
                f"XM1 d g s {rail} {MODEL[self.kind]} w={tech.um_text(self.w * self.fingers)} "
                f"l={tech.um_text(self.l)} ng={self.fingers}\n"
                + dummy_lines(self.kind, self.w, self.l, self.diffusions())
                + f".ends {self.name()}\n")

    def expects(self):
        rail = RAIL[self.kind]
        return {"cell": self.name(),
                "rings": [{"type": {"n": "ptap", "p": "ntap"}[self.kind], "net": rail}],
                "rows": [{"device": self.kind, "gates": self.fingers + 2, "rail": rail}]}

    def draw(self, layout):
        canvas = Canvas(layout, self.name())
        content, dummies, tracks = draw_strip(canvas, self.kind, self.w, self.l, self.gates(),
                                              self.diffusions(), ["g"], ["d", "s"])
        clearance = tech.RING_CLEARANCE
        inner = (content[0] - clearance, content[1] - clearance, content[2] + clearance, content[3] + clearance)
        ring_kind = {"n": "p", "p": "n"}[self.kind]
        draw_ring(canvas, ring_kind, inner)
        finish_strip(canvas, self.kind, dummies, tracks, inner)
        return canvas.cell


PRIMITIVE = MosRow
