"""Design review E3: a MIM drawn as the PPF draws its small MIMs (layout/eucvec_ppf.py, ppf_mim: one
row of via3 cuts along capm's lower edge under a narrow met4 strap that runs on to the MIM's lane,
the top plate's met4 stub straight down from there past the plate)
and extracted by Magic through signoff extract reads under 1 % of the kit model's capacitance as
plate-to-plate wiring capacitance, which capm screens in silicon. Each of the two sizes, C1 and C2.
No tool or file may be missing: that fails."""
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import eucvec_ppf as ppf  # noqa: E402
import prims  # noqa: E402
from meas import coupling  # noqa: E402

WORK = ROOT / "build/e3"
CAREA, CPERIM = 2.0, 0.19       # the kit's typical cap_mim_m3_1: fF/um2 and fF/um


def model_ff(w, l):
    return CAREA * w * l + CPERIM * 2 * (w + l)


def draw(name, size):
    c = prims.Cell(name)
    m = ppf.ppf_mim(c, 2.0, 2.0, size, 2.0 + size / 2 + ppf.lane(size))
    c.label("m4", "TOP", m["x"], 1.2)
    c.label("m3", "BOT", m["m3"][0] + 0.25, m["m3"][1] + 0.25)
    prims.write(c, WORK / f"{name}.gds")
    (WORK / f"{name}.spice").write_text(
        f".subckt {name} TOP BOT\nXC TOP BOT sky130_fd_pr__cap_mim_m3_1 w={size} l={size}\n.ends {name}\n")


@pytest.fixture(scope="module")
def extracted():
    """{name: (size, {(net, net): fF})} from one signoff extract run of both MIMs"""
    WORK.mkdir(parents=True, exist_ok=True)
    cells = {"ppf_mim_c1": ppf.C1, "ppf_mim_c2": ppf.C2}
    for name, size in cells.items():
        draw(name, size)
    (WORK / "e3.toml").write_text(
        "# written by tests/test_ppf_mim.py\nkind = \"analog\"\nkit = \"sky130\"\n[library]\n"
        f"cells = {list(cells)!r}\n".replace("'", '"') +
        "layout = \"build/e3/{cell}.gds\"\nschematic = \"build/e3/{cell}.spice\"\n")
    for name in cells:
        (ROOT / f"build/extracted/{name}.spice").unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", "build/e3/e3.toml", *cells], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    out = {}
    for name, size in cells.items():
        text = (ROOT / f"build/extracted/{name}.spice").read_text().split("\n")
        out[name] = (size, coupling.read_caps(text, name))
    return out


@pytest.mark.parametrize("name", ["ppf_mim_c1", "ppf_mim_c2"])
def test_plate_to_plate_wiring_under_one_percent(extracted, name):
    size, caps = extracted[name]
    plate = caps.get(("BOT", "TOP"), 0.0)
    assert plate > 0.0, "no plate-to-plate wiring capacitance: not the drawn MIM"
    assert plate / model_ff(size, size) < 0.01


def test_model_capacitance_known_answer():
    # 10 x 10 um: 200 fF of area and 7.6 fF of perimeter
    assert model_ff(10, 10) == pytest.approx(207.6)
