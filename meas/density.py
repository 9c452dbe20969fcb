"""The current-density check of a drawn leaf: every strap and cut group that carries DC current.

The leaf's layout script lists them beside its GDS (build/gds/LEAF.straps.json, by prims.Cell.strap
and prims.Cell.cuts): a metal line by a point on it and the direction across it, a cut group by a
box, each with the schematic instances whose DC current it carries and the share of each. For
each, this reads the drawn width across the line at that point (or the cuts inside the box) back
from the GDS, and takes its current from a DC run of the whole circuit over the decoder's vector
rows (benches/density.sp, .options savecurrents: the 64 states, and test mode with each DAC at full
code), with signoff's netlist of the leaves (the drawn ones extracted): the largest, over the
rows, of the sum of share x |I| of its instances. An
extracted leaf's devices are renumbered and their fingers merged, so each schematic instance is
found by what it is, not by name: the extracted devices of the same model, width and length on
the same gate, bulk and pair of source and drain nets (a resistor: the same width on the same two
nets), whose total widths (w x m, as the fingers may be drawn narrower) add up to the schematic's; a net
that the extraction left unnamed is found by the devices on it. Its limit is the kit's DC average at Tj 90 C (the
technology LEF of sky130_fd_sc_hd): met1 and met2 2.8 mA per um of width, met3 and met4 6.8;
mcon 0.36 mA, via1 0.29, via2 and via3 0.48 a cut. li1 and licon have no figure there and are not
listed. A listed strap that the layout lacks (no metal at its point, or narrower than listed, or
fewer cuts), or an instance whose current the run does not give, fails the check.

Prints a line for each strap (leaf, name, layer, width or cuts, current, limit, ratio), the strap
with the least margin in each leaf and over all, and min_ratio (the least ratio of limit to
current over every listed leaf).

usage: python3 -m meas.density LEAF [LEAF ...]                  (a command bench under signoff: the
                                                                 DC run at the corner, then the check)
       python3 -m meas.density LEAF [LEAF ...] --currents FILE  (the check alone, on a run's file)
"""
import argparse
import json
import math
import re
from pathlib import Path

from . import MeasureError, emit, main_guard, read_text

LINE_MA_PER_UM = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8}
CUT_MA = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}
GDS_LAYER = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20),
             "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
TOL = 0.0025          # half the 5 nm grid
VALUE = re.compile(r"^(\S+) = (\S+)$")


def read_currents(text):
    """[{vector: value}] a row, from the deck's currents file: 'row N' then 'name = value' lines
    (ngspice's print all); '(  )' marks a vector with no value and is skipped."""
    rows = []
    for number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line or number == 1 and line.startswith("eucvec density"):
            continue
        if line.startswith("row "):
            if line.split()[1:] != [str(len(rows))]:
                raise MeasureError(f"currents line {number}: rows out of order: {line!r}")
            rows.append({})
            continue
        if not rows:
            raise MeasureError(f"currents line {number}: a value before the first row: {line!r}")
        if line.endswith("= (  )"):
            continue
        m = VALUE.match(line)
        try:
            value = float(m.group(2)) if m else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"currents line {number}: not 'name = number': {line!r}")
        rows[-1][m.group(1).lower()] = value
    if not rows or not all(rows):
        raise MeasureError("the currents file holds no row, or an empty one")
    return rows


def device_current(row, path, device):
    """|DC current| of one device of the deck's netlist (path: the leaf's instance in the deck, such
    as xdut.xvm): a MOSFET's drain current, m included, or a poly resistor's body current."""
    stem = f"{path}.{device}".lower()
    found = [k for k in row if k.startswith(f"@m.{stem}.") and k.endswith("[id]")
             or k.startswith(f"@r.{stem}.") and k.endswith("rbody[i]")]
    if len(found) != 1:
        raise MeasureError(f"the DC run gives {'no' if not found else 'more than one'} current of {device} ({stem})")
    return abs(row[found[0]])


def instance_current(row, path, instance, devices=None):
    """|DC current| of a schematic instance: the sum over the devices that stand for it (devices:
    {instance: [(device, share)]}, from instance_map; None where the netlist is the schematic)."""
    parts = [(instance, 1.0)] if devices is None else devices.get(instance)
    if not parts:
        raise MeasureError(f"the DC run gives no current of {instance}: no device of the netlist stands for it")
    return sum(share * device_current(row, path, device) for device, share in parts)


def strap_current(strap, rows, path, devices=None):
    """The largest over the rows of the sum of share x |I| of the strap's instances (A)."""
    return max(sum(share * instance_current(row, path, inst, devices) for inst, share in strap["carries"])
               for row in rows)


