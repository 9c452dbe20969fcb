#!/usr/bin/env python3
"""eucvec_ppf, the two-stage RC polyphase filter, drawn with gdstk: writes build/gds/eucvec_ppf.gds.

Floorplan, from the bottom up: the two input couplers side by side; the input bus (A, B); stage 1
(the bias resistors, the four R1 strips between dummies, the four C1 MIMs); the bus of the four
stage-1 outputs S0..S3; stage 2 (the four C2 MIMs, the four R2 strips between dummies); the output
bus, which leaves at the right edge as the core's inputs arrive (met2, bottom to top VSS QM QP VSS
IM IP VSS). Every bus line of a bus spans the same length, each net's differential partner on one
side and VSS on the other; every device reaches its bus by a vertical stub that crosses all the
bus's lines, with a via on its own line only. So each net of a bus has the same wire, crosses the
same stubs of every other net, and the rotation (output n takes C from n - 1, phase 3's C feeding
phase 0) has no long wrap-round wire. Each active resistor strip has a dummy strip on both sides
and each small MIM a VSS shield on both sides, so no phase sits beside another phase's device.

The PPF carries no DC current (the core's gates draw none through the bias resistors), so it lists
no DC straps for the current-density check.

usage: eucvec_ppf.py [--out build/gds/eucvec_ppf.gds]
"""
import argparse

from prims import Cell, column, hline, mim, res_high_po, snap, tap_strip, via1, via2, via3, vline, write

# ---- the schematic's sizes (spice/eucvec_ppf.spice) ------------------------------------------------
R_W = 2.85                 # R1 and R2: res_high_po_2p85
R1_L, R2_L = 7.7, 16.67    # 1 kohm, 2 kohm
RB_W, RB_L = 0.35, 10.0    # the bias resistors XRBA, XRBB: res_high_po_0p35
C1, C2 = 8.02, 6.74        # square MIMs, 135 fF and 96 fF
CX_W, CX_L = 38.0, 53.29   # the couplers XCA, XCB (capm at most 40 um across one side)
HEAD = 2.16                # poly past each end of a resistor body, holding the contact slots

# ---- the phases: stage 1 takes A A B B; output n takes R from n and C from n - 1 -----------------
IN1 = ["A", "A", "B", "B"]        # R1n from
CIN1 = ["B", "A", "A", "B"]       # C1n's top plate (its bottom plate is S_n)
S = ["S0", "S1", "S2", "S3"]
OUT = ["IP", "QP", "IM", "QM"]    # R2n from S_n; C2n's top plate on S_(n-1), bottom plate on OUT_n
ORDER = [0, 1, 2, 3]              # the phases' order, left to right, in every group

# ---- buses (met2, bottom to top): each net's partner on one side, VSS on the other -----------------
IN_BUS = ["VSS", "A", "B", "VSS"]
S_BUS = ["VSS", "S0", "S2", "VSS", "S1", "S3", "VSS"]
OUT_BUS = ["VSS", "QM", "QP", "VSS", "IM", "IP", "VSS"]     # the core's order at its left edge
BUS_PITCH, BUS_W = 1.2, 0.2                                  # 1 um apart: partners couple half as much as at 0.32 um
STUB_W = {"m1": 0.4, "m3": 0.5, "m4": 0.3}
PAST = 0.3                 # a stub runs this far past the last line that it crosses
CLEAR = 1.5                # stub ends to the next row (capm keeps 1.34 um from unrelated met3)

# ---- placement -----------------------------------------------------------------------------------
R_PITCH = 3.65             # strips 0.8 um apart, as the core's loads
MIM_GAP = 3.5              # capm to capm, a VSS met3 shield in the middle (1.5 um from each capm)
SHIELD_W = 0.5
MIM_CUTS = 4               # via3 cuts on each small MIM's top-plate strap (design review E3)
X_SPINE = 0.4              # the VSS spine (met1 on a substrate tap) at the left edge
X_LINE0 = 0.2              # the input bus's lines start here, over the spine
X_BIAS = (1.6, 3.1)        # XRBA, XRBB
X_R1, X_C1 = 5.5, 41.5     # the stage-1 groups' left edges
X_C2, X_R2 = 8.0, 50.0     # the stage-2 groups' left edges
X_CX = (1.5, 42.5)         # the couplers' capm
X_EDGE = 88.0              # the right edge, where the outputs leave


