"""Phase and gain of the 64 states across the band (band bench).

At each frequency f of the run, phi(k, f) is the phase of v(OUTP,OUTN)/v(RFIN) in state k, which asks
for k x 5.625 deg. The 64-state figures are taken at each frequency as the states bench takes them at
1 GHz (meas.phase): the RMS phase error about that frequency's own mean offset, and the RMS of the
gain about that frequency's mean. The band's figures are the worst over its frequencies:
  phase_rms_max_deg     the largest RMS phase error
  gain_var_rms_max_db   the largest RMS gain variation
  gain_min_db           the weakest gain of any state at any frequency
  group_delay_ns        -d(phase)/d(omega) averaged over the states: each state's phase
                        (unwrapped across the band) fitted by a least-squares line against f

usage: python3 -m meas.band FILE [--table]   (--table: each frequency's figures too)
FILE: header 'k freq_hz phase_deg gain_db'; for each state k = 0..63 in order, the same frequencies
in rising order.
"""
import argparse
import math

from . import MeasureError, emit, main_guard, read_table
from .phase import STATES, STEP_DEG, gain_variation, phase_errors, rms, wrap


def grid(rows):
    """(frequencies, {frequency index: ([phase of state k], [gain of state k])}) from the rows;
    every state must hold the same rising frequencies, the states 0..63 in order."""
    if len(rows) % STATES:
        raise MeasureError(f"{len(rows)} rows is not a whole number of frequencies for {STATES} states")
    count = len(rows) // STATES
    if count < 2:
        raise MeasureError("the band needs at least two frequencies")
    freqs = [row[1] for row in rows[:count]]
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise MeasureError("the frequencies of state 0 are not positive and rising")
    phases = [[0.0] * STATES for _ in range(count)]
    gains = [[0.0] * STATES for _ in range(count)]
    for index, (k, freq, phi, gain) in enumerate(rows):
        state, point = divmod(index, count)
        if int(k) != k or int(k) != state:
            raise MeasureError(f"row {index + 2}: state {k:g} where state {state} was due")
        if not math.isclose(freq, freqs[point], rel_tol=1e-6):
            raise MeasureError(f"row {index + 2}: state {state} at {freq:g} Hz, not {freqs[point]:g} Hz")
        phases[point][state], gains[point][state] = phi, gain
    return freqs, phases, gains


def slope(freqs, phases):
    """The least-squares slope of phases (deg, unwrapped here across the band) against freqs, deg/Hz."""
    unwrapped = [phases[0]]
    for value in phases[1:]:
        unwrapped.append(unwrapped[-1] + wrap(value - unwrapped[-1]))
    n = len(freqs)
    fbar, pbar = sum(freqs) / n, sum(unwrapped) / n
    return sum((f - fbar) * (p - pbar) for f, p in zip(freqs, unwrapped)) / sum((f - fbar) ** 2 for f in freqs)


def group_delay(freqs, phases):
    """-d(phase)/d(omega) in s, averaged over the states: the mean of each state's phase slope across
    the band (phases[i][k] at freqs[i]), over -360."""
    slopes = [slope(freqs, [phases[i][k] for i in range(len(freqs))]) for k in range(STATES)]
    return -sum(slopes) / len(slopes) / 360.0


def per_frequency(rows):
    """[(f, phase_rms_deg, gain_var_rms_db, gain_min_db)] a frequency, rising."""
    freqs, phases, gains = grid(rows)
    return [(f, rms(phase_errors(p)), gain_variation(g), min(g)) for f, p, g in zip(freqs, phases, gains)]


def figures(rows):
    table = per_frequency(rows)
    freqs, phases, _ = grid(rows)
    return {
        "phase_rms_max_deg": max(entry[1] for entry in table),
        "gain_var_rms_max_db": max(entry[2] for entry in table),
        "gain_min_db": min(entry[3] for entry in table),
        "group_delay_ns": group_delay(freqs, phases) * 1e9,
    }


def read(path):
    return read_table(path, ["k", "freq_hz", "phase_deg", "gain_db"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args()
    rows = read(args.file)
    found = figures(rows)
    if args.table:
        print(f"{'f MHz':>7} {'phase rms deg':>13} {'gain var dB':>11} {'gain min dB':>11}")
        for f, phase_rms, gain_var, gain_min in per_frequency(rows):
            print(f"{f / 1e6:7.1f} {phase_rms:13.3f} {gain_var:11.3f} {gain_min:11.3f}")
    for name, value in found.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
