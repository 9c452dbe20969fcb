#!/usr/bin/env python3
"""The decoder's table from the core pair's transconductance against tail current, and the per-state
control vectors that the benches and the decoder's check use.

The vector-sum core adds the I and Q axes with weights set by the pairs' transconductances, and a
pair's gm is not proportional to its tail current. So the table is measured, not assumed: at tt
the script sweeps the I axis's DAC code c = 0..127 (Q axis at code 0) with the core's own bias,
DAC and loads, and the output buffer as load, and takes the I axis's transconductance g(c) at
each operating point. It is gm, not the pair's voltage gain: every conducting pair's output
conductance loads the shared outputs, and in a real state both axes conduct, so one pair's gain
alone would bend the law. g(c) is measured at the core's ports, so that it reads no device inside
the core (whose devices a drawn core renumbers): after an operating point, a DC source holds each of
OUTP and OUTN at its own level, IP-IM is driven at 1 MHz (below every pole, so no capacitive current
counts), and g = Re(i(OUTP hold) - i(OUTN hold)) / v(IP,IM), each i the AC current that a hold takes
from its output: the current that the I+ pair steers between the outputs per volt, one side's gm for
a matched pair (HOLDS and MEASURE_GM below). The holds move no operating point (the deck checks
their DC current) and leave no AC current in the loads. At tt this g is 2.6 % below the kit
model's own gm at full scale: the model's source resistance degenerates the pair, more at high
current, so the port law bends less than the device parameter's. Then

    T[j] = the code c whose g(c) / g(127) is nearest cos(j * 5.625 deg),  j = 0..16,

with T[0] = 127 and T[16] = 0. It writes, each saying in its first line that it is generated:
  rtl/eucvec_table.svh         function eucvec_t(j) -> T[j], for the decoder
  benches/eucvec_vectors.csv   the decoder's outputs for every state k, in normal mode and in test
                               mode for each axis: k,tm,tsel,ci,cq,eip,ein,eit,eqp,eqn,eqt
  benches/eucvec_vectors.inc   the same as ngspice control vectors (one per pin, one entry per
                               row of the csv), and the rows that the itest bench pairs
  build/table/gm_vs_code.csv   the measured g(c), for the datasheet (not committed)

usage: table.py [--law measured|square] [--corner tt] [--out TREE]
  --law square writes the square-law table T[j] = round(127 cos^2) without simulating; it serves
  only to start a design whose core does not exist yet.
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasureError, read_table  # noqa: E402  (the project's reader of ngspice tables)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
STEP_DEG = 5.625
GENERATOR = "scripts/table.py"


# ---- the state table (architecture: "Top ports") ----------------------------------------------

def state(k, t, tm=0, tsel=0):
    """The decoder's outputs for state k (0..63) with table t (17 codes) and test bits tm, tsel:
    (ci, cq, eip, ein, eit, eqp, eqn, eqt)."""
    if not 0 <= k < 64 or len(t) != 17:
        raise ValueError(f"state {k} or table of {len(t)} codes")
    q, m = divmod(k, 16)
    ci, cq = (t[m], t[16 - m]) if q in (0, 2) else (t[16 - m], t[m])
    i_pos = q in (0, 3)   # I on its + pair in quadrants 0 and 3
    q_pos = q in (0, 1)   # Q on its + pair in quadrants 0 and 1
    i_on, q_on = ci != 0, cq != 0   # an axis at code 0 routes nowhere in normal mode (its tail held)
    eip, ein, eit = int(i_on and i_pos), int(i_on and not i_pos), 0
    eqp, eqn, eqt = int(q_on and q_pos), int(q_on and not q_pos), 0
    if tm and tsel == 0:
        eip, ein, eit = 0, 0, 1
    if tm and tsel == 1:
        eqp, eqn, eqt = 0, 0, 1
    return ci, cq, eip, ein, eit, eqp, eqn, eqt


MODES = [(0, 0), (1, 0), (1, 1)]   # (tm, tsel) of the rows of each state, in this order


def rows(t):
    return [(k, tm, tsel, *state(k, t, tm, tsel)) for k in range(64) for tm, tsel in MODES]


def itest_pairs():
    """(axis, j, normal row, test row) for each of the 17 table codes on each axis: a state that
    puts T[j] on that axis (the csv's row numbers)."""
    pairs = []
    for axis in (0, 1):
        for j in range(17):
            if axis == 0:
                k = j if j < 16 else 16           # q=0, m=j: CI = T[j]; j=16: q=1, m=0: CI = T[16]
            else:
                k = 16 - j if j > 0 else 16       # q=0, m=16-j: CQ = T[j]; j=0: q=1, m=0: CQ = T[0]
            pairs.append((axis, j, 3 * k, 3 * k + 1 + axis))
    return pairs


# ---- picking the table ------------------------------------------------------------------------

def pick(gm):
    """T[0..16] from gm[c], c = 0..127: the code nearest cos(j step) of full scale."""
    if len(gm) != 128 or not all(math.isfinite(g) and g >= 0 for g in gm):
        raise ValueError("pick needs 128 finite transconductances, one a code")
    full = gm[127]
    if not full > 0:
        raise ValueError("the full-scale gm is zero")
    table = []
    for j in range(17):
        want = math.cos(math.radians(j * STEP_DEG))
        table.append(min(range(128), key=lambda c: (abs(gm[c] / full - want), c)))
    table[0], table[16] = 127, 0
    if any(a < b for a, b in zip(table, table[1:])):
        raise ValueError(f"the table is not monotonic: {table}; gm against code is not")
    return table


def square_law():
    return [round(127 * math.cos(math.radians(j * STEP_DEG)) ** 2) for j in range(17)]


# The transconductance at the core's ports. HOLDS goes in the netlist: a DC source on each core
# output (nodes cop, con), behind a resistor that MEASURE_GM sets open (1e12 ohm) for the operating
# point and closed (1 mohm) for the AC run. MEASURE_GM (control lines) finds the operating point,
# sets each hold to its output's level, checks that the holds then draw no DC current (at most
# 0.1 uA; a 10 mV error in a hold draws about 20 uA), drives IP-IM at 1 MHz and leaves
# g = Re(i(vhp) - i(vhn)) / v(ip, im): for a pair whose IP side pulls OUTN, the current it steers
# between the outputs per volt of input, which is one side's gm for a matched pair.
HOLDS = """* the holds on the core's outputs (scripts/table.py HOLDS)
rhp cop hp 1e12
vhp hp 0 dc 0
rhn con hn 1e12
vhn hn 0 dc 0"""
MEASURE_GM = """  alter rhp = 1e12
  alter rhn = 1e12
  op
  let vp = v(cop)
  let vn = v(con)
  alter vhp dc = vp
  alter vhn dc = vn
  alter rhp = 1e-3
  alter rhn = 1e-3
  op
  let ihold = max(abs(i(vhp)), abs(i(vhn)))
  if ihold > 1e-7
    echo "Error: gm at the ports: the holds draw $&ihold A: they moved the operating point"
    quit 1
  end
  ac lin 1 1e6 1e6
  let g = real((i(vhp) - i(vhn))/(v(ip) - v(im)))"""


SWEEP = """* table sweep: the I axis's transconductance against the I DAC's code, at the core's ports; generated by scripts/table.py
.lib {kit} {corner}
.include {root}/spice/eucvec_bias.spice
.include {root}/spice/eucvec_vm.spice
.include {root}/spice/eucvec_buf.spice
.param vdd=1.8
vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
iref vdd iref 100u
rref vdd iref 1Meg
Xbias iref vbn vcas vbin vbcore vdd 0 eucvec_bias
* gate drive: differential source of about the PPF's output impedance, at VBCORE
vip sip vbcore dc 0 ac 0.5
vim sim vbcore dc 0 ac -0.5
rip sip ip 500
rim sim im 500
rqp vbcore qp 500
rqm vbcore qm 500
vtest itest 0 0.6
Xvm ip im qp qm cop con vddc vdd 0 vbn vcas {pins} itest eucvec_vm
Xbuf cop con outp outn vbn vdd 0 eucvec_buf
cl1 outp 0 200f
cl2 outn 0 200f
rl outp outn 5k
{holds}
{sources}
.control
set num_threads=1
let c = 0
echo "code gm" > {out}
while c < 128
{alters}
{measure_gm}
  echo "$&c $&g" >> {out}
  destroy all
  let c = c + 1
end
.endc
.end
"""
PINS = [f"ci{b}" for b in range(6, -1, -1)] + [f"cq{b}" for b in range(6, -1, -1)] + ["eip", "ein", "eit", "eqp", "eqn", "eqt"]


def measure(corner):
    # the Q axis at code 0 routes nowhere, as the decoder sets it in the states 0 and 32 (C1)
    fixed = {f"cq{b}": 0 for b in range(7)} | {"eip": 1, "ein": 0, "eit": 0, "eqp": 0, "eqn": 0, "eqt": 0}
    sources = "\n".join(f"v{p} {p} 0 dc {{{fixed.get(p, 0)}*vdd}}" for p in PINS)
    alters = "\n".join(f"  let bit = floor(c/{2 ** b}) - 2*floor(c/{2 ** (b + 1)})\n  alter vci{b} dc = bit*1.8" for b in range(7))
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "gm.txt"
        deck = SWEEP.format(kit=KIT, corner=corner, root=ROOT, pins=" ".join(PINS), holds=HOLDS, sources=sources,
                            alters=alters, measure_gm=MEASURE_GM, out=out)
        (Path(folder) / "sweep.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        if done.returncode or "rror" in text or not out.exists():
            sys.exit(f"table: the sweep failed:\n{text[-3000:]}")
        try:
            return parse_gm(out)
        except MeasureError as error:
            sys.exit(f"table: {error}")


def parse_gm(path):
    """g(c) for c = 0..127 from the sweep's file (header 'code gm', one row a code, in order)."""
    rows = read_table(path, ["code", "gm"], 128)
    if [int(code) for code, _ in rows] != list(range(128)):
        raise MeasureError(f"{path}: the codes are not 0..127 in order")
    return [gm for _, gm in rows]


# ---- writing ------------------------------------------------------------------------------------

def write(table, law, out, gm=None):
    head = f"generated by {GENERATOR} (--law {law}); do not edit"
    svh = [f"// {head}", "// T[j]: the DAC code whose axis transconductance is cos(j x 5.625 deg) of full scale, j = 0..16.",
           "function automatic [6:0] eucvec_t(input [4:0] j);", "  case (j)"]
    svh += [f"    5'd{j}: eucvec_t = 7'd{code};" for j, code in enumerate(table)]
    svh += ["    default: eucvec_t = 7'd0;", "  endcase", "endfunction", ""]
    (out / "rtl/eucvec_table.svh").write_text("\n".join(svh))
    table_rows = rows(table)
    csv = [f"# {head}; T = {' '.join(map(str, table))}", "k,tm,tsel,ci,cq,eip,ein,eit,eqp,eqn,eqt"]
    csv += [",".join(map(str, row)) for row in table_rows]
    (out / "benches/eucvec_vectors.csv").write_text("\n".join(csv) + "\n")
    inc = [f"* {head}", "* Control vectors, one entry per row of benches/eucvec_vectors.csv (row 3k: state k in normal",
           "* mode; 3k+1: test mode on I; 3k+2: test mode on Q). Pin values are 0 or 1 (times the supply).",
           ".control",
           "set eucvec_pins = ( " + " ".join(PINS) + " )"]
    columns = {"ci": 3, "cq": 4}
    for name, col in columns.items():
        for b in range(7):
            inc.append(f"compose v_{name}{b} values " + " ".join(str((row[col] >> b) & 1) for row in table_rows))
    for offset, name in enumerate(["eip", "ein", "eit", "eqp", "eqn", "eqt"]):
        inc.append(f"compose v_{name} values " + " ".join(str(row[5 + offset]) for row in table_rows))
    pairs = itest_pairs()
    inc.append("* itest: for each axis (0 I, 1 Q) and table index j, the normal row and the test row")
    inc.append("compose it_axis values " + " ".join(str(p[0]) for p in pairs))
    inc.append("compose it_j values " + " ".join(str(p[1]) for p in pairs))
    inc.append("compose it_norm values " + " ".join(str(p[2]) for p in pairs))
    inc.append("compose it_test values " + " ".join(str(p[3]) for p in pairs))
    inc.append("compose it_code values " + " ".join(str(table[p[1]]) for p in pairs))
    inc += [".endc", ""]
    (out / "benches/eucvec_vectors.inc").write_text("\n".join(inc))
    if gm is not None:
        folder = ROOT / "build/table"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "gm_vs_code.csv").write_text("code,gm_s\n" + "".join(f"{c},{g:.6g}\n" for c, g in enumerate(gm)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--law", choices=["measured", "square"], default="measured")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT), help="the tree to write rtl/ and benches/ into (default: this one)")
    args = parser.parse_args()
    out = Path(args.out)
    for folder in ("rtl", "benches"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    if args.law == "square":
        table, gm = square_law(), None
    else:
        gm = measure(args.corner)
        table = pick(gm)
    write(table, args.law, out, gm)
    print("table: T = " + " ".join(map(str, table)))


if __name__ == "__main__":
    main()
