"""The measurement code against signals with known answers, worst-picking in both orders, and
missing or garbled inputs."""
import cmath
import math

import pytest

from meas import MeasureError, read_table
from meas import demod, hd3, itest, nf, phase


def write(tmp_path, header, rows, name="data.txt"):
    path = tmp_path / name
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{v:.12g}" for v in row) + "\n" for row in rows))
    return path


# ---- phase -------------------------------------------------------------------------------------

def states(errors, offset=37.0, sign=1, gains=None):
    return [(k, phase.wrap(sign * k * 5.625 + offset + errors[k]), (gains or [0.0] * 64)[k], 100.0) for k in range(64)]


def test_phase_rms_known_error():
    errors = [2.0 if k % 2 else -2.0 for k in range(64)]   # RMS exactly 2 deg, mean 0
    assert phase.figures(states(errors))["phase_rms_deg"] == pytest.approx(2.0, abs=1e-9)


def test_phase_rms_removes_offset_and_wraps_across_180():
    errors = [3.0 * math.sin(2 * math.pi * k / 64) for k in range(64)]   # RMS 3/sqrt(2)
    for offset in (0.0, 179.0, -179.5, 90.0):
        assert phase.figures(states(errors, offset))["phase_rms_deg"] == pytest.approx(3 / math.sqrt(2), abs=1e-9)


def test_phase_rms_mean_error_is_not_counted():
    errors = [1.5] * 64
    assert phase.figures(states(errors))["phase_rms_deg"] == pytest.approx(0.0, abs=1e-9)


def test_phase_reversed_sequence_is_far_off():
    # Q swapped: the phase runs backwards; the error is that of a whole turn spread over the states.
    assert phase.figures(states([0.0] * 64, sign=-1))["phase_rms_deg"] > 50


def test_gain_figures_and_worst_in_both_orders():
    gains = [1.0] * 64
    gains[3], gains[60] = -2.0, 4.0
    result = phase.figures(states([0.0] * 64, gains=gains))
    assert result["gain_min_db"] == -2.0
    mean = sum(gains) / 64
    assert result["gain_var_rms_db"] == pytest.approx(math.sqrt(sum((g - mean) ** 2 for g in gains) / 64))
    reversed_gains = list(reversed(gains))
    assert phase.figures(states([0.0] * 64, gains=reversed_gains))["gain_min_db"] == -2.0


def test_dac_margin_is_least_in_both_orders():
    rows = states([0.0] * 64)
    rows = [(k, p, g, 50.0 + k) for k, p, g, _ in rows]
    assert phase.figures(rows)["dac_margin_mv"] == 50.0
    rows = [(k, p, g, 120.0 - k) for k, p, g, _ in rows]
    assert phase.figures(rows)["dac_margin_mv"] == 120.0 - 63


def test_phase_file_missing_short_and_garbled(tmp_path):
    header = ["k", "phase_deg", "gain_db", "margin_mv"]
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", header, 64)
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, header, states([0.0] * 64)[:63]), header, 64)
    path = write(tmp_path, header, states([0.0] * 64))
    path.write_text(path.read_text().replace("\n5 ", "\n5 nan ", 1))
    with pytest.raises(MeasureError):
        read_table(path, header, 64)
    path.write_text(path.read_text().replace("nan", "x"))
    with pytest.raises(MeasureError):
        read_table(path, header, 64)
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, ["k", "phase", "gain_db", "margin_mv"], states([0.0] * 64)), header, 64)
    rows = states([0.0] * 64)
    rows[5], rows[6] = rows[6], rows[5]
    with pytest.raises(MeasureError):
        phase.figures(rows)


# ---- demodulation and word steps ---------------------------------------------------------------

