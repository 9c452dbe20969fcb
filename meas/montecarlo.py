"""Mismatch statistics of a Monte Carlo run (make montecarlo, outside CI).

signoff sim, run with --corner C --samples N, writes each sample's figure of each row in its
spec/values.csv (columns row, where, value, unit, netlist; where is "C sample n"). For each named
row this reads the N samples at corner C, checks that samples 1..N are all there once each with a
finite value, and prints their mean, sigma (sample standard deviation, N - 1) and worst: the
largest, since every row that it is used on has a lone max (the RMS phase error and the RMS gain
variation), with the sample that gave it.

usage: python3 -m meas.montecarlo VALUES_CSV --corner C --samples N --row NAME [--row NAME ...]
"""
import argparse
import csv
import math
import re
import statistics

from . import MeasureError, main_guard

COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """The rows of signoff's values.csv, as dicts of its columns."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != COLUMNS:
                raise MeasureError(f"{path}: the header is not '{','.join(COLUMNS)}'")
            rows = []
            for number, fields in enumerate(reader, 2):
                if not fields:
                    continue
                if len(fields) != len(COLUMNS):
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
                rows.append(dict(zip(COLUMNS, fields)))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    return rows


def samples_of(rows, name, corner, count):
    """[(sample, value)] of row name at corner, samples 1..count, each once; unit and netlist."""
    found, units, netlists = {}, set(), set()
    pattern = re.compile(rf"{re.escape(corner)} sample (\d+)")
    for row in rows:
        if row["row"] != name:
            continue
        match = pattern.fullmatch(row["where"])
        if not match:
            raise MeasureError(f"row {name}: '{row['where']}' is not a sample at {corner}")
        sample = int(match.group(1))
        if sample in found:
            raise MeasureError(f"row {name}: sample {sample} is there twice")
        try:
            value = float(row["value"])
        except ValueError:
            raise MeasureError(f"row {name} sample {sample}: not a number: {row['value']!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"row {name} sample {sample}: not finite: {row['value']!r}")
        found[sample] = value
        units.add(row["unit"])
        netlists.add(row["netlist"])
    missing = sorted(set(range(1, count + 1)) - found.keys())
    extra = sorted(found.keys() - set(range(1, count + 1)))
    if missing or extra:
        raise MeasureError(f"row {name} at {corner}: {len(found)} samples, expected 1..{count}"
                           f" (missing {missing[:5]}, extra {extra[:5]})")
    if len(units) != 1 or len(netlists) != 1:
        raise MeasureError(f"row {name}: mixed units {sorted(units)} or netlists {sorted(netlists)}")
    return sorted(found.items()), units.pop(), netlists.pop()


def statistics_of(samples):
    """mean, sigma (N - 1) and (worst sample, worst value), the largest value, of [(sample, value)]."""
    if len(samples) < 2:
        raise MeasureError("a sigma needs at least two samples")
    values = [value for _, value in samples]
    worst = max(samples, key=lambda item: item[1])
    return statistics.fmean(values), statistics.stdev(values), worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--row", action="append", required=True)
    args = parser.parse_args()
    if args.samples < 2:
        raise MeasureError("--samples takes 2 or more")
    rows = read_values(args.values)
    for name in args.row:
        samples, unit, netlist = samples_of(rows, name, args.corner, args.samples)
        mean, sigma, (where, worst) = statistics_of(samples)
        print(f"{args.corner} {name} ({netlist}, {len(samples)} samples): mean {mean:.4g} {unit},"
              f" sigma {sigma:.4g} {unit}, worst {worst:.4g} {unit} (sample {where})")


if __name__ == "__main__":
    main_guard(main)
