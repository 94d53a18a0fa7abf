"""clair_trim: the trimmed unit grid on ap with its switch row, and the mirrored replica on an."""
import os
import sys

import pya

from sheet import METAL1, METAL2, PAD, TRACK, TRACK_PITCH, Device, Sheet, static_copies, well

sys.path.insert(0, os.path.join(os.getcwd(), "ip"))

from clair_trim_plan import BITS, SIZE, SWITCH_ORDER, column_bits, slots  # noqa: E402

VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOP_VIA1, TOP_METAL1, TOP_VIA2, TOP_METAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
TOP_METAL2_LABEL = (134, 25)

# Unit grid
UNIT = {"w": "1.14u", "l": "1.15u"}
UNIT_W, UNIT_L = 1.14, 1.15
PITCH = 2.6  # keeps the PCells' Metal5 plates 0.26 apart (M5.e 0.24)
RING = 3.65  # ring dummies sit further out, so that their vss TopMetal1 clears the ap sheet by 1.64 (TM1.b)
PLATE = 0.6  # the PCell's Metal5 beyond the MIM
SHEET_MARGIN = 0.13  # half the gap between plates
BAND_TIE = 0.7  # Metal5 below the bottom ring dummies for the TopVia1 ties
COLUMN_TRACK = 0.2
COLUMN_TRACK_PITCH = 0.41
SHIELD = 0.7  # Metal4 over a row gap, 0.22 under each plate

# Switch row
DEVICE_PITCH = 1.6
GATE_REACH = 0.6  # strap beyond the drain, so that the gate via clears the drain's riser
CHANNEL = ("inp_a", "vcm", "inp_b", "bottom", "high", "low")  # from the nmos row down
LINE_PITCH = 0.6
ROW_START = 3.0
INPUT_JOIN = 1.0  # inp_a to inp_b
TIE_LOW, TIE_HIGH = 2.0, 2.6  # the replica's code ties to vss and vdd
CENTRE_GAP = 0.5  # inp and the bottom-plate lines stop this far from the centre line


class Part(Sheet):
    """A child cell drawn with the sheet's helpers, placed twice by the top cell."""

    def __init__(self, sheet, name):
        self.layout = sheet.layout
        self.cell = sheet.layout.create_cell(name)
        self.name = name


def pad(s, layer, x, y, half=PAD):
    s.rect(layer, x - half, y - half, x + half, y + half)


def via2(s, x, y):
    s.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad(s, METAL2, x, y)
    pad(s, METAL3, x, y)


