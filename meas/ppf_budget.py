"""The PPF at the core's gates, its extracted netlist against its schematic (signoff/eucvec_ppf.toml).

A command bench with cell eucvec_ppf: at the corner, benches/ppf_iq.sp runs twice on the whole
circuit, each in its own process and folder, alike but for the PPF: once with its extracted netlist
($SIGNOFF_NETLIST), once with its schematic (spice/eucvec_ppf.spice). The other leaves are those that
signoff/eucvec.toml simulates: a leaf with a [[cell]] extracted netlist there (made by make layout)
as that netlist, any other as its schematic, so that the PPF sees the core's gates as drawn and the
s2d's output as its source.
In each of the states 1..15 (both axes on, as the decoder sets them) the ratio r = vQ / vI of the
differential voltages at the core's gates is taken; a perfect PPF gives r = j. Prints:
  iq_phase_err_deg   |arg r - 90 deg| of the mean ratio over the states, extracted PPF
  iq_amp_err_db      |20 log10 |r|| of the mean ratio, extracted PPF
  phase_rms_deg      the PPF's share of the RMS phase error over 64 ideal states from the mean ratio
                     (model.fit.ppf_phase_rms, as the model bench's ppf_phase_rms_deg), extracted PPF
  dphase_deg         the largest |arg r_extracted - arg r_schematic| over the states
  damp_db            the largest |20 log10 |r_extracted / r_schematic|| over the states
Exits non-zero, printing no figure, if a run fails or its table is short or garbled.

usage: python3 -m meas.ppf_budget   (from the project's root, under signoff)
"""
import cmath
import math
import tomllib
from pathlib import Path

from . import MeasureError, emit, main_guard, read_table, read_text

STATES = list(range(1, 16))
COLUMNS = ["k", "vi_re", "vi_im", "vq_re", "vq_im"]
CONFIG = "signoff/eucvec.toml"
LEAF = "eucvec_ppf"


def leaves(config_text):
    """The netlist files of the whole circuit's leaves but the PPF, as signoff/eucvec.toml gives
    them: each [[cell]]'s extracted netlist, else the schematic by [library]'s pattern."""
    try:
        config = tomllib.loads(config_text)
        library = config["library"]
        cells, pattern = library["cells"], library["schematic"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{CONFIG}: no [library] cells and schematic ({error})") from None
    if LEAF not in cells:
        raise MeasureError(f"{CONFIG}: {LEAF} is not among its cells")
    extracted = {c.get("name"): c.get("extracted") for c in config.get("cell", []) if c.get("extracted")}
    return [extracted.get(cell) or pattern.replace("{cell}", cell) for cell in cells if cell != LEAF]


def ratios(rows):
    """{k: vQ / vI} from the table's rows, which must be the states 1..15 in order."""
    if [int(r[0]) for r in rows] != STATES or any(r[0] != int(r[0]) for r in rows):
        raise MeasureError(f"the states are not {STATES[0]}..{STATES[-1]} in order")
    out = {}
    for k, a, b, c, d in rows:
        vi, vq = complex(a, b), complex(c, d)
        if abs(vi) == 0:
            raise MeasureError(f"state {int(k)}: no I signal")
        out[int(k)] = vq / vi
    return out


def wrap(deg):
    return (deg + 180.0) % 360.0 - 180.0


def figures(extracted, schematic):
    """The bench's figures from the two runs' {k: ratio}."""
    from model.fit import ppf_phase_rms

    if sorted(extracted) != STATES or sorted(schematic) != STATES:
        raise MeasureError("a run lacks some of the states 1..15")
    mean = sum(extracted.values()) / len(extracted)
    dphase = max(abs(wrap(math.degrees(cmath.phase(extracted[k] / schematic[k])))) for k in STATES)
    damp = max(abs(20 * math.log10(abs(extracted[k]) / abs(schematic[k]))) for k in STATES)
    return {"iq_phase_err_deg": abs(wrap(math.degrees(cmath.phase(mean)) - 90.0)),
            "iq_amp_err_db": abs(20 * math.log10(abs(mean))),
            "phase_rms_deg": ppf_phase_rms(mean),
            "dphase_deg": dphase,
            "damp_db": damp}


def main():
    from .ngspice import deck, environment, run

    env = environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    root = Path.cwd()
    out = Path(env["SIGNOFF_DIR"])
    includes = []
    for leaf in leaves(read_text(root / CONFIG)):
        if not (root / leaf).exists():
            raise MeasureError(f"{leaf} is missing (make build)")
        includes.append(f".include {root / leaf}")
    results = {}
    for name, ppf in (("extracted", env["SIGNOFF_NETLIST"]), ("schematic", str(root / "spice/eucvec_ppf.spice"))):
        if not Path(ppf).exists():
            raise MeasureError(f"{ppf} is missing")
        top = [f".include {env['SIGNOFF_HEADER']}", f".include {ppf}"] + includes + \
              [f".include {root}/spice/eucvec.spice"]
        run(out / name, "ppf_iq", deck(root / "benches/ppf_iq.sp", top, root))
        results[name] = ratios(read_table(out / name / "ppf_iq.txt", COLUMNS, rows=len(STATES)))
    for key, value in figures(results["extracted"], results["schematic"]).items():
        emit(key, value)


if __name__ == "__main__":
    main_guard(main)
