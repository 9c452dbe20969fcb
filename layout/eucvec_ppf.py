#!/usr/bin/env python3
"""eucvec_ppf, the two-stage RC polyphase filter, drawn with gdstk: writes build/gds/eucvec_ppf.gds.

Floorplan, from the bottom up: the two input couplers side by side, each a cap_mim_m3_1 under a
cap_mim_m3_2 (coupler()); the input bus (met2, VSS A
VSS B VSS), from the gap between the couplers to the right edge; then, at the right edge, four
phase columns, one a phase in ORDER, each holding from the bottom up its R1 strip, its C1 and its
R2 strip; the output bus (met2, bottom to top VSS QM QP VSS IM IP VSS, the core's order), which
leaves at the right edge as the core's inputs arrive; above it, in each column, the stage-2
capacitor that the column's S node drives (C2 of the next phase: column n holds C2_(n+1)).

Each stage-1 output S_n is a node of its own column alone: R1n's top head, C1n's met3 plate, R2n's
bottom head and C2_(n+1)'s top plate meet there through short via stacks, so no S wire leaves the
column. The rotation (output n takes C from n - 1, phase 3's C feeding phase 0) rides on the
output bus instead: column n sends R2n's top head up to OUT_n's line and C2_(n+1)'s plate down to
OUT_(n+1)'s line, every line spans every column, and every stub crosses all the bus's lines with
a via on its own line only. So each phase has the same wires and crossings, and no wrap-round wire
is longer than the others. The input bus is built the same way (A and B are the low-impedance
side of the filter, where wire costs least). The long vertical runs of a column lie over its
dummy strips: C1's top plate down to its input line (met4, left dummy) and C2's top plate down to
C1's plate (met4, right dummy, across the output bus).

Each active strip has a dummy strip on both sides (three strips a column, one orientation), and
a VSS met3 shield runs up each column boundary, so no phase sits beside another phase's device;
the dummies' heads tie to the shields, the shields to the buses' VSS lines, and the output bus's
VSS lines join at its left end.

The PPF carries no DC current (the core's gates draw none through the bias resistors), so it lists
no DC straps for the current-density check.

usage: eucvec_ppf.py [--out build/gds/eucvec_ppf.gds]
"""
import argparse

import gdstk

from prims import Cell, column, hline, res_high_po, snap, tap_strip, via1, via2, via3, vline, write

# ---- the schematic's sizes (spice/eucvec_ppf.spice) ------------------------------------------------
R_W = 2.85                 # R1 and R2: res_high_po_2p85
R1_L, R2_L = 7.7, 16.67    # 1 kohm, 2 kohm
RB_W, RB_L = 0.35, 10.0    # the bias resistors XRBA, XRBB: res_high_po_0p35
C1, C2 = 7.5, 7.2          # square MIMs, 118 fF and 109 fF
CX_W, CX_L = 38.0, 26.55   # each coupler a stack: cap_mim_m3_1 (XCA, XCB) under cap_mim_m3_2 (XCA2, XCB2)
CX_SHIFT = 0.54            # capm2 this far up from capm, clear of the m3_1's via3 row (capm2 keeps via3 out)
HEAD = 2.16                # poly past each end of a resistor body, holding the contact slots

# ---- the phases: stage 1 takes A A B B; output n takes R from n and C from n - 1 -----------------
IN1 = ["A", "A", "B", "B"]        # R1n from
CIN1 = ["B", "A", "A", "B"]       # C1n's top plate (its bottom plate is S_n)
S = ["S0", "S1", "S2", "S3"]
OUT = ["IP", "QP", "IM", "QM"]    # R2n from S_n; C2n's top plate on S_(n-1), bottom plate on OUT_n
ORDER = [0, 1, 2, 3]              # the phases' columns, left to right

# ---- buses (met2, bottom to top): each net's partner on one side, VSS on the other -----------------
IN_BUS = ["VSS", "A", "VSS", "B", "VSS"]                    # A and B drive the stage differentially: VSS between
OUT_BUS = ["VSS", "QM", "QP", "VSS", "IM", "IP", "VSS"]     # the core's order at its left edge
BUS_PITCH, BUS_W = 1.2, 0.2                                  # 1 um apart: partners couple half as much as at 0.32 um
OUT_PITCH = 1.2
STUB_W = {"m1": 0.4, "m3": 0.5, "m4": 0.3}
PAST = 0.3                 # a stub runs this far past the last line that it crosses
CLEAR = 1.5                # stub ends to the next row (capm keeps 1.34 um from unrelated met3)

