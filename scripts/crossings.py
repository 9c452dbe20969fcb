#!/usr/bin/env python3
"""The crossings table: every figure that each bench printed at each corner of `signoff sim` runs.

It reads the run folders that `signoff sim CONFIG BENCH ... --corner ... --out OUT` leaves
(OUT/spec/BENCH/CORNER/run.log, and post.log where the bench has a post step) and prints one table
a bench: a line a figure (each "name = number" that the deck or its post step printed, to 5
significant digits), a column a corner. Mismatch samples (folders CORNER_sample_N) add a line a
figure, "NAME, N mismatch samples", holding least..greatest; a corner with samples and no nominal
folder (a bench whose rows all take samples, such as itest) is tabulated from its samples alone.
It judges nothing against a limit: signoff's own verdicts (its spec/table.md and what it printed)
follow the figures in the file that `make crossings` writes.

A planned run that is missing, a run log with no figure, a post step with no log, or a figure
printed as a word that is not a number is printed as such in the table and makes the exit status 1.

usage: crossings.py OUT:BENCH,BENCH,...:CORNER,CORNER,... [more groups]
"""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class TableError(Exception):
    """A run that cannot give its figures."""


def figures_of(text):
    """{name: [values to 5 significant digits]} from the lines 'name = value' of a log, in order of
    first print. A value that is not a number raises TableError."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if not NUMBER.fullmatch(word):
            raise TableError(f"{name} was printed as {word!r}, not a number")
        found.setdefault(name, []).append(f"{float(word):.5g}")
    return found


def read_run(folder):
    """The figures of one run folder: its run.log, and its post.log where a post step ran."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise TableError(f"{folder}: no run.log (the run did not happen)")
    found = figures_of(log.read_text(errors="replace"))
    if (folder / "post.log.cmd").is_file():
        post = folder / "post.log"
        if not post.is_file():
            raise TableError(f"{folder}: the post step left no post.log")
        for name, words in figures_of(post.read_text(errors="replace")).items():
            found.setdefault(name, []).extend(words)
    if not found:
        raise TableError(f"{folder}: no line 'name = number'")
    return found


def samples_of(spec, bench, corner):
    """The mismatch sample folders of one bench and corner, in sample order."""
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    chosen = [(int(m[1]), path) for path in (spec / bench).glob(f"{corner}_sample_*")
              if (m := pattern.fullmatch(path.name))]
    return [path for _, path in sorted(chosen)]


def spread(words):
    """'least..greatest' of values printed as words (a single value as itself)."""
    numbers = [float(word) for word in words]
    low, high = min(numbers), max(numbers)
    return f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"


def group_of(text):
    """OUT:BENCH,...:CORNER,... as (Path OUT, [benches], [corners])."""
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise TableError(f"{text!r} is not OUT:BENCH,...:CORNER,...")
    out, benches, corners = parts
    return Path(out), benches.split(","), corners.split(",")


def tables(groups):
    """{bench: {line label: {corner: cell}}}, corners in order, and the list of problems."""
    result, corners_of, problems = {}, {}, []
    for out, benches, corners in groups:
        spec = out / "spec"
        for bench in benches:
            lines = result.setdefault(bench, {})
            order = corners_of.setdefault(bench, [])
            for corner in corners:
                order.append(corner)
                samples = samples_of(spec, bench, corner)
                if samples and not (spec / bench / corner).exists():
                    # a bench whose rows all take samples runs only its samples at that corner
                    lines.setdefault("(nominal run)", {})[corner] = "none: samples only"
                else:
                    try:
                        found = read_run(spec / bench / corner)
                    except TableError as error:
                        problems.append(f"{bench} {corner}: {error}")
                        lines.setdefault("(run)", {})[corner] = "FAILED"
                        continue
                    for name, words in found.items():
                        lines.setdefault(name, {})[corner] = ", ".join(words)
                if not samples:
                    continue
                pooled = {}
                for folder in samples:
                    try:
                        for name, words in read_run(folder).items():
                            pooled.setdefault(name, []).extend(words)
                    except TableError as error:
                        problems.append(f"{bench} {folder.name}: {error}")
                        lines.setdefault("(mismatch run)", {})[corner] = "FAILED"
                for name, words in pooled.items():
                    label = f"{name}, {len(samples)} mismatch samples"
                    lines.setdefault(label, {})[corner] = spread(words)
    return result, corners_of, problems


def render(result, corners_of, problems):
    """The tables as text; a figure that a run of its bench printed and another did not is added to
    problems (a run that failed is already there)."""
    text = []
    for bench, lines in result.items():
        corners = list(dict.fromkeys(corners_of[bench]))
        failed = {corner for label in ("(run)", "(nominal run)") for corner in lines.get(label, {})}
        text.append(f"## {bench}\n")
        text.append("| figure | " + " | ".join(corners) + " |")
        text.append("|---" * (len(corners) + 1) + "|")
        for label, cells in lines.items():
            for corner in corners:
                if corner not in cells and corner not in failed and not label.startswith("("):
                    problems.append(f"{bench} {corner}: {label} not printed")
            text.append(f"| {label} | " + " | ".join(cells.get(corner, "not printed") for corner in corners) + " |")
        text.append("")
    return "\n".join(text)


def main(argv):
    if not argv:
        print(__doc__.strip().split("\n")[-1], file=sys.stderr)
        return 2
    try:
        groups = [group_of(text) for text in argv]
    except TableError as error:
        print(f"Error: crossings: {error}", file=sys.stderr)
        return 2
    result, corners_of, problems = tables(groups)
    print(render(result, corners_of, problems))
    for problem in problems:
        print(f"Error: crossings: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
