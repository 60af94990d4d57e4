# ==============================================================================
# caparray.py  Common-centroid cap_cmim unit array with dummy ring
# ==============================================================================

import math
import re

import klayout.db as db

from andlay import pcells, tech
from andlay.canvas import Canvas
from andlay.primitives.base import Primitive
from andlay.primitives.ring import draw_ring

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

AREA_CAP = 1.5              # fF/um2, cap_carea of the typical corner
PERIMETER_CAP = 0.04        # fF/um, CJSW of cmim_core
SIDE_MIN = 1.145            # MIM.a allows 1.14 um, but MIM.f needs 1.3 um2
UNIT_MIN = 2.15             # fF, a SIDE_MIN square
UNIT_MAX = 8000.0           # fF, the PCell's Cmax

METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_LABEL = (126, 25)

# ------------------------------------------------------------------------------
# Array geometry in um
# ------------------------------------------------------------------------------

PLATE_MARGIN = 0.6          # PCell Metal5 round the MIM (MIM.c)
SLOT = 1.0                  # plate to shield
COLUMN_GAP = 1.0            # plate to plate along a row
TOP_WIDTH = 2.0             # TopMetal1 stubs, tracks and spines
TOP_SPACE = 1.64            # TM1.b
TOP_INSET = 0.5             # TopMetal1 track inside its floor
FLOOR_MIN = 7.0             # two TopMetal1 tracks and TM1.b between them
TRACK_WIDTH = 0.3           # Metal3 tracks and Metal2 spines
TRACK_PITCH = 0.7
STUB_WIDTH = 0.4            # Metal4 bottom-plate stubs
STUB_OFFSET = 2.0           # stub to the unit's centre line
STUB_END = 0.05             # stub past its last track
FRAME_SIDE = 7.0
FRAME_END = 3.0
TIE_INSET = 1.0             # dummy tie via inside the frame
SPINE_GAP = 1.0             # side frame to the first Metal2 spine
PAD = 0.25                  # half a Metal2 to Metal4 landing pad (M2.d to M4.d)
RING_TIE_PITCH = 20.0

GROUP_NAME = re.compile(r"[a-z][a-z0-9]{0,7}$")
GROUPS_MAX = 8
GROUP_UNITS_MAX = 16
SIDES = ("p", "n")


def unit_capacitance(side):
    """Model capacitance in fF of a square cap_cmim, area and perimeter terms."""
    return AREA_CAP * side * side + PERIMETER_CAP * 4 * side


def unit_side(capacitance):
    """Side on the grid of the square whose model capacitance is nearest."""
    exact = (-4 * PERIMETER_CAP + math.sqrt(16 * PERIMETER_CAP ** 2 + 4 * AREA_CAP * capacitance)) / (2 * AREA_CAP)
    low = tech.snap(math.floor(exact / tech.GRID) * tech.GRID)
    return min(low, tech.snap(low + tech.GRID), key=lambda side: abs(unit_capacitance(side) - capacitance))


def array_shape(count):
    """Rows and columns of the live units, no more rows than columns, as square as possible."""
    rows = max(divisor for divisor in range(1, math.isqrt(count) + 1) if count % divisor == 0)
    return rows, count // rows