def subckt_devices(text, cell):
    """{instance: (kind, pins, size)} of the kit's MOSFETs and poly resistors inside .subckt cell,
    nets in lower case (ngspice's): a MOSFET's kind is its model and length, its pins its gate,
    its bulk and the unordered pair of source and drain, its size the total width w x m; a
    resistor's kind is its family and width, its pins its two nets, its size 1."""
    cards, inside, seen = [], False, False
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and cards:
            cards[-1] += " " + line.strip()[1:]
        elif inside:
            cards.append(line.strip())
    if not seen:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    out = {}
    for card in cards:
        words = card.split()
        if words[0][0] not in "xX":
            continue
        models = [i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
        if not models:
            continue
        model, nets = words[models[0]], [n.lower() for n in words[1:models[0]]]
        params = dict(w.split("=", 1) for w in words[models[0] + 1:] if "=" in w)
        try:
            if "fet" in model and len(nets) == 4:
                d, g, s, b = nets
                kind = (model, round(float(params["l"]), 3))
                out[words[0]] = (kind, ((g,), (b,), tuple(sorted((d, s)))), float(params["w"]) * float(params.get("m", 1)))
            elif "res_" in model and len(nets) == 3:
                family, _, width = model.partition("_po")
                w = float(params["w"]) if "w" in params else float(width.strip("_").replace("p", "."))
                out[words[0]] = (("res", family, round(w, 3)), (tuple(sorted(nets[:2])),), 1.0)
        except (KeyError, ValueError):
            raise MeasureError(f"{cell}: a device card without a readable size: {card!r}") from None
    return out


def pin_match(want, have, known, taken):
    """The new net bindings (schematic net -> netlist net) under which a device's pins want match
    the pins have, given the bindings known and the netlist nets already taken; None if none."""
    new = {}

    def bind(a, b):
        if a in known:
            return known[a] == b
        if a in new:
            return new[a] == b
        if b in taken or b in new.values():
            return False
        new[a] = b
        return True

    for group_w, group_h in zip(want, have):
        if len(group_w) != len(group_h):
            return None
        for order in ([group_h] if len(group_h) == 1 else [group_h, group_h[::-1]]):
            saved = dict(new)
            if all(bind(a, b) for a, b in zip(group_w, order)):
                break
            new.clear()
            new.update(saved)
        else:
            return None
    return new


def instance_map(schematic, netlist, cell):
    """{schematic instance: [(netlist device, share)]}. Nets that both netlists name are the same
    net; a net that the extraction left unnamed (between two series resistors, say) is bound where
    one device alone can take it, again and again until nothing more binds. Each schematic MOSFET
    and resistor then stands for the netlist's devices of the same kind on the same nets, whose
    sizes must add up to its own within 1 %; schematic instances alike on the same nets share
    their devices by size."""
    sch, ext = subckt_devices(schematic, cell), subckt_devices(netlist, cell)
    ext_nets = {n for _, pins, _ in ext.values() for group in pins for n in group}
    known = {n: n for _, pins, _ in sch.values() for group in pins for n in group if n in ext_nets}
    progress = True
    while progress:
        progress = False
        for name, (kind, pins, _) in sch.items():
            if all(n in known for group in pins for n in group):
                continue
            bindings = {tuple(sorted(b.items())) for k, p, _ in ext.values() if k == kind
                        for b in [pin_match(pins, p, known, set(known.values()))] if b is not None}
            if len(bindings) == 1 and next(iter(bindings)):
                known.update(dict(next(iter(bindings))))
                progress = True
    found, wanted = {}, {}
    for name, (kind, pins, size) in ext.items():
        found.setdefault((kind, pins), []).append((name, size))
    for name, (kind, pins, size) in sch.items():
        bound = tuple(tuple(sorted(known.get(n, "?" + n) for n in group)) for group in pins)
        wanted.setdefault((kind, bound), []).append((name, size))
    out = {}
    for key, names in wanted.items():
        total, there = sum(m for _, m in names), found.get(key, [])
        if abs(sum(m for _, m in there) - total) > 0.01 * total:
            raise MeasureError(f"{cell}: the netlist's devices like {names[0][0]} add up to {sum(m for _, m in there):g}, "
                               f"the schematic's to {total:g}")
        for name, m in names:
            out[name] = [(device, m / total) for device, _ in there]
    return out


def layer_polygons(gds, cell):
    import gdstk

    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as error:     # gdstk raises plain errors on a missing or broken file
        raise MeasureError(f"{gds}: {error}") from None
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise MeasureError(f"{gds}: no cell {cell}")
    return {name: cells[cell].get_polygons(layer=lay, datatype=dt) for name, (lay, dt) in GDS_LAYER.items()}


def drawn_width(polygons, at, across):
    """The width of the metal through at, across 'x' (a vertical line) or 'y' (a horizontal one):
    the extent, along that axis, of the piece of a thin cut through at that holds at."""
    import gdstk

    x, y = at
    big, thin = 1e4, 0.001
    probe = (gdstk.rectangle((x - big, y - thin), (x + big, y + thin)) if across == "x"
             else gdstk.rectangle((x - thin, y - big), (x + thin, y + big)))
    axis = 0 if across == "x" else 1
    for piece in gdstk.boolean(polygons, probe, "and"):
        (x0, y0), (x1, y1) = piece.bounding_box()
        lo, hi = (x0, x1) if axis == 0 else (y0, y1)
        if lo - TOL <= at[axis] <= hi + TOL:
            return hi - lo
    return 0.0


def cut_count(polygons, box):
    x0, y0, x1, y1 = box
    count = 0
    for p in polygons:
        (a, b), (c, d) = p.bounding_box()
        count += a >= x0 - TOL and b >= y0 - TOL and c <= x1 + TOL and d <= y1 + TOL
    return count


def check(listing, polygons, rows, path, devices=None):
    """[(name, layer, drawn, current mA, limit mA, ratio)] for every listed strap."""
    out = []
    if not listing.get("straps"):
        raise MeasureError(f"{listing.get('cell')}: no strap listed")
    for s in listing["straps"]:
        layer = s["layer"]
        if "box" in s:
            drawn = cut_count(polygons[layer], s["box"])
            if drawn < s["count"]:
                raise MeasureError(f"{s['name']}: {drawn} {layer} cuts drawn, {s['count']} listed")
            limit = drawn * CUT_MA[layer]
        else:
            drawn = drawn_width(polygons[layer], s["at"], s["across"])
            if drawn < s["width"] - TOL:
                raise MeasureError(f"{s['name']}: the layout has {drawn:.3f} um of {layer} at {s['at']}, {s['width']} listed")
            limit = drawn * LINE_MA_PER_UM[layer]
        current = strap_current(s, rows, path, devices) * 1e3
        if current <= 0.0:
            raise MeasureError(f"{s['name']}: no current in the run")
        out.append((s["name"], layer, drawn, current, limit, limit / current))
    return out


def leaf_instance(top_text, leaf):
    """The leaf's instance name in the analog top (spice/eucvec.spice), such as xvm."""
    cards, found = [], []
    for line in top_text.split("\n"):
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    found = [c.split()[0] for c in cards if c.split()[0][0] in "xX" and c.split()[-1] == leaf]
    if len(found) != 1:
        raise MeasureError(f"spice/eucvec.spice: {len(found)} instances of {leaf}")
    return found[0].lower()


def dc_run(root):
    """The DC run of the whole circuit at signoff's corner, on signoff's netlist of the leaves;
    returns its currents text and that netlist's text."""
    from .ngspice import deck, environment, run

    env = environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    top = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", f".include {root}/spice/eucvec.spice"]
    folder = Path(env["SIGNOFF_DIR"]) / "density"
    run(folder, "density", deck(root / "benches/density.sp", top, root))
    return read_text(folder / "currents.txt"), read_text(env["SIGNOFF_NETLIST"])


def leaf_result(root, leaf, rows, gds_dir, netlist=None):
    gds = Path(gds_dir) / f"{leaf}.gds"
    listing_path = gds.with_suffix(".straps.json")
    try:
        listing = json.loads(read_text(listing_path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{listing_path}: {error}") from None
    if listing.get("cell") != leaf:
        raise MeasureError(f"{listing_path} lists {listing.get('cell')}, not {leaf}")
    path = "xdut." + leaf_instance(read_text(root / "spice/eucvec.spice"), leaf)
    devices = None if netlist is None else instance_map(read_text(root / f"spice/{leaf}.spice"), netlist, leaf)
    return check(listing, layer_polygons(gds, leaf), rows, path, devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("leaves", nargs="+", metavar="LEAF")
    parser.add_argument("--currents", help="a currents file of benches/density.sp, in place of the run")
    parser.add_argument("--netlist", help="with --currents: the netlist of the leaves that the run simulated "
                                          "(default: the schematics, by their instance names)")
    parser.add_argument("--gds", default="build/gds", help="the folder of LEAF.gds and LEAF.straps.json")
    args = parser.parse_args(argv)
    root = Path.cwd()
    if args.currents:
        text, netlist = read_text(args.currents), (read_text(args.netlist) if args.netlist else None)
    else:
        text, netlist = dc_run(root)
    rows = read_currents(text)
    least = []
    for leaf in args.leaves:
        result = leaf_result(root, leaf, rows, args.gds, netlist)
        for name, layer, drawn, current, limit, ratio in sorted(result, key=lambda r: r[5]):
            size = f"{drawn} cuts" if isinstance(drawn, int) else f"{drawn:.3f} um"
            print(f"strap {leaf} {name}: {layer} {size}, {current:.3f} mA against {limit:.3f} mA, ratio {ratio:.2f}")
        least.append((leaf,) + min(result, key=lambda r: r[5]))
    for leaf, name, layer, _, _, _, ratio in least:
        print(f"least margin in {leaf}: {name} ({layer}), ratio {ratio:.3f}")
    worst = min(least, key=lambda r: r[6])
    print(f"least margin: {worst[0]} {worst[1]} ({worst[2]}), ratio {worst[6]:.3f}")
    emit("min_ratio", worst[6])


if __name__ == "__main__":
    main_guard(main)
