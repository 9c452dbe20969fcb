"""The model bench: the Verilog-A model (model/eucvec.va) held to the transistors at one corner.

A command bench of signoff/eucvec.toml, with the five leaves in its cell list: it runs from the
project's root with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the leaves, the core
extracted) and SIGNOFF_DIR set, and makes every run itself (benches share no results):
  1. params   model/decks/params.sp on the transistors; model/fit.py turns it into the model's
              parameters, written as a card (eucvec_model.spice, a subcircuit eucvec that holds
              the model) that takes the place of spice/eucvec.spice in any bench;
  2. states   model/decks/states.sp, the 64 states at 1 GHz, on the transistors and on the model;
              phase_dev_deg is the largest per-state difference of the phase errors (each with its
              own mean removed), gain_dev_db likewise for the gain in dB;
  3. settling benches/cross.sp (the decoder acting in d_cosim) on the transistors, and on the model
              at two trial time constants; the tails' pole tau is then set so that the model's
              worst settling matches the transistors' (settling is close to d + L tau), and the
              model is run once more at that tau to print its own settling.
Prints phase_dev_deg, gain_dev_db, phase_rms_deg (the model's own), ppf_phase_rms_deg (the PPF's
share of the RMS phase error, from its Q/I ratio under the core's load), settle_ns (the model's),
settle_tr_ns (the transistors'), tau_ns. Exits non-zero, printing no figure, if any run fails.

usage: python3 -m model.bench   (from the project's root, under signoff)
"""
import csv
import os
import subprocess
import sys
from pathlib import Path

from meas import MeasureError, emit, main_guard, read_table
from meas import demod
from meas.phase import phase_errors, rms

from . import fit

TOP_LINE = ".include $ROOT/spice/eucvec.spice"
CROSS = dict(words="cross", t0_ns=27.0, word_ns=20.0, window_ns=8.0, load_ns=3.0, settle_deg=1.0)
TAU_TRIAL_NS = (0.25, 1.0)
TAU_RANGE_NS = (0.01, 20.0)
PORTS = ("RFIN OUTP OUTN IREF ITEST VDD VDDC VSS CI6 CI5 CI4 CI3 CI2 CI1 CI0 "
         "CQ6 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0 EIP EIN EIT EQP EQN EQT")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {' '.join(missing)} (the model bench runs under signoff)")
    return {name: os.environ[name] for name in names}


def deck(template, top, root):
    """The template deck with its top's .include line replaced by the lines of top."""
    lines = Path(template).read_text().split("\n")
    found = [i for i, line in enumerate(lines) if line.strip() == TOP_LINE]
    if len(found) != 1:
        raise MeasureError(f"{template}: expected one line '{TOP_LINE}'")
    body = lines[1:found[0]] + lines[found[0] + 1:]
    return "\n".join([lines[0]] + top + [inline(line, root) for line in body]) + "\n"


def inline(line, root, depth=0):
    """$ROOT made the project's root; a project file's .include is inlined, with its own $ROOT
    made the root too (ngspice reads $ROOT in an included file as it stands)."""
    line = line.replace("$ROOT", str(root))
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_relative_to(root):
        if depth > 4:
            raise MeasureError(f"{words[1]}: includes nest too deep")
        try:
            text = Path(words[1]).read_text()
        except OSError as error:
            raise MeasureError(f"{words[1]}: {error.strerror}") from None
        return "\n".join(inline(inner, root, depth + 1) for inner in text.split("\n"))
    return line


def run(folder, name, text):
    """ngspice in its own folder; a non-zero exit or an error line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    errors = [line for line in output.split("\n") if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice {folder / name}.sp failed: {(errors or ['exit %d' % done.returncode])[0]}")


def table_codes(root):
    """(CI, CQ) of the states 0..16 in normal mode, from the decoder's vectors."""
    path = root / "benches/eucvec_vectors.csv"
    rows = csv.DictReader(line for line in path.read_text().split("\n") if line and not line.startswith("#"))
    codes = {int(r["k"]): (int(r["ci"]), int(r["cq"])) for r in rows if r["tm"] == "0"}
    if sorted(codes) != list(range(64)):
        raise MeasureError(f"{path}: not the 64 states")
    return [codes[k] for k in range(fit.STATES)]


def card(params, tau, corner="?"):
    """The model's card: a subcircuit eucvec with the analog top's ports, holding the model."""
    values = dict(params, tau=tau)
    lines = [f"* generated by model/bench.py at corner {corner} (parameters by model/fit.py; make cards copies it to model/cards); do not edit",
             "* eucvec's Verilog-A model (model/eucvec.va, build/model/eucvec.osdi) in place of spice/eucvec.spice",
             f".subckt eucvec {PORTS}", f"Nmodel {PORTS} eucvec_va", ".model eucvec_va eucvec"]
    lines += [f"+ {name}={float(value):.9g}" for name, value in values.items()]
    return "\n".join(lines + [".ends eucvec"]) + "\n"


