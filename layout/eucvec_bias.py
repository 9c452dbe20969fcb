#!/usr/bin/env python3
"""eucvec_bias, the bias block, drawn with gdstk: writes build/gds/eucvec_bias.gds.

usage: eucvec_bias.py [--out build/gds/eucvec_bias.gds]

From the bottom: the VBN mirror (XMB0 interdigitated with its sinks XMN1, XMS1 and XMS0 in pairs
of fingers, dummies at the ends); the replica islands in the fingers of the devices that they copy
(XMC1 and XMF in the DAC cascode's 2/0.15, XMV1 in the s2d's 5.2/0.15, XMRS and XMRR in the
steering and route switches' fingers, XML1 in the core pair's LVT 1.625/0.15); the LVT follower
XMK; the PMOS row (XMP1 interdigitated with its copies XMP2, XMP3 and XMP4). The three poly
resistors stand at the left, then a channel of m3 columns, one a net, which the rows' m2 lines
reach; the two MIMs lie over the rows, their met3 plates on VSS.
"""
import argparse

from prims import (BAR_GAP, Cell, Mos, column, hline, mim, poly_contact_row, res_high_po, snap, stack, tap_strip,
                   via1, via2, via3, via_array, vline, write)


# ---- the channel: one m3 column a net, left of the rows -----------------------------------------
CH_X0 = 7.5                     # the first column
CH_PITCH = 0.9
CH_W = 0.5                      # as wide as a via2's m3 pad, so that pads make no notches
CH_NETS = ["IREF", "VBN", "nus", "nvt", "ncm", "ncs", "pb", "VCAS", "VBIN", "VBCORE", "VDD", "VSS"]
ROW_X0 = CH_X0 + CH_PITCH * len(CH_NETS) + 1.0           # the rows' left edge


def col(net):
    return CH_X0 + CH_PITCH * CH_NETS.index(net)


def to_column(c, net, x, y, width=0.14, carries=None, name=None):
    """an m2 line at y from x to the net's column, and a via2 there; carries: the DC current on
    them, listed at the line's middle and at the cut"""
    xc = col(net)
    hline(c, "m2", min(x, xc) - 0.2, max(x, xc) + 0.2, y, width)
    via2(c, xc, y)
    if carries:
        name = name or f"{net}_{y:.2f}"
        c.strap(f"{name}_m2", "m2", (x + xc) / 2, y, "y", width, carries)
        c.cuts(f"{name}_via2", "via2", (xc - 0.1, y - 0.1, xc + 0.1, y + 0.1), 1, carries)


def drain_via(c, name, x, y, carries):
    """a via1 from a drain strip to its m2 line, listed with the strip's share"""
    via1(c, x, y, m1=(0.26, 0.32), m2=(0.32, 0.26))
    if carries:
        c.cuts(f"{name}_via1", "via1", (x - 0.1, y - 0.1, x + 0.1, y + 0.1), 1, carries)


# ---- a row of fingers with li gate bars ---------------------------------------------------------

def island(c, x0, y0, w, l, strips, gates, kind="n", bar="top", bar_gap=None):
    """one diffusion of len(gates) fingers; strips: the net of each source/drain strip (one more
    than the gates); gates: the instance of each finger (None: a dummy, its strips on one net).
    One poly bar a run of fingers with the same gate net, li-contacted (no m1), on the bar side;
    gate_net: {instance: net}. Returns the Mos, the strips' x by net and the bar's li y."""
    nf = len(gates)
    m = Mos(c, x0, y0, w, l, nf, kind=kind, bars={bar: [list(range(nf))]}, contact=False, bar_gap=bar_gap)
    gap = BAR_GAP[kind] if bar_gap is None else bar_gap
    yb = m.y1 + gap if bar == "top" else y0 - gap - 0.33
    xs = [g + l / 2 for g in m.gx]
    yc = poly_contact_row(c, xs, yb, metal=False)
    hline(c, "li", xs[0] - 0.165, xs[-1] + 0.165, yc, 0.17)
    at = {}
    for k, net in enumerate(strips):
        at.setdefault(net, []).append(m.sd[k])
    m.bar_yc = yc
    return m, at


