#!/usr/bin/env python3
"""gm/ID tables of the kit's devices, by ngspice DC sweeps, for sizing.

For each device, length and source-body voltage it sweeps Vgs at a fixed Vds and writes
build/gmid/DEVICE_L<l>_vsb<v>.csv with one row a bias point:
  vgs (V), id_um (A per um of width), gm_id (1/V), gm_gds, cgg_um (F per um), ft_ghz, vdsat (V), vth (V)
All magnitudes are for the device's own polarity (a PFET's vgs is Vsg). The pairs of the
vector-sum core sit at a source-body voltage of 0.4-0.6 V (their tails ride on the DAC stack),
so the LVT table is taken at those voltages too. The tables are build output (make gmid), not
committed: the netlists' sizing comments name the table that each figure comes from.

usage: gmid.py [--corner tt] [--out build/gmid]
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
W = 5.0  # um; the tables are per um of width, and 5 um keeps narrow-width effects out
# device: (lengths in um, source-body voltages, Vds)
DEVICES = {
    "nfet_01v8": ([0.15, 0.25, 0.5, 1.0], [0.0, 0.3], 0.6),
    "nfet_01v8_lvt": ([0.15, 0.25, 0.5], [0.0, 0.4, 0.6], 0.5),
    "pfet_01v8": ([0.15, 0.35, 0.5, 1.0], [0.0], 0.6),
}
PARAMS = ["gm", "id", "gds", "cgg", "vdsat", "vth"]


def deck(device, length, vsb, vds, corner, out):
    pfet = device.startswith("p")
    inst = f"m.xm1.msky130_fd_pr__{device}"
    sign = -1 if pfet else 1
    # The device's source is node s at 0 V; its body is held at -vsb (NFET) or +vsb (PFET).
    return f"""* gm/ID sweep {device} L={length} vsb={vsb}
.lib {KIT} {corner}
XM1 d g 0 b sky130_fd_pr__{device} w={W} l={length} ad={W * 0.29} as={W * 0.29} pd={2 * W + 0.58} ps={2 * W + 0.58}
vd d 0 {sign * vds}
vg g 0 0
vb b 0 {-sign * vsb}
.control
set num_threads=1
save {' '.join(f'@{inst}[{p}]' for p in PARAMS)}
dc vg 0 {sign * 1.8} {sign * 0.02}
wrdata {out} {' '.join(f'@{inst}[{p}]' for p in PARAMS)}
.endc
.end
"""


def table(device, length, vsb, vds, corner):
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "out.txt"
        (Path(folder) / "g.sp").write_text(deck(device, length, vsb, vds, corner, out))
        done = subprocess.run(["ngspice", "-b", "g.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode or not out.exists():
            sys.exit(f"gmid: ngspice failed for {device} L={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = []
        for line in out.read_text().split("\n"):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(PARAMS):
                sys.exit(f"gmid: unparsed line from ngspice: {line!r}")
            vgs = abs(float(words[0]))
            gm, ident, gds, cgg, vdsat, vth = (abs(float(words[2 * i + 1])) for i in range(len(PARAMS)))
            if ident < 1e-12 or gm <= 0:
                continue
            ft = gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else float("nan")
            rows.append((vgs, ident / W, gm / ident, gm / gds if gds > 0 else float("inf"), cgg / W, ft, vdsat, vth))
        return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for device, (lengths, vsbs, vds) in DEVICES.items():
        for length in lengths:
            for vsb in vsbs:
                rows = table(device, length, vsb, vds, args.corner)
                path = folder / f"{device}_L{length:g}_vsb{vsb:g}.csv"
                with open(path, "w") as stream:
                    stream.write(f"# gm/ID table, {device} W={W:g} L={length:g} Vsb={vsb:g} Vds={vds:g} at {args.corner}; written by scripts/gmid.py\n")
                    stream.write("vgs,id_um,gm_id,gm_gds,cgg_um,ft_ghz,vdsat,vth\n")
                    for row in rows:
                        stream.write(",".join(f"{value:.5g}" for value in row) + "\n")
                print(f"gmid: {path} ({len(rows)} points)")


if __name__ == "__main__":
    main()
