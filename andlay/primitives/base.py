# ==============================================================================
# base.py  Shared parameter checks and the transistor strip
# ==============================================================================

from andlay import pcells, tech
from andlay.canvas import shapes_um
from andlay.errors import ParameterError

RAIL = {"n": "vss", "p": "vdd"}
MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# ------------------------------------------------------------------------------
# Strip geometry in um, relative to the lower left corner of the Activ
# ------------------------------------------------------------------------------

PAD_GAP = 0.25              # Activ top to gate poly pad
PAD_SIZE = 0.30             # poly pad around one contact
TRACK_PITCH = 0.60
TRACK_WIDTH = 0.30
FIRST_TRACK = 0.45          # pad top (or Activ bottom) to the first track centre
NARROW_FINGER = 0.30


class Primitive:
    """Base of every primitive: parameters in, cell and netlist out."""

    kind_name = "primitive"

    def name(self):
        raise NotImplementedError

    def ports(self):
        raise NotImplementedError

    def netlist(self):
        raise NotImplementedError

    def expects(self):
        raise NotImplementedError

    def draw(self, layout):
        raise NotImplementedError

    def fail(self, parameter, value, allowed):
        raise ParameterError(self.kind_name, parameter, value, allowed)

    def check_device(self, kind, width, length):
        if kind not in ("n", "p"):
            self.fail("kind", kind, "'n' (sg13_lv_nmos) or 'p' (sg13_lv_pmos)")
        if not isinstance(width, (int, float)) or not tech.MOS_W_MIN <= width <= tech.MOS_W_MAX:
            self.fail("w", width, f"{tech.MOS_W_MIN} to {tech.MOS_W_MAX} um a finger")
        if not isinstance(length, (int, float)) or not tech.MOS_L_MIN <= length <= tech.MOS_L_MAX:
            self.fail("l", length, f"{tech.MOS_L_MIN} to {tech.MOS_L_MAX} um")
        if abs(tech.snap(width) - width) > 1e-9 or abs(tech.snap(length) - length) > 1e-9:
            self.fail("w, l", (width, length), f"multiples of the {tech.GRID} um grid")

        # the kit's PCell leaves a narrow finger off the 10 nm grid without contacts
        if width < NARROW_FINGER and abs(round(width / 0.01) * 0.01 - width) > 1e-9:
            self.fail("w", width, f"a multiple of 0.01 um below {NARROW_FINGER} um a finger")


def dummy_lines(kind, width, length, diffusions):
    """The two end dummies: gate on the rail, both diffusions on the inner neighbour's net.

    They stay in the schematic, because a dummy whose gate and diffusions differ is a device
    to LVS, and so LVS also proves how each dummy is tied.
    """
    rail = RAIL[kind]
    size = f"w={tech.um_text(width)} l={tech.um_text(length)} ng=1"
    return (f"XDL {diffusions[0]} {rail} {diffusions[1]} {rail} {MODEL[kind]} {size}\n"
            f"XDR {diffusions[-1]} {rail} {diffusions[-2]} {rail} {MODEL[kind]} {size}\n")


def draw_strip(canvas, kind, width, length, gate_nets, diff_nets, gate_tracks, diff_tracks):
    """One transistor strip from one PCell, gates routed up to Metal2 tracks, diffusions down.

    Every gate and diffusion strip runs to the farthest track of its side, so nets of one
    side see equal wire length and one via each. Gates on the rail (dummies) are left at
    their pad for the ring to reach. Returns the content box, the dummy gate strips and
    the track boxes.
    """
    layout = canvas.layout
    device = pcells.mos(layout, kind, width, length, len(gate_nets))
    canvas.insert(device)

    # a finger under 0.3 um comes as a dogbone, with wider Activ at its contacts
    activ = shapes_um(device, layout, "Activ")
    activ_bottom = min(y0 for x0, y0, x1, y1 in activ)
    activ_top = max(y1 for x0, y0, x1, y1 in activ)
    metal = shapes_um(device, layout, "Metal1")
    centres = sorted({round((x0 + x1) / 2, 4) for x0, y0, x1, y1 in metal if y0 <= activ_bottom + 0.05})
    poly = shapes_um(device, layout, "GatPoly")
    gates = sorted({(x0, x1) for x0, y0, x1, y1 in poly})
    if len(centres) != len(diff_nets) or len(gates) != len(gate_nets):
        raise RuntimeError(f"PCell gave {len(gates)} gates and {len(centres)} diffusions, "
                           f"expected {len(gate_nets)} and {len(diff_nets)}")
    poly_top = max(y1 for x0, y0, x1, y1 in poly)
    poly_bottom = min(y0 for x0, y0, x1, y1 in poly)

    # gate pads and strips
    pad_bottom = activ_top + PAD_GAP
    pad_top = pad_bottom + PAD_SIZE
    top_tracks = {net: pad_top + FIRST_TRACK + index * TRACK_PITCH for index, net in enumerate(gate_tracks)}
    gate_reach = max(top_tracks.values()) + 0.105 if top_tracks else pad_top
    dummies = []
    for (x0, x1), net in zip(gates, gate_nets):
        centre = (x0 + x1) / 2
        half = max(length, PAD_SIZE) / 2
        canvas.box("GatPoly", x0, poly_top - 0.01, x1, pad_bottom + 0.01)
        canvas.box("GatPoly", centre - half, pad_bottom, centre + half, pad_top)
        canvas.box("Cont", centre - 0.08, pad_bottom + 0.07, centre + 0.08, pad_bottom + 0.23)
        if net in top_tracks:
            canvas.box("Metal1", centre - 0.08, pad_bottom + 0.02, centre + 0.08, gate_reach)
            canvas.via("Metal1", "Metal2", centre, top_tracks[net])
        else:
            dummies.append((centre, pad_bottom + 0.02))

    # diffusion strips
    bottom_tracks = {net: -(FIRST_TRACK + index * TRACK_PITCH) for index, net in enumerate(diff_tracks)}
    diff_reach = min(bottom_tracks.values()) - 0.105
    for centre, net in zip(centres, diff_nets):
        canvas.box("Metal1", centre - 0.08, diff_reach, centre + 0.08, activ_bottom + 0.05)
        canvas.via("Metal1", "Metal2", centre, bottom_tracks[net])

    # tracks over the full strip
    left = min(centres[0], gates[0][0]) - 0.145
    right = max(centres[-1], gates[-1][1]) + 0.145
    tracks = {}
    for net, y in list(top_tracks.items()) + list(bottom_tracks.items()):
        tracks[net] = (left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        canvas.box("Metal2", *tracks[net])

    # the PMOS PCell's own n-well reaches 0.31 um past its Activ
    content = (min(left, -0.31), min(diff_reach, poly_bottom) - 0.05,
               max(right, centres[-1] + 0.4), max(gate_reach, pad_top) + 0.05)
    return content, dummies, tracks


def finish_strip(canvas, kind, dummies, tracks, ring_inner):
    """Dummy gates up to the ring's Metal1, and a port label on every signal track."""
    ring_metal = ring_inner[3] + tech.RING_METAL_INSET + 0.2
    for centre, bottom in dummies:
        canvas.box("Metal1", centre - 0.08, bottom, centre + 0.08, ring_metal)
    for net, box in tracks.items():
        if net != RAIL[kind]:
            canvas.port("Metal2", net, *box)
