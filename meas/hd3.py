"""Third-harmonic distortion of the differential output (hd3 bench).

The output's complex amplitudes at f and 3f over a coherent window of whole RF cycles (uniform
samples): hd3_dbc = 20 log10(|X(3f)| / |X(f)|). out_vppd_mv is the fundamental's peak-to-peak
amplitude, to show that the run was at the specified swing. spectrum() gives each harmonic's level
against the fundamental over the same window, for the datasheet's plot (scripts/plots.py), and
drift_floor() the level that a slow drift of the output alone puts at each harmonic through that
rectangular window: a drift dV across the window reads |dV| / (pi n N) at n f over N cycles.

usage: python3 -m meas.hd3 FILE --from-ns START --cycles N [--freq 1e9]
       python3 -m meas.hd3 FOLDER --states 0,4,...,60 --from-ns START --cycles N
FILE: header 'time vout', uniformly spaced samples. With --states, FOLDER holds hd3_K.txt for
each state K (hd3_states bench): it writes hd3_states.csv there (k, hd3_dbc, out_vppd_mv) and
prints hd3_worst_dbc and hd3_worst_state, the highest HD3 and its state.
"""
import argparse
import math

from . import MeasureError, emit, main_guard, read_table
from .demod import sample_times, tone


def window(rows, freq, start, cycles, least=1):
    """(times, values, stop) of a window of whole cycles from start, checked to lie in the data."""
    if cycles < least or cycles != int(cycles):
        raise MeasureError(f"the window takes a whole number of cycles, {least} or more")
    stop = start + cycles / freq
    if rows[-1][0] < stop - 1e-12:
        raise MeasureError(f"the data end at {rows[-1][0]:.4g} s, before the window's end {stop:.4g} s")
    return sample_times(rows), [row[1] for row in rows], stop


def hd3(rows, freq, start, cycles):
    times, values, stop = window(rows, freq, start, cycles)
    first = tone(times, values, freq, start, stop)
    third = tone(times, values, 3 * freq, start, stop)
    if abs(first) == 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(abs(third), 1e-30) / abs(first)), 2 * abs(first)


def spectrum(rows, freq, start, cycles, harmonics=9):
    """[(n, dBc)] for n = 2..harmonics: 20 log10(|X(n f)| / |X(f)|) over the window of hd3(); a
    harmonic at or above the samples' Nyquist frequency cannot be read and fails."""
    if harmonics < 2:
        raise MeasureError("the spectrum needs at least the second harmonic")
    times, values, stop = window(rows, freq, start, cycles)
    step = (times[-1] - times[0]) / (len(times) - 1)
    if harmonics * freq >= 0.5 / step:
        raise MeasureError(f"harmonic {harmonics} lies at or above the Nyquist frequency {0.5 / step:.4g} Hz")
    first = abs(tone(times, values, freq, start, stop))
    if first == 0:
        raise MeasureError("no fundamental")
    return [(n, 20 * math.log10(max(abs(tone(times, values, n * freq, start, stop)), 1e-30) / first))
            for n in range(2, harmonics + 1)]


def drift_floor(rows, freq, start, cycles, harmonics=9):
    """[(n, dBc)] for n = 2..harmonics: the level at n f of the window's drift alone, |dV| / (pi n
    cycles) against the fundamental. dV, the drift across the window, comes from the means of its
    first and last whole cycles (which hold no part of f or its harmonics): a straight line moves
    by dV (cycles - 1) / cycles between them."""
    times, values, stop = window(rows, freq, start, cycles, least=2)
    first = abs(tone(times, values, freq, start, stop))
    if first == 0:
        raise MeasureError("no fundamental")

    def mean(a, b):
        chosen = [v for t, v in zip(times, values) if a - 1e-15 <= t < b - 1e-15]
        if len(chosen) < 8:
            raise MeasureError(f"only {len(chosen)} samples in {a:.4g}..{b:.4g} s")
        return sum(chosen) / len(chosen)

    change = abs(mean(stop - 1 / freq, stop) - mean(start, start + 1 / freq)) * cycles / (cycles - 1)
    return [(n, 20 * math.log10(max(change / (math.pi * n * cycles), 1e-30) / first)) for n in range(2, harmonics + 1)]


def over_states(folder, states, freq, start, cycles):
    """[(k, hd3 dBc, swing V)] of each state's file hd3_K.txt in folder."""
    return [(k, *hd3(read_table(f"{folder}/hd3_{k}.txt", ["time", "vout"]), freq, start, cycles)) for k in states]


def worst(table):
    """The state with the highest HD3: (k, dBc)."""
    if not table:
        raise MeasureError("no state")
    k, value, _ = max(table, key=lambda row: row[1])
    return k, value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--from-ns", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--freq", type=float, default=1e9)
    parser.add_argument("--states", help="comma-separated states; FILE is then the folder of hd3_K.txt")
    args = parser.parse_args()
    if args.states:
        try:
            states = [int(k) for k in args.states.split(",")]
        except ValueError:
            raise MeasureError(f"--states {args.states!r}: not a list of states") from None
        table = over_states(args.file, states, args.freq, args.from_ns * 1e-9, args.cycles)
        with open(f"{args.file}/hd3_states.csv", "w") as out:
            out.write("k,hd3_dbc,out_vppd_mv\n" + "".join(f"{k},{v:.3f},{a * 1e3:.2f}\n" for k, v, a in table))
        k, value = worst(table)
        emit("hd3_worst_dbc", value)
        emit("hd3_worst_state", k)
        return
    rows = read_table(args.file, ["time", "vout"])
    value, swing = hd3(rows, args.freq, args.from_ns * 1e-9, args.cycles)
    emit("hd3_dbc", value)
    emit("out_vppd_mv", swing * 1e3)


if __name__ == "__main__":
    main_guard(main)
