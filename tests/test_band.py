"""meas.band: the 64-state figures at each frequency of the band and their worst, against rows with
known answers; the worst in both orders of frequency; missing, short and garbled files."""
import math

import pytest

from meas import MeasureError, band
from meas.phase import wrap

HEADER = ["k", "freq_hz", "phase_deg", "gain_db"]
FREQS = [0.9e9, 1.0e9, 1.1e9]


def rows_of(errors, gains, delay=0.25e-9, offset=37.0, freqs=FREQS):
    """errors[i][k], gains[i][k] at freqs[i]; the mean phase falls as -360 f delay."""
    return [(k, f, wrap(offset - 360 * f * delay + k * 5.625 + errors[i][k]), gains[i][k])
            for k in range(64) for i, f in enumerate(freqs)]


def alternating(size):
    return [size if k % 2 else -size for k in range(64)]


def write(tmp_path, rows, name="band.txt"):
    path = tmp_path / name
    path.write_text(" ".join(HEADER) + "\n" + "".join(" ".join(f"{v:.12g}" for v in row) + "\n" for row in rows))
    return path


def test_known_rms_and_worst_in_both_orders():
    # RMS phase error 0.5, 2.0, 1.0 deg and RMS gain variation 0.3, 0.1, 0.2 dB at the three frequencies
    for order in (1, -1):
        sizes = [0.5, 2.0, 1.0][::order]
        spreads = [0.3, 0.1, 0.2][::order]
        rows = rows_of([alternating(s) for s in sizes], [[10 + g for g in alternating(s)] for s in spreads])
        found = band.figures(rows)
        assert found["phase_rms_max_deg"] == pytest.approx(2.0, abs=1e-6)
        assert found["gain_var_rms_max_db"] == pytest.approx(0.3, abs=1e-9)
        assert found["gain_min_db"] == pytest.approx(9.7, abs=1e-9)
        table = band.per_frequency(rows)
        assert [round(entry[1], 6) for entry in table] == sizes


def test_each_frequency_has_its_own_offset():
    # The mean phase moves 72 deg across the band; with one offset for all it would count as error.
    rows = rows_of([[0.0] * 64] * 3, [[0.0] * 64] * 3, delay=1e-9)
    assert band.figures(rows)["phase_rms_max_deg"] == pytest.approx(0.0, abs=1e-6)


def test_group_delay_known_sign_and_size():
    for delay in (0.25e-9, 0.6e-9, -0.1e-9):
        rows = rows_of([[0.0] * 64] * 3, [[0.0] * 64] * 3, delay=delay, offset=179.0)
        assert band.figures(rows)["group_delay_ns"] == pytest.approx(delay * 1e9, abs=1e-6)
    # 21 points, unwrapped across +-180 (2.5 ns turns the phase 180 deg over the band)
    freqs = [0.9e9 + i * 10e6 for i in range(21)]
    rows = rows_of([[0.0] * 64] * 21, [[0.0] * 64] * 21, delay=2.5e-9, freqs=freqs)
    assert band.figures(rows)["group_delay_ns"] == pytest.approx(2.5, abs=1e-6)


def test_weakest_gain_in_both_orders():
    gains = [[5.0] * 64 for _ in FREQS]
    gains[0][3], gains[2][60] = 1.0, 2.0
    assert band.figures(rows_of([[0.0] * 64] * 3, gains))["gain_min_db"] == 1.0
    gains[0][3], gains[2][60] = 2.0, 1.0
    assert band.figures(rows_of([[0.0] * 64] * 3, gains))["gain_min_db"] == 1.0


def test_a_swapped_sequence_is_far_off():
    rows = [(k, f, wrap(-k * 5.625 - 360 * f * 0.2e-9), 0.0) for k in range(64) for f in FREQS]
    assert band.figures(rows)["phase_rms_max_deg"] > 50


def test_missing_short_and_garbled_files_fail(tmp_path):
    good = rows_of([[0.0] * 64] * 3, [[0.0] * 64] * 3)
    with pytest.raises(MeasureError):
        band.read(tmp_path / "absent.txt")
    path = write(tmp_path, good)
    assert band.figures(band.read(path))["phase_rms_max_deg"] == pytest.approx(0.0, abs=1e-4)
    path.write_text(path.read_text().replace("\n5 ", "\n5 nan ", 1))
    with pytest.raises(MeasureError):
        band.read(path)
    path.write_text(path.read_text().replace("nan", "x"))
    with pytest.raises(MeasureError):
        band.read(path)
    with pytest.raises(MeasureError):       # a state short of one frequency
        band.figures(band.read(write(tmp_path, good[:-1])))
    with pytest.raises(MeasureError):       # a whole state missing
        band.figures(band.read(write(tmp_path, good[3:])))
    swapped = list(good)
    swapped[3:6], swapped[6:9] = good[6:9], good[3:6]
    with pytest.raises(MeasureError):       # states out of order
        band.figures(swapped)
    moved = list(good)
    moved[4] = (moved[4][0], 1.05e9, moved[4][2], moved[4][3])
    with pytest.raises(MeasureError):       # a state at other frequencies
        band.figures(moved)
    with pytest.raises(MeasureError):       # one frequency is no band
        band.figures([row for row in good if row[1] == 1.0e9])
