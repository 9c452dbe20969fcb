"""What the drawn bias must keep (layout/eucvec_bias.py against spice/eucvec_bias.spice): every
replica in the finger of the device that it copies (the DAC cascode, the s2d's common-gate device,
the core pair's LVT device, the steering switch, the DAC unit's length), every mirror copy in its
reference's finger; the poly resistors drawn at the schematic's sizes (LVS does not compare a
body's length); and every DC strap that the script lists carries instances of the schematic."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import eucvec_bias  # noqa: E402  (the layout script, beside prims.py)


def instances(leaf):
    """{name: {param: value, 'model': model}} of a leaf's kit devices"""
    out = {}
    for line in (ROOT / f"spice/{leaf}.spice").read_text().split("\n"):
        if line[:1] in ("x", "X"):
            words = line.split()
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            out[words[0]] = {k.lower(): v for k, v in re.findall(r"(\w+)=(\S+)", line)}
            out[words[0]]["model"] = model
    return out


def finger(dev):
    return dev["model"], float(dev["w"]), float(dev["l"])


@pytest.fixture(scope="module")
def drawn():
    return eucvec_bias.draw()


def test_replicas_in_the_copied_fingers():
    bias, vm, s2d = instances("eucvec_bias"), instances("eucvec_vm"), instances("eucvec_s2d")
    assert finger(bias["XMC1"]) == finger(vm["XMCi0"])          # the DAC cascode
    assert finger(bias["XMF"]) == finger(vm["XMCi0"])
    assert finger(bias["XML1"]) == finger(vm["XMIP1"])          # the core pair, LVT
    assert finger(bias["XMV1"]) == finger(s2d["XMCG"])          # the s2d's common-gate device
    assert finger(bias["XMRS"]) == finger(vm["XMSi0"])          # the steering switch
    assert float(bias["XMK"]["l"]) == float(vm["XMUi0"]["l"])   # the follower at the unit's length


def test_mirror_copies_in_the_reference_finger():
    bias = instances("eucvec_bias")
    for name in ("XMN1", "XMS1", "XMS0"):
        assert finger(bias[name]) == finger(bias["XMB0"]), name
    for name in ("XMP2", "XMP3", "XMP4"):
        assert finger(bias[name]) == finger(bias["XMP1"]), name


def test_resistor_bodies_as_drawn(drawn):
    sizes = []
    for poly in drawn.cell.get_polygons(layer=66, datatype=13):
        (x0, y0), (x1, y1) = poly.bounding_box()
        sizes.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    bias = instances("eucvec_bias")
    want = sorted((float(bias[r]["w"]), float(bias[r]["l"])) for r in ("XRBN", "XRCM", "XRVT"))
    assert sorted(sizes) == want


def test_gate_counts_as_the_schematic(drawn):
    """each instance's fingers in the rows as the script lays them out, against the schematic's m"""
    bias = instances("eucvec_bias")
    strips, gates = eucvec_bias.paired(eucvec_bias.A_PAIRS, eucvec_bias.A_DRAIN, "VSS")
    for name in ("XMB0", "XMN1", "XMS1", "XMS0"):
        assert gates.count(name) == int(bias[name]["m"]), name
    strips, gates = eucvec_bias.paired(eucvec_bias.P_PAIRS, eucvec_bias.P_DRAIN, "VDD", single="XMP2")
    for name in ("XMP1", "XMP2", "XMP3", "XMP4"):
        assert gates.count(name) == int(bias[name]["m"]), name
    assert len(strips) == len(gates) + 1


def test_straps_carry_schematic_instances(drawn):
    devs = instances("eucvec_bias")
    assert drawn.straps, "no DC strap listed"
    for s in drawn.straps:
        names = [inst for inst, _ in s["carries"]]
        assert set(names) <= set(devs), s["name"]
        assert len(set(names)) == len(names), s["name"]
        assert all(0 < share <= 1 for _, share in s["carries"]), s["name"]
    carried = {inst for s in drawn.straps for inst, _ in s["carries"]}
    # every device with DC current in it has its path listed (the MIMs, XRBN and the dummies carry none)
    assert carried == {"XMB0", "XMN1", "XMS1", "XMS0", "XMP1", "XMP2", "XMP3", "XMP4", "XMK", "XMC1",
                       "XMF", "XMV1", "XMRS", "XMRR", "XML1", "XRCM", "XRVT"}


def test_finger_shares():
    """a strip between two fingers of an instance of n fingers carries 2/n, at a row's end 1/n"""
    shares = eucvec_bias.finger_shares([None, "A", "A", "B", "B", "A", "A", None])
    assert shares[0] == [] and shares[-1] == []
    assert shares[1] == [("A", 0.25)]
    assert shares[2] == [("A", 0.5)]
    assert shares[3] == [("A", 0.25), ("B", 0.5)]
    assert shares[4] == [("B", 1.0)]
