# Capacitor array layout

import argparse
import struct
import zlib
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
LABEL_LAYERS = {name: (LAYERS[name][0], 25) for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}

# Via cuts: metal below, metal above, side, enclosure below and above
VIAS = {
    "Via2": ("Metal2", "Metal3", 0.19, 0.05, 0.05),
    "Via3": ("Metal3", "Metal4", 0.19, 0.05, 0.05),
    "Via4": ("Metal4", "Metal5", 0.19, 0.05, 0.05),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.1, 0.42),
    "TopVia2": ("TopMetal1", "TopMetal2", 0.9, 0.5, 0.5),
}
MIN_WIDTH = {"Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64, "TopMetal2": 2.0}
WIRE = 0.2
PAD = 0.38

# Unit cells, in um. With 1.5 fF/um2 and 40 aF/um of edge (cap_cmim), a
# 2.775 um square gives 12.00 fF and 1.14 x 1.625 um gives 3.00 fF. Columns
# are counted from the flying capacitor outward, and a cell's place in its
# column (u) from the column's outer edge.
QUAD_SIDE = 2.775
QUAD_U = 0.75
SMALL_WIDTH = 1.14
SMALL_LENGTH = 1.625
SMALL_U = 1.565
CENTRE_U = 2.135
PITCH_X = 4.275
ENCLOSURE = 0.6
PLATE = QUAD_SIDE + 2 * ENCLOSURE

# A plate reaches 1.05 um past its MIM where a Via4 lands, which keeps the via
# 0.81 um from the MIM as Magic's rules for the kit ask
TAB = 1.05
VIA4_CLEAR = 0.81

# TopMetal1 strip over the top plates of a row, and the Vmims, above the MIM's
# lower edge. A strip also couples to the plates of the rows beside it, and the
# outermost row has a full row beside it on one side only, so its strip is
# widened to give its cells the same coupling to X as every other cell.
STRIP = (0.565, 2.21)
OUTER_STRIP_WIDEN = 0.15
VMIM = (1.175, 1.595)

# Rows of one quadrant from the band outward. The cells of one bit in a row
# share one plate, and a VSS shield on Metal5 lies between rows, so that plates
# of different bits never face each other.
ROWS = ["mixed", 9, 8, 9, 7, 9, 8, 9]
SHIELD = 0.2
ROW_GAP = 0.5

# Paired small bits in the row next to the band, columns 1 to 8. Each bit's
# cells move outward into the tap gap by its shift, so that the plates of
# different bits in this row stay 1 um apart or more.
MIXED = "24556666"
MIXED_SHIFT = {"2": 0.0, "4": 0.7, "5": 1.4, "6": 2.1}
MIXED_GAP = 1.5

# Bits with one cell a side, in columns 1 to 3 of the outermost row of the
# upper quadrants, and their tracks to the port edge above that row (layer,
# height over the plates)
UNPAIRED = "310"
UNPAIRED_TRACKS = {"0": ("Metal2", 1.2), "1": ("Metal3", 2.5), "3": ("Metal4", 3.8)}
UNPAIRED_ZONE = 5.0

# Flying capacitor pieces, 0.5 pF each, two a quadrant, as tall as the rows
CS_WIDTH = 15.245
CS_LENGTH = 21.735
GAP_MIDDLE = 8.0
CS_MARGIN_CORE = 1.6
CS_MARGIN_INNER = ENCLOSURE
CS_INNER = GAP_MIDDLE / 2
CS_HALF = CS_INNER + CS_MARGIN_INNER + CS_WIDTH + CS_MARGIN_CORE
CORE_START = CS_HALF + 2.0
TAP_GAP = 2.15
RING_INNER = CORE_START + 8 * PITCH_X + TAP_GAP
RING_OUTER = RING_INNER + PITCH_X

# Band between the upper and lower quadrants. Each paired small bit has a lane
# on Metal4 at its height above the centre, in the upper half where the lane
# comes from the port, and at the mirrored height below. VSS shields on Metal4
# lie between the lanes, strapped to the ring columns. Outside the ring the
# lanes and shields change to Metal5 to cross the trunks. A shield at the
# centre parts the p and n lanes of bit 2 only where both run, because it adds
# to bit 2's load wherever it lies.
LANES = {2: 2.2, 4: 6.6, 5: 11.0, 6: 15.4}
BAND_SHIELDS = [4.4, 8.8, 13.2]
CENTRE_SHIELD = (6.6, CORE_START + 2.5)
BAND_HALF = 16.6

# The flying capacitors keep 4 um above the top lane, so that no lane runs
# along the edge of an X plate
CS_BOTTOM = 19.4

# Crossing of the p and n lanes between the flying capacitors. A p lane drops
# straight through at CROSS_P. An n lane drops to a Metal2 detour at
# CROSS_N[0], runs past every p drop, and drops the rest of the way at
# CROSS_N[1], so both sides have the same length.
CROSS_P = {2: -2.7, 6: -0.9, 5: 0.9, 4: 2.7}
CROSS_N = {2: (6.0, -6.0), 4: (7.4, -7.4), 5: (8.8, -8.8), 6: (10.2, -10.2)}
DETOURS = {2: -1.1, 4: 5.5, 5: 9.9, 6: 14.3}

# Crossings of X and Y at the centre. XP drops through the band left of the p
# drops and turns right under it. XN drops left of the n drops, and comes from
# the inner edge of its upper plate over the band on TopMetal2. Each lane then
# crosses its own X once. An entry gives the inner and outer edge of a
# vertical, the height of the horizontal, and for XN where it leaves its plate.
X_P = (4.2, 5.0, -16.9)
X_N = (11.6, 12.3, 17.4, 5.6)
Y_N = (13.7, 15.34, -9.9)
Y_P = (17.2, 18.84, 8.0)

# Bits 9 to 7 go round the array on trunks outside the ring and lanes under the
# bottom ring. Neighbouring trunks and lanes alternate between two layers, and
# the trunks on one layer pair a long trunk (from an upper quadrant, past the
# band) with a short one, so no two long trunks run side by side on one layer.
BIG = [9, 8, 7]
TRUNKS = [("upper", 9), ("lower", 9), ("lower", 8), ("upper", 8), ("upper", 7), ("lower", 7)]
TRUNK_PITCH = 2.5
TRUNK_LAYERS = ["Metal2", "Metal4"]
LANE_PITCH = 4.0
LANE_LAYERS = ["Metal5", "Metal3"]
TRUNK_START = RING_OUTER + 1.0
EDGE = TRUNK_START + 5 * TRUNK_PITCH + 1.0
METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def dbu(value):
    """Return a length in nm, checked against the 5 nm grid."""
    nm = round(value * 1000)
    if nm % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return nm


def snap(value):
    return round(value / 0.005) * 0.005


def net_of(side, bit):
    if bit == 0:
        return "B0P" if side == "p" else "DN"
    return f"B{side.upper()}{bit}"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cap_array")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*number) for name, number in LABEL_LAYERS.items()}
        self.mims = 0

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))
        if layer == "MIM":
            self.mims += 1

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def via(self, cut, x, y):
        """Place one cut with a square landing on the metal below and above.

        Landings are at least 0.38 um square, so that one alone in a stack
        still has the minimum metal area.
        """
        lower, upper, side, below, above = VIAS[cut]
        self.box(cut, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
        for metal, enclosure in ((lower, below), (upper, above)):
            half = max(side / 2 + enclosure, MIN_WIDTH[metal] / 2, PAD / 2)
            self.box(metal, x - half, y - half, x + half, y + half)

    def connect(self, x, y, first, second):
        """Stack vias at one point between two metals."""
        low, high = sorted((METALS.index(first), METALS.index(second)))
        for cut, (below, above, *_) in VIAS.items():
            if low <= METALS.index(below) and METALS.index(above) <= high:
                self.via(cut, x, y)

    def wire(self, layer, x0, y0, x1, y1, width=WIRE):
        """Draw a horizontal or vertical wire between two centre points, with square ends."""
        half = width / 2
        if y0 == y1:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y1 + half)
        elif x0 == x1:
            self.box(layer, x0 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half)
        else:
            raise ValueError("wires run horizontally or vertically")

    def merge(self):
        """Merge touching shapes of each layer but MIM, whose rectangles are the devices."""
        for layer in self.index.values():
            if layer == self.index["MIM"]:
                continue
            region = db.Region(self.top.shapes(layer))
            region.merge()
            self.top.shapes(layer).clear()
            self.top.shapes(layer).insert(region)


