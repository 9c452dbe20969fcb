"""The table generator's state map and its pick of T[j] from a gain curve."""
import math

import pytest

import table


def test_state_map_quadrants_and_routes():
    t = table.square_law()
    # an axis at code 0 routes nowhere in normal mode (design review C1, E5)
    assert table.state(0, t) == (127, 0, 1, 0, 0, 0, 0, 0)           # 0 deg: I full on +, Q at 0 off
    assert table.state(16, t) == (0, 127, 0, 0, 0, 1, 0, 0)          # 90 deg: I at 0 off, Q full on +
    assert table.state(32, t) == (127, 0, 0, 1, 0, 0, 0, 0)          # 180 deg: I full on -, Q off
    assert table.state(48, t) == (0, 127, 0, 0, 0, 0, 1, 0)          # 270 deg: I off, Q full on -
    assert table.state(1, t)[2:] == (1, 0, 0, 1, 0, 0)               # Q turns on at its least code
    assert table.state(33, t)[2:] == (0, 1, 0, 0, 1, 0)
    assert table.state(5, t)[:2] == (t[5], t[11])
    assert table.state(21, t)[:2] == (t[11], t[5])


def test_routes_at_most_one_and_none_at_code_0_in_normal_mode():
    t = table.square_law()
    for k in range(64):
        for tm, tsel in table.MODES:
            ci, cq, *routes = table.state(k, t, tm, tsel)
            for axis, code, r in ((0, ci, routes[:3]), (1, cq, routes[3:])):
                tested = tm and tsel == axis
                assert r[2] == int(tested)                               # T on the tested axis alone
                assert sum(r) == (1 if tested or code else 0), (k, tm, tsel, axis)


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


# ---- the transconductance at the ports (table.HOLDS, table.MEASURE_GM) on a known transconductor ----

def port_gm(tmp_path, pull_outn, pull_outp, hold_error=None):
    """Run MEASURE_GM on two VCCS of known transconductance: pull_outn (S) draws current out of the
    OUTN node (cop/con are the core's outputs) per volt of IP-IM, as the I+ pair's IP side does;
    pull_outp likewise from OUTP. A 1 pF capacitor from IP to OUTN adds a capacitive current that
    must not count. hold_error offsets the OUTP hold (volts). Returns (g, ngspice's output)."""
    import shutil
    import subprocess

    assert shutil.which("ngspice"), "ngspice is not on this machine"
    lines = table.MEASURE_GM
    if hold_error is not None:
        assert "  alter vhp dc = vp\n" in lines
        lines = lines.replace("  alter vhp dc = vp\n", f"  alter vhp dc = vp + {hold_error}\n")
    out = tmp_path / "g.txt"
    deck = f"""* a known transconductor for the port gm lines
vdd vdd 0 1.8
vb vb 0 0.9
vip ip vb dc 0 ac 0.5
vim im vb dc 0 ac -0.5
rlp vdd cop 500
rln vdd con 500
ibp cop 0 0.8m
ibn con 0 0.8m
gn con 0 ip im {pull_outn}
gp cop 0 ip im {pull_outp}
cf ip con 1p
{table.HOLDS}
.control
set num_threads=1
{lines}
echo "gm $&g" > {out}
.endc
.end
"""
    (tmp_path / "g.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "g.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    text = done.stdout + done.stderr
    if not out.exists():
        return None, text
    return float(out.read_text().split()[1]), text


def test_port_gm_known_pair(tmp_path):
    # a matched pair of 4 mS a side: each side steers gm/2 per volt of IP-IM
    g, text = port_gm(tmp_path, 2e-3, -2e-3)
    assert "rror" not in text
    assert g == pytest.approx(4e-3, rel=1e-4)


def test_port_gm_counts_both_outputs_and_its_sign(tmp_path):
    # unequal sides: a reading of one output alone would give 3 or 1 mS
    g, _ = port_gm(tmp_path, 3e-3, -1e-3)
    assert g == pytest.approx(4e-3, rel=1e-4)
    # drains crossed (the I- pair's way): the sign turns, and pick() refuses a negative gm
    g, _ = port_gm(tmp_path, -2e-3, 2e-3)
    assert g == pytest.approx(-4e-3, rel=1e-4)
    with pytest.raises(ValueError):
        table.pick([g] * 128)


def test_port_gm_refuses_a_hold_off_its_level(tmp_path):
    g, text = port_gm(tmp_path, 2e-3, -2e-3, hold_error=0.01)
    assert g is None and "Error: gm at the ports: the holds draw" in text