# ---- the columns ---------------------------------------------------------------------------------
R_PITCH = 3.68             # strips 0.83 um apart, as the core's loads
COL = 3 * R_PITCH          # a column: left dummy, the phase's strip, right dummy
SHIELD_W = 0.3             # the boundary shields: 1.36 um from C1's capm on each side (capm.11: 1.34)
GAP = 0.3                  # a resistor's poly to the next MIM's capm (capm must not straddle poly)
MIM_CUTS = 4               # via3 cuts on each small MIM's top-plate strap (design review E3)
X_SPINE = 32.4             # the VSS spine (met1 on a substrate tap) at the input bus's left end
X_LINE0 = 32.2             # the input bus's lines start here, over the spine
X_BIAS = (35.5, 37.0)      # XRBA, XRBB, between the spine and the columns
X_VB = 0.2                 # VBCORE's line runs from the bias resistors to the left edge
CX_STUB = 32.5             # each coupler's plate to its line this far in from the pair's outer edge,
                           # 7.5 um from the gap between them: the input bus need not reach further
X_CX = (1.5, 42.5)         # the couplers' capm
X_COL = 43.3               # column 0's left dummy
X_EDGE = X_COL + 4 * COL + 0.6   # the right edge, where the outputs leave


def col_x(n):
    """the left edge of phase n's column"""
    return X_COL + ORDER.index(n) * COL


def mid(box):
    return snap((box[1] + box[3]) / 2)


# layers that prims does not draw: the second MIM (capm2 between met4 and met5)
UPPER = {"capm2": (97, 44), "via4": (71, 44), "m5": (72, 20)}


def rect2(c, layer, x0, y0, x1, y1):
    lay, dt = UPPER[layer]
    c.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=lay, datatype=dt))


def coupler(c, x0, y0, x_link):
    """One input coupler as two MIMs stacked on one footprint, so that the bottom plate that faces
    the substrate (met3, on the filter's side) has half the area of a single cap_mim_m3_1 of the
    same value. The m3_1: capm of CX_W x CX_L at (x0, y0), the met3 plate around it by 0.5, its
    top-plate via3 row along capm's lower edge. The met4 over both is the m3_1's top plate and the
    m3_2's bottom plate (the s2d's side). The m3_2: capm2 of the same size CX_SHIFT higher, clear
    of the via3 row; its via4 row along capm2's upper edge under a met5 strap, which joins the met3
    plate beyond capm2 at x_link (via4 and via3 through a met4 island 1.34 um from capm2). Magic
    counts met4 over the met3 plate and met5 over met4 as wiring between the two nets, in parallel
    with the 4 pF (about 2 %), which capm and capm2 screen in silicon. Returns the met3 plate's
    box (its tab up to the island included) and the met4 box."""
    w, l = CX_W, CX_L
    c.rect("capm", x0, y0, x0 + w, y0 + l)
    ya, yb = y0 + CX_SHIFT, y0 + CX_SHIFT + l                 # capm2
    rect2(c, "capm2", x0, ya, x0 + w, yb)
    xs = column(x0, x0 + w, 0.2, 0.2, 0.14)
    yv3 = snap(y0 + 0.24)
    for x in xs:
        c.rect("via3", x - 0.1, yv3 - 0.1, x + 0.1, yv3 + 0.1)
    m4 = (x0 - 0.14, yv3 - 0.165, x0 + w + 0.14, yb + 0.14)
    c.rect("m4", *m4)
    x4 = column(x0, x0 + w, 0.8, 0.8, 0.2)
    yv4 = snap(yb - 0.2 - 0.4)
    for x in x4:
        rect2(c, "via4", x - 0.4, yv4 - 0.4, x + 0.4, yv4 + 0.4)
    rect2(c, "m5", min(x4) - 0.71, yv4 - 0.71, max(x4) + 0.71, yv4 + 0.89)
    # the link: met5 -> via4 -> met4 island -> via3 -> the met3 plate's tab
    yi = snap(yb + 1.34 + 0.05)                               # the island's lower edge
    x_link = snap(x_link)
    c.rect("m4", x_link - 0.59, yi, x_link + 0.59, yi + 2.2)
    yl4 = yi + 1.6                                            # via4 in the island's upper part
    rect2(c, "via4", x_link - 0.4, yl4 - 0.4, x_link + 0.4, yl4 + 0.4)
    rect2(c, "m5", x_link - 0.8, yv4 - 0.71, x_link + 0.8, yl4 + 0.71)
    via3(c, x_link, yi + 0.35)
    m3 = (x0 - 0.5, y0 - 0.5, x0 + w + 0.5, y0 + l + 0.5)
    c.rect("m3", *m3)
    c.rect("m3", x_link - 0.25, m3[3], x_link + 0.25, yi + 0.6)
    return (m3[0], m3[1], m3[2], yi + 0.6), m4


