"""meas.powerup against power-up transients with known settling, the slower of phase and gain in
both orders, a silent start, and data that cannot give the figure."""
import math

import pytest

from meas import MeasureError, read_table
from meas import powerup

F, DT = 1e9, 50e-12


def ramp_up(stop, phase_of, gain_db_of, dt=DT, start=0.0):
    """vout = gain(t) vin with a phase lead phase(t) (deg); vin a 1 GHz cosine of 20 mV."""
    rows = []
    for s in range(int(round((stop - start) / dt)) + 1):
        t = start + s * dt
        vin = 0.02 * math.cos(2 * math.pi * F * t + 0.4)
        gain = gain_db_of(t)
        amp = 0.0 if gain is None else 0.02 * 10 ** (gain / 20)
        vout = amp * math.cos(2 * math.pi * F * t + 0.4 + math.radians(phase_of(t)))
        rows.append((t, vout, vin))
    return rows


def test_known_phase_settling():
    # 30 deg decaying with tau 40 ns reaches 1 deg at tau ln 30 = 136 ns; a cycle's figure stands for
    # its middle, so the end of the last cycle off lies within a cycle of that.
    tau = 40e-9
    rows = ramp_up(400e-9, lambda t: 45.0 + 30.0 * math.exp(-t / tau), lambda t: 20.0)
    settled, phase, gain, _ = powerup.settling(rows, F, 20e-9, 1.0, 0.1)
    assert settled == pytest.approx(tau * math.log(30), abs=1.05e-9)
    assert phase == pytest.approx(45.0, abs=0.01) and gain == pytest.approx(20.0, abs=1e-3)


def test_negative_offsets_and_a_lagging_final_phase():
    tau = 40e-9
    rows = ramp_up(400e-9, lambda t: -135.0 - 30.0 * math.exp(-t / tau), lambda t: 20.0 - 2.0 * math.exp(-t / tau))
    settled, phase, gain, _ = powerup.settling(rows, F, 20e-9, 1.0, 0.1)
    # the gain (2 dB to 0.1 dB: tau ln 20) settles before the phase (tau ln 30)
    assert settled == pytest.approx(tau * math.log(30), abs=1.05e-9)
    assert phase == pytest.approx(-135.0, abs=0.01) and gain == pytest.approx(20.0, abs=1e-3)


def test_slower_of_phase_and_gain_in_both_orders():
    fast, slow = 20e-9, 50e-9
    for tau_phase, tau_gain in ((fast, slow), (slow, fast)):
        rows = ramp_up(500e-9, lambda t: 10.0 + 30.0 * math.exp(-t / tau_phase), lambda t: 5.0 + 3.0 * math.exp(-t / tau_gain))
        settled, *_ = powerup.settling(rows, F, 20e-9, 1.0, 0.1)
        assert settled == pytest.approx(slow * math.log(30), abs=1.05e-9)


def test_a_silent_start_is_unsettled():
    rows = ramp_up(300e-9, lambda t: 0.0, lambda t: None if t < 30e-9 else 6.0)
    settled, *_ = powerup.settling(rows, F, 20e-9, 1.0, 0.1)
    assert settled == pytest.approx(30e-9, abs=1e-12)


def test_still_moving_or_too_short_fails():
    # tau 1 us: the last two 20 ns windows differ by far more than a quarter degree
    rows = ramp_up(300e-9, lambda t: 30.0 * math.exp(-t / 1e-6), lambda t: 0.0)
    with pytest.raises(MeasureError):
        powerup.settling(rows, F, 20e-9, 1.0, 0.1)
    # settled only near the end: inside the last two final windows
    rows = ramp_up(300e-9, lambda t: 30.0 if t < 270e-9 else 0.0, lambda t: 0.0)
    with pytest.raises(MeasureError):
        powerup.settling(rows, F, 20e-9, 1.0, 0.1)
    rows = ramp_up(50e-9, lambda t: 0.0, lambda t: 0.0)
    with pytest.raises(MeasureError):
        powerup.settling(rows, F, 20e-9, 1.0, 0.1)
    with pytest.raises(MeasureError):
        powerup.settling(ramp_up(300e-9, lambda t: 0.0, lambda t: 0.0), F, 20.5e-9, 1.0, 0.1)


def test_data_not_from_zero_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        powerup.settling(ramp_up(300e-9, lambda t: 0.0, lambda t: 0.0, start=5e-9), F, 20e-9, 1.0, 0.1)
    silent_input = [(t, vout, 0.0) for t, vout, _ in ramp_up(300e-9, lambda t: 0.0, lambda t: 0.0)]
    with pytest.raises(MeasureError):
        powerup.settling(silent_input, F, 20e-9, 1.0, 0.1)
    path = tmp_path / "powerup.txt"
    path.write_text("time vout vin\n0 0 0.02\n5e-11 x 0.019\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "vout", "vin"])
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["time", "vout", "vin"])