class Quadrant:
    """One quadrant, drawn in distances from the array's axes (sx and sy give the signs)."""

    def __init__(self, drawing, sx, sy):
        self.drawing = drawing
        self.sx = sx
        self.sy = sy
        self.side = "p" if sx * sy < 0 else "n"

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, self.sx * x0, self.sy * y0, self.sx * x1, self.sy * y1)

    def via(self, cut, x, y):
        self.drawing.via(cut, self.sx * x, self.sy * y)

    def connect(self, x, y, first, second):
        self.drawing.connect(self.sx * x, self.sy * y, first, second)

    def wire(self, layer, x0, y0, x1, y1, width=WIRE):
        self.drawing.wire(layer, self.sx * x0, self.sy * y0, self.sx * x1, self.sy * y1, width)

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, self.sx * x, self.sy * y)


def quadrants(drawing):
    return [Quadrant(drawing, sx, sy) for sy in (1, -1) for sx in (-1, 1)]


def column_outer(column, shift=0.0):
    return CORE_START + column * PITCH_X + shift


def row_stack():
    """Plate bottoms of the rows of a quadrant, the unpaired row last, and the shields below each."""
    rows, shields = [], [BAND_HALF]
    bottom = BAND_HALF + SHIELD + MIXED_GAP
    for bit in ROWS:
        rows.append((bit, bottom))
        gap = MIXED_GAP if bit == "mixed" else ROW_GAP
        shields.append(bottom + PLATE + gap)
        bottom += PLATE + gap + SHIELD + ROW_GAP
    rows.append(("unpaired", bottom))
    return rows, shields


