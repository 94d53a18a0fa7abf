"""clair_bias: Wilson mirror, cascode gates, vx lift and the pseudo-resistors' replica bias."""
from sheet import METAL1, TAP_GAP, TRACK_PITCH, Device, Sheet, span, well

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


def draw():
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