def via3(s, x, y, half=0.1):
    s.rect(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad(s, METAL3, x, y, 0.145)
    pad(s, METAL4, x, y, half)


def via4(s, x, y):
    s.rect(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad(s, METAL4, x, y, 0.1)


def stack_to_metal1(s, x, y):
    """Vias from Metal4 down to Metal1 at one point, with pads above the minimum areas."""
    s.rect(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad(s, METAL4, x, y, 0.2)
    pad(s, METAL3, x, y, 0.2)
    s.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad(s, METAL2, x, y, 0.2)
    s.rect((19, 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad(s, METAL1, x, y, 0.2)


def grid_layout(centre_line, grid_bottom):
    """Positions of the unit grid, which ends at the centre line."""
    right_ring = centre_line - PLATE - UNIT_W
    x0 = right_ring - RING - (SIZE - 1) * PITCH
    y0 = grid_bottom + RING
    return x0, y0


def draw_grid(s, x0, y0, centre_line, lines):
    """Units, ring dummies, bottom-plate tracks and the ap sheet of one grid."""
    place = slots()
    left, right = x0 - RING, x0 + (SIZE - 1) * PITCH + RING
    bottom, top = y0 - RING, y0 + (SIZE - 1) * PITCH + RING

    # units; a dummy slot holds a bare plate tied down to the row-gap shield on vss, because a
    # plate on ap would couple to its neighbours' bottom plates and add to their bit's weight
    for (column, row), symbol in place.items():
        x, y = x0 + column * PITCH, y0 + row * PITCH
        if symbol == "D":
            s.rect(METAL5, x - PLATE, y - PLATE, x + UNIT_W + PLATE, y + UNIT_L + PLATE)
            s.rect(METAL4, x + 0.37, y - PLATE - SHIELD / 2, x + 0.77, y - 0.1)
            s.rect(VIA4, x + 0.475, y - 0.395, x + 0.665, y - 0.205)
        else:
            s.pcell("cmim", UNIT, x, y)

    # bottom-plate tracks on Metal3 under each column, rising to Metal4 under the ring band and
    # running down to the bus lines
    for column in range(SIZE):
        centre = x0 + column * PITCH + UNIT_W / 2
        for index, bit in enumerate(column_bits(column)):
            x = centre + (index - 2) * COLUMN_TRACK_PITCH
            rows = [row for (c, row), symbol in place.items() if c == column and symbol == str(bit)]
            for row in rows:
                y = y0 + row * PITCH + UNIT_L / 2
                s.rect(METAL4, x - COLUMN_TRACK / 2, y - 0.36, x + COLUMN_TRACK / 2, y + 0.36)
                s.rect(VIA4, x - 0.095, y + 0.105, x + 0.095, y + 0.295)
                s.rect(VIA3, x - 0.095, y - 0.295, x + 0.095, y - 0.105)
            hop = bottom + 0.1 + index * 0.3
            high = y0 + max(rows) * PITCH + UNIT_L / 2 + 0.36
            s.rect(METAL3, x - COLUMN_TRACK / 2, hop - 0.16, x + COLUMN_TRACK / 2, high)
            s.rect(VIA3, x - 0.095, hop - 0.095, x + 0.095, hop + 0.095)
            s.rect(METAL4, x - COLUMN_TRACK / 2, lines[bit] - 0.16, x + COLUMN_TRACK / 2, hop + 0.16)
            via3(s, x, lines[bit])

    # Metal4 on vss over every row gap, where the tracks would otherwise see the ap sheet
    for row in range(SIZE):
        y = y0 + row * PITCH - PLATE - (PITCH - UNIT_L - 2 * PLATE) / 2
        s.rect(METAL4, left + 0.2, y - SHIELD / 2, right + UNIT_W - 0.2, y + SHIELD / 2)
        for x in (left + UNIT_W / 2, right + UNIT_W / 2):
            s.rect(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # ring of dummies on vss
    ring = [(x, y) for x in (left, right) for y in (bottom, top)]
    ring += [(x0 + n * PITCH, y) for n in range(SIZE) for y in (bottom, top)]
    ring += [(x, y0 + n * PITCH) for n in range(SIZE) for x in (left, right)]
    for x, y in ring:
        s.pcell("cmim", UNIT, x, y)
    s.rect(METAL5, left - PLATE, bottom - PLATE - BAND_TIE, centre_line, bottom + UNIT_L + PLATE)
    s.rect(METAL5, left - PLATE, top - PLATE, centre_line, top + UNIT_L + PLATE)
    s.rect(METAL5, left - PLATE, bottom, left + UNIT_W + PLATE, top)
    s.rect(METAL5, right - PLATE, bottom, centre_line, top)

    # TopMetal1 ring over the dummies, 1.64 from the sheet on every side
    edge = top + UNIT_L + PLATE
    low = bottom - PLATE - BAND_TIE + 0.1
    s.rect(TOP_METAL1, left - PLATE, low - 0.42, centre_line, bottom + 1.23)
    s.rect(TOP_METAL1, left - PLATE, top - 0.105, centre_line, edge)
    s.rect(TOP_METAL1, left - PLATE, bottom, left + 1.23, top)
    s.rect(TOP_METAL1, right - 0.11, bottom, centre_line, top)
    for n in range(0, SIZE, 3):
        x = x0 + n * PITCH + UNIT_W / 2
        s.rect(TOP_VIA1, x - 0.21, low, x + 0.21, low + 0.42)

    # ap sheet and its TopMetal2 exit over the ring
    # The sheet covers the outer units' plates as far as it covers the inner ones, because a plate's
    # overlap with ap adds to its bit's weight.
    reach = PLATE + SHEET_MARGIN
    sheet = (x0 - reach, y0 - reach, x0 + (SIZE - 1) * PITCH + UNIT_W + reach, y0 + (SIZE - 1) * PITCH + UNIT_L + reach)
    s.rect(TOP_METAL1, *sheet)
    middle = (sheet[0] + sheet[2]) / 2
    s.rect(TOP_VIA2, middle - 0.45, sheet[3] - 1.4, middle + 0.45, sheet[3] - 0.5)
    s.rect(TOP_METAL2, middle - 1.1, sheet[3] - 1.9, middle + 1.1, edge)
    return {"ring_band": (left - PLATE, bottom - PLATE - BAND_TIE + 0.3), "ap": (middle, edge - 1.0)}


def draw_switches(s, centre_line):
    """Drivers and transmission gates of every bit in one row, with the code tracks below it."""
    codes = [0.6 + bit * TRACK_PITCH for bit in range(BITS)]
    tap_top = codes[-1] + 0.15 + 0.8
    p_edge = tap_top + 1.0 + 1.0  # diffusion edge of the pmos row next to the vdd tie
    p_top = p_edge + 0.6
    low_track = p_top + 0.35 + 0.76
    tracks = {net: low_track + (len(CHANNEL) - 1 - n) * TRACK_PITCH for n, net in enumerate(CHANNEL)}
    n_bottom = tracks["inp_a"] + 0.76 + 0.35
    first_x = ROW_START

    groups = {}
    for slot, bit in enumerate(SWITCH_ORDER):
        xs = [first_x + (4 * slot + n) * DEVICE_PITCH for n in range(4)]
        d = {}
        # columns of pmos over nmos: inverter, buffer, then the two transmission gates' halves that
        # share a gate net
        for n, (p_name, p_w, n_name) in enumerate((("mip", 0.6, "min"), ("mbp", 0.6, "mbn"), ("msp", 0.3, "mrn"),
                                                   ("mrp", 0.3, "msn"))):
            d[p_name] = Device(s, "sg13_lv_pmos", p_w, 0.13, 1, xs[n], p_top - p_w, gate_reach=GATE_REACH)
            d[n_name] = Device(s, "sg13_lv_nmos", 0.3, 0.13, 1, xs[n], n_bottom, flip=True, gate_reach=GATE_REACH)
        groups[bit] = d

        # supplies of the two inverters
        for name in ("mip", "mbp", "min", "mbn"):
            d[name].rail("s")

        # code in, low and high out
        d["mip"].gate(codes[bit])
        d["min"].gate(codes[bit])
        s.track(codes[bit], 0.0, d["mip"].gate_x())
        low = tracks["low"]
        high = tracks["high"]
        s.track(low, *spread(d["mip"].riser("d", low), d["min"].riser("d", low), d["mbp"].gate(low),
                             d["mbn"].gate(low), d["msp"].gate(low), d["mrn"].gate(low)))
        s.track(high, *spread(d["mbp"].riser("d", high), d["mbn"].riser("d", high), d["mrp"].gate(high),
                              d["msn"].gate(high)))

        # bottom plate
        bottom = tracks["bottom"]
        s.track(bottom, *spread(*(riser(s, d[name], "d", bottom) for name in ("msp", "mrn", "mrp", "msn"))))

        # gates' far sides: vcm over inp in the third column, inp over vcm in the fourth
        riser(s, d["mrn"], "s", tracks["vcm"])
        riser(s, d["msp"], "s", tracks["inp_b"])
        riser(s, d["msn"], "s", tracks["inp_a"])
        riser(s, d["mrp"], "s", tracks["vcm"])

    right = max(d[name].right for d in groups.values() for name in d) + GATE_REACH
    if right > centre_line - 0.5:
        raise RuntimeError(f"the switch row ends at {right:g}, past the centre line at {centre_line:g}")

    # supplies: vdd tie under the pmos row, vss tie over the nmos row, both joined at the centre line
    vdd = s.supply("ntap1", 1.6, centre_line - 0.2, p_edge, -1)
    vss = s.supply("ptap1", 1.6, centre_line - 0.2, n_bottom + 0.3, 1)
    for y, half in ((vdd, 0.4), (vss, 0.3)):
        s.rect(METAL1, centre_line - 0.4, y - half, centre_line, y + half)
    well(s, 1.0, vdd - 0.74, centre_line, p_top + 0.31)

    # inputs and vcm along the whole row
    for net in ("inp_a", "inp_b"):
        s.track(tracks[net], INPUT_JOIN, centre_line - CENTRE_GAP - PAD)
    s.rect(METAL1, INPUT_JOIN - PAD, tracks["vcm"] - TRACK / 2, centre_line, tracks["vcm"] + TRACK / 2)
    s.drop(INPUT_JOIN, tracks["inp_b"], tracks["inp_a"])

    return {"groups": groups, "tracks": tracks, "codes": codes, "vdd": vdd, "vss": vss,
            "top": vss + 0.39 - 0.09}


def riser(s, device, role, track_y):
    """Device.riser with the plain via pad, since a gate has risers on both of its columns and
    the wide pads would sit 0.16 apart (M1.b)."""
    xs = device.columns(role)
    for x in xs:
        s.rect(METAL1, x - PAD, device.gy(device.finger - 0.35), x + PAD, device.gy(device.finger))  # M1.d
        s.drop(x, device.gy(device.finger - PAD), track_y)
    return xs


def spread(*groups):
    xs = [x for group in groups for x in group]
    return min(xs), max(xs)


def draw_half(part, centre_line):
    """One side: switch row, bottom-plate lines and the unit grid, drawn as the ap side."""
    row = draw_switches(part, centre_line)
    lines = {bit: row["top"] + 0.9 + bit * LINE_PITCH for bit in range(BITS)}
    grid_bottom = lines[BITS - 1] + 0.6 + PLATE + BAND_TIE
    x0, y0 = grid_layout(centre_line, grid_bottom)
    grid = draw_grid(part, x0, y0, centre_line, lines)

    # each bit's bottom plate up from its switch group to its line
    reach = {bit: [] for bit in range(BITS)}
    for column in range(SIZE):
        for index, bit in enumerate(column_bits(column)):
            reach[bit].append(x0 + column * PITCH + UNIT_W / 2 + (index - 2) * COLUMN_TRACK_PITCH)
    for bit, d in row["groups"].items():
        x = d["mrn"].columns("d")[0]
        start = d["mrn"].gy(d["mrn"].finger - PAD)
        part.rect(METAL2, x - PAD, start, x + PAD, lines[bit] + PAD)
        via2(part, x, lines[bit])
        reach[bit].append(x)
        part.rect(METAL3, min(reach[bit]) - PAD, lines[bit] - 0.15, max(reach[bit]) + PAD, lines[bit] + 0.15)

    # ring dummies to vss: Metal4 from the band down to the vss tie, clear of the bottom-plate risers
    risers = [d["mrn"].columns("d")[0] for d in row["groups"].values()]
    left, y = grid["ring_band"]
    x = next(x for x in (left + 0.4 + n * 0.3 for n in range(6)) if min(abs(x - spot) for spot in risers) >= 0.6)
    via4(part, x, y)
    pad(part, METAL4, x, y, 0.2)
    part.rect(METAL4, x - 0.1, row["vss"], x + 0.1, y)
    stack_to_metal1(part, x, row["vss"])
    return row, grid


def draw():
    s = Sheet("clair_trim")
    half = Part(s, "array")

    # the row is wider than the grid, so it sets the centre line
    centre_line = ROW_START + 4 * BITS * DEVICE_PITCH + 1.0
    row, grid = draw_half(half, centre_line)

    # ap side as drawn, an side mirrored about the centre line
    s.cell.insert(pya.DCellInstArray(half.cell.cell_index(), pya.DCplxTrans(1, 0, False, 0, 0)))
    s.cell.insert(pya.DCellInstArray(half.cell.cell_index(), pya.DCplxTrans(1, 180, True, 2 * centre_line, 0)))

    static_copies(s.layout, half.cell, "clair_trim")

    def mirrored(x):
        return 2 * centre_line - x

    # replica code wired at 128: bit 7 to vdd, the rest to vss
    codes = row["codes"]
    x = mirrored(TIE_LOW)
    s.drop(x, codes[0], row["vss"])
    for y in codes[1:BITS - 1]:
        s.via(x, y)
    s.drop(mirrored(TIE_HIGH), codes[BITS - 1], row["vdd"])

    # ports
    for bit in range(BITS):
        s.label(f"code{bit}", 0.3, codes[bit])
    tracks = row["tracks"]
    s.label("inp", INPUT_JOIN, tracks["inp_a"])
    s.label("inn", mirrored(INPUT_JOIN), tracks["inp_a"])
    s.label("vcm", INPUT_JOIN, tracks["vcm"])
    s.label("vdd", 2.0, row["vdd"])
    s.label("vss", 2.0, row["vss"])
    x, y = grid["ap"]
    for net, at in (("ap", x), ("an", mirrored(x))):
        s.cell.shapes(s.layout.layer(*TOP_METAL2_LABEL)).insert(pya.DText(net, at, y))
    return s.finish()
