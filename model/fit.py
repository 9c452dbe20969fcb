"""The Verilog-A model's parameters at one corner, from the block runs of model/decks/params.sp.

params.txt holds, on the transistors at that corner:
  dac AX zero|B I      ITEST in test mode on axis AX (i, q) at code 0 and at code 2^B
  op K VCM IVDD VREF IREF  state K's operating point: output common mode, VDD pin current, IREF's
                       level and current
  rf K vI vQ h         per volt at RFIN: the PPF's I and Q outputs and the output (re im each)
  zout K z zc          an AC ampere into the core's outputs: volts at the pins and at the core
  zpin K z             an AC ampere into the pins: volts at the pins (with the bench's load)
  gm K INJ vI vQ io    gates pushed from the I or Q side, outputs held: gate volts, output current
  gmn K INJ vI vQ io   the same in state 32 + K, where the I- and Q- pairs carry the same codes
  end
for the 17 table states K = 0..16. Each axis's gm in state K solves the two injections' equations
io = gI vI + gQ vQ (design review D3: both axes on as the decoder sets them, at the ports); in
quadrant 0 that is the I+ and Q+ pairs' gm, in quadrant 2 less the I- and Q- pairs' (design review
M2: each pair its own law, as their wiring differs). The laws are least-squares fits against
x = tail / 1 mA, the tail being the sum of the ITEST bit weights of the state's code:
  g(x)     = sum_{n=1..4} gr_n x^n + j sum_{n=1..2} gi_n x^n         (each pair: ip, in, qp, qn)
  1 / v    = a0 + a1 xI + a2 xQ                                       (PPF outputs, complex)
  G + jwC  = 1 / zc = (g0 + g1 (xI + xQ) + g2 (xI^2 + xQ^2)) + jw (c0 + c1 (..) + c2 (..))
The buffer: A = z / zc (mean), the pins' own resistance ro from zpin against the bench's load
(5 kohm differential, 200 fF a side), and A without that load's divider as a gain ab behind a
pole fb.
"""
import cmath
import math

import numpy as np

from meas import MeasureError, read_text
from meas.phase import phase_errors, rms

F0 = 1e9
W0 = 2 * math.pi * F0
STATES = 17
X_UNIT = 1e-3
PAIRS = ("ip", "in", "qp", "qn")
# the benches' next stage: 5 kohm differential and 200 fF from each pin to ground (100 fF differential)
LOAD_R = 5e3
LOAD_C_DIFF = 100e-15


def parse(path):
    """The records of params.txt, checked whole."""
    lines = read_text(path).split("\n")
    dac = {"i": {}, "q": {}}
    op, rf, zout, zpin, gm, gmn = {}, {}, {}, {}, {}, {}
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] == "#":
            continue
        try:
            kind = words[0]
            if kind == "end":
                ended = True
            elif kind == "dac" and len(words) == 4 and words[1] in dac:
                dac[words[1]][words[2]] = float(words[3])
            elif kind == "op" and len(words) == 6:
                op[int(words[1])] = tuple(float(w) for w in words[2:])
            elif kind == "rf" and len(words) == 8:
                v = [float(w) for w in words[2:]]
                rf[int(words[1])] = (complex(v[0], v[1]), complex(v[2], v[3]), complex(v[4], v[5]))
            elif kind == "zout" and len(words) == 6:
                v = [float(w) for w in words[2:]]
                zout[int(words[1])] = (complex(v[0], v[1]), complex(v[2], v[3]))
            elif kind == "zpin" and len(words) == 4:
                zpin[int(words[1])] = complex(float(words[2]), float(words[3]))
            elif kind in ("gm", "gmn") and len(words) == 9 and words[2] in ("i", "q"):
                v = [float(w) for w in words[3:]]
                table = gm if kind == "gm" else gmn
                table.setdefault(int(words[1]), {})[words[2]] = (complex(v[0], v[1]), complex(v[2], v[3]), complex(v[4], v[5]))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a record: {line.strip()}") from None
    if not ended:
        raise MeasureError(f"{path}: no 'end' line: the run stopped early")
    keys = ["zero"] + [str(b) for b in range(7)]
    for axis in dac:
        if sorted(dac[axis]) != sorted(keys):
            raise MeasureError(f"{path}: the DAC readings of axis {axis} are not code 0 and the 7 bits")
    for name, table in (("op", op), ("rf", rf), ("zout", zout), ("zpin", zpin), ("gm", gm), ("gmn", gmn)):
        if sorted(table) != list(range(STATES)):
            raise MeasureError(f"{path}: '{name}' records are not the states 0..{STATES - 1}")
    if any(sorted(t[k]) != ["i", "q"] for t in (gm, gmn) for k in t):
        raise MeasureError(f"{path}: a state lacks its I or Q injection")
    numbers = [x for axis in dac.values() for x in axis.values()] + [x for row in op.values() for x in row]
    numbers += [abs(c) for table in (rf, zout) for row in table.values() for c in row] + [abs(c) for c in zpin.values()]
    numbers += [abs(c) for t in (gm, gmn) for row in t.values() for side in row.values() for c in side]
    if not all(math.isfinite(x) for x in numbers):
        raise MeasureError(f"{path}: a value is not finite")
    return {"dac": dac, "op": op, "rf": rf, "zout": zout, "zpin": zpin, "gm": gm, "gmn": gmn}


