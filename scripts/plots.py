#!/usr/bin/env python3
"""The datasheet's curves as small PNGs in doc/plots, from the run folders of `signoff sim`.

    python3 scripts/plots.py RUN --made "WHAT" [--netlist "WHICH"] [--out doc/plots]
                             [--corners tt,ss_cold,ff_hot] [--noise-corner tt]

RUN is the --out folder of `signoff sim signoff/eucvec.toml states band hd3 hd3_states noise_stages
--corner tt,ss_cold,ff_hot` (make datasheet); each bench's data file is read from
RUN/spec/BENCH/CORNER/. --made names what made the run (the command and the commit) and --netlist
which netlists it simulated; both go into each plot's note, never a folder of the machine:
  eucvec_states.png  phase error and gain against state, each corner (states.txt; meas.phase)
  eucvec_band.png    RMS phase error and RMS gain variation of the 64 states against frequency,
                     each corner (band.txt; meas.band)
  eucvec_hd3.png     the output's harmonics 2..9 against the fundamental, 45 deg state at 200 mVppd,
                     each corner (hd3.txt, the hd3 bench's window: 10 cycles from 10 ns; meas.hd3),
                     with the level that the output's slow drift in that window gives alone at
                     each harmonic (meas.hd3.drift_floor): a bar near its mark is no harmonic
  eucvec_hd3_states.png  HD3 at 200 mVppd in the states 0, 4, ..., 60, each corner, the highest
                     marked (hd3_K.txt of the hd3_states bench; meas.hd3)
  eucvec_noise.png   each stage's share of the output noise at 1 GHz, states 0 and 8, one corner
                     (noise_stages_<k>.raw; meas.noise_stages)
Every input is read through the measurement code that the benches' post steps use, which fails on a
missing, short or garbled file; then no PNG is written and the exit status is 1. Each PNG carries a
tEXt chunk naming this generator and its run. The drawing needs matplotlib (requirements-doc.txt).
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasureError, read_table  # noqa: E402
from meas import band, hd3, noise_stages, phase  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
HD3_FROM_NS, HD3_CYCLES, HARMONICS = 10.0, 10, 9
NOISE_STATES = [0, 8]
NETLIST = "ngspice; the five leaves extracted"
HD3_STATES = list(range(0, 64, 4))
LABELS = {"source": "50 ohm source", "s2d": "s2d balun", "ppf": "PPF", "core_pairs": "core pairs",
          "core_loads": "core loads", "core_dacs": "core DACs, switches", "buf": "output buffer",
          "bias": "bias", "bench": "bench load, IREF"}


def run_dir(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        raise MeasureError(f"{folder}: no run.log (the {bench} bench did not run at {corner})")
    return folder


def states_data(run, corner):
    """(k, phase error deg, gain dB) of the 64 states."""
    rows = read_table(run_dir(run, "states", corner) / "states.txt", ["k", "phase_deg", "gain_db", "margin_mv"], phase.STATES)
    phase.figures(rows)                       # the states in order, as the post step holds them
    errors = phase.phase_errors([row[1] for row in rows])
    return [int(row[0]) for row in rows], errors, [row[2] for row in rows]


def band_data(run, corner):
    """[(f Hz, phase rms deg, gain var rms dB, gain min dB)] across the band."""
    return band.per_frequency(band.read(run_dir(run, "band", corner) / "band.txt"))


def hd3_data(run, corner):
    """([(n, dBc)], [(n, dBc)]): the harmonics 2..HARMONICS, and the level that the window's drift
    alone gives at each (meas.hd3.drift_floor)."""
    rows = read_table(run_dir(run, "hd3", corner) / "hd3.txt", ["time", "vout"])
    args = (rows, 1e9, HD3_FROM_NS * 1e-9, HD3_CYCLES, HARMONICS)
    return hd3.spectrum(*args), hd3.drift_floor(*args)


def hd3_states_data(run, corner):
    """[(k, dBc, swing V)] of the states 0, 4, ..., 60."""
    return hd3.over_states(run_dir(run, "hd3_states", corner), HD3_STATES, 1e9, HD3_FROM_NS * 1e-9, HD3_CYCLES)


def noise_data(run, corner, temp_c):
    """{state: {group: %}} and {state: NF dB}."""
    folder = run_dir(run, "noise_stages", corner)
    shares, nfs = {}, {}
    for state in NOISE_STATES:
        shares[state], nfs[state] = noise_stages.state_figures(
            noise_stages.read_raw(folder / f"noise_stages_{state}.raw"), temp_c)
    return shares, nfs


def corner_temp(run, corner):
    """The corner's temperature, from the deck that signoff wrote ('.temp T')."""
    deck = run_dir(run, "noise_stages", corner) / "run.sp"
    for line in deck.read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            try:
                return float(words[1])
            except ValueError:
                break
    raise MeasureError(f"{deck}: no '.temp T' line")


def load(run, corners, noise_corner):
    """Every input, read before anything is drawn."""
    return {
        "states": {c: states_data(run, c) for c in corners},
        "band": {c: band_data(run, c) for c in corners},
        "hd3": {c: hd3_data(run, c) for c in corners},
        "hd3_states": {c: hd3_states_data(run, c) for c in corners},
        "noise": noise_data(run, noise_corner, corner_temp(run, noise_corner)),
    }


