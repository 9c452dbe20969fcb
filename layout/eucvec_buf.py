#!/usr/bin/env python3
"""eucvec_buf, the output buffer, drawn with gdstk: writes build/gds/eucvec_buf.gds.

From the bottom up: the sink array (XMSP and XMSN, 192 gates of 1.56 x 0.5 on eight rows, every
gate column one poly line from a VBN bar below the rows to one above them), its VSS tap rows and
bars, the two followers (XMFP and XMFN, twelve LVT gates of 10 x 0.15 on one diffusion), their gate
contacts, the input lines and a VSS tap. OUTP and OUTN come down from the followers on m3 to the
sinks' output lines, which run on to the pins at the right edge.

usage: eucvec_buf.py [--out build/gds/eucvec_buf.gds]
"""
import argparse

from prims import (BAR_GAP, Cell, Mos, centres, cut_column, hline, poly_contact_row, snap, stack, tap_strip, via1,
                   via_array, vline, write)

# ---- the sinks ------------------------------------------------------------------------------------
# Each row: a dummy gate, 24 gates, a dummy gate, on one diffusion; drains on the even strips 2..24,
# VSS on the odd ones and both ends. The drain strips of a column are one net in every row and
# alternate A B B A A B B A A B B A (A: XMSP, OUTP; B: XMSN, OUTN), so the two sinks share a
# centroid in every row; the dummies (gate on VBN, both sides on VSS) are shorted and drop out of LVS.
# The kit's 1.5625 um finger is off the 5 nm grid: drawn 1.56 (0.16 % less, within LVS's 1 %).

SINK_W, SINK_L = 1.56, 0.5
SINK_GATES = 26
SINK_ROWS = 8
SINK_PY = 2.16                 # row pitch: 0.6 um of field between the rows' diffusions
SINK_COLS = "ABBAABBAABBA"     # the drain columns, left to right
SINK_FINGERS = 96              # each sink's fingers (the schematic's m)

# ---- the followers ---------------------------------------------------------------------------------
# One diffusion: a dummy gate, 12 gates, a dummy gate; VDD on the odd strips and both ends, the
# sources on the even strips 2..12. A source strip is one double finger (a unit); the units run
# A B B A A B (A: XMFP, B: XMFN): every source strip has two VDD strips beside it, so both outputs see
# the same junctions and sidewalls; with three units a side the centroids sit 0.32 um apart (no
# symmetric order of three and three exists). The dummies' gates go to VSS; both their sides are VDD.

FOL_W, FOL_L = 10.0, 0.15
FOL_UNITS = "ABBAAB"
FOL_FINGERS = 6
FOL_BAR = 0.19                 # gate bars 0.19 from the diffusion: the contacts' li keeps 0.17 um
                               # from the strips' li (li.3), as the core's pair bars
# m2 lines over the follower diffusion, (bottom, top) above its lower edge: VDD high, then OUTP,
# then OUTN; OUTP's m3 drop crosses the OUTN line, and OUTN's crosses the sinks' OUTP line
FOL_T = {"VDD": (8.2, 9.7), "OUTP": (5.6, 6.6), "OUTN": (3.6, 4.6)}
IN_T = {"INN": 11.1, "INP": 11.7}   # input lines (0.28 wide), above the follower's lower edge
STUB_TOP = 11.95               # every gate stub runs past both input lines (equal crossings)
SPINE_DX = 1.5                 # the m3 drops, left (OUTP) and right (OUTN) of the centre line
SPINE_W = 0.8

# sinks' output lines over the top row, (bottom, top) above its diffusion's lower edge
SINK_T = {"OUTN": (0.03, 0.63), "OUTP": (0.93, 1.53)}
VSS_BAR = 1.2                  # the m1 VSS bars along the tap rows below and above the sinks