def bit_weights(dac):
    """Each bit's current (A): the ITEST reading at code 2^b less that at code 0."""
    weights = {}
    for axis in ("i", "q"):
        zero = dac[axis]["zero"]
        weights[axis] = [dac[axis][str(b)] - zero for b in range(7)]
        if any(w <= 0 for w in weights[axis]):
            raise MeasureError(f"axis {axis}: a bit weight is not positive: {weights[axis]}")
    return weights


def tail(weights, code):
    return sum(w for b, w in enumerate(weights) if code >> b & 1)


def axis_gm(record):
    """gI, gQ of one state from its two injections (io = gI vI + gQ vQ)."""
    (vi1, vq1, io1), (vi2, vq2, io2) = record["i"], record["q"]
    det = vi1 * vq2 - vq1 * vi2
    if abs(det) < 1e-12 * abs(vi1 * vq2):
        raise MeasureError("the two injections do not tell the axes apart")
    return (io1 * vq2 - vq1 * io2) / det, (vi1 * io2 - io1 * vi2) / det


def fit_law(x, g, real_order=4, imag_order=2):
    """Least squares g(x) = sum gr_n x^n + j sum gi_n x^n, n from 1."""
    x = np.asarray(x, float)
    g = np.asarray(g, complex)
    real = np.linalg.lstsq(np.stack([x ** n for n in range(1, real_order + 1)], 1), g.real, rcond=None)[0]
    imag = np.linalg.lstsq(np.stack([x ** n for n in range(1, imag_order + 1)], 1), g.imag, rcond=None)[0]
    return list(real), list(imag)


def fit(records, codes):
    """Model parameters (the names of model/eucvec.va) and the fits' worst residuals.

    codes: (CI, CQ) of the states 0..16 in normal mode, as the decoder sets them."""
    if len(codes) != STATES:
        raise MeasureError(f"{len(codes)} state codes, expected {STATES}")
    weights = bit_weights(records["dac"])
    ii = np.array([tail(weights["i"], ci) for ci, _ in codes])
    iq = np.array([tail(weights["q"], cq) for _, cq in codes])
    xi, xq = ii / X_UNIT, iq / X_UNIT
    pos = [axis_gm(records["gm"][k]) for k in range(STATES)]
    neg = [axis_gm(records["gmn"][k]) for k in range(STATES)]
    laws = {"ip": (xi, np.array([g[0] for g in pos])), "qp": (xq, np.array([g[1] for g in pos])),
            "in": (xi, -np.array([g[0] for g in neg])), "qn": (xq, -np.array([g[1] for g in neg]))}
    params = {}
    for b in range(7):
        params[f"wi{b}"] = weights["i"][b]
        params[f"wq{b}"] = weights["q"][b]
    residual = {}
    for pair in PAIRS:
        x, g = laws[pair]
        coeffs = fit_law(x, g)
        for n, c in enumerate(coeffs[0], 1):
            params[f"g{pair}r{n}"] = c
        for n, c in enumerate(coeffs[1], 1):
            params[f"g{pair}i{n}"] = c
        fitted = np.array([pair_gm(params, pair, i) for i in x * X_UNIT])
        residual[f"gm_{pair}_pct"] = float(np.max(np.abs(fitted - g)) / np.max(np.abs(g)) * 100)
    # PPF outputs under the gates' load
    basis = np.stack([np.ones(STATES), xi, xq], 1).astype(complex)
    for axis, column in (("i", 0), ("q", 1)):
        v = np.array([records["rf"][k][column] for k in range(STATES)])
        a = np.linalg.lstsq(basis, 1 / v, rcond=None)[0]
        for n in range(3):
            params[f"a{axis}{n}r"] = a[n].real
            params[f"a{axis}{n}i"] = a[n].imag
        residual[f"ppf_{axis}_pct"] = float(np.max(np.abs(1 / (basis @ a) - v) / np.abs(v)) * 100)
    # core node admittance
    y = np.array([1 / records["zout"][k][1] for k in range(STATES)])
    basis = np.stack([np.ones(STATES), xi + xq, xi ** 2 + xq ** 2], 1)
    g = np.linalg.lstsq(basis, y.real, rcond=None)[0]
    c = np.linalg.lstsq(basis, y.imag / W0, rcond=None)[0]
    for n in range(3):
        params[f"g{n}"] = g[n]
        params[f"c{n}"] = c[n]
    residual["core_node_pct"] = float(np.max(np.abs(basis @ g + 1j * W0 * (basis @ c) - y) / np.abs(y)) * 100)
    # buffer and pins
    load = 1 / (1 / LOAD_R + 1j * W0 * LOAD_C_DIFF)
    zpin = np.mean([records["zpin"][k] for k in range(STATES)])
    ro = (1 / (1 / zpin - 1 / load)).real
    if not ro > 0:
        raise MeasureError(f"the pins' resistance is not positive ({ro:g} ohm)")
    gain = np.mean([records["zout"][k][0] / records["zout"][k][1] for k in range(STATES)]) * (1 + ro / load)
    lag = -cmath.phase(gain)
    params["ro"] = ro
    params["fb"] = F0 / math.tan(lag) if lag > 1e-6 else 1e12
    params["ab"] = abs(gain) * math.sqrt(1 + (F0 / params["fb"]) ** 2)
    # DC: outputs' common mode, VDD less the DACs' dumps (a bit that is off dumps into VDD)
    full_i, full_q = sum(weights["i"]), sum(weights["q"])
    params["vocm"] = float(np.mean([records["op"][k][0] for k in range(STATES)]))
    params["ivdd"] = float(np.mean([records["op"][k][1] - (full_i - ii[k]) - (full_q - iq[k]) for k in range(STATES)]))
    params["vref"] = float(np.mean([records["op"][k][2] for k in range(STATES)]))
    params["iref0"] = float(np.mean([records["op"][k][3] for k in range(STATES)]))
    return params, residual


