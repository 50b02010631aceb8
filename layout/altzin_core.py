import os
import sys

# DEVICE SIZES (equal to cir/altzin_core.sp)
CHOP_N_W = 2.0           # um, one chopper NMOS
CHOP_P_W = 4.0           # um, one chopper PMOS
CHOP_L = 0.5             # um
PAIR_W = 96.0            # um, whole width of one input device
PAIR_L = 1.5             # um
PAIR_FINGERS = 12        # fingers of one input device
UNIT = 9.05              # um, side of a C_IN and C_FB unit
PFL_UNIT = 9.11          # um, side of a C_PFL unit; in 10 nm steps, so that the centred unit stays on grid
C_IN_UNITS = 32

# ARRAY FLOORPLAN
# Rows 0 to 8 from the bottom, columns 0 to 7, with a ring of dummies at row -1 and 9 and
# column -1 and 8. Each C_IN row belongs to one side. The pattern is mirrored about row 4
# with the sides exchanged, so that P and N rows each have their centroid on row 4. Row 4
# holds C_FB and C_PFL of both sides, placed point-symmetrically about the array centre.
# Top plates (TopMetal1) carry X, or OA on C_FB and C_PFL; bottom plates (Metal5) carry VG,
# or X on C_PFL. Dummies have both plates on VSS.
PITCH_X = UNIT + 2.5
PITCH_Y = UNIT + 4.75    # a TopMetal1 shield between rows, 1.64 um from the plates
ROW_SIDES = "PNNP" + "S" + "NPPN"
SPECIAL_ROW = ["dummy", "dummy", "pfl_p", "fb_n", "fb_p", "pfl_n", "dummy", "dummy"]
COLUMNS = 8

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
              "Metal5": (67, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
GRID = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
        "Metal5": "TopVia1", "TopMetal1": "TopVia2"}
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
# pad around a via, on the metal below and the metal above (0.4 um meets the minimum area)
VIA_PADS = {"Via1": (0.4, 0.4), "Via2": (0.4, 0.4), "Via3": (0.4, 0.4), "Via4": (0.4, 0.8),
            "TopVia1": (0.8, 2.0), "TopVia2": (2.0, 2.0)}


def load_kit():
    """The kit's PCell library, loaded as KLayout's autorun would."""
    import klayout.db as db
    if "SG13_dev" not in db.Library.library_names():
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
        sys.path.append(os.path.join(kit, "python"))
        sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
        import sg13g2_pycell_lib  # noqa: F401
    return db


db = load_kit()


def snap(value):
    """Onto the kit's 5 nm grid."""
    return round(value / GRID) * GRID


class Canvas:
    """Boxes in um on named layers of the top cell, optionally through a mirror about x = axis."""

    def __init__(self, layout, cell, mirror_axis=None, dx=0.0, dy=0.0):
        self.layout, self.cell = layout, cell
        self.mirror_axis, self.dx, self.dy = mirror_axis, dx, dy

    def x(self, x):
        x += self.dx
        return 2 * self.mirror_axis - x if self.mirror_axis is not None else x

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((snap(self.x(x1)), snap(self.x(x2))))
        shape = db.DBox(xa, snap(y1 + self.dy), xb, snap(y2 + self.dy))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, lower, x, y):
        """One via from metal `lower` to the metal above, with its pads."""
        via = VIAS[lower]
        upper = METALS[METALS.index(lower) + 1]
        below, above = VIA_PADS[via]
        self.centred(lower, x, y, below)
        self.centred(upper, x, y, above)
        self.centred(via, x, y, VIA_SIZE[via])

    def stack(self, lower, upper, x, y):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y)

    def pcell(self, name, params, x, y):
        """A kit PCell with its origin at local (x, y); mirrored cells are flipped in x."""
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        if self.mirror_axis is None:
            trans = db.DTrans(db.DTrans.R0, db.DVector(x + self.dx, y + self.dy))
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector(self.x(x), y + self.dy))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def label(self, metal, text, x, y):
        layer = self.layout.layer(*PIN_LAYERS[metal])
        self.cell.shapes(layer).insert(db.DText(text, snap(self.x(x)), snap(y + self.dy)))


