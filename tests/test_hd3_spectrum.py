"""meas.hd3.spectrum: each harmonic's level against the fundamental, for the datasheet's plot."""
import math

import pytest

from meas import MeasureError, hd3


def signal(levels_db, dt=5e-12, f=1e9, n=4000):
    """0.1 V at f and 0.1 x 10^(dBc/20) at each harmonic n of levels_db {n: dBc}, with phases."""
    rows = []
    for s in range(n):
        t = s * dt
        v = 0.1 * math.sin(2 * math.pi * f * t)
        for harmonic, level in levels_db.items():
            v += 0.1 * 10 ** (level / 20) * math.cos(2 * math.pi * harmonic * f * t + 0.7 * harmonic)
        rows.append((t, v))
    return rows


def test_known_levels_each_at_its_harmonic():
    levels = {2: -62.0, 3: -48.0, 5: -70.0}
    found = dict(hd3.spectrum(signal(levels), 1e9, 5e-9, 10, harmonics=7))
    assert sorted(found) == [2, 3, 4, 5, 6, 7]
    for harmonic, level in levels.items():
        assert found[harmonic] == pytest.approx(level, abs=0.01)
    assert found[4] < -150 and found[6] < -150 and found[7] < -150
    # and the other way round: the third below the second
    found = dict(hd3.spectrum(signal({2: -48.0, 3: -62.0}), 1e9, 5e-9, 10, harmonics=3))
    assert found[2] == pytest.approx(-48.0, abs=0.01) and found[3] == pytest.approx(-62.0, abs=0.01)


def test_the_third_agrees_with_hd3():
    rows = signal({3: -53.0, 2: -40.0})
    assert dict(hd3.spectrum(rows, 1e9, 5e-9, 10))[3] == pytest.approx(hd3.hd3(rows, 1e9, 5e-9, 10)[0], abs=1e-9)


def test_refuses_short_data_aliased_harmonics_and_fractional_cycles():
    with pytest.raises(MeasureError):
        hd3.spectrum(signal({3: -50.0}, n=2000), 1e9, 5e-9, 10)
    with pytest.raises(MeasureError):      # 100 GHz is the Nyquist frequency of 5 ps samples
        hd3.spectrum(signal({3: -50.0}), 1e9, 5e-9, 10, harmonics=100)
    with pytest.raises(MeasureError):
        hd3.spectrum(signal({3: -50.0}), 1e9, 5e-9, 10.5)
    with pytest.raises(MeasureError):
        hd3.spectrum(signal({3: -50.0}), 1e9, 5e-9, 10, harmonics=1)


def test_a_drift_reads_as_its_floor_at_every_harmonic():
    # 0.1 V at f and a ramp of 1 mV across the 10-cycle window, nothing else: the spectrum reads the
    # ramp alone, 1 mV / (pi n 10) against 0.1 V, and drift_floor gives the same from the fitted line
    dt, start = 5e-12, 5e-9
    rows = [(s * dt, 0.1 * math.sin(2 * math.pi * 1e9 * s * dt) + 1e-3 * (s * dt - start) / 10e-9) for s in range(4000)]
    read = dict(hd3.spectrum(rows, 1e9, start, 10, harmonics=9))
    floor = dict(hd3.drift_floor(rows, 1e9, start, 10, harmonics=9))
    for n in range(2, 10):
        expected = 20 * math.log10(1e-3 / (math.pi * n * 10) / 0.1)
        assert floor[n] == pytest.approx(expected, abs=0.01)
        assert read[n] == pytest.approx(expected, abs=0.05)
    # no drift, no floor; a falling drift reads as a rising one; a 2 mV drift 6 dB higher
    assert dict(hd3.drift_floor(signal({3: -50.0}), 1e9, 5e-9, 10))[3] < -150
    falling = [(t, 0.2 * math.sin(2 * math.pi * 1e9 * t) - v) for t, v in rows]
    assert dict(hd3.drift_floor(falling, 1e9, start, 10))[4] == pytest.approx(floor[4], abs=0.01)
    doubled = [(t, 0.1 * math.sin(2 * math.pi * 1e9 * t) + 2e-3 * (t - start) / 10e-9) for t, _ in rows]
    assert dict(hd3.drift_floor(doubled, 1e9, start, 10))[4] == pytest.approx(floor[4] + 6.02, abs=0.01)
    with pytest.raises(MeasureError):
        hd3.drift_floor(rows[:2000], 1e9, start, 10)


def write_state(folder, k, level):
    lines = ["time vout"] + [f"{t:.6e} {v:.9e}" for t, v in signal({3: level})]
    (folder / f"hd3_{k}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("levels", [(-62.0, -48.0, -55.0), (-48.0, -62.0, -55.0)])
def test_the_states_worst_hd3_in_either_order(tmp_path, levels):
    states = [0, 4, 8]
    for k, level in zip(states, levels):
        write_state(tmp_path, k, level)
    table = hd3.over_states(tmp_path, states, 1e9, 2e-9, 10)
    assert [round(v, 2) for _, v, _ in table] == list(levels)
    assert table[0][2] == pytest.approx(0.2, rel=1e-3)        # 0.1 V peak: 0.2 Vpp
    k, value = hd3.worst(table)
    assert (k, round(value, 2)) == (states[levels.index(-48.0)], -48.0)


def test_a_missing_state_fails(tmp_path):
    write_state(tmp_path, 0, -60.0)
    with pytest.raises(MeasureError):
        hd3.over_states(tmp_path, [0, 4], 1e9, 2e-9, 10)
    with pytest.raises(MeasureError):
        hd3.worst([])


def test_the_states_table_file(tmp_path):
    for k in (0, 4):
        write_state(tmp_path, k, -60.0 - k)
    import sys
    argv = sys.argv
    sys.argv = ["hd3", str(tmp_path), "--states", "0,4", "--from-ns", "2", "--cycles", "10"]
    try:
        hd3.main()
    finally:
        sys.argv = argv
    lines = (tmp_path / "hd3_states.csv").read_text().split("\n")
    assert lines[0] == "k,hd3_dbc,out_vppd_mv"
    k, value, swing = lines[1].split(",")
    assert (k, float(value)) == ("0", -60.0) and float(swing) == pytest.approx(200.0, rel=1e-3)   # 0.1 V peak