def gate_pin(c, x_end, yc):
    """the end of a li gate line: li on to x_end, mcon, and an m1 pad there. Returns (x, y)."""
    c.rect("mcon", x_end - 0.085, yc - 0.085, x_end + 0.085, yc + 0.085)
    c.rect("m1", x_end - 0.185, yc - 0.13, x_end + 0.185, yc + 0.13)
    return x_end, yc


def li_to(c, x_from, x_to, yc):
    hline(c, "li", min(x_from, x_to) - 0.085, max(x_from, x_to) + 0.085, yc, 0.17)


# ---- the whole block ----------------------------------------------------------------------------

XRVT_L = 20.9            # the schematic's length of XRVT (LVS does not compare it)
A_PAIRS = ["XMS0", "XMB0", "XMS0", "XMN1", "XMB0", "XMS0", "XMS1", "XMS0", "XMB0", "XMN1", "XMS0", "XMB0", "XMS0"]
A_DRAIN = {"XMB0": "IREF", "XMN1": "pb", "XMS1": "ncs", "XMS0": "nus"}
A_TRACK = {"nus": 0.2, "ncs": 0.6, "pb": 1.0, "IREF": 1.4}     # m2 over the row, from its lower edge
P_PAIRS = ["XMP4", "XMP4", "XMP1", "XMP4", "XMP3", "XMP4", "XMP1", "XMP4", "XMP4", "XMP2",
           "XMP3", "XMP4", "XMP1", "XMP4", "XMP3", "XMP4", "XMP1", "XMP4", "XMP4"]   # and XMP2's third finger
P_DRAIN = {"XMP1": "pb", "XMP2": "VCAS", "XMP3": "VBIN", "XMP4": "VBCORE"}
P_TRACK = {"VBCORE": 1.5, "VBIN": 3.5, "VCAS": 5.5, "pb": 7.5}


def paired(pairs, drain, end_net, single=None):
    """strips and gates of a row of finger pairs (S G D G S, sources shared) with a dummy at each
    end: strips[k], gates[k]. single: an instance with one more finger, last in the row, whose
    drain strip the right-hand dummy shares on both sides"""
    strips, gates = [end_net, end_net], [None]
    for inst in pairs:
        gates += [inst, inst]
        strips += [drain[inst], end_net]
    if single:
        gates.append(single)
        strips.append(drain[single])
    gates.append(None)
    strips.append(strips[-1])
    return strips, gates


