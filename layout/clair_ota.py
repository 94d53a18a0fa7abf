"""clair_ota: input pair, mirrors, cascodes and the level shift."""
from sheet import METAL1, METAL2, PAD, TAP_GAP, TRACK_PITCH, Device, Sheet, well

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


def draw():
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
