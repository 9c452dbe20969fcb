# eucvec

eucvec is a 1 GHz, 6-bit programmable vector-modulator phase shifter on SKY130: the per-element
complex weight of an adaptive-antenna receiver, one copy per antenna element. It covers 360 deg in
64 steps of 5.625 deg by constant-amplitude vector summation. A polyphase filter turns the RF input
into quadrature; four differential pairs (I+, I-, Q+, Q-) add I and Q with weights set by their
tail currents, which two 7-bit current DACs supply; a registered decoder maps the phase word to
the two DAC codes and one-hot tail routes from a table measured from the pairs' transconductance
against tail current, so that the I and Q transconductances follow cos and sin of the target
angle. All errors are untrimmed.

## Block diagram

```
           +------- eucvec_s2d -------+  MIM  VBCORE (bias resistors)
 RFIN -----| MIM -> common-gate  -> P |--||--+--> eucvec_ppf ==IP/IM/QP/QM==> eucvec_vm (drawn)
 (50 ohm   |   \-> common-source -> N |--||--+    2 staggered RC stages        I+ I- Q+ Q- LVT pairs,
  source)  | noise-cancelling balun,  |           (0.83 / 1.18 GHz)          shared poly loads (VDDC),
           | poly loads (VDD)         |                                      tails <- DAC_I, DAC_Q
           +--------------------------+                                      (7 bit, cascoded,
                  IREF -> eucvec_bias -> VBN, VCAS, VBIN, VBCORE (replicas)   steering, one-hot
                                                                              routes) -> ITEST
 CLK RSTN PH[5:0] TM TSEL -> eucvec_dec (SystemVerilog, VDDD/VSSD)          core OUTP/OUTN
        -> CI[6:0] CQ[6:0] EIP EIN EIT EQP EQN EQT                          -> eucvec_buf -> OUTP, OUTN
```