def model_top(env, root, card_path):
    osdi = root / "build/model/eucvec.osdi"
    if not osdi.exists():
        raise MeasureError(f"{osdi} is missing: make model builds it")
    return [".control", f"pre_osdi {osdi}", ".endc", f".param vdd={env['SIGNOFF_VDD']}",
            f".temp {env['SIGNOFF_TEMP']}", f".include {card_path}"]


def states(folder):
    rows = read_table(folder / "states.txt", ["k", "phase_deg", "gain_db"], rows=64)
    if [int(r[0]) for r in rows] != list(range(64)):
        raise MeasureError(f"{folder}/states.txt: the states are not 0..63 in order")
    return [r[1] for r in rows], [r[2] for r in rows]


def deviation(model, transistors):
    """Largest per-state difference of the phase errors (each less its own mean), in degrees."""
    if len(model) != len(transistors):
        raise MeasureError("the model's and the transistors' states differ in number")
    return max(abs(a - b) for a, b in zip(phase_errors(model), phase_errors(transistors)))


def gain_deviation(model, transistors):
    """Largest per-state difference of the gains in dB, less the mean difference."""
    if len(model) != len(transistors):
        raise MeasureError("the model's and the transistors' states differ in number")
    diffs = [a - b for a, b in zip(model, transistors)]
    mean = sum(diffs) / len(diffs)
    return max(abs(d - mean) for d in diffs)


def settle(folder):
    """Worst settling (s) of the cross words from cross.txt."""
    rows = read_table(folder / "cross.txt", ["time", "vout", "vin", "psup"])
    words = demod.words_of(CROSS["words"])
    t0, word, window = CROSS["t0_ns"] * 1e-9, CROSS["word_ns"] * 1e-9, CROSS["window_ns"] * 1e-9
    phases, _ = demod.analyse(rows, words, t0, word, window, fit.F0)
    return demod.settling(rows, words, phases, t0, word, fit.F0, CROSS["load_ns"] * 1e-9, CROSS["settle_deg"])


def solve_tau(trials, target):
    """tau (s) at which settling d + L tau meets target, from two trials [(tau, settle), ...]."""
    (t1, s1), (t2, s2) = sorted(trials)
    if not (t2 > t1 and s2 > s1):
        raise MeasureError(f"the model's settling did not grow with tau: {s1:g} s at {t1:g}, {s2:g} s at {t2:g}")
    slope = (s2 - s1) / (t2 - t1)
    tau = t1 + (target - s1) / slope
    low, high = TAU_RANGE_NS[0] * 1e-9, TAU_RANGE_NS[1] * 1e-9
    return min(max(tau, low), high)


def main():
    env = environment()
    root = Path.cwd()
    out = Path(env["SIGNOFF_DIR"])
    transistors = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                   f".include {root}/spice/eucvec.spice"]
    # 1. parameters from the transistors
    run(out / "params", "params", deck(root / "model/decks/params.sp", transistors, root))
    records = fit.parse(out / "params/params.txt")
    params, residual = fit.fit(records, table_codes(root))
    for name, value in residual.items():
        print(f"* fit residual {name}: {value:.3g}")

    def model_run(name, template, tau):
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "eucvec_model.spice").write_text(card(params, tau, env["SIGNOFF_CORNER"]))
        run(folder, name, deck(template, model_top(env, root, folder / "eucvec_model.spice"), root))
        return folder

    # 2. the 64 states, transistors and model
    run(out / "states_tr", "states", deck(root / "model/decks/states.sp", transistors, root))
    phase_tr, gain_tr = states(out / "states_tr")
    phase_m, gain_m = states(model_run("states_model", root / "model/decks/states.sp", TAU_TRIAL_NS[0] * 1e-9))
    # 3. settling: transistors, then the model at two trial taus and at the matched one
    run(out / "cross_tr", "cross", deck(root / "benches/cross.sp", transistors, root))
    target = settle(out / "cross_tr")
    trials = [(t * 1e-9, settle(model_run(f"cross_model_{i}", root / "benches/cross.sp", t * 1e-9)))
              for i, t in enumerate(TAU_TRIAL_NS)]
    tau = solve_tau(trials, target)
    settled = settle(model_run("cross_model", root / "benches/cross.sp", tau))
    (out / "eucvec_model.spice").write_text(card(params, tau, env["SIGNOFF_CORNER"]))
    emit("phase_dev_deg", deviation(phase_m, phase_tr))
    emit("gain_dev_db", gain_deviation(gain_m, gain_tr))
    emit("phase_rms_deg", rms(phase_errors(phase_m)))
    emit("ppf_phase_rms_deg", fit.ppf_phase_rms(fit.ppf_ratio(records)))
    emit("settle_ns", settled * 1e9)
    emit("settle_tr_ns", target * 1e9)
    emit("tau_ns", tau * 1e9)


if __name__ == "__main__":
    main_guard(main)
