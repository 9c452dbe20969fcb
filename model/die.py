"""The production phase table tried on a simulated die (the dietable bench).

One ngspice run of one die (a mismatch sample at a corner) gives what a tester would read, ITEST in
test mode at the 17 table codes on each axis (readings.txt: axis j code itest_a, the current into
the pin), and what the die does, its 64 states at 1 GHz (states.txt: k phase_deg gain_db). This
writes the readings in the tester's format (readings.csv, as model/phase_table.py reads them),
builds the die's table through model/phase_table.py with the committed model cards, and compares
each state's phase error in the table with the transistors' (each less its own mean):
  table_dev_deg     the largest per-state difference, by the gm law of the die's own corner (--law)
  table_dev_tt_deg  the same by the typical corner's law, as a tester that has not chosen the law
A missing, short or garbled file fails.

usage: python3 -m model.die FOLDER --law tt|ss_cold|ff_hot
"""
import argparse
from pathlib import Path

from meas import MeasureError, emit, main_guard, read_table
from meas.phase import STEP_DEG, phase_errors

from . import phase_table


def write_readings(folder):
    """readings.txt to readings.csv in the tester's format (uA); returns the CSV's path."""
    rows = read_table(folder / "readings.txt", ["axis", "j", "code", "itest_a"], 34)
    lines = ["# one simulated die's ITEST readings (dietable bench), written by model/die.py", "axis,j,code,itest_ua"]
    for axis, j, code, amps in rows:
        if axis not in (0, 1):
            raise MeasureError(f"{folder}/readings.txt: axis {axis} is neither 0 (I) nor 1 (Q)")
        lines.append(f"{'iq'[int(axis)]},{int(j)},{int(code)},{amps * 1e6:.6f}")
    path = folder / "readings.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def transistor_errors(folder):
    rows = read_table(folder / "states.txt", ["k", "phase_deg", "gain_db"], 64)
    if [int(r[0]) for r in rows] != list(range(64)):
        raise MeasureError(f"{folder}/states.txt: the states are not 0..63 in order")
    return phase_errors([r[1] for r in rows], STEP_DEG)


def deviation(table_rows, errors):
    """The largest per-state |table error - transistors' error|, both less their means (deg)."""
    if len(table_rows) != len(errors):
        raise MeasureError("the table and the transistors differ in their number of states")
    table = [row[1] for row in table_rows]
    mean = sum(table) / len(table)
    return max(abs((t - mean) - e) for t, e in zip(table, errors))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("--law", required=True, help="the die's corner: " + ", ".join(phase_table.LAWS))
    args = parser.parse_args()
    folder = Path(args.folder)
    readings = write_readings(folder)
    errors = transistor_errors(folder)
    rows, _ = phase_table.build(readings, args.law)
    emit("table_dev_deg", deviation(rows, errors))
    rows_tt, _ = phase_table.build(readings, "tt")
    emit("table_dev_tt_deg", deviation(rows_tt, errors))


if __name__ == "__main__":
    main_guard(main)
