"""Phase and gain over the 64 states (states bench).

phi(k) is the phase of v(OUTP,OUTN)/v(RFIN) in state k, which asks for k x 5.625 deg. The error
e(k) = phi(k) - k x 5.625, wrapped near its circular mean, less its mean; phase_rms_deg is the RMS
of e. gain_var_rms_db is the RMS of gain_db(k) about its mean, gain_min_db the weakest state.

usage: python3 -m meas.phase [--table] FILE   (--table: each state's row too; FILE: header 'k phase_deg gain_db margin_mv', 64 rows)
"""
import cmath
import math
import sys

from . import MeasureError, emit, main_guard, read_table

STEP_DEG = 5.625
STATES = 64


def wrap(degrees):
    """Into (-180, 180]."""
    value = math.fmod(degrees, 360.0)
    if value > 180.0:
        value -= 360.0
    elif value <= -180.0:
        value += 360.0
    return value


def phase_errors(phases, step=STEP_DEG):
    """e(k) for phases[k] (degrees, any wrapping), mean removed."""
    if len(phases) < 2:
        raise MeasureError("phase error needs at least two states")
    raw = [wrap(phi - k * step) for k, phi in enumerate(phases)]
    centre = math.degrees(cmath.phase(sum(cmath.rect(1.0, math.radians(d)) for d in raw)))
    near = [wrap(d - centre) for d in raw]
    mean = sum(near) / len(near)
    return [e - mean for e in near]


def rms(values):
    if not values:
        raise MeasureError("RMS of nothing")
    return math.sqrt(sum(v * v for v in values) / len(values))


def gain_variation(gains_db):
    mean = sum(gains_db) / len(gains_db)
    return rms([g - mean for g in gains_db])


def figures(rows):
    ks = [int(row[0]) for row in rows]
    if ks != list(range(STATES)):
        raise MeasureError(f"states are not 0..{STATES - 1} in order")
    errors = phase_errors([row[1] for row in rows])
    gains, margins = [row[2] for row in rows], [row[3] for row in rows]
    return {
        "phase_rms_deg": rms(errors),
        "phase_err_max_deg": max(abs(e) for e in errors),
        "gain_var_rms_db": gain_variation(gains),
        "gain_min_db": min(gains),
        "dac_margin_mv": min(margins),
    }


def main():
    table = sys.argv[1:2] == ["--table"]
    if len(sys.argv) != 2 + table:
        raise MeasureError("usage: python3 -m meas.phase [--table] FILE")
    rows = read_table(sys.argv[-1], ["k", "phase_deg", "gain_db", "margin_mv"], STATES)
    found = figures(rows)
    if table:
        print(f"{'state':>5} {'ideal deg':>9} {'phase deg':>9} {'error deg':>9} {'gain dB':>8} {'margin mV':>9}")
        for (k, phi, gain, margin), error in zip(rows, phase_errors([row[1] for row in rows])):
            print(f"{int(k):5d} {k * STEP_DEG:9.3f} {phi:9.3f} {error:9.3f} {gain:8.3f} {margin:9.1f}")
    for name, value in found.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