def mim_edge(c, x0, y0, w, l, cuts):
    """cap_mim_m3_1 of w x l, capm's lower left corner at (x0, y0), as prims.mim with a count of
    cuts, but with its row of via3 cuts along the lower edge of capm (0.14 inside it) rather than
    across the middle: the met4 strap and the stub that leaves it downward then lie over the plate
    only along that edge. Returns the met3 box and the met4 strap's box."""
    x1, y1 = x0 + w, y0 + l
    c.rect("capm", x0, y0, x1, y1)
    m3 = (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    c.rect("m3", *m3)
    xs = column(x0, x1, 0.2, 0.2, 0.14)
    if not 1 <= cuts <= len(xs):
        raise ValueError(f"{cuts} cuts do not fit a {w} um MIM's row")
    k = (len(xs) - cuts) // 2
    xs = xs[k:k + cuts]
    y = y0 + 0.14 + 0.1
    for x in xs:
        c.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    m4 = (min(xs) - 0.165, y - 0.165, max(xs) + 0.165, y + 0.165)
    c.rect("m4", *m4)
    return m3, m4


def ppf_mim(c, x0, y0, size, cuts=MIM_CUTS):
    """A square cap_mim_m3_1 of the filter, capm's lower left corner at (x0, y0): the met3 bottom
    plate around it, one row of `cuts` via3 cuts along capm's lower edge under a narrow met4 strap
    (mim_edge), and the top plate's met4 stub from the strap's middle straight down past the plate
    (to y0 - 1.0; the caller runs it on to its bus). Returns the stub's x, the strap's y, and the
    met3 box."""
    m3, m4 = mim_edge(c, x0, y0, size, size, cuts)
    xs = snap((m4[0] + m4[2]) / 2)
    ys = snap((m4[1] + m4[3]) / 2)
    vline(c, "m4", xs, y0 - 1.0, ys, STUB_W["m4"])
    return {"x": xs, "y": ys, "m3": m3}


def bus(c, names, y0, x0, x1):
    """met2 lines at BUS_PITCH from y0 up, x0..x1; VSS lines that reach the spine drop to it.
    {net: [y]}"""
    lines = {}
    for k, name in enumerate(names):
        y = snap(y0 + k * BUS_PITCH)
        hline(c, "m2", x0, x1, y, BUS_W)
        lines.setdefault(name, []).append(y)
        if name == "VSS" and x0 <= X_SPINE - 0.2:
            via1(c, X_SPINE, y, m1=(0.32, 0.32), m2=(0.32, 0.28))
    return lines


def span(lines):
    ys = [y for v in lines.values() for y in v]
    return min(ys) - BUS_W / 2, max(ys) + BUS_W / 2


def stub(c, layer, x, y_from, lines, net):
    """A vertical stub on layer from y_from across every line of the bus (up or down, whichever
    side the bus is on), with a via to the net's line: via1 from met1, via2 from met3, via3 and
    via2 from met4."""
    lo, hi = span(lines)
    y_to = hi + PAST if y_from < lo else lo - PAST
    x = snap(x)
    vline(c, layer, x, y_from, y_to, STUB_W[layer])
    (y,) = lines[net]
    if layer == "m1":
        via1(c, x, y, m1=(0.32, 0.32), m2=(0.32, 0.26))
    elif layer == "m3":
        via2(c, x, y)
    else:
        via2(c, x, y)
        via3(c, x, y)


def to_vss(c, x, y_from, lines):
    """a dummy strip's head to VSS: a stub like the others across the whole bus, with a via to
    each of its VSS lines (so the dummies tie every VSS line of the buses together)"""
    lo, hi = span(lines)
    y_to = hi + PAST if y_from < lo else lo - PAST
    vline(c, "m1", x, y_from, y_to, STUB_W["m1"])
    for y in lines["VSS"]:
        via1(c, x, y, m1=(0.32, 0.32), m2=(0.32, 0.26))


def res_group(c, x0, y0, length):
    """the four phases' strips in ORDER with a dummy strip before, between and after them, so
    that every strip has a dummy on each side: {phase or 'd0'..'d4': (x centre, bottom m1 box,
    top m1 box)}, under one rpm"""
    out = {}
    names = ["d0"] + [x for n in ORDER for x in (n, f"d{ORDER.index(n) + 1}")]
    for k, name in enumerate(names):
        x = x0 + k * R_PITCH
        lo, hi = res_high_po(c, x, y0, R_W, length)
        out[name] = (x + R_W / 2, lo, hi)
    c.rect("rpm", x0 - 0.2, y0 - 0.2, x0 + (len(names) - 1) * R_PITCH + R_W + 0.2, y0 + length + 2 * HEAD + 0.2)
    return out


def shields(x0, size):
    """x of the VSS met3 shields of a MIM group: one in each gap and one beyond each end"""
    return [x0 - MIM_GAP / 2 + k * (size + MIM_GAP) for k in range(len(ORDER) + 1)]


def draw():
    c = Cell("eucvec_ppf")
    # ---- the couplers XCA (INP to A) and XCB (INN to B): one pair, side by side, the same way up
    cx = {}
    for name, top, x0 in (("XCA", "INP", X_CX[0]), ("XCB", "INN", X_CX[1])):
        m3, m4 = mim(c, x0, 1.0, CX_W, CX_L, cuts="row")
        xs, ys = (m4[0] + m4[2]) / 2, (m4[1] + m4[3]) / 2
        vline(c, "m4", xs, 0.0, ys, 0.5)                 # the top plate down to the bottom edge
        c.label("m4", top, xs, 0.25)
        cx[name] = m3
    y_in = cx["XCA"][3] + CLEAR + PAST + BUS_W / 2
    # ---- stage 1's row: bias resistors, R1 group, C1 group
    y_r1 = y_in + (len(IN_BUS) - 1) * BUS_PITCH + BUS_W / 2 + PAST + CLEAR + 0.2
    row1_h = RB_L + 2 * HEAD
    bias = {name: res_high_po(c, x, y_r1, RB_W, RB_L) for name, x in zip(("A", "B"), X_BIAS)}
    xm = [x + RB_W / 2 for x in X_BIAS]                  # one rpm over both (rpm.2: 0.84 um apart)
    c.rect("rpm", xm[0] - 0.64, y_r1 - 0.2, xm[1] + 0.64, y_r1 + RB_L + 2 * HEAD + 0.2)
    r1 = res_group(c, X_R1, y_r1, R1_L)
    c1 = {}
    y_c1 = y_r1 + (row1_h - C1) / 2
    for k, n in enumerate(ORDER):
        c1[n] = ppf_mim(c, X_C1 + k * (C1 + MIM_GAP), y_c1, C1)
    # ---- stage 2's row
    y_s = y_r1 + row1_h + 0.2 + CLEAR + PAST + BUS_W / 2
    y_r2 = y_s + (len(S_BUS) - 1) * BUS_PITCH + BUS_W / 2 + PAST + CLEAR + 0.2
    row2_h = R2_L + 2 * HEAD
    r2 = res_group(c, X_R2, y_r2, R2_L)
    c2 = {}
    y_c2 = y_r2 + (row2_h - C2) / 2
    for k, n in enumerate(ORDER):
        c2[n] = ppf_mim(c, X_C2 + k * (C2 + MIM_GAP), y_c2, C2)
    y_o = y_r2 + row2_h + 0.2 + CLEAR + PAST + BUS_W / 2
    # ---- the buses: every line of a bus over all of its stubs and shields (the input bus from the
    # spine, the outputs on to the right edge)
    sh1 = shields(X_C1, C1)
    sh2 = shields(X_C2, C2)
    xs_s = sh1 + sh2 + [r[0] for r in r1.values()] + [r[0] for r in r2.values()]
    xs_o = sh2 + [r[0] for r in r2.values()]
    ins = bus(c, IN_BUS, y_in, X_LINE0, max(sh1) + 1.0)
    ss = bus(c, S_BUS, y_s, min(xs_s) - 1.0, max(xs_s) + 1.0)
    outs = bus(c, OUT_BUS, y_o, min(xs_o) - 1.0, X_EDGE)
    # ---- stubs: the couplers' bottom plates and the bias resistors to A and B
    for name, net in (("XCA", "A"), ("XCB", "B")):
        m3 = cx[name]
        stub(c, "m3", m3[0] + 6.5, m3[3], ins, net)
    for net, (lo, hi) in bias.items():
        stub(c, "m1", (lo[0] + lo[2]) / 2, lo[3], ins, net)
    # stage 1: R1n from IN1[n] to S_n; C1n's top plate on CIN1[n], its bottom plate S_n
    for n in ORDER:
        x, lo, hi = r1[n]
        stub(c, "m1", x, lo[3], ins, IN1[n])
        stub(c, "m1", x, hi[1], ss, S[n])
        m = c1[n]
        stub(c, "m4", m["x"], m["m3"][1] - 0.5, ins, CIN1[n])
        stub(c, "m3", m["x"], m["m3"][3], ss, S[n])
    # stage 2: R2n from S_n to OUT_n; C2n's top plate on S_(n-1), its bottom plate OUT_n
    for n in ORDER:
        x, lo, hi = r2[n]
        stub(c, "m1", x, lo[3], ss, S[n])
        stub(c, "m1", x, hi[1], outs, OUT[n])
        m = c2[n]
        stub(c, "m4", m["x"], m["m3"][1] - 0.5, ss, S[(n - 1) % 4])
        stub(c, "m3", m["x"], m["m3"][3], outs, OUT[n])
    # dummies: both heads to VSS
    for group, below, above in ((r1, ins, ss), (r2, ss, outs)):
        for name in ("d0", "d1", "d2", "d3", "d4"):
            x, lo, hi = group[name]
            to_vss(c, x, lo[3], below)
            to_vss(c, x, hi[1], above)
    # the MIMs' shields, from the lower bus's VSS line to the upper bus's
    for xs, below, above in ((sh1, ins, ss), (sh2, ss, outs)):
        y0, y1 = max(below["VSS"]), min(above["VSS"])
        for x in xs:
            vline(c, "m3", x, y0 - 0.25, y1 + 0.25, SHIELD_W)
            via2(c, x, y0)
            via2(c, x, y1)
    # the bias resistors' heads on VBCORE (met2 to the left edge)
    y_vb = snap((bias["A"][1][1] + bias["A"][1][3]) / 2)
    for net, (lo, hi) in bias.items():
        via1(c, (hi[0] + hi[2]) / 2, y_vb, m1=(0.31, 0.32), m2=(0.32, 0.26))
    hline(c, "m2", X_LINE0, (bias["B"][1][0] + bias["B"][1][2]) / 2 + 0.16, y_vb, 0.26)
    c.label("m2", "VBCORE", X_LINE0 + 0.1, y_vb)
    # ---- VSS: a substrate tap under a met1 spine at the input bus's left end; the dummy strips'
    # stubs and the MIM shields join every bus's VSS lines to it
    y_lo, y_hi = min(ins["VSS"]) - 0.5, max(ins["VSS"]) + 0.5
    tap_strip(c, X_SPINE - 0.205, y_lo, X_SPINE + 0.205, y_hi)
    vline(c, "m1", X_SPINE, y_lo, y_hi, 0.5)
    c.label("m1", "VSS", X_SPINE, y_lo + 0.3)
    # ---- labels: the inner nets on their lines, the outputs at the right edge
    for lines, x in ((ins, X_LINE0 + 0.1), (ss, min(xs_s) - 0.9)):
        for net, ys in lines.items():
            if net != "VSS":
                c.label("m2", net, x, ys[0])
    for net in OUT:
        c.label("m2", net, X_EDGE - 0.1, outs[net][0])
    return c


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gds/eucvec_ppf.gds")
    args = parser.parse_args()
    write(draw(), args.out)


if __name__ == "__main__":
    main()
