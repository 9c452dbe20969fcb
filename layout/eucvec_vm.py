#!/usr/bin/env python3
"""eucvec_vm, the vector-sum core, drawn with gdstk: writes build/gds/eucvec_vm.gds.

usage: eucvec_vm.py [--out build/gds/eucvec_vm.gds]
"""
import argparse

from prims import (BAR_GAP, END_SD, MID_SD, Cell, Half, Mos, hline, poly_contact_row, res_high_po, stack,
                   tap_strip, via1, via2, via3, via_array, vline, write)


# ---- the DAC unit array --------------------------------------------------------------------------
# 254 unit sources (127 a DAC) and 2 spare sites on a 16 x 16 grid inside a ring of dummies. Rows
# alternate between the axes as I Q Q I (so both axes have their centroid at the centre), and each
# bit's sites in row r are those of row 15 - r turned about the centre: a linear gradient cancels
# within every bit and moves both DACs alike.

UNIT_W, UNIT_L = 1.68, 0.5
PX, PY = 2.45, 2.3                        # island (two units on one source) and row pitch
TRACKS = [0.0, 0.42, 0.84, 1.26, 1.68]    # m2 bit lines of a row, above its diffusion's lower edge
ROW_PATTERN = [6, 5, 6, 4, 6, 5, 6, 3, 6, 5, 6, 4, 6, 5, 6, "s"]   # lower-half rows; s: the special site
TRUNK_PITCH = 0.8                          # m3 trunks, 0.3 wide, with 0.5 um via2 landings
TRUNK_U = 17.0                             # the innermost trunk's distance from the centre line


def units(prefix, counts):
    """carries of a strap that serves counts {(axis, bit): n} of the DACs' units, each unit being
    1 / 2^bit of its bit's instance (prefix XMU: the source, XMC the cascode, XMS the steering
    switch, XMD the dump)"""
    return [(f"{prefix}{axis}{bit}", n / 2 ** bit) for (axis, bit), n in sorted(counts.items()) if n]


def row_axis(r):
    return "i" if r % 4 in (0, 3) else "q"


def unit_sites():
    """{(r, c): (axis, bit)} over the 16 x 16 sites; bit 'dummy' for the two spare sites."""
    specials = {}
    for axis, lower in (("i", [0, 3, 4, 7]), ("q", [1, 2, 5, 6])):
        for r, bit in zip(lower, [2, 2, 1, 0]):
            specials[r] = bit
    sites = {}
    for r in range(8):
        for c in range(16):
            bit = ROW_PATTERN[c]
            lo = specials[r] if bit == "s" else bit
            hi = "dummy" if bit == "s" and specials[r] == 0 else lo
            sites[(r, c)] = (row_axis(r), lo)
            sites[(15 - r, 15 - c)] = (row_axis(15 - r), hi)
    return sites


def unit_array(c, xa, ya):
    """The array with its lower left diffusion corner at (xa, ya). Its bit lines end on m3 trunks,
    I on the left and Q on the right, at u = TRUNK_U + TRUNK_PITCH * bit from the centre line.
    Returns the centre line, the VBN contact points and the array's outline."""
    sites = unit_sites()
    rows, islands = 18, 9
    top = ya + (rows - 1) * PY + UNIT_W
    x_right = xa + (islands - 1) * PX + 2 * END_SD + 2 * UNIT_L + MID_SD
    # the bottom and top tap rows and the VBN bars sit outside the ring
    y_bar_lo, y_bar_hi = ya - BAR_GAP["n"] - 0.33, top + BAR_GAP["n"]
    y_tap_lo, y_tap_hi = y_bar_lo - 0.2 - 0.41, y_bar_hi + 0.33 + 0.2
    x_tap_l, x_tap_r = xa - 0.3 - 0.41, x_right + 0.3
    gates, per_island, per_line = [], [], {}
    for k in range(islands):
        served = {}
        for j in range(rows):
            m = Mos(c, xa + k * PX, ya + j * PY, UNIT_W, UNIT_L, 2)
            y0 = ya + j * PY
            for side, d in ((0, m.sd[0]), (1, m.sd[2])):
                a = 2 * k + side                      # array column, 0 and 17 the ring
                r, col = j - 1, a - 1
                site = sites.get((r, col)) if 0 < j < rows - 1 and 0 < a < 17 else None
                vline(c, "m1", d, y0 - 0.16, y0 + UNIT_W + 0.16, 0.26)
                if site is None or site[1] == "dummy":
                    hline(c, "m1", min(d, m.sd[1]), max(d, m.sd[1]), y0 + 0.84, 0.26)   # D to S
                else:
                    t = {6: 0, 5: 1, 4: 2, 3: 3}.get(site[1], 4)
                    via1(c, d, y0 + TRACKS[t], m1=(0.26, 0.32), m2=(0.32, 0.26))
                    served[site] = served.get(site, 0) + 1
                    line = per_line.setdefault((r, site[1]), {})
                    line[site] = line.get(site, 0) + 1
                    if (k, j, side) == (4, 8, 0):    # every unit's drain is drawn alike: one listed
                        c.cuts("unit drain via1 (each unit alike)", "via1", (d - 0.2, y0 + TRACKS[t] - 0.2, d + 0.2,
                               y0 + TRACKS[t] + 0.2), 1, units("XMU", {site: 1}))
            if (k, j) == (4, 8):                      # every unit's source contact alike: one listed
                pair = {}
                for sd_side in (sites[(j - 1, 2 * k - 1)], sites[(j - 1, 2 * k)]):
                    pair[sd_side] = pair.get(sd_side, 0) + 1
                c.cuts("unit source mcon (each island row alike)", "mcon", (m.sd[1] - 0.2, y0, m.sd[1] + 0.2, y0 + UNIT_W),
                       4, units("XMU", pair))
        gates += m.gx
        # the source strip of each island, VSS, runs through every row to both tap rows; all its
        # units' current may leave at its top end, where the VSS bar above the array takes it
        vline(c, "m1", m.sd[1], y_tap_lo, y_tap_hi + 0.41, 0.26)
        c.strap(f"array island {k} source strip", "m1", m.sd[1], ya + (rows - 1) * PY - (PY - UNIT_W) / 2, "x", 0.26,
                units("XMU", served))
        per_island.append((m.sd[1], served))
    for g in gates:                                   # each column's gate, one poly line, on VBN
        c.rect("poly", g, y_bar_lo, g + UNIT_L, y_bar_hi + 0.33)
    vbn = []
    for yb in (y_bar_lo, y_bar_hi):
        c.rect("poly", gates[0], yb, gates[-1] + UNIT_L, yb + 0.33)
        yc = poly_contact_row(c, [g + UNIT_L / 2 for g in gates], yb, metal=False)
        # li from the bar out past the side taps to an m1 landing on each side
        for x_end in (x_tap_l - 0.6, x_tap_r + 1.0):
            hline(c, "li", min(x_end - 0.2, gates[0]), max(x_end + 0.2, gates[-1] + UNIT_L), yc, 0.17)
            c.rect("mcon", x_end - 0.085, yc - 0.085, x_end + 0.085, yc + 0.085)
            c.rect("m1", x_end - 0.185, yc - 0.115, x_end + 0.185, yc + 0.115)
            vbn.append((x_end, yc))
    for y0 in (y_tap_lo, y_tap_hi):
        tap_strip(c, x_tap_l, y0, x_tap_r + 0.41, y0 + 0.41)
    for x0 in (x_tap_l, x_tap_r):
        tap_strip(c, x0, ya - 0.02, x0 + 0.41, top + 0.02)
        c.rect("psdm", x0 - 0.125, y_tap_lo, x0 + 0.535, y_tap_hi + 0.41)   # one implant with the rows
    # one n implant over all the units (islands and rows sit closer than nsdm's 0.38 um spacing)
    c.rect("nsdm", xa - 0.125, ya - 0.125, x_right + 0.125, top + 0.125)
    # bit lines: each active row's tracks run the array's width and on to their axis's trunks,
    # I trunks on the left, Q trunks on the right
    xc = (x_tap_l + x_tap_r + 0.41) / 2
    trunk = {}
    for bit in range(7):
        trunk[("i", bit)] = xc - TRUNK_U - TRUNK_PITCH * bit
        trunk[("q", bit)] = xc + TRUNK_U + TRUNK_PITCH * bit
    for r in range(16):
        axis = row_axis(r)
        y0 = ya + (r + 1) * PY
        bits = sorted({b for (rr, _), (ax, b) in sites.items() if rr == r and b != "dummy"}, reverse=True)
        for bit in bits:
            t = {6: 0, 5: 1, 4: 2, 3: 3}.get(bit, 4)
            xt = trunk[(axis, bit)]
            hline(c, "m2", min(xt, xa), max(xt, x_right), y0 + TRACKS[t], 0.14)
            via2(c, xt, y0 + TRACKS[t])
    # the bit lines and their via2 on the trunk: the row that serves most units of each bit
    for axis in "iq":
        x_out = (x_tap_l - 0.3 + trunk[(axis, 0)]) / 2 if axis == "i" else (x_tap_r + 0.71 + trunk[(axis, 0)]) / 2
        for bit in range(7):
            r, line = max(((r, n) for (r, b), n in per_line.items() if b == bit and row_axis(r) == axis),
                          key=lambda item: sum(item[1].values()))
            y = ya + (r + 1) * PY + TRACKS[{6: 0, 5: 1, 4: 2, 3: 3}.get(bit, 4)]
            c.strap(f"{axis} bit {bit} line, row {r}", "m2", x_out, y, "y", 0.14, units("XMU", line))
            xt = trunk[(axis, bit)]
            c.cuts(f"{axis} bit {bit} line's via2 on its trunk, row {r}", "via2", (xt - 0.2, y - 0.2, xt + 0.2, y + 0.2), 1,
                   units("XMU", line))
    y_first = ya + PY - 0.3
    for (axis, bit), xt in trunk.items():
        vline(c, "m3", xt, y_first, y_tap_hi + 0.41, 0.3)
        c.strap(f"{axis} bit {bit} trunk", "m3", xt, y_tap_hi + 0.2, "x", 0.3, [(f"XMU{axis}{bit}", 1.0)])
    return {"xc": xc, "trunk": trunk, "vbn": vbn, "top": y_tap_hi + 0.41, "bottom": y_tap_lo,
            "left": min(trunk.values()) - 0.25, "right": max(trunk.values()) + 0.25,
            "vss_y": (y_tap_lo + 0.205, y_tap_hi + 0.205), "islands": per_island, "tap_top": y_tap_hi}