ROW_BOTTOMS, ROW_SHIELDS = row_stack()
PLATE_TOP = ROW_BOTTOMS[-1][1] + PLATE
RING_BOTTOM = PLATE_TOP + UNPAIRED_ZONE
RING_TOP = RING_BOTTOM + PLATE
LANE_TOP = RING_TOP + 1.0


def cells_of(kind):
    """Cells of a row, column 1 first, as (column, bit, small, shift)."""
    if kind == "mixed":
        return [(index + 1, int(cell), cell == "2", MIXED_SHIFT[cell]) for index, cell in enumerate(MIXED)]
    if kind == "unpaired":
        return [(index + 1, int(cell), cell in "10", 0.0) for index, cell in enumerate(UNPAIRED)]
    return [(column, kind, False, 0.0) for column in range(1, 9)]


def mim_x(column, small, shift):
    """Inner and outer edge of a cell's MIM."""
    outer = column_outer(column, shift)
    if small:
        return outer - SMALL_U - SMALL_WIDTH, outer - SMALL_U
    return outer - QUAD_U - QUAD_SIDE, outer - QUAD_U


def mim_y(bottom, small):
    """Lower and upper edge of a cell's MIM in a row whose plate starts at bottom."""
    lower = bottom + ENCLOSURE
    if small:
        lower += (QUAD_SIDE - SMALL_LENGTH) / 2
        return lower, lower + SMALL_LENGTH
    return lower, lower + QUAD_SIDE


