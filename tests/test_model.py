"""The model's parameter fits (model/fit.py), the model bench's figures (model/bench.py), and the
Verilog-A model itself against the fits' equations (one ngspice run of the 64 states)."""
import cmath
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from meas import MeasureError, ngspice
from model import bench, fit

ROOT = Path(__file__).resolve().parent.parent
TABLE = [127, 126, 121, 114, 106, 96, 86, 75, 65, 54, 45, 35, 27, 19, 12, 6, 0]
CODES = [(TABLE[k], TABLE[16 - k]) for k in range(17)]
UNIT = 12.75e-6

# a known circuit: every figure params.txt would hold, made from these parameters
KNOWN = {
    **{f"wi{b}": UNIT * 2 ** b * (1 + 0.01 * b) for b in range(7)},
    **{f"wq{b}": UNIT * 2 ** b * (1 - 0.005 * b) for b in range(7)},
    "gipr1": 5.7e-3, "gipr2": -4.0e-3, "gipr3": 1.8e-3, "gipr4": -3.7e-4, "gipi1": -3.9e-5, "gipi2": 1.8e-5,
    "ginr1": 5.8e-3, "ginr2": -4.2e-3, "ginr3": 1.9e-3, "ginr4": -3.9e-4, "gini1": -3.5e-5, "gini2": 1.5e-5,
    "gqpr1": 5.5e-3, "gqpr2": -3.8e-3, "gqpr3": 1.7e-3, "gqpr4": -3.5e-4, "gqpi1": -3.0e-5, "gqpi2": 1.0e-5,
    "gqnr1": 5.4e-3, "gqnr2": -3.6e-3, "gqnr3": 1.6e-3, "gqnr4": -3.3e-4, "gqni1": -2.5e-5, "gqni2": 0.8e-5,
    "ai0r": -0.2, "ai0i": -0.0002, "ai1r": -0.058, "ai1i": 0.015, "ai2r": -0.057, "ai2i": 0.018,
    "aq0r": 0.08, "aq0i": 0.197, "aq1r": -0.033, "aq1i": 0.059, "aq2r": -0.032, "aq2i": 0.059,
    "g0": 8.0e-4, "g1": 3.9e-4, "g2": -7.0e-5, "c0": 7.0e-14, "c1": -2.0e-15, "c2": 4.0e-16,
    "ro": 113.0, "fb": 2.0e10, "ab": 0.87, "vocm": 0.65, "ivdd": 5.7e-3, "vref": 0.72, "iref0": 101e-6,
}


def known_records(params=KNOWN):
    """params.txt's text for the known circuit."""
    lines = ["# made by tests/test_model.py"]
    for axis in "iq":
        lines.append(f"dac {axis} zero 1e-10")
        lines += [f"dac {axis} {b} {params[f'w{axis}{b}'] + 1e-10!r}" for b in range(7)]
    load = fit.load_impedance()
    zo = params["ro"]
    zpin = 1 / (1 / load + 1 / zo)
    gain = params["ab"] / complex(1, fit.F0 / params["fb"]) / (1 + zo / load)
    full_i = sum(params[f"wi{b}"] for b in range(7))
    full_q = sum(params[f"wq{b}"] for b in range(7))

    def c(z):
        return f"{z.real!r} {z.imag!r}"

    for k, (ci, cq) in enumerate(CODES):
        ii = fit.tail([params[f"wi{b}"] for b in range(7)], ci)
        iq = fit.tail([params[f"wq{b}"] for b in range(7)], cq)
        xi, xq = ii / fit.X_UNIT, iq / fit.X_UNIT
        vi = 1 / complex(params["ai0r"] + params["ai1r"] * xi + params["ai2r"] * xq, params["ai0i"] + params["ai1i"] * xi + params["ai2i"] * xq)
        vq = 1 / complex(params["aq0r"] + params["aq1r"] * xi + params["aq2r"] * xq, params["aq0i"] + params["aq1i"] * xi + params["aq2i"] * xq)
        basis = (1, xi + xq, xi * xi + xq * xq)
        y = sum(params[f"g{n}"] * basis[n] for n in range(3)) + 1j * fit.W0 * sum(params[f"c{n}"] * basis[n] for n in range(3))
        zc = 1 / y
        gi, gq = fit.pair_gm(params, "ip", ii), fit.pair_gm(params, "qp", iq)
        gin, gqn = fit.pair_gm(params, "in", ii), fit.pair_gm(params, "qn", iq)
        h = fit.predict(params, ci, cq, (1, 0, 1, 0) if k < 16 else (0, 1, 1, 0))
        ivdd = params["ivdd"] + (full_i - ii) + (full_q - iq)
        lines.append(f"op {k} {params['vocm']!r} {ivdd!r} {params['vref']!r} {params['iref0']!r}")
        lines.append(f"rf {k} {c(vi)} {c(vq)} {c(h)}")
        lines.append(f"zout {k} {c(zc * gain)} {c(zc)}")
        lines.append(f"zpin {k} {c(zpin)}")
        # two injections with unequal gate voltages
        for inj, (a, b) in (("i", (600 - 1300j, -10 + 90j)), ("q", (-9 + 88j, 460 - 1340j))):
            lines.append(f"gm {k} {inj} {c(a)} {c(b)} {c(gi * a + gq * b)}")
            # quadrant 2: the I- and Q- pairs, whose current leaves the outputs the other way
            lines.append(f"gmn {k} {inj} {c(a)} {c(b)} {c(-(gin * a + gqn * b))}")
    lines.append("end")
    return "\n".join(lines) + "\n"