def draw():
    c = Cell("eucvec_bias")
    ports = {}
    y = 0.0
    x0 = ROW_X0
    taps = []                                    # (y centre, x0, x1) of each substrate tap line

    def tap_line(yb, x1):
        tap_strip(c, x0, yb, x1, yb + 0.29)
        taps.append((yb + 0.145, x0, x1))

    # -- row A: the VBN mirror, NMOS 1.5625/0.5; XMB0's gates (IREF) on the lower bar, the sinks'
    # (VBN) on the upper one; the dummies' gates on VBN, their strips on VSS
    strips, gates = paired(A_PAIRS, A_DRAIN, "VSS")
    nf = len(gates)
    ya = 1.3
    top = [k for k in range(nf) if gates[k] != "XMB0"]
    bottom = [k for k in range(nf) if gates[k] == "XMB0"]
    groups_t, groups_b = runs(top), runs(bottom)
    ma = Mos(c, x0, ya, 1.5625, 0.5, nf, bars={"top": groups_t, "bottom": groups_b}, contact=False)
    xs_t = [ma.gx[k] + 0.25 for k in top]
    xs_b = [ma.gx[k] + 0.25 for k in bottom]
    yb_t, yb_b = snap(ma.y1 + BAR_GAP["n"]), snap(ya - BAR_GAP["n"] - 0.33)   # as Mos draws them
    for g in groups_t:
        yct = poly_contact_row(c, [ma.gx[k] + 0.25 for k in g], yb_t, metal=False)
    for g in groups_b:
        ycb = poly_contact_row(c, [ma.gx[k] + 0.25 for k in g], yb_b, metal=False)
    x_pin = x0 - 0.6
    li_to(c, x_pin, xs_t[-1], yct)
    li_to(c, x_pin, xs_b[-1], ycb)
    a_end = ma.x1
    tap_line(0.0, a_end)
    y_tap_a = snap(ma.y1 + BAR_GAP["n"] + 0.33 + 0.35)
    tap_line(y_tap_a, a_end)
    shares_a = finger_shares(gates)
    for k, net in enumerate(strips):
        xk = ma.sd[k]
        if net == "VSS":
            vline(c, "m1", xk, 0.145, y_tap_a + 0.145, 0.26)
        else:
            drain_via(c, f"a{k}", xk, ya + A_TRACK[net], shares_a[k])
        list_strip(c, f"a{k}", xk, ya, 1.5625, shares_a[k])
    for net, t in A_TRACK.items():
        xk = [ma.sd[k] for k, n in enumerate(strips) if n == net]
        insts = [i for i, d in A_DRAIN.items() if d == net]
        to_column(c, net, max(xk) + 0.16, ya + t, carries=[(i, 1.0) for i in insts], name=f"a_{net}")
    # gate lines: VBN (upper) and IREF (lower) to their columns
    for net, yc in (("VBN", yct), ("IREF", ycb)):
        gate_pin(c, x_pin, yc)
        via1(c, x_pin, yc, m1=(0.37, 0.32), m2=(0.32, 0.26))
        to_column(c, net, x_pin, yc)
    y = y_tap_a + 0.29

    # -- row C: the replica islands, from the left; gates on an upper li bar; each net's strips
    # rise on m1 to its own m2 bus above the row
    yc0 = snap(y + 0.6)
    islands = [
        # (name, w, l, kind, strips, gates, gate net)
        ("XMC1", 2.0, 0.15, "n", ["ncs", "ncs", "VCAS", "ncs", "VCAS", "ncs", "ncs"], [None] + ["XMC1"] * 4 + [None], "VCAS"),
        ("XMF", 2.0, 0.15, "n", ["nus", "nus"] + ["VDD", "nus"] * 4 + ["nus"], [None] + ["XMF"] * 8 + [None], "VCAS"),
        ("XMV1", 5.2, 0.15, "n", ["nvt", "VBIN"], ["XMV1"], "VBIN"),
        ("XMRS", 1.0, 0.15, "n", ["nsw", "ncm"] * 4 + ["nsw"], ["XMRS"] * 8, "VDD"),
        ("XMRR", 5.0, 0.15, "n", ["nsw", "ntl"], ["XMRR"], "VDD"),
        ("XML1", 1.625, 0.15, "lvt", ["ntl", "ntl", "VBCORE", "ntl", "ntl"], [None, "XML1", "XML1", None], "VBCORE"),
    ]
    buses = ["ncs", "VCAS", "nus", "VDD", "nvt", "VBIN", "ncm", "nsw", "ntl", "VBCORE"]
    hmax = max(w for _, w, _, _, _, _, _ in islands)
    y_bus0 = snap(yc0 + hmax + 1.3)
    bus_y = {n: snap(y_bus0 + 0.45 * k) for k, n in enumerate(buses)}
    bus_x = {n: [] for n in buses}
    xi = x0
    gate_links = []
    for name, w, l, kind, strips_i, gates_i, gnet in islands:
        mi, at = island(c, xi, yc0, w, l, strips_i, gates_i, kind=kind)
        sh = finger_shares(gates_i)
        for k, net in enumerate(strips_i):
            xk = mi.sd[k]
            vline(c, "m1", xk, yc0 + w, bus_y[net] + 0.16, 0.26)
            via1(c, xk, bus_y[net], m1=(0.26, 0.32), m2=(0.32, 0.26))
            bus_x[net].append(xk)
            list_strip(c, f"c_{name}{k}", xk, yc0, w, sh[k])
            if sh[k]:
                c.strap(f"c_{name}_up{k}", "m1", xk, yc0 + w + 0.5, "x", 0.26, sh[k])
                c.cuts(f"c_{name}_via1_{k}", "via1", (xk - 0.1, bus_y[net] - 0.1, xk + 0.1, bus_y[net] + 0.1), 1, sh[k])
        # the gate line: li past the island's right end, up on m1 to its bus
        xg = mi.x1 + 0.45
        li_to(c, mi.sd[-1], xg, mi.bar_yc)
        gate_pin(c, xg, mi.bar_yc)
        vline(c, "m1", xg, mi.bar_yc, bus_y[gnet] + 0.16, 0.26)
        via1(c, xg, bus_y[gnet], m1=(0.26, 0.32), m2=(0.32, 0.26))
        bus_x[gnet].append(xg)
        xi = xg + 0.8
    c_end = xi
    # the buses: each from the channel (or its leftmost strip) to its rightmost strip
    bus_carries = {"ncs": "XMC1", "VCAS": "XMC1", "nus": "XMF", "VDD": "XMF", "nvt": "XMV1", "VBIN": "XMV1",
                   "ncm": "XMRS", "nsw": "XMRS", "ntl": "XMRR", "VBCORE": "XML1"}
    for net in buses:
        xs = bus_x[net]
        carries = [(bus_carries[net], 1.0)]
        if net in CH_NETS:
            to_column(c, net, max(xs) + 0.16, bus_y[net], carries=carries, name=f"c_bus_{net}")
        else:
            hline(c, "m2", min(xs) - 0.16, max(xs) + 0.16, bus_y[net], 0.14)
            c.strap(f"c_bus_{net}", "m2", (min(xs) + max(xs)) / 2, bus_y[net], "y", 0.14, carries)
    # substrate tap beside the islands, below the buses
    y = snap(y_bus0 + 0.45 * len(buses))
    tap_line(y, max(a_end, c_end))
    y_tap_c = y

    # -- row K: the LVT follower XMK, 36 fingers of 10/0.5; sources (ncs) outside each pair, drains
    # (VDD) inside; gates (VBN) on a lower li bar
    yk = snap(y + 0.29 + 0.9)
    strips_k, gates_k = [], []
    strips_k = ["ncs"]
    for p in range(18):
        gates_k += ["XMK", "XMK"]
        strips_k += ["VDD", "ncs"]
    mk, _ = island(c, x0, yk, 10.0, 0.5, strips_k, gates_k, kind="lvt", bar="bottom")
    sh = finger_shares(gates_k)
    k_track = {"ncs": 2.0, "VDD": 8.0}
    for k, net in enumerate(strips_k):
        drain_via(c, f"k{k}", mk.sd[k], yk + k_track[net], sh[k])
        list_strip(c, f"k{k}", mk.sd[k], yk, 10.0, sh[k])
    for net, t in k_track.items():
        to_column(c, net, mk.sd[-1] + 0.16, yk + t, width=0.3, carries=[("XMK", 1.0)], name=f"k_{net}")
    xg = x0 - 0.6
    li_to(c, xg, mk.gx[0] + 0.25, mk.bar_yc)
    gate_pin(c, xg, mk.bar_yc)
    via1(c, xg, mk.bar_yc, m1=(0.37, 0.32), m2=(0.32, 0.26))
    to_column(c, "VBN", xg, mk.bar_yc)
    y = yk + 10.0 + 0.8
    tap_line(y, mk.x1)

    # -- the PMOS row in its nwell: XMP1 and its copies, 10/0.5, gates (pb) on a lower li bar,
    # sources (VDD) up to the n tap
    strips_p, gates_p = paired(P_PAIRS, P_DRAIN, "VDD", single="XMP2")
    yp = snap(y + 0.29 + 1.6)
    mp, _ = island(c, x0, yp, 10.0, 0.5, strips_p, gates_p, kind="p", bar="bottom")
    sh = finger_shares(gates_p)
    y_ntap = yp + 10.0 + 0.5
    for k, net in enumerate(strips_p):
        xk = mp.sd[k]
        if net == "VDD":
            vline(c, "m1", xk, yp, y_ntap + 0.145, 0.26)
        else:
            drain_via(c, f"p{k}", xk, yp + P_TRACK[net], sh[k])
        list_strip(c, f"p{k}", xk, yp, 10.0, sh[k])
    for net, t in P_TRACK.items():
        insts = [i for i, d in P_DRAIN.items() if d == net]
        to_column(c, net, mp.sd[-1] + 0.16, yp + t, carries=[(i, 1.0) for i in insts], name=f"p_{net}")
    tap_strip(c, x0, y_ntap, mp.x1, y_ntap + 0.29, kind="n")
    c.rect("nwell", x0 - 0.5, yp - 0.85, mp.x1 + 0.5, y_ntap + 0.29 + 0.4)
    xg = x0 - 0.6
    li_to(c, xg, mp.gx[0] + 0.25, mp.bar_yc)
    gate_pin(c, xg, mp.bar_yc)
    via1(c, xg, mp.bar_yc, m1=(0.37, 0.32), m2=(0.32, 0.26))
    to_column(c, "pb", xg, mp.bar_yc)
    # VDD: the n tap's m1 to the VDD column
    y_vdd = y_ntap + 0.145
    hline(c, "m1", col("VDD") - 0.2, x0 + 0.2, y_vdd, 0.4)
    hline(c, "m1", x0, mp.x1, y_vdd, 0.26)
    pmos = [("XMP1", 1.0), ("XMP2", 1.0), ("XMP3", 1.0), ("XMP4", 1.0)]
    c.strap("vdd_ntap", "m1", (col("VDD") + x0) / 2, y_vdd, "y", 0.4, pmos)
    supply_stack(c, "VDD", y_vdd, "vdd_ntap", pmos)
    y_top = y_ntap + 0.29 + 0.4

    # -- VSS: every tap line to the VSS column; each may carry a whole row's current
    row_of = [["XMB0", "XMN1", "XMS1", "XMS0"], ["XMB0", "XMN1", "XMS1", "XMS0", "XMC1", "XMF", "XMV1", "XML1"],
              ["XMC1", "XMF", "XMV1", "XML1", "XMK"], ["XMK"]]
    for (yt, xa, xb), insts in zip(taps, row_of):
        hline(c, "m1", col("VSS") - 0.2, xa + 0.2, yt, 0.4)
        hline(c, "m1", xa, xb, yt, 0.26)
        carries = [(i, 1.0) for i in insts]
        c.strap(f"vss_tap_{yt:.2f}", "m1", (col("VSS") + xa) / 2, yt, "y", 0.4, carries)
        supply_stack(c, "VSS", yt, f"vss_{yt:.2f}", carries)

    # -- the channel's columns, over the whole height, each listed with all that it may carry
    on_column = {"IREF": ["XMB0"], "nus": ["XMS0", "XMF", "XRCM"], "nvt": ["XRVT"], "ncm": ["XRCM"],
                 "ncs": ["XMS1", "XMC1", "XMK"], "pb": ["XMN1"], "VCAS": ["XMP2"], "VBIN": ["XMP3"],
                 "VBCORE": ["XMP4"], "VDD": ["XMP1", "XMP2", "XMP3", "XMP4", "XMK", "XMF"],
                 "VSS": ["XMB0", "XMN1", "XMS1", "XMS0", "XRVT"]}
    for net in CH_NETS:
        vline(c, "m3", col(net), 0.0, y_top, CH_W)
        if net in on_column:
            c.strap(f"col_{net}", "m3", col(net), y_top / 2, "x", CH_W, [(i, 1.0) for i in on_column[net]])

    # -- resistors at the left: XRBN (IREF, VBN), XRCM (ncm, nus), XRVT (nvt, VSS)
    # (each at its own height, so that every terminal's m1 runs right under the others' bodies only;
    # rpm 0.84 um apart, rpm.2)
    xr = 0.5
    lo, hi = res_high_po(c, xr, 0.5, 0.35, 8.0)
    res_link(c, lo, "IREF")
    res_link(c, hi, "VBN")
    lo, hi = res_high_po(c, xr + 1.9, 3.5, 1.41, 6.6)
    res_link(c, lo, "nus", carries=[("XRCM", 1.0)])
    res_link(c, hi, "ncm", carries=[("XRCM", 1.0)])
    lo, hi = res_high_po(c, xr + 4.7, 6.5, 0.69, XRVT_L)
    res_link(c, lo, "VSS", carries=[("XRVT", 1.0)])
    res_link(c, hi, "nvt", carries=[("XRVT", 1.0)])

    # -- the MIMs over the rows, met3 plates joined to the VSS column
    # (capm keeps 1.34 um from any other met3, capm.11: the columns, and the other MIM's plate)
    xm = col("VSS") + CH_W / 2 + 1.5
    m3a, m4a = mim(c, xm, 1.0, 22.0, 22.0)
    m3b, m4b = mim(c, xm, 24.9, 10.0, 10.0)
    for m3 in (m3a, m3b):
        c.rect("m3", col("VSS"), m3[1] + 1.0, m3[0] + 0.1, m3[1] + 3.0)
    for net, m4 in (("VBN", m4a), ("VCAS", m4b)):
        ym = (m4[1] + m4[3]) / 2
        hline(c, "m4", col(net) - 0.25, m4[2], ym, 0.5)
        via3(c, col(net), ym)

    # -- ports on the channel's columns, and the inner nets that the block bench reads
    for net in ("IREF", "VBN", "VCAS", "VBIN", "VBCORE", "VDD", "VSS", "ncs", "nus", "nvt", "ncm", "pb"):
        c.label("m3", net, col(net), y_top - 0.3)
    for net in ("nsw", "ntl"):
        c.label("m2", net, min(bus_x[net]), bus_y[net])
    return c


