#!/usr/bin/env python3
"""eucvec_s2d, the noise-cancelling balun, drawn with gdstk: writes build/gds/eucvec_s2d.gds.

usage: eucvec_s2d.py [--out build/gds/eucvec_s2d.gds]

Floorplan, from the bottom up: the 16 pF input coupler XCC (90 x 90 um) on the left, XCD (GC)
and XCG (G) in a column on its right; XCC's and XCG's bottom plates are one met3 sheet, S. Above
them one strip: XRDC's far end at the left edge, the bias mirror, XRS, XRB2, then the common-source
device MCS above XCG and the common-gate device MCG at the right, both of one 5.2/0.15 finger; the
load units above the two devices, VDD on top. GC runs up the right edge to MCG's gate bar.
"""
import argparse

from prims import Cell, Mos, column, hline, mim, res_high_po, snap, tap_strip, via1, via2, via3, via_array, vline, write


def mid(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def via1_column(c, x, y0, y1):
    """via1 cuts up a 0.26 um m1 strip at x, between y0 and y1 (the m2 strap drawn by the caller);
    returns the count"""
    ys = column(y0, y1, 0.15, 0.17, 0.085)
    for y in ys:
        c.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    return len(ys)


def stack_array(c, x, y, n1, n2, n3=0):
    """a stack of cut arrays at (x, y): n1 x n1 via1 (m1-m2), n2 x n2 via2 (m2-m3) and n3 via3
    in a row (m3-m4); returns the counts"""
    if n1:
        via_array(c, "via1", x, y, n1, n1)
    if n2:
        via_array(c, "via2", x, y, n2, n2)
    for k in range(n3):
        via3(c, x + (k - (n3 - 1) / 2) * 0.6, y)
    return n1 * n1, n2 * n2, n3


# ---- the two devices: 5.2/0.15 fingers with a dummy gate at each end --------------------------------

W_F, L_F = 5.2, 0.15
STRAP_LO = (0.3, 1.5)           # m2 straps over a row's diffusion, from its lower edge
STRAP_HI = (3.7, 4.9)
STRAP_W = STRAP_LO[1] - STRAP_LO[0]


def finger_row(c, x0, y0, nf):
    """nf fingers of W_F/L_F between two dummy gates, one gate bar below the diffusion (its m1 bar
    returned as y), the dummies' gates each on its own outer strip. Strips 0, 1, 3, ... nf + 2
    (odd and the two ends) are the source, the even ones 2 .. nf the drains."""
    m = Mos(c, x0, y0, W_F, L_F, nf + 2, bars={"bottom": [[0], list(range(1, nf + 1)), [nf + 1]]},
            mids={0: 0.5, nf: 0.5})
    # a dummy's gate contact reaches its outer strip (the row's source) on m1
    for k, s in ((0, 0), (nf + 1, nf + 2)):
        yc = m.bar_y[("bottom", k)]
        lo, hi = sorted((m.sd[s], m.gx[k] + L_F / 2))
        c.rect("m1", lo - 0.13, yc - 0.115, hi + 0.13, yc + 0.115)
        vline(c, "m1", m.sd[s], yc, y0 + 0.3, 0.26)
    m.bar = m.bar_y[("bottom", 1)]
    m.src = [m.sd[0]] + m.sd[1:nf + 2:2] + [m.sd[nf + 2]]
    m.drn = m.sd[2:nf + 1:2]
    m.nf = nf
    return m


def strip_straps(c, m, inst):
    """each source and drain strip's m1 and mcon column, with its share of the device's current: a
    strip between two fingers carries two fingers' current, the strips beside the dummies one"""
    n_mcon = len(column(m.y0, m.y1, 0.17, 0.19, 0.06))
    for k in range(1, m.nf + 2):
        x = m.sd[k]
        share = (1 if k in (1, m.nf + 1) else 2) / m.nf
        c.strap(f"{inst} strip {k}", "m1", x, m.y0 + 2.6, "x", 0.26, [(inst, share)])
        c.cuts(f"{inst} strip {k} mcon", "mcon", (x - 0.085, m.y0, x + 0.085, m.y1), n_mcon, [(inst, share)])


def strap(c, m, xs, span, inst):
    """an m2 strap over the row between span (from its lower edge), with via1 columns on the strips
    at xs (each listed with its strip's share of inst's current)"""
    y0, y1 = m.y0 + span[0], m.y0 + span[1]
    c.rect("m2", m.x0, y0, m.x1, y1)
    for x in xs:
        k = m.sd.index(x)
        n = via1_column(c, x, y0, y1)
        if k not in (0, m.nf + 2):        # the dummies' outer strips carry nothing
            share = (1 if k in (1, m.nf + 1) else 2) / m.nf
            c.cuts(f"{inst} strip {k} via1", "via1", (x - 0.075, y0, x + 0.075, y1), n, [(inst, share)])


def strap_split(c, m, xs, span, x_exit, half, inst):
    """the m2 strap's current each side of its exit at x_exit (a via array half wide): the strips
    at xs beyond each side, as a share of inst's current"""
    y = m.y0 + (span[0] + span[1]) / 2
    for side, x in (("left", x_exit - half - 0.3), ("right", x_exit + half + 0.3)):
        n = sum(1 for k, u in enumerate(m.sd) if u in xs and k not in (0, m.nf + 2) and (u < x if side == "left" else u > x))
        if n:
            c.strap(f"{inst} strap {side} of its exit", "m2", x, y, "y", STRAP_W, [(inst, min(1.0, 2 * n / m.nf))])


# ---- the drawing ---------------------------------------------------------------------------------

Y0 = 94.0                        # the devices' diffusion, lower edge
X_MCS, X_MCG = 87.4, 115.0
Y_RES = 101.6                    # the load units' poly, lower edge
RES_W, RES_L, RES_GAP = 5.73, 2.685, 0.8
X_RES = 87.2                     # the load row's left dummy
RAIL_VSS = (99.1, 100.7)         # m2
RAIL_VDD = (109.1, 110.1)        # m3
GC_X = (134.2, 135.2)            # GC's m3 line up the right edge, 1.2 um from XCG's plate
VSS_X = 138.5                    # XCD's top plate (VSS) up the right edge on m4
X_VSS = 85.9                     # the VSS port on its rail, between XRB2 and MCS


def draw():
    c = Cell("eucvec_s2d")

    # ---- the MIMs: XCC and XCG share their bottom plate (S); XCD's bottom plate is GC --------------
    cc_m3, cc_m4 = mim(c, 0, 0, 90, 90)
    cg_m3, cg_m4 = mim(c, 92.5, 50, 40, 40)
    cd_m3, cd_m4 = mim(c, 92.5, 0, 40, 40)
    c.rect("m3", cc_m3[2] - 0.1, cg_m3[1], cg_m3[0] + 0.1, cg_m3[3])          # S: the plates joined
    # MCG's current crosses from XCG's plate to XCC's, on to XRS
    c.strap("S plates' join", "m3", 91.25, (cg_m3[1] + cg_m3[3]) / 2, "y", cg_m3[3] - cg_m3[1], [("XMCG", 1.0)])
    # GC: XCD's plate out to the right edge and up to MCG's gate bar
    c.rect("m3", cd_m3[2] - 0.1, cd_m3[1], GC_X[1], cd_m3[3])
    c.rect("m3", GC_X[0], cd_m3[1], GC_X[1], Y0 - 0.05)

    # ---- the devices ------------------------------------------------------------------------------
    mcs = finger_row(c, X_MCS, Y0, 48)
    mcg = finger_row(c, X_MCG, Y0, 32)
    for m in (mcs, mcg):
        c.rect("nsdm", m.x0 - 0.125, Y0 - 0.125, m.x1 + 0.125, Y0 + W_F + 0.125)
    strip_straps(c, mcs, "XMCS")
    strip_straps(c, mcg, "XMCG")
    # MCS: drains on the low strap, sources on the high strap, which is the VSS rail's lower part
    strap(c, mcs, mcs.drn, STRAP_LO, "XMCS")
    strap(c, mcs, mcs.src, STRAP_HI, "XMCS")
    c.rect("m2", mcs.x0, Y0 + STRAP_HI[0], mcs.x1, RAIL_VSS[1])
    c.strap("XMCS sources and VSS rail, at MCS's left end", "m2", mcs.x0 + 0.3, Y0 + 5.0, "y",
            RAIL_VSS[1] - Y0 - STRAP_HI[0], [("XMCS", 1.0)])
    # MCG: sources on the low strap (down to the S plate), drains on the high strap
    strap(c, mcg, mcg.src, STRAP_LO, "XMCG")
    strap(c, mcg, mcg.drn, STRAP_HI, "XMCG")
    # MCG's S tongue: the plate's met3 up over the low strap, a pair of via2 every other source strip
    c.rect("m3", mcg.x0, cg_m3[3] - 0.1, mcg.x1, Y0 + STRAP_LO[1] + 0.1)
    ys = snap((Y0 + STRAP_LO[0] + Y0 + STRAP_LO[1]) / 2)
    tongue = mcg.src[1:-1:2]
    for k, x in enumerate(tongue):
        via_array(c, "via2", x, ys, 1, 2)
        # its own strip and half of each neighbour: at most two fingers' worth and a half
        c.cuts(f"XMCG source via2 {k}", "via2", (x - 0.1, ys - 0.3, x + 0.1, ys + 0.3), 2, [("XMCG", 4 / 32)])
    for a, b in zip(tongue, tongue[1:]):
        c.strap("XMCG source strap between via2", "m2", (a + b) / 2, ys, "y", STRAP_W, [("XMCG", 2 / 32)])
    c.strap("XMCG S tongue", "m3", (mcg.x0 + mcg.x1) / 2, cg_m3[3] + 1.0, "x", mcg.x1 - mcg.x0, [("XMCG", 1.0)])

    # taps over both rows and the VSS rail
    x_tap0, x_tap1 = mcs.x0 - 0.4, mcg.x1 + 0.4
    tap_strip(c, x_tap0, Y0 + W_F + 0.4, x_tap1, Y0 + W_F + 0.81)
    c.rect("m2", -4.9, RAIL_VSS[0], VSS_X + 0.25, RAIL_VSS[1])
    y_tap = Y0 + W_F + 0.605
    for x in column(x_tap0, x_tap1, 0.15, 1.5, 0.3):
        c.rect("via1", x - 0.075, y_tap - 0.075, x + 0.075, y_tap + 0.075)

    # ---- gates: G from XCG's top plate up to MCS's bar; GC from the right edge to MCG's bar ---------
    x_g = 93.5
    vline(c, "m4", x_g, cg_m4[1], mcs.bar + 0.25, 0.5)
    via3(c, x_g, mcs.bar)
    via2(c, x_g, mcs.bar, m2=(0.5, 0.4), m3=(0.5, 0.5))
    via1(c, x_g, mcs.bar, m1=(0.32, 0.26), m2=(0.5, 0.4))
    for x in (mcg.gx[2] + L_F / 2, mcg.gx[31] + L_F / 2):
        via1(c, x, mcg.bar, m1=(0.32, 0.26), m2=(0.32, 0.3))
    hline(c, "m2", mcg.gx[2], (GC_X[0] + GC_X[1]) / 2, mcg.bar, 0.3)
    via2(c, (GC_X[0] + GC_X[1]) / 2, mcg.bar, m2=(0.4, 0.3), m3=(0.5, 0.5))

    # ---- the load units: dummy, N2, P1, P2, P3, N1, dummy (N's centroid on P's) --------------------
    names = ["dl", "N2", "P1", "P2", "P3", "N1", "dr"]
    res = {}
    for k, name in enumerate(names):
        res[name] = res_high_po(c, X_RES + k * (RES_W + RES_GAP), Y_RES, RES_W, RES_L)
    x_res1 = X_RES + 7 * RES_W + 6 * RES_GAP
    c.rect("rpm", X_RES - 0.2, Y_RES - 0.2, x_res1 + 0.2, Y_RES + 2 * 2.16 + RES_L + 0.2)
    bot = {n: res[n][0] for n in names}
    top = {n: res[n][1] for n in names}
    # P: VDD at P1's top; P1-P2 joined below, P2-P3 above; OUTP at P3's foot
    for a, b, side in (("P1", "P2", bot), ("P2", "P3", top)):
        c.rect("m1", side[a][2] - 0.1, side[a][1] + 0.1, side[b][0] + 0.1, side[a][3] - 0.1)
        c.strap(f"load link {a}-{b}", "m1", (side[a][2] + side[b][0]) / 2, mid(side[a])[1], "y",
                side[a][3] - side[a][1] - 0.2, [("XRL2B", 1.0)])
    # each unit's heads: the m1 over them (the current runs along the head to its link or via array)
    # and their mcon
    n_head = len(column(0, RES_W, 0.17, 0.19, 0.08)) * len(column(bot["N1"][1], bot["N1"][3], 0.17, 0.19, 0.06))
    unit = {"N2": "XRL1B", "N1": "XRL1A", "P1": "XRL2A", "P2": "XRL2B", "P3": "XRL2C"}
    for n, inst in unit.items():
        for side, box in (("foot", bot[n]), ("top", top[n])):
            c.strap(f"{inst} {side} m1", "m1", mid(box)[0], mid(box)[1], "y", box[3] - box[1], [(inst, 1.0)])
            c.cuts(f"{inst} {side} mcon", "mcon", box, n_head, [(inst, 1.0)])
    # N: VDD at N1's foot; N1-N2 joined over the tops on m2; OUTN at N2's foot
    y_nl = snap(top["N1"][3] - 0.5)
    hline(c, "m2", mid(top["N2"])[0] - 2.0, mid(top["N1"])[0] + 2.0, y_nl, 1.2)
    for n in ("N1", "N2"):
        x = mid(top[n])[0]
        for k in range(-4, 5):
            for y in (y_nl - 0.16, y_nl + 0.16):
                c.rect("via1", x + 0.4 * k - 0.075, y - 0.075, x + 0.4 * k + 0.075, y + 0.075)
        c.cuts(f"load link N1-N2 via1 at {n}", "via1", (x - 1.7, y_nl - 0.3, x + 1.7, y_nl + 0.3), 18, [("XRL1A", 1.0)])
    c.strap("load link N1-N2", "m2", (mid(top["N2"])[0] + mid(top["N1"])[0]) / 2, y_nl, "y", 1.2, [("XRL1A", 1.0)])
    # the dummies' terminals to VSS, down to the tap
    for n in ("dl", "dr"):
        x = mid(bot[n])[0]
        vline(c, "m1", x, y_tap - 0.1, top[n][3], 0.6)

    # ---- outputs: the loads' feet down to the drain straps on met3 --------------------------------
    y_foot = mid(bot["N2"])[1]
    x_on = mid(bot["N2"])[0] + 0.3
    via_array(c, "via1", x_on, y_foot, 4, 4)
    via_array(c, "via2", x_on, y_foot, 3, 3)
    vline(c, "m3", x_on, Y0 + 0.9, y_foot, 1.0)
    via_array(c, "via2", x_on, Y0 + 0.9, 4, 2)
    x_op = mid(bot["P3"])[0] + 1.0
    via_array(c, "via1", x_op, y_foot, 3, 3)
    via_array(c, "via2", x_op, y_foot, 2, 2)
    vline(c, "m3", x_op, Y0 + 4.3, y_foot, 1.0)
    via_array(c, "via2", x_op, Y0 + 4.3, 2, 2)
    if not (mcs.x0 < x_on < mcs.x1 and mcg.x0 < x_op < mcg.x1):
        raise ValueError("an output drop misses its device")
    for name, x, yd, inst, n1, n2, nd, dev in (("OUTN", x_on, Y0 + 0.9, "XRL1B", 4, 3, (4, 2), "XMCS"),
                                               ("OUTP", x_op, Y0 + 4.3, "XRL2C", 3, 2, (2, 2), "XMCG")):
        c.cuts(f"{name} foot via1", "via1", (x - 0.6, y_foot - 0.6, x + 0.6, y_foot + 0.6), n1 * n1, [(inst, 1.0)])
        c.cuts(f"{name} foot via2", "via2", (x - 0.6, y_foot - 0.6, x + 0.6, y_foot + 0.6), n2 * n2, [(inst, 1.0)])
        c.strap(f"{name} drop", "m3", x, (yd + y_foot) / 2, "x", 1.0, [(dev, 1.0)])
        c.cuts(f"{name} drop via2 at the drains", "via2", (x - 0.8, yd - 0.4, x + 0.8, yd + 0.4), nd[0] * nd[1], [(dev, 1.0)])
    strap_split(c, mcs, mcs.drn, STRAP_LO, x_on, 0.8, "XMCS")
    strap_split(c, mcg, mcg.drn, STRAP_HI, x_op, 0.4, "XMCG")

    # ---- VDD: the rail, P1's top and N1's foot ----------------------------------------------------
    c.rect("m3", 58.0, RAIL_VDD[0], x_res1, RAIL_VDD[1])
    y_vdd = (RAIL_VDD[0] + RAIL_VDD[1]) / 2
    x_p1 = mid(top["P1"])[0]
    y_p1 = snap(top["P1"][1] + 0.45)
    via_array(c, "via1", x_p1, y_p1, 4, 2)
    via_array(c, "via2", x_p1, y_p1, 3, 2)
    vline(c, "m3", x_p1, y_p1, y_vdd, 1.0)
    x_n1 = mid(bot["N1"])[0]
    via_array(c, "via1", x_n1, y_foot, 4, 4)
    via_array(c, "via2", x_n1, y_foot, 3, 3)
    vline(c, "m3", x_n1, y_foot, y_vdd, 1.0)
    c.cuts("VDD at P1 via1", "via1", (x_p1 - 0.7, y_p1 - 0.4, x_p1 + 0.7, y_p1 + 0.4), 8, [("XRL2A", 1.0)])
    c.cuts("VDD at P1 via2", "via2", (x_p1 - 0.7, y_p1 - 0.4, x_p1 + 0.7, y_p1 + 0.4), 6, [("XRL2A", 1.0)])
    c.strap("VDD drop to P1", "m3", x_p1, (y_p1 + y_vdd) / 2, "x", 1.0, [("XRL2A", 1.0)])
    c.cuts("VDD at N1 via1", "via1", (x_n1 - 0.7, y_foot - 0.7, x_n1 + 0.7, y_foot + 0.7), 16, [("XRL1A", 1.0)])
    c.cuts("VDD at N1 via2", "via2", (x_n1 - 0.7, y_foot - 0.7, x_n1 + 0.7, y_foot + 0.7), 9, [("XRL1A", 1.0)])
    c.strap("VDD drop to N1", "m3", x_n1, top["N1"][1] - 0.5, "x", 1.0, [("XRL1A", 1.0)])
    # the rail from its port at the left end: the mirror's and both loads' current, then N1's
    c.strap("VDD rail at its port", "m3", 61.0, y_vdd, "y", 1.0,
            [("XRL1A", 1.0), ("XRL2A", 1.0), ("XMP1", 1.0), ("XMP2", 1.0)])
    c.strap("VDD rail past the mirror", "m3", 80.0, y_vdd, "y", 1.0, [("XRL1A", 1.0), ("XRL2A", 1.0)])
    c.strap("VDD rail past P1", "m3", 112.0, y_vdd, "y", 1.0, [("XRL1A", 1.0)])

    # ---- XRS (S to VSS) and XRB2 (NB to G) left of MCS --------------------------------------------
    rs_lo, rs_hi = res_high_po(c, 77.0, 92.0, 5.73, 4.335)
    x_rs, y_rs = mid(rs_lo)
    via_array(c, "via1", x_rs, y_rs, 4, 3)
    via_array(c, "via2", x_rs, y_rs, 3, 2)
    c.rect("m3", rs_lo[0] + 0.3, cc_m3[3] - 0.1, rs_lo[2] - 0.3, y_rs + 0.5)
    x_rsv, y_rsv = mid(rs_hi)
    y_rail = snap((RAIL_VSS[0] + RAIL_VSS[1]) / 2)
    via_array(c, "via1", x_rsv, y_rail, 4, 3)
    n_rs = len(column(0, 5.73, 0.17, 0.19, 0.08)) * len(column(rs_lo[1], rs_lo[3], 0.17, 0.19, 0.06))
    for side, box in (("S", rs_lo), ("VSS", rs_hi)):
        c.strap(f"XRS {side} head m1", "m1", mid(box)[0] - 1.5, mid(box)[1], "y", box[3] - box[1], [("XRS", 1.0)])
        c.cuts(f"XRS {side} head mcon", "mcon", box, n_rs, [("XRS", 1.0)])
    c.cuts("XRS S via1", "via1", (x_rs - 0.7, y_rs - 0.5, x_rs + 0.7, y_rs + 0.5), 12, [("XRS", 1.0)])
    c.cuts("XRS S via2", "via2", (x_rs - 0.7, y_rs - 0.5, x_rs + 0.7, y_rs + 0.5), 6, [("XRS", 1.0)])
    c.strap("XRS S tongue", "m3", x_rs, cc_m3[3] + 0.8, "x", rs_lo[2] - rs_lo[0] - 0.6, [("XRS", 1.0)])
    c.cuts("XRS VSS via1", "via1", (x_rsv - 0.7, y_rail - 0.5, x_rsv + 0.7, y_rail + 0.5), 12, [("XRS", 1.0)])
    rb2_lo, rb2_hi = res_high_po(c, 84.5, 92.3, 0.35, 5)
    x_b2 = mid(rb2_lo)[0]
    via1(c, x_b2, mcs.bar, m1=(0.31, 0.32), m2=(0.32, 0.3))
    hline(c, "m2", x_b2, x_g, mcs.bar, 0.3)
    y_nb = rb2_hi[3] - 0.3
    via1(c, x_b2, y_nb, m1=(0.31, 0.32), m2=(0.32, 0.32))
    via2(c, x_b2, y_nb)

    # ---- the mirror: XMB1 (VBN) and XMB2 (NB diode), then XMP1/XMP2 under VDD ----------------------
    yn = 93.2
    mp_d2 = 62.0 + 0.29 + 0.5 + 0.33 + 0.5 + 0.145      # XMP2's drain strip, drawn below
    mb1 = Mos(c, 62.0, yn, 1.5625, 0.5, 4, bars={"bottom": [[0, 1, 2, 3]]})
    mb2 = Mos(c, 67.0, yn, 6.25, 0.15, 1, bars={"bottom": [[0]]})
    c.rect("nsdm", 62.0 - 0.125, yn - 0.125, mb2.x1 + 0.125, yn + 6.25 + 0.125)
    # sources up to the VSS rail
    for x, inst, share in ((mb1.sd[0], "XMB1", 0.25), (mb1.sd[2], "XMB1", 0.5), (mb1.sd[4], "XMB1", 0.25),
                           (mb2.sd[0], "XMB2", 1.0)):
        vline(c, "m1", x, yn, y_rail + 0.2, 0.26)
        via1(c, x, y_rail, m1=(0.26, 0.32), m2=(0.32, 0.32))
        c.strap(f"{inst} source to VSS", "m1", x, 97.0, "x", 0.26, [(inst, share)])
        c.cuts(f"{inst} source via1", "via1", (x - 0.1, y_rail - 0.1, x + 0.1, y_rail + 0.1), 1, [(inst, share)])
    # XMB2: drain onto its gate bar (the diode), NB from XRB2 on met3
    vline(c, "m1", mb2.sd[1], mb2.bar_y[("bottom", 0)], yn + 6.25, 0.26)
    c.strap("XMB2 drain", "m1", mb2.sd[1], yn + 4.5, "x", 0.26, [("XMB2", 1.0)])
    y_nbl = RAIL_VSS[1] + 0.65
    hline(c, "m3", mp_d2 - 0.25, x_b2 + 0.25, y_nbl, 0.5)
    vline(c, "m3", x_b2, y_nbl, y_nb, 0.5)
    vline(c, "m3", mb2.sd[1], yn + 3.0, y_nbl, 0.5)
    via2(c, mb2.sd[1], yn + 3.0)
    via1(c, mb2.sd[1], yn + 3.0, m1=(0.26, 0.32), m2=(0.32, 0.32))
    for layer in ("via1", "via2"):
        c.cuts(f"NB at XMB2 {layer}", layer, (mb2.sd[1] - 0.1, yn + 2.9, mb2.sd[1] + 0.1, yn + 3.1), 1, [("XMB2", 1.0)])
    c.strap("NB to XMB2", "m3", mb2.sd[1], yn + 5.0, "x", 0.5, [("XMB2", 1.0)])
    c.strap("NB line", "m3", 66.0, y_nbl, "y", 0.5, [("XMP2", 1.0)])
    # substrate tap under the mirror, to the rail between XMB1 and XMB2
    tap_strip(c, 61.5, 91.9, 68.2, 92.31)
    vline(c, "m1", 66.3, 92.1, (RAIL_VSS[0] + RAIL_VSS[1]) / 2 + 0.2, 0.26)
    via1(c, 66.3, (RAIL_VSS[0] + RAIL_VSS[1]) / 2, m1=(0.26, 0.32), m2=(0.32, 0.32))
    # XMB1's drains (PB) joined on m2 and up on m3 to the PMOS bar
    y_pb = snap(yn + 1.5625 + 0.6)
    for x in (mb1.sd[1], mb1.sd[3]):
        vline(c, "m1", x, yn, y_pb + 0.16, 0.26)
        via1(c, x, y_pb, m1=(0.26, 0.32), m2=(0.32, 0.32))
        c.strap("XMB1 drain", "m1", x, yn + 1.9, "x", 0.26, [("XMB1", 0.5)])
        c.cuts("XMB1 drain via1", "via1", (x - 0.1, y_pb - 0.1, x + 0.1, y_pb + 0.1), 1, [("XMB1", 0.5)])
    hline(c, "m2", mb1.sd[1], mb1.sd[3], y_pb, 0.32)
    c.strap("PB join", "m2", (mb1.sd[1] + mb1.sd[3]) / 2, y_pb, "y", 0.32, [("XMB1", 0.5)])
    yp = 102.7
    mp = Mos(c, 62.0, yp, 4.0, 0.5, 2, kind="p", bars={"bottom": [[0, 1]]})
    c.rect("nwell", 61.82 - 0.6, yp - 0.18 - 0.5, mp.x1 + 1.6, yp + 4.0 + 0.18)
    tap_strip(c, mp.x1 + 0.6, yp, mp.x1 + 1.01, yp + 4.0, kind="n")
    y_pbar = mp.bar_y[("bottom", 0)]
    x_pb = mb1.sd[1]
    via2(c, x_pb, y_pb, m2=(0.37, 0.32))
    vline(c, "m3", x_pb, y_pb, y_pbar, 0.5)
    via2(c, x_pb, y_pbar)
    via1(c, x_pb, y_pbar, m1=(0.32, 0.26), m2=(0.32, 0.32))
    c.strap("PB up", "m3", x_pb, 98.0, "x", 0.5, [("XMB1", 1.0)])
    for y in (y_pb, y_pbar):
        for layer in ("via1", "via2") if y == y_pbar else ("via2",):
            c.cuts(f"PB {layer}", layer, (x_pb - 0.1, y - 0.1, x_pb + 0.1, y + 0.1), 1, [("XMB1", 1.0)])
    # XMP1 is the diode: its drain (strip 0) onto the bar
    c.rect("m1", mp.sd[0] - 0.13, y_pbar - 0.115, mp.gx[0] + 0.25, y_pbar + 0.115)
    vline(c, "m1", mp.sd[0], y_pbar, yp, 0.26)
    # XMP2's drain (strip 2) to NB
    via1(c, mp.sd[2], yp + 0.5, m1=(0.26, 0.32), m2=(0.32, 0.32))
    via2(c, mp.sd[2], yp + 0.5)
    vline(c, "m3", mp.sd[2], y_nbl, yp + 0.5, 0.5)
    for layer in ("via1", "via2"):
        c.cuts(f"NB at XMP2 {layer}", layer, (mp.sd[2] - 0.1, yp + 0.4, mp.sd[2] + 0.1, yp + 0.6), 1, [("XMP2", 1.0)])
    c.strap("XMP1 drain to its bar", "m1", mp.sd[0], yp - 0.1, "x", 0.26, [("XMP1", 1.0)])
    # sources and the well tap up to the VDD rail
    for x in (mp.sd[1], mp.x1 + 0.805):
        vline(c, "m1", x, yp + 2.0, y_vdd, 0.26)
        via1(c, x, y_vdd, m1=(0.26, 0.32), m2=(0.32, 0.32))
        via2(c, x, y_vdd)
    c.strap("XMP1, XMP2 sources to VDD", "m1", mp.sd[1], yp + 5.0, "x", 0.26, [("XMP1", 1.0), ("XMP2", 1.0)])
    for layer in ("via1", "via2"):
        c.cuts(f"XMP1, XMP2 sources {layer}", layer, (mp.sd[1] - 0.1, y_vdd - 0.1, mp.sd[1] + 0.1, y_vdd + 0.1), 1,
               [("XMP1", 1.0), ("XMP2", 1.0)])

    # ---- XRDC (RFIN to VSS) at the left edge, XRB1 (VBIN to GC) at the right edge -------------------
    rdc_lo, rdc_hi = res_high_po(c, -4.5, 43.3, 0.35, 20)
    x_dc = mid(rdc_lo)[0]
    y_rf = (cc_m4[1] + cc_m4[3]) / 2
    via1(c, x_dc, y_rf, m1=(0.31, 0.32), m2=(0.32, 0.32))
    via2(c, x_dc, y_rf)
    via3(c, x_dc, y_rf)
    hline(c, "m4", x_dc - 0.25, cc_m4[0] + 0.5, y_rf, 0.5)
    y_dcv = mid(rdc_hi)[1]
    via1(c, x_dc, y_dcv, m1=(0.31, 0.32), m2=(0.32, 0.32))
    vline(c, "m2", x_dc, y_dcv, RAIL_VSS[1], 0.5)
    rb1_lo, rb1_hi = res_high_po(c, 136.5, 44.0, 0.35, 2)
    x_b1, y_b1 = mid(rb1_lo)
    via1(c, x_b1, y_b1, m1=(0.31, 0.32), m2=(0.32, 0.32))
    via2(c, x_b1, y_b1)
    hline(c, "m3", GC_X[0], x_b1 + 0.25, y_b1, 0.5)
    x_vb, y_vb = mid(rb1_hi)
    via1(c, x_vb, y_vb, m1=(0.31, 0.32), m2=(0.32, 0.32))

    # ---- VSS: XCD's top plate up the right edge to the rail -----------------------------------------
    hline(c, "m4", cd_m4[2] - 0.5, VSS_X + 0.25, (cd_m4[1] + cd_m4[3]) / 2, 0.5)
    vline(c, "m4", VSS_X, (cd_m4[1] + cd_m4[3]) / 2, (RAIL_VSS[0] + RAIL_VSS[1]) / 2, 0.5)
    via3(c, VSS_X, (RAIL_VSS[0] + RAIL_VSS[1]) / 2)
    via2(c, VSS_X, (RAIL_VSS[0] + RAIL_VSS[1]) / 2)

    # the VSS rail, from its port between XRB2 and MCS: MCS's current from the right, XRS's and the
    # mirror's from the left
    c.strap("VSS rail right of its port", "m2", X_VSS + 0.7, y_rail, "y", RAIL_VSS[1] - RAIL_VSS[0], [("XMCS", 1.0)])
    c.strap("VSS rail left of its port", "m2", 84.0, y_rail, "y", RAIL_VSS[1] - RAIL_VSS[0],
            [("XRS", 1.0), ("XMB1", 1.0), ("XMB2", 1.0)])
    c.strap("VSS rail past the mirror", "m2", 72.0, y_rail, "y", RAIL_VSS[1] - RAIL_VSS[0], [("XMB1", 1.0), ("XMB2", 1.0)])

    # ---- ports, labelled on metal with the schematic's names, and the inner nets ------------------------
    c.label("m4", "RFIN", x_dc, y_rf)
    c.label("m2", "VBIN", x_vb, y_vb)
    c.label("m3", "OUTP", x_op, Y0 + 7.0)
    c.label("m3", "OUTN", x_on, Y0 + 7.0)
    c.label("m1", "VBN", mb1.gx[1] + 0.25, mb1.bar_y[("bottom", 0)])
    c.label("m3", "VDD", 60.0, y_vdd)
    c.label("m2", "VSS", X_VSS, y_rail)
    c.label("m3", "S", 45.0, 90.2)
    c.label("m4", "G", x_g, 91.0)
    c.label("m3", "GC", (GC_X[0] + GC_X[1]) / 2, 60.0)
    return c


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gds/eucvec_s2d.gds")
    args = parser.parse_args()
    write(draw(), args.out)


if __name__ == "__main__":
    main()
