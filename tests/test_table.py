"""The table generator's state map and its pick of T[j] from a gain curve."""
import math

import pytest

import table


def test_state_map_quadrants_and_routes():
    t = table.square_law()
    assert table.state(0, t) == (127, 0, 1, 0, 0, 1, 0, 0)           # 0 deg: I full on +, Q zero on +
    assert table.state(16, t) == (0, 127, 0, 1, 0, 1, 0, 0)          # 90 deg: I zero on -, Q full on +
    assert table.state(32, t) == (127, 0, 0, 1, 0, 0, 1, 0)          # 180 deg: I full on -, Q on -
    assert table.state(48, t) == (0, 127, 1, 0, 0, 0, 1, 0)          # 270 deg: I on +, Q full on -
    assert table.state(5, t)[:2] == (t[5], t[11])
    assert table.state(21, t)[:2] == (t[11], t[5])


def test_routes_one_hot_in_every_mode():
    t = table.square_law()
    for k in range(64):
        for tm, tsel in table.MODES:
            ci, cq, *routes = table.state(k, t, tm, tsel)
            assert sum(routes[:3]) == 1 and sum(routes[3:]) == 1
            assert routes[2] == int(tm and tsel == 0) and routes[5] == int(tm and tsel == 1)


def test_weights_follow_the_phase():
    # With an ideal linear law (gain proportional to code) the weights point at k x 5.625 deg.
    t = [round(127 * math.cos(math.radians(j * 5.625))) for j in range(17)]
    for k in range(64):
        ci, cq, eip, ein, _, eqp, eqn, _ = table.state(k, t)
        angle = math.degrees(math.atan2(cq * (eqp - eqn), ci * (eip - ein))) % 360
        assert abs((angle - k * 5.625 + 180) % 360 - 180) < 0.5


def test_pick_linear_and_square_laws():
    linear = [c / 127 for c in range(128)]
    assert table.pick(linear) == [round(127 * math.cos(math.radians(j * 5.625))) for j in range(17)]
    square = [math.sqrt(c / 127) for c in range(128)]   # gm ~ sqrt(I): the square-law table
    assert table.pick(square) == table.square_law()


def test_pick_refuses_bad_curves():
    with pytest.raises(ValueError):
        table.pick([1.0] * 127)
    with pytest.raises(ValueError):
        table.pick([0.0] * 128)
    with pytest.raises(ValueError):
        table.pick([c / 127 for c in range(127)] + [float("nan")])
    with pytest.raises(ValueError):
        table.pick([1 - c / 127 for c in range(127)] + [1.0])   # falling gain: not monotonic


def test_itest_pairs_put_each_code_on_its_axis():
    t = table.square_law()
    rows = table.rows(t)
    pairs = table.itest_pairs()
    assert len(pairs) == 34
    for axis, j, normal, test in pairs:
        k, tm, tsel, ci, cq, *routes = rows[normal]
        assert tm == 0 and (ci, cq)[axis] == t[j]
        k2, tm2, tsel2, ci2, cq2, *routes2 = rows[test]
        assert (k2, tm2, tsel2) == (k, 1, axis) and (ci2, cq2) == (ci, cq)


def test_parse_gm_reads_the_sweep_and_refuses_garbled_files(tmp_path):
    from meas import MeasureError

    path = tmp_path / "gm.txt"
    path.write_text("code gm\n" + "".join(f"{c} {c * 1e-4}\n" for c in range(128)))
    assert table.parse_gm(path)[100] == pytest.approx(1e-2)
    path.write_text("code gm\n" + "".join(f"{c} {c * 1e-4}\n" for c in reversed(range(128))))
    with pytest.raises(MeasureError):
        table.parse_gm(path)
    path.write_text("code gain\n" + "".join(f"{c} {c * 1e-4}\n" for c in range(128)))
    with pytest.raises(MeasureError):
        table.parse_gm(path)
    with pytest.raises(MeasureError):
        table.parse_gm(tmp_path / "absent.txt")
