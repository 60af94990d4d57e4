# ==============================================================================
# mirror.py  Common-centroid cascode current mirror, ratio 1:N
# ==============================================================================

from math import ceil

from andlay import pcells, tech
from andlay.canvas import Canvas, shapes_um
from andlay.primitives.base import (FIRST_TRACK, MODEL, RAIL, TRACK_PITCH, Primitive,
                                    draw_strip, finish_strip)
from andlay.primitives.ring import draw_ring

RATIO_MAX = 16
FINGERS_MAX = 64            # mirror devices of one row, dummies not counted
JUMPER_INSET = 0.40         # Metal3 jumper centre inside the shared track span
JUMPER_WIDTH = 0.70         # as the two-column Metal2 to Metal3 via stack

# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

# intermediate node and cascode drain of each unit kind
UNIT_NETS = {"r": ("ref_mid", "iref"), "o": ("out_mid", "out")}


def unit_order(reference_units, output_units):
    """Palindromic order of r and o units, the reference units spread evenly."""
    total = reference_units + output_units
    places = set()
    for index in range(reference_units // 2):
        place = ceil((index + 0.5) * total / reference_units) - 1
        places |= {place, total - 1 - place}
    if reference_units % 2:
        places.add((total - 1) // 2)
    return "".join("r" if place in places else "o" for place in range(total))


def strip_outline(layout, kind, width, length, gates):
    """Activ width and diffusion contact columns of the PCell that draw_strip will place."""
    device = pcells.mos(layout, kind, width, length, gates)
    activ = max(x1 for x0, y0, x1, y1 in shapes_um(device, layout, "Activ"))
    metal = shapes_um(device, layout, "Metal1")
    centres = sorted({round((x0 + x1) / 2, 4) for x0, y0, x1, y1 in metal if y0 <= 1e-6})
    return activ, centres


class CascodeMirror(Primitive):
    """Reference and output devices, each under a cascode, in a mirror row and a cascode row.

    The mirror gate is tied to iref, the drain of the reference cascode (low-voltage
    cascode), and vcas biases both cascodes. Units are two fingers with the sources
    outside. The cascode row keeps the unit order of the mirror row, with a dummy gate
    wherever a reference unit meets an output unit, because their sources differ.
    """

    kind_name = "mirror"

    def __init__(self, kind, w, l, cascode_l, ratio, fingers):
        self.kind = kind
        self.w = w
        self.l = l
        self.cascode_l = cascode_l
        self.ratio = ratio
        self.fingers = fingers
        self.check_device(kind, w, l)
        if (not isinstance(cascode_l, (int, float)) or isinstance(cascode_l, bool)
                or not tech.MOS_L_MIN <= cascode_l <= tech.MOS_L_MAX
                or abs(tech.snap(cascode_l) - cascode_l) > 1e-9):
            self.fail("cascode_l", cascode_l,
                      f"{tech.MOS_L_MIN} to {tech.MOS_L_MAX} um on the {tech.GRID} um grid")
        if not isinstance(ratio, int) or isinstance(ratio, bool) or not 1 <= ratio <= RATIO_MAX:
            self.fail("ratio", ratio, f"an integer N from 1 to {RATIO_MAX} (output over reference, 1:N)")
        if (not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2
                or fingers * (1 + ratio) > FINGERS_MAX):
            self.fail("fingers", fingers,
                      f"reference fingers, even, from 2 to {FINGERS_MAX // (1 + ratio)} at ratio 1:{ratio} "
                      f"(units of two fingers, at most {FINGERS_MAX} fingers a row)")
        if (fingers // 2) % 2 and ratio % 2:
            self.fail("fingers", fingers,
                      f"a multiple of 4 at the odd ratio 1:{ratio}, because an odd count of reference "
                      f"units and an odd count of output units have no common centroid")

    def name(self):
        return (f"mirror_{self.kind}_w{tech.name_number(self.w)}_l{tech.name_number(self.l)}"
                f"_lc{tech.name_number(self.cascode_l)}_r{self.ratio}_f{self.fingers}")

    def ports(self):
        return ["iref", "out", "vcas", RAIL[self.kind]]

    def units(self):
        return unit_order(self.fingers // 2, self.ratio * self.fingers // 2)

    # --------------------------------------------------------------------------
    # Rows from the unit order
    # --------------------------------------------------------------------------

    def mirror_row(self):
        """Gate and diffusion nets from left to right, end dummies included."""
        rail = RAIL[self.kind]
        gates = []
        diffusions = [rail]
        for unit in self.units():
            gates += ["iref", "iref"]
            diffusions += [UNIT_NETS[unit][0], rail]
        return [rail] + gates + [rail], [rail] + diffusions + [rail]

    def cascode_row(self):
        rail = RAIL[self.kind]
        gates = []
        diffusions = []
        previous = None
        for unit in self.units():
            source, drain = UNIT_NETS[unit]
            if previous is None:
                diffusions.append(source)
            elif unit != previous:
                gates.append(rail)
                diffusions.append(source)
            gates += ["vcas", "vcas"]
            diffusions += [drain, source]
            previous = unit
        return [rail] + gates + [rail], [diffusions[0]] + diffusions + [diffusions[-1]]

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    def netlist(self):
        rail = RAIL[self.kind]
        model = MODEL[self.kind]
        reference = self.fingers
        output = self.fingers * self.ratio

        def device(name, drain, gate, source, length, fingers):
            return (f"{name} {drain} {gate} {source} {rail} {model} w={tech.um_text(self.w * fingers)} "
                    f"l={tech.um_text(length)} ng={fingers}\n")

        def dummies(prefix, length, row):
            gates, diffusions = row
            lines = []
            places = [index for index, net in enumerate(gates) if net == rail]
            names = {places[0]: f"{prefix}L", places[-1]: f"{prefix}R"}
            for count, index in enumerate(places[1:-1], 1):
                names[index] = f"{prefix}{count}"
            for index in places:
                lines.append(f"{names[index]} {diffusions[index]} {rail} {diffusions[index + 1]} {rail} "
                             f"{model} w={tech.um_text(self.w)} l={tech.um_text(length)} ng=1\n")
            return "".join(lines)

        return (f".subckt {self.name()} {' '.join(self.ports())}\n"
                + device("XREF", "ref_mid", "iref", rail, self.l, reference)
                + device("XOUT", "out_mid", "iref", rail, self.l, output)
                + device("XREF_CAS", "iref", "vcas", "ref_mid", self.cascode_l, reference)
                + device("XOUT_CAS", "out", "vcas", "out_mid", self.cascode_l, output)
                + dummies("XD", self.l, self.mirror_row())
                + dummies("XD_CAS", self.cascode_l, self.cascode_row())
                + f".ends {self.name()}\n")

    def expects(self):
        rail = RAIL[self.kind]
        return {"cell": self.name(),
                "rings": [{"type": {"n": "ptap", "p": "ntap"}[self.kind], "net": rail}],
                "rows": [{"device": self.kind, "gates": len(self.mirror_row()[0]), "rail": rail},
                         {"device": self.kind, "gates": len(self.cascode_row()[0]), "rail": rail}]}

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout):
        kind, rail = self.kind, RAIL[self.kind]
        canvas = Canvas(layout, self.name())
        mirror_gates, mirror_diffusions = self.mirror_row()
        cascode_gates, cascode_diffusions = self.cascode_row()
        mirror_activ, mirror_centres = strip_outline(layout, kind, self.w, self.l, len(mirror_gates))
        cascode_activ, _ = strip_outline(layout, kind, self.w, self.cascode_l, len(cascode_gates))

        # mirror row
        mirror_diffusion_tracks = ["ref_mid", "out_mid", rail]
        mirror_content, mirror_dummies, mirror_tracks = draw_strip(
            canvas, kind, self.w, self.l, mirror_gates, mirror_diffusions, ["iref"], mirror_diffusion_tracks)

        # cascode row above, centred, its iref track one pitch over the mirror gate track
        cascode_diffusion_tracks = ["out", "ref_mid", "out_mid", "iref"]
        mirror_iref = (mirror_tracks["iref"][1] + mirror_tracks["iref"][3]) / 2
        dx = tech.snap((mirror_activ - cascode_activ) / 2)
        dy = tech.snap(mirror_iref + TRACK_PITCH + FIRST_TRACK + (len(cascode_diffusion_tracks) - 1) * TRACK_PITCH)
        upper = canvas.shifted(dx, dy)
        cascode_content, cascode_dummies, cascode_local = draw_strip(
            upper, kind, self.w, self.cascode_l, cascode_gates, cascode_diffusions, ["vcas"], cascode_diffusion_tracks)
        cascode_tracks = {net: (x0 + dx, y0 + dy, x1 + dx, y1 + dy) for net, (x0, y0, x1, y1) in cascode_local.items()}
        if abs((cascode_tracks["iref"][1] + cascode_tracks["iref"][3]) / 2 - mirror_iref - TRACK_PITCH) > 1e-6:
            raise RuntimeError("cascode iref track is not one pitch above the mirror gate track")

        # iref strap joining the two inner tracks
        left = max(mirror_tracks["iref"][0], cascode_tracks["iref"][0])
        right = min(mirror_tracks["iref"][2], cascode_tracks["iref"][2])
        canvas.box("Metal2", left, mirror_tracks["iref"][1], right, cascode_tracks["iref"][3])

        # intermediate nodes on Metal3, across the mirror row
        jumpers = {"ref_mid": max(mirror_tracks["ref_mid"][0], cascode_tracks["ref_mid"][0]) + JUMPER_INSET,
                   "out_mid": min(mirror_tracks["out_mid"][2], cascode_tracks["out_mid"][2]) - JUMPER_INSET}
        for net, x in jumpers.items():
            low = (mirror_tracks[net][1] + mirror_tracks[net][3]) / 2
            high = (cascode_tracks[net][1] + cascode_tracks[net][3]) / 2
            canvas.via("Metal2", "Metal3", x, low, columns=2)
            canvas.via("Metal2", "Metal3", x, high, columns=2)
            canvas.box("Metal3", x - JUMPER_WIDTH / 2, low - 0.1, x + JUMPER_WIDTH / 2, high + 0.1)

        # ring around both rows
        content = (min(mirror_content[0], cascode_content[0] + dx), mirror_content[1],
                   max(mirror_content[2], cascode_content[2] + dx), cascode_content[3] + dy)
        clearance = tech.RING_CLEARANCE
        inner = (content[0] - clearance, content[1] - clearance, content[2] + clearance, content[3] + clearance)
        draw_ring(canvas, {"n": "p", "p": "n"}[kind], inner)

        # mirror sources straight down to the ring
        source_reach = -(FIRST_TRACK + (len(mirror_diffusion_tracks) - 1) * TRACK_PITCH) - 0.105
        ring_metal = tech.snap(inner[1]) - tech.RING_METAL_INSET - 0.2
        for centre, net in zip(mirror_centres, mirror_diffusions):
            if net == rail:
                canvas.box("Metal1", centre - 0.08, ring_metal, centre + 0.08, source_reach + 0.1)

        # The mirror dummies cannot reach the ring past the cascode row, so each gate pad is
        # tied sideways to its outer diffusion, which is on the rail.
        for (gate, pad), outer in zip(mirror_dummies, (mirror_centres[0], mirror_centres[-1])):
            canvas.box("Metal1", min(gate, outer) - 0.08, pad, max(gate, outer) + 0.08, pad + 0.26)
            canvas.box("Metal1", outer - 0.08, self.w - 0.1, outer + 0.08, pad + 0.26)

        # cascode dummies to the ring, port labels
        local_inner = (inner[0] - dx, inner[1] - dy, inner[2] - dx, inner[3] - dy)
        finish_strip(upper, kind, cascode_dummies, {net: cascode_local[net] for net in ("out", "vcas")},
                     local_inner)
        finish_strip(canvas, kind, [], {"iref": mirror_tracks["iref"]}, inner)
        return canvas.cell


PRIMITIVE = CascodeMirror
