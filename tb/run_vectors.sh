#!/bin/sh
# Decoder checks, from the project's root: the Icarus vector check (with the stopped-clock reset
# case), the Yosys synthesis check, and build/dec.vvp for the d_cosim benches (the decoder inside
# tb/eucvec_dec_cosim.sv, the bench wrapper whose output prime works around d_cosim's
# uninitialised output record).
# Usage: sh tb/run_vectors.sh [vectors.csv]
set -e
cd "$(dirname "$0")/.."
mkdir -p build
iverilog -g2012 -I rtl -o build/dec_tb.vvp rtl/eucvec_dec.sv tb/eucvec_dec_vectors_tb.sv
vvp -n build/dec_tb.vvp +vectors="${1:-benches/eucvec_vectors.csv}"
yosys -q -l build/dec_synth.log \
  -p "read_slang -I rtl rtl/eucvec_dec.sv; synth -top eucvec_dec; check -assert; stat" >/dev/null
flops=$(awk '/Printing statistics/ {n = 0} /\$_DFF/ {n += $1} END {print n}' build/dec_synth.log)
echo "dec_synth: check passed, $flops flip-flops (14 code, 6 route, 2 synchroniser: 22)"
[ "$flops" = 22 ]
iverilog -g2012 -I rtl -o build/dec.vvp tb/eucvec_dec_cosim.sv rtl/eucvec_dec.sv
