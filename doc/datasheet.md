# eucvec: 1 GHz, 6-bit vector-modulator phase shifter (SKY130)

eucvec is the complex weight of one antenna element in an adaptive-antenna receiver: it turns a
single-ended 1 GHz input into a differential output advanced by k x 5.625 deg, k = 0..63, with a
nearly constant gain. One copy sits in each element's path. Analog blocks on sky130 1.8 V devices;
the decoder on sky130_fd_sc_hd. **Every error in this datasheet is untrimmed**: no calibration of
any kind is applied to any figure.

- 360 deg in 64 steps of 5.625 deg by constant-amplitude vector summation: a polyphase filter
  makes quadrature, four differential pairs (I+, I-, Q+, Q-) add I and Q, and two 7-bit current
  DACs set their tails from a table of the pairs' measured transconductance.
- RMS phase error @CI_PHASE@ deg, RMS gain variation @CI_GVAR@ dB, gain +@CI_GMIN@ dB or more,
  HD3 @CI_HD3@ dBc or less, NF @CI_NF@ dB or less at the three corners (extracted core).
- Test mode: either DAC to the ITEST pin, read within @CI_ITEST@ % of the in-circuit tail current
  with mismatch; a production phase table from those readings (model/phase_table.py).
- A Verilog-A model (OpenVAF) with the analog top's ports, held within @CI_MODEL@ deg of the
  transistors in every state at every corner, with the output's settling after a word step.
- Registered decoder: one register stage, synchronous word, asynchronous reset with a two-flop
  synchronised release; the clock may stop between word updates.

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

State k = PH = 16q + m (quadrant q, m = 0..15). T[j], j = 0..16, is the code whose axis
transconductance is cos(j x 5.625 deg) of full scale: T = 127 126 121 114 106 96 86 75 65 54 45
35 27 19 12 6 0, measured at tt from the pairs' gm at the core's ports (scripts/table.py).

| q | CI | I route | CQ | Q route |
|---|---|---|---|---|
| 0 | T[m] | EIP | T[16-m] | EQP |
| 1 | T[16-m] | EIN | T[m] | EQP |
| 2 | T[m] | EIN | T[16-m] | EQN |
| 3 | T[16-m] | EIP | T[m] | EQN |

## Pins

| pin | type | dir | description | min | typ | max |
|---|---|---|---|---|---|---|
| RFIN | signal | in | single-ended RF; the common-gate device's source through 16 pF is the 50 ohm match (S11 -11.2 to -12.1 dB); held at 0 V DC by 20 kohm | | 0 V DC | |
| OUTP, OUTN | signal | out | differential RF to the next stage, source followers; characterised into 200 fF a side and 5 kohm differential | | 0.65 V DC (tt) | |
| IREF | analog | in | reference current into the bias diode | @OP_IREF_MIN@ uA | 100 uA | @OP_IREF_MAX@ uA |
| ITEST | analog | out | test current pin: in test mode the selected DAC's current flows into it; the tester holds it at a fixed level | @OP_VT_MIN@ V | 0.6 V | @OP_VT_MAX@ V |
| CLK | digital | in | decoder clock, VDDD levels | | 100 MHz | 100 MHz |
| RSTN | digital | in | reset, active low: asserts at once, releases through a two-flop synchroniser | | | |
| PH[5:0] | digital | in | phase word k, synchronous to CLK | | | |
| TM, TSEL | digital | in | test mode; test select (0: DAC_I, 1: DAC_Q), synchronous to CLK | | | |
| VDD | power | | analog supply | 1.62 V | 1.8 V | 1.98 V |
| VDDC | power | | the core's load resistors only; the same rail as VDD on its own pin, so the in-circuit tail current can be read | VDD - 50 mV | VDD | VDD + 50 mV |
| VSS | ground | | analog ground | | 0 V | |
| VDDD, VSSD | power, ground | | the decoder's cells (sky130_fd_sc_hd) | 1.62 V | 1.8 V | 1.98 V |

Inside eucvec the decoder's outputs CI[6:0], CQ[6:0], EIP, EIN, EIT, EQP, EQN and EQT drive the
core's input inverters; spice/eucvec.spice, the analog top, has them as inputs.

## Operating conditions

