"""Wiring capacitance of a drawn leaf (the core, the PPF), from its extracted netlist.

The extracted netlist gives each wire's capacitance to every other net it couples to. The figures:
  cap_<net>_ff               total wiring capacitance of each net of --nets (the core's default:
                             IP, IM, QP, QM, OUTP, OUTN, dac_i, dac_q)
  input_cap_spread_pct       (largest - smallest) / smallest of the four inputs' totals, in %
  iq_coupling_imbalance_ff   |C(IM,QP) + C(IP,QM) - C(IP,QP) - C(IM,QM)|: the part of the coupling
                             between the axes that does not cancel between the two phases of each

usage: python3 -m meas.coupling NETLIST [--cell eucvec_vm] [--nets IP,IM,QP,QM,...]
"""
import argparse
import re
from collections import defaultdict

from . import MeasureError, emit, main_guard

NETS = ["IP", "IM", "QP", "QM", "OUTP", "OUTN", "dac_i", "dac_q"]
INPUTS = ["IP", "IM", "QP", "QM"]
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def femto(text):
    """a SPICE capacitance (3.1e-16, 0.31f, 310a) in fF"""
    m = VALUE.match(text)
    suffix = m.group(2).lower() if m else None
    if m is None or (suffix and suffix[0] not in SCALE) or suffix not in ("", "f", "ff", "p", "pf", "n", "nf", "a", "af"):
        raise MeasureError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * SCALE[suffix[:1]]


def read_caps(lines, cell):
    """{(net, net): fF} of the capacitors inside .subckt cell, each pair sorted."""
    caps, inside, seen = defaultdict(float), False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"line {number}: a capacitor needs two nets and a value: {line.strip()!r}")
            a, b = words[1], words[2]
            if a != b:
                caps[tuple(sorted((a, b)))] += femto(words[3])
    if not seen:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    if not caps:
        raise MeasureError(f"no capacitors in {cell}: not an extracted netlist")
    return dict(caps)


def figures(caps, nets=NETS):
    if not set(INPUTS) <= set(nets):
        raise MeasureError(f"the nets must include {', '.join(INPUTS)}")
    total = defaultdict(float)
    for (a, b), c in caps.items():
        total[a] += c
        total[b] += c
    missing = [n for n in nets if total.get(n, 0.0) <= 0.0]
    if missing:
        raise MeasureError(f"no wiring capacitance on {', '.join(missing)}")
    pair = lambda a, b: caps.get(tuple(sorted((a, b))), 0.0)
    out = {f"cap_{n}_ff": total[n] for n in nets}
    ins = [total[n] for n in INPUTS]
    out["input_cap_spread_pct"] = (max(ins) - min(ins)) / min(ins) * 100
    out["iq_coupling_imbalance_ff"] = abs(pair("IM", "QP") + pair("IP", "QM") - pair("IP", "QP") - pair("IM", "QM"))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="eucvec_vm")
    parser.add_argument("--nets", default=",".join(NETS), help="comma-separated; must include IP, IM, QP, QM")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as f:
            caps = read_caps(f, args.cell)
    except OSError as error:
        raise MeasureError(f"{args.netlist}: {error.strerror}") from None
    for name, value in figures(caps, [n for n in args.nets.split(",") if n]).items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