def lane(size):
    """where each small MIM's top plate leaves, from its capm's centre: C1's down the left dummy of
    its column, C2's down the right dummy"""
    return {C1: -R_PITCH, C2: R_PITCH}[size]


def ppf_mim(c, x0, y0, size, lane, cuts=MIM_CUTS):
    """A square cap_mim_m3_1 of the filter, capm's lower left corner at (x0, y0): the met3 bottom
    plate around it by 0.5, one row of `cuts` via3 cuts along capm's lower edge (0.14 inside it), at
    the end of the row nearer x = lane, under a narrow met4 strap that runs on to the lane, and the
    top plate's met4 stub from there straight down past the plate (to y0 - 1.0; the caller runs it on).
    Magic counts met4 over the plate as plate-to-plate wiring, which capm screens in silicon (design
    review E3): the strap lies over the plate only along that edge. Returns the stub's x, the strap's
    y and the met3 box."""
    x1, y1 = x0 + size, y0 + size
    c.rect("capm", x0, y0, x1, y1)
    m3 = (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    c.rect("m3", *m3)
    xs = column(x0, x1, 0.2, 0.2, 0.14)
    if not 1 <= cuts <= len(xs):
        raise ValueError(f"{cuts} cuts do not fit a {size} um MIM's row")
    xs = xs[:cuts] if lane < (x0 + x1) / 2 else xs[-cuts:]
    y = snap(y0 + 0.14 + 0.1)
    for x in xs:
        c.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    lane = snap(lane)
    c.rect("m4", min(min(xs) - 0.165, lane - STUB_W["m4"] / 2), y - 0.165,
           max(max(xs) + 0.165, lane + STUB_W["m4"] / 2), y + 0.165)
    vline(c, "m4", lane, y0 - 1.0, y, STUB_W["m4"])
    return {"x": lane, "y": y, "m3": m3}


def bus(c, names, y0, x0, x1, pitch=BUS_PITCH):
    """met2 lines at pitch from y0 up, x0..x1; VSS lines that reach the spine drop to it.
    {net: [y]}"""
    lines = {}
    for k, name in enumerate(names):
        y = snap(y0 + k * pitch)
        hline(c, "m2", x0, x1, y, BUS_W)
        lines.setdefault(name, []).append(y)
        if name == "VSS" and x0 <= X_SPINE - 0.2 + 1e-6:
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


def res_row(c, y0, length):
    """the four columns' strips, left dummy, the phase's strip and right dummy in each, under one
    rpm: {phase or ('L', n) or ('D', n): (x centre, bottom m1 box, top m1 box)}"""
    out = {}
    for n in ORDER:
        for k, name in enumerate((("L", n), n, ("D", n))):
            x = col_x(n) + k * R_PITCH
            lo, hi = res_high_po(c, x, y0, R_W, length)
            out[name] = (x + R_W / 2, lo, hi)
    c.rect("rpm", X_COL - 0.2, y0 - 0.2, X_COL + 4 * COL - (R_PITCH - R_W) + 0.2, y0 + length + 2 * HEAD + 0.2)
    return out


def shield_x(k):
    """the VSS shield on column boundary k (0 left of column 0, 4 right of column 3): in the middle
    of the gap between the two dummy strips"""
    return snap(X_COL + k * COL - (R_PITCH - R_W) / 2)


def dummies_to_shields(c, row):
    """each dummy strip's two heads on m1 to the nearer boundary shield: a bar across the gap to the
    shield's via stack (via1 and via2), joining the two dummies that share a boundary"""
    for k in range(len(ORDER) + 1):
        xs = shield_x(k)
        left = row.get(("D", ORDER[k - 1])) if k > 0 else None
        right = row.get(("L", ORDER[k])) if k < len(ORDER) else None
        for end in (1, 2):
            boxes = [s[end] for s in (left, right) if s]
            y = mid(boxes[0])
            x0 = min([xs - 0.16] + [b[2] - 0.3 for b in boxes if b[2] < xs])
            x1 = max([xs + 0.16] + [b[0] + 0.3 for b in boxes if b[0] > xs])
            hline(c, "m1", x0, x1, y, 0.5)
            via1(c, xs, y, m1=(0.32, 0.32), m2=(0.32, 0.32))
            via2(c, xs, y, m2=(0.37, 0.37), m3=(0.33, 0.5))


def head_stack(c, x, y):
    """a resistor head's m1 up to met3: via1 and via2 at one point"""
    via1(c, x, y, m1=(0.32, 0.32), m2=(0.37, 0.37))
    via2(c, x, y, m2=(0.37, 0.37), m3=(0.5, 0.5))


def draw():
    c = Cell("eucvec_ppf")
    # ---- the couplers XCA (INP to A) and XCB (INN to B): one pair, side by side, the same way up
    cx = {}
    for name, top, x0 in (("XCA", "INP", X_CX[0]), ("XCB", "INN", X_CX[1])):
        x_link = x0 - 0.5 + CX_STUB if name == "XCA" else x0 + CX_W + 0.5 - CX_STUB
        m3, m4 = coupler(c, x0, 1.0, x_link)
        xs = (m4[0] + m4[2]) / 2
        vline(c, "m4", xs, 0.0, m4[1], 0.5)              # the s2d's plate down to the bottom edge
        c.label("m4", top, xs, 0.25)
        cx[name] = m3
    y_in = cx["XCA"][3] + CLEAR + PAST + BUS_W / 2
    # ---- the rows of the columns: R1, C1, R2, C2
    y_r1 = y_in + (len(IN_BUS) - 1) * BUS_PITCH + BUS_W / 2 + PAST + CLEAR + 0.2
    r1 = res_row(c, y_r1, R1_L)
    y_c1 = y_r1 + R1_L + 2 * HEAD + GAP
    y_r2 = y_c1 + C1 + GAP
    r2 = res_row(c, y_r2, R2_L)
    y_o = y_r2 + R2_L + 2 * HEAD + 0.2 + CLEAR + PAST + BUS_W / 2
    y_c2 = y_o + (len(OUT_BUS) - 1) * OUT_PITCH + BUS_W / 2 + PAST + CLEAR + 0.5
    c1, c2 = {}, {}
    for n in ORDER:
        xc = r1[n][0]
        c1[n] = ppf_mim(c, xc - C1 / 2, y_c1, C1, xc + lane(C1))
        c2[n] = ppf_mim(c, xc - C2 / 2, y_c2, C2, xc + lane(C2))
    # ---- bias resistors, beside the input bus's left end
    bias = {name: res_high_po(c, x, y_r1, RB_W, RB_L) for name, x in zip(("A", "B"), X_BIAS)}
    xm = [x + RB_W / 2 for x in X_BIAS]                  # one rpm over both (rpm.2: 0.84 um apart)
    c.rect("rpm", xm[0] - 0.64, y_r1 - 0.2, xm[1] + 0.64, y_r1 + RB_L + 2 * HEAD + 0.2)
    # ---- the buses
    ins = bus(c, IN_BUS, y_in, X_LINE0, X_EDGE - 0.6)
    outs = bus(c, OUT_BUS, y_o, X_COL - 1.0, X_EDGE, OUT_PITCH)
    # ---- the input bus's stubs: the couplers' bottom plates, the bias resistors, R1 and C1
    for name, net in (("XCA", "A"), ("XCB", "B")):
        m3 = cx[name]
        x = m3[0] + CX_STUB if name == "XCA" else m3[2] - CX_STUB
        stub(c, "m3", x, m3[3], ins, net)
    for net, (lo, hi) in bias.items():
        stub(c, "m1", (lo[0] + lo[2]) / 2, lo[3], ins, net)
    for n in ORDER:
        x, lo, hi = r1[n]
        stub(c, "m1", x, lo[3], ins, IN1[n])
        stub(c, "m4", c1[n]["x"], c1[n]["m3"][1] - 0.5, ins, CIN1[n])
    # ---- each column's S node: R1n's top head, C1n's plate, R2n's bottom head, C2_(n+1)'s top plate
    for n in ORDER:
        xc, plate = r1[n][0], c1[n]["m3"]
        y_lo, y_hi = mid(r1[n][2]), mid(r2[n][1])
        head_stack(c, xc, y_lo)
        head_stack(c, xc, y_hi)
        c.rect("m3", xc - 0.25, y_lo - 0.25, xc + 0.25, plate[1])           # the plate's tabs
        c.rect("m3", xc - 0.25, plate[3], xc + 0.25, y_hi + 0.25)
        m = c2[n]                                   # C2_(n+1)'s top plate down the right dummy
        y_land = snap(y_c1 + C1 + 0.3)
        vline(c, "m4", m["x"], y_land, m["y"], STUB_W["m4"])
        via3(c, m["x"], y_land)
        c.label("m3", S[n], plate[0] + 0.3, plate[1] + 0.3)
    # ---- the output bus's stubs: R2n's top head up to OUT_n, C2_(n+1)'s plate down to OUT_(n+1)
    for n in ORDER:
        x, lo, hi = r2[n]
        stub(c, "m1", x, hi[1], outs, OUT[n])
        stub(c, "m3", x, c2[n]["m3"][1], outs, OUT[(n + 1) % 4])
    # ---- VSS: the dummies' heads on the boundary shields; the shields from the input bus's upper
    # VSS line to the output bus's lower one
    dummies_to_shields(c, r1)
    dummies_to_shields(c, r2)
    y0, y1, y2 = max(ins["VSS"]), min(outs["VSS"]), max(outs["VSS"])
    y3 = c2[ORDER[0]]["m3"][3] + 1.0
    for k in range(len(ORDER) + 1):
        x = shield_x(k)
        vline(c, "m3", x, y0 - 0.25, y1 + 0.25, SHIELD_W)       # beside R1, C1 and R2
        vline(c, "m3", x, y2 - 0.25, y3, SHIELD_W)              # beside C2, above the output bus
        for y in (y0, y1, y2):
            via2(c, x, y, m3=(0.33, 0.5))
    # the output bus's VSS lines joined at its left end (each line crossed once, by the same stub)
    x = shield_x(0)
    vline(c, "m3", x, y1, y2, SHIELD_W)
    for y in outs["VSS"][1:-1]:
        via2(c, x, y, m3=(0.33, 0.5))
    # the bias resistors' heads on VBCORE (met2 to the left edge)
    y_vb = snap((bias["A"][1][1] + bias["A"][1][3]) / 2)
    for net, (lo, hi) in bias.items():
        via1(c, (hi[0] + hi[2]) / 2, y_vb, m1=(0.31, 0.32), m2=(0.32, 0.26))
    hline(c, "m2", X_VB, (bias["B"][1][0] + bias["B"][1][2]) / 2 + 0.16, y_vb, 0.26)
    c.label("m2", "VBCORE", X_VB + 0.1, y_vb)
    # ---- VSS: a substrate tap under a met1 spine at the input bus's left end
    y_lo, y_hi = min(ins["VSS"]) - 0.5, max(ins["VSS"]) + 0.5
    tap_strip(c, X_SPINE - 0.205, y_lo, X_SPINE + 0.205, y_hi)
    vline(c, "m1", X_SPINE, y_lo, y_hi, 0.5)
    c.label("m1", "VSS", X_SPINE, y_lo + 0.3)
    # ---- labels: A and B on their lines, the outputs at the right edge
    for net, ys in ins.items():
        if net != "VSS":
            c.label("m2", net, X_LINE0 + 0.1, ys[0])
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