def draw_row(quadrant, kind, bottom):
    """Draw a row's plates, MIMs and strip, and return its cells grouped by bit."""
    cells = cells_of(kind)
    mim_bottom = bottom + ENCLOSURE
    groups = {}
    for column, bit, small, shift in cells:
        groups.setdefault(bit, []).append((column, small, shift))

    # Draw one plate a bit, with its MIMs and Vmims
    for members in groups.values():
        edges = [mim_x(column, small, shift) for column, small, shift in members]
        small = members[0][1]
        low, high = mim_y(bottom, small)
        quadrant.box("Metal5", edges[0][0] - ENCLOSURE, low - ENCLOSURE, edges[-1][1] + ENCLOSURE, high + ENCLOSURE)
        for inner, outer in edges:
            quadrant.box("MIM", inner, low, outer, high)
            if small:
                centre = (inner + outer) / 2
                quadrant.box("Vmim", centre - 0.21, mim_bottom + VMIM[0], centre + 0.21, mim_bottom + VMIM[1])
            else:
                for u in (0.545, 1.805):
                    quadrant.box("Vmim", inner + u, mim_bottom + VMIM[0], inner + u + 0.42, mim_bottom + VMIM[1])

    # Join the top plates with a TopMetal1 strip from the outermost cell
    outermost, innermost = cells[-1], cells[0]
    end = mim_x(outermost[0], outermost[2], outermost[3])[1] + (0.06 if outermost[2] else ENCLOSURE)
    widen = OUTER_STRIP_WIDEN if (kind, bottom) == ROW_BOTTOMS[len(ROWS) - 1] else 0.0
    strip_bottom, strip_top = mim_bottom + STRIP[0] - widen, mim_bottom + STRIP[1] + widen

    # End the mixed row's strip over bit 2 and take it up to the next row's
    # strip over the outermost MIM, because a strip that passes over a 1-unit
    # cell gives it 0.09 fF more than one that ends there
    if kind == "mixed":
        quadrant.box("TopMetal1", end, strip_bottom, mim_x(innermost[0], innermost[2], innermost[3])[0] - 0.06, strip_top)
        jumper = mim_x(outermost[0], outermost[2], outermost[3])[0]
        next_strip = ROW_BOTTOMS[1][1] + ENCLOSURE + STRIP[1]
        quadrant.box("TopMetal1", jumper, strip_bottom, jumper + 1.645, next_strip)
        return groups

    # Land the strip on the flying capacitor's X plate
    quadrant.box("TopMetal1", end, strip_bottom, CS_HALF - 0.94, strip_top)
    via_y = snap((strip_bottom + strip_top) / 2 - 0.21)
    quadrant.box("TopVia1", CS_HALF - 0.52, via_y, CS_HALF - 0.1, via_y + 0.42)
    return groups


def tab(quadrant, members, bottom, direction):
    """Extend a bit's plate past one MIM, put a Via4 there and return the via's centre.

    The tab is at the outer end of the row ("out"), under the innermost cell
    at its end away from the neighbouring bit ("down" to the band), or over
    the innermost cell ("up" to the unpaired tracks).
    """
    column, small, shift = members[-1] if direction == "out" else members[0]
    inner, outer = mim_x(column, small, shift)
    low, high = mim_y(bottom, small)
    reach = VIA4_CLEAR + 0.095
    if direction == "out":
        x, y = outer + reach, snap(low + QUAD_SIDE / 2)
        quadrant.box("Metal5", outer, y - 0.35, outer + TAB, y + 0.35)
    elif direction == "down":
        x, y = (inner + 0.35 if small else outer - 0.35), low - reach
        quadrant.box("Metal5", x - 0.35, low - TAB, x + 0.35, low)
    else:
        x, y = column_outer(column, shift) - CENTRE_U, high + reach
        quadrant.box("Metal5", x - 0.35, high, x + 0.35, high + TAB)
    quadrant.via("Via4", x, y)
    return x, y


def draw_shields(drawing):
    """Metal5 VSS shields between rows, joined to the ring columns.

    The mixed and the unpaired row, whose bits have one cell in a row, also
    get a shield across their inner end, because a cell next to the flying
    capacitor's X plate would gain 0.1 fF that the bit's other cells lack.
    """
    inner = CS_HALF + 0.8
    for sy in (1, -1):
        for sx in (-1, 1):
            for y in ROW_SHIELDS:
                drawing.box("Metal5", sx * inner, sy * y, sx * (RING_INNER + 0.15), sy * (y + SHIELD))
            drawing.box("Metal5", sx * inner, sy * ROW_SHIELDS[0], sx * (inner + SHIELD), sy * (ROW_SHIELDS[1] + SHIELD))
            if sy > 0:
                drawing.box("Metal5", sx * inner, ROW_SHIELDS[-1], sx * (inner + SHIELD), PLATE_TOP + ROW_GAP)