@pytest.fixture
def records_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(known_records())
    return path


def test_the_fit_gives_back_the_known_parameters(records_file):
    params, residual = fit.fit(fit.parse(records_file), CODES)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    assert max(residual.values()) < 1e-6


def test_axis_gm_solves_both_axes():
    gi, gq = 4e-3 - 1e-5j, 1.5e-3 - 2e-5j
    record = {"i": (600 - 1300j, -10 + 90j, None), "q": (-9 + 88j, 460 - 1340j, None)}
    record = {side: (a, b, gi * a + gq * b) for side, (a, b, _) in record.items()}
    got = fit.axis_gm(record)
    assert got[0] == pytest.approx(gi, rel=1e-9) and got[1] == pytest.approx(gq, rel=1e-9)
    # the axes told apart: a gQ twice as large is not read as gI
    record2 = {side: (a, b, gi * a + 2 * gq * b) for side, (a, b, _) in record.items()}
    assert fit.axis_gm(record2)[0] == pytest.approx(gi, rel=1e-9)


@pytest.mark.parametrize("change", ["no end", "garbled", "missing state", "missing bit", "nan", "missing quadrant 2"])
def test_a_short_or_garbled_params_file_fails(tmp_path, change):
    text = known_records()
    if change == "no end":
        text = text.replace("end\n", "")
    elif change == "garbled":
        text = text.replace("zpin 3 ", "zpin 3 x")
    elif change == "missing state":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("zout 16 "))
    elif change == "missing quadrant 2":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("gmn 7 q "))
    elif change == "missing bit":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("dac q 5 "))
    else:
        text = text.replace("zpin 2 ", "zpin 2 nan 0 #", 1)
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        fit.fit(fit.parse(path), CODES)
    with pytest.raises(MeasureError):
        fit.parse(tmp_path / "absent.txt")


def test_ppf_share_known_answers():
    assert fit.ppf_phase_rms(1j) == pytest.approx(0, abs=1e-9)
    # a quadrature error d gives d / (2 sqrt 2) RMS, either sign
    for d in (2.0, -2.0):
        assert fit.ppf_phase_rms(1j * cmath.exp(1j * math.radians(d))) == pytest.approx(abs(d) / (2 * math.sqrt(2)), rel=0.01)
    # 10 % more Q: about 0.1 / (2 sqrt 2) rad, not half or twice that
    assert fit.ppf_phase_rms(1.1j) == pytest.approx(math.degrees(0.1 / (2 * math.sqrt(2))), rel=0.1)
    assert fit.ppf_phase_rms(-1j) > 90  # I and Q swapped
    with pytest.raises(MeasureError):
        fit.ppf_phase_rms(0)


