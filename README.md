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
The datasheet, with every curve, the model, the decoder's timing and the design notes of each
block, is doc/datasheet.md.

## Results

Every figure below is from the CI job (`bash .ci/run`, which runs `make test`: the pytest suite,
then `signoff run` on signoff/eucvec.toml and signoff/eucvec_vm.toml) on a clean clone of commit
02e4094 (2026-12-22, empty HOME, 429 s on 8 cores); **both configurations ended SIGNOFF PASS**.
The job was run again on commit 9418c23, after the netlists' and benches' comments were trimmed:
green in 429 s, with every figure below unchanged.
In that run the core eucvec_vm is its **extracted** layout (Magic's netlist through signoff, C
only, parallel fingers merged) and the bias, s2d, PPF and output buffer are **schematic**: each
analog figure is marked "extracted core" (signoff's own table says "met on the schematic", since
four of the five blocks are schematic). "model" marks the Verilog-A model, "RTL" the decoder in
Icarus, "routed" the decoder after the kit's stock OpenROAD flow. Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, low).
Mismatch rows use 8 fixed-seed samples; the worst sample is given. All errors are untrimmed.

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
| Model against transistors, largest per-state phase difference (model) | <= 1.5 deg | 0.52 | 0.72 | 0.53 | met, model and extracted core |
| The model's settling, crossing words (model; project's row) | <= 10 ns | 2.6 | 3.3 | 2.5 | met, model |
| The PPF's share of the RMS phase error (model; project's row) | <= 1.0 deg | 0.09 | 0.81 | 0.67 | met, extracted core |
| Decoder bench failures (logic) | 0 | 0 | | | met, RTL |
| Decoder outputs X or Z after reset (logic) | 0 | 0 | | | met, RTL |
| Router DRC and antenna violations (flow) | 0 | 0 | | | met, routed |
| Setup / hold slack, slow corner, 5 % derate (flow) | >= 0 ns | 2.53 / 0.17 | | | met, routed |
| Setup / hold slack, fast corner, 5 % derate (flow) | >= 0 ns | 4.10 / 0.10 | | | met, routed |
| Stretch: RMS phase error | <= 2 deg | 0.55 | 1.32 | 0.92 | met (gates nothing) |
| Stretch: HD3 | <= -50 dBc | -53.9 | -57.3 | -50.7 | met (gates nothing) |
| Core alone: Q against I gain at full scale, 8 samples (blk_vm; eucvec_vm.toml) | <= 0.15 dB | 0.031 | | | met, extracted core |
| Core alone: ITEST at full scale (blk_vm) | <= 2 % | 0.05 | 0.02 | 0.18 | met, extracted core |
| Coupling imbalance of the inputs (caps; D2) | <= 0.5 fF | 0.000 | | | met, extracted |
| Spread of the inputs' wiring capacitance (caps) | <= 2 % | 0.88 | | | met, extracted |
| DRC (KLayout, Magic), LVS, extraction of eucvec_vm (eucvec_vm.toml) | zero, match | | | | pass |
| Planted faults: PPF I/Q swap, PPF stage-2 resistor (caught by the model bench's PPF share), decoder Q sign bit, DAC unit on the MSB line (LVS) | caught | | | | 4 of 4 caught |

The slow and fast timing corners are the kit's ss 1.60 V and ff 1.95 V Liberty views, each the
worse of -40 C and 100 C. Outside CI: the crossings, 100 mismatch samples, the operating range
(IREF 60-140 uA, ITEST level 0.4-1.6 V), the band 0.9-1.1 GHz, the per-stage noise, the HD3
spectrum and the model's long records (all 4,096 word transitions, the band) are in
doc/datasheet.md, each with the run that made it. What is not built stands in signoff/pending,
which CI prints: only the on-chip calibration that the specification leaves to later work. Design
failures and attempts are in doc/failures.md, and the review findings with the runs that answer
them in doc/design_review.rst.

## Commands

- `make`: builds everything from source (the Python packages of requirements.txt, gm/ID tables in
  build/gmid, the decoder's table and vectors in build/gen, the decoder for d_cosim, the
  Verilog-A model in build/model, the drawn core's GDS in build/gds and its extracted netlist in
  build/pex) and runs the main job: the 64-state .ac run at tt with the extracted core, printing
  each state's phase, phase error and gain, and the RMS figures.
- `make test`: the project's test, which is what .ci/run runs after installing what it needs:
  the build, the pytest suite (tests/), then `signoff run` whole on each configuration in signoff/,
  printing each configuration's wall time and signoff/pending.

Other targets, outside CI: `make generated` rewrites the committed generated files
(rtl/eucvec_table.svh, benches/eucvec_vectors.*, benches/words_*.inc); signoff's rebuilt check
holds them to what the build makes. `make layout` draws and extracts the core. `make cards`
writes the model's cards (model/cards) from the model bench at the three corners; `make records`
runs the model's long records into build/records. `make flow` runs the decoder through the stock
flow into build/flow. `make crossings`, `make montecarlo` and `make oprange` run the crossings of
the specification's ranges, 100 mismatch samples at tt and ss_cold, and the rows over IREF and the
ITEST level. `make datasheet` runs the curves' benches and draws doc/plots (matplotlib, from
requirements-doc.txt); `make plots` renders the layout picture.

