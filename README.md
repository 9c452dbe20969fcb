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
 RFIN -----| MIM -> common-gate  -> P |--||--+--> eucvec_ppf ==IP/IM/QP/QM==> eucvec_vm
 (50 ohm   |   \-> common-source -> N |--||--+    2 staggered RC stages        I+ I- Q+ Q- LVT pairs,
  source)  | noise-cancelling balun,  |           (1.35 / 0.73 GHz)          shared poly loads (VDDC),
           | poly loads (VDD)         |                                      tails <- DAC_I, DAC_Q
           +--------------------------+                                      (7 bit, cascoded,
                  IREF -> eucvec_bias -> VBN, VCAS, VBIN, VBCORE (replicas)   steering, one-hot
                                                                              routes) -> ITEST
 CLK RSTN PH[5:0] TM TSEL -> eucvec_dec (SystemVerilog, VDDD/VSSD)          core OUTP/OUTN
        -> CI[6:0] CQ[6:0] EIP EIN EIT EQP EQN EQT                          -> eucvec_buf -> OUTP, OUTN
```

Leaves, one a file: spice/eucvec_bias.spice, eucvec_s2d.spice, eucvec_ppf.spice, eucvec_vm.spice,
eucvec_buf.spice; spice/eucvec.spice is the analog top, which joins them with estimated wire loads
until the top is drawn. rtl/eucvec_dec.sv is the decoder, rtl/eucvec_table.svh its generated
table. All five leaves are drawn, each by its own short gdstk script under layout/ with the shared
primitives of layout/prims.py, and each is DRC-clean (KLayout and Magic) and LVS-matched in its
own signoff configuration (signoff/eucvec_LEAF.toml):

| leaf | drawn size | what the drawing keeps | picture |
|---|---|---|---|
| eucvec_vm, the core | 86.6 x 108.7 um | the four LVT pairs in one row in common centroid, VSS between and outside the I and Q input lines, one interleaved common-centroid unit array of both DACs (254 units) | doc/plots/eucvec_vm_layout.png |
| eucvec_s2d, the balun | 143.7 x 110.6 um | the loads as five units of one strip (the cancellation's ratio 1.5), MCG and MCS of one finger shape | doc/plots/eucvec_s2d_layout.png |
| eucvec_ppf, the polyphase filter | 87.9 x 100.4 um | four phase columns alike, each with dummy strips and a VSS shield; the rotation on the output bus, so no wrap-round wire | doc/plots/eucvec_ppf_layout.png |
| eucvec_buf, the output buffer | 24.8 x 33.7 um | followers and sinks interdigitated on one diffusion each, dummies at the ends | doc/plots/eucvec_buf_layout.png |
| eucvec_bias | 54.0 x 40.9 um | each mirror interdigitated with its reference, the replicas in the fingers they copy | doc/plots/eucvec_bias_layout.png |

The datasheet, with every curve, the model and the decoder's timing, is doc/datasheet.md; how the
benches measure and why each leaf is sized and drawn as it is are in doc/design_notes.md.

## Results

Every figure below is from the CI job (`bash .ci/run`, which runs `make test`: the pytest suite,
then `signoff run` on each configuration in signoff/) on a clean clone of commit cf0c1a8
(2026-12-22, empty HOME, 387 s on 8 cores); **all six configurations ended SIGNOFF PASS**.
In that run **all five leaves are extracted** (Magic's netlists through signoff, C only, parallel
fingers merged) and joined by the analog top's estimated wire loads (the top is not drawn yet):
each analog figure is marked "five leaves extracted". "model" marks the Verilog-A model, "RTL" the
decoder in Icarus, "routed" the decoder after the kit's stock OpenROAD flow. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, low).
Mismatch rows use 8 fixed-seed samples; the worst sample is given. All errors are untrimmed.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| RMS phase error, 64 states, .ac at 1 GHz (states) | <= 4 deg | 1.05 | 1.27 | 0.92 | met, five leaves extracted |
| RMS phase error with mismatch, 8 samples (states) | <= 4 deg | 1.13 | 1.50 | 1.08 | met, five leaves extracted |
| RMS gain variation, 64 states (states) | <= 0.8 dB | 0.24 | 0.11 | 0.29 | met, five leaves extracted |
| RMS gain variation with mismatch, 8 samples (states; project's row at the extremes) | <= 0.8 dB | 0.25 | 0.12 | 0.30 | met, five leaves extracted |
| Gain of the weakest state, RFIN pin to output (states) | >= -4 dB | 16.9 | 19.2 | 14.6 | met, five leaves extracted |
| HD3, 200 mVppd, 45 deg state (hd3) | <= -40 dBc | -52.8 | -55.9 | -49.8 | met, five leaves extracted |
| NF at 1 GHz, 50 ohm, worse of 0 and 45 deg (noise) | <= 15 dB | 11.2 | 9.2 | 12.6 | met, five leaves extracted |
| ITEST against in-circuit tail, 8 samples (itest) | <= 2 % | 0.40 | 0.09 | 0.66 | met, five leaves extracted |
| Supply power, largest word (sweep) | <= 20 mW | 16.4 | | | met, five leaves extracted |
| Steps of the 64-word sweep (sweep) | >= 64 | 64 | | | met, five leaves extracted |
| Steps of the crossing words, 0,1,15,16,31,32,33,47,48,63,0 (cross) | >= 8 | 10 | 10 | 10 | met, five leaves extracted |
| Settling to 1 deg after a word's clock edge (cross; project's row) | <= 10 ns | 3.7 | 3.7 | 4.0 | met, five leaves extracted |
| Settling after power-up, to 1 deg and 0.1 dB (powerup; project's row) | <= 1 us | 0.49 | 0.62 | 0.38 | met, five leaves extracted |
| DAC stack margin, least Vds - Vdsat, 8 samples (states; project's row, C3) | >= 100 mV | 137 | 118 | 156 | met, five leaves extracted |
| Model against transistors, largest per-state phase difference (model) | <= 1.5 deg | 0.78 | 0.80 | 0.67 | met, model and five leaves extracted |
| The model's settling, crossing words (model; project's row) | <= 10 ns | 3.7 | 3.7 | 4.0 | met, model |
| The PPF's share of the RMS phase error (model; project's row) | <= 1.0 deg | 0.33 | 0.25 | 0.19 | met, five leaves extracted |
| A die's phase table against its transistors, by its corner's law, 8 samples (dietable; project's row) | <= 1.5 deg | 1.15 | 1.15 | 0.99 | met, model and five leaves extracted |
| Current density: least ratio of the kit's DC limit to the current, every listed strap (density; project's row) | >= 1 | | | 1.16 | met, five leaves drawn |
| Decoder bench failures (logic) | 0 | 0 | | | met, RTL |
| Decoder outputs X or Z after reset (logic) | 0 | 0 | | | met, RTL |
| Router DRC and antenna violations (flow) | 0 | 0 | | | met, routed |
| Setup / hold slack, slow corner, 5 % derate (flow) | >= 0 ns | 2.40 / 0.16 | | | met, routed |
| Setup / hold slack, fast corner, 5 % derate (flow) | >= 0 ns | 4.10 / 0.10 | | | met, routed |
| Stretch: RMS phase error | <= 2 deg | 1.05 | 1.27 | 0.92 | met (gates nothing) |
| Stretch: HD3 | <= -50 dBc | -52.8 | -55.9 | **-49.8** | missed at ff_hot (gates nothing; signoff/pending) |
| Core alone: Q against I gain at full scale, 8 samples (blk_vm; eucvec_vm.toml) | <= 0.15 dB | 0.025 | | | met, extracted |
| Core alone: ITEST at full scale (blk_vm) | <= 2 % | 0.26 | 0.03 | 0.45 | met, extracted |
| Core's inputs: coupling imbalance (caps; D2) / spread of their wiring | <= 0.5 fF / 2 % | 0.000 / 0.88 | | | met, extracted |
| PPF alone: Q/I phase / amplitude error at the core's gates (ppf; eucvec_ppf.toml) | <= 2.8 deg / 0.43 dB | 0.94 / 0.019 | 0.72 / 0.005 | 0.49 / 0.032 | met, extracted |
| PPF alone: extracted against schematic, phase / amplitude (ppf) | <= 0.3 deg / 0.05 dB | 0.11 / 0.013 | 0.06 / 0.011 | 0.15 / 0.011 | met, extracted |
| PPF's outputs: coupling imbalance (caps) | <= 0.5 fF | 0.00005 | | | met, extracted |
| s2d alone: gain / output balance (blk_s2d; eucvec_s2d.toml) | >= 15 dB / <= -25 dB | 17.5 / -37.9 | 18.2 / -37.2 | 17.1 / -32.8 | met, extracted |
| Buffer alone: gain (blk_buf; eucvec_buf.toml) | >= -2 dB | -1.45 | -1.51 | -1.64 | met, extracted |
| Bias alone: supply current / DAC unit margin (blk_bias; eucvec_bias.toml) | <= 0.4 mA / >= 100 mV | 0.356 / 156 | 0.346 / 137 | 0.364 / 174 | met, extracted |
| DRC (KLayout, Magic), LVS, extraction of each of the five leaves (eucvec_LEAF.toml) | zero, match | | | | pass |
| Planted faults: PPF I/Q swap, PPF stage-2 resistor (both redraw and re-extract the PPF), decoder Q sign bit; DAC unit on the MSB line, PPF resistor drawn short (LVS), PPF output shield drawn one line off (extracted PPF's row) | caught | | | | 6 of 6 caught |

The slow and fast timing corners are the kit's ss 1.60 V and ff 1.95 V Liberty views, each the
worse of -40 C and 100 C. The strap with the least current-density margin is the core's switch
row 3 VDD via2 on the I side (one cut for 32 units, ratio 1.16). Outside CI: the crossings, 100
mismatch samples, each leaf's cost (`make leafcost`), the rows over IREF and the ITEST level at
three corners, the band 0.9-1.1 GHz, the per-stage noise, HD3 over the states and the model's long
records are in doc/datasheet.md, each with the run that made it. What is not met or not built
stands in signoff/pending, which CI prints: the on-chip calibration that the specification leaves
to later work, the DAC margin at one crossing with mismatch, the NF budget of the leaves'
extraction, and the stretch HD3 at ff_hot. Design failures and attempts are in doc/failures.md,
and the review findings with the runs that answer them in doc/design_review.rst.

## Commands

- `make`: builds everything from source (the Python packages of requirements.txt, the decoder's
  table and vectors in build/gen, the decoder for d_cosim, the Verilog-A model in build/model, the
  five leaves' GDS in build/gds and their extracted netlists in build/pex) and runs the main job:
  the 64-state .ac run at tt with the five leaves extracted, printing each state's phase, phase
  error and gain, and the RMS figures.
- `make test`: the project's test, which is what .ci/run runs after installing what it needs:
  the build, the pytest suite (tests/), then `signoff run` whole on each configuration in signoff/,
  printing each configuration's wall time and signoff/pending.

Other targets, outside CI: `make generated` rewrites the committed generated files
(rtl/eucvec_table.svh, benches/eucvec_vectors.*, benches/words_*.inc); signoff's rebuilt check
holds them to what the build makes. `make layout` draws and extracts the five leaves; `make gmid`
writes the gm/ID tables used for sizing (build/gmid; nothing in the build reads them). `make cards`
writes the model's cards (model/cards) from the model bench at the three corners; `make records`
runs the model's long records into build/records. `make flow` runs the decoder through the stock
flow into build/flow. `make crossings`, `make montecarlo` and `make oprange` run the crossings of
the specification's ranges, 100 mismatch samples at tt and ss_cold, and the rows over IREF and the
ITEST level; `make leafcost` runs the states, hd3 and noise benches with the core and one other
leaf extracted, to show what each drawing costs. `make datasheet` runs the curves' benches and
draws doc/plots (matplotlib, from requirements-doc.txt); `make plots` renders the five layout
pictures.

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
each drawn leaf's DRC, LVS and extraction; its last line is the verdict, and only **SIGNOFF PASS**
is signed off. All six configurations in signoff/ (eucvec.toml and one a drawn leaf) end SIGNOFF
PASS today.

## Repository

spice/ the analog leaves and top; layout/ one gdstk script a leaf, their shared primitives
(prims.py) and the extraction configuration that make layout uses; benches/ plain ngspice decks (states, hd3, noise, itest,
sweep, cross, powerup, band, noise_stages, and block benches blk_*) with their shared includes;
meas/ the measurement code that the benches' post steps run; model/ the Verilog-A model, its cards,
its bench (bench.py, fit.py, decks/), its long records and the production phase table; rtl/ the
decoder; tb/ its self-checking bench, reset test, vector check and d_cosim wrapper; flow/ the
decoder's ORFS flow; scripts/ gm/ID tables, the table and word generators, the merge of the
extracted netlist's parallel fingers, the crossings and operating-range tables and the plots;
signoff/ the configurations, the locked limits (an exact copy) and the pending list; crossings/
and oprange/ the outside-CI configurations; tests/ the pytest suite, tests/cases/ the project's own
inputs, tests/faults/ planted faults; doc/ datasheet.md, failures.md, design_review.rst and plots/.
