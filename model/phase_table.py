"""Per-state phase and gain table of one die, from its ITEST readings, for production test.

The tester reads ITEST in test mode at the 17 table codes T[0..16] on each axis (the decoder's
test mode sends one DAC to ITEST, which the tester holds at 0.6 V). The readings are the die's
tail currents. Each state's output is then computed by the model's equations (model/fit.py,
predict_tails, the same as model/eucvec.va), with the pairs' gm law, the PPF and the output taken
from the model card of a named corner (--law); the readings replace the card's DAC weights.

ITEST readings, a plain CSV (lines starting with # are comments):
    axis,j,code,itest_ua
    i,0,127,1618.9
    ...            one row for each axis (i, q) and each j = 0..16, the code being T[j]
    q,16,0,0.0

The table (CSV on stdout or --out): k, the word; error_deg, the state's phase less k x 5.625 deg,
wrapped, less its mean over the 64 states; gain_db, v(OUTP,OUTN)/v(RFIN) with the benches' load;
spread_deg and spread_db, the largest less the smallest of that state's figure over the three
corners' laws for the same readings (design review D5: the readings alone do not fix the gm law,
so a die at ss_cold and one at tt with equal readings differ by about 1 deg RMS). Every figure is
untrimmed. The last lines, as comments, give the RMS phase error and gain variation by each law.

usage: python3 -m model.phase_table READINGS.csv --law tt|ss_cold|ff_hot [--out TABLE.csv]
"""
import argparse
import cmath
import csv
import math
import sys
from pathlib import Path

from meas import MeasureError, main_guard, read_text
from meas.phase import STEP_DEG, gain_variation, phase_errors, rms

from . import fit

ROOT = Path(__file__).resolve().parent.parent
LAWS = ("tt", "ss_cold", "ff_hot")
CARDS = ROOT / "model/cards"
VECTORS = ROOT / "benches/eucvec_vectors.csv"


def read_card(path):
    """The model's parameters from a card written by model/bench.py (lines '+ name=value')."""
    lines = read_text(path).split("\n")
    params = {}
    for line in lines:
        if line.startswith("+"):
            name, _, value = line[1:].strip().partition("=")
            try:
                params[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: not a parameter: {line}") from None
    needed = ["ab", "fb", "ro"] + [f"g{pair}{p}{n}" for pair in fit.PAIRS for p, m in (("r", 4), ("i", 2))
                                   for n in range(1, m + 1)]
    missing = [name for name in needed if name not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return params


def states(vectors=VECTORS):
    """Each state's (CI, CQ, (EIP, EIN, EQP, EQN)) in normal mode, and the table T[j]."""
    text = read_text(vectors)
    rows = [r for r in csv.DictReader(line for line in text.split("\n") if line and not line.startswith("#"))]
    normal = {int(r["k"]): r for r in rows if r["tm"] == "0"}
    if sorted(normal) != list(range(64)):
        raise MeasureError(f"{vectors}: not the 64 states")
    table = [int(normal[j]["ci"]) for j in range(16)] + [int(normal[16]["ci"])]
    out = []
    for k in range(64):
        r = normal[k]
        out.append((int(r["ci"]), int(r["cq"]), tuple(int(r[p]) for p in ("eip", "ein", "eqp", "eqn"))))
    return out, table


def read_readings(path, table):
    """{axis: {code: A}} from the readings CSV, checked against the table's 17 codes on each axis."""
    text = read_text(path)
    lines = [line for line in text.split("\n") if line.strip() and not line.startswith("#")]
    if not lines or [w.strip() for w in lines[0].split(",")] != ["axis", "j", "code", "itest_ua"]:
        raise MeasureError(f"{path}: the header is not 'axis,j,code,itest_ua'")
    readings = {"i": {}, "q": {}}
    for number, line in enumerate(lines[1:], 2):
        words = [w.strip() for w in line.split(",")]
        try:
            axis, j, code, value = words[0], int(words[1]), int(words[2]), float(words[3])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: line {number} is not 'axis,j,code,itest_ua': {line}") from None
        if len(words) != 4 or axis not in readings or not 0 <= j <= 16 or not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} is not 'axis,j,code,itest_ua': {line}")
        if code != table[j]:
            raise MeasureError(f"{path}: line {number}: code {code} is not T[{j}] = {table[j]}")
        if code in readings[axis]:
            raise MeasureError(f"{path}: line {number}: axis {axis} code {code} read twice")
        readings[axis][code] = value * 1e-6
    for axis in readings:
        if sorted(readings[axis]) != sorted(set(table)):
            raise MeasureError(f"{path}: axis {axis} lacks some of the table's 17 codes")
        ordered = [readings[axis][c] for c in sorted(readings[axis])]
        if any(b <= a for a, b in zip(ordered, ordered[1:])):
            raise MeasureError(f"{path}: axis {axis}: the readings do not rise with the code")
    return readings


def figures(params, readings, state_list):
    """Each state's phase error (deg, mean removed) and gain (dB) by one law."""
    gains = [fit.predict_tails(params, readings["i"][ci], readings["q"][cq], routes) for ci, cq, routes in state_list]
    if any(abs(g) == 0 for g in gains):
        raise MeasureError("a state has no gain")
    phases = [math.degrees(cmath.phase(g)) for g in gains]
    return phase_errors(phases, STEP_DEG), [20 * math.log10(abs(g)) for g in gains]


def build(readings_path, law, cards=CARDS, vectors=VECTORS):
    """The table's rows and, for each law, (RMS phase error, RMS gain variation)."""
    if law not in LAWS:
        raise MeasureError(f"--law {law}: not one of {', '.join(LAWS)}")
    state_list, table = states(vectors)
    readings = read_readings(readings_path, table)
    results = {name: figures(read_card(Path(cards) / f"eucvec_{name}.spice"), readings, state_list) for name in LAWS}
    errors, gains = results[law]
    rows = []
    means = {n: sum(results[n][1]) / 64 for n in LAWS}
    for k in range(64):
        spread_deg = max(results[n][0][k] for n in LAWS) - min(results[n][0][k] for n in LAWS)
        spread_db = max(results[n][1][k] - means[n] for n in LAWS) - min(results[n][1][k] - means[n] for n in LAWS)
        rows.append((k, errors[k], gains[k], spread_deg, spread_db))
    summary = {name: (rms(e), gain_variation(g)) for name, (e, g) in results.items()}
    return rows, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("readings")
    parser.add_argument("--law", required=True, help="the corner whose gm law, PPF and output apply: " + ", ".join(LAWS))
    parser.add_argument("--out")
    args = parser.parse_args()
    rows, summary = build(args.readings, args.law)
    lines = [f"# eucvec phase table from {args.readings}, law {args.law} (model/phase_table.py); untrimmed",
             "k,error_deg,gain_db,spread_deg,spread_db"]
    lines += [f"{k},{e:.3f},{g:.3f},{sd:.3f},{sg:.3f}" for k, e, g, sd, sg in rows]
    lines += [f"# law {name}: RMS phase error {p:.3f} deg, RMS gain variation {g:.3f} dB" for name, (p, g) in summary.items()]
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main_guard(main)