def metal_boxes(cell, layer):
    """Boxes of one layer in a PCell, sorted left to right."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


# CAPACITOR ARRAY

def unit_kind(column, row):
    if column < 0 or column >= COLUMNS or row < 0 or row >= len(ROW_SIDES):
        return "dummy"
    side = ROW_SIDES[row]
    if side == "S":
        return SPECIAL_ROW[column]
    return "in_p" if side == "P" else "in_n"


def unit_origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def unit_centre(column, row):
    x, y = unit_origin(column, row)
    return x + UNIT / 2, y + UNIT / 2


ARRAY_CENTRE_X = (-PITCH_X + COLUMNS * PITCH_X + UNIT) / 2
ARRAY_TOP = len(ROW_SIDES) * PITCH_Y + UNIT + 0.6        # Metal5 edge of the top ring
ARRAY_BOTTOM = -PITCH_Y - 0.6
RING_LEFT = -PITCH_X - 0.6

STRAP_TM1 = 2.0
STRAP_M5 = 1.0
SHIELD_TM1 = 1.64
# The plate straps of a row are kept apart in y, so that X does not run over VG in the gaps.
TM1_ROW_Y = 2.0
M5_ROW_Y = -2.5

# trunks on the left for side P; side N mirrors them on the right
X_TRUNK = RING_LEFT - 3.0          # TopMetal1
VG_TRUNK = RING_LEFT - 8.8         # Metal5
TRACKS = {"low": 2.0, "high": UNIT - 2.0}  # Metal4 tracks under row 4, above its unit origin
OA_EDGE = RING_LEFT - 13.0          # where the OA nets end in port labels


def draw_array(canvas):
    counts = {}
    for row in range(-1, len(ROW_SIDES) + 1):
        for column in range(-1, COLUMNS + 1):
            kind = unit_kind(column, row)
            counts[kind] = counts.get(kind, 0) + 1
            x, y = unit_origin(column, row)
            side = PFL_UNIT if kind.startswith("pfl") else UNIT
            shift = (side - UNIT) / 2      # the larger C_PFL unit keeps the common centre
            canvas.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x - shift, y - shift)
    assert counts["in_p"] == C_IN_UNITS and counts["in_n"] == C_IN_UNITS, counts

    # ring of dummies, both plates on VSS
    for row in (-1, len(ROW_SIDES)):
        x1, y = unit_centre(-1, row)
        x2, _ = unit_centre(COLUMNS, row)
        canvas.hline("TopMetal1", x1, x2, y, STRAP_TM1)
        canvas.hline("Metal5", x1, x2, y, STRAP_M5)
    for column in (-1, COLUMNS):
        x, y1 = unit_centre(column, -1)
        _, y2 = unit_centre(column, len(ROW_SIDES))
        canvas.vline("TopMetal1", x, y1, y2, STRAP_TM1)
        canvas.vline("Metal5", x, y1, y2, STRAP_M5)
        for row in range(-1, len(ROW_SIDES)):
            canvas.centred("TopVia1", x, (row + 1) * PITCH_Y - (PITCH_Y - UNIT) / 2, 0.42)

    # C_IN rows: top plates joined in TopMetal1, bottom plates in Metal5
    for row, side in enumerate(ROW_SIDES):
        if side == "S":
            continue
        x1, y = unit_centre(0, row)
        x2, _ = unit_centre(COLUMNS - 1, row)
        canvas.hline("TopMetal1", x1, x2, y + TM1_ROW_Y, STRAP_TM1)
        canvas.hline("Metal5", x1, x2, y + M5_ROW_Y, STRAP_M5)

    # row 4: dummies joined to the ring, C_FB and C_PFL tops joined in pairs
    special = ROW_SIDES.index("S")
    _, y = unit_centre(0, special)
    for first, last in ((-1, 1), (6, COLUMNS)):
        canvas.hline("TopMetal1", unit_centre(first, special)[0], unit_centre(last, special)[0], y, STRAP_TM1)
        canvas.hline("Metal5", unit_centre(first, special)[0], unit_centre(last, special)[0], y, STRAP_M5)
    for first, last in ((2, 3), (4, 5)):
        canvas.hline("TopMetal1", unit_centre(first, special)[0], unit_centre(last, special)[0], y, STRAP_TM1)

    # VSS shields between row 4 and its neighbours. In TopMetal1 they stand only in front
    # of the OA plates of the neighbour's own side; the other side's OA plates face the
    # X row openly, which adds to C_o and lowers C_res.
    for gap_row, guarded in ((special - 1, ("fb_p", "pfl_n")), (special, ("fb_n", "pfl_p"))):
        y_gap = (gap_row + 1) * PITCH_Y - (PITCH_Y - UNIT) / 2
        canvas.hline("Metal5", unit_centre(-1, 0)[0], unit_centre(COLUMNS, 0)[0], y_gap, STRAP_M5)
        columns = [SPECIAL_ROW.index(kind) for kind in guarded]
        x1 = unit_origin(min(columns), 0)[0] - 1.0
        x2 = unit_origin(max(columns), 0)[0] + UNIT + 1.0
        canvas.hline("TopMetal1", x1, x2, y_gap, SHIELD_TM1)
        for index in range(4):
            canvas.centred("TopVia1", x1 + 1.0 + index * (x2 - x1 - 2.0) / 3, y_gap, 0.42)


def draw_side(canvas, side):
    """Row stubs, row-4 connections and OA exit of one side, in the coordinates of side P.

    Side N is drawn through a mirror about the array's centre line, which maps its
    columns onto those of side P. Row 4 is laid out point-symmetrically, so side N uses
    the other Metal4 track for each of its nets.
    """
    special = ROW_SIDES.index("S")
    ends = []

    # C_IN rows: TopMetal2 from the end plate to the X trunk, Metal4 from the end plate to the VG trunk
    for row in (row for row, row_side in enumerate(ROW_SIDES) if row_side == side):
        _, y = unit_centre(0, row)
        x_via = unit_origin(0, row)[0] + 2.0
        y_x, y_vg = y + TM1_ROW_Y, y + M5_ROW_Y
        canvas.via("TopMetal1", x_via, y_x)
        canvas.hline("TopMetal2", x_via, X_TRUNK, y_x, 2.0)
        canvas.via("TopMetal1", X_TRUNK, y_x)
        canvas.via("Metal4", x_via, y_vg)
        canvas.hline("Metal4", x_via, VG_TRUNK, y_vg, 0.5)
        canvas.via("Metal4", VG_TRUNK, y_vg)
        ends += [y_x, y_vg]

    # row 4: C_PFL bottom plate to X, C_FB bottom plate to VG, in Metal4 under the row
    _, y_origin = unit_origin(0, special)
    y_x = y_origin + (TRACKS["high"] if side == "P" else UNIT - TRACKS["high"])
    y_vg = y_origin + (TRACKS["low"] if side == "P" else UNIT - TRACKS["low"])
    x_pfl, y_row = unit_centre(SPECIAL_ROW.index("pfl_p"), special)
    x_fb, _ = unit_centre(SPECIAL_ROW.index("fb_p"), special)
    canvas.via("Metal4", x_pfl, y_x)
    canvas.hline("Metal4", x_pfl, X_TRUNK, y_x, 0.5)
    canvas.stack("Metal4", "TopMetal1", X_TRUNK, y_x)
    canvas.via("Metal4", x_fb, y_vg)
    canvas.hline("Metal4", x_fb, VG_TRUNK, y_vg, 0.5)
    canvas.via("Metal4", VG_TRUNK, y_vg)
    ends += [y_x, y_vg]

    # OA of the other side leaves from the C_PFL top plate, over the dummies
    oa_net = "OAN" if side == "P" else "OAP"
    x_via = unit_origin(SPECIAL_ROW.index("pfl_p"), special)[0] + 2.0
    canvas.via("TopMetal1", x_via, y_row)
    canvas.hline("TopMetal2", x_via, OA_EDGE, y_row, 2.0)
    canvas.label("TopMetal2", oa_net, OA_EDGE, y_row)
    return min(ends), max(ends)


# INPUT CHOPPER
# One half a side, above the top corner of the ring next to its X trunk. Each half is
# an NMOS and a PMOS of two fingers whose middle diffusion is X, so that X has a single
# shared diffusion in each device.

CHOP_X = RING_LEFT + 0.2
CHOP_Y = ARRAY_TOP + 2.0
CHOP_PMOS_X = 3.2
CHOP_LINES = {"outer_left": 2.3, "x": 3.0, "outer_right": 3.7}   # Metal2 joining NMOS and PMOS
CLOCK_BUSES = {"PH1": 6.0, "PH2": 6.8, "PH1B": 7.6, "PH2B": 8.4}  # Metal3, above CHOP_Y
SIGNAL_BUSES = {"INP": 9.6, "INN": 10.8, "VDD": 12.0}             # Metal5, above CHOP_Y
LEFT_EDGE = OA_EDGE
RIGHT_EDGE = 2 * ARRAY_CENTRE_X - OA_EDGE


def gate_contact(canvas, x_centre, y_top, length):
    """Poly pad, contact and Metal1 pad above a gate whose diffusion ends at y_top."""
    canvas.box("GatPoly", x_centre - length / 2, y_top - 0.1, x_centre + length / 2, y_top + 0.6)
    count = max(1, int((length - 0.3) / 0.6) + 1)
    first = x_centre - (count - 1) * 0.3
    for index in range(count):
        canvas.centred("Cont", first + index * 0.6, y_top + 0.38, 0.16)
    width = max(0.3, (count - 1) * 0.6 + 0.3)
    canvas.box("Metal1", x_centre - width / 2, y_top + 0.23, x_centre + width / 2, y_top + 0.53)


def draw_chopper_half(canvas, outer_left, outer_right):
    """outer_left and outer_right are the input nets on the first and last diffusion."""
    nmos = canvas.pcell("nmos", {"w": f"{2 * CHOP_N_W}u", "l": f"{CHOP_L}u", "ng": 2}, 0, 2.0)
    pmos = canvas.pcell("pmos", {"w": f"{2 * CHOP_P_W}u", "l": f"{CHOP_L}u", "ng": 2}, CHOP_PMOS_X, 0)
    n_strips = [box.center().x for box in metal_boxes(nmos, "Metal1")]
    p_strips = [CHOP_PMOS_X + box.center().x for box in metal_boxes(pmos, "Metal1")]
    n_gates = [box.center().x for box in metal_boxes(nmos, "GatPoly")]
    p_gates = [CHOP_PMOS_X + box.center().x for box in metal_boxes(pmos, "GatPoly")]
    assert len(n_strips) == len(p_strips) == 3 and len(n_gates) == len(p_gates) == 2

    # wells and taps
    canvas.box("NWell", CHOP_PMOS_X - 0.54, -0.6, 8.0, 4.7)
    canvas.pcell("ntap1", {"w": "1u", "l": "2.5u"}, 6.2, 0.75)
    canvas.pcell("ptap1", {"w": "2.3u", "l": "0.5u"}, -0.27, 0.9)

    # diffusions joined in Metal2
    for strip, line in enumerate(("outer_left", "x", "outer_right")):
        y = CHOP_LINES[line]
        for x in (n_strips[strip], p_strips[strip]):
            canvas.via("Metal1", x, y)
        x_end = {"outer_left": p_strips[0], "x": p_strips[1], "outer_right": 5.7}[line]
        x_start = -3.2 if line == "x" else n_strips[strip]
        canvas.hline("Metal2", x_start, x_end, y, 0.4)

    # X up to its trunk
    canvas.stack("Metal2", "TopMetal1", -3.2, CHOP_LINES["x"])

    # gates up to the clock buses
    for gates, top, names in ((n_gates, 4.0, ("PH1", "PH2")), (p_gates, 4.0, ("PH1B", "PH2B"))):
        for x, name in zip(gates, names):
            gate_contact(canvas, x, top, CHOP_L)
            canvas.via("Metal1", x, top + 0.38)
            canvas.vline("Metal2", x, top + 0.38, CLOCK_BUSES[name], 0.29)
            canvas.via("Metal2", x, CLOCK_BUSES[name])

    # inputs and supply up to their buses
    for x, y, net, lower in ((2.6, CHOP_LINES["outer_left"], outer_left, "Metal2"),
                             (5.7, CHOP_LINES["outer_right"], outer_right, "Metal2"),
                             (6.7, 2.0, "VDD", "Metal1")):
        canvas.stack(lower, "Metal4", x, y)
        canvas.vline("Metal4", x, y, SIGNAL_BUSES[net], 0.4)
        canvas.via("Metal4", x, SIGNAL_BUSES[net])

    # VSS from the substrate tap down to the ring
    canvas.stack("Metal1", "Metal5", 1.0, 1.15)
    canvas.vline("Metal5", 1.0, 1.15, ARRAY_TOP - 1.0 - CHOP_Y, 0.8)


# INPUT PAIR
# One PMOS of 26 fingers: a dummy at each end and twelve two-finger units that share
# their drain, in the order ABBA ABBA ABBA (A = xpinp, B = xpinn).

PAIR_FINGERS_DRAWN = 2 * PAIR_FINGERS + 2
PAIR_UNITS = "ABBAABBAABBA"
PAIR_FINGER = PAIR_W / PAIR_FINGERS
PAIR_Y = ARRAY_BOTTOM - 5.9 - PAIR_FINGER
GATE_BUSES = {"A": PAIR_FINGER + 1.7, "B": PAIR_FINGER + 2.7}    # Metal2, above the pair's origin
DRAIN_BUSES = {"A": -3.0, "B": -3.8}       # Metal3
PAIR_NETS = {"A": "D1P", "B": "D1N"}      # drains; the gates reach VGP and VGN through the trunks


def draw_pair(canvas):
    finger = PAIR_FINGER
    assert len(PAIR_UNITS) == PAIR_FINGERS and PAIR_UNITS.count("A") * 2 == PAIR_FINGERS
    params = {"w": f"{finger * PAIR_FINGERS_DRAWN:g}u", "l": f"{PAIR_L}u", "ng": PAIR_FINGERS_DRAWN}
    probe = canvas.layout.create_cell("pmos", "SG13_dev", {key: str(value) for key, value in params.items()})
    width = max(box.right for box in metal_boxes(probe, "Activ"))
    x0 = ARRAY_CENTRE_X - width / 2
    local = Canvas(canvas.layout, canvas.cell, dx=x0, dy=PAIR_Y)
    pmos = local.pcell("pmos", params, 0, 0)
    strips = [box.center().x for box in metal_boxes(pmos, "Metal1")]
    gates = [box.center().x for box in metal_boxes(pmos, "GatPoly")]
    assert len(strips) == PAIR_FINGERS_DRAWN + 1 and len(gates) == PAIR_FINGERS_DRAWN

    # well, and the well tap along the whole row (it is TAIL)
    local.box("NWell", -0.8, -2.9, width + 0.8, finger + 0.9)
    local.pcell("ntap1", {"w": f"{width:g}u", "l": "1u"}, 0, -2.3)

    owner = ["dummy"] + [side for side in PAIR_UNITS for _ in range(2)] + ["dummy"]
    for index, x in enumerate(gates):
        gate_contact(local, x, finger, PAIR_L)
        side = owner[index]
        if side == "dummy":
            continue
        y_bus = GATE_BUSES[side]
        local.vline("Metal1", x, finger + 0.4, y_bus, 0.6)
        local.via("Metal1", x, y_bus)

    # dummy gates tied to the outer diffusions, which are TAIL
    for strip, gate in ((0, 0), (len(strips) - 1, len(gates) - 1)):
        local.box("Metal1", min(strips[strip], gates[gate]) - 0.08, finger - 0.1,
                  max(strips[strip], gates[gate]) + 0.08, finger + 0.53)

    for index, x in enumerate(strips):
        if index % 2 == 0 and 0 < index < len(strips) - 1:
            side = owner[index]          # drain between fingers index - 1 and index
            local.via("Metal1", x, 0.35)
            local.vline("Metal2", x, 0.35, DRAIN_BUSES[side], 0.29)
            local.via("Metal2", x, DRAIN_BUSES[side])
        else:
            local.vline("Metal1", x, -1.5, 0.0, 0.16)

    for side in "AB":
        drain_net = PAIR_NETS[side]
        xs = [x for x, owner_side in zip(gates, owner) if owner_side == side]
        drains = [x for index, x in enumerate(strips) if index % 2 == 0 and 0 < index < len(strips) - 1
                  and owner[index] == side]
        local.hline("Metal3", min(drains), max(drains), DRAIN_BUSES[side], 0.4)
        label_x = min(drains) if side == "A" else max(drains)
        local.label("Metal3", drain_net, label_x, DRAIN_BUSES[side])
        trunk = VG_TRUNK - x0 if side == "A" else 2 * ARRAY_CENTRE_X - VG_TRUNK - x0
        local.hline("Metal2", trunk, max(xs) if side == "A" else min(xs), GATE_BUSES[side], 0.4)
        local.stack("Metal2", "Metal5", trunk, GATE_BUSES[side])
    local.label("Metal1", "TAIL", width / 2, -1.8)
    return PAIR_Y + GATE_BUSES["A"], PAIR_Y + GATE_BUSES["B"]


# TOP LEVEL

def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("altzin_core")
    plain = Canvas(layout, top)
    mirrored = Canvas(layout, top, mirror_axis=ARRAY_CENTRE_X)

    draw_array(plain)
    y_bus_p, y_bus_n = draw_pair(plain)
    for canvas, side, vg_net, y_bus in ((plain, "P", "VGP", y_bus_p), (mirrored, "N", "VGN", y_bus_n)):
        low, high = draw_side(canvas, side)
        canvas.vline("TopMetal1", X_TRUNK, low, CHOP_Y + CHOP_LINES["x"], 2.0)
        canvas.vline("Metal5", VG_TRUNK, high, y_bus, 1.0)
        canvas.label("Metal5", vg_net, VG_TRUNK, (high + y_bus) / 2)

    # chopper halves: side N has its inputs exchanged
    for canvas, left, right in ((plain, "INP", "INN"), (mirrored, "INN", "INP")):
        half = Canvas(layout, top, mirror_axis=canvas.mirror_axis, dx=CHOP_X, dy=CHOP_Y)
        draw_chopper_half(half, left, right)

    for buses, metal in ((CLOCK_BUSES, "Metal3"), (SIGNAL_BUSES, "Metal5")):
        for name, y in buses.items():
            plain.hline(metal, LEFT_EDGE, RIGHT_EDGE, CHOP_Y + y, 0.4)
            plain.label(metal, name, LEFT_EDGE, CHOP_Y + y)
    x_vss, y_vss = unit_centre(-1, -1)
    plain.label("TopMetal1", "VSS", x_vss, y_vss)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/altzin_core.gds")
