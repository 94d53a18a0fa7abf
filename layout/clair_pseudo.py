"""clair_pseudo: the two gate-biased pseudo-resistors, their replicas and settle switches."""
from sheet import BUS_GAP, METAL1, THICK_OXIDE, TRACK_PITCH, Device, Sheet, span

PSEUDO = {
    "xmp": ("sg13_hv_nmos", 0.3, 200, 1),
    "xmn": ("sg13_hv_nmos", 0.3, 200, 1),
    "xrp": ("sg13_hv_nmos", 19.2, 2, 64),
    "xrn": ("sg13_hv_nmos", 19.2, 2, 64),
    "xsp": ("sg13_hv_nmos", 0.5, 1, 1),
    "xsn": ("sg13_hv_nmos", 0.5, 1, 1),
}


def draw():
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