def draw_ring(drawing):
    """Dummies round the array, tied to VSS through their Metal5 and TopMetal1 bands."""
    mim_outer, mim_inner = RING_OUTER - 0.75, RING_INNER + 0.75
    column_low = BAND_HALF
    for sx in (-1, 1):
        for sy in (1, -1):
            # Columns, open across the band
            drawing.box("Metal5", sx * (RING_OUTER - 0.15), sy * column_low, sx * (RING_INNER + 0.15), sy * RING_TOP)
            drawing.box("TopMetal1", sx * (mim_outer - 0.375), sy * (column_low + 2.0), sx * (RING_INNER + 1.49), sy * (RING_TOP - ENCLOSURE - 0.5))
            pieces = 5
            low, high = column_low + 1.5, RING_TOP - ENCLOSURE
            step = snap((high - low + 0.6) / pieces)
            for index in range(pieces):
                bottom = low + index * step
                top = high if index == pieces - 1 else bottom + step - 0.6
                drawing.box("MIM", sx * mim_outer, sy * bottom, sx * mim_inner, sy * top)
                draw_vmims(drawing, sx * (mim_outer - 1.205), sy, bottom, top)

            # Top and bottom rows
            drawing.box("Metal5", sx * (RING_OUTER - 0.15), sy * RING_BOTTOM, 0, sy * RING_TOP)
            mim_low, mim_high = RING_BOTTOM + ENCLOSURE, RING_TOP - ENCLOSURE
            drawing.box("TopMetal1", sx * (mim_outer - 0.375), sy * (mim_low + 0.5), 0, sy * (mim_high - 0.5))
            spans = [(column_outer(column) - 0.75, column_outer(column - 2) + 0.75) for column in (8, 6, 4, 2)]
            spans.append((CORE_START - 0.75, 0.75))
            for outer, inner in spans:
                drawing.box("MIM", sx * outer, sy * mim_low, sx * inner, sy * mim_high)
                draw_vmims_across(drawing, sx * outer, sx * inner, sy * (mim_low + 0.5), sy * (mim_high - 0.5))

            # Ties between the bands, in the gaps between dummies, centred in
            # the TopMetal1 band, which is 1.775 um tall and so encloses a
            # TopVia1 by the kit's 0.42 um only near its middle
            via_y = snap((mim_low + mim_high) / 2 - 0.21)
            for boundary in (6, 4, 2):
                gap = column_outer(boundary)
                drawing.box("TopVia1", sx * (gap - 0.21), sy * via_y, sx * (gap + 0.21), sy * (via_y + 0.42))


def draw_vmims(drawing, x, sy, bottom, top):
    """Vmims up a column dummy, 2.1 um apart, inside the TopMetal1 band."""
    y = bottom + 0.5
    while y + 0.42 <= top - 0.92 + 1e-9:
        y0 = snap(y)
        drawing.box("Vmim", x - 0.21, sy * y0, x + 0.21, sy * (y0 + 0.42))
        y += 2.1


def draw_vmims_across(drawing, x0, x1, y0, y1):
    """Vmims along a row dummy, 2.1 um apart, at the middle of its TopMetal1 band."""
    left, right = sorted((x0, x1))
    low, high = sorted((y0, y1))
    middle = snap((low + high) / 2 - 0.21)
    x = left + 0.5
    while x + 0.42 <= right - 0.5:
        drawing.box("Vmim", snap(x), middle, snap(x) + 0.42, middle + 0.42)
        x = round(x + 2.1, 3)


def draw_channel(drawing):
    """Flying capacitors and the crossings of X and Y at the centre."""
    plate_top = PLATE_TOP
    low = CS_BOTTOM + CS_MARGIN_INNER
    mim_core = CS_HALF - CS_MARGIN_CORE
    if low + 2 * CS_LENGTH + 0.6 > plate_top - CS_MARGIN_INNER:
        raise ValueError("the flying capacitor is taller than the rows")
    for quadrant in quadrants(drawing):
        quadrant.box("Metal5", CS_INNER, CS_BOTTOM, CS_HALF, plate_top)
        mims = []
        for bottom in (low, low + CS_LENGTH + 0.6):
            mim = (CS_INNER + CS_MARGIN_INNER, bottom, mim_core, bottom + CS_LENGTH)
            quadrant.box("MIM", *mim)
            mims.append(mim)
        plate = (CS_INNER + CS_MARGIN_INNER + 0.5, low + 0.5, mim_core - 1.0, low + 2 * CS_LENGTH + 0.6 - 0.5)
        quadrant.box("TopMetal1", *plate)
        for x0, y0, x1, y1 in collect_vmims(plate, mims):
            quadrant.box("Vmim", x0, y0, x1, y1)

        # Ports
        if quadrant.sy > 0:
            side = quadrant.side.upper()
            quadrant.label("TopMetal1", f"Y{side}", CS_INNER + 10, low + 5)
            quadrant.label("Metal5", f"X{side}", CS_HALF - 0.5, plate_top - 0.25)

    draw_crossing_x(drawing)
    draw_crossing_y(drawing)