def transient(words, phase_of, amp_of=lambda w: 0.1, t0=2e-9, word=20e-9, dt=10e-12, f=1e9, power=lambda i: 0.015):
    rows, n = [], int(round((t0 + len(words) * word) / dt)) + 1
    for s in range(n):
        t = s * dt
        i = min(max(int((t - t0) // word), 0), len(words) - 1)
        w = words[i]
        vin = 0.05 * math.cos(2 * math.pi * f * t + 0.3)
        vout = amp_of(w) * math.cos(2 * math.pi * f * t + 0.3 + math.radians(phase_of(w)))
        rows.append((t, vout, vin, power(i)))
    return rows


def test_demod_phase_and_amplitude_known():
    rows = transient([0, 8], lambda w: 10.0 + w * 5.625, amp_of=lambda w: 0.1 if w == 0 else 0.2)
    phases, amps = demod.analyse(rows, [0, 8], 2e-9, 20e-9, 8e-9, 1e9)
    assert phases[0] == pytest.approx(10.0, abs=1e-6) and phases[1] == pytest.approx(55.0, abs=1e-6)
    assert amps[0] == pytest.approx(0.1, rel=1e-6) and amps[1] == pytest.approx(0.2, rel=1e-6)


def test_steps_ok_counts_good_steps_and_catches_reversal():
    words = demod.SEQUENCES["cross"]
    good = transient(words, lambda w: w * 5.625 + 3.0)
    phases, amps = demod.analyse(good, words, 2e-9, 20e-9, 8e-9, 1e9)
    assert demod.steps_ok(words, phases, amps) == len(words) - 1 == 10
    backwards = transient(words, lambda w: -w * 5.625)
    phases, amps = demod.analyse(backwards, words, 2e-9, 20e-9, 8e-9, 1e9)
    assert demod.steps_ok(words, phases, amps) < 8


def test_steps_ok_limits_step_error_and_amplitude():
    words = [0, 1, 2]
    # The step 1 -> 2 moves 5.625 + 6 deg: outside; 0 -> 1 moves 5.625 + 5 deg: inside.
    phases = [0.0, 10.625, 22.25]
    assert demod.steps_ok(words, phases, [1.0, 1.0, 1.0]) == 1
    # A word 4 dB below the mean fails its step even with a right phase.
    assert demod.steps_ok(words, [0.0, 5.625, 11.25], [1.0, 1.0, 10 ** (-4.5 / 20)]) == 1


def settling_transient(taus, words=(0, 1, 2), t0=2e-9, word=20e-9, load=3e-9, dt=10e-12, f=1e9):
    """Word i's phase starts 30 deg off its target at its load edge and decays with taus[i]."""
    rows = []
    for s in range(int(round((t0 + len(words) * word) / dt)) + 1):
        t = s * dt
        i = min(max(int((t - t0) // word), 0), len(words) - 1)
        edge = t0 + i * word + load
        target = words[i] * 5.625
        phi = target + (30.0 * math.exp(-(t - edge) / taus[i]) if t >= edge and i > 0 else (target if i == 0 else (words[i - 1] * 5.625)))
        rows.append((t, 0.1 * math.cos(2 * math.pi * f * t + math.radians(phi)), 0.05 * math.cos(2 * math.pi * f * t), 0.0))
    return rows


def test_settling_known_time_and_worst_in_both_orders():
    # 30 deg decaying to 1 deg takes tau ln 30; a one-cycle window adds up to one cycle.
    for taus in ((1e-9, 0.5e-9, 2e-9), (1e-9, 2e-9, 0.5e-9)):
        rows = settling_transient(taus)
        phases, _ = demod.analyse(rows, [0, 1, 2], 2e-9, 20e-9, 8e-9, 1e9)
        found = demod.settling(rows, [0, 1, 2], phases, 2e-9, 20e-9, 1e9, 3e-9, 1.0)
        assert 2e-9 * math.log(30) <= found <= 2e-9 * math.log(30) + 1.2e-9


def test_word_power_is_largest_in_both_orders():
    words = [0, 1, 2]
    rows = transient(words, lambda w: 0.0, power=lambda i: [0.010, 0.020, 0.012][i])
    assert demod.word_power(rows, 3, 2e-9, 20e-9) == pytest.approx(0.020, rel=1e-3)
    rows = transient(words, lambda w: 0.0, power=lambda i: [0.020, 0.010, 0.012][i])
    assert demod.word_power(rows, 3, 2e-9, 20e-9) == pytest.approx(0.020, rel=1e-3)


def test_demod_refuses_short_or_uneven_data():
    rows = transient([0, 1], lambda w: 0.0)
    with pytest.raises(MeasureError):
        demod.analyse(rows[: len(rows) // 2], [0, 1], 2e-9, 20e-9, 8e-9, 1e9)
    uneven = rows[:1000] + rows[1001:]
    with pytest.raises(MeasureError):
        demod.tone([r[0] for r in uneven], [r[1] for r in uneven], 1e9, 5e-9, 13e-9)
    with pytest.raises(MeasureError):
        demod.tone([r[0] for r in rows], [r[1] for r in rows], 1e9, 5e-9, 12.5e-9)
    with pytest.raises(MeasureError):
        demod.words_of("0,99")
    shuffled = rows[:500] + rows[501:1000] + [rows[500]] + rows[1000:]
    with pytest.raises(MeasureError):
        demod.analyse(shuffled, [0, 1], 2e-9, 20e-9, 8e-9, 1e9)


# ---- HD3 ---------------------------------------------------------------------------------------

def distorted(h3_db, h2_db=-20.0, dt=10e-12, f=1e9, n=3000):
    a1, a3, a2 = 0.1, 0.1 * 10 ** (h3_db / 20), 0.1 * 10 ** (h2_db / 20)
    return [(s * dt, a1 * math.sin(2 * math.pi * f * s * dt) + a2 * math.cos(4 * math.pi * f * s * dt)
             + a3 * math.sin(6 * math.pi * f * s * dt + 1.0)) for s in range(n)]


def test_hd3_known_and_not_hd2():
    value, swing = hd3.hd3(distorted(-46.0), 1e9, 5e-9, 20)
    assert value == pytest.approx(-46.0, abs=0.01)
    assert swing == pytest.approx(0.2, rel=1e-4)
    value, _ = hd3.hd3(distorted(-60.0, h2_db=-10.0), 1e9, 5e-9, 20)
    assert value == pytest.approx(-60.0, abs=0.01)


def test_hd3_refuses_short_data_and_fractional_cycles():
    with pytest.raises(MeasureError):
        hd3.hd3(distorted(-46.0, n=1000), 1e9, 5e-9, 20)
    with pytest.raises(MeasureError):
        hd3.hd3(distorted(-46.0), 1.1e9, 5e-9, 20.5)


# ---- NF ----------------------------------------------------------------------------------------

def test_nf_known_values():
    k = nf.BOLTZMANN
    assert nf.nf_db(4 * k * 290 * 50, 16.85) == pytest.approx(0.0, abs=1e-6)      # source alone at 290 K
    assert nf.nf_db(8 * k * 290 * 50, 16.85) == pytest.approx(10 * math.log10(2), abs=1e-6)
    # At 85 C the source's own noise is larger and is taken out before referring to 290 K.
    assert nf.nf_db(4 * k * 358.15 * 50 + 4 * k * 290 * 50 * 9, 85) == pytest.approx(10.0, abs=1e-6)


def test_nf_worst_in_both_orders():
    k = nf.BOLTZMANN
    low, high = 4 * k * 300.15 * 50 * 5, 4 * k * 300.15 * 50 * 20
    assert nf.worst([(0, low), (8, high)], 27)[0] == 8
    assert nf.worst([(8, low), (0, high)], 27)[0] == 0


def test_nf_refuses_garbled_values(tmp_path):
    with pytest.raises(MeasureError):
        nf.nf_db(0.0, 27)
    with pytest.raises(MeasureError):
        nf.nf_db(1e-30, 27)   # below the source's own noise
    path = tmp_path / "noise.txt"
    path.write_text("state vn2\n0 1e-17\n8\n")
    with pytest.raises(MeasureError):
        read_table(path, ["state", "vn2"])


# ---- ITEST -------------------------------------------------------------------------------------

def itest_rows(scale=1.0, leak=0.0, worst_row=None):
    rows = []
    lsb = 12.6e-6
    for axis in (0, 1):
        for j, code in enumerate([127, 126, 122, 116, 108, 99, 88, 76, 64, 51, 39, 28, 19, 11, 5, 1, 0]):
            tail = code * lsb
            other = 0.8e-3
            reading = tail * (scale if (axis, j) == worst_row else 1.0) + (leak if code == 0 else 0.0)
            rows.append((axis, j, code, -(other + tail), -other, -reading))
    return rows


def test_itest_exact_and_one_percent():
    assert max(e for _, _, e in itest.errors(itest_rows())) == pytest.approx(0.0, abs=1e-9)
    found = itest.errors(itest_rows(scale=1.01, worst_row=(1, 5)))
    assert max(e for _, _, e in found) == pytest.approx(1.0, rel=1e-6)
    found = itest.errors(itest_rows(scale=0.98, worst_row=(0, 2)))
    assert max(e for _, _, e in found) == pytest.approx(2.0, rel=1e-6)


def test_itest_code_zero_in_lsb_percent():
    found = itest.errors(itest_rows(leak=0.5 * 12.6e-6))
    assert max(e for _, _, e in found) == pytest.approx(50.0, rel=1e-6)


def test_itest_sign_error_is_caught():
    rows = [(a, j, c, t, n, -r) for a, j, c, n, t, r in itest_rows()]   # normal and test swapped, reading sign flipped
    with pytest.raises(MeasureError):
        itest.errors(rows)
