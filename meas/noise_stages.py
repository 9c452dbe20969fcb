"""Each stage's share of the output noise at 1 GHz (noise_stages bench): an estimate from .noise.

ngspice's .noise, given a summary every point, writes each noise generator's output noise density
at v(OUTP,OUTN) (V/rtHz): a MOSFET's as onoise.m.PATH with its parts (.id, .rd, .1overf, ...), a
resistor's as onoise_r.PATH or onoise_NAME with its parts (_thermal, _1overf), and the total as
onoise_spectrum. The bench writes them in an ASCII raw file a state. Powers add: each device's
share is its density squared over the total's squared, and the devices' squares must add up to the
total's (to 1e-4), or the file is not read as whole. The devices are summed by where they sit:
  source      the bench's 50 ohm source resistor (rs)
  s2d         the balun (xdut.xs2d)
  ppf         the polyphase filter (xdut.xppf)
  core_pairs  the core's LVT devices: the four pairs and their dummies (xdut.xvm, nfet_01v8_lvt)
  core_loads  the core's poly load resistors (xdut.xvm, resistors)
  core_dacs   the rest of the core: DAC units, cascodes, steering and route switches, holds and
              inverters (xdut.xvm, nfet_01v8 and pfet_01v8)
  buf         the output followers and their sinks (xdut.xbuf)
  bias        the bias block (xdut.xbias)
  bench       the bench's next-stage load (rl, 5 kohm) and IREF's 1 Mohm (rref)
A device in none of these fails the read. The noise figure is meas.nf's, from inoise_spectrum.
Figures, for each state k: state<k>_<group>_pct for each group, state<k>_core_pct (the three core
groups), and nf_state<k>_db.

usage: python3 -m meas.noise_stages DIR --temp CELSIUS [--states 0,8] [--rs 50] [--table]
DIR holds noise_stages_<k>.raw for each state k (one point, at 1 GHz).
"""
import argparse
import math
import re
from pathlib import Path

from . import MeasureError, emit, main_guard, read_text
from .nf import nf_db

GROUPS = ["source", "s2d", "ppf", "core_pairs", "core_loads", "core_dacs", "buf", "bias", "bench"]
CORE = ["core_pairs", "core_loads", "core_dacs"]
SPECIAL = {"frequency", "inoise_spectrum", "onoise_spectrum"}
BLOCKS = {"xs2d": "s2d", "xppf": "ppf", "xbuf": "buf", "xbias": "bias"}
BENCH = {"rs": "source", "rl": "bench", "rref": "bench"}
FREQ = 1e9
SUM_TOLERANCE = 1e-4


def read_raw(path):
    """{vector name: value} of an ASCII raw file of one real point."""
    lines = read_text(path).split("\n")
    head = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no 'Variables:' line: not an ASCII raw file")
    if head.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {head.get('Flags')!r}, expected real")
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable 'No. Variables' and 'No. Points'") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected 1")
    names = []
    for number in range(start, start + count):
        words = lines[number].split() if number < len(lines) else []
        if len(words) != 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path}:{number + 1}: not variable {len(names)}: {' '.join(words)!r}")
        names.append(words[1])
    values_at = start + count
    if values_at >= len(lines) or lines[values_at].strip() != "Values:":
        raise MeasureError(f"{path}: no 'Values:' after the {count} variables")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise MeasureError(f"{path}: {len(words) - 1} values for {count} variables")
    values = {}
    for name, word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: {name} is {word}, not a finite density")
        if name in values:
            raise MeasureError(f"{path}: {name} twice")
        values[name] = value
    return values


def devices(values):
    """{device: output noise density} of the devices' totals: every onoise vector that is not a
    part (its name less a last '.part' or '_part' is another vector's)."""
    found = {}
    for name, value in values.items():
        if name in SPECIAL:
            continue
        if not (name.startswith("onoise.") or name.startswith("onoise_")):
            raise MeasureError(f"vector {name!r} is no output noise density")
        cut = max(name.rfind("."), name.rfind("_"))
        if cut > len("onoise") and name[:cut] in values:
            continue
        found[name[len("onoise") + 1:]] = value
    if not found:
        raise MeasureError("no device's noise: the run had no summary (.noise ... 1)")
    return found


def group_of(device):
    """The group of a device named as ngspice names it (m.xdut.xvm.x16.msky130_fd_pr__nfet_01v8_lvt,
    r.xdut.xppf.xr10.rbody, rs)."""
    if device in BENCH:
        return BENCH[device]
    parts = device.split(".")
    if len(parts) < 4 or parts[0] not in ("m", "r") or parts[1] != "xdut":
        raise MeasureError(f"device {device!r} is in no stage")
    block = parts[2]
    if block in BLOCKS:
        return BLOCKS[block]
    if block != "xvm":
        raise MeasureError(f"device {device!r} is in no stage")
    if parts[0] == "r":
        return "core_loads"
    model = parts[-1]
    if re.fullmatch(r"msky130_fd_pr__nfet_01v8_lvt", model):
        return "core_pairs"
    if re.fullmatch(r"msky130_fd_pr__[np]fet_01v8", model):
        return "core_dacs"
    raise MeasureError(f"device {device!r}: model {model} is in no group of the core")


def shares(values):
    """({group: share of the output noise power, in %}, total density V/rtHz)."""
    if "onoise_spectrum" not in values or "frequency" not in values:
        raise MeasureError("no onoise_spectrum or frequency")
    if not math.isclose(values["frequency"], FREQ, rel_tol=1e-9):
        raise MeasureError(f"the point is at {values['frequency']:g} Hz, not {FREQ:g} Hz")
    total = values["onoise_spectrum"] ** 2
    if not total > 0:
        raise MeasureError("the total output noise is zero")
    power = dict.fromkeys(GROUPS, 0.0)
    for device, density in devices(values).items():
        power[group_of(device)] += density ** 2
    added = sum(power.values())
    if abs(added / total - 1) > SUM_TOLERANCE:
        raise MeasureError(f"the devices add up to {added / total * 100:.4f} % of the total, not 100 %")
    if power["source"] <= 0:
        raise MeasureError("the source resistor makes no noise")
    return {group: 100 * value / total for group, value in power.items()}, math.sqrt(total)


def state_figures(values, temp_c, rs=50.0):
    """{group: %} with 'core', and the NF in dB, of one state's raw file."""
    found, _ = shares(values)
    found["core"] = sum(found[group] for group in CORE)
    if "inoise_spectrum" not in values:
        raise MeasureError("no inoise_spectrum")
    return found, nf_db(values["inoise_spectrum"] ** 2, temp_c, rs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("dir")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--states", default="0,8")
    parser.add_argument("--rs", type=float, default=50.0)
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args()
    try:
        states = [int(word) for word in args.states.split(",")]
    except ValueError:
        raise MeasureError(f"--states {args.states!r} is not a list of states") from None
    for state in states:
        found, nf = state_figures(read_raw(Path(args.dir) / f"noise_stages_{state}.raw"), args.temp, args.rs)
        if args.table:
            print(f"state {state}: " + ", ".join(f"{group} {found[group]:.2f} %" for group in GROUPS + ["core"]))
        for group in GROUPS + ["core"]:
            emit(f"state{state}_{group}_pct", found[group])
        emit(f"nf_state{state}_db", nf)


if __name__ == "__main__":
    main_guard(main)