# ---- the DAC edge: cascodes and steering switches, one half a DAC ---------------------------------
# In u from the centre line: an inner sub-block column, the spine of m3 trunks (the array's bit
# lines and VCAS) and an outer column. Each sub-block holds a switch island (steering and dump
# devices on one diffusion, dac | ion | ic | ioff | VDD | ioff | ic | ion | dac ...) and above it the
# cascode island (is | VCAS | ic ...), on the switch island's strip grid so that the cascode's
# drains stand over ic strips. Rows 1 and 2 hold bit 6 (four sub-blocks of 16 units), row 3 bit 5,
# row 4 bit 4 inside and bits 3 to 0 outside (one switch diffusion, a cascode island a bit).

U_INNER, U_OUTER = 0.9, 23.3               # the sub-blocks' inner edges
SUB_W = 2 * END_SD + 32 * 0.15 + 31 * MID_SD   # a 16-unit switch island: 15.61 um
ROW_PITCH = 5.6                            # switch island, cascode island, tap
CAS_T = [0.14, 0.56, 0.98, 1.40, 1.82]     # m2 tracks over a cascode island (W = 2)
SW_T = {"dac": 0.14, "ic": 0.5, "VDD": 0.86}    # m2 tracks over a switch island (W = 1), rows 1-3
SW_T4 = {"dac": 0.14, "VDD": 0.5, "ic": 0.86}   # row 4: ic on top, reached by m2 from the cascodes
# the dac and VDD lines that carry a row's units to the dac and VDD links (0.42 mA at ff_hot for
# 32 units): (centre, width) over a switch island, wider than the tracks of their vias, toward the
# gate bars' side (the vias' pads keep 0.14 um to the ic pads and to the gate links' pads)
DAC_LINE = (0.08, 0.28)
VDD_LINE = {"top": (0.93, 0.28), "middle": (0.495, 0.17)}
U_DAC, U_VDD, U_VSS = 0.5, 41.8, 42.7      # the vertical links of dac and VDD, the VSS edge strip
VSS_IN = 42.15                             # the VSS edge strip's inner edge (it runs out to EDGE): the
                                           # DACs' 3.3 mA leave the array through it, half a side
ION_Y, IOFF_Y = -0.365, 1.375              # gate link landings, from a switch island's lower edge
SMALL = ((3, 8), (2, 4), (1, 2), (0, 1))   # row 4's outer regions: (bit, units)


def cas_w(n):
    return 2 * END_SD + n * 0.15 + (n - 1) * MID_SD


def gate_role(g):
    """within a switch region, gate g steers (ion) or dumps (ioff)"""
    return "ion" if g % 4 in (0, 3) else "ioff"


def strip_role(k):
    return "dac" if k % 4 == 0 else ("VDD" if k % 4 == 2 else "ic")


def groups(gates):
    """runs of neighbouring gates: each run is one poly bar"""
    runs = []
    for g in gates:
        if runs and runs[-1][-1] == g - 1:
            runs[-1].append(g)
        else:
            runs.append([g])
    return runs


def switch_island(h, u0, ys, regions, tracks):
    """one diffusion of switch regions [(bit, units)], left to right; strips shared at region
    boundaries (dac) are widened so that the single-gate bars on both sides keep their spacing.
    Returns {bit: (u of the first strip, u of the last, [u of the ic strips])} and the Mos."""
    nf = sum(2 * n for _, n in regions)
    mids, bounds, ion, ioff, first = {}, {}, [], [], 0
    for bit, n in regions:
        for g in range(2 * n):
            (ion if gate_role(g) == "ion" else ioff).append((bit, first + g))
        if first + 2 * n < nf:
            mids[first + 2 * n - 1] = 0.5        # the npc of two single-gate bars keeps 0.27 um
        bounds[bit] = (first, first + 2 * n)
        first += 2 * n
    bars = {"bottom": [], "top": []}
    for side, gates in (("bottom", ion), ("top", ioff)):
        for bit, _ in regions:
            bars[side] += groups([g for b, g in gates if b == bit])
    m = Mos(h, u0, ys, 1.0, 0.15, nf, bars=bars, mids=mids)
    spans = {}
    for bit, n in regions:
        k0, k1 = bounds[bit]
        for k in range(k0, k1 + 1):
            vline(h, "m1", m.sd[k], ys - 0.02, ys + 1.02, 0.26)
            via1(h, m.sd[k], ys + tracks[strip_role(k - k0)], m1=(0.26, 0.32), m2=(0.32, 0.26))
        spans[bit] = (m.sd[k0], m.sd[k1], m.sd[k0 + 1:k1:2])
        # the ion (bottom) and ioff (top) m1 lines of this region
        for yl in (ys - BAR_GAP["n"] - 0.165, ys + 1.0 + BAR_GAP["n"] + 0.165):
            hline(h, "m1", m.sd[k0] + 0.2, m.sd[k1] - 0.2, yl, 0.23)
        # the region's ic line, over the whole region (its dac and VDD strips have no via there)
        hline(h, "m2", m.sd[k0] + 0.1, m.sd[k1] - 0.1, ys + tracks["ic"], 0.14)
    return spans, m


