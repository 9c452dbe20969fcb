"""The current-density check (meas/density.py) on small drawings with known answers."""
import json
import sys
from pathlib import Path

import gdstk
import pytest

from meas import MeasureError, density

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from prims import Cell, write  # noqa: E402

TOP = ".subckt eucvec A B\nXleaf A B eucvec_leaf\n.ends eucvec\n"


def currents(*rows):
    """A currents file: rows of {instance: amperes}, MOSFETs by drain current, XR* by body current."""
    lines = ["eucvec density currents"]
    for k, row in enumerate(rows):
        lines.append(f"row {k}")
        for inst, amps in row.items():
            if inst.startswith("XR"):
                lines.append(f"@r.xdut.xleaf.{inst.lower()}.rbody[i] = {amps:e}")
            else:
                lines.append(f"@m.xdut.xleaf.{inst.lower()}.msky130_fd_pr__nfet_01v8[id] = {amps:e}")
                lines.append(f"@m.xdut.xleaf.{inst.lower()}.msky130_fd_pr__nfet_01v8[ig] = (  )")
    return "\n".join(lines) + "\n"


def drawing(tmp_path, straps):
    """A leaf with an m2 line 0.5 wide (x 0..10), an m3 line 1.2 wide crossed by an m2 one, and three
    via2 cuts; straps: (kind, name, carries) of 'line', 'wide' or 'cuts'."""
    c = Cell("eucvec_leaf")
    c.rect("m2", 0, 0, 10, 0.5)
    c.rect("m3", 20, 0, 21.2, 10)
    c.rect("m2", 15, 4.9, 25, 5.1)
    for k in range(3):
        c.rect("via2", 30 + 0.4 * k, 0, 30.2 + 0.4 * k, 0.2)
    for kind, name, carries in straps:
        if kind == "line":
            c.strap(name, "m2", 5, 0.25, "y", 0.5, carries)
        elif kind == "wide":
            c.strap(name, "m3", 20.6, 2, "x", 1.2, carries)
        else:
            c.cuts(name, "via2", (29.9, -0.1, 31.1, 0.3), 3, carries)
    write(c, tmp_path / "eucvec_leaf.gds")
    return tmp_path


def run(tmp_path, straps, rows):
    drawing(tmp_path, straps)
    (tmp_path / "currents.txt").write_text(currents(*rows))
    listing = json.loads((tmp_path / "eucvec_leaf.straps.json").read_text())
    polys = density.layer_polygons(tmp_path / "eucvec_leaf.gds", "eucvec_leaf")
    return density.check(listing, polys, density.read_currents((tmp_path / "currents.txt").read_text()), "xdut.xleaf")


def test_a_line_against_its_width(tmp_path):
    (name, layer, drawn, current, limit, ratio), = run(tmp_path, [("line", "a", [("XM1", 1.0)])], [{"XM1": 1e-3}])
    assert drawn == pytest.approx(0.5, abs=1e-3)
    assert current == pytest.approx(1.0)
    assert limit == pytest.approx(1.4)            # 2.8 mA/um x 0.5 um
    assert ratio == pytest.approx(1.4, rel=1e-3)


def test_the_width_is_measured_across_the_line_not_along_it(tmp_path):
    """m3 1.2 wide, 10 long, with a crossing m2 line elsewhere: 6.8 x 1.2 = 8.16 mA."""
    (_, _, drawn, _, limit, _), = run(tmp_path, [("wide", "w", [("XR1", 1.0)])], [{"XR1": 2e-3}])
    assert drawn == pytest.approx(1.2, abs=1e-3)
    assert limit == pytest.approx(8.16, rel=1e-3)


def test_cuts_count_and_shares_add(tmp_path):
    """three via2 cuts (1.44 mA) carrying half of 1 mA and all of 0.2 mA (sign ignored): 0.7 mA."""
    (_, _, drawn, current, limit, ratio), = run(tmp_path, [("cuts", "v", [("XM1", 0.5), ("XM2", 1.0)])],
                                                [{"XM1": 1e-3, "XM2": -0.2e-3}])
    assert drawn == 3
    assert current == pytest.approx(0.7)
    assert ratio == pytest.approx(1.44 / 0.7, rel=1e-3)