def draw_crossing_x(drawing):
    """XP on Metal5 throughout, XN on Metal5 with a TopMetal2 bridge over XP."""
    inner, outer, height = X_P
    drawing.box("Metal5", -outer, height - 0.25, -inner, CS_BOTTOM)
    drawing.box("Metal5", -outer, height - 0.25, outer, height + 0.25)
    drawing.box("Metal5", inner, -CS_BOTTOM, outer, height + 0.25)

    inner, outer, height, start = X_N
    middle = (inner + outer) / 2
    drawing.box("Metal5", start - 0.35, height - 0.31, start + 0.35, CS_BOTTOM)
    drawing.box("Metal5", -outer, -CS_BOTTOM, -inner, height + 0.31)
    for x in (start, -middle):
        drawing.via("TopVia1", x, height)
        drawing.via("TopVia2", x, height)
    drawing.box("TopMetal2", -middle - 1.0, height - 1.0, start + 1.0, height + 1.0)


def draw_crossing_y(drawing):
    """YN on TopMetal1 throughout, YP on TopMetal1 with a TopMetal2 bridge over YN."""
    plate_edge = CS_BOTTOM + CS_MARGIN_INNER + 0.5
    inner, outer, height = Y_N
    drawing.box("TopMetal1", inner, height - 0.82, outer, plate_edge + 0.5)
    drawing.box("TopMetal1", -outer, height - 0.82, outer, height + 0.82)
    drawing.box("TopMetal1", -outer, -plate_edge - 0.5, -inner, height + 0.82)

    inner, outer, height = Y_P
    middle = (inner + outer) / 2
    drawing.box("TopMetal1", -outer, height - 0.95, -inner, plate_edge + 0.5)
    drawing.box("TopMetal1", inner, -plate_edge - 0.5, outer, height + 0.95)
    for sign in (1, -1):
        drawing.via("TopVia2", sign * middle, height)
    drawing.box("TopMetal2", -middle - 1.0, height - 1.0, middle + 1.0, height + 1.0)


def collect_vmims(plate, mims):
    """Vmims of a flying capacitor, on a 2.1 um grid inside its plate and over a MIM."""
    x0, y0, x1, y1 = plate
    found = []
    y = y0 + 0.42
    while y + 0.42 <= y1 - 0.42 + 1e-9:
        x = x0 + 0.42
        while x + 0.42 <= x1 - 0.42 + 1e-9:
            for mx0, my0, mx1, my1 in mims:
                if mx0 + 0.36 <= x and x + 0.42 <= mx1 - 0.36 and my0 + 0.36 <= y and y + 0.42 <= my1 - 0.36:
                    found.append((snap(x), snap(y), snap(x) + 0.42, snap(y) + 0.42))
            x = round(x + 2.1, 3)
        y = round(y + 2.1, 3)
    return found


def trunk_slot(upper, bit):
    return TRUNKS.index(("upper" if upper else "lower", bit))


def trunk_x(upper, bit):
    """Distance of a trunk from the array's axis."""
    return TRUNK_START + trunk_slot(upper, bit) * TRUNK_PITCH


def trunk_layer(upper, bit):
    return TRUNK_LAYERS[trunk_slot(upper, bit) % 2]


def lane_index(side, bit):
    """Lanes under the array in the order of the left trunks, which they leave without crossing."""
    return trunk_slot(side == "p", bit)


def lane_y(side, bit):
    return -(LANE_TOP + lane_index(side, bit) * LANE_PITCH)


