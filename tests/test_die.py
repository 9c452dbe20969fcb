"""model/die.py: the production table tried on a simulated die, on files with known answers."""
import math

import pytest

from meas import MeasureError
from model import die, phase_table

TABLE = phase_table.states()[1]             # the decoder's table, as phase_table checks the codes


def readings_txt(folder, scale=1.0):
    lines = ["axis j code itest_a"]
    for axis in (0, 1):
        for j, code in enumerate(TABLE):
            lines.append(f"{axis} {j} {code} {code * 12.75e-6 * scale:.6e}")
    (folder / "readings.txt").write_text("\n".join(lines) + "\n")


def states_txt(folder, errors):
    lines = ["k phase_deg gain_db"] + [f"{k} {k * 5.625 + 30.0 + e:.6f} 10.0" for k, e in enumerate(errors)]
    (folder / "states.txt").write_text("\n".join(lines) + "\n")


def test_the_readings_in_the_testers_format(tmp_path):
    readings_txt(tmp_path)
    path = die.write_readings(tmp_path)
    lines = path.read_text().split("\n")
    assert lines[1] == "axis,j,code,itest_ua"
    assert lines[2] == "i,0,127,1619.250000"          # 127 x 12.75 uA, in uA
    assert lines[2 + 17] == "q,0,127,1619.250000"
    assert TABLE[15] == 6
    _, table = phase_table.states()
    assert phase_table.read_readings(path, table)["q"][6] == pytest.approx(76.5e-6)


@pytest.mark.parametrize("flip", [False, True])
def test_the_largest_difference_in_either_order(tmp_path, flip):
    """transistors' errors 0 but +0.4 and -0.9 deg at two states; the table's all 0 plus 2 deg of
    offset: the largest difference after both means go is 0.9 - 0.5/64."""
    errors = [0.0] * 64
    errors[3], errors[40] = (0.4, -0.9) if not flip else (-0.9, 0.4)
    states_txt(tmp_path, errors)
    measured = die.transistor_errors(tmp_path)
    table = [(k, 2.0, 10.0, 0.0, 0.0) for k in range(64)]
    assert die.deviation(table, measured) == pytest.approx(0.9 - 0.5 / 64, abs=1e-6)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        die.write_readings(tmp_path)
    readings_txt(tmp_path)
    (tmp_path / "readings.txt").write_text((tmp_path / "readings.txt").read_text().replace("0 16 0", "0 16 x"))
    with pytest.raises(MeasureError):
        die.write_readings(tmp_path)
    states_txt(tmp_path, [0.0] * 64)
    (tmp_path / "states.txt").write_text("\n".join((tmp_path / "states.txt").read_text().split("\n")[:40]) + "\n")
    with pytest.raises(MeasureError):
        die.transistor_errors(tmp_path)
    with pytest.raises(MeasureError):
        die.deviation([(0, 0.0, 0.0, 0.0, 0.0)], [0.0, 0.0])


def test_a_die_built_from_the_models_own_numbers_agrees_with_its_table(tmp_path):
    """a die whose transistors do exactly what the typical card says for these readings: 0 deg."""
    readings_txt(tmp_path)
    path = die.write_readings(tmp_path)
    rows, _ = phase_table.build(path, "tt")
    base = [k * 5.625 + e for k, (_, e, _, _, _) in enumerate(rows)]
    (tmp_path / "states.txt").write_text("k phase_deg gain_db\n" + "\n".join(
        f"{k} {math.remainder(p, 360):.6f} 10" for k, p in enumerate(base)) + "\n")
    assert die.deviation(rows, die.transistor_errors(tmp_path)) < 1e-4