@pytest.mark.parametrize("order", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_the_largest_row_counts_in_either_order(tmp_path, order):
    (_, _, _, current, _, _), = run(tmp_path, [("line", "a", [("XM1", 1.0)])], [{"XM1": order[0]}, {"XM1": order[1]}])
    assert current == pytest.approx(2.0)


@pytest.mark.parametrize("flip", [False, True])
def test_the_least_margin_is_picked_in_either_order(tmp_path, flip, capsys):
    straps = [("line", "narrow", [("XM1", 1.0)]), ("wide", "broad", [("XM1", 1.0)])]
    drawing(tmp_path, straps[::-1] if flip else straps)
    (tmp_path / "currents.txt").write_text(currents({"XM1": 1e-3}))
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/eucvec.spice").write_text(TOP)
    import os
    here = os.getcwd()
    os.chdir(tmp_path)
    try:
        density.main(["eucvec_leaf", "--currents", "currents.txt", "--gds", "."])
    finally:
        os.chdir(here)
    out = capsys.readouterr().out
    assert "min_ratio = 1.4\n" in out
    assert "least margin: eucvec_leaf narrow (m2)" in out


def test_a_strap_that_the_layout_lacks_fails(tmp_path):
    drawing(tmp_path, [("line", "a", [("XM1", 1.0)])])
    listing = json.loads((tmp_path / "eucvec_leaf.straps.json").read_text())
    listing["straps"][0]["at"] = [5, 3.0]                 # no m2 there
    polys = density.layer_polygons(tmp_path / "eucvec_leaf.gds", "eucvec_leaf")
    rows = density.read_currents(currents({"XM1": 1e-3}))
    with pytest.raises(MeasureError, match="has 0.000 um"):
        density.check(listing, polys, rows, "xdut.xleaf")
    listing["straps"][0]["at"] = [5, 0.25]
    listing["straps"][0]["width"] = 0.8                   # listed wider than drawn
    with pytest.raises(MeasureError):
        density.check(listing, polys, rows, "xdut.xleaf")


def test_fewer_cuts_than_listed_fail(tmp_path):
    drawing(tmp_path, [("cuts", "v", [("XM1", 1.0)])])
    listing = json.loads((tmp_path / "eucvec_leaf.straps.json").read_text())
    listing["straps"][0]["count"] = 4
    polys = density.layer_polygons(tmp_path / "eucvec_leaf.gds", "eucvec_leaf")
    with pytest.raises(MeasureError, match="3 via2 cuts drawn, 4 listed"):
        density.check(listing, polys, density.read_currents(currents({"XM1": 1e-3})), "xdut.xleaf")


def test_a_current_that_the_run_lacks_fails(tmp_path):
    with pytest.raises(MeasureError, match="no current of XM9"):
        run(tmp_path, [("line", "a", [("XM9", 1.0)])], [{"XM1": 1e-3}])


@pytest.mark.parametrize("text", ["", "eucvec density currents\n", "row 0\n@m.x[id] = abc\n",
                                  "@m.x[id] = 1e-3\n", "row 1\n@m.x[id] = 1e-3\n", "row 0\nnot a line\n"])
def test_a_garbled_currents_file_fails(text):
    with pytest.raises(MeasureError):
        density.read_currents(text)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        density.layer_polygons(tmp_path / "absent.gds", "eucvec_leaf")
    drawing(tmp_path, [("line", "a", [("XM1", 1.0)])])
    with pytest.raises(MeasureError, match="no cell"):
        density.layer_polygons(tmp_path / "eucvec_leaf.gds", "other")


def test_the_leaf_instance_is_read_from_the_top():
    assert density.leaf_instance((ROOT / "spice/eucvec.spice").read_text(), "eucvec_vm") == "xvm"
    with pytest.raises(MeasureError):
        density.leaf_instance((ROOT / "spice/eucvec.spice").read_text(), "eucvec_nothing")


def test_gdstk_reads_back_what_prims_wrote(tmp_path):
    drawing(tmp_path, [])
    cell = gdstk.read_gds(str(tmp_path / "eucvec_leaf.gds")).top_level()[0]
    assert cell.name == "eucvec_leaf"


SCHEMATIC = """.subckt eucvec_leaf A B VSS
XM1 A G S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=1 as=1 pd=1 ps=1
XM2 B G S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=1 as=1 pd=1 ps=1
XR1 A B VSS sky130_fd_pr__res_high_po w=2.85 l=3.15
.ends eucvec_leaf
"""
# Magic's netlist of the same: renumbered, XM1's fingers drawn 1 um wide and split in two groups
# with source and drain swapped, XR1 by its fixed-width name
EXTRACTED = """.subckt eucvec_leaf A B VSS
X0 S G A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 m=6 mult=6
X1 A G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
+ m=2 mult=2
X2 B G S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2
X4 B A VSS sky130_fd_pr__res_high_po_2p85 l=3.15
C0 A B 1f
.ends eucvec_leaf
"""


def test_the_extracted_devices_stand_for_the_schematic_instances():
    m = density.instance_map(SCHEMATIC, EXTRACTED, "eucvec_leaf")
    assert sorted(m["XM1"]) == [("X0", 1.0), ("X1", 1.0)]
    assert m["XM2"] == [("X2", 1.0)]
    assert m["XR1"] == [("X4", 1.0)]
    row = {"@m.xdut.xleaf.x0.msky130_fd_pr__nfet_01v8[id]": 0.75e-3,
           "@m.xdut.xleaf.x1.msky130_fd_pr__nfet_01v8[id]": -0.25e-3,
           "@m.xdut.xleaf.x2.msky130_fd_pr__nfet_01v8[id]": 0.5e-3,
           "@r.xdut.xleaf.x4.x0.rbody[i]": 2e-3}
    assert density.instance_current(row, "xdut.xleaf", "XM1", m) == pytest.approx(1e-3)
    assert density.instance_current(row, "xdut.xleaf", "XR1", m) == pytest.approx(2e-3)


def test_a_schematic_device_that_the_extraction_lacks_fails():
    short = EXTRACTED.replace("m=6 mult=6", "m=3 mult=3")       # half of XM1's fingers missing
    with pytest.raises(MeasureError, match="XM1"):
        density.instance_map(SCHEMATIC, short, "eucvec_leaf")
    with pytest.raises(MeasureError, match="no .subckt"):
        density.instance_map(SCHEMATIC, EXTRACTED, "eucvec_other")


def test_a_net_that_the_extraction_left_unnamed_is_found_by_its_devices():
    """two chains of 5.73 um units from VDD, one of two units to OUTN and one of three to OUTP: the
    nets between them have Magic's names; the unit at OUTN's end binds the first."""
    schematic = """.subckt eucvec_leaf VDD OUTN OUTP VSS
XRA VDD RN VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
XRB RN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
XRC VDD RP1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
XRD RP1 RP2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
XRE RP2 OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.685
.ends eucvec_leaf
"""
    extracted = """.subckt eucvec_leaf VDD OUTN OUTP VSS
X1 VDD net_2 VSS sky130_fd_pr__res_high_po_5p73 l=2.685
X2 net_1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=2.685
X3 net_1 OUTN VSS sky130_fd_pr__res_high_po_5p73 l=2.685
X4 net_3 net_2 VSS sky130_fd_pr__res_high_po_5p73 l=2.685
X5 OUTP net_3 VSS sky130_fd_pr__res_high_po_5p73 l=2.685
.ends eucvec_leaf
"""
    m = density.instance_map(schematic, extracted, "eucvec_leaf")
    assert {k: v[0][0] for k, v in m.items()} == {"XRA": "X2", "XRB": "X3", "XRC": "X1", "XRD": "X4", "XRE": "X5"}