def ppf_ratio(records):
    """vQ / vI of the PPF under the core's load: the mean over the states 1..15 (both axes on)."""
    ratios = [records["rf"][k][1] / records["rf"][k][0] for k in range(1, STATES - 1)]
    return sum(ratios) / len(ratios)


def ppf_phase_rms(ratio, states=64):
    """The PPF's share of the RMS phase error (deg): ideal weights cos and sin of k x 360/states on
    I and Q outputs whose ratio vQ / vI is ratio (j for a perfect PPF); each state's phase is
    arg(cos t + ratio sin t), its error against t wrapped, the mean removed."""
    if not abs(ratio) > 0:
        raise MeasureError("the PPF's Q/I ratio is zero")
    phases = [math.degrees(cmath.phase(math.cos(t) + ratio * math.sin(t)))
              for t in (2 * math.pi * k / states for k in range(states))]
    return rms(phase_errors(phases, 360 / states))


def load_impedance(r=LOAD_R, c_diff=LOAD_C_DIFF, freq=F0):
    """The benches' next stage, differential: r in parallel with c_diff."""
    return 1 / (1 / r + 2j * math.pi * freq * c_diff)


def pair_gm(params, pair, current):
    """A pair's gm (complex, S) at its tail current (A): the law of model/eucvec.va (pair: ip, in,
    qp, qn)."""
    x = current / X_UNIT
    real = sum(params[f"g{pair}r{n}"] * x ** n for n in range(1, 5))
    imag = sum(params[f"g{pair}i{n}"] * x ** n for n in range(1, 3))
    return complex(real, imag)


def predict(params, ci, cq, routes, load=None):
    """v(OUTP,OUTN) / v(RFIN) at f0 in one state, by the equations of model/eucvec.va.

    ci, cq: the DAC codes; routes: (EIP, EIN, EQP, EQN) as 0 or 1; load: the differential load at
    the pins (default: the benches' next stage)."""
    ii = sum(params[f"wi{b}"] for b in range(7) if ci >> b & 1)
    iq = sum(params[f"wq{b}"] for b in range(7) if cq >> b & 1)
    return predict_tails(params, ii, iq, routes, load)


def predict_tails(params, ii, iq, routes, load=None):
    """As predict, from the two axes' tail currents (A) in place of the codes."""
    eip, ein, eqp, eqn = routes
    tip, tin, tqp, tqn = ii * eip, ii * ein, iq * eqp, iq * eqn
    xi, xq = (tip + tin) / X_UNIT, (tqp + tqn) / X_UNIT
    vi = 1 / complex(params["ai0r"] + params["ai1r"] * xi + params["ai2r"] * xq,
                     params["ai0i"] + params["ai1i"] * xi + params["ai2i"] * xq)
    vq = 1 / complex(params["aq0r"] + params["aq1r"] * xi + params["aq2r"] * xq,
                     params["aq0i"] + params["aq1i"] * xi + params["aq2i"] * xq)
    current = (pair_gm(params, "ip", tip) - pair_gm(params, "in", tin)) * vi \
        + (pair_gm(params, "qp", tqp) - pair_gm(params, "qn", tqn)) * vq
    basis = (1, xi + xq, xi * xi + xq * xq)
    admittance = sum(params[f"g{n}"] * basis[n] for n in range(3)) + 1j * W0 * sum(params[f"c{n}"] * basis[n] for n in range(3))
    load = load_impedance() if load is None else load
    return current / admittance * params["ab"] / complex(1, F0 / params["fb"]) * load / (load + params["ro"])