| condition | min | typ | max | note |
|---|---|---|---|---|
| VDD, VDDC, VDDD | 1.62 V | 1.8 V | 1.98 V | VDDC within 50 mV of VDD (crossings, outside CI) |
| temperature | -40 C | 27 C | 85 C | |
| process | ss | tt | ff | sf and fs at the crossings (outside CI) |
| IREF | @OP_IREF_MIN@ uA | 100 uA | @OP_IREF_MAX@ uA | @OP_IREF_NOTE@ |
| tester's ITEST level | @OP_VT_MIN@ V | 0.6 V | @OP_VT_MAX@ V | @OP_VT_NOTE@ |
| RF source | | 50 ohm | | |
| output load | | 200 fF a side to VSS, 5 kohm differential | | the benches' model of the next stage |
| CLK | | 100 MHz | | may stop between word updates |

@OP_TEXT@

## Results

@RESULTS@

## Curves

@CURVES@

## Settling after a word step

The output's phase is within 1 deg of the new word's phase this long after the clock edge that
loads the word. Transistors: the cross bench (words 0, 15, 16, 31, 32, 47, 48, 63, 0, the decoder
acting in d_cosim, extracted core) in CI; the model: the model bench's own run of the same deck
with the model in place of the circuit, its tails' time constant tau set so that its worst
settling matches the transistors' (CI run, below), and the long record of every one of the
4,096 word transitions on the model (`make records`, model/records.py, on the committed cards).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors, cross words, worst (ns; CI, extracted core) | @CI_SETTLE_TT@ | @CI_SETTLE_SS@ | @CI_SETTLE_FF@ |
| model, the same words, worst (ns; CI, model) | @CI_MSETTLE_TT@ | @CI_MSETTLE_SS@ | @CI_MSETTLE_FF@ |
| model's tau (ns) | @CI_TAU_TT@ | @CI_TAU_SS@ | @CI_TAU_FF@ |
| transistors, 64-word sweep 0..63, 0, worst (ns; CI, extracted core) | @CI_SWEEP_SETTLE@ | | |
| model, all 4,096 transitions: median / 99 % / worst (ns; make records, model) | 2.30 / 2.70 / 2.70 | 2.90 / 3.40 / 3.50 | 2.20 / 2.50 / 2.60 |
| model, all 4,096 transitions: steps that moved wrong | 0 | 0 | 0 |

The slowest model transitions are the steps across two quadrants into a state near an axis
(for example 47 to 31 and 15 to 63 at ss_cold): the axis that turns on starts from zero current.

![settling](plots/eucvec_settling.png)


## ITEST and the production phase table

In test mode (TM = 1) the DAC of the axis that TSEL selects goes to ITEST alone; the other axis
routes normally. The tester holds ITEST at a fixed level (0.6 V here) and reads the current.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest error of the reading against the in-circuit tail, every table code, both DACs, 8 mismatch samples (% ; code 0 as % of an LSB; CI, extracted core) | @CI_ITEST_TT@ | @CI_ITEST_SS@ | @CI_ITEST_FF@ |

**Production phase table.** `python3 -m model.phase_table READINGS.csv --law tt` turns one die's
readings into each state's phase error and gain by the model's equations (model/fit.py, the same
as model/eucvec.va), with the gm law, the PPF and the output from the named corner's model card
(model/cards). The readings file is a plain CSV: a header line `axis,j,code,itest_ua`, then one
row for each axis (i, q) and each j = 0..16, the code being T[j] and the reading in uA; lines that
start with # are comments. The table gives, for k = 0..63, error_deg (the state's phase less
k x 5.625 deg, less the mean), gain_db, and spread_deg and spread_db: the range of that figure over
the three corners' laws for the same readings. The readings fix the DAC currents but not the
pairs' gm law (design review D5): the example die tests/cases/itest_example_tt.csv, a typical
die's currents, gives 0.47 deg RMS by the tt law, 1.36 by the ss_cold law and 1.02 by the ff_hot
law, with a spread of up to 1.9 deg in one state. A few RF phase measurements choose the law
before any calibration uses the table. The figures are untrimmed.


## The Verilog-A model

model/eucvec.va (Verilog-A, compiled by OpenVAF into build/model/eucvec.osdi, `make model`) has
the analog top's ports: a card of model/cards (`make cards`) defines a subcircuit eucvec that
holds it, so any bench of the project takes it in place of spice/eucvec.spice, with the decoder
still in d_cosim:

