"""Drawing helpers shared by the cell scripts: one Sheet a cell, the kit's transistors and their straps."""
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
        static_copies(self.layout, self.cell, self.name)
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


def static_copies(layout, cell, prefix):
    """The PCells placed in cell as static copies with prefix in front of their names, so that
    the cells' GDS files merge without clashes."""
    for instance in list(cell.each_inst()):
        if instance.cell.is_proxy():
            instance.convert_to_static()
    layout.cleanup()
    for number, index in enumerate(sorted(cell.each_child_cell())):
        child = layout.cell(index)
        child.name = f"{prefix}_{child.name.split('$')[0]}_{number}"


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
