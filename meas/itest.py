"""ITEST reading against the in-circuit tail current (itest bench).

For each table code on each axis, the bench solves the operating point in normal mode and in test
mode for that axis, the same state. In-circuit tail = I(VDDC) normal - I(VDDC) test; reading =
the current into the ITEST pin in test mode. For a nonzero code the error is |reading/tail - 1| x
100; for code 0, |reading| and |tail| as % of one LSB (the axis's full-scale reading / 127).
itest_err_pct is the largest.

ngspice's sign: a source's current is positive into its + terminal, so a supply's is negative.
usage: python3 -m meas.itest FILE
FILE: header 'axis j code ivddc_norm ivddc_test itest_test' (A, ngspice's signs), 34 rows.
"""
import sys

from . import MeasureError, emit, main_guard, read_table

FULL_CODE = 127


def errors(rows):
    """[(axis, code, error %)] for every row."""
    lsb = {}
    for axis, j, code, norm, test, reading in rows:
        if int(code) == FULL_CODE:
            lsb[int(axis)] = -reading / FULL_CODE
    found = []
    for axis, j, code, norm, test, reading in rows:
        axis, code = int(axis), int(code)
        if axis not in lsb or not lsb[axis] > 0:
            raise MeasureError(f"axis {axis}: no positive full-scale reading to set the LSB")
        tail, read = test - norm, -reading
        if code == 0:
            error = max(abs(read), abs(tail)) / lsb[axis] * 100
        elif tail <= 0:
            raise MeasureError(f"axis {axis} code {code}: the in-circuit tail is {tail:.4g} A, not positive")
        else:
            error = abs(read / tail - 1) * 100
        found.append((axis, code, error))
    return found


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: python3 -m meas.itest FILE")
    rows = read_table(sys.argv[1], ["axis", "j", "code", "ivddc_norm", "ivddc_test", "itest_test"], 34)
    found = errors(rows)
    emit("itest_err_pct", max(error for _, _, error in found))


if __name__ == "__main__":
    main_guard(main)
