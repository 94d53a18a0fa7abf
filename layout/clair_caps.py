"""clair_caps: C1p and C1n as one common-centroid array of MIM pieces in a ring of narrow dummies, Cfp and Cfn below it."""
import pya

from sheet import Sheet, snap, um

METAL4, VIA4, METAL5 = (50, 0), (66, 0), (67, 0)
TOP_VIA1, TOP_METAL1, TOP_VIA2, TOP_METAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
TEXT = {METAL4: (50, 25), TOP_METAL2: (134, 25)}

PIECE = (57.285, 58.71)  # one C1 piece, so that four make 20.2 pF under the 5625 um2 limit
FEEDBACK = 11.5
GAP = 4.4  # MIM to MIM: room for a TopMetal1 lane 1.64 um from both pieces' top plates
RIM = 3.0  # Metal5 outside a ring, for the dummies' ties
TIE = 2.5  # a tie's TopVia1 from the MIM edge, out on the rim
BAND = 4.5  # vcm Metal5 between the C1 ring and the feedback block, under the branches
LANE = 1.64
WIRE = 2.0  # TopMetal2
INSET = 1.5  # a TopVia2 from the corner of a top plate
BUS = 2.0  # Metal4

# The dummies are strips this deep rather than whole pieces. A dummy only has to give an outer piece
# what an inner one sees across each gap: a MIM edge GAP away and the same metal beyond it.
DUMMY = 10.0
FEEDBACK_DUMMY = 5.0

# ABBA over BAAB: (column, row) of the pieces on ap and inp, the rest are on an and inn
C1P = {(0, 1), (3, 1), (1, 0), (2, 0)}


