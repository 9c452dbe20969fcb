"""eucvec's measurement code: the figures that the benches print, computed from what ngspice wrote.

Each module reads one bench's data file, checks that it is whole, and prints its figures as
"name = number" lines; any missing, short or garbled input raises MeasureError, and the command
exits non-zero, so that signoff counts the run as failed rather than as a value.
"""


class MeasureError(Exception):
    """The data cannot give the figure: missing, short, garbled or non-finite."""


def read_text(path):
    """The text of path; a missing or unreadable file raises MeasureError."""
    from pathlib import Path

    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def read_table(path, columns, rows=None):
    """Rows of whitespace-separated numbers from path, after one header line naming the columns.

    columns: the header's words, in order. rows: the exact count expected, or None for any (>= 1).
    Returns a list of tuples of floats."""
    import math

    text = read_text(path)
    lines = [line.split() for line in text.strip().split("\n") if line.strip()]
    if not lines or lines[0] != list(columns):
        raise MeasureError(f"{path}: the header is not '{' '.join(columns)}'")
    data = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {len(columns)}")
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {' '.join(words)}")
        data.append(values)
    if not data or rows is not None and len(data) != rows:
        raise MeasureError(f"{path}: {len(data)} rows, expected {rows if rows is not None else 'at least 1'}")
    return data


def emit(name, value):
    print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a module's main, turning a MeasureError into a message and exit status 1."""
    import sys

    try:
        function()
    except MeasureError as error:
        print(f"Error: measure: {error}", file=sys.stderr)
        print(f"Error: measure: {error}")
        sys.exit(1)
