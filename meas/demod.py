"""Word steps of the whole circuit with its decoder acting (sweep and cross benches).

Each word's output phase comes from I/Q demodulation of whole RF cycles in the last window_ns of
its word time: X = sum v(t) exp(-j 2 pi f t) over uniformly spaced samples, for the differential
output and for RFIN; the word's phase is arg(X_out / X_in), its amplitude 2|X_out|/N. A step from
word a to word b is good when its phase moved by the ideal (b - a) x 5.625 deg (wrapped) within
5.625 deg, and the new word's amplitude lies within 3 dB of the mean of all words. steps_ok counts
the good steps. power_mw is the largest mean supply power over one word's time. settle_ns is the
longest settling over the steps: from the clock edge that loads a word (load_ns after the word is
applied) to the start of the last one-cycle window whose phase lies more than settle_deg from the
word's final phase (its last window_ns), plus that window's length.

usage: python3 -m meas.demod FILE --words sweep|cross|LIST --t0-ns T0 [--word-ns 20] [--window-ns 8]
       [--freq 1e9] [--power] [--load-ns 3] [--settle-deg 1]
FILE: header 'time vout vin psup', uniformly spaced samples (ngspice linearize), SI units.
"""
import argparse
import bisect
import cmath
import math

from . import MeasureError, emit, main_guard, read_table
from .phase import STEP_DEG, wrap

# the benches' word sequences (scripts/words.py writes their stimulus): every word in order, and
# the crossings: each quadrant's edges, and the turn-ons of an axis from code 0 at its least code
# (0 to 1, 32 to 33), where the axis's route comes on (design review C1, E5)
SEQUENCES = {"sweep": list(range(64)) + [0], "cross": [0, 1, 15, 16, 31, 32, 33, 47, 48, 63, 0]}
AMPLITUDE_DB = 3.0


def tone(times, values, freq, start, stop):
    """Complex amplitude at freq over [start, stop): whole cycles of uniform samples.
    times must rise (ngspice's linearized data do); the window is found by bisection."""
    low, high = bisect.bisect_left(times, start - 1e-15), bisect.bisect_left(times, stop - 1e-15)
    chosen = list(zip(times[low:high], values[low:high]))
    if len(chosen) < 8:
        raise MeasureError(f"only {len(chosen)} samples in the window {start:.4g}..{stop:.4g} s")
    steps = {round((b[0] - a[0]) * 1e15) for a, b in zip(chosen, chosen[1:])}
    if max(steps) - min(steps) > 1:
        raise MeasureError("the samples are not uniformly spaced: linearize the data first")
    cycles = (stop - start) * freq
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:g} cycles, not a whole number")
    total = sum(v * cmath.exp(-2j * math.pi * freq * t) for t, v in chosen)
    return 2 * total / len(chosen)


def sample_times(rows):
    """The first column, which must rise (tone finds its windows by bisection)."""
    times = [row[0] for row in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("the sample times do not rise")
    return times


def words_of(text):
    if text in SEQUENCES:
        return SEQUENCES[text]
    try:
        words = [int(word) for word in text.split(",")]
    except ValueError:
        raise MeasureError(f"--words: {text!r} is neither a sequence name nor a list") from None
    if len(words) < 2 or not all(0 <= w < 64 for w in words):
        raise MeasureError("--words needs at least two words of 0..63")
    return words


def analyse(rows, words, t0, word_time, window, freq):
    times, vout, vin = sample_times(rows), [row[1] for row in rows], [row[2] for row in rows]
    end = t0 + len(words) * word_time
    if times[-1] < end - 1e-12:
        raise MeasureError(f"the data end at {times[-1]:.4g} s, before the last word's end {end:.4g} s")
    phases, amplitudes = [], []
    for i in range(len(words)):
        stop = t0 + (i + 1) * word_time
        out = tone(times, vout, freq, stop - window, stop)
        ref = tone(times, vin, freq, stop - window, stop)
        if abs(ref) == 0 or abs(out) == 0:
            raise MeasureError(f"word {i}: no signal")
        phases.append(math.degrees(cmath.phase(out / ref)))
        amplitudes.append(abs(out))
    return phases, amplitudes


def steps_ok(words, phases, amplitudes):
    if not len(words) == len(phases) == len(amplitudes) or len(words) < 2:
        raise MeasureError("words, phases and amplitudes differ in length")
    mean = sum(amplitudes) / len(amplitudes)
    good = 0
    for i in range(1, len(words)):
        ideal = wrap((words[i] - words[i - 1]) * STEP_DEG)
        moved = wrap(phases[i] - phases[i - 1])
        level = 20 * math.log10(amplitudes[i] / mean)
        good += abs(wrap(moved - ideal)) <= STEP_DEG and abs(level) <= AMPLITUDE_DB
    return good


def settling(rows, words, phases, t0, word_time, freq, load, tolerance, step=0.1e-9):
    """The longest settling time, in s, over words 1.. (word 0 starts from reset)."""
    return max(settle_times(rows, words, phases, t0, word_time, freq, load, tolerance, step))


def settle_times(rows, words, phases, t0, word_time, freq, load, tolerance, step=0.1e-9):
    """Each word's settling time, in s, for words 1.. (word 0 starts from reset)."""
    if len(words) < 2:
        raise MeasureError("settling needs at least two words")
    times, vout, vin = sample_times(rows), [row[1] for row in rows], [row[2] for row in rows]
    cycle = 1 / freq
    each = []
    for i in range(1, len(words)):
        edge, end = t0 + i * word_time + load, t0 + (i + 1) * word_time
        settled = edge
        start = edge
        while start + cycle <= end + 1e-15:
            out = tone(times, vout, freq, start, start + cycle)
            ref = tone(times, vin, freq, start, start + cycle)
            if abs(out) == 0 or abs(ref) == 0 or abs(wrap(math.degrees(cmath.phase(out / ref)) - phases[i])) > tolerance:
                settled = start + cycle
            start += step
        each.append(settled - edge)
    return each


def word_power(rows, count, t0, word_time):
    """The largest mean of psup over one word's time, in W (samples are uniform)."""
    best = None
    for i in range(count):
        start, stop = t0 + i * word_time, t0 + (i + 1) * word_time
        chosen = [row[3] for row in rows if start - 1e-15 <= row[0] < stop - 1e-15]
        if not chosen:
            raise MeasureError(f"word {i}: no samples of the supply power")
        mean = sum(chosen) / len(chosen)
        best = mean if best is None else max(best, mean)
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--words", required=True)
    parser.add_argument("--t0-ns", type=float, required=True)
    parser.add_argument("--word-ns", type=float, default=20.0)
    parser.add_argument("--window-ns", type=float, default=8.0)
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--power", action="store_true")
    parser.add_argument("--load-ns", type=float, default=3.0)
    parser.add_argument("--settle-deg", type=float, default=1.0)
    args = parser.parse_args()
    words = words_of(args.words)
    rows = read_table(args.file, ["time", "vout", "vin", "psup"])
    t0, word_time, window = args.t0_ns * 1e-9, args.word_ns * 1e-9, args.window_ns * 1e-9
    phases, amplitudes = analyse(rows, words, t0, word_time, window, args.freq)
    emit("steps_ok", steps_ok(words, phases, amplitudes))
    emit("settle_ns", settling(rows, words, phases, t0, word_time, args.freq, args.load_ns * 1e-9, args.settle_deg) * 1e9)
    if args.power:
        emit("power_mw", word_power(rows, len(words), t0, word_time) * 1e3)


if __name__ == "__main__":
    main_guard(main)