def runs(ks):
    out = []
    for k in ks:
        if out and out[-1][-1] == k - 1:
            out[-1].append(k)
        else:
            out.append([k])
    return out


def finger_shares(gates):
    """[(instance, share)] of each strip: a strip next to one finger of an instance of n fingers
    carries 1/n of its current, between two of its fingers 2/n"""
    nf = len(gates)
    count = {g: gates.count(g) for g in gates if g}
    out = []
    for k in range(nf + 1):
        near = [gates[j] for j in (k - 1, k) if 0 <= j < nf and gates[j]]
        out.append([(g, round(near.count(g) / count[g], 4)) for g in sorted(set(near))])
    return out


def list_strip(c, name, x, y0, w, carries):
    """a source or drain strip that carries DC current: its m1 and its mcon column"""
    if not carries:
        return
    from prims import column
    n = len(column(y0, y0 + w, 0.17, 0.19, 0.06))
    c.strap(f"{name}_m1", "m1", x, y0 + w / 2, "x", 0.26, carries)
    c.cuts(f"{name}_mcon", "mcon", (x - 0.1, y0, x + 0.1, y0 + w), n, carries)


def res_link(c, box, net, carries=None):
    """a resistor's m1 terminal on m1 to the net's column, up a via stack there"""
    x = snap((box[0] + box[2]) / 2)
    y = snap((box[1] + box[3]) / 2)
    xc = col(net)
    hline(c, "m1", x, xc + 0.1, y, 0.26)
    stack(c, xc, y, 3)
    if carries:
        c.strap(f"res_{net}_m1", "m1", (x + xc) / 2, y, "y", 0.26, carries)
        c.cuts(f"res_{net}_via1", "via1", (xc - 0.1, y - 0.1, xc + 0.1, y + 0.1), 1, carries)
        c.cuts(f"res_{net}_via2", "via2", (xc - 0.1, y - 0.1, xc + 0.1, y + 0.1), 1, carries)


def supply_stack(c, net, y, name, carries):
    """an m1 supply line's end on the net's column: four via1 cuts (2 x 2) and two via2 cuts, no
    taller than the column's other landings"""
    xc = col(net)
    via_array(c, "via1", xc, y, 2, 2)
    via_array(c, "via2", xc, y, 1, 2)
    box = (xc - 0.35, y - 0.35, xc + 0.35, y + 0.35)
    c.cuts(f"{name}_via1", "via1", box, 4, carries)
    c.cuts(f"{name}_via2", "via2", box, 2, carries)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gds/eucvec_bias.gds")
    args = parser.parse_args()
    write(draw(), args.out)


if __name__ == "__main__":
    main()
