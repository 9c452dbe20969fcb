"""Drawing primitives for eucvec's leaves on sky130, shared by the gdstk scripts in layout/.

Snapped rectangles and labels, contacts and vias, a MOS finger row, taps, a res_high_po strip, a
cap_mim_m3_1 and via arrays, each at the sizes and enclosures of the kit's rules. A Cell also
records the straps and cut groups that carry DC current (Cell.strap, Cell.cuts); write() puts
that list beside the GDS for the current-density check (meas/density.py). There is no router and
no generator of whole blocks: each leaf's script places and wires its own devices.
"""
import json
import math
from pathlib import Path

import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Cell:
    """A gdstk cell with snapped rectangles and labels, and the list of its DC straps.

    strap(): a metal line that carries DC current, named by a point on its centre line and the
    direction across it ('x' for a vertical line, 'y' for a horizontal one), with the width that
    the script drew there. cuts(): a group of cuts of one via layer that carries DC current, named
    by a box around it, with the count drawn. carries: [(instance, share)], the schematic's
    instances (of this leaf) whose DC current, times share, the strap carries; the shares of one
    strap add up, each at its instance's largest current."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.straps = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle at {x0},{y0}")
        lay, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def label(self, layer, text, x, y):
        lay, dt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))

    def strap(self, name, layer, x, y, across, width, carries):
        if across not in ("x", "y") or layer not in ("m1", "m2", "m3", "m4") or not carries:
            raise ValueError(f"strap {name}: a metal line across x or y that carries an instance's current")
        self.straps.append({"name": name, "layer": layer, "at": [snap(x), snap(y)], "across": across,
                            "width": round(width, 3), "carries": [[i, s] for i, s in carries]})

    def cuts(self, name, layer, box, count, carries):
        if layer not in ("mcon", "via1", "via2", "via3") or not carries:
            raise ValueError(f"cuts {name}: a via layer's cuts that carry an instance's current")
        x0, y0, x1, y1 = box
        self.straps.append({"name": name, "layer": layer, "box": [snap(min(x0, x1)), snap(min(y0, y1)),
                            snap(max(x0, x1)), snap(max(y0, y1))], "count": count,
                            "carries": [[i, s] for i, s in carries]})


def write(c, out):
    """The cell to the GDS at out, and its straps to the same name with .straps.json."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c.cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    out.with_suffix(".straps.json").write_text(json.dumps({"cell": c.cell.name, "straps": c.straps}, indent=1) + "\n")
    (x0, y0), (x1, y1) = c.cell.bounding_box()
    print(f"layout: {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(c.straps)} DC straps listed")


class Half:
    """One half of a mirrored block, drawn in u (distance from the centre line xc): side 'i' lies
    left of the line (x = xc - u), any other side is its mirror image (x = xc + u)."""

    def __init__(self, c, xc, side):
        self.c, self.xc, self.side, self.s = c, xc, side, (-1 if side == "i" else 1)

    def x(self, u):
        return self.xc + self.s * u

    def rect(self, layer, u0, y0, u1, y1):
        self.c.rect(layer, self.x(u0), y0, self.x(u1), y1)

    def label(self, layer, text, u, y):
        self.c.label(layer, text, self.x(u), y)

    def strap(self, name, layer, u, y, across, width, carries):
        self.c.strap(name, layer, self.x(u), y, across, width, carries)

    def cuts(self, name, layer, box, count, carries):
        u0, y0, u1, y1 = box
        self.c.cuts(name, layer, (self.x(u0), y0, self.x(u1), y1), count, carries)


# ---- vias and contacts (sizes and enclosures of the kit's rules: licon.*, ct.*, via.*, m2.*) ------

