"""Settling of the output's phase and gain after power-up (powerup bench).

The supplies, IREF and the decoder's pins ramp up from 0 at t = 0 while the RF source runs. Over
each RF cycle k (from k/f to (k+1)/f, uniform samples) the phase is arg(X_out / X_in) and the gain
20 log10 |X_out / X_in|, X the complex amplitude at f (meas.demod.tone). The final phase and gain
are those of the last final_ns taken as one window. settle_ns is the end of the last cycle whose
phase lies more than settle_deg, or whose gain more than settle_db, from the final (a cycle with no
output counts as unsettled), measured from t = 0. The run must show that the final is final: the
settling must end before the last two final windows, and the final window and the one before it
must agree to a quarter of each tolerance; otherwise the data cannot give the figure.

usage: python3 -m meas.powerup FILE [--freq 1e9] [--final-ns 100] [--settle-deg 1] [--settle-db 0.1] [--table]
FILE: header 'time vout vin', uniformly spaced samples (ngspice linearize), SI units, from t = 0.
"""
import argparse
import cmath
import math

from . import MeasureError, emit, main_guard, read_table
from .demod import sample_times, tone
from .phase import wrap


def response(times, vout, vin, freq, start, stop):
    """(phase deg, gain dB) of vout against vin over [start, stop); None if the output is silent."""
    out, ref = tone(times, vout, freq, start, stop), tone(times, vin, freq, start, stop)
    if abs(ref) == 0:
        raise MeasureError(f"no input signal in {start:.4g}..{stop:.4g} s")
    if abs(out) == 0:
        return None
    ratio = out / ref
    return math.degrees(cmath.phase(ratio)), 20 * math.log10(abs(ratio))


def settling(rows, freq, final, tol_deg, tol_db):
    """(settle time s, final phase deg, final gain dB, [(cycle end s, phase, gain) or (end, None)])."""
    times, vout, vin = sample_times(rows), [row[1] for row in rows], [row[2] for row in rows]
    cycle = 1 / freq
    if times[0] > 1e-15:
        raise MeasureError(f"the data start at {times[0]:.4g} s, not at the ramp's start (0)")
    cycles = int(math.floor(times[-1] * freq + 1e-6))
    end = cycles * cycle
    whole = round(final * freq)
    if abs(final * freq - whole) > 1e-6 or whole < 1:
        raise MeasureError("the final window must hold a whole number of cycles")
    if end < 3 * final:
        raise MeasureError(f"the run ({end:.4g} s) is shorter than three final windows")
    last = response(times, vout, vin, freq, end - final, end)
    before = response(times, vout, vin, freq, end - 2 * final, end - final)
    if last is None or before is None:
        raise MeasureError("no output at the end of the run")
    if abs(wrap(last[0] - before[0])) > tol_deg / 4 or abs(last[1] - before[1]) > tol_db / 4:
        raise MeasureError(f"still moving at the end: {wrap(last[0] - before[0]):+.3g} deg and"
                           f" {last[1] - before[1]:+.3g} dB over the last {final * 1e9:g} ns")
    track, settled = [], 0.0
    for k in range(cycles):
        found = response(times, vout, vin, freq, k * cycle, (k + 1) * cycle)
        track.append(((k + 1) * cycle,) + (found if found else (None,)))
        if found is None or abs(wrap(found[0] - last[0])) > tol_deg or abs(found[1] - last[1]) > tol_db:
            settled = (k + 1) * cycle
    if settled > end - 2 * final + 1e-15:
        raise MeasureError(f"not settled within the run: off until {settled:.4g} s of {end:.4g} s")
    return settled, last[0], last[1], track


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--final-ns", type=float, default=100.0)
    parser.add_argument("--settle-deg", type=float, default=1.0)
    parser.add_argument("--settle-db", type=float, default=0.1)
    parser.add_argument("--table", action="store_true", help="phase and gain against final every 50 cycles")
    args = parser.parse_args()
    rows = read_table(args.file, ["time", "vout", "vin"])
    settled, phase, gain, track = settling(rows, args.freq, args.final_ns * 1e-9, args.settle_deg, args.settle_db)
    if args.table:
        print(f"final: phase {phase:.3f} deg, gain {gain:.3f} dB")
        print(f"{'t ns':>7} {'dphase deg':>10} {'dgain dB':>9}")
        for entry in track[49::50]:
            if entry[1] is None:
                print(f"{entry[0] * 1e9:7.0f} {'silent':>10}")
            else:
                print(f"{entry[0] * 1e9:7.0f} {wrap(entry[1] - phase):10.3f} {entry[2] - gain:9.3f}")
    emit("settle_ns", settled * 1e9)


if __name__ == "__main__":
    main_guard(main)
