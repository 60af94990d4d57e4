# ==============================================================================
# tgate.py  CMOS transmission-gate switch, each device in its ring
# ==============================================================================

from andlay import tech
from andlay.canvas import Canvas
from andlay.primitives.base import MODEL, Primitive, draw_strip, dummy_lines, finish_strip
from andlay.primitives.ring import draw_ring

KINDS = {"lv": "sg13_lv_nmos with sg13_lv_pmos"}
FINGERS_MAX = 64
RATIO_MAX = 10.0
NARROW_FINGER = 0.30        # below this the PCell needs a multiple of NARROW_STEP
NARROW_STEP = 0.01
RING_GAP = 1.00             # ptap ring to the n-well around the ntap ring
STRIP_MARGIN = 0.31         # draw_strip content left of the Activ


def on_grid(value, step=tech.GRID):
    return abs(round(value / step) * step - value) < 1e-9


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def splits(finger):
    """Whether a finger width is one the PCell draws with contacts."""
    if finger < NARROW_FINGER - 1e-9:
        return on_grid(finger, NARROW_STEP)
    return on_grid(finger)


class TransmissionGate(Primitive):
    """An NMOS and a PMOS in parallel between a and b, each row in its own ring.

    Width is the NMOS total and the PMOS total is ratio times that. The PMOS takes the
    NMOS finger count unless pmos_fingers is given. The PMOS ring sits right of the NMOS
    ring, and a and b cross both rings in Metal2.
    """

    kind_name = "tgate"

    def __init__(self, width, ratio, length, fingers, pmos_fingers=None, kind="lv"):
        self.width = width
        self.ratio = ratio
        self.length = length
        self.fingers = fingers
        self.pmos_fingers = fingers if pmos_fingers is None else pmos_fingers
        self.kind = kind

        if kind not in KINDS:
            self.fail("kind", kind, f"'lv' ({KINDS['lv']})")
        if not is_number(length) or not tech.MOS_L_MIN <= length <= tech.MOS_L_MAX or not on_grid(length):
            self.fail("length", length, f"{tech.MOS_L_MIN} to {tech.MOS_L_MAX} um on the {tech.GRID} um grid")
        if not is_number(ratio) or ratio <= 0 or ratio > RATIO_MAX:
            self.fail("ratio", ratio, f"above 0 and at most {RATIO_MAX:g} (PMOS over NMOS width)")
        for parameter, count in (("fingers", self.fingers), ("pmos_fingers", self.pmos_fingers)):
            if not isinstance(count, int) or isinstance(count, bool) or not 1 <= count <= FINGERS_MAX:
                self.fail(parameter, count, f"an integer from 1 to {FINGERS_MAX}")

        # NMOS total and its fingers
        low, high = tech.MOS_W_MIN * self.fingers, tech.MOS_W_MAX * self.fingers
        if not is_number(width) or not low - 1e-9 <= width <= high + 1e-9:
            self.fail("width", width, f"an NMOS total of {low:g} to {high:g} um at fingers = {self.fingers} "
                                      f"({tech.MOS_W_MIN} to {tech.MOS_W_MAX} um a finger)")
        if not splits(width / self.fingers):
            self.fail("fingers", self.fingers, f"a count that splits width {width:g} um into fingers on "
                                               f"the {tech.GRID} um grid ({NARROW_STEP} um below "
                                               f"{NARROW_FINGER} um)")

        # PMOS total from the ratio, and its fingers
        total = ratio * width
        finger = total / self.pmos_fingers
        if not tech.MOS_W_MIN - 1e-9 <= finger <= tech.MOS_W_MAX + 1e-9 or not splits(finger):
            self.fail("pmos_fingers", self.pmos_fingers,
                      f"a count that splits the PMOS total of {total:g} um into fingers of "
                      f"{tech.MOS_W_MIN} to {tech.MOS_W_MAX} um on the {tech.GRID} um grid "
                      f"({NARROW_STEP} um below {NARROW_FINGER} um)")

    def count(self, device):
        return self.pmos_fingers if device == "p" else self.fingers

    def finger_width(self, device):
        if device == "p":
            return tech.snap(self.ratio * self.width / self.pmos_fingers)
        return tech.snap(self.width / self.fingers)

    def name(self):
        return (f"tgate_{self.kind}_w{tech.name_number(self.width)}_r{tech.name_number(self.ratio)}"
                f"_l{tech.name_number(self.length)}_fn{self.fingers}_fp{self.pmos_fingers}")

    def ports(self):
        return ["a", "b", "en", "en_b", "vss", "vdd"]

    # --------------------------------------------------------------------------
    # Nets along each row
    # --------------------------------------------------------------------------

    def diffusions(self, device):
        """Diffusion nets from left to right, the dummies' outer ones included."""
        inner = ["a" if index % 2 == 0 else "b" for index in range(self.count(device) + 1)]
        return [inner[0]] + inner + [inner[-1]]

    def gates(self, device):
        rail = {"n": "vss", "p": "vdd"}[device]
        control = {"n": "en", "p": "en_b"}[device]
        return [rail] + [control] * self.count(device) + [rail]

    # --------------------------------------------------------------------------
    # Schematic and declaration
    # --------------------------------------------------------------------------

    def netlist(self):
        lines = [f".subckt {self.name()} {' '.join(self.ports())}\n"]
        for device, control, body in (("n", "en", "vss"), ("p", "en_b", "vdd")):
            finger, count = self.finger_width(device), self.count(device)
            size = f"w={tech.um_text(finger * count)} l={tech.um_text(self.length)} ng={count}"
            lines.append(f"XM{device.upper()} a {control} b {body} {MODEL[device]} {size}\n")
            for line in dummy_lines(device, finger, self.length, self.diffusions(device)).splitlines():
                lines.append(line.replace("XD", f"XD{device.upper()}", 1) + "\n")
        lines.append(f".ends {self.name()}\n")
        return "".join(lines)

    def expects(self):
        return {"cell": self.name(),
                "rings": [{"type": "ptap", "net": "vss"}, {"type": "ntap", "net": "vdd"}],
                "rows": [{"device": "n", "gates": self.fingers + 2, "rail": "vss"},
                         {"device": "p", "gates": self.pmos_fingers + 2, "rail": "vdd"}]}

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout):
        canvas = Canvas(layout, self.name())
        clearance = tech.RING_CLEARANCE

        # NMOS row in its ptap ring
        content, nmos_dummies, nmos_tracks = draw_strip(
            canvas, "n", self.finger_width("n"), self.length, self.gates("n"), self.diffusions("n"),
            ["en"], ["a", "b"])
        nmos_inner = (content[0] - clearance, content[1] - clearance,
                      content[2] + clearance, content[3] + clearance)
        nmos_outer = draw_ring(canvas, "p", nmos_inner)
        finish_strip(canvas, "n", nmos_dummies, {}, nmos_inner)

        # PMOS row to the right, Activ bottoms level so the a and b tracks line up
        pmos_left = STRIP_MARGIN + tech.RING_CLEARANCE + tech.NTAP_WIDTH + tech.NWELL_ENCLOSURE
        offset = tech.snap(nmos_outer[2] + RING_GAP + pmos_left)
        shifted = canvas.shifted(offset, 0.0)
        content, pmos_dummies, pmos_tracks = draw_strip(
            shifted, "p", self.finger_width("p"), self.length, self.gates("p"), self.diffusions("p"),
            ["en_b"], ["a", "b"])
        if content[0] < -STRIP_MARGIN - 1e-9:
            raise RuntimeError(f"PMOS content starts at {content[0]:.3f} um, left of the room kept for it")
        pmos_inner = (content[0] - clearance, content[1] - clearance,
                      content[2] + clearance, content[3] + clearance)
        draw_ring(shifted, "n", pmos_inner)
        finish_strip(shifted, "p", pmos_dummies, {}, pmos_inner)

        # a and b joined in Metal2 over both rings
        for net in ("a", "b"):
            x0, y0, _, y1 = nmos_tracks[net]
            x1 = offset + pmos_tracks[net][2]
            canvas.box("Metal2", x0, y0, x1, y1)
            canvas.port("Metal2", net, x0, y0, x1, y1)

        # enables
        canvas.port("Metal2", "en", *nmos_tracks["en"])
        shifted.port("Metal2", "en_b", *pmos_tracks["en_b"])
        return canvas.cell


PRIMITIVE = TransmissionGate