def test_deviation_picks_the_worst_state_in_either_order():
    base = [k * 5.625 for k in range(64)]
    one = list(base)
    one[5] += 0.8
    one[40] -= 0.3
    other = list(base)
    other[5] -= 0.3
    other[40] += 0.8
    for a, b in ((one, base), (base, one), (other, base)):
        got = bench.deviation(a, b)
        # the mean of the 64 errors moves by 0.5/64; the worst state's difference is 0.8 less that
        assert got == pytest.approx(0.8 - 0.5 / 64, abs=1e-9)
    gains = [10.0] * 64
    worse = list(gains)
    worse[3] += 0.2
    worse[9] -= 0.1
    assert bench.gain_deviation(worse, gains) == pytest.approx(0.2 - 0.1 / 64, abs=1e-9)
    assert bench.gain_deviation(gains, worse) == pytest.approx(0.2 - 0.1 / 64, abs=1e-9)
    with pytest.raises(MeasureError):
        bench.deviation(base[:10], base)


def test_tau_is_solved_from_two_trials():
    # settling 0.4 ns + 8 tau
    trials = [(t, 0.4e-9 + 8 * t) for t in (0.25e-9, 1e-9)]
    assert bench.solve_tau(trials, 2.8e-9) == pytest.approx(0.3e-9, rel=1e-9)
    assert bench.solve_tau(list(reversed(trials)), 2.8e-9) == pytest.approx(0.3e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        bench.solve_tau([(0.25e-9, 2e-9), (1e-9, 2e-9)], 2.8e-9)


def test_the_deck_swaps_only_the_top(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("title\n* note\n.include $ROOT/spice/eucvec.spice\nvs a 0 1\n.end\n")
    text = ngspice.deck(template, [".include model.spice"], ROOT)
    assert text.split("\n")[:4] == ["title", ".include model.spice", "* note", "vs a 0 1"]
    template.write_text("title\nvs a 0 1\n.end\n")
    with pytest.raises(MeasureError):
        ngspice.deck(template, [".include model.spice"], ROOT)


def test_the_verilog_a_model_follows_the_fit_equations(tmp_path):
    """The 64 states of model/decks/states.sp on the compiled model against fit.predict."""
    osdi = ROOT / "build/model/eucvec.osdi"
    assert osdi.exists(), "build/model/eucvec.osdi is missing: make model"
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    (tmp_path / "eucvec_model.spice").write_text(bench.card(KNOWN, 0.3e-9, "test"))
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    ngspice.run(tmp_path, "states", ngspice.deck(ROOT / "model/decks/states.sp",
                                             bench.model_top(env, ROOT, tmp_path / "eucvec_model.spice"), ROOT))
    phases, gains = bench.states(tmp_path)
    vectors = [line.split(",") for line in (ROOT / "benches/eucvec_vectors.csv").read_text().split("\n")
               if line and not line.startswith(("#", "k"))]
    normal = {int(v[0]): v for v in vectors if v[1] == "0"}
    for k in range(64):
        v = normal[k]
        h = fit.predict(KNOWN, int(v[3]), int(v[4]), (int(v[5]), int(v[6]), int(v[8]), int(v[9])))
        assert phases[k] == pytest.approx(math.degrees(cmath.phase(h)), abs=0.02), k
        assert gains[k] == pytest.approx(20 * math.log10(abs(h)), abs=0.01), k


def test_an_included_project_file_gets_the_root(tmp_path):
    """ngspice reads $ROOT in an included file as it stands: the bench inlines such files."""
    inner = ROOT / "benches" / "eucvec_dec_cosim.inc"
    text = ngspice.inline(".include $ROOT/benches/eucvec_dec_cosim.inc", ROOT)
    assert "$ROOT" not in text and str(ROOT / "build/dec.vvp") in text
    assert len(text.split("\n")) == len(inner.read_text().split("\n"))
    assert ngspice.inline(".include /elsewhere/x.lib", ROOT) == ".include /elsewhere/x.lib"
    with pytest.raises(MeasureError):
        ngspice.inline(f".include {ROOT}/benches/absent.inc", ROOT)
