"""Third-harmonic distortion of the differential output (hd3 bench).

The output's complex amplitudes at f and 3f over a coherent window of whole RF cycles (uniform
samples): hd3_dbc = 20 log10(|X(3f)| / |X(f)|). out_vppd_mv is the fundamental's peak-to-peak
amplitude, to show that the run was at the specified swing.

usage: python3 -m meas.hd3 FILE --from-ns START --cycles N [--freq 1e9]
FILE: header 'time vout', uniformly spaced samples.
"""
import argparse
import math

from . import MeasureError, emit, main_guard, read_table
from .demod import sample_times, tone


def hd3(rows, freq, start, cycles):
    if cycles < 1 or cycles != int(cycles):
        raise MeasureError("--cycles takes a whole number, 1 or more")
    stop = start + cycles / freq
    if rows[-1][0] < stop - 1e-12:
        raise MeasureError(f"the data end at {rows[-1][0]:.4g} s, before the window's end {stop:.4g} s")
    times, values = sample_times(rows), [row[1] for row in rows]
    first = tone(times, values, freq, start, stop)
    third = tone(times, values, 3 * freq, start, stop)
    if abs(first) == 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(abs(third), 1e-30) / abs(first)), 2 * abs(first)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--from-ns", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--freq", type=float, default=1e9)
    args = parser.parse_args()
    rows = read_table(args.file, ["time", "vout"])
    value, swing = hd3(rows, args.freq, args.from_ns * 1e-9, args.cycles)
    emit("hd3_dbc", value)
    emit("out_vppd_mv", swing * 1e3)


if __name__ == "__main__":
    main_guard(main)