```
.control
pre_osdi build/model/eucvec.osdi
.endc
.include model/cards/eucvec_tt.spice
```

Its equations, at f0 = 1 GHz:

- tails: each pair's tail is the sum of the set bits' DAC weights (from ITEST, scaled by IREF)
  when its route is on, through a first-order pole tau (ddt; the settling);
- quadrature: two first-order all-passes of V(RFIN), 90 deg apart at f0 with flat amplitude;
- PPF: 1 / vI = aI0 + aI1 xI + aI2 xQ and likewise vQ (complex, x = an axis's tail / 1 mA): the
  core's gates load the PPF more as their tails grow;
- pairs: each pair's gm(I) = sum gr_n x^n + j sum gi_n x^n, fitted over the 17 table states with
  both axes on as the decoder sets them, measured at the core's ports (design review D3);
- output: the core node's G + jwC, growing with both axes' tails; the buffer's gain with a pole,
  behind its output resistance to the pins; VDD, VDDC and ITEST carry the currents that the
  circuit's do.

The model bench (model/bench.py, a command bench of signoff/eucvec.toml) makes the parameters at
each corner from runs on the transistors with the extracted core (model/decks/params.sp), then runs
the 64 states and the cross words on both. Figures (CI run, below):

| | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| largest per-state phase difference, model against transistors, mean offsets removed (deg) | @CI_MDEV_TT@ | @CI_MDEV_SS@ | @CI_MDEV_FF@ | 1.5 |
| largest per-state gain difference, mean removed (dB) | @CI_MGDEV_TT@ | @CI_MGDEV_SS@ | @CI_MGDEV_FF@ | |
| the model's own RMS phase error (deg) | @CI_MRMS_TT@ | @CI_MRMS_SS@ | @CI_MRMS_FF@ | |
| the PPF's share of the RMS phase error, from its Q/I ratio under the core's load (deg) | @CI_PPF_TT@ | @CI_PPF_SS@ | @CI_PPF_FF@ | 1.0 |

The largest differences lie in quadrants 1 and 3, whose I- and Q- pairs the parameter runs do
not measure (design review M2). On the model, across 0.9 to 1.1 GHz (`make records`, 21 points):
the worst RMS phase error over the band is 0.52 / 1.33 / 1.07 deg and the worst RMS gain
variation 0.20 / 0.16 / 0.31 dB at tt / ss_cold / ff_hot, against the transistors' in Curves.


## The decoder

rtl/eucvec_dec.sv, synthesisable SystemVerilog with no simulation switch; 22 flip-flops (14 code,
6 route, 2 synchroniser).

- **Timing.** PH, TM and TSEL are synchronous to CLK (100 MHz). Every output is a flip-flop
  loaded on the rising CLK edge that samples PH, TM and TSEL: one register stage. The outputs
  change just after that edge and hold while the clock is stopped.
- **Reset.** RSTN low clears at once, with no clock, the two-flop reset synchroniser and through
  it every output flop: state 0 with test routing off (CI = T[0] = 127 on EIP, CQ = T[16] = 0 on
  EQP, EIT = EQT = 0). Only the synchroniser's second flop releases the output flops, so all the
  outputs of an element leave reset at the same edge, a full clock period clear of RSTN's rise,
  however near an edge RSTN rises. Counting rising edges after RSTN rises (RSTN high a recovery
  time before edge 1): edge 1 sets the first synchroniser flop, edge 2 the second (the outputs
  are still held), and **edge 3 loads the word sampled at edge 3**: the first word loads on the
  third rising edge, and after two edges the outputs still show state 0. A release inside edge
  1's recovery window may resolve one edge later (the word then loads on edge 4); with PH, TM and
  TSEL held over edges 3 and 4, every element shows the same state from edge 4 on.
- **Power-up in simulation.** An RSTN held low from time 0 gives Verilog no falling edge, so the
  outputs stay unknown until the first rising CLK edge or a falling RSTN edge, though the kit's
  flops reset on the level. The reset test models power-up as RSTN undriven, then low (design
  review D4). In the d_cosim benches a bench wrapper (tb/eucvec_dec_cosim.sv) primes the outputs
  from 0.5 to 1.5 ns, since d_cosim leaves its record of each output's last value uninitialised.

| figure (CI run, below) | value | limit |
|---|---|---|
| failures of the self-checking bench (tb/eucvec_dec_tb.sv: every word's weight phase within half a step through a model of the vector sum, one-hot routes, TM and TSEL on either axis, words with the clock stopped, the third-edge load) | @CI_LOGIC_F@ | 0 |
| outputs X or Z after reset, over six cases (tb/eucvec_dec_reset_tb.sv: power-up with RSTN undriven then low, release 50 and 20 ps before and after an edge, reset in mid-sequence) | @CI_LOGIC_U@ | 0 |
| router DRC and antenna violations (flow/run.sh, the kit's stock ORFS flow on sky130hd) | @CI_FLOW_V@ | 0 |
| setup / hold slack, slow corner: ss 1.60 V, the worse of -40 C and 100 C, 5 % derate (ns) | @CI_FLOW_SS@ / @CI_FLOW_HS@ | >= 0 |
| setup / hold slack, fast corner: ff 1.95 V, the worse of -40 C and 100 C, 5 % derate (ns) | @CI_FLOW_SF@ / @CI_FLOW_HF@ | >= 0 |

The flow's constraints (flow/eucvec_dec.sdc): a 10 ns clock with 0.25 ns of setup and 0.05 ns of
hold uncertainty; PH, TM and TSEL arrive 0.1 to 2.0 ns after the edge that launches them; the 20
outputs are constrained to 5.0 ns after the edge into 20 fF (the core's inverters then have the
rest of the period); RSTN is a false path, its synchronised release timed as recovery and
removal. The routed block is 230 cells (182 logic, 48 taps), 1,717 um2 of cells on a 65.5 x 65.5
um die (make flow, commit aa01390). The kit has no fast view above 1.95 V, against the 1.98 V
supply limit; the parasitics are one nominal RC extraction.


## Layout

![eucvec_vm layout](plots/eucvec_vm_layout.png)

Only the vector-sum core eucvec_vm is drawn (layout/eucvec_vm.py, gdstk; `make layout`): 86.6 x
108.7 um, 9,413 um2. From the supply down: the two load resistors between dummy strips; the four
LVT pairs in one row, each split into two islands that mirror each other about the centre line,
the halves of each island in common centroid (A B B A B A A B) between dummy gates; the input
lines, with VSS between and outside the I and Q lines (design review D2); the tail lines, route
switches and holds; the inverters; the cascodes and steering switches in two mirrored halves; and
one unit array of both DACs, 254 units on a 16 x 16 grid inside a dummy ring, rows alternating I Q
Q I, each bit's sites turned about the centre. signoff/eucvec_vm.toml: DRC clean in KLayout and
Magic, LVS match, extraction; the extracted inputs carry @CI_CAP_IP@ / @CI_CAP_IM@ / @CI_CAP_QP@ /
@CI_CAP_QM@ fF (IP / IM / QP / QM, @CI_CAP_SPREAD@ % apart) with a coupling imbalance of
@CI_CAP_IMB@ fF (limit 0.5). The bias, s2d, PPF and buffer are not drawn: their figures are
schematic with estimated wire loads.


## Rows that do not apply

The specification asks for each feedback amplifier's stability and each self-biased block's
start-up. eucvec has neither: every bias level is a passive replica fed from IREF (eucvec_bias:
diodes, a follower, resistors, mirrors; no loop and no amplifier), and no block closes a loop.
With no such block there is no stability or start-up row. The power-up row (powerup bench: VDD,
VDDC and IREF ramp in 10 ns with the RF on) shows that the output settles to 1 deg and 0.1 dB
within @CI_POWERUP@ ns at the three corners.

## Special cases

- **The decoder's clock.** Its tenth harmonic falls on the 1 GHz carrier. The decoder has its own
  supply pins, and the clock may stop between word updates: the outputs hold.
- **Co-simulated logic draws no current.** In the transient benches the decoder acts through
  ngspice's d_cosim (Icarus), which draws no supply current: the power row is the analog pins'
  alone.
- **Noise.** ngspice has no periodic noise analysis and its devices are silent in transient: NF
  is a .noise figure at each static state, an estimate for a circuit whose word changes.
- **An axis at code 0 still routes.** Its tail floats with the route switch on and the DAC off;
  at hot, low-supply crossings that cost up to 0.5 deg in four states (design review C1).

@DESIGN@
