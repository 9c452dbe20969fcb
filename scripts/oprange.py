#!/usr/bin/env python3
"""The operating range: over which values of a bench parameter every row held, from signoff's own
verdicts (make oprange).

`make oprange` runs `signoff sim` once for each value of a parameter (IREF, the ITEST level), each
run at the three corners tt, ss_cold and ff_hot with that value (oprange/eucvec_oprange.toml), into
OUT/<prefix><value>/. signoff judges every row there and writes its table, spec/table.md (columns
Row, Limit, Worst, Unit, Where, Least, Greatest, Status). This script judges nothing itself: it reads
each run's Status column ("met ..." or "missed ...", "(stretch)" for rows that gate nothing) and
prints a line a value, then the widest run of values around the nominal one in which every binding
row was met, and the misses just outside it.

A run with no table, a table with no row, or a status that is neither met nor missed is printed as
such and makes the exit status 1.

usage: oprange.py OUT PREFIX VALUES NOMINAL UNIT   e.g. oprange.py build/signoff/oprange iref 40,50,...,150 100 uA
VALUES are the folder names' values (0p4 for 0.4), in rising order; NOMINAL is one of them or lies
between two.
"""
import sys
from pathlib import Path

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RangeError(Exception):
    """A run whose verdicts cannot be read."""


def number(word):
    """'0p4' -> 0.4, '120' -> 120.0"""
    try:
        return float(word.replace("p", "."))
    except ValueError:
        raise RangeError(f"{word!r} is not a value") from None


def verdicts(table):
    """[(row, limit, worst, unit, where, status, binding)] from signoff's spec/table.md."""
    path = Path(table)
    if not path.is_file():
        raise RangeError(f"{path}: no table (the run did not finish)")
    lines = [line.strip() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3 or [cell.strip() for cell in lines[0].strip("|").split("|")] != COLUMNS:
        raise RangeError(f"{path}: not signoff's row table")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise RangeError(f"{path}: a line of {len(cells)} cells: {line!r}")
        row = dict(zip(COLUMNS, cells))
        status = row["Status"]
        if not (status.startswith("met") or status.startswith("missed")):
            raise RangeError(f"{path}: status {status!r} is neither met nor missed")
        found.append((row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], status,
                      "(stretch)" not in status))
    return found


def summary(out, prefix, values, nominal):
    """([(value word, held: bool | None, misses: [text])], (low word, high word) or None, problems)."""
    lines, problems = [], []
    for word in values:
        try:
            rows = verdicts(Path(out) / f"{prefix}{word}" / "spec" / "table.md")
        except RangeError as error:
            problems.append(str(error))
            lines.append((word, None, ["the run gave no verdicts"]))
            continue
        misses = [f"{row} {worst} {unit} at {where} ({limit})"
                  for row, limit, worst, unit, where, status, binding in rows if binding and status.startswith("missed")]
        lines.append((word, not misses, misses))
    numbers = [number(word) for word in values]
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise RangeError("the values do not rise")
    held = [ok for _, ok, _ in lines]
    below = [i for i, n in enumerate(numbers) if n <= nominal]
    above = [i for i, n in enumerate(numbers) if n >= nominal]
    if not below or not above:
        raise RangeError(f"the nominal {nominal:g} lies outside the values")
    start, stop = below[-1], above[0]
    if not all(held[i] for i in {start, stop}):
        return lines, None, problems
    while start > 0 and held[start - 1]:
        start -= 1
    while stop < len(values) - 1 and held[stop + 1]:
        stop += 1
    return lines, (start, stop), problems


def render(lines, span, unit, nominal):
    text = ["| value | every binding row met | misses (signoff's worst, where, limit) |", "|---|---|---|"]
    for word, ok, misses in lines:
        verdict = "yes" if ok else ("no run" if ok is None else "no")
        text.append(f"| {number(word):g} {unit} | {verdict} | {'; '.join(misses) if misses else ''} |")
    text.append("")
    if span is None:
        text.append(f"Some binding row is not met next to the nominal {nominal:g} {unit}: no range.")
        return "\n".join(text)
    start, stop = span
    low, high = number(lines[start][0]), number(lines[stop][0])
    text.append(f"Every binding row met from {low:g} to {high:g} {unit} (the values run).")
    for edge, name in ((start - 1, "below"), (stop + 1, "above")):
        if 0 <= edge < len(lines):
            word, ok, misses = lines[edge]
            what = "no run" if ok is None else "; ".join(misses)
            text.append(f"First value outside, {name}: {number(word):g} {unit}: {what}")
        else:
            text.append(f"No value was run {name} {number(lines[stop if name == 'above' else start][0]):g} {unit}: "
                        f"no miss found on that side.")
    return "\n".join(text)


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().split("\n\n")[-2], file=sys.stderr)
        return 2
    out, prefix, values, nominal, unit = argv
    try:
        lines, span, problems = summary(out, prefix, values.split(","), float(nominal))
    except (RangeError, ValueError) as error:
        print(f"Error: oprange: {error}", file=sys.stderr)
        return 2
    print(render(lines, span, unit, float(nominal)))
    for problem in problems:
        print(f"Error: oprange: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
