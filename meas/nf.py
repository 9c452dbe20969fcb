"""Spot noise figure referred to the 50 ohm source (noise bench).

ngspice's .noise gives the total noise referred to the source's EMF, the source resistor's own
noise at the simulation temperature T included. With k Boltzmann's constant and T0 = 290 K:
    F = 1 + (vn2 - 4 k T Rs) / (4 k T0 Rs),   NF = 10 log10 F.
nf_db is the worse of the states measured.

usage: python3 -m meas.nf FILE --temp CELSIUS [--rs 50]
FILE: header 'state vn2' (state k, input-referred noise in V^2/Hz at 1 GHz), one row a state.
"""
import argparse
import math

from . import MeasureError, emit, main_guard, read_table

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(vn2, temp_c, rs=50.0):
    if not vn2 > 0 or rs <= 0:
        raise MeasureError(f"noise {vn2} V^2/Hz or source {rs} ohm is not positive")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    return 1 + (vn2 - 4 * BOLTZMANN * kelvin * rs) / (4 * BOLTZMANN * T0 * rs)


def nf_db(vn2, temp_c, rs=50.0):
    factor = noise_factor(vn2, temp_c, rs)
    if factor <= 0:
        raise MeasureError(f"noise factor {factor:.4g} is not positive: the noise is below the source's own")
    return 10 * math.log10(factor)


def worst(rows, temp_c, rs=50.0):
    """(state, NF dB) of the worse state."""
    return max(((int(state), nf_db(vn2, temp_c, rs)) for state, vn2 in rows), key=lambda pair: pair[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--rs", type=float, default=50.0)
    args = parser.parse_args()
    rows = read_table(args.file, ["state", "vn2"])
    for state, vn2 in rows:
        emit(f"nf_state{int(state)}_db", nf_db(vn2, args.temp, args.rs))
    emit("nf_db", worst(rows, args.temp, args.rs)[1])


if __name__ == "__main__":
    main_guard(main)