def cascode_island(h, u0, yc, n, t_is, t_ic, flip=False):
    """n cascode fingers (W = 2) with one VCAS bar on top; sources on track t_is, drains on t_ic
    (drains on the odd strips, or the even ones with flip)."""
    m = Mos(h, u0, yc, 2.0, 0.15, n, bars={"top": [list(range(n))]})
    for k, u in enumerate(m.sd):
        vline(h, "m1", u, yc - 0.02, yc + 2.02, 0.26)
        via1(h, u, yc + CAS_T[t_is if (k % 2 == 0) != flip else t_ic], m1=(0.26, 0.32), m2=(0.32, 0.26))
    m.drains = m.sd[0::2] if flip else m.sd[1::2]
    drains = m.drains
    hline(h, "m2", min(drains[0], u0 + 0.2) - 0.16, max(drains[-1], m.x1 - 0.2) + 0.16, yc + CAS_T[t_ic], 0.14)
    return m


def dac_half(h, y0, y_trunk):
    ax = h.side
    """the DAC edge of one axis from y0 (the lower edge of row 1's switch islands); the trunks
    come up from y_trunk (the array's top). Returns the rows' switch-island y, the row-4 outer
    regions, where each bit's gate lines run, and the top."""
    ys_rows = [y0 + j * ROW_PITCH for j in range(4)]
    u_trunk = {b: TRUNK_U + TRUNK_PITCH * b for b in range(7)}
    u_vcas = TRUNK_U + TRUNK_PITCH * 7
    plan = [(6, 6), (6, 6), (5, 5), (4, None)]          # (inner bit, outer bit) of each row
    gate_lines = {}                                       # bit: [(row y, u from, u to)]
    ic_label = {}                                         # bit: (u, y) on its cascode drains' m2
    for j, ys in enumerate(ys_rows):
        yc = ys + 2.0
        inner, outer = plan[j]
        tracks = SW_T if outer is not None else SW_T4
        spans_in, m_in = switch_island(h, U_INNER, ys, [(inner, 16)], tracks)
        spans_out, m_out = switch_island(h, U_OUTER, ys, [(outer, 16)] if outer is not None else list(SMALL), tracks)
        # dac and VDD lines run across the half, over the spine; dac on to its link, VDD to its own
        vdd_line = VDD_LINE["top" if outer is not None else "middle"]
        hline(h, "m2", U_DAC - 0.2, m_out.sd[-1] + 0.16, ys + DAC_LINE[0], DAC_LINE[1])
        hline(h, "m2", m_in.sd[2] - 0.16, U_VDD + 0.2, ys + vdd_line[0], vdd_line[1])
        via2(h, U_DAC, ys + tracks["dac"])
        via2(h, U_VDD, ys + tracks["VDD"])
        row_units = {(ax, inner): 16, (ax, outer): 16} if outer is not None else dict(
            [((ax, inner), 16)] + [((ax, bit), n) for bit, n in SMALL])
        if outer == inner:
            row_units = {(ax, inner): 32}
        h.strap(f"{ax} row {j + 1} dac line", "m2", 0.8, ys + DAC_LINE[0], "y", DAC_LINE[1], units("XMS", row_units))
        h.strap(f"{ax} row {j + 1} VDD line", "m2", 40.5, ys + vdd_line[0], "y", vdd_line[1], units("XMD", row_units))
        h.cuts(f"{ax} row {j + 1} dac via2", "via2", (U_DAC - 0.2, ys + tracks["dac"] - 0.2, U_DAC + 0.2,
               ys + tracks["dac"] + 0.2), 1, units("XMS", row_units))
        h.cuts(f"{ax} row {j + 1} VDD via2", "via2", (U_VDD - 0.2, ys + tracks["VDD"] - 0.2, U_VDD + 0.2,
               ys + tracks["VDD"] + 0.2), 1, units("XMD", row_units))
        cascodes = [(inner, cascode_island(h, U_INNER + SUB_W - cas_w(16), yc, 16,
                                           4 if outer is not None else 0, 0 if outer is not None else 1))]
        ic_label[inner] = (cascodes[0][1].drains[0], yc + CAS_T[0 if outer is not None else 1])
        gate_lines.setdefault(inner, []).append((ys, spans_in[inner][0], spans_in[inner][1]))
        if outer is not None:
            cascodes.append((outer, cascode_island(h, U_OUTER, yc, 16, 4, 0)))
            # the ion and ioff lines of the bit cross the spine; its sub-blocks share their ic node
            for yl in (ys - BAR_GAP["n"] - 0.165, ys + 1.0 + BAR_GAP["n"] + 0.165):
                hline(h, "m1", spans_in[inner][1] - 0.3, spans_out[outer][0] + 0.3, yl, 0.23)
            hline(h, "m2", cascodes[0][1].sd[1], cascodes[1][1].sd[-2], yc + CAS_T[0], 0.14)
            gate_lines[inner][-1] = (ys, spans_in[inner][0], spans_out[outer][1])
        else:
            small, drops = {}, {}
            for (bit, n), t_is in zip(SMALL, (1, 2, 3, 4)):
                ics = spans_out[bit][2]
                # bit 1 over its outer ic strip, bit 0 with its drain on its inner strip: the two
                # small islands keep 0.38 um between them
                u_drain = ics[(len(ics) - 1) // 2 - (n // 4)] if n >= 4 else ics[-1]
                u0 = u_drain - (END_SD + 0.15 + MID_SD / 2) if n > 1 else u_drain - 0.145
                mc = cascode_island(h, u0, yc, n, t_is, 0, flip=(n == 1))
                small[bit] = (mc, t_is)
                drops[bit] = list(mc.drains)
                ic_label[bit] = (mc.drains[0], yc + CAS_T[0])
                gate_lines.setdefault(bit, []).append((ys, spans_out[bit][0], spans_out[bit][1]))
                # ic: m2 from each drain strip straight down to the region's ic line (row 4's top)
                for u in mc.drains:
                    if not any(abs(u - v) < 0.01 for v in ics):
                        raise ValueError(f"bit {bit}: a cascode drain at {u:.3f} misses the ic strips")
                    vline(h, "m2", u, ys + tracks["ic"], yc + CAS_T[0], 0.26)
            lo = min(mc.x0 for mc, _ in small.values())
            hi = max(mc.x1 for mc, _ in small.values())
            h.rect("nsdm", lo - 0.125, yc - 0.125, hi + 0.125, yc + 2.125)   # islands 0.5 apart
            for bit, (mc, t_is) in small.items():
                ut = u_trunk[bit]
                hline(h, "m2", ut - 0.16, mc.sd[-1] + 0.16, yc + CAS_T[t_is], 0.14)
                via2(h, ut, yc + CAS_T[t_is])
            cascodes += [(bit, mc) for bit, (mc, _) in small.items()]
        # the big islands' sources to their trunk, and ic links (m3) from drain strips down to
        # the ic strips under them (bit 6: row 1's links run on up to row 2)
        for bit, mc in cascodes[:1] + (cascodes[1:2] if outer is not None else []):
            t_is, t_ic = (4, 0) if outer is not None else (0, 1)
            ut = u_trunk[bit]
            hline(h, "m2", min(ut, mc.sd[0]) - 0.16, max(ut, mc.sd[-1]) + 0.16, yc + CAS_T[t_is], 0.14)
            via2(h, ut, yc + CAS_T[t_is])
            drains = mc.sd[1::2]
            span = spans_in[bit] if mc is cascodes[0][1] else spans_out[bit]
            # each island's 16 units: its source line to the trunk (the via2 there serves both
            # islands of the row), its drains' ic line, and the ic links to the switch island
            # below, each of which may carry all 16 where the bit's ic nodes are shared
            inside = mc is cascodes[0][1]
            side = "inner" if inside else "outer"
            sixteen = units("XMC", {(ax, bit): 16})
            h.strap(f"{ax} row {j + 1} {side} cascodes' source line", "m2", 16.75 if inside else 22.8,
                    yc + CAS_T[t_is], "y", 0.14, sixteen)
            h.strap(f"{ax} row {j + 1} {side} cascodes' ic line", "m2", (drains[0] + drains[1]) / 2, yc + CAS_T[t_ic],
                    "y", 0.14, sixteen)
            h.strap(f"{ax} row {j + 1} {side} switches' ic line", "m2", (span[2][0] + span[2][1]) / 2,
                    ys + tracks["ic"], "y", 0.14, sixteen)
            if inside:
                both = units("XMC", {(ax, bit): 32 if outer == inner else 16})
                h.cuts(f"{ax} row {j + 1} cascodes' source via2 on the trunk", "via2",
                       (ut - 0.2, yc + CAS_T[t_is] - 0.2, ut + 0.2, yc + CAS_T[t_is] + 0.2), 1, both)
            for n, u in enumerate((drains[len(drains) // 4], drains[(3 * len(drains)) // 4])):
                if not any(abs(u - v) < 0.01 for v in span[2]):
                    raise ValueError(f"bit {bit}: the ic link at {u:.3f} misses the switch's ic strips")
                via2(h, u, yc + CAS_T[t_ic])
                via2(h, u, ys + tracks["ic"])
                y_hi = ys + ROW_PITCH + SW_T["ic"] if j == 0 else yc + CAS_T[t_ic]
                vline(h, "m3", u, ys + tracks["ic"], y_hi, 0.3)
                h.strap(f"{ax} row {j + 1} {side} ic link {n}", "m3", u, ys + 1.5, "x", 0.3, sixteen)
                for y, end in ((yc + CAS_T[t_ic], "cascode"), (ys + tracks["ic"], "switch")):
                    h.cuts(f"{ax} row {j + 1} {side} ic link {n} via2, {end} end", "via2",
                           (u - 0.2, y - 0.2, u + 0.2, y + 0.2), 1, sixteen)
        # VCAS: the bars' m1 joined across the row and dropped to the VCAS trunk
        first = min(mc.gx[0] for _, mc in cascodes)
        last = max(mc.gx[-1] for _, mc in cascodes)
        hline(h, "m1", first, last + 0.15, yc + 2.0 + BAR_GAP["n"] + 0.165, 0.23)
        stack(h, u_vcas, yc + 2.0 + BAR_GAP["n"] + 0.165, 3)
        # the row's substrate tap, on to the VSS strip at the half's outer edge
        # (0.29 um tall: its diffusion keeps 0.235 um from the poly contacts on both sides)
        tap_strip(h, U_INNER, yc + 2.655, U_OUTER + SUB_W, yc + 2.945)
        hline(h, "m1", 0.0, U_VSS + 0.25, yc + 2.8, 0.26)
    top = ys_rows[-1] + 2.0 + 3.0
    vline(h, "m3", U_DAC, y0, top, 0.3)
    vline(h, "m3", U_VDD, y0, top, 0.3)
    every = {(ax, b): 2 ** b for b in range(7)}
    h.strap(f"{ax} dac link above the DAC edge", "m3", U_DAC, top - 0.1, "x", 0.3, units("XMS", every))
    h.strap(f"{ax} VDD link above the DAC edge", "m3", U_VDD, top - 0.1, "x", 0.3, units("XMD", every))
    vline(h, "m1", U_VSS, y_trunk - 0.5, top, 0.5)
    vline(h, "m3", u_vcas, ys_rows[0] + 4.0, top, 0.3)
    for b in range(7):
        last_row = {6: 1, 5: 2}.get(b, 3)
        vline(h, "m3", u_trunk[b], y_trunk - 0.3, ys_rows[last_row] + 2.0 + 2.0, 0.3)
    return {"rows": ys_rows, "top": top, "gate_lines": gate_lines, "drops": drops, "ic": ic_label}


def gate_links(h, dac, links, y_top):
    """m3 links from the inverters (at y_top) down to each bit's ion and ioff lines:
    links = {bit: (u_ion, u_ioff)}. A link outside its region's lines (bit 0) gets the lines
    drawn out to it."""
    for bit, (u_on, u_off) in links.items():
        rows = dac["gate_lines"][bit]
        for ys, a, b in rows:
            for u, y in ((u_on, ys + ION_Y), (u_off, ys + IOFF_Y)):
                line = ys - BAR_GAP["n"] - 0.165 if y < ys else ys + 1.0 + BAR_GAP["n"] + 0.165
                if not a + 0.2 <= u <= b - 0.2:
                    hline(h, "m1", b - 0.3, u + 0.2, line, 0.23)
                stack(h, u, y, 3)
        vline(h, "m3", u_on, min(ys for ys, _, _ in rows) + ION_Y, y_top, 0.3)
        vline(h, "m3", u_off, min(ys for ys, _, _ in rows) + IOFF_Y, y_top, 0.3)


# ---- the inverters: code bit -> off (complement, the dump gates) -> on (the steering gates) --------

INV_GAP = 1.0          # n diffusion's top to p diffusion's bottom: the gate contacts sit between
INV_PITCH = 2.5


def inv_pair(h, u0, yn, wn_b, wp_b):
    """two inverters in series, A (n 0.5, p 1) then B (two fingers of wn_b, wp_b), n devices below
    the line yn, p devices above yn + INV_GAP; each gate one poly line through both diffusions.
    Returns the input contact, the A and B output strips and the link height in the gap."""
    yp = yn + INV_GAP
    yc = yn + 0.36                               # gate contacts: 0.19 from n, 0.235 from p diffusion
    ub = u0 + 1.1
    na = Mos(h, u0, yn - 0.5, 0.5, 0.15, 1)
    pa = Mos(h, u0, yp, 1.0, 0.15, 1, kind="p")
    nb = Mos(h, ub, yn - wn_b, wn_b, 0.15, 2)
    pb = Mos(h, ub, yp, wp_b, 0.15, 2, kind="p")
    for g in na.gx + nb.gx:
        h.rect("poly", g, yn, g + 0.15, yp)
    # contacts left of each inverter's gates, over its source side (sources leave away from the gap)
    for ux, g_lo, g_hi in ((u0 + 0.065, na.gx[0], na.gx[0]), (ub + 0.065, nb.gx[0], nb.gx[1])):
        h.rect("poly", ux - 0.165, yc - 0.165, g_hi + 0.15, yc + 0.165)
        h.rect("licon", ux - 0.085, yc - 0.085, ux + 0.085, yc + 0.085)
        h.rect("npc", ux - 0.185, yc - 0.185, ux + 0.185, yc + 0.185)
        h.rect("li", ux - 0.165, yc - 0.085, ux + 0.165, yc + 0.085)
        h.rect("mcon", ux - 0.085, yc - 0.085, ux + 0.085, yc + 0.085)
        h.rect("m1", ux - 0.13, yc - 0.185, ux + 0.13, yc + 0.185)
    mid, out = na.sd[1], nb.sd[1]
    vline(h, "m1", mid, yn - 0.5, yp + 1.0, 0.26)                 # A's drains, n to p
    vline(h, "m1", out, yn - wn_b, yp + wp_b, 0.26)               # B's drains
    hline(h, "m1", mid, ub + 0.065, yc, 0.26)                     # A's output to B's gate
    return {"in": (u0 + 0.065, yc), "mid": mid, "out": out, "y_link": yn + 0.75,
            "sources_n": [na.sd[0], nb.sd[0], nb.sd[2]], "sources_p": [pa.sd[0], pb.sd[0], pb.sd[2]],
            "n_bottom": [yn - 0.5, yn - wn_b, yn - wn_b], "p_top": [yp + 1.0, yp + wp_b, yp + wp_b]}


INNER_PAIRS = [("b6", 1.3), ("b5", 3.9), ("b4", 6.5), ("ep", 9.1), ("en", 11.7), ("et", 14.3)]
B_SIZE = {"big": (1.0, 2.0), "small": (0.5, 1.0)}   # B's finger widths: bits 4-6 and the routes (n 2,
                                                     # p 4), bits 0-3 (n 1, p 2), as the schematic


def place_small(dac):
    """u0 of the inverter pairs of bits 3 to 0 over row 4's outer regions: both outputs over the
    region's gate lines (bit 0: past the island's end), the ioff landing (over the island, A's
    output) clear of the cascodes' m2 ic drops."""
    (ys, _, _), = dac["gate_lines"][3]
    drops = [u for bit in (3, 2, 1, 0) for u in dac["drops"][bit]]
    placed, last = {}, None
    for bit in (3, 2, 1, 0):
        (_, a, b), = dac["gate_lines"][bit]
        for k in range(2000):
            u0 = a - 0.5 + 0.01 * k
            mid, out = u0 + 0.585, u0 + 1.705
            inside = bit == 0 and mid > b + 0.3 or (a + 0.36 <= mid and out <= b - 0.36)
            clear = all(abs(mid - d) >= 0.46 for d in drops)
            if inside and clear and (last is None or u0 >= last + 2.6):
                placed[bit] = u0
                last = u0
                break
        else:
            raise ValueError(f"no place for bit {bit}'s inverters")
    return placed


def logic_half(h, yn, dac):
    """the half's ten inverter pairs on one line yn (n below, p above), their rails, and the input
    lines to the half's outer edge. Returns the links {name: (u_mid, u_out)}, their height and the
    top of the input channel."""
    small = place_small(dac)
    pairs = INNER_PAIRS + [(f"b{bit}", u0) for bit, u0 in small.items()]
    y_tap_n, y_tap_p = yn - 1.59, yn + INV_GAP + 2.3
    info = {}
    for name, u0 in pairs:
        size = "small" if name in ("b3", "b2", "b1", "b0") else "big"
        p = inv_pair(h, u0, yn, *B_SIZE[size])
        for u, y in zip(p["sources_n"], p["n_bottom"]):
            vline(h, "m1", u, y_tap_n + 0.145, y, 0.26)
        for u, y in zip(p["sources_p"], p["p_top"]):
            vline(h, "m1", u, y, y_tap_p + 0.145, 0.26)
        info[name] = p
    lo = min(u0 for _, u0 in pairs) - 0.3
    hi = max(u0 for _, u0 in pairs) + 2.6
    h.rect("nsdm", lo, yn - 1.125, hi, yn + 0.125)                   # one implant for all n devices
    h.rect("psdm", lo, yn + INV_GAP - 0.125, hi, yn + INV_GAP + 2.125)
    h.rect("nwell", lo - 0.2, yn + INV_GAP - 0.18, hi + 0.2, y_tap_p + 0.29 + 0.18)
    tap_strip(h, lo, y_tap_n, hi, y_tap_n + 0.29)
    tap_strip(h, lo, y_tap_p, hi, y_tap_p + 0.29, kind="n")
    for y in (y_tap_n + 0.145, y_tap_p + 0.145):          # VSS and VDD meet the other half's
        hline(h, "m1", 0.0, lo + 0.2, y, 0.26)
    hline(h, "m1", hi - 0.2, U_VSS + 0.25, y_tap_n + 0.145, 0.26)   # VSS to the edge strip
    hline(h, "m1", hi - 0.2, U_VDD + 0.2, y_tap_p + 0.145, 0.26)    # VDD to its link
    stack(h, U_VDD, y_tap_p + 0.145, 3)
    vline(h, "m3", U_VDD, dac["top"] - 0.5, y_tap_p + 0.145, 0.3)
    vline(h, "m1", U_VSS, dac["top"] - 0.5, y_tap_n + 0.3, 0.5)
    # inputs: m2 up from each pair's input contact, m3 into the channel, then m2 to the edge
    y_ch = y_tap_p + 0.29 + 0.18 + 0.45
    order = [n for n, _ in sorted(pairs, key=lambda p: -p[1])]      # outermost pair on the lowest line
    tracks = {}
    for t, name in enumerate(order):
        u_in, y_in = info[name]["in"]
        y_t = y_ch + 0.9 + 0.42 * t
        via1(h, u_in, y_in, m1=(0.26, 0.32), m2=(0.26, 0.32))
        vline(h, "m2", u_in, y_in, y_ch, 0.14)
        via2(h, u_in, y_ch, m2=(0.28, 0.37))
        vline(h, "m3", u_in, y_ch, y_t, 0.3)
        via2(h, u_in, y_t)
        hline(h, "m2", u_in - 0.2, U_VSS + 0.6, y_t, 0.14)
        tracks[name] = y_t
    links = {}
    for name, p in info.items():
        for u in (p["mid"], p["out"]):
            via1(h, u, p["y_link"], m1=(0.26, 0.32))
            via2(h, u, p["y_link"], m2=(0.32, 0.37))
        links[name] = (p["mid"], p["out"])
    return {"links": links, "y_link": info["b6"]["y_link"], "tracks": tracks,
            "top": y_ch + 0.9 + 0.42 * (len(order) - 1) + 0.3, "vss_y": y_tap_n + 0.145, "vdd_y": y_tap_p + 0.145}


# ---- the route switches and holds ----------------------------------------------------------------
# Per half, from the centre line: the - route (its tail line is the innermost), its hold, the +
# route, its hold, the test route. W = 10 x 8 is drawn as 16 fingers of 5 um; the tail strips meet
# a wide m2 line low on the island, the dac strips one high on it.

ROUTE_U = {"n": 0.4, "p": 10.8, "t": 21.4}     # islands keep 0.34 um from the holds' wells
HOLD_U = {"n": 8.9, "p": 19.5}
ROUTE_W = 5.0
ROUTE_T = {"tail": (0.4, 1.6), "dac": (3.4, 4.6)}     # m2 line spans over the island


def route_half(h, ys):
    """the half's three route switches and two holds, their diffusion's lower edge at ys.
    Returns the gate bar height, the tail strips of each route and the VDDC line height."""
    out = {"bar_y": ys - BAR_GAP["n"] - 0.165, "tails": {}, "vddc_y": ys + ROUTE_W + 0.5}
    for name, u0 in ROUTE_U.items():
        m = Mos(h, u0, ys, ROUTE_W, 0.15, 16, bars={"bottom": [list(range(16))]})
        h.rect("nsdm", u0 - 0.125, ys - 0.125, m.x1 + 0.125, ys + ROUTE_W + 0.125)
        for k, u in enumerate(m.sd):
            lo, hi = ROUTE_T["tail" if k % 2 else "dac"]
            for y in (lo + 0.28, (lo + hi) / 2, hi - 0.28):
                via1(h, u, ys + y, m1=(0.26, 0.32), m2=(0.32, 0.32))
        end = HOLD_U[name] + 0.9 if name in HOLD_U else m.x1
        h.rect("m2", u0, ys + ROUTE_T["tail"][0], end, ys + ROUTE_T["tail"][1])
        out["tails"][name] = m.sd[1::2]
        # the route's whole current on its tail line; each inner strip's vias carry two of its 16
        # fingers (every strip alike: one listed)
        route = [(f"XMR{h.side}{name}", 1.0)]
        h.strap(f"{h.side} route {name} tail line", "m2", m.gx[4] + 0.075, ys + sum(ROUTE_T["tail"]) / 2, "y",
                ROUTE_T["tail"][1] - ROUTE_T["tail"][0], route)
        h.cuts(f"{h.side} route {name} tail strip via1 (each strip alike)", "via1",
               (m.sd[1] - 0.2, ys + ROUTE_T["tail"][0], m.sd[1] + 0.2, ys + ROUTE_T["tail"][1]), 3,
               [(f"XMR{h.side}{name}", 2 / 16)])
        if name in HOLD_U:
            uh = HOLD_U[name]
            hp = Mos(h, uh, ys, 1.0, 0.15, 1, kind="p", bars={"bottom": [[0]]})
            # gate: the route's bar; drain: up to the route's tail line; source and well: VDDC above
            hline(h, "m1", m.gx[-1], hp.gx[0] + 0.3, ys - BAR_GAP["p"] - 0.165, 0.23)
            vline(h, "m1", hp.sd[1], ys, ys + 1.3, 0.26)
            via1(h, hp.sd[1], ys + 1.0, m1=(0.26, 0.32), m2=(0.32, 0.32))
            tap_strip(h, uh + 0.73 + 0.3, ys, uh + 0.73 + 0.59, ys + 1.0, kind="n")
            h.rect("nwell", uh - 0.18, ys - 0.18, uh + 0.73 + 0.59 + 0.18, ys + 1.18)
            nxt = ROUTE_U["p" if name == "n" else "t"]
            h.rect("nsdm", uh + 0.73 + 0.3 - 0.125, ys - 0.125, nxt, ys + 1.125)   # one n implant
            for u in (hp.sd[0], uh + 0.73 + 0.445):          # source and well tap up to VDDC
                vline(h, "m1", u, ys, out["vddc_y"], 0.26)
                stack(h, u, out["vddc_y"], 4)
    # one dac line over the half's three routes and its holds
    h.rect("m2", ROUTE_U["n"], ys + ROUTE_T["dac"][0], ROUTE_U["t"] + 7.93, ys + ROUTE_T["dac"][1])
    h.strap(f"{h.side} routes' dac line", "m2", HOLD_U["n"] + 0.5, ys + sum(ROUTE_T["dac"]) / 2, "y",
            ROUTE_T["dac"][1] - ROUTE_T["dac"][0], [(f"XMR{h.side}{r}", 1.0) for r in "pnt"])
    return out


# ---- the four pairs ------------------------------------------------------------------------------
# Each pair is split into two islands that mirror each other about the centre line, so every pair's
# centroid is the core's centre; from the centre out: Q-, I-, Q+, I+. In an island the two halves'
# double fingers run A B B A B A A B on one shared tail (equal centroids and equal second moments,
# and each half next to one of the two dummy gates at the ends).

PAIR_U = {"qn": 0.5, "in": 10.0, "qp": 19.5, "ip": 29.0}
PAIR_W = 1.625
PAIR_BAR = 0.19
PAIR_T = {"OUTP": 0.3, "tail": 0.81, "OUTN": 1.325}   # m2 lines (0.3 wide) over an island
A_GATES = [1, 2, 7, 8, 11, 12, 13, 14]     # the + half's gates; the - half's are the other eight
# which output each half drives: (A's drain, B's drain); A's gate is the axis's + input
PAIR_DRAINS = {"ip": ("OUTN", "OUTP"), "in": ("OUTP", "OUTN"), "qp": ("OUTN", "OUTP"), "qn": ("OUTP", "OUTN")}


def pair_half(h, ys, bus_y):
    """the half's four islands, diffusion from ys; gate stubs down to the input lines at bus_y
    {'A': y, 'B': y} of each axis and the dummies to bus_y['VSS']. Returns each island's tail
    strips and the u of its OUTP and OUTN strips."""
    out = {}
    for name, u0 in PAIR_U.items():
        # one bar and one stub a double finger: four stubs for each input net in every island
        groups_ = [[0]] + [[g, g + 1] for g in range(1, 17, 2)] + [[17]]
        # bars 0.48 um apart: li over each contact above and below (li.5), so the bars sit 0.19 um
        # from the diffusion to keep that li 0.17 um from the strips' li
        m = Mos(h, u0, ys, PAIR_W, 0.15, 18, kind="lvt", bars={"bottom": groups_}, bar_gap=PAIR_BAR, li_tall=True)
        yb = ys - PAIR_BAR - 0.33
        h.rect("npc", m.gx[0] - 0.11, yb - 0.02, m.gx[-1] + 0.26, yb + 0.35)   # one npc: bars 0.48 apart
        da, db = PAIR_DRAINS[name]
        role = {}
        for k in range(19):
            role[k] = "tail" if k % 2 == 1 or k in (0, 18) else None
        for k in (2, 8, 12, 14):
            role[k] = da
        for k in (4, 6, 10, 16):
            role[k] = db
        for k, u in enumerate(m.sd):
            via1(h, u, ys + PAIR_T[role[k]], m1=(0.26, 0.32), m2=(0.32, 0.26))
        hline(h, "m2", m.sd[0] - 0.16, m.sd[-1] + 0.16, ys + PAIR_T["tail"], 0.3)
        axis = name[0]
        y_bar = ys - PAIR_BAR - 0.165
        # every stub runs down past all four input lines (a via on its own): each line is crossed
        # alike by the stubs of the other three, so their totals and couplings balance; the dummy
        # gates' stubs (VSS) shield one island's end stubs from the next island's
        for g in groups_:
            uc = (m.gx[g[0]] + m.gx[g[-1]] + 0.15) / 2
            key = "VSS" if g in ([0], [17]) else (axis + ("A" if g[0] in A_GATES else "B"))
            vline(h, "m1", uc, bus_y["end"], y_bar, 0.26)
            via1(h, uc, bus_y[key], m1=(0.26, 0.32), m2=(0.32, 0.26))
        out[name] = {"tails": [m.sd[k] for k in range(1, 18, 2)], "x0": m.x0, "x1": m.x1, "sd": m.sd,
                     "OUTP": [m.sd[k] for k in role if role[k] == "OUTP"],
                     "OUTN": [m.sd[k] for k in role if role[k] == "OUTN"]}
    return out


# ---- the upper part: routes, tail lines, input lines, pairs, loads -------------------------------

TAIL_LINES = ["ITEST", "tp_i", "tp_q", "tn_i", "tn_q"]     # bottom to top, 1 um apart
BUS = ["VSS_lo", "QM", "QP", "VSS_mid", "IM", "IP", "VSS_hi"]   # input lines, bottom to top
BUS_PITCH = 0.6
EDGE = 43.3                                 # the core's half width
E_LAND = {"n": (6.0, 0.6), "p": (12.5, 1.4), "t": (23.0, 0.6)}   # (u, m4 jog height) of each
                                            # route's gate link, from the inverters to the route's bar


def tail_line_name(axis, route):
    return {"p": "tp_", "n": "tn_"}[route] + axis


def upper(c, xc, y_r, e_links):
    """the part above the inverters from y_r: route switches with their holds, the tail lines, the
    input lines, the pair row and the loads. e_links: {(axis, route): u} of the enable links coming
    up from the inverters to y_r. Returns the ports' places and the outline's top."""
    ports = {}
    ys_r = y_r + 3.0
    y_tl = {name: ys_r + 6.4 + 1.0 * k for k, name in enumerate(TAIL_LINES)}
    y_bus = {name: ys_r + 11.6 + BUS_PITCH * k for k, name in enumerate(BUS)}
    ys_p = y_bus["VSS_hi"] + 1.0
    halves = {side: Half(c, xc, side) for side in "iq"}
    # route switches, enable links (the n and t ones jog on m4), VSS tap below them
    for axis, h in halves.items():
        r = route_half(h, ys_r)
        for route in "npt":
            u = e_links[(axis, route)]
            land, dy = E_LAND[route]
            y_jog = y_r + dy
            vline(h, "m3", u, y_r - 0.3, y_jog, 0.3)
            via3(h, u, y_jog)
            hline(h, "m4", min(u, land) - 0.25, max(u, land) + 0.25, y_jog, 0.5)
            via3(h, land, y_jog)
            vline(h, "m3", land, y_jog, ys_r - 0.365, 0.3)
            stack(h, land, ys_r - 0.365, 3)
        tap_strip(h, 0.9, ys_r - 2.2, ROUTE_U["t"] + 7.93, ys_r - 1.91)
        hline(h, "m1", 0.0, EDGE - 0.3, ys_r - 2.055, 0.26)
        # routes to their tail lines (and the test routes to ITEST), m3 from a tail strip
        # (the route's whole current: six via2 cuts on the route's tail line, four on the tail line)
        for route in "npt":
            name = "ITEST" if route == "t" else tail_line_name(axis, route)
            u = r["tails"][route][2 if route == "p" else 3]
            via_array(h, "via2", u, ys_r + 1.0, 2, 3)
            vline(h, "m3", u, ys_r + 1.0, y_tl[name], 0.6)
            via_array(h, "via2", u, y_tl[name], 2, 2)
            carries = [(f"XMR{axis}{route}", 1.0)]
            h.strap(f"{axis} route {route} strap", "m3", u, ys_r + 5.5, "x", 0.6, carries)
            h.cuts(f"{axis} route {route} strap's via2 on the route", "via2", (u - 0.4, ys_r + 0.4, u + 0.4, ys_r + 1.6), 6, carries)
            h.cuts(f"{axis} route {route} strap's via2 on its tail line", "via2",
                   (u - 0.4, y_tl[name] - 0.4, u + 0.4, y_tl[name] + 0.4), 4, carries)
            if route != "t":
                h.strap(f"tail line {name} beside its route's strap", "m2", u + 1.0, y_tl[name], "y", 0.7, carries)
        # the dac link from the DAC edge lands on the routes' dac line: six cuts beside the centre line
        via_array(h, "via2", U_DAC + 0.2, ys_r + 4.0, 2, 3)
        h.cuts(f"{axis} dac link's via2 on the routes", "via2", (U_DAC - 0.2, ys_r + 3.4, U_DAC + 0.6, ys_r + 4.6), 6,
               [(f"XMR{axis}{r}", 1.0) for r in "pnt"])
        ports.setdefault("VDDC", []).append(r["vddc_y"])
    # VDDC to the holds: one m4 line across
    hline(c, "m4", xc - EDGE + 0.3, xc + EDGE - 0.3, ys_r + ROUTE_W + 0.5, 0.5)
    # tail lines: each spans its two islands' straps (ITEST its two routes, and on to the left edge)
    reach = {"tn_q": PAIR_U["qn"] + 7.6, "tn_i": PAIR_U["in"] + 7.6, "tp_q": PAIR_U["qp"] + 7.6,
             "tp_i": PAIR_U["ip"] + 7.6, "ITEST": ROUTE_U["t"] + 4.0}
    for name, y in y_tl.items():
        x0 = xc - EDGE if name == "ITEST" else xc - reach[name]
        hline(c, "m2", x0, xc + reach[name], y, 0.7)
    ports["ITEST"] = (xc - EDGE + 0.3, y_tl["ITEST"])
    c.strap("ITEST line at its port", "m2", xc - EDGE + 2.0, y_tl["ITEST"], "y", 0.7, [("XMRit", 1.0), ("XMRqt", 1.0)])
    # input lines: VSS shields between the I and Q lines and outside them; the RF inputs enter at
    # the left edge, all four the same length and layer
    for name, y in y_bus.items():
        x1 = xc + EDGE if name.startswith("VSS") else xc + PAIR_U["ip"] + 9.2
        hline(c, "m2", xc - EDGE, x1, y, 0.28)
        if name.startswith("VSS"):
            for x in (xc - EDGE + 0.55, xc + EDGE - 0.55):
                via1(c, x, y, m1=(0.5, 0.32), m2=(0.32, 0.28))
        else:
            ports[name] = (xc - EDGE + 0.3, y)
    bus_y = {"iA": y_bus["IP"], "iB": y_bus["IM"], "qA": y_bus["QP"], "qB": y_bus["QM"], "VSS": y_bus["VSS_hi"],
             "end": y_bus[BUS[1]] - 0.3}
    # the pair row, one n implant over it, its substrate tap above
    islands = {}
    for axis, h in halves.items():
        islands[axis] = pair_half(h, ys_p, bus_y)
    x_row = PAIR_U["ip"] + 8.89
    c.rect("nsdm", xc - x_row - 0.125, ys_p - 0.125, xc + x_row + 0.125, ys_p + PAIR_W + 0.125)
    tap_strip(c, xc - x_row, ys_p + PAIR_W + 0.4, xc + x_row, ys_p + PAIR_W + 0.69)
    y_ptap = ys_p + PAIR_W + 0.545
    for x in (xc - EDGE + 0.55, xc + EDGE - 0.55):
        hline(c, "m1", min(x, xc - x_row), max(x, xc + x_row), y_ptap, 0.26)
    # the outputs run across all eight islands and on to the right edge
    for name in ("OUTP", "OUTN"):
        hline(c, "m2", xc - x_row, xc + EDGE, ys_p + PAIR_T[name], 0.3)
        ports[name] = (xc + EDGE - 0.3, ys_p + PAIR_T[name])
    # pair tails: two straps an island down to their line
    for axis, h in halves.items():
        for name, isl in islands[axis].items():
            line = tail_line_name(name[0], name[1])
            route = f"XMR{name[0]}{name[1]}"    # the pair's tail current: half of it an island
            for k in (4, 6):                     # clear of the output straps and the routes' links
                u = isl["tails"][k]
                via_array(h, "via2", u, ys_p + PAIR_T["tail"], 1, 1)
                vline(h, "m3", u, y_tl[line], ys_p + PAIR_T["tail"], 0.4)
                via_array(h, "via2", u, y_tl[line], 1, 2)
                h.cuts(f"{axis} island {name} tail strap {k} via2 on the island", "via2",
                       (u - 0.2, ys_p + PAIR_T["tail"] - 0.2, u + 0.2, ys_p + PAIR_T["tail"] + 0.2), 1, [(route, 0.25)])
                h.strap(f"{axis} island {name} tail strap {k}", "m3", u, ys_p - 1.0, "x", 0.4, [(route, 0.25)])
            # the island's tail line left of its first strap carries seven of its 16 gates
            h.strap(f"{axis} island {name} tail line", "m2", isl["sd"][8], ys_p + PAIR_T["tail"], "y", 0.3,
                    [(route, 7 / 32)])
    # loads: two res_high_po strips with a dummy strip each side, under one rpm
    y_res = ys_p + PAIR_W + 1.4
    strips = {"dl": -6.9, "RLP": -3.25, "RLN": 0.4, "dr": 4.05}
    terms = {}
    for name, dx in strips.items():
        terms[name] = res_high_po(c, xc + dx, y_res, 2.85, 3.15)
    c.rect("rpm", xc - 7.1, y_res - 0.2, xc + 7.1, y_res + 2 * 2.16 + 3.15 + 0.2)
    y_top = y_res + 2 * 2.16 + 3.15
    # outputs: one strap each from its track up to its load's lower terminal
    for name, axis, isl in (("OUTP", "i", "qn"), ("OUTN", "q", "qn")):
        h = halves[axis]
        u = islands[axis][isl][name][0]
        x = h.x(u)
        t = terms["RLP" if name == "OUTP" else "RLN"][0]
        if not t[0] + 0.3 < x < t[2] - 0.3:
            raise ValueError(f"the {name} strap at {x:.3f} misses its load")
        via_array(c, "via2", x, ys_p + PAIR_T[name], 3, 1)
        vline(c, "m3", x, ys_p + PAIR_T[name], (t[1] + t[3]) / 2, 0.6)
        via_array(c, "via1", x, (t[1] + t[3]) / 2, 2, 3)
        via_array(c, "via2", x, (t[1] + t[3]) / 2, 2, 2)
        # the load's current: down the strap, then both ways along the output line to the drains
        # of the conducting pairs; the strap stands on its island's innermost output strip, so on
        # either side the line serves one half of the core: half of each of the four devices
        load = [("XRLP" if name == "OUTP" else "XRLN", 1.0)]
        y_t = (t[1] + t[3]) / 2
        c.strap(f"{name} strap", "m3", x, ys_p + PAIR_W + 0.8, "x", 0.6, load)
        c.cuts(f"{name} strap's via2 on the output line", "via2", (x - 0.6, ys_p + PAIR_T[name] - 0.2, x + 0.6,
               ys_p + PAIR_T[name] + 0.2), 3, load)
        c.cuts(f"{name} strap's via1 on the load", "via1", (x - 0.5, y_t - 0.6, x + 0.5, y_t + 0.6), 6, load)
        c.cuts(f"{name} strap's via2 on the load", "via2", (x - 0.5, y_t - 0.5, x + 0.5, y_t + 0.5), 4, load)
        drains = {"OUTP": ["XMIP2", "XMIN1", "XMQP2", "XMQN1"], "OUTN": ["XMIP1", "XMIN2", "XMQP1", "XMQN2"]}[name]
        c.strap(f"{name} line beside its strap", "m2", x + 0.8, ys_p + PAIR_T[name], "y", 0.3,
                [(d, 0.5) for d in drains])
    # VDDC: the loads' upper terminals up to the rail; the dummies' terminals to VSS
    y_vddc = y_top - 1.0
    for name in ("RLP", "RLN"):
        t = terms[name][1]
        xm = (t[0] + t[2]) / 2
        via_array(c, "via1", xm, y_vddc, 6, 3)
        via_array(c, "via2", xm, y_vddc, 5, 2)
        for i in range(4):
            via3(c, xm - 0.9 + 0.6 * i, y_vddc)
        load = [("X" + name, 1.0)]
        c.cuts(f"{name} upper terminal's mcon", "mcon", t, 40, load)
        c.cuts(f"{name} via1 to VDDC", "via1", (xm - 1.2, y_vddc - 0.6, xm + 1.2, y_vddc + 0.6), 18, load)
        c.cuts(f"{name} via2 to VDDC", "via2", (xm - 1.2, y_vddc - 0.5, xm + 1.2, y_vddc + 0.5), 10, load)
        c.cuts(f"{name} via3 to VDDC", "via3", (xm - 1.2, y_vddc - 0.2, xm + 1.2, y_vddc + 0.2), 4, load)
        c.strap(f"VDDC rail beside its port, toward {name}", "m4", xc + (-0.3 if name == "RLP" else 0.3), y_vddc,
                "y", 1.6, load)
    hline(c, "m4", xc - EDGE + 0.3, xc + EDGE - 0.3, y_vddc, 1.6)
    for x in (xc - EDGE + 0.55, xc + EDGE - 0.55):      # VDDC down both edges to the holds' line
        vline(c, "m4", x, ys_r + ROUTE_W + 0.5, y_vddc, 0.5)
    for name in ("dl", "dr"):
        lo, hi = terms[name]
        xm = (lo[0] + lo[2]) / 2
        vline(c, "m1", xm, y_ptap, hi[3], 0.6)
    ports["VDDC"] = (xc, y_vddc)
    return {"ports": ports, "top": y_top + 0.3, "ys_r": ys_r, "y_ptap": y_ptap, "tail_y": y_tl}


# ---- the whole core -------------------------------------------------------------------------------

NET_LABELS = {"tp_i": "ti_p", "tn_i": "ti_n", "tp_q": "tq_p", "tn_q": "tq_n"}


def draw():
    c = Cell("eucvec_vm")
    a = unit_array(c, 0, 0)
    xc = a["xc"]
    y0 = a["top"] + 1.5
    halves, dacs, logics, e_links = {}, {}, {}, {}
    for side in "iq":
        h = halves[side] = Half(c, xc, side)
        d = dacs[side] = dac_half(h, y0, a["top"])
        lg = logics[side] = logic_half(h, d["top"] + 2.3, d)
        bits = {int(n[1]): v for n, v in lg["links"].items() if n.startswith("b")}
        gate_links(h, d, {b: (out, mid) for b, (mid, out) in bits.items()}, lg["y_link"])
        for route, name in (("p", "ep"), ("n", "en"), ("t", "et")):
            e_links[(side, route)] = lg["links"][name][1]
    y_r = max(lg["top"] for lg in logics.values()) + 1.0
    up = upper(c, xc, y_r, e_links)
    for side, h in halves.items():
        d, lg = dacs[side], logics[side]
        for route in "npt":                                   # enable links up to the routes
            vline(h, "m3", e_links[(side, route)], lg["y_link"], y_r - 0.3, 0.3)
        vline(h, "m3", U_DAC, d["top"] - 0.5, up["ys_r"] + 4.0, 0.3)      # dac link to the routes
        # VSS: a bar over the array's upper tap row takes every island's source strip out to the
        # edge strip, which runs the whole height to the VSS pins at the pair row's tap; on each
        # side at most the units of the islands on that side and the centre one
        y_bar = a["tap_top"] + 0.075
        h.rect("m1", 0.0, y_bar, EDGE, y_bar + 0.925)
        h.rect("m1", VSS_IN, y_bar, EDGE, up["y_ptap"] + 0.13)
        side_units = {}
        for x, served in a["islands"]:
            if (x - xc) * h.s >= -0.5:
                for site, n in served.items():
                    side_units[site] = side_units.get(site, 0) + n
        h.strap(f"{side} VSS bar over the array", "m1", 12.0, y_bar + 0.4625, "y", 0.925, units("XMU", side_units))
        h.strap(f"{side} VSS edge strip", "m1", (VSS_IN + EDGE) / 2, a["top"] + 0.8, "x", EDGE - VSS_IN,
                units("XMU", side_units))
        h.label("m1", "VSS", (VSS_IN + EDGE) / 2, up["y_ptap"])
        via3(h, TRUNK_U + 7 * TRUNK_PITCH, d["top"] - 0.3)                # VCAS trunk to the m4 join
    hline(c, "m4", xc - TRUNK_U - 7 * TRUNK_PITCH - 0.25, xc + TRUNK_U + 7 * TRUNK_PITCH + 0.25,
          dacs["i"]["top"] - 0.3, 0.5)
    # VBN: the array's bars joined on m4 down its left side
    (xb, yb), _, (xt, yt), _ = a["vbn"]
    for x, y in ((xb, yb), (xt, yt)):
        stack(c, x, y, 4)
    vline(c, "m4", xb, yb, yt, 0.5)
    # ports, labelled on metal with the schematic's names, and the nets the benches read
    ports = up["ports"]
    for name in ("IP", "IM", "QP", "QM", "OUTP", "OUTN", "ITEST"):
        c.label("m2", name, *ports[name])
    c.label("m4", "VDDC", *ports["VDDC"])
    c.label("m4", "VCAS", xc, dacs["i"]["top"] - 0.3)
    c.label("m4", "VBN", xb, yb)
    c.label("m1", "VSS", xc, up["y_ptap"])
    for side, h in halves.items():
        lg = logics[side]
        h.label("m3", "VDD", U_VDD, lg["vdd_y"])
        ax = side.upper()
        for name, y in lg["tracks"].items():
            pin = {"ep": f"E{ax}P", "en": f"E{ax}N", "et": f"E{ax}T"}.get(name, f"C{ax}{name[1:]}")
            h.label("m2", pin, U_VSS + 0.5, y)
        h.label("m3", f"dac_{side}", U_DAC, dacs[side]["top"] - 1.0)
        for b in range(7):
            h.label("m3", f"{side}s{b}", TRUNK_U + TRUNK_PITCH * b, a["top"] + 0.2)
            h.label("m2", f"{side}c{b}", *dacs[side]["ic"][b])
    for name, y in up["tail_y"].items():
        if name in NET_LABELS:
            c.label("m2", NET_LABELS[name], xc, y)
    return c, {"ports": ports, "xc": xc}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gds/eucvec_vm.gds")
    args = parser.parse_args()
    c, _ = draw()
    write(c, args.out)


if __name__ == "__main__":
    main()