def via1(c, x, y, m1=(0.32, 0.32), m2=(0.32, 0.32)):
    """m1-m2 via at (x, y): a 0.15 cut, pads of m1 and m2 of (width, height) around it. Each metal
    covers the cut by 0.055 and by 0.085 on one of two adjacent sides (via.4a, via.5a, m2.4, m2.5):
    (0.26, 0.32) on a vertical 0.26 um m1 strip, (0.32, 0.26) on a horizontal m2 line. Every via's
    centre is put on the grid first, so that its cut keeps its size."""
    x, y = snap(x), snap(y)
    c.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.rect("m1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
    c.rect("m2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)


def via2(c, x, y, m2=(0.37, 0.28), m3=(0.5, 0.5)):
    """m2-m3 via: a 0.2 cut; m2 covers it by 0.04, and by 0.085 along a horizontal line (0.37 x 0.28);
    m3 by 0.065 (0.5 square by default: m3's least area is 0.24 um2)."""
    x, y = snap(x), snap(y)
    c.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.rect("m2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)
    c.rect("m3", x - m3[0] / 2, y - m3[1] / 2, x + m3[0] / 2, y + m3[1] / 2)


def via3(c, x, y):
    """m3-m4 via: 0.2 cut, m3 and m4 0.5 square."""
    x, y = snap(x), snap(y)
    c.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    c.rect("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def hline(c, layer, x0, x1, y, w):
    c.rect(layer, x0, y - w / 2, x1, y + w / 2)


def vline(c, layer, x, y0, y1, w):
    c.rect(layer, x - w / 2, y0, x + w / 2, y1)


def stack(c, x, y, top):
    """vias from m1 up to metal `top` (2, 3 or 4) at (x, y)."""
    via1(c, x, y)
    if top >= 3:
        via2(c, x, y)
    if top >= 4:
        via3(c, x, y)


def centres(y0, y1, n, pitch):
    """n cut centres at pitch about the middle of y0..y1, on the grid."""
    mid = snap((y0 + y1) / 2 - (n - 1) * pitch / 2)
    return [round(mid + k * pitch, 3) for k in range(n)]


def cut_column(c, layer, x, ys):
    """cuts alone (via1 0.15, via2 0.2) centred at x and at each y; the caller draws the metals."""
    h = {"via1": 0.075, "via2": 0.1}[layer]
    for y in ys:
        x, y = snap(x), snap(y)
        c.rect(layer, x - h, y - h, x + h, y + h)


def column(y0, y1, size, space, margin):
    """centres of as many cuts of `size` at `space` as fit in y0..y1 with `margin` at each end."""
    n = int(math.floor((y1 - y0 - 2 * margin + space) / (size + space) + 1e-9))
    if n < 1:
        raise ValueError(f"no cut fits in {y1 - y0:.3f} um")
    span = n * size + (n - 1) * space
    start = snap((y0 + y1 - span) / 2 + size / 2)    # on the grid, so each cut keeps its size
    return [round(start + k * (size + space), 3) for k in range(n)]


def sd_contact(c, x, y0, y1, metal=True):
    """licon column on diffusion y0..y1 at x, li over it, mcon and a 0.26 um m1 strip."""
    for y in column(y0, y1, 0.17, 0.17, 0.06):
        c.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.rect("li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    if metal:
        for y in column(y0, y1, 0.17, 0.19, 0.06):
            c.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        c.rect("m1", x - 0.13, y0, x + 0.13, y1)


def poly_contact_row(c, xs, yb, metal=True, li_tall=False):
    """poly licons at x in xs on a poly bar whose lower edge is yb (bar 0.33 tall): npc, li,
    and optionally mcon with an m1 bar. li covers the licons by 0.08 at the row's ends, or above
    and below each licon (li_tall: for bars 0.48 um apart). Returns the m1 bar's y centre."""
    yc = yb + 0.165
    for x in xs:
        c.rect("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    c.rect("npc", min(xs) - 0.185, yb - 0.02, max(xs) + 0.185, yb + 0.35)
    if li_tall:
        c.rect("li", min(xs) - 0.085, yb, max(xs) + 0.085, yb + 0.33)
    else:
        c.rect("li", min(xs) - 0.165, yc - 0.085, max(xs) + 0.165, yc + 0.085)
    if metal:
        for x in xs:
            c.rect("mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        half = max(0.145 + (max(xs) - min(xs)) / 2, 0.185)   # m1's least area, 0.083 um2
        xm = (min(xs) + max(xs)) / 2
        c.rect("m1", xm - half, yc - 0.115, xm + half, yc + 0.115)
    return yc


# ---- transistors -------------------------------------------------------------------------------

END_SD = 0.29      # end source/drain: licon 0.06 from the diffusion edge and from the gate
MID_SD = 0.33      # shared source/drain between two gates: licon 0.08 from each gate
ENDCAP = 0.13      # poly past the diffusion (poly.8)
BAR_GAP = {"n": 0.11, "lvt": 0.11, "p": 0.155}   # diffusion to a gate bar: its licons 0.19 from
                   # n diffusion (licon.14) and 0.235 from p diffusion (licon.9 + psdm.5a)


class Mos:
    """A row of nf gates of width w and length l on one diffusion, its lower left corner at x0, y0.
    kind: 'n', 'lvt' (nfet_01v8_lvt) or 'p' (in an nwell drawn by the caller).
    bars: {side: [[gate indices], ...]}, side 'top' or 'bottom': a poly bar joining those gates
    beyond the diffusion, with contacts up to m1 (contact=False: bar only, no contact).
    sd_metal: the source/drain strips get mcon and m1 (else li only)."""

    def __init__(self, c, x0, y0, w, l, nf, kind="n", bars=None, contact=True, sd_metal=True, mids=None,
                 bar_gap=None, li_tall=False):
        self.w, self.l, self.nf = w, l, nf
        self.x0, self.y0, self.y1 = x0, y0, y0 + w
        mids = mids or {}                 # {k: width} of the shared strip right of gate k (default MID_SD)
        self.gx = [x0 + END_SD]
        for k in range(1, nf):
            self.gx.append(self.gx[-1] + l + mids.get(k - 1, MID_SD))
        self.x1 = self.gx[-1] + l + END_SD
        c.rect("diff", x0, y0, self.x1, self.y1)
        # source/drain strip centres, left to right: nf + 1 of them
        self.sd = [x0 + 0.145] + [(g + l + h) / 2 for g, h in zip(self.gx, self.gx[1:])] + [self.x1 - 0.145]
        for x in self.sd:
            sd_contact(c, x, y0, self.y1, metal=sd_metal)
        bars = bars or {}
        self.bar_y = {}
        lo, hi = {k: y0 - ENDCAP for k in range(nf)}, {k: self.y1 + ENDCAP for k in range(nf)}
        for side, groups in bars.items():
            gap = BAR_GAP[kind] if bar_gap is None else bar_gap
            yb = self.y1 + gap if side == "top" else y0 - gap - 0.33
            for group in groups:
                gx = [self.gx[k] for k in group]
                # the bar covers its licons by 0.08 above and below (licon.8a) and by 0.05 at its
                # ends (licon.8), also over a single short gate: bars 0.48 um apart keep 0.21 um
                c.rect("poly", min(min(gx), min(gx) + l / 2 - 0.135), yb,
                       max(max(gx) + l, max(gx) + l / 2 + 0.135), yb + 0.33)
                for k in group:
                    if side == "top":
                        hi[k] = yb + 0.33
                    else:
                        lo[k] = yb
                if contact:
                    self.bar_y[(side, group[0])] = poly_contact_row(c, [g + l / 2 for g in gx], yb, li_tall=li_tall)
        for k, g in enumerate(self.gx):
            c.rect("poly", g, lo[k], g + l, hi[k])
        implant = "psdm" if kind == "p" else "nsdm"
        c.rect(implant, x0 - 0.125, y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        if kind == "lvt":
            c.rect("lvtn", self.gx[0] - 0.18, y0 - 0.18, self.gx[-1] + l + 0.18, self.y1 + 0.18)


def tap_strip(c, x0, y0, x1, y1, kind="p", metal=True):
    """a substrate (p) or well (n) tap, licons along its length, li, mcon and m1 over it."""
    c.rect("tap", x0, y0, x1, y1)
    c.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        yc = (y0 + y1) / 2
        for x in column(x0, x1, 0.17, 0.17, 0.12):
            c.rect("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        c.rect("li", x0, yc - 0.085, x1, yc + 0.085)
        if metal:
            for x in column(x0, x1, 0.17, 0.19, 0.06):
                c.rect("mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
            c.rect("m1", x0, yc - 0.13, x1, yc + 0.13)
    else:
        xc = (x0 + x1) / 2
        for y in column(y0, y1, 0.17, 0.17, 0.12):
            c.rect("licon", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
        c.rect("li", xc - 0.085, y0, xc + 0.085, y1)
        if metal:
            for y in column(y0, y1, 0.17, 0.19, 0.06):
                c.rect("mcon", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
            c.rect("m1", xc - 0.13, y0, xc + 0.13, y1)


# ---- poly resistor -----------------------------------------------------------------------------

def res_high_po(c, x0, y0, w, l, head=2.16):
    """res_high_po of body w x l along y, its poly from y0 (the body starts at y0 + head). Each head
    holds 0.19 x 2.0 licon slots laid along the resistor from the body's edge, li, mcon and m1: on
    the wide strips the slots keep 0.265 um from the poly's edge, on the narrow ones (0.35, 0.69)
    0.08 (licon.1b, poly around them by 0.08), where rpm also widens to its least width (1.27 um,
    rpm.1a). Returns the m1 boxes of the bottom and the top terminal."""
    yb0, yb1 = y0 + head, y0 + head + l
    y1 = yb1 + head
    edge = 0.265 if w > 1.0 else 0.08
    e = max(0.2, (1.27 - w) / 2)
    c.rect("poly", x0, y0, x0 + w, y1)
    c.rect("polyres", x0, yb0, x0 + w, yb1)
    c.rect("rpm", x0 - e, y0 - 0.2, x0 + w + e, y1 + 0.2)
    c.rect("psdm", x0 - 0.11, y0 - 0.11, x0 + w + 0.11, y1 + 0.11)
    c.rect("npc", x0 - 0.095, y0 - 0.095, x0 + w + 0.095, y1 + 0.095)
    boxes = []
    for s0, s1, far in ((yb0 - 2.0, yb0, y0), (yb1, yb1 + 2.0, y1)):
        for x in column(x0, x0 + w, 0.19, 0.52, edge):
            c.rect("licon", x - 0.095, s0, x + 0.095, s1)
        near = s1 + 0.08 if far < s0 else s0 - 0.08          # li 0.08 past the slots toward the body
        c.rect("li", x0, min(near, far), x0 + w, max(near, far))
        m0, m1 = (s0 - 0.06, s1 + 0.025) if far < s0 else (s0 - 0.025, s1 + 0.06)
        for x in column(x0, x0 + w, 0.17, 0.19, 0.08):
            for y in column(m0, m1, 0.17, 0.19, 0.06):
                c.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        c.rect("m1", x0 + 0.02, m0, x0 + w - 0.02, m1)
        boxes.append((x0 + 0.02, m0, x0 + w - 0.02, m1))
    return boxes


def via_array(c, kind, x, y, nx, ny):
    """nx x ny cuts of via1 or via2 at their least pitch around (x, y), with pads around the lot."""
    cut, pitch, e1, e2 = {"via1": (0.15, 0.32, 0.085, 0.085), "via2": (0.2, 0.4, 0.085, 0.065)}[kind]
    lo, hi = {"via1": ("m1", "m2"), "via2": ("m2", "m3")}[kind]
    x, y = snap(x), snap(y)
    x0, y0 = x - (nx - 1) * pitch / 2, y - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + i * pitch, y0 + j * pitch
            c.rect(kind, cx - cut / 2, cy - cut / 2, cx + cut / 2, cy + cut / 2)
    w, h = (nx - 1) * pitch + cut, (ny - 1) * pitch + cut
    c.rect(lo, x - w / 2 - e1, y - h / 2 - e1, x + w / 2 + e1, y + h / 2 + e1)
    c.rect(hi, x - w / 2 - e2, y - h / 2 - e2, x + w / 2 + e2, y + h / 2 + e2)


# ---- MIM capacitor -----------------------------------------------------------------------------

def mim(c, x0, y0, w, l, cuts="row"):
    """cap_mim_m3_1 of w x l (the schematic's w and l), its capm's lower left corner at (x0, y0):
    met3 (the bottom plate) around it by 0.5, via3 cuts of 0.2 inside capm by at least 0.14 and
    0.2 apart, met4 over them for the top plate. cuts: 'full', cuts over the whole plate under
    met4 over all of it; 'row', one row of cuts along the middle under a met4 strap 0.33 wide; or
    a number n, that many cuts at the middle of that row under a strap just over them. Magic
    counts met4 over the plate as wiring capacitance, which capm screens in silicon and the kit's
    model already holds (design review E3): on a 6.74 um MIM of 96 fF a full-width strap reads
    1.1 %, six cuts 0.4 %. Returns the met3 box and the met4 box."""
    x1, y1 = x0 + w, y0 + l
    c.rect("capm", x0, y0, x1, y1)
    m3 = (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    c.rect("m3", *m3)
    xs = column(x0, x1, 0.2, 0.2, 0.14)
    if cuts == "full":
        ys = column(y0, y1, 0.2, 0.2, 0.14)
    else:
        ys = [snap((y0 + y1) / 2)]
        if cuts != "row":
            if not 1 <= cuts <= len(xs):
                raise ValueError(f"{cuts} cuts do not fit a {w} um MIM's row")
            k = (len(xs) - cuts) // 2
            xs = xs[k:k + cuts]
    for x in xs:
        for y in ys:
            c.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    m4 = (min(xs) - 0.165, min(ys) - 0.165, max(xs) + 0.165, max(ys) + 0.165)
    c.rect("m4", *m4)
    return m3, m4
