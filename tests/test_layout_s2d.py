"""What the drawn s2d must keep for its noise cancellation (layout/eucvec_s2d.py against
spice/eucvec_s2d.spice): the two loads are series units of one strip, in the ratio 3:2, drawn at
that size; the common-gate and common-source devices are fingers of one shape; and every DC strap
that the script lists carries instances of the schematic, with shares that add up to at most one
a strap."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import eucvec_s2d  # noqa: E402  (the layout script, beside prims.py)


def instances():
    """{name: {param: value}} of the schematic's kit devices"""
    out = {}
    for line in (ROOT / "spice/eucvec_s2d.spice").read_text().split("\n"):
        if line[:1] in ("x", "X"):
            words = line.split()
            out[words[0]] = {k.lower(): v for k, v in re.findall(r"(\w+)=(\S+)", line)}
    return out


@pytest.fixture(scope="module")
def drawn():
    return eucvec_s2d.draw()


def test_loads_are_units_of_one_strip():
    devs = instances()
    n = [k for k in devs if k.startswith("XRL1")]
    p = [k for k in devs if k.startswith("XRL2")]
    assert (len(n), len(p)) == (2, 3)
    assert {(devs[k]["w"], devs[k]["l"]) for k in n + p} == {(str(eucvec_s2d.RES_W), str(eucvec_s2d.RES_L))}


def test_devices_share_one_finger():
    devs = instances()
    shapes = {(devs[k]["w"], devs[k]["l"]) for k in ("XMCG", "XMCS")}
    assert shapes == {(str(eucvec_s2d.W_F), str(eucvec_s2d.L_F))}


def test_drawn_bodies(drawn):
    """the poly resistor markers as drawn: seven load strips (five units and two dummies) at the unit's
    size, XRS at the schematic's size"""
    sizes = []
    for poly in drawn.cell.get_polygons(layer=66, datatype=13):
        (x0, y0), (x1, y1) = poly.bounding_box()
        sizes.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    assert sizes.count((eucvec_s2d.RES_W, eucvec_s2d.RES_L)) == 7
    rs = instances()["XRS"]
    assert sizes.count((float(rs["w"]), float(rs["l"]))) == 1


def test_straps_carry_schematic_instances(drawn):
    devs = instances()
    assert drawn.straps, "no DC strap listed"
    for s in drawn.straps:
        names = [inst for inst, _ in s["carries"]]
        assert set(names) <= set(devs), s["name"]
        assert len(set(names)) == len(names), s["name"]
        assert all(0 < share <= 1 for _, share in s["carries"]), s["name"]
    carried = {inst for s in drawn.straps for inst, _ in s["carries"]}
    # every device with DC current in it has its path listed (the MIMs and the bias resistors carry none)
    assert carried == {"XMCG", "XMCS", "XRS", "XRL1A", "XRL1B", "XRL2A", "XRL2B", "XRL2C",
                       "XMB1", "XMB2", "XMP1", "XMP2"}