class Plate:
    """One cap_cmim placed by the lower left corner of its MIM."""

    def __init__(self, sheet, width, length, x, y):
        self.sheet = sheet
        variant = sheet.pcell("cmim", {"w": um(width), "l": um(length)}, snap(x), snap(y))
        top = variant.dbbox_per_layer(sheet.layout.layer(*TOP_METAL1))
        self.mim = pya.DBox(snap(x), snap(y), snap(x) + width, snap(y) + length)
        self.top = top.moved(pya.DVector(snap(x), snap(y)))

    @property
    def center(self):
        return self.mim.center()

    def tie(self, side):
        """Top plate to the rim on one side (l, r, b or t), across the MIM edge in TopMetal1."""
        s, mim, top = self.sheet, self.mim, self.top
        middle = pya.DPoint(snap(mim.center().x), snap(mim.center().y))
        end = TIE + 0.21 + 0.42
        if side in "lr":
            sign, edge, inner = (-1, mim.left, top.left + 1.0) if side == "l" else (1, mim.right, top.right - 1.0)
            s.rect(TOP_METAL1, inner, middle.y - 1.5, edge + sign * end, middle.y + 1.5)
            places = [(edge + sign * TIE, middle.y + n * 0.84) for n in (-1, 0, 1)]
        else:
            sign, edge, inner = (-1, mim.bottom, top.bottom + 1.0) if side == "b" else (1, mim.top, top.top - 1.0)
            s.rect(TOP_METAL1, middle.x - 1.5, inner, middle.x + 1.5, edge + sign * end)
            places = [(middle.x + n * 0.84, edge + sign * TIE) for n in (-1, 0, 1)]
        for x, y in places:
            s.rect(TOP_VIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def block(s, widths, lengths, actives, left, bottom):
    """A grid of plates GAP apart, with a width for each column and a length for each row. The actives
    take their own sizes and the rest are dummies on vcm, joined in Metal5 with a rim around them."""
    columns, rows = len(widths), len(lengths)
    plates = {}
    for column in range(columns):
        for row in range(rows):
            x = left + sum(widths[:column]) + column * GAP
            y = bottom + sum(lengths[:row]) + row * GAP
            size = (widths[column], lengths[row])
            plates[column, row] = Plate(s, *actives.get((column, row), size), x, y)
    dummies = {place for place in plates if place not in actives}

    # Metal5 across the gaps between neighbouring dummies
    for (column, row) in dummies:
        here = plates[column, row].mim
        if (column + 1, row) in dummies:
            there = plates[column + 1, row].mim
            s.rect(METAL5, here.right, here.bottom - 0.6, there.left, here.top + 0.6)
        if (column, row + 1) in dummies:
            there = plates[column, row + 1].mim
            s.rect(METAL5, here.left - 0.6, here.top, here.right + 0.6, there.bottom)

    # rim
    outer = plates[0, 0].mim + plates[columns - 1, rows - 1].mim
    grown, edge = outer.enlarged(0.6 + RIM, 0.6 + RIM), outer.enlarged(0.6, 0.6)
    s.rect(METAL5, grown.left, grown.bottom, grown.right, edge.bottom)
    s.rect(METAL5, grown.left, edge.top, grown.right, grown.top)
    s.rect(METAL5, grown.left, grown.bottom, edge.left, grown.top)
    s.rect(METAL5, edge.right, grown.bottom, grown.right, grown.top)

    # every dummy's top plate to its rim, on the side away from the block
    for (column, row) in dummies:
        side = "b" if row == 0 else "t" if row == rows - 1 else "l" if column == 0 else "r"
        plates[column, row].tie(side)
    return plates, grown


def top_via(s, x, y):
    x, y = snap(x), snap(y)
    s.rect(TOP_VIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    s.rect(TOP_METAL2, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def wire(s, x1, y1, x2, y2):
    """TopMetal2 from one point to another, along x first."""
    half = WIRE / 2
    s.rect(TOP_METAL2, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    s.rect(TOP_METAL2, x2 - half, min(y1, y2) - half, x2 + half, max(y1, y2) + half)


def crossing(s, plates, left_column, x, y):
    """Where four pieces meet: the top left and bottom right pieces join over TopMetal2, the
    other two through a TopMetal1 lane down the gap."""
    top_left, top_right = plates[left_column, 2].top, plates[left_column + 1, 2].top
    bottom_left, bottom_right = plates[left_column, 1].top, plates[left_column + 1, 1].top
    start = (top_left.right - INSET, top_left.bottom + INSET)
    end = (bottom_right.left + INSET, bottom_right.top - INSET)
    top_via(s, *start)
    top_via(s, *end)
    s.rect(TOP_METAL2, start[0] - WIRE / 2, end[1] - WIRE / 2, start[0] + WIRE / 2, start[1])
    s.rect(TOP_METAL2, start[0] - WIRE / 2, end[1] - WIRE / 2, end[0], end[1] + WIRE / 2)

    # The lane keeps 0.6 um from the pieces' MIM corners (MIM.e).
    near = GAP / 2 + 0.6
    s.rect(TOP_METAL1, x - LANE / 2, y - near - LANE, x + LANE / 2, y + near + LANE)
    s.rect(TOP_METAL1, x - LANE / 2, y + near, top_right.left + 1.0, y + near + LANE)
    s.rect(TOP_METAL1, bottom_left.right - 1.0, y - near - LANE, x + LANE / 2, y - near)


def vias(s, x, y, count, rows=2):
    """Via4 between a Metal4 bus and a bottom plate."""
    for column in range(count):
        for row in range(rows):
            vx = snap(x) + (column - (count - 1) / 2) * 0.5
            vy = snap(y) + (row - (rows - 1) / 2) * 0.5
            s.rect(VIA4, vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)


def draw():
    """ap and an must see equal loads to within a tenth of a femtofarad. The plates, the ring and the
    feedback block are mirror images about x = 0. The ring is also symmetric top to bottom, which
    exchanges the A and B pieces, and the wiring inside the ring is drawn in pairs that are one
    drawing moved by two columns, which exchanges them too."""
    s = Sheet("clair_caps")
    width, length = PIECE
    pitch_x, pitch_y = width + GAP, length + GAP

    # C1 array in its ring: block columns 0 to 5 and rows 0 to 3, pieces in columns 1 to 4, rows 1 and 2
    actives = {(column + 1, row + 1): PIECE for column in range(4) for row in range(2)}
    plates, ring = block(s, [DUMMY] + 4 * [width] + [DUMMY], [DUMMY] + 2 * [length] + [DUMMY], actives,
                         -2 * pitch_x - GAP / 2 - DUMMY, -pitch_y - GAP / 2 - DUMMY)
    ap_pieces = [(column + 1, row + 1) for column, row in C1P]
    an_pieces = sorted(set(actives) - set(ap_pieces))

    # Top plates. The two crossings are one drawing moved by two columns, so ap takes TopMetal2 at
    # the left one and TopMetal1 at the right one, an the other way round.
    crossing(s, plates, 1, -pitch_x, 0.0)
    crossing(s, plates, 3, pitch_x, 0.0)
    for row in (1, 2):
        left, right = plates[2, row].top, plates[3, row].top
        top_via(s, left.right - INSET, left.center().y)
        top_via(s, right.left + INSET, right.center().y)
        wire(s, left.right - INSET, left.center().y, right.left + INSET, right.center().y)

    # Feedback block under the ring, Cfp and Cfn in the middle of a ring of their own dummies
    feedback_pitch = FEEDBACK + GAP
    feedback_top = ring.bottom - BAND - RIM - 0.6
    cfp_cfn = {(1, 1): (FEEDBACK, FEEDBACK), (2, 1): (FEEDBACK, FEEDBACK)}
    feedback, feedback_ring = block(s, [FEEDBACK_DUMMY] + 2 * [FEEDBACK] + [FEEDBACK_DUMMY],
                                    [FEEDBACK_DUMMY, FEEDBACK, FEEDBACK_DUMMY], cfp_cfn,
                                    -feedback_pitch - GAP / 2 - FEEDBACK_DUMMY,
                                    feedback_top - 2 * FEEDBACK_DUMMY - FEEDBACK - 2 * GAP)
    bottom = feedback_ring.bottom

    # ap and an leave from a bottom corner of a piece, the an exit being the ap exit moved by two
    # columns, and run down the ring's gaps at x = -pitch_x and pitch_x over a vcm shield
    branch_y = ring.bottom - BAND / 2
    for piece, feedback_piece, x, net in (((2, 1), (1, 1), -pitch_x, "ap"), ((4, 1), (2, 1), pitch_x, "an")):
        top = plates[piece].top
        start = (top.left + INSET, top.bottom + INSET)
        top_via(s, *start)
        wire(s, start[0], start[1], x, bottom + WIRE / 2)
        center = feedback[feedback_piece].center
        top_via(s, center.x, center.y)
        wire(s, x, branch_y, center.x, center.y)
        s.rect(METAL5, x - 2.0, bottom, x + 2.0, ring.bottom)
        s.cell.shapes(s.layout.layer(*TEXT[TOP_METAL2])).insert(pya.DText(net, x, bottom + 1.0))
    s.rect(METAL5, -pitch_x - 2.0, ring.bottom - BAND, pitch_x + 2.0, ring.bottom)

    # Bottom plates of C1 on Metal4 buses, two under each row, inp to the left edge and inn to the right
    edge_left, edge_right = ring.left, ring.right
    for row in (1, 2):
        middle = plates[1, row].center.y
        inward = 14.0 if row == 1 else -14.0
        for net, y in (("inp", middle + inward), ("inn", middle - inward)):
            pieces = [place for place in (ap_pieces if net == "inp" else an_pieces) if place[1] == row]
            xs = [plates[place].center.x for place in pieces]
            if net == "inp":
                s.rect(METAL4, edge_left + 0.5, y - BUS / 2, max(xs) + 3.0, y + BUS / 2)
            else:
                s.rect(METAL4, min(xs) - 3.0, y - BUS / 2, edge_right - 0.5, y + BUS / 2)
            for x in xs:
                vias(s, x, y, 10)
    for x, sign in ((edge_left + 0.5, 1), (edge_right - 0.5, -1)):
        s.rect(METAL4, x, -pitch_y / 2 - 14.0 - BUS / 2, x + sign * BUS, pitch_y / 2 + 14.0 + BUS / 2)

    # Bottom plates of Cf on Metal4 to the side edges: vcm through the dummy beside Cfp, out past Cfn's
    lead_y = feedback[1, 1].center.y
    s.rect(METAL4, edge_left + 0.5, lead_y - BUS / 2, feedback[1, 1].center.x + 3.0, lead_y + BUS / 2)
    s.rect(METAL4, feedback[2, 1].center.x - 3.0, lead_y - BUS / 2, edge_right - 0.5, lead_y + BUS / 2)
    for place in ((1, 1), (2, 1), (0, 1)):
        vias(s, feedback[place].center.x, lead_y, 4)

    # ports
    for net, x, y, layer in (("inp", edge_left + 1.5, 0.0, METAL4), ("inn", edge_right - 1.5, 0.0, METAL4),
                             ("vcm", edge_left + 1.5, lead_y, METAL4), ("out", edge_right - 1.5, lead_y, METAL4)):
        s.cell.shapes(s.layout.layer(*TEXT[layer])).insert(pya.DText(net, x, y))
    return s.finish()