class CapArray(Primitive):
    """Equal cap_cmim units in named groups, the same groups on side p and side n.

    Each group has a bottom-plate port a side (cfp, cfn) and each side one top plate (topp,
    topn). The live units are common-centroid and stand inside a ring of dummy units whose
    plates are both on vss.
    """

    kind_name = "caparray"

    def __init__(self, unit, groups):
        self.unit = unit
        self.groups = groups
        if (not isinstance(unit, (int, float)) or isinstance(unit, bool)
                or not UNIT_MIN <= unit <= UNIT_MAX):
            self.fail("unit", unit, f"{UNIT_MIN} to {UNIT_MAX:.0f} fF, from a {SIDE_MIN} um square "
                                    f"(MIM.a and MIM.f) to the PCell's Cmax")
        if not isinstance(groups, dict) or not 1 <= len(groups) <= GROUPS_MAX:
            self.fail("groups", groups, f"a table of 1 to {GROUPS_MAX} groups, each name = units a side")
        for name, count in groups.items():
            if not isinstance(name, str) or not GROUP_NAME.match(name) or name == "top":
                self.fail("groups", name, "names of 1 to 8 lower-case letters and digits, starting "
                                          "with a letter, other than 'top'")
            if (not isinstance(count, int) or isinstance(count, bool) or not 1 <= count <= GROUP_UNITS_MAX
                    or (count > 1 and count % 2)):
                self.fail(f"groups.{name}", count,
                          f"1 or an even number up to {GROUP_UNITS_MAX} units a side (an odd count "
                          f"above 1 cannot share its side's centroid)")
        self.side = unit_side(unit)
        self.live_rows, self.live_columns = array_shape(2 * sum(groups.values()))
        self.rows = self.live_rows + 2
        self.columns = self.live_columns + 2

    # --------------------------------------------------------------------------
    # Names, ports and placement
    # --------------------------------------------------------------------------

    def name(self):
        counts = "_".join(f"{group}x{count}" for group, count in self.groups.items())
        return f"caparray_u{tech.name_number(self.unit)}_{counts}"

    def bottom_nets(self):
        return [group + side for side in SIDES for group in self.groups]

    def ports(self):
        return self.bottom_nets() + ["topp", "topn", "vss"]

    def capacitance(self):
        return unit_capacitance(self.side)

    def placement(self):
        """Net and side of every live unit by (row, column), row 0 being the bottom dummy row.

        Units come in pairs mirrored through the array's centre. An even group fills whole
        pairs on each side. A one-unit group pairs its p unit with its n unit, and these
        pairs alternate which side comes first.
        """
        items = []
        for turn in range(max(self.groups.values()) // 2 or 1):
            for group, count in self.groups.items():
                if count == 1 and turn == 0:
                    items.append((group, None))
                elif count > 1 and turn < count // 2:
                    items += [(group, "p"), (group, "n")]

        rows, columns = self.live_rows, self.live_columns
        placed = {}
        crossed = 0
        for index, (group, side) in enumerate(items):
            row, column = divmod(index, columns)
            mirror = (rows - 1 - row, columns - 1 - column)
            if side is None:
                first, second = ("p", "n") if crossed % 2 == 0 else ("n", "p")
                crossed += 1
            else:
                first = second = side
            placed[(row + 1, column + 1)] = (group + first, first)
            placed[(mirror[0] + 1, mirror[1] + 1)] = (group + second, second)
        return placed

    def is_dummy(self, row, column):
        return row in (0, self.rows - 1) or column in (0, self.columns - 1)

    # --------------------------------------------------------------------------
    # Netlist and declaration
    # --------------------------------------------------------------------------

    def netlist(self):
        size = f"w={tech.um_text(self.side)} l={tech.um_text(self.side)}"
        lines = [f"* unit cap_cmim {tech.um_text(self.side)} square, {self.capacitance():.2f} fF",
                 f".subckt {self.name()} {' '.join(self.ports())}"]
        for (row, column), (net, side) in sorted(self.placement().items()):
            lines.append(f"XC{row}_{column} top{side} {net} cap_cmim {size}")
        for row in range(self.rows):
            for column in range(self.columns):
                if self.is_dummy(row, column):
                    lines.append(f"XD{row}_{column} vss vss cap_cmim {size}")
        lines.append(f".ends {self.name()}")
        return "\n".join(lines) + "\n"

    def expects(self):
        return {"cell": self.name(),
                "rings": [{"type": "ptap", "net": "vss"}],
                "rows": [],
                "dummy_units": {"rows": self.rows, "columns": self.columns, "net": "vss"}}

    # --------------------------------------------------------------------------
    # Geometry
    # --------------------------------------------------------------------------

    def geometry(self):
        """Pitches and outlines. Unit (row, column) has its MIM's lower left at
        (column * pitch_x, row * pitch_y)."""
        side = self.side
        self.tracks = self.bottom_nets()
        bundle = (len(self.tracks) + 1) * TRACK_PITCH + TRACK_WIDTH
        self.floor = tech.snap(max(FLOOR_MIN, bundle + 2 * TOP_INSET))
        self.pitch_x = tech.snap(max(side + 2 * PLATE_MARGIN + COLUMN_GAP, TOP_WIDTH + TOP_SPACE))
        self.pitch_y = tech.snap(side + 2 * PLATE_MARGIN + 2 * SLOT + self.floor)
        self.stub_offset = min(STUB_OFFSET, tech.snap(side / 2 + PLATE_MARGIN - 0.35))
        self.plates = (-PLATE_MARGIN, -PLATE_MARGIN,
                       (self.columns - 1) * self.pitch_x + side + PLATE_MARGIN,
                       (self.rows - 1) * self.pitch_y + side + PLATE_MARGIN)
        self.inner = (self.plates[0] - SLOT, self.plates[1] - SLOT,
                      self.plates[2] + SLOT, self.plates[3] + SLOT)
        self.spine_x = [self.inner[2] + FRAME_SIDE + SPINE_GAP + TRACK_WIDTH / 2 + index * TRACK_PITCH
                        for index in range(len(self.tracks))]
        self.outer = (self.inner[0] - FRAME_SIDE, self.inner[1] - FRAME_END,
                      self.spine_x[-1] + TRACK_WIDTH / 2, self.inner[3] + FRAME_END)

    def floor_span(self, channel):
        """Bottom and top of the floor between row channel and row channel + 1."""
        bottom = channel * self.pitch_y + self.side + PLATE_MARGIN + SLOT
        return bottom, bottom + self.floor

    def slot_y(self, channel, slot):
        """Centre of a Metal3 track under a floor; the first and last slots are vss guards."""
        bottom, top = self.floor_span(channel)
        return (bottom + top) / 2 + (slot - (len(self.tracks) + 1) / 2) * TRACK_PITCH

    def track_y(self, channel, net):
        return self.slot_y(channel, self.tracks.index(net) + 1)

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout):
        self.geometry()
        canvas = Canvas(layout, self.name())
        unit = pcells.place(layout, "cmim", {"w": tech.um_text(self.side), "l": tech.um_text(self.side)})
        placed = self.placement()
        for row in range(self.rows):
            for column in range(self.columns):
                canvas.insert(unit, column * self.pitch_x, row * self.pitch_y)
                if (row, column) in placed:
                    self.draw_live(canvas, row, column, *placed[(row, column)])
                else:
                    self.draw_dummy(canvas, row, column)
        self.draw_shield(canvas)
        self.draw_top_tracks(canvas)
        self.draw_bottom_tracks(canvas)
        self.draw_ring(canvas)
        return canvas.cell

    def draw_live(self, canvas, row, column, net, side):
        """Top plate to its side's track, bottom plate to its group's track.

        A p unit reaches up with its top plate and down with its bottom plate. An n unit has
        the same wiring turned by 180 degrees, so every unit sees the same wires.
        """
        s = self.side
        centre_x = column * self.pitch_x + s / 2
        centre_y = row * self.pitch_y + s / 2
        half = TOP_WIDTH / 2
        if side == "p":
            floor = self.floor_span(row)[0]
            canvas.box(TOPMETAL1, centre_x - half, centre_y, centre_x + half, floor + TOP_INSET + TOP_WIDTH)
            x = centre_x - self.stub_offset
            via_y = row * self.pitch_y - PLATE_MARGIN / 2
            channel = row - 1
            end = self.track_y(channel, self.tracks[0]) - TRACK_WIDTH / 2 - STUB_END
        else:
            floor = self.floor_span(row - 1)[1]
            canvas.box(TOPMETAL1, centre_x - half, floor - TOP_INSET - TOP_WIDTH, centre_x + half, centre_y)
            x = centre_x + self.stub_offset
            via_y = row * self.pitch_y + s + PLATE_MARGIN / 2
            channel = row
            end = self.track_y(channel, self.tracks[-1]) + TRACK_WIDTH / 2 + STUB_END
        canvas.box(METAL4, x - STUB_WIDTH / 2, min(end, via_y), x + STUB_WIDTH / 2, max(end, via_y))
        canvas.via("Metal4", "Metal5", x, via_y)
        canvas.via("Metal3", "Metal4", x, self.track_y(channel, net))

    def draw_dummy(self, canvas, row, column):
        """Both plates onto the frame: sideways in the end columns, else down or up."""
        s = self.side
        x0, y0 = column * self.pitch_x, row * self.pitch_y
        centre = (x0 + s / 2, y0 + s / 2)
        reach = PLATE_MARGIN + SLOT + TIE_INSET
        if column == 0:
            via = (x0 - reach, centre[1])
        elif column == self.columns - 1:
            via = (x0 + s + reach, centre[1])
        elif row == 0:
            via = (centre[0], y0 - reach)
        else:
            via = (centre[0], y0 + s + reach)
        half = TOP_WIDTH / 2
        tie = (min(centre[0], via[0]) - half, min(centre[1], via[1]) - half,
               max(centre[0], via[0]) + half, max(centre[1], via[1]) + half)
        canvas.box(METAL5, *tie)
        canvas.box(TOPMETAL1, *tie)
        canvas.via("Metal5", "TopMetal1", *via)

    def draw_shield(self, canvas):
        """Metal5 on vss: a frame round the array and a floor between each two rows."""
        x0, y0, x1, y1 = self.inner
        canvas.box(METAL5, x0 - FRAME_SIDE, y0 - FRAME_END, x0, y1 + FRAME_END)
        canvas.box(METAL5, x1, y0 - FRAME_END, x1 + FRAME_SIDE, y1 + FRAME_END)
        canvas.box(METAL5, x0, y0 - FRAME_END, x1, y0)
        canvas.box(METAL5, x0, y1, x1, y1 + FRAME_END)
        for channel in range(self.rows - 1):
            bottom, top = self.floor_span(channel)
            canvas.box(METAL5, x0, bottom, x1, top)

    def draw_top_tracks(self, canvas):
        """One topp and one topn track over every floor, each side's tracks joined on its frame."""
        x0, y0, x1, y1 = self.inner
        half = TOP_WIDTH / 2
        spines = {"topp": x0 - FRAME_SIDE + 1.0 + half, "topn": x1 + FRAME_SIDE - 1.0 - half}
        bottoms = [self.floor_span(channel)[0] + TOP_INSET for channel in range(self.rows - 1)]
        tops = [self.floor_span(channel)[1] - TOP_INSET for channel in range(self.rows - 1)]
        for bottom, top in zip(bottoms, tops):
            canvas.box(TOPMETAL1, spines["topp"] - half, bottom, self.plates[2], bottom + TOP_WIDTH)
            canvas.box(TOPMETAL1, self.plates[0], top - TOP_WIDTH, spines["topn"] + half, top)
        for net, low, high in (("topp", bottoms[0], bottoms[-1] + TOP_WIDTH),
                               ("topn", tops[0] - TOP_WIDTH, tops[-1])):
            spine = (spines[net] - half, low, spines[net] + half, high)
            canvas.box(TOPMETAL1, *spine)
            label(canvas, net, *spine)

    def draw_bottom_tracks(self, canvas):
        """Metal3 tracks under every floor, out under the right frame to one Metal2 spine a group."""
        x0, y0, x1, y1 = self.inner
        half = TRACK_WIDTH / 2
        last = self.rows - 2
        for net, x in zip(self.tracks, self.spine_x):
            spine = (x - half, self.track_y(0, net) - half - STUB_END,
                     x + half, self.track_y(last, net) + half + STUB_END)
            canvas.box("Metal2", *spine)
            canvas.port("Metal2", net, *spine)
            for channel in range(self.rows - 1):
                y = self.track_y(channel, net)
                canvas.box("Metal3", self.plates[0], y - half, x + half + STUB_END, y + half)
                canvas.via("Metal2", "Metal3", x, y)

        # vss guards each side of a bundle, so that the top-plate tracks see no track of the edge
        guard_x = x0 - TIE_INSET
        for channel in range(self.rows - 1):
            for slot in (0, len(self.tracks) + 1):
                y = self.slot_y(channel, slot)
                canvas.box("Metal3", guard_x - 0.3, y - half, x1 + FRAME_SIDE, y + half)
                canvas.box(METAL4, guard_x - PAD, y - 0.2, guard_x + PAD, y + 0.2)
                canvas.via("Metal3", "Metal5", guard_x, y)

    def draw_ring(self, canvas):
        """ptap ring round everything, its Metal1 stacked up to the Metal5 frame at the ends."""
        clearance = tech.RING_CLEARANCE
        outer = self.outer
        inner = (outer[0] - clearance, outer[1] - clearance, outer[2] + clearance, outer[3] + clearance)
        draw_ring(canvas, "p", inner)

        metal_y = (inner[1] - tech.PTAP_WIDTH / 2, inner[3] + tech.PTAP_WIDTH / 2)
        left, right = outer[0] + 1.0, self.inner[2] + FRAME_SIDE - 1.0
        count = max(2, int((right - left) // RING_TIE_PITCH) + 1)
        for index in range(count):
            x = tech.snap(left + index * (right - left) / (count - 1))
            canvas.box(METAL5, x - 0.5, metal_y[0] - 0.15, x + 0.5, outer[1] + 0.5)
            canvas.box(METAL5, x - 0.5, outer[3] - 0.5, x + 0.5, metal_y[1] + 0.15)
            for y in metal_y:
                canvas.via("Metal1", "Metal5", x, y)
                for layer in ("Metal2", "Metal3", METAL4):
                    canvas.box(layer, x - PAD, y - PAD, x + PAD, y + PAD)


def label(canvas, name, x0, y0, x1, y1):
    """Pin shape and text of a TopMetal1 port."""
    canvas.box(TOPMETAL1_PIN, x0, y0, x1, y1)
    x, y = (x0 + x1) / 2 + canvas.origin[0], (y0 + y1) / 2 + canvas.origin[1]
    text = db.Text(name, db.Trans(tech.dbu(x), tech.dbu(y)))
    canvas.cell.shapes(canvas.layer(TOPMETAL1_LABEL)).insert(text)


PRIMITIVE = CapArray
