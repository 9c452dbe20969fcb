"""model/phase_table.py: ITEST readings to the per-state phase and gain table, with known answers."""
import math
from pathlib import Path

import pytest

from meas import MeasureError
from model import phase_table

ROOT = Path(__file__).resolve().parent.parent
STEP = 5.625
TABLE = phase_table.states()[1]

# an ideal circuit: a linear gm law, a perfect PPF (vQ = j vI), a flat output
IDEAL = {**{f"g{pair}r{n}": (5e-3 if n == 1 else 0) for pair in ("ip", "in", "qp", "qn") for n in range(1, 5)},
         **{f"g{pair}i{n}": 0 for pair in ("ip", "in", "qp", "qn") for n in range(1, 3)},
         "ai0r": 1, "ai0i": 0, "ai1r": 0, "ai1i": 0, "ai2r": 0, "ai2i": 0,
         "aq0r": 0, "aq0i": -1, "aq1r": 0, "aq1i": 0, "aq2r": 0, "aq2i": 0,
         "g0": 1e-3, "g1": 0, "g2": 0, "c0": 0, "c1": 0, "c2": 0, "ab": 1, "fb": 1e15, "ro": 1e-3}


def write_card(path, params):
    path.write_text("* a test card\n.model eucvec_va eucvec\n" + "".join(f"+ {k}={v!r}\n" for k, v in params.items()))


@pytest.fixture
def cards(tmp_path):
    folder = tmp_path / "cards"
    folder.mkdir()
    for name in phase_table.LAWS:
        write_card(folder / f"eucvec_{name}.spice", IDEAL)
    return folder


def readings(path, scale_i=1.0, scale_q=1.0, full=1.6e-3):
    """Ideal readings: T[j] carries full x cos(j x 5.625 deg), so a linear law gives cos and sin."""
    lines = ["# test readings", "axis,j,code,itest_ua"]
    for axis, scale in (("i", scale_i), ("q", scale_q)):
        lines += [f"{axis},{j},{TABLE[j]},{scale * full * math.cos(math.radians(j * STEP)) * 1e6!r}" for j in range(17)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_readings_give_the_ideal_phases(tmp_path, cards):
    rows, summary = phase_table.build(readings(tmp_path / "r.csv"), "tt", cards)
    assert len(rows) == 64
    assert max(abs(r[1]) for r in rows) < 1e-6
    assert max(r[2] for r in rows) - min(r[2] for r in rows) < 1e-6
    assert summary["tt"][0] < 1e-6 and max(r[3] for r in rows) < 1e-9


@pytest.mark.parametrize("axis, sign", [("i", -1), ("q", +1)])
def test_two_percent_on_one_axis(tmp_path, cards, axis, sign):
    """2 % more on I turns the 45 deg state back by atan(1/1.02) - 45 = -0.567 deg; on Q, forward.
    A table that read one axis as the other would give the opposite sign."""
    path = readings(tmp_path / "r.csv", scale_i=1.02 if axis == "i" else 1.0, scale_q=1.02 if axis == "q" else 1.0)
    rows, _ = phase_table.build(path, "tt", cards)
    expected = sign * (45 - math.degrees(math.atan(1 / 1.02)))
    assert rows[8][1] == pytest.approx(expected, abs=0.005)
    # quadrant 1 (135 deg, I negative): the other way round
    assert rows[24][1] == pytest.approx(-expected, abs=0.005)
    # states on one axis alone do not move
    assert rows[0][1] == pytest.approx(0, abs=0.005) and rows[16][1] == pytest.approx(0, abs=0.005)


def test_the_spread_over_the_laws(tmp_path, cards):
    bent = dict(IDEAL, gipr2=-1e-3, ginr2=-1e-3, gqpr2=-1e-3, gqnr2=-1e-3)
    write_card(cards / "eucvec_ss_cold.spice", bent)
    rows, summary = phase_table.build(readings(tmp_path / "r.csv"), "tt", cards)
    assert max(abs(r[1]) for r in rows) < 1e-6           # the tt law is still ideal
    assert max(r[3] for r in rows) > 0.1                 # the bent law differs
    assert rows[0][3] == pytest.approx(0, abs=1e-9)      # a state on one axis alone does not
    assert summary["ss_cold"][0] > 0.1


@pytest.mark.parametrize("change", ["absent", "header", "garbled", "wrong code", "missing code", "twice", "falling"])
def test_a_missing_or_garbled_file_fails(tmp_path, cards, change):
    path = readings(tmp_path / "r.csv")
    lines = path.read_text().split("\n")
    if change == "absent":
        path = tmp_path / "absent.csv"
    elif change == "header":
        lines[1] = "axis,code,j,itest_ua"
    elif change == "garbled":
        lines[5] = "i,3,114,abc"
    elif change == "wrong code":
        lines[5] = lines[5].replace(f",{TABLE[3]},", f",{TABLE[3] + 1},")
    elif change == "missing code":
        del lines[5]
    elif change == "twice":
        lines[6] = lines[5]
    else:
        lines[5], lines[6] = lines[5].rsplit(",", 1)[0] + ",1.0", lines[6]
    if change != "absent":
        path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        phase_table.build(path, "tt", cards)


def test_an_unknown_law_fails(tmp_path, cards):
    with pytest.raises(MeasureError):
        phase_table.build(readings(tmp_path / "r.csv"), "nolaw", cards)


def test_the_example_die_matches_the_model_at_its_codes():
    """tests/cases/itest_example_tt.csv holds the tt card's own tail currents: with the tt law the
    table is the model's own 64 states; the three laws then differ (design review D5)."""
    from meas.phase import phase_errors
    from model import fit
    rows, summary = phase_table.build(ROOT / "tests/cases/itest_example_tt.csv", "tt")
    params = phase_table.read_card(phase_table.CARDS / "eucvec_tt.spice")
    state_list, _ = phase_table.states()
    model = [math.degrees(__import__("cmath").phase(fit.predict(params, ci, cq, routes))) for ci, cq, routes in state_list]
    for row, expected in zip(rows, phase_errors(model)):
        assert row[1] == pytest.approx(expected, abs=1e-3)
    assert summary["ss_cold"][0] > summary["tt"][0] + 0.3
    assert max(r[3] for r in rows) > 0.5


def test_the_example_die_is_what_its_generator_writes():
    """tests/cases/itest_example_tt.csv follows the committed tt card and table (scripts/example_readings.py)."""
    import sys
    sys.path.insert(0, str(ROOT / "scripts"))
    import example_readings
    assert (ROOT / "tests/cases/itest_example_tt.csv").read_text() == example_readings.readings()