def draw(data, made, netlist, out, noise_corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    out.mkdir(parents=True, exist_ok=True)
    note = f"{netlist}; {made}"
    written = []

    def save(fig, name, what):
        fig.text(0.01, 0.005, note, fontsize=6, color="0.4", va="bottom")
        path = out / name
        fig.savefig(path, dpi=100, metadata={"Software": None,
                                            "Comment": f"generated by scripts/plots.py ({made}): {what}"})
        plt.close(fig)
        written.append(path)

    corners = list(data["states"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in corners:
        ks, errors, gains = data["states"][corner]
        top.plot(ks, errors, marker=".", linewidth=0.8, label=corner)
        bottom.plot(ks, gains, marker=".", linewidth=0.8, label=corner)
    top.set_ylabel("phase error, deg")
    top.set_title("Phase error (mean offset removed) and gain of each state at 1 GHz (states bench)")
    bottom.set_ylabel("gain, dB")
    bottom.set_xlabel("state k (asks for k x 5.625 deg)")
    bottom.set_xticks(range(0, 65, 8))
    fig.legend(*top.get_legend_handles_labels(), ncol=3, loc="lower right", fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, "eucvec_states.png", "phase error and gain against state")

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in corners:
        table = data["band"][corner]
        freqs = [entry[0] / 1e6 for entry in table]
        top.plot(freqs, [entry[1] for entry in table], marker=".", linewidth=0.8, label=corner)
        bottom.plot(freqs, [entry[2] for entry in table], marker=".", linewidth=0.8, label=corner)
    top.set_ylabel("RMS phase error, deg")
    top.set_ylim(bottom=0)
    top.set_title("RMS phase error and RMS gain variation of the 64 states across the band (band bench)")
    bottom.set_ylabel("RMS gain variation, dB")
    bottom.set_ylim(bottom=0)
    bottom.set_xlabel("frequency, MHz")
    fig.legend(*top.get_legend_handles_labels(), ncol=3, loc="lower right", fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, "eucvec_band.png", "RMS phase error and gain variation against frequency")

    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    width = 0.8 / len(corners)
    for i, corner in enumerate(corners):
        spectrum, drift = data["hd3"][corner]
        floor = -140.0
        places = [n + (i - (len(corners) - 1) / 2) * width for n, _ in spectrum]
        bars = axis.bar(places, [level - floor for _, level in spectrum], width, bottom=floor, label=corner)
        axis.plot(places, [level for _, level in drift], linestyle="none", marker="_", markersize=9,
                  color=bars[0].get_facecolor(), markeredgecolor="black", markeredgewidth=0.6,
                  label="window's drift alone" if i == 0 else None)
    axis.axhline(-40, color="red", linewidth=0.8, linestyle="--", label="HD3 limit, -40 dBc")
    axis.set_xticks(range(2, HARMONICS + 1))
    axis.set_xlabel("harmonic of 1 GHz")
    axis.set_ylabel("level, dBc")
    axis.set_ylim(-140, 0)
    axis.set_title("Output spectrum, 45 deg state at 200 mVppd (hd3 bench, 10 cycles from 10 ns)")
    axis.legend(ncol=5, loc="upper right", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, "eucvec_hd3.png", "harmonics against the fundamental")

    fig, axis = plt.subplots(figsize=(6.4, 3.0))
    for corner in corners:
        table = data["hd3_states"][corner]
        axis.plot([k for k, _, _ in table], [v for _, v, _ in table], marker=".", linewidth=0.8, label=corner)
        k, value = hd3.worst(table)
        axis.annotate(f"{value:.1f} dBc, state {k}", (k, value), textcoords="offset points", xytext=(4, 4), fontsize=6)
    axis.axhline(-40, color="red", linewidth=0.8, linestyle="--", label="HD3 limit, -40 dBc")
    axis.set_xticks(HD3_STATES)
    axis.set_xlabel("state k (asks for k x 5.625 deg)")
    axis.set_ylabel("HD3, dBc")
    axis.set_title("HD3 at 200 mVppd against state (hd3_states bench, 10 cycles from 10 ns)")
    axis.legend(ncol=4, loc="lower right", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, "eucvec_hd3_states.png", "HD3 against state")

    shares, nfs = data["noise"]
    groups = [g for g in noise_stages.GROUPS]
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    width = 0.8 / len(NOISE_STATES)
    for i, state in enumerate(NOISE_STATES):
        values = [shares[state][g] for g in groups]
        bars = axis.bar([x + (i - (len(NOISE_STATES) - 1) / 2) * width for x in range(len(groups))], values, width,
                        label=f"state {state} ({state * 5.625:g} deg), NF {nfs[state]:.2f} dB")
        axis.bar_label(bars, fmt="%.1f", fontsize=6, padding=1)
    axis.set_xticks(range(len(groups)))
    axis.set_xticklabels([LABELS[g] for g in groups], rotation=25, ha="right")
    axis.set_ylabel("share of the output noise, %")
    axis.set_title(f"Output noise at 1 GHz by stage, {noise_corner} (.noise estimate, noise_stages bench)")
    axis.legend(loc="upper right")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "eucvec_noise.png", "share of the output noise by stage")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--noise-corner", default="tt")
    parser.add_argument("--made", required=True, help="what made the run: the command and the commit")
    parser.add_argument("--netlist", default=NETLIST)
    args = parser.parse_args(argv)
    try:
        data = load(args.run, args.corners.split(","), args.noise_corner)
    except MeasureError as error:
        print(f"Error: plots: {error}", file=sys.stderr)
        return 1
    for path in draw(data, args.made, args.netlist, Path(args.out), args.noise_corner):
        size = path.stat().st_size
        print(f"plots: {path} ({size // 1024} kB)")
        if size > 100 * 1024:
            print(f"Error: plots: {path} is {size} bytes, over 100 kB", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