Leaves, one a file: spice/eucvec_bias.spice, eucvec_s2d.spice, eucvec_ppf.spice, eucvec_vm.spice,
eucvec_buf.spice; spice/eucvec.spice is the analog top. rtl/eucvec_dec.sv is the decoder,
rtl/eucvec_table.svh its generated table. The vector-sum core eucvec_vm is drawn by
layout/eucvec_vm.py (gdstk; 86.6 x 108.7 um, 9,413 um2): from the supply down, the two loads
between dummy strips; the four pairs in one row, each split into two islands that mirror each
other about the centre line, the halves of each island in common centroid (A B B A B A A B)
between dummy gates; the input lines, with VSS between and outside the I and Q lines; the tail
lines, route switches and holds; the inverters; the cascodes and steering switches in two mirrored
halves; and one unit array of both DACs (254 units on a 16 x 16 grid inside a dummy ring, rows
alternating I Q Q I, each bit's sites turned about the centre). Picture: doc/plots/eucvec_vm_layout.png.

## Results

Every figure below is from the CI job (`bash .ci/run`, which runs `make test` and so `signoff run`
on signoff/eucvec.toml and signoff/eucvec_vm.toml) on a clean clone of commit c8be502
(2026-12-22, empty HOME, 288 s on 8 cores). In that run the core eucvec_vm is its **extracted**
layout (Magic's netlist through signoff, parallel fingers merged) and the bias, s2d, PPF and output
buffer are **schematic** (not drawn): each figure is marked "extracted core". The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
85 C, low). Mismatch rows use 8 fixed-seed samples; for them the worst sample is given.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| RMS phase error, 64 states, .ac at 1 GHz (states) | <= 4 deg | 0.55 | 1.32 | 0.92 | met, extracted core |
| RMS phase error with mismatch, 8 samples (states) | <= 4 deg | 0.62 | 1.48 | 1.09 | met, extracted core |
| RMS gain variation, 64 states (states) | <= 0.8 dB | 0.20 | 0.10 | 0.30 | met, extracted core |
| RMS gain variation with mismatch, 8 samples (states; project's row) | <= 0.8 dB | | 0.13 | 0.32 | met, extracted core |
| Gain of the weakest state, RFIN pin to output (states) | >= -4 dB | 18.0 | 20.2 | 15.6 | met, extracted core |
| HD3, 200 mVppd, 45 deg state (hd3) | <= -40 dBc | -53.9 | -57.3 | -50.7 | met, extracted core |
| NF at 1 GHz, 50 ohm, worse of 0 and 45 deg (noise) | <= 15 dB | 10.5 | 8.7 | 11.9 | met, extracted core |
| ITEST against in-circuit tail, 8 samples (itest) | <= 2 % | 0.27 | 0.13 | 0.50 | met, extracted core |
| Supply power, largest word (sweep) | <= 20 mW | 16.4 | | | met, extracted core |
| Steps of the 64-word sweep (sweep) | >= 64 | 64 | | | met, extracted core |
| Steps of the crossing words (cross) | >= 8 | 8 | 8 | 8 | met, extracted core |
| Settling to 1 deg after a word's clock edge (cross; project's row) | <= 10 ns | 2.6 | 3.3 | 2.5 | met, extracted core |
| Settling after power-up, to 1 deg and 0.1 dB (powerup; project's row) | <= 1 us | 0.52 | 0.66 | 0.40 | met, extracted core |
| Stretch: RMS phase error | <= 2 deg | 0.55 | 1.32 | 0.92 | met (gates nothing) |
| Stretch: HD3 | <= -50 dBc | -53.9 | -57.3 | -50.7 | met (gates nothing) |
| Core alone: Q against I gain at full scale (blk_vm; signoff/eucvec_vm.toml) | <= 0.15 dB | 0.0000006 | 0.00004 | 0.0000015 | met, extracted core |
| Core alone: the same with mismatch, 8 samples (blk_vm) | <= 0.15 dB | 0.031 | | | met, extracted core |
| Core alone: ITEST at full scale (blk_vm) | <= 2 % | 0.05 | 0.02 | 0.18 | met, extracted core |
| Coupling imbalance of the inputs, from the extracted netlist (caps; D2) | <= 0.5 fF | 0.000 | | | met, extracted |
| Spread of the inputs' wiring capacitance (caps) | <= 2 % | 0.88 | | | met, extracted |
| DRC (KLayout, Magic), LVS, extraction of eucvec_vm (signoff/eucvec_vm.toml) | zero, match | | | | SIGNOFF PASS |
| Model against transistors, logic bench, reset test, flow and slack | | | | | not built: signoff/pending |

From the same run: the DACs' least Vds - Vdsat over the 64 states (states bench, dac_margin_mv)
is 162 mV at tt, 112 mV at ss_cold and 132 mV at ff_hot (least of the 8 tt samples 127 mV); the
longest settling over all 64 word steps of the sweep at tt is 4.3 ns; the extracted wiring of IP,
IM, QP and QM is 36.9, 36.7, 36.9 and 36.6 fF, of OUTP and OUTN 42.4 and 40.3 fF, of each DAC
output 125 fF. The decoder's table, T[0..16] = 127 126 121 114 106 96 86 75 65 54 45 35 27 19 12
6 0, is measured at tt by scripts/table.py from the pairs' gm at the core's ports. Outside CI, the
crossings (`make crossings`) and 100 mismatch samples (`make montecarlo`) are recorded in
doc/failures.md, with what they found. What is not met or not built stands in signoff/pending,
which CI prints; design failures and attempts are in doc/failures.md, and the review findings with
the runs that answer them in doc/design_review.rst.

Timing of the decoder: PH, TM and TSEL are synchronous to CLK and are loaded by the rising edge
that samples them; the outputs change just after that edge and hold while the clock is stopped.
RSTN low gives state 0 at once; after RSTN rises, the first word is loaded on the third rising
edge (two edges for the reset synchroniser). Co-simulated logic draws no supply current, so the
decoder's power is not in the power row; its 100 MHz clock's tenth harmonic falls on the carrier,
so the clock may be stopped between word updates.

## Commands

- `make`: builds everything from source (the Python packages of requirements.txt, gm/ID tables in
  build/gmid, the decoder's table and vectors in build/gen, the decoder for d_cosim, the drawn
  core's GDS in build/gds and its extracted netlist in build/pex) and runs the main job: the
  64-state .ac run at tt with the extracted core, printing each state's phase, phase error and
  gain, and the RMS figures.
- `make test`: the project's test, which is what .ci/run runs after installing what it needs:
  the build, the pytest suite (tests/), then `signoff run` whole on each configuration in signoff/,
  printing each configuration's wall time and signoff/pending.

Other targets: `make generated` rewrites the committed generated files (rtl/eucvec_table.svh,
benches/eucvec_vectors.*, benches/words_*.inc) from their generators; signoff's rebuilt check
holds the committed copies to the ones that the build makes. `make layout` draws and extracts the
core; `make crossings` and `make montecarlo` run the crossings of the specification's ranges and
100 mismatch samples at tt and ss_cold, outside CI; `make plots` renders the layout picture.

## Tools that the project needs

ngspice (45, with XSPICE and d_cosim), Icarus Verilog, Python 3 with pytest and gdstk
(requirements.txt), Yosys, Magic and netgen (through signoff), KLayout's Python module for the
layout picture, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command
(`signoff help`). signoff judges every row of the specification over corners and mismatch, and
the drawn core's DRC, LVS and extraction; its last line is the verdict, and only **SIGNOFF PASS**
is signed off. Today signoff/eucvec.toml ends SIGNOFF OPEN (everything that fails is on
signoff/pending) and signoff/eucvec_vm.toml ends SIGNOFF PASS.

## Repository

spice/ leaves and top; layout/ the core's layout script (and the extraction configuration that
make layout uses); benches/ plain ngspice decks (states, hd3, noise, itest, sweep, cross, powerup,
and block benches blk_*) with their shared includes; meas/ the measurement code that the benches'
post steps run (phase, demodulation and settling, HD3, NF, ITEST, power-up, wiring capacitance,
Monte Carlo statistics); rtl/ the decoder; tb/ its Icarus check; scripts/ gm/ID tables, the table
and word generators, the merge of the extracted netlist's parallel fingers, the crossings table
and the layout picture; signoff/ the configurations (eucvec.toml, every row; eucvec_vm.toml, the
drawn core), the locked limits (an exact copy) and the pending list; crossings/ the crossings'
configuration (outside CI); tests/ the pytest suite, tests/faults/ planted faults; doc/
failures.md, design_review.rst and plots/.