def lane_layer(side, bit):
    return LANE_LAYERS[lane_index(side, bit) % 2]


def draw_big(drawing, big_taps):
    """Stubs from each row's outer tab to its trunk, the trunks, and the lanes under the array."""
    for (sx, sy, bit), taps in big_taps.items():
        quadrant = Quadrant(drawing, sx, sy)
        upper = sy > 0
        x_trunk, layer = trunk_x(upper, bit), trunk_layer(upper, bit)
        heights = []
        for x, y in taps:
            quadrant.wire("Metal4", x, y, x + 0.45, y, PAD)
            quadrant.via("Via3", x + 0.45, y)
            quadrant.wire("Metal3", x + 0.45, y, x_trunk, y)
            quadrant.connect(x_trunk, y, "Metal3", layer)
            heights.append(sy * y)

        # Trunk down to its lane, and the port at the upper trunk's top
        lane = lane_y(quadrant.side, bit)
        top = max(heights)
        drawing.wire(layer, sx * x_trunk, lane, sx * x_trunk, top)
        drawing.connect(sx * x_trunk, lane, layer, lane_layer(quadrant.side, bit))
        if upper:
            drawing.wire("Metal3", sx * x_trunk, top, sx * EDGE, top)
            drawing.label("Metal3", net_of(quadrant.side, bit), sx * (EDGE - 0.2), top)

    for side in ("p", "n"):
        for bit in BIG:
            left = trunk_x(side == "p", bit)
            right = trunk_x(side == "n", bit)
            y = lane_y(side, bit)
            drawing.wire(lane_layer(side, bit), -left, y, right, y)


def draw_band(drawing, lower_drops):
    """Lanes of the paired small bits, their crossing at the centre, and the band's shields."""
    strap = RING_INNER + CENTRE_U
    escape = strap + 0.6
    for bit, height in LANES.items():
        # Ports, on Metal5 over the trunks
        for side, sign in (("p", -1), ("n", 1)):
            drawing.wire("Metal5", sign * EDGE, height, sign * escape, height)
            drawing.via("Via4", sign * escape, height)
            drawing.label("Metal5", net_of(side, bit), sign * (EDGE - 0.2), height)

        # Run p over the upper left drop, down at the centre, to the lower right drop
        cross = CROSS_P[bit]
        drawing.wire("Metal4", -escape, height, cross, height)
        drawing.via("Via3", cross, height)
        drawing.wire("Metal3", cross, height, cross, -height)
        drawing.via("Via3", cross, -height)
        drawing.wire("Metal4", cross, -height, lower_drops[("p", bit)], -height)

        # Run n over the upper right drop, round the p drops, to the lower left drop
        enter, leave = CROSS_N[bit]
        detour = DETOURS[bit]
        drawing.wire("Metal4", escape, height, enter, height)
        drawing.via("Via3", enter, height)
        drawing.wire("Metal3", enter, height, enter, detour)
        drawing.via("Via2", enter, detour)
        drawing.wire("Metal2", enter, detour, leave, detour)
        drawing.via("Via2", leave, detour)
        drawing.wire("Metal3", leave, detour, leave, -height)
        drawing.via("Via3", leave, -height)
        drawing.wire("Metal4", leave, -height, lower_drops[("n", bit)], -height)

    # Shields across the band, and on Metal5 between the ports
    for height in BAND_SHIELDS:
        for sy in (1, -1):
            drawing.wire("Metal4", -strap, sy * height, strap, sy * height)
    near, far = CENTRE_SHIELD
    for sx in (-1, 1):
        for height in BAND_SHIELDS:
            drawing.wire("Metal5", sx * strap, height, sx * EDGE, height)
            drawing.via("Via4", sx * strap, height)

        # Strap the shields on Metal3 to the ring columns
        end = BAND_HALF + 0.4
        drawing.wire("Metal3", sx * strap, -end, sx * strap, end)
        for height in BAND_SHIELDS:
            for sy in (1, -1):
                drawing.via("Via3", sx * strap, sy * height)
        for sy in (1, -1):
            drawing.via("Via3", sx * strap, sy * end)
            drawing.via("Via4", sx * strap, sy * end)

        # Tie the centre shield to the shields above and below its ends
        drawing.wire("Metal4", sx * near, 0, sx * far, 0)
        for x in (near, far):
            drawing.wire("Metal3", sx * x, -BAND_SHIELDS[0], sx * x, BAND_SHIELDS[0])
            for y in (-BAND_SHIELDS[0], 0, BAND_SHIELDS[0]):
                drawing.via("Via3", sx * x, y)


