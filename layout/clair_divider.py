"""clair_divider: forty rhigh units in one row, with the lead capacitor under it."""
from sheet import METAL1, METAL2, PAD, TRACK, Sheet

UNITS = 40
LENGTH = 148.5
PITCH = 1.4  # keeps 0.5 um between the units' SalBlock (Sal.b 0.42)
LOWER = (4, 12, 20, 28, 36)  # one unit in eight, so that both legs sit on one gradient
HEAD = 0.28  # head contact's centre beyond the body's end
JUMP, BRIDGE, STRIP = 1.0, 1.8, 2.2  # head to the Metal1 jumps, the Metal2 bridges and the tie strip
HEAD_M1 = (0.23, 0.13)  # half the head's Metal1, across and along the unit
METAL5, TOPMETAL1 = (67, 0), (126, 0)
CAP = 24.0
CAP_RIM = 0.6  # the PCell's Metal5 beyond the MIM
STACK_TM1 = 0.82  # half the Metal2 to TopMetal1 stack's TopMetal1


def centre(position):
    """Head centre along x of the unit at position; the dummies are at -1 and UNITS."""
    return (position + 1) * PITCH + 0.25


def chain():
    """Heads of every net as (position, end), end -1 at the bottom and +1 at the top.

    Each leg's units alternate their direction, so every series join falls at one end of the row."""
    upper = [p for p in range(UNITS) if p not in LOWER]
    up_nets = ["fb"] + [f"u{n}" for n in range(1, len(upper))] + ["fa"]
    low_nets = ["fa", "l1", "l2", "ft", "l4", "vx"]
    heads = {}
    for positions, nets, first in ((upper, up_nets, -1), (list(reversed(LOWER)), low_nets, 1)):
        for n, position in enumerate(positions):
            entry = first if n % 2 == 0 else -first
            heads.setdefault(nets[n], []).append((position, entry))
            heads.setdefault(nets[n + 1], []).append((position, -entry))
    return heads


def draw():
    s = Sheet("clair_divider")
    top = LENGTH

    def head_y(end):
        return -HEAD if end < 0 else top + HEAD

    def out(end, distance):
        return head_y(end) + end * distance

    def m2(x1, y1, x2, y2):
        s.rect(METAL2, min(x1, x2) - PAD, min(y1, y2) - PAD, max(x1, x2) + PAD, max(y1, y2) + PAD)

    # units and dummies
    for position in range(-1, UNITS + 1):
        s.pcell("rhigh", {"w": "0.5u", "l": f"{LENGTH:g}u", "b": "0", "ps": "0.18u"}, (position + 1) * PITCH, 0.0)

    # substrate ties above and below the row, joined over the left dummy
    left, right = centre(-1) - 0.8, centre(UNITS) + 0.8
    strips = {}
    for end in (-1, 1):
        bottom, upper_edge = s.tap("ptap1", left, right, out(end, STRIP), end)
        strips[end] = (bottom + upper_edge) / 2
        if end < 0:
            row_bottom = bottom
    x = centre(-1)
    for end in (-1, 1):
        s.via(x, strips[end])
        s.via(x, head_y(end))
    m2(x, strips[-1], x, strips[1])
    x = centre(UNITS)
    for end in (-1, 1):
        s.rect(METAL1, x - 0.13, head_y(end), x + 0.13, strips[end])

    # series joins
    bridges = {}
    for net, heads in chain().items():
        if not net.startswith("u"):
            # lower leg and ports on Metal2 bridges
            end = heads[0][1]
            y = out(end, BRIDGE)
            xs = sorted(centre(p) for p, _ in heads)
            for x in xs:
                s.via(x, head_y(end))
                m2(x, head_y(end), x, y)
            if len(xs) > 1:
                s.rect(METAL2, xs[0] - PAD, y - TRACK / 2, xs[-1] + PAD, y + TRACK / 2)
            bridges[net] = (xs, y)
            continue
        (p1, end), (p2, other) = sorted(heads)
        assert end == other, net
        x1, x2 = centre(p1), centre(p2)
        if p2 - p1 == 1:
            s.rect(METAL1, x1 - HEAD_M1[0], head_y(end) - HEAD_M1[1], x2 + HEAD_M1[0], head_y(end) + HEAD_M1[1])
        else:
            # over a lower-leg unit, clear of its head
            y = out(end, JUMP)
            for x in (x1, x2):
                s.rect(METAL1, x - 0.13, head_y(end), x + 0.13, y)
            s.rect(METAL1, x1 - 0.13, y - TRACK / 2, x2 + 0.13, y + TRACK / 2)

    # lead capacitor under the row, bottom plate up to fb
    fb_x = bridges["fb"][0][0]
    plate_top = row_bottom - 2.0
    cap_x, cap_y = 1.0, plate_top - CAP_RIM - CAP
    s.pcell("cmim", {"w": f"{CAP:g}u", "l": f"{CAP:g}u"}, cap_x, cap_y)
    fb_stack = plate_top + 1.0
    s.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, fb_x, fb_stack)
    s.rect(METAL5, fb_x - 0.5, plate_top - 0.5, fb_x + 0.5, fb_stack + 0.5)
    m2(fb_x, fb_stack, fb_x, bridges["fb"][1])

    # top plate out past the bottom plate's edge to fa, which comes down the right side
    fa_xs, fa_y = bridges["fa"]
    stack_x = cap_x + CAP + CAP_RIM + 2.0 + STACK_TM1
    stack_y = cap_y + CAP / 2
    s.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, stack_x, stack_y)
    s.rect(TOPMETAL1, cap_x + CAP - 4.0, stack_y - 1.0, stack_x + STACK_TM1, stack_y + 1.0)
    side = centre(UNITS + 1)
    s.rect(METAL2, fa_xs[-1], fa_y - TRACK / 2, side + PAD, fa_y + TRACK / 2)
    m2(side, stack_y, side, fa_y)
    m2(stack_x, stack_y, side, stack_y)

    # ports
    s.label("fb", fb_x, out(-1, STRIP + 1.0), METAL2)
    s.label("fa", side, top / 2, METAL2)
    ft_xs, ft_y = bridges["ft"]
    s.label("ft", sum(ft_xs) / 2, ft_y, METAL2)
    vx_xs, vx_y = bridges["vx"]
    s.label("vx", vx_xs[0], vx_y, METAL2)
    s.label("vss", (left + right) / 2, strips[-1], METAL1)
    return s.finish()
