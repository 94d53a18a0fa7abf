# make layout: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py
import os

import pya

ROOT = os.getcwd()
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

ACTIV, POLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# The PCells' own geometry: contact column 0.16 wide at 0.07 from the diffusion's edge, gate 0.11 from it
COLUMN, GATE_START, PITCH_EXTRA = 0.15, 0.34, 0.38
PAD = 0.145  # half a Via1 with its 0.05 enclosure on both metals
TRACK = 0.3
TRACK_PITCH = 0.6
TAP_GAP = 1.0  # diffusion to tap Activ, clear of pSD, thick oxide and the tap's nBuLay
BUS_GAP = 0.25  # diffusion to the supply bus on Metal1


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One cell being drawn."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.name = name

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def via(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(METAL1, x - PAD, y - PAD, x + PAD, y + PAD)
        self.rect(METAL2, x - PAD, y - PAD, x + PAD, y + PAD)

    def track(self, y, x1, x2):
        """A Metal1 wire along x, centred on y, at least long enough for the Metal1 minimum area."""
        if x2 - x1 < 0.4:
            x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
        self.rect(METAL1, x1 - PAD, y - TRACK / 2, x2 + PAD, y + TRACK / 2)

    def drop(self, x, y1, y2):
        """A Metal2 wire along y between two vias."""
        self.via(x, y1)
        self.via(x, y2)
        self.rect(METAL2, x - PAD, y1 - PAD, x + PAD, y2 + PAD)

    def label(self, net, x, y, layer=METAL1):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(pya.DText(net, x, y))

    def pcell(self, name, params, x, y, mirror=False):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DCplxTrans(1, 0, mirror, x, y)))
        return variant

    def tap(self, kind, x1, x2, y, side):
        """A tie strip along x whose Activ edge nearest the devices is at y; side is +1 when the strip lies above y."""
        height = 1.0 if kind == "ntap1" else 0.78
        bottom = y if side > 0 else y - height
        self.pcell(kind, {"w": um(snap(x2 - x1)), "l": um(height)}, snap(x1), snap(bottom))
        return bottom, bottom + height

    def supply(self, kind, x1, x2, edge, side):
        """Tie strip and Metal1 bus for a row whose diffusion edge is at edge; side is -1 for a bus below the row."""
        bottom, top = self.tap(kind, x1, x2, edge + side * TAP_GAP, side)
        inner = edge + side * BUS_GAP
        inset = 0.03 if kind == "ntap1" else 0.09  # the PCell's own Metal1, so that no step is left
        if side < 0:
            self.rect(METAL1, x1, bottom + inset, x2, inner)
        else:
            self.rect(METAL1, x1, inner, x2, top - inset)
        return (bottom + top) / 2

    def finish(self):
        # Static copies with the cell's name in front, so that the three GDS files merge without clashes
        for instance in list(self.cell.each_inst()):
            if instance.cell.is_proxy():
                instance.convert_to_static()
        self.layout.cleanup()
        for number, index in enumerate(sorted(self.cell.each_child_cell())):
            child = self.layout.cell(index)
            child.name = f"{self.name}_{child.name.split('$')[0]}_{number}"
        path = os.path.join(ROOT, "build/layout", self.name + ".gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        return path


class Device:
    """A kit transistor with its poly gate strap. Local y grows from the diffusion towards the gate strap."""

    def __init__(self, sheet, model, w, l, ng, x, y, flip=False, gate_reach=0.0):
        self.sheet, self.ng, self.l = sheet, ng, l
        # A finger under 0.3 um is drawn as a dog bone: 0.3 um contact pads, each gate 0.03 further out
        bone = w / ng < 0.3
        self.finger = max(snap(w / ng), 0.3)
        self.start = GATE_START + (0.03 if bone else 0.0)
        self.poly_end = self.finger + (0.105 if bone else 0.18)
        self.pitch = l + PITCH_EXTRA + (0.06 if bone else 0.0)
        self.x, self.y, self.flip = x, y, flip
        self.width = ng * self.pitch + 0.30
        params = {"w": um(w), "l": um(l), "ng": str(ng)}
        sheet.pcell(PCELLS[model], params, x, y + self.finger if flip else y, mirror=flip)
        self.y1, self.y2 = y, y + self.finger
        self.bus_edge = self.gy(-BUS_GAP)
        self._gate_strap(gate_reach)

    def gy(self, local):
        return self.y + self.finger - local if self.flip else self.y + local

    def columns(self, role):
        first = 0 if role == "s" else 1
        return [self.x + COLUMN + n * self.pitch for n in range(first, self.ng + 1, 2)]

    def fingers(self):
        return [self.x + self.start + n * self.pitch + self.l / 2 for n in range(self.ng)]

    @property
    def right(self):
        return self.x + self.width

    def _gate_strap(self, reach):
        """Poly strap over all fingers, widened by reach (negative: to the left) for a via beside the diffusion."""
        left, right = self.x + self.start, self.x + self.start + (self.ng - 1) * self.pitch + self.l
        if reach < 0:
            left = self.x + reach
        elif reach > 0:
            right = self.x + self.width + reach
        if right - left < 0.34:
            middle = (left + right) / 2
            left, right = middle - 0.17, middle + 0.17
        s = self.sheet
        s.rect(POLY, left, self.gy(self.poly_end), right, self.gy(self.finger + 0.52))
        s.rect(METAL1, left, self.gy(self.finger + 0.22), right, self.gy(self.finger + 0.48))
        count = int((right - left - 0.14 + 0.2) / 0.36)  # 0.16 contacts 0.2 apart, 0.07 inside the poly
        start = (left + right) / 2 - (count * 0.36 - 0.2) / 2
        for n in range(count):
            x = start + n * 0.36
            s.rect(CONT, x, self.gy(self.finger + 0.27), x + 0.16, self.gy(self.finger + 0.43))
        self.gate_left, self.gate_right = left, right
        self.gate_y = self.gy(self.finger + 0.35)

    def gate_x(self):
        """Where a via fits on the gate strap, clear of the columns' risers."""
        if self.l >= 0.7:
            return self.fingers()[len(self.fingers()) // 2]
        return self.gate_left + 0.2 if self.gate_left < self.x else self.gate_right - 0.2

    def gate(self, track_y, x=None):
        """Via on the gate strap and Metal2 to the track; with an even number of fingers, one on
        each of the two middle fingers, so that the device stays mirror symmetric."""
        if x is None and self.l >= 0.7 and self.ng % 2 == 0:
            xs = self.fingers()[self.ng // 2 - 1:self.ng // 2 + 1]
        else:
            xs = [self.gate_x() if x is None else x]
        for x in xs:
            self.sheet.drop(x, self.gate_y, track_y)
        return xs

    def riser(self, role, track_y):
        """Via at the gate end of each column of role and a Metal2 wire to the track at track_y."""
        xs = self.columns(role)
        y = self.gy(self.finger - PAD)
        for x in xs:
            # wider pad, so that a short column alone still has the Metal1 minimum area
            self.sheet.rect(METAL1, x - 0.175, y - PAD, x + 0.175, y + PAD)
            self.sheet.drop(x, y, track_y)
        return xs

    def rail(self, role, edge=None):
        """Metal1 from each column of role to a supply bus, by default the one beside this device."""
        for x in self.columns(role):
            self.sheet.rect(METAL1, x - 0.08, self.gy(0.1), x + 0.08, self.bus_edge if edge is None else edge)

    def tie_gate(self):
        """Gate strap joined to the first column on Metal1, for a gate on its own source."""
        x = self.x + COLUMN
        self.sheet.rect(METAL1, x - 0.08, self.gy(self.finger - 0.05), self.gate_left, self.gy(self.finger + 0.48))


def span(*groups):
    xs = [x for group in groups for x in group]
    return min(xs), max(xs)


def well(sheet, x1, y1, x2, y2):
    sheet.rect(NWELL, x1, y1, x2, y2)


def picture(path, name):
    view = pya.LayoutView()
    view.load_layout(path, "sg13g2")
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    png = os.path.join(ROOT, "doc", f"layout_{name}.png")
    view.save_image(png, 900, 600)


# clair_bias
BIAS = {
    "xma": ("sg13_lv_pmos", 4, 4, 1),
    "xmb": ("sg13_lv_pmos", 4, 4, 1),
    "xmc": ("sg13_lv_pmos", 4, 4, 1),
    "xmt": ("sg13_lv_pmos", 4, 4, 1),
    "xmw": ("sg13_lv_pmos", 1, 40, 1),
    "xmf": ("sg13_lv_pmos", 1, 4, 1),
    "xmr": ("sg13_hv_pmos", 40, 2, 4),
    "xmv": ("sg13_lv_nmos", 1, 16, 2),
    "xms": ("sg13_lv_nmos", 0.5, 16, 1),
    "xmk": ("sg13_lv_nmos", 0.5, 16, 1),
    "xmi": ("sg13_lv_nmos", 0.5, 32, 1),
    "xmj": ("sg13_lv_pmos", 4.8, 1, 32),
    "xmgp": ("sg13_lv_pmos", 0.15, 48, 1),
    "xmgn": ("sg13_lv_pmos", 0.15, 48, 1),
    "xmsp": ("sg13_lv_pmos", 0.15, 10, 1),
    "xmsn": ("sg13_lv_pmos", 0.15, 10, 1),
    "xmtp": ("sg13_lv_nmos", 0.5, 1, 1),
    "xmtn": ("sg13_lv_nmos", 0.5, 1, 1),
}


def bias():
    s = Sheet("clair_bias")
    gap = 1.5
    p_row = 2.5
    vdd_row = ("xmj", "xmw", "xma", "xmb", "xmt", "xmc")
    low_row = ("xmgp", "xmgn", "xmsp", "xmsn")

    # pmos row in the vdd well
    d, x = {}, 0.0
    for name in vdd_row:
        d[name] = Device(s, *BIAS[name], x, p_row)
        x = d[name].right + gap

    # replica and boost sources below the vdd tie, in the same well, gates facing down onto a channel of their own
    vdd_bottom = p_row - TAP_GAP - 1.0
    x = 0.0
    for name in low_row:
        d[name] = Device(s, *BIAS[name], x, vdd_bottom - TAP_GAP - 0.3, flip=True)
        d[name].rail("s", vdd_bottom + 0.1)
        x = d[name].right + gap
    vdd_well_right = max(d[name].right for name in vdd_row + low_row) + 0.31

    # boost switches on the substrate between the two wells
    # They stay at the pmos row's height because their N+ must lie within 20 um of the vss tie
    # above the nmos row (LU.b), and the channel below the replicas is out of that reach.
    x = vdd_well_right + 1.0
    for name in ("xmtp", "xmtn"):
        d[name] = Device(s, *BIAS[name], x, p_row)
        x = d[name].right + 1.0

    # lift well
    lift_left = x + 0.5
    x = lift_left + 0.62
    for name in ("xmf", "xmr"):
        d[name] = Device(s, *BIAS[name], x, p_row)
        x = d[name].right + 2.0
    lift_well = (lift_left, d["xmr"].right + 0.62)

    # nmos row, gates facing down onto the shared channel
    p_gates = max(d[name].gate_y for name in d) + 0.26
    tracks = [p_gates + 0.5 + n * TRACK_PITCH for n in range(8)]
    n_row = tracks[-1] + 0.5 + 0.26 + 0.35
    x = 0.0
    for name in ("xmi", "xmv", "xms", "xmk"):
        d[name] = Device(s, *BIAS[name], x, n_row, flip=True)
        x = d[name].right + gap
    right_edge = lift_well[1] + 1.0

    # supplies
    vdd_y = s.supply("ntap1", -0.5, vdd_well_right - 0.5, p_row, -1)
    lift_y = s.supply("ntap1", lift_well[0] + 0.5, lift_well[1] - 0.5, p_row, -1)
    vss_y = s.supply("ptap1", -0.5, right_edge, max(d[n].y2 for n in ("xmi", "xmv", "xms", "xmk")), 1)

    low_gates = min(d[name].gate_y for name in low_row) - 0.26
    vpi_low, vprp, vprn, boost_p, boost_n = [low_gates - 0.5 - n * TRACK_PITCH for n in range(5)]

    well(s, -1.0, d["xmgp"].y1 - 0.31, vdd_well_right, p_row + max(d[n].finger for n in vdd_row) + 0.31)
    well(s, lift_well[0], lift_y - 1.0, lift_well[1], p_row + d["xmr"].finger + 0.62)
    for name in ("xmj", "xmw", "xma", "xmb", "xmt", "xmf", "xmr", "xmi", "xmv", "xms", "xmk"):
        d[name].rail("s")

    # channel, bottom to top
    vpi, vbp, iref, lift, vss, vx, vcp, vcn = tracks
    s.track(vbp, *span(d["xma"].riser("d", vbp), d["xma"].gate(vbp), d["xmb"].gate(vbp), d["xmt"].gate(vbp),
                       d["xmc"].riser("s", vbp)))
    s.track(iref, *span(d["xmb"].riser("d", iref), d["xmc"].gate(iref)))
    vcm_x = d["xmf"].gate(iref)[0]
    s.track(iref, vcm_x - 0.5, vcm_x + 0.5)
    s.track(lift, *span(d["xmt"].riser("d", lift), d["xmf"].riser("s", lift)))
    vss_x = right_edge - 0.5
    s.track(vss, *span(d["xmf"].riser("d", vss), [vss_x]))
    s.drop(vss_x, vss, vss_y)
    s.track(vx, *span(d["xmr"].riser("d", vx), d["xmr"].gate(vx), d["xmk"].riser("d", vx)))
    s.track(vcp, *span(d["xmw"].riser("d", vcp), d["xmw"].gate(vcp), d["xms"].riser("d", vcp)))
    s.track(vcn, *span(d["xmc"].riser("d", vcn), d["xmv"].riser("d", vcn), d["xmv"].gate(vcn), d["xms"].gate(vcn),
                       d["xmk"].gate(vcn), d["xmi"].gate(vcn)))

    # replica bias, down the left side to the channel below
    vpi_x = -1.6
    s.track(vpi, *span(d["xmj"].riser("d", vpi), d["xmj"].gate(vpi), d["xmi"].riser("d", vpi), [vpi_x]))
    s.drop(vpi_x, vpi, vpi_low)
    s.track(vpi_low, *span([vpi_x], *(d[name].gate(vpi_low) for name in low_row)))

    # replica gates and boost, out to the switches in the gap
    s.track(vprp, *span(d["xmgp"].riser("d", vprp), d["xmtp"].riser("s", vprp)))
    s.track(vprn, *span(d["xmgn"].riser("d", vprn), d["xmtn"].riser("s", vprn)))
    s.track(boost_p, *span(d["xmsp"].riser("d", boost_p), d["xmtp"].riser("d", boost_p)))
    s.track(boost_n, *span(d["xmsn"].riser("d", boost_n), d["xmtn"].riser("d", boost_n)))

    # settle, on Metal1 across both gate straps
    s.rect(METAL1, d["xmtp"].gate_left, d["xmtp"].gy(d["xmtp"].finger + 0.22), d["xmtn"].gate_right,
           d["xmtp"].gy(d["xmtp"].finger + 0.48))

    # ports
    s.label("vdd", 1.0, vdd_y)
    s.label("vss", 1.0, vss_y)
    s.label("vbp", d["xma"].columns("d")[0], vbp)
    s.label("iref", d["xmb"].columns("d")[0], iref)
    s.label("vcm", vcm_x, iref)
    s.label("vx", d["xmr"].columns("d")[0], vx)
    s.label("vcp", d["xmw"].columns("d")[0], vcp)
    s.label("vcn", d["xmc"].columns("d")[0], vcn)
    s.label("vprp", d["xmgp"].columns("d")[0], vprp)
    s.label("vprn", d["xmgn"].columns("d")[0], vprn)
    s.label("settle", d["xmtp"].gate_x(), d["xmtp"].gate_y)
    return s.finish()


# clair_pseudo
PSEUDO = {
    "xmp": ("sg13_hv_nmos", 0.3, 200, 1),
    "xmn": ("sg13_hv_nmos", 0.3, 200, 1),
    "xrp": ("sg13_hv_nmos", 19.2, 2, 64),
    "xrn": ("sg13_hv_nmos", 19.2, 2, 64),
    "xsp": ("sg13_hv_nmos", 0.5, 1, 1),
    "xsn": ("sg13_hv_nmos", 0.5, 1, 1),
}


def pseudo():
    """The two sides are mirror images about the channel that carries ap, settle and an."""
    s = Sheet("clair_pseudo")
    low = 0.0
    tall = PSEUDO["xsp"][1] / PSEUDO["xsp"][3]
    tracks = [low + tall + 0.52 + 0.6 + n * TRACK_PITCH for n in range(3)]
    high = tracks[-1] + 0.6 + 0.52 + tall
    gate_x = -0.9  # the element's gate, down the left side to its replica's track

    # From the channel outwards on each side: element and switch, the source buses of the element
    # and of the replica, the replica with its gates facing out onto its own track, a substrate tie
    d, side = {}, {}
    for element, switch, replica, edge, out in (("xmp", "xsp", "xrp", low, -1), ("xmn", "xsn", "xrn", high, 1)):
        for name in (element, switch):
            model, w, l, ng = PSEUDO[name]
            x = 0.0 if name == element else d[element].right + 1.0
            d[name] = Device(s, model, w, l, ng, x, edge - w / ng if out > 0 else edge, flip=out > 0,
                             gate_reach=-1.2 if name == element else 0.0)
        model, w, l, ng = PSEUDO[replica]
        r_edge = edge + out * (2 * BUS_GAP + 1.4)
        d[replica] = Device(s, model, w, l, ng, 0.0, r_edge if out > 0 else r_edge - w / ng, flip=out < 0)
        buses = [edge + out * (BUS_GAP + 0.25), r_edge - out * (BUS_GAP + 0.25)]
        for y, right in zip(buses, (d[switch].columns("s")[0], d[replica].right)):
            s.rect(METAL1, -0.3, y - 0.25, right + 0.08, y + 0.25)
        for name in (element, switch):
            d[name].rail("s", buses[0])
        d[replica].rail("s", buses[1])
        track = d[replica].gate_y + out * (0.26 + 0.5)
        s.track(track, *span(d[replica].riser("d", track), d[replica].gate(track), d[element].gate(track, gate_x)))
        tie = track + out * 0.6
        side[element] = {"buses": buses, "track": track, "tie": tie, "oxide": d[replica].gate_y + out * 0.6}
    right = d["xsp"].right + 1.0
    s.rect(THICK_OXIDE, gate_x - 0.7, side["xmp"]["oxide"], d["xsp"].right + 0.4, side["xmn"]["oxide"])

    # vx on both buses of the ap side; the an side keeps fa and ft apart
    s.rect(METAL1, -0.3, side["xmp"]["buses"][1] - 0.25, 0.23, side["xmp"]["buses"][0] + 0.25)

    # substrate ties, joined down the right side
    bottom, _ = s.tap("ptap1", gate_x - 0.7, right + 0.5, side["xmp"]["tie"], -1)
    _, top = s.tap("ptap1", gate_x - 0.7, right + 0.5, side["xmn"]["tie"], 1)
    vss_low, vss_high = bottom + 0.39, top - 0.39
    s.drop(right, vss_low, vss_high)

    # channel
    ap, settle, an = tracks
    s.track(ap, *span(d["xmp"].riser("d", ap), d["xsp"].riser("d", ap)))
    s.track(an, *span(d["xmn"].riser("d", an), d["xsn"].riser("d", an)))
    s.track(settle, *span(d["xsp"].gate(settle), d["xsn"].gate(settle)))

    # ports
    s.label("ap", d["xmp"].columns("d")[0], ap)
    s.label("an", d["xmn"].columns("d")[0], an)
    s.label("vx", 1.0, side["xmp"]["buses"][0])
    s.label("fa", 1.0, side["xmn"]["buses"][0])
    s.label("ft", 1.0, side["xmn"]["buses"][1])
    s.label("vprp", d["xrp"].columns("d")[0], side["xmp"]["track"])
    s.label("vprn", d["xrn"].columns("d")[0], side["xmn"]["track"])
    s.label("settle", d["xsp"].gate_x(), settle)
    s.label("vss", 1.0, vss_low)
    return s.finish()


# clair_ota: model, w, l, ng, nets (drain gate source) and the instances that share it
OTA = {
    "xm0": ("sg13_lv_pmos", 32, 4, 8, "tail vbp vdd", 1),
    "xm1": ("sg13_hv_pmos", 320, 2, 32, "dp ap tail", 4),
    "xm2": ("sg13_hv_pmos", 320, 2, 32, "dn an tail", 4),
    "xm3": ("sg13_lv_nmos", 20, 40, 2, "dp dp vss", 2),
    "xm4": ("sg13_lv_nmos", 20, 40, 2, "dn dn vss", 2),
    "xm5": ("sg13_lv_nmos", 20, 40, 2, "sp dp vss", 2),
    "xm6": ("sg13_lv_nmos", 20, 40, 2, "sn dn vss", 2),
    "xm7": ("sg13_lv_nmos", 40, 10, 4, "out vcn sp", 1),
    "xm8": ("sg13_lv_nmos", 40, 10, 4, "fold vcn sn", 1),
    "xm9": ("sg13_lv_pmos", 16, 40, 1, "up fold vdd", 2),
    "xm10": ("sg13_lv_pmos", 16, 40, 1, "uo fold vdd", 2),
    "xm11": ("sg13_lv_pmos", 8, 2, 1, "fold vcp up", 1),
    "xm12": ("sg13_lv_pmos", 8, 2, 1, "out vcp uo", 1),
    "xmy": ("sg13_lv_pmos", 1, 4, 1, "pu vbp vdd", 1),
    "xmu": ("sg13_lv_pmos", 32, 1, 2, "vss out pu", 1),
    "xmg": ("sg13_lv_nmos", 8, 2, 1, "vdd pu pn", 1),
    "xmh": ("sg13_lv_nmos", 0.5, 32, 1, "pn vcn vss", 1),
    "xmf": ("sg13_lv_nmos", 3, 8, 1, "vdd pn fb", 1),
    "xms": ("sg13_lv_nmos", 0.5, 16, 1, "fb vcn vss", 1),
    "dummy": ("sg13_hv_pmos", 10, 2, 1, "tail tail tail", 1),
}

# Rows from the bottom: tie, the net on it, the instances from left to right, and whether the channel
# order is reversed. The nmos mirrors are interdigitated over four rows and the input pair is ABBA
# over BAAB. The second pair row reverses its channel, so that ap and an cross the same wires.
OTA_ROWS = [
    ("ptap1", "vss", ["xm3", "xm5"], False),
    ("ptap1", "vss", ["xm4", "xm6"], False),
    ("ptap1", "vss", ["xm6", "xm4"], False),
    ("ptap1", "vss", ["xm5", "xm3"], False),
    ("ptap1", "vss", ["xm7", "xm8"], False),
    ("ptap1", "vss", ["xmg", "xmh", "xmf", "xms"], False),
    ("ntap1", "pu", ["xmu"], False),
    ("ntap1", "tail", ["dummy", "xm1", "xm2", "xm2", "xm1", "dummy"], False),
    ("ntap1", "tail", ["dummy", "xm2", "xm1", "xm1", "xm2", "dummy"], True),
    ("ntap1", "vdd", ["xm11", "xm0", "xm12", "xmy"], False),
    ("ntap1", "vdd", ["xm9", "xm10"], False),
    ("ntap1", "vdd", ["xm10", "xm9"], False),
]

# Channel order within a row, and the Metal2 spines that join a net's rows at the sides.
# The spines of ap and an mirror each other, with the same spines between them and the rows.
OTA_TRACKS = ["vdd", "tail", "sp", "dp", "ap", "vbp", "vcp", "up", "fold", "out", "pu", "pn", "fb", "vcn", "uo", "an", "dn",
              "sn", "vss"]
OTA_LEFT = ["vss", "sp", "dp", "ap", "tail", "vdd", "up", "fold", "pu"]
OTA_RIGHT = ["vss", "sn", "dn", "an", "tail", "vdd", "uo", "out", "vcn"]
OTA_PORTS = ["vdd", "vss", "ap", "an", "out", "fb", "vbp", "vcn", "vcp"]


def ota():
    s = Sheet("clair_ota")
    gap = 1.0
    rows = []
    base = 0.0
    for number, (tie, rail, names, reverse) in enumerate(OTA_ROWS):
        height = 1.0 if tie == "ntap1" else 0.78
        y = base + height + TAP_GAP
        units, x = [], 0.0
        for name in names:
            model, w, l, ng, nets, count = OTA[name]
            unit = Device(s, model, w / count, l, max(1, ng // count), x, y)
            units.append((name, unit, dict(zip("dgs", nets.split()))))
            x = unit.right + gap
        rows.append({"tie": tie, "rail": rail, "units": units, "base": base, "y": y, "right": x - gap,
                     "top": y + max(unit.finger for _, unit, _ in units)})
        row = rows[-1]
        nets = {net for _, _, pins in units for net in pins.values()} - {rail}
        first = max(unit.gate_y for _, unit, _ in units) + 0.76
        order = [net for net in OTA_TRACKS if net in nets]
        order = order[::-1] if reverse else order
        row["tracks"] = {net: first + n * TRACK_PITCH for n, net in enumerate(order)}
        base = first + (len(row["tracks"]) - 1) * TRACK_PITCH + 0.6
        following = OTA_ROWS[number + 1][1] if number + 1 < len(OTA_ROWS) else rail
        base += 3.0 if following != rail and "vss" not in (following, rail) else 0.0
        base += 1.0 if following != rail and "vss" in (following, rail) else 0.0
    width = max(row["right"] for row in rows)
    spine_x = {net: [] for net in OTA_LEFT + OTA_RIGHT}
    for n, net in enumerate(OTA_LEFT):
        spine_x[net].append(-2.0 - n * 0.8)
    for n, net in enumerate(OTA_RIGHT):
        spine_x[net].append(width + 2.0 + n * 0.8)
    joints = {net: [] for net in spine_x}

    # ties, rails and the channel above each row
    for row in rows:
        rail = row["rail"]
        row["bus"] = s.supply(row["tie"], -0.5, row["right"] + 0.5, row["y"], -1)
        if rail in spine_x:
            for x in spine_x[rail]:
                s.rect(METAL1, x, row["bus"] - 0.3, -0.5 if x < 0 else row["right"] + 0.5, row["bus"] + 0.3)
            joints[rail].append(row["bus"])
        reach = {net: [] for net in row["tracks"]}
        for name, unit, pins in row["units"]:
            for role in "sd":
                if pins[role] == rail:
                    unit.rail(role)
                else:
                    reach[pins[role]] += unit.riser(role, row["tracks"][pins[role]])
            if pins["g"] == rail:
                unit.tie_gate()
            else:
                reach[pins["g"]] += unit.gate(row["tracks"][pins["g"]])
        for net, y in row["tracks"].items():
            xs = reach[net] + spine_x.get(net, [])
            s.track(y, min(xs), max(xs))
            if net in spine_x:
                joints[net].append(y)

    # spines
    for net, ys in joints.items():
        for x in spine_x[net]:
            for y in ys:
                s.via(x, y)
            s.rect(METAL2, x - PAD, min(ys) - PAD, x + PAD, max(ys) + PAD)

    # wells, one for the input pair at tail, over both its channels, one for the pmos load at vdd and one for xmu at pu
    pair = [row for row in rows if row["rail"] == "tail"]
    well(s, -1.0, pair[0]["base"] - 0.5, max(row["right"] for row in pair) + 1.0, max(pair[-1]["tracks"].values()) + 0.5)
    for rail in ("vdd", "pu"):
        group = [row for row in rows if row["rail"] == rail]
        well(s, -1.0, group[0]["base"] - 0.5, max(row["right"] for row in group) + 1.0, group[-1]["top"] + 0.31)

    # ports
    for port in OTA_PORTS:
        row = next(row for row in rows if port in row["tracks"] or port == row["rail"])
        y = row["bus"] if port == row["rail"] else row["tracks"][port]
        x = spine_x[port][0] if port in spine_x and port != row["rail"] else 0.0
        if port in row["tracks"] and port not in spine_x:
            x = min(x for _, unit, pins in row["units"] for x in ([unit.gate_x()] if pins["g"] == port else [])
                    + (unit.columns("d") if pins["d"] == port else []) + (unit.columns("s") if pins["s"] == port else []))
        s.label(port, x, y)
    return s.finish()


for draw in (bias, pseudo, ota):
    path = draw()
    picture(path, os.path.basename(path)[:-4])