def sink_array(c):
    """The sinks, their bars, taps and VSS bars, and the output lines over the top row. Returns the
    places that the rest needs."""
    ya = 0.0
    rows = [ya + j * SINK_PY for j in range(SINK_ROWS)]
    top = rows[-1] + SINK_W
    mos = [Mos(c, 0.0, y, SINK_W, SINK_L, SINK_GATES) for y in rows]
    m = mos[0]
    x_right = m.x1
    xc = snap(x_right / 2)
    y_bar_lo, y_bar_hi = ya - BAR_GAP["n"] - 0.33, top + BAR_GAP["n"]
    y_tap_lo, y_tap_hi = y_bar_lo - 0.2 - 0.41, y_bar_hi + 0.33 + 0.2
    x_tap_l, x_tap_r = -0.3 - 0.41, x_right + 0.3
    # every gate column is one poly line from the lower bar to the upper one
    for g in m.gx:
        c.rect("poly", g, y_bar_lo, g + SINK_L, y_bar_hi + 0.33)
    vbn = []
    x_vbn = x_tap_l - 0.6
    for yb in (y_bar_lo, y_bar_hi):
        c.rect("poly", m.gx[0], yb, m.gx[-1] + SINK_L, yb + 0.33)
        yc = poly_contact_row(c, [g + SINK_L / 2 for g in m.gx], yb, metal=False)
        # li from the bar out past the side tap to an m1 landing at the left (no DC: gates only)
        hline(c, "li", x_vbn - 0.2, m.gx[-1] + SINK_L, yc, 0.17)
        c.rect("mcon", x_vbn - 0.085, yc - 0.085, x_vbn + 0.085, yc + 0.085)
        c.rect("m1", x_vbn - 0.185, yc - 0.115, x_vbn + 0.185, yc + 0.115)
        vbn.append((x_vbn, snap(yc)))
    for y0 in (y_tap_lo, y_tap_hi):
        tap_strip(c, x_tap_l, y0, x_tap_r + 0.41, y0 + 0.41)
    for x0 in (x_tap_l, x_tap_r):
        tap_strip(c, x0, ya - 0.02, x0 + 0.41, top + 0.02)
        c.rect("psdm", x0 - 0.125, y_tap_lo, x0 + 0.535, y_tap_hi + 0.41)   # one implant with the rows
    c.rect("nsdm", -0.125, ya - 0.125, x_right + 0.125, top + 0.125)      # rows 0.6 apart: one implant
    # VSS bars: m1 along the tap rows, outward (clear of the VBN landings), the side taps' m1 between
    c.rect("m1", x_tap_l, y_tap_lo - (VSS_BAR - 0.41), x_tap_r + 0.41, y_tap_lo + 0.41)
    c.rect("m1", x_tap_l, y_tap_hi, x_tap_r + 0.41, y_tap_hi + VSS_BAR)
    # strips: VSS columns run the array's height onto both tap rows; drain columns join their rows
    drains = {k: SINK_COLS[(k - 2) // 2] for k in range(2, SINK_GATES - 1, 2)}
    for k, x in enumerate(m.sd):
        if k in drains:
            vline(c, "m1", x, ya, top, 0.26)
        else:
            vline(c, "m1", x, y_tap_lo, y_tap_hi + 0.41, 0.26)
    # output lines over the top row; each drain column meets its own with two via1 cuts
    yt = rows[-1]
    lines = {}
    x_pin = x_tap_r + 0.41 + 0.6
    for name, (lo, hi) in SINK_T.items():
        c.rect("m2", m.sd[2] - 0.3, yt + lo, x_pin, yt + hi)
        lines[name] = (yt + lo, yt + hi)
    for k, side in drains.items():
        lo, hi = lines["OUTP" if side == "A" else "OUTN"]
        cut_column(c, "via1", m.sd[k], centres(lo, hi, 2, 0.32))
    return {"m": m, "rows": rows, "top": top, "xc": xc, "drains": drains, "lines": lines, "x_pin": x_pin,
            "vbn": vbn, "y_tap": (y_tap_lo, y_tap_hi), "x_tap": (x_tap_l, x_tap_r), "left": x_vbn - 0.3}


def sink_straps(c, a, spines):
    """The sinks' DC straps: each column of the array serves all eight rows."""
    m, rows, drains = a["m"], a["rows"], a["drains"]
    inst = {"A": "XMSP", "B": "XMSN"}
    per_column = 2 * SINK_ROWS / SINK_FINGERS            # a drain column: two fingers a row
    y_gap = rows[-1] - 0.3                                # between the top two rows
    for k, side in drains.items():
        x = m.sd[k]
        carries = [(inst[side], per_column)]
        c.strap(f"sink drain column {k}", "m1", x, y_gap, "x", 0.26, carries)
        lo, hi = a["lines"]["OUTP" if side == "A" else "OUTN"]
        c.cuts(f"sink drain column {k} via1 on its output line", "via1", (x - 0.2, lo, x + 0.2, hi), 2, carries)
        c.cuts(f"sink drain strip {k} mcon (each row alike)", "mcon", (x - 0.2, rows[0], x + 0.2, rows[0] + SINK_W), 4,
               [(inst[side], 2 / SINK_FINGERS)])
    # a VSS column takes one finger a row from each drain column beside it; all eight rows' current
    # may leave at either end
    for k in range(1, SINK_GATES, 2):
        carries = {}
        for d in (k - 1, k + 1):
            if d in drains:
                carries[inst[drains[d]]] = carries.get(inst[drains[d]], 0) + SINK_ROWS / SINK_FINGERS
        c.strap(f"sink VSS column {k}", "m1", m.sd[k], y_gap, "x", 0.26, sorted(carries.items()))
        c.cuts(f"sink VSS strip {k} mcon (each row alike)", "mcon", (m.sd[k] - 0.2, rows[0], m.sd[k] + 0.2,
               rows[0] + SINK_W), 4, [(i, s / SINK_ROWS) for i, s in sorted(carries.items())])
    # the VSS bars: either may take both sinks' whole current, to a pin at its end
    both = [("XMSP", 1.0), ("XMSN", 1.0)]
    (y_lo, y_hi), (x_l, x_r) = a["y_tap"], a["x_tap"]
    c.strap("VSS bar below the sinks", "m1", x_l + 0.3, y_lo - (VSS_BAR - 0.41) / 2, "y", VSS_BAR, both)
    c.strap("VSS bar above the sinks", "m1", x_l + 0.3, y_hi + VSS_BAR / 2 + 0.2, "y", VSS_BAR, both)
    # the output lines: each side of its drop carries the columns on that side
    for name, side in (("OUTP", "A"), ("OUTN", "B")):
        lo, hi = a["lines"][name]
        xs = spines[name]
        left = sum(1 for k, s in drains.items() if s == side and m.sd[k] < xs)
        right = sum(1 for k, s in drains.items() if s == side and m.sd[k] > xs)
        for part, n, x in (("left", left, xs - 1.2), ("right", right, xs + 1.2)):
            if n:
                c.strap(f"sinks' {name} line, {part} of its drop", "m2", x, (lo + hi) / 2, "y", hi - lo,
                        [(inst[side], n * per_column)])


def followers(c, a):
    """The two followers above the sinks, their lines and contacts. Returns their places."""
    nf = 2 * len(FOL_UNITS) + 2
    width = 2 * 0.29 + nf * FOL_L + (nf - 1) * 0.33
    x0 = snap(a["xc"] - width / 2)
    y0 = snap(a["y_tap"][1] + VSS_BAR + 0.4)
    groups = [[0]] + [[2 * u + 1, 2 * u + 2] for u in range(len(FOL_UNITS))] + [[nf - 1]]
    m = Mos(c, x0, y0, FOL_W, FOL_L, nf, kind="lvt", bars={"top": groups}, bar_gap=FOL_BAR, li_tall=True)
    yb = m.y1 + FOL_BAR
    c.rect("npc", m.gx[0] - 0.11, yb - 0.02, m.gx[-1] + 0.26, yb + 0.35)   # one npc: bars 0.33 apart
    role = {}
    for k in range(nf + 1):
        role[k] = "VDD" if k % 2 == 1 or k in (0, nf) else ("OUTP" if FOL_UNITS[(k - 2) // 2] == "A" else "OUTN")
    ncuts = {"VDD": 4, "OUTP": 3, "OUTN": 3}
    for name, (lo, hi) in FOL_T.items():
        x_end = a["left"] if name == "VDD" else m.sd[-1] + 0.3
        c.rect("m2", min(x_end, m.sd[0] - 0.3), y0 + lo, m.sd[-1] + 0.3, y0 + hi)
    for k, x in enumerate(m.sd):
        lo, hi = FOL_T[role[k]]
        cut_column(c, "via1", x, centres(y0 + lo, y0 + hi, ncuts[role[k]], 0.32))
    # gate stubs: the units' up past both input lines, each with a via1 on its own; the dummies' up
    # to the VSS tap above
    y_tap = y0 + 12.5
    stubs = {}
    for g in groups:
        xs = snap((m.gx[g[0]] + m.gx[g[-1]] + FOL_L) / 2)
        if len(g) == 1:
            vline(c, "m1", xs, m.bar_y[("top", g[0])], y_tap + 0.2, 0.26)
        else:
            net = "INP" if FOL_UNITS[(g[0] - 1) // 2] == "A" else "INN"
            vline(c, "m1", xs, m.bar_y[("top", g[0])], y0 + STUB_TOP, 0.26)
            via1(c, xs, y0 + IN_T[net], m1=(0.26, 0.32), m2=(0.32, 0.26))
            stubs.setdefault(net, []).append(xs)
    for name, y in IN_T.items():
        hline(c, "m2", a["left"], m.sd[-1], y0 + y, 0.28)
    x_tap0, x_tap1 = m.x0 - 0.5, m.x1 + 1.5
    tap_strip(c, x_tap0, y_tap, x_tap1, y_tap + 0.29)
    # that tap's VSS down the right side to the VSS bar above the sinks
    x_vss = x_tap1 - 0.4
    vline(c, "m1", x_vss, a["y_tap"][1] + 0.5, y_tap + 0.29, 0.5)
    return {"m": m, "y0": y0, "role": role, "ncuts": ncuts, "groups": groups, "top": y_tap + 0.29,
            "y_tap": y_tap}


def follower_straps(c, f):
    m, y0, role = f["m"], f["y0"], f["role"]
    inst = {"OUTP": "XMFP", "OUTN": "XMFN"}
    unit_of = {}                                    # gate -> instance
    for u, side in enumerate(FOL_UNITS):
        for g in (2 * u + 1, 2 * u + 2):
            unit_of[g] = "XMFP" if side == "A" else "XMFN"
    share = 1 / FOL_FINGERS
    for k, x in enumerate(m.sd):
        carries = {}
        for g in (k - 1, k):                         # the gates on either side of strip k
            if g in unit_of:
                carries[unit_of[g]] = carries.get(unit_of[g], 0) + share
        if not carries:
            continue                                 # the dummies' outer strips
        carries = sorted(carries.items())
        lo, hi = FOL_T[role[k]]
        # the strip's current meets its vias from both sides; listed whole just outside them
        y = y0 + lo - 0.2
        c.strap(f"follower strip {k} ({role[k]})", "m1", x, y, "x", 0.26, carries)
        c.cuts(f"follower strip {k} via1 on {role[k]}", "via1", (x - 0.2, y0 + lo, x + 0.2, y0 + hi), f["ncuts"][role[k]],
               carries)
        c.cuts(f"follower strip {k} mcon", "mcon", (x - 0.2, y0, x + 0.2, y0 + FOL_W), 27, carries)
    both = [("XMFP", 1.0), ("XMFN", 1.0)]
    lo, hi = FOL_T["VDD"]
    c.strap("VDD line beside the followers", "m2", m.x0 - 0.6, y0 + (lo + hi) / 2, "y", hi - lo, both)
    for name in ("OUTP", "OUTN"):
        lo, hi = FOL_T[name]
        c.strap(f"followers' {name} line", "m2", m.x1 - 0.15, y0 + (lo + hi) / 2, "y", hi - lo, [(inst[name], 1.0)])


def spines(c, a, f):
    """OUTP and OUTN from the followers' lines down to the sinks' lines, on m3: four via2 cuts on the
    followers' line, eight on the sinks' (their m2 pad stands 0.085 past the 0.6 um line)."""
    y0 = f["y0"]
    out = {}
    for name, dx in (("OUTP", -SPINE_DX), ("OUTN", SPINE_DX)):
        x = snap(a["xc"] + dx)
        lo, hi = FOL_T[name]
        y_top = snap(y0 + (lo + hi) / 2)
        slo, shi = a["lines"][name]
        y_bot = snap((slo + shi) / 2)
        via_array(c, "via2", x, y_top, 2, 2)
        via_array(c, "via2", x, y_bot, 4, 2)
        vline(c, "m3", x, y_bot - 0.25, y_top + 0.4, SPINE_W)
        fol, sink = [({"OUTP": "XMFP", "OUTN": "XMFN"}[name], 1.0)], [({"OUTP": "XMSP", "OUTN": "XMSN"}[name], 1.0)]
        c.strap(f"{name} drop (m3)", "m3", x, (y_top + y_bot) / 2, "x", SPINE_W, fol)
        c.cuts(f"{name} drop via2 on the followers' line", "via2", (x - 0.5, y_top - 0.5, x + 0.5, y_top + 0.5), 4, fol)
        c.cuts(f"{name} drop via2 on the sinks' line", "via2", (x - 0.9, y_bot - 0.4, x + 0.9, y_bot + 0.4), 8, sink)
        out[name] = x
    return out


def draw():
    c = Cell("eucvec_buf")
    a = sink_array(c)
    f = followers(c, a)
    xs = spines(c, a, f)
    sink_straps(c, a, xs)
    follower_straps(c, f)
    # VBN: the two bars' landings joined on m2 down the left side
    (xb, yb), (xt, yt) = a["vbn"]
    for x, y in ((xb, yb), (xt, yt)):
        via1(c, x, y, m1=(0.37, 0.32), m2=(0.32, 0.32))
    vline(c, "m2", xb, yb - 0.16, yt + 0.16, 0.32)
    # ports, labelled on metal with the schematic's names
    y0 = f["y0"]
    c.label("m2", "INP", a["left"] + 0.2, y0 + IN_T["INP"])
    c.label("m2", "INN", a["left"] + 0.2, y0 + IN_T["INN"])
    c.label("m2", "VDD", a["left"] + 0.2, y0 + sum(FOL_T["VDD"]) / 2)
    for name in ("OUTP", "OUTN"):
        c.label("m2", name, a["x_pin"] - 0.2, sum(a["lines"][name]) / 2)
    c.label("m2", "VBN", xb, (yb + yt) / 2)
    c.label("m1", "VSS", a["xc"], a["y_tap"][0] - (VSS_BAR - 0.41) / 2)
    return c


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gds/eucvec_buf.gds")
    args = parser.parse_args()
    write(draw(), args.out)


if __name__ == "__main__":
    main()