## The model and the production phase table

model/eucvec.va is the behavioural model, with the analog top's ports. Compile it with `make
model` (build/model/eucvec.osdi); a card of model/cards (written by `make cards` from the model
bench at tt, ss_cold or ff_hot) defines a subcircuit `eucvec` holding it, so a receiver's deck
takes it in place of spice/eucvec.spice:

```
.control
pre_osdi build/model/eucvec.osdi
.endc
.include model/cards/eucvec_tt.spice
```

`python3 -m model.phase_table READINGS.csv --law tt|ss_cold|ff_hot [--out TABLE.csv]` turns one
die's ITEST readings into its per-state phase and gain table through the model's equations. The
readings are a plain CSV: a header line `axis,j,code,itest_ua`, then one row for each axis (`i`,
`q`) and each j = 0..16, where code is the table's T[j] and itest_ua the reading in uA at that
code in test mode (lines starting with # are comments). Example: tests/cases/itest_example_tt.csv.
The output gives, for each state k, error_deg (phase less k x 5.625 deg, less the mean), gain_db,
and spread_deg and spread_db, the range of each over the three corners' gm laws for the same
readings.

## Tools that the project needs

ngspice (45, with XSPICE and d_cosim), OpenVAF, Icarus Verilog, Python 3 with pytest and gdstk
(requirements.txt), Yosys, Magic and netgen (through signoff), the OpenROAD flow scripts with
openroad and OpenSTA (`sta`) for the decoder's flow, KLayout (its Python module for the layout
picture), the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command (`signoff help`).
signoff judges every row of the specification over corners and mismatch, the planted faults, and
the drawn core's DRC, LVS and extraction; its last line is the verdict, and only **SIGNOFF PASS**
is signed off. Both signoff/eucvec.toml and signoff/eucvec_vm.toml end SIGNOFF PASS today.

## Repository

spice/ the analog leaves and top; layout/ the core's layout script (and the extraction
configuration that make layout uses); benches/ plain ngspice decks (states, hd3, noise, itest,
sweep, cross, powerup, band, noise_stages, and block benches blk_*) with their shared includes;
meas/ the measurement code that the benches' post steps run; model/ the Verilog-A model, its cards,
its bench (bench.py, fit.py, decks/), its long records and the production phase table; rtl/ the
decoder; tb/ its self-checking bench, reset test, vector check and d_cosim wrapper; flow/ the
decoder's ORFS flow; scripts/ gm/ID tables, the table and word generators, the merge of the
extracted netlist's parallel fingers, the crossings and operating-range tables and the plots;
signoff/ the configurations, the locked limits (an exact copy) and the pending list; crossings/
and oprange/ the outside-CI configurations; tests/ the pytest suite, tests/cases/ the project's own
inputs, tests/faults/ planted faults; doc/ datasheet.md, failures.md, design_review.rst and plots/.
