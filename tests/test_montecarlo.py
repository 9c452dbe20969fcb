"""meas.montecarlo against a values.csv with known statistics, the worst in both orders, and
missing or garbled inputs."""
import math

import pytest

from meas import MeasureError, montecarlo

HEADER = "row,where,value,unit,netlist\n"


def values_csv(tmp_path, rows, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text(header + "".join(",".join(str(field) for field in row) + "\n" for row in rows))
    return path


def sample_rows(name, corner, values, unit="deg"):
    return [(name, f"{corner} sample {n}", value, unit, "schematic") for n, value in enumerate(values, 1)]


def test_known_mean_sigma_and_worst(tmp_path):
    # 1, 2, 3, 4: mean 2.5, sample sigma sqrt(5/3); a nominal row and another row are left alone.
    rows = [("phase_rms", "tt", 9.0, "deg", "schematic")] + sample_rows("mc", "tt", [1.0, 2.0, 3.0, 4.0])
    rows += sample_rows("other", "tt", [50.0, 60.0, 70.0, 80.0], unit="dB")
    found, unit, netlist = montecarlo.samples_of(montecarlo.read_values(values_csv(tmp_path, rows)), "mc", "tt", 4)
    mean, sigma, worst = montecarlo.statistics_of(found)
    assert mean == pytest.approx(2.5, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(5 / 3), abs=1e-12)
    assert worst == (4, 4.0)
    assert (unit, netlist) == ("deg", "schematic")


def test_sigma_scales_and_ignores_offset():
    base = [(n, v) for n, v in enumerate([0.5, 0.7, 0.6, 0.9, 0.8], 1)]
    _, sigma, _ = montecarlo.statistics_of(base)
    _, doubled, _ = montecarlo.statistics_of([(n, 2 * v) for n, v in base])
    _, shifted, _ = montecarlo.statistics_of([(n, v + 3.0) for n, v in base])
    assert doubled == pytest.approx(2 * sigma, rel=1e-12)
    assert shifted == pytest.approx(sigma, rel=1e-12)


def test_worst_is_largest_in_both_orders():
    values = [0.3, 1.7, 0.9, 0.2]
    assert montecarlo.statistics_of(list(enumerate(values, 1)))[2] == (2, 1.7)
    assert montecarlo.statistics_of(list(enumerate(reversed(values), 1)))[2] == (3, 1.7)


def test_samples_at_another_corner_fail(tmp_path):
    rows = sample_rows("mc", "ss_cold", [1.0, 2.0])
    with pytest.raises(MeasureError):
        montecarlo.samples_of(montecarlo.read_values(values_csv(tmp_path, rows)), "mc", "tt", 2)


def test_missing_duplicate_and_extra_samples_fail(tmp_path):
    rows = sample_rows("mc", "tt", [1.0, 2.0, 3.0])
    parsed = montecarlo.read_values(values_csv(tmp_path, rows))
    with pytest.raises(MeasureError):
        montecarlo.samples_of(parsed, "mc", "tt", 4)          # sample 4 missing
    with pytest.raises(MeasureError):
        montecarlo.samples_of(parsed, "mc", "tt", 2)          # sample 3 extra
    with pytest.raises(MeasureError):
        montecarlo.samples_of(parsed, "absent", "tt", 3)      # no such row
    twice = montecarlo.read_values(values_csv(tmp_path, rows + rows[:1]))
    with pytest.raises(MeasureError):
        montecarlo.samples_of(twice, "mc", "tt", 3)


def test_garbled_values_fail(tmp_path):
    for bad in ("x", "nan", "inf", ""):
        rows = sample_rows("mc", "tt", [1.0, bad, 3.0])
        with pytest.raises(MeasureError):
            montecarlo.samples_of(montecarlo.read_values(values_csv(tmp_path, rows)), "mc", "tt", 3)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        montecarlo.read_values(tmp_path / "absent.csv")
    with pytest.raises(MeasureError):
        montecarlo.read_values(values_csv(tmp_path, sample_rows("mc", "tt", [1.0]), header="row,where,value\n"))
    with pytest.raises(MeasureError):
        montecarlo.read_values(values_csv(tmp_path, [("mc", "tt sample 1", 1.0, "deg")]))
    with pytest.raises(MeasureError):
        montecarlo.read_values(values_csv(tmp_path, [], header=""))
    rows = sample_rows("mc", "tt", [1.0, 2.0]) + [("mc", "tt sample 3", 1.0, "dB", "schematic")]
    with pytest.raises(MeasureError):
        montecarlo.samples_of(montecarlo.read_values(values_csv(tmp_path, rows)), "mc", "tt", 3)


def test_one_sample_has_no_sigma():
    with pytest.raises(MeasureError):
        montecarlo.statistics_of([(1, 1.0)])