def draw_drop(quadrant, x, y, height):
    """From a tab's Via4 down to its band lane at height."""
    quadrant.wire("Metal4", x, y, x, y - 0.45, PAD)
    quadrant.via("Via3", x, y - 0.45)
    quadrant.wire("Metal3", x, y - 0.45, x, height)
    quadrant.via("Via3", x, height)


def draw_unpaired(quadrant, taps):
    """Tracks of the unpaired bits above the outermost row, out to the port edge."""
    for bit, (x, y) in taps.items():
        layer, height = UNPAIRED_TRACKS[str(bit)]
        track = PLATE_TOP + height
        cuts = {"Metal4": [], "Metal3": ["Via3"], "Metal2": ["Via3", "Via2"]}[layer]
        for cut in cuts:
            quadrant.via(cut, x, y)
        quadrant.wire(layer, x, y, x, track)
        quadrant.wire(layer, x, track, EDGE, track)
        quadrant.label(layer, net_of(quadrant.side, bit), EDGE - 0.2, track)


def draw(path):
    drawing = Drawing()
    big_taps = {}
    lower_drops = {}
    for quadrant in quadrants(drawing):
        unpaired = {}
        for kind, bottom in ROW_BOTTOMS:
            if kind == "unpaired" and quadrant.sy < 0:
                continue
            groups = draw_row(quadrant, kind, bottom)

            # Tap each bit's plate toward its route
            for bit, members in groups.items():
                if kind == "mixed":
                    x, y = tab(quadrant, members, bottom, "down")
                    draw_drop(quadrant, x, y, LANES[bit])
                    if quadrant.sy < 0:
                        lower_drops[(quadrant.side, bit)] = quadrant.sx * x
                elif kind == "unpaired":
                    unpaired[bit] = tab(quadrant, members, bottom, "up")
                else:
                    big_taps.setdefault((quadrant.sx, quadrant.sy, bit), []).append(tab(quadrant, members, bottom, "out"))
        if unpaired:
            draw_unpaired(quadrant, unpaired)

    draw_shields(drawing)
    draw_ring(drawing)
    draw_channel(drawing)
    draw_big(drawing, big_taps)
    draw_band(drawing, lower_drops)
    drawing.label("TopMetal1", "VSS", 0, snap(RING_BOTTOM + 2.0))
    drawing.merge()
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    return drawing


PNG_COLOURS = [
    ("TopMetal2", 0x8040C0, 9),
    ("TopMetal1", 0x202020, 5),
    ("MIM", 0xD04040, 1),
    ("Metal5", 0xE0A040, 3),
    ("Metal4", 0x60A030, 0),
    ("Metal3", 0x30A0A0, 0),
    ("Metal2", 0x3050D0, 0),
]


def png_chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


def write_png(gds, png, width):
    """Render the layout and mark the image as generated."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, color, pattern in PNG_COLOURS:
        layer, datatype = LAYERS[name]
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = color
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    bounds = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(str(png), width, round(width * bounds.height() / bounds.width()))

    # Add a text chunk before IEND
    raw = png.read_bytes()
    note = b"Comment\x00Generated by layout/cap_array.py from the drawn capacitor array; do not edit."
    end = raw.rindex(b"IEND") - 4
    png.write_bytes(raw[:end] + png_chunk(b"tEXt", note) + raw[end:])


def main():
    parser = argparse.ArgumentParser(description="Draw the DAC and flying capacitor array")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/cap_array.gds"))
    parser.add_argument("--png", type=Path, help="also render the layout to this PNG")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    drawing = draw(args.gds)
    print(f"wrote {args.gds} with {drawing.mims} MIM devices")
    if args.png:
        write_png(args.gds, args.png, args.width)
        print(f"wrote {args.png} ({args.png.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
