# eucvec: 1 GHz, 6-bit vector-modulator phase shifter (SKY130)

eucvec is the complex weight of one antenna element in an adaptive-antenna receiver: it turns a
single-ended 1 GHz input into a differential output advanced by k x 5.625 deg, k = 0..63, with a
nearly constant gain. One copy sits in each element's path. Analog blocks on sky130 1.8 V devices;
the decoder on sky130_fd_sc_hd. **Every error in this datasheet is untrimmed**: no calibration of
any kind is applied to any figure.

- 360 deg in 64 steps of 5.625 deg by constant-amplitude vector summation: a polyphase filter
  makes quadrature, four differential pairs (I+, I-, Q+, Q-) add I and Q, and two 7-bit current
  DACs set their tails from a table of the pairs' measured transconductance.
- RMS phase error 1.27 deg, RMS gain variation 0.29 dB, gain +14.6 dB or more,
  HD3 -49.8 dBc or less, NF 12.6 dB or less at the three corners (five leaves extracted).
- Test mode: either DAC to the ITEST pin, read within 0.66 % of the in-circuit tail current
  with mismatch; a production phase table from those readings (model/phase_table.py), within
  1.15 deg of a simulated die's transistors in every state when the die's corner law is used.
- A Verilog-A model (OpenVAF) with the analog top's ports, held within 0.80 deg of the
  transistors in every state at every corner, with the output's settling after a word step.
- All five analog leaves drawn on SKY130 (gdstk), DRC-clean and LVS-matched; every figure here
  runs on their extracted netlists, joined by the analog top's estimated wire loads.
- Registered decoder: one register stage, synchronous word, asynchronous reset with a two-flop
  synchronised release; the clock may stop between word updates.

How each bench measures, why each leaf is sized and drawn as it is, and the long records of runs
outside CI are in the design notes beside this datasheet (doc/design_notes.md).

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

State k = PH = 16q + m (quadrant q, m = 0..15). T[j], j = 0..16, is the code whose axis
transconductance is cos(j x 5.625 deg) of full scale: T = 127 125 121 114 106 96 85 75 64 54 44
35 27 19 12 6 0, measured at tt from the pairs' gm at the core's ports (scripts/table.py).

In normal mode an axis whose code is 0 (T[16]: states 0, 16, 32 and 48 each have one) routes
nowhere: its tail is held at VDDC and its pair is cut off. In test mode the selected axis's ET is
on at every code, 0 included.

| q | CI | I route | CQ | Q route |
|---|---|---|---|---|
| 0 | T[m] | EIP | T[16-m] | EQP |
| 1 | T[16-m] | EIN | T[m] | EQP |
| 2 | T[m] | EIN | T[16-m] | EQN |
| 3 | T[16-m] | EIP | T[m] | EQN |

## Pins

| pin | type | dir | description | min | typ | max |
|---|---|---|---|---|---|---|
| RFIN | signal | in | single-ended RF; the common-gate device's source through 16 pF is the 50 ohm match (S11 -10.6 to -11.4 dB at the three corners, the extracted s2d in blk_s2d, CI job on cf0c1a8); held at 0 V DC by 20 kohm | | 0 V DC | |
| OUTP, OUTN | signal | out | differential RF to the next stage, source followers; characterised into 200 fF a side and 5 kohm differential | | 0.63 V DC (tt; blk_buf, the extracted buffer, CI job on cf0c1a8) | |
| IREF | analog | in | reference current into the bias diode | | 100 uA | |
| ITEST | analog | out | test current pin: in test mode the selected DAC's current flows into it; the tester holds it at a fixed level | 0.4 V | 0.6 V | 1.6 V |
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
| IREF | | 100 uA | | Results and the crossings are at 100 uA. From 60 to 140 uA only tt, ss_cold and ff_hot were run (below), so this is no operating range. At 60 uA the NF row fails at 1.62 V and 85 C with typical and fast transistors, and HD3 reaches its -40 dBc limit at ff, 1.62 V, -40 C. At 140 uA the supply power at tt is above 20 mW. |
| tester's ITEST level | 0.4 V | 0.6 V | 1.6 V | the itest row met at 0.4-1.6 V at the three corners (make oprange); 0.3 V misses; nothing above 1.6 V was run |
| RF source | | 50 ohm | | |
| output load | | 200 fF a side to VSS, 5 kohm differential | | the benches' model of the next stage |
| CLK | | 100 MHz | | may stop between word updates |

**The range of IREF and of the tester's ITEST level.** The rows of the states, itest, hd3 and
noise benches, run again at tt, ss_cold and ff_hot with IREF moved from its nominal 100 uA, and
the itest bench's rows with the tester's ITEST level moved from its nominal 0.6 V
(oprange/eucvec_oprange.toml includes the CI configuration whole and adds only those corners).
The supply-power row (sweep bench) was not run there.
One `signoff sim` run a value, each at tt, ss_cold and ff_hot with the rows' mismatch samples (8
fixed seeds for the RMS phase error, the gain variation at the extremes, ITEST and the DACs'
margin); signoff judged each of those rows, and scripts/oprange.py read its verdicts. Five leaves
extracted. `make oprange OPR_JOBS=7`, 771 s, on commit 29afa60 with uncommitted changes to the
documents alone (the analog netlists of the CI job on cf0c1a8):

    make oprange      # table in build/oprange/oprange.md
    # runs, for I = 40 50 60 70 80 90 110 120 130 140 150 and V = 0p3 0p4 0p5 0p7 0p8 0p9 1p0 1p2 1p4 1p6:
    #   signoff sim oprange/eucvec_oprange.toml states itest hd3 noise --corner tt_irefI,ss_cold_irefI,ff_hot_irefI -j 7 --out build/signoff/oprange/irefI
    #   signoff sim oprange/eucvec_oprange.toml itest --corner tt_itestV,ss_cold_itestV,ff_hot_itestV -j 7 --out build/signoff/oprange/itestV

| range (the rows of the states, itest, hd3 and noise benches met at tt, ss_cold and ff_hot, with mismatch; for the ITEST level, the itest bench's) | low | high | first miss below | first miss above |
|---|---|---|---|---|
| IREF (ITEST at 0.6 V) | 60 uA | 140 uA | 50 uA: NF 15.2 dB (ff_hot; limit 15 dB) | 150 uA: the DACs' least Vds - Vdsat 93 mV (ss_cold, mismatch sample 3; the project's row, 100 mV) |
| the tester's ITEST level (IREF 100 uA) | 0.4 V | 1.6 V (the highest run; the lowest supply is 1.62 V) | 0.3 V: ITEST against tail 4.81 % (ff_hot, mismatch sample 3) | none run |

The worst of the three corners for each row (mismatch rows: the worst of 24 samples):

| IREF, uA | RMS phase error, deg (with mismatch) | RMS gain variation, dB (with mismatch) | weakest gain, dB | HD3, dBc | NF, dB | ITEST against tail, % | DACs' margin with mismatch, mV |
|---|---|---|---|---|---|---|---|
| 40 | 3.46 (3.64), ff_hot | 0.58 (0.59) | 7.6 | **-39.5**, ff_hot | **16.4**, ff_hot | 0.51 | 130 |
| 50 | 2.98 (3.15), ff_hot | 0.52 (0.53) | 9.7 | -41.9, ff_hot | **15.2**, ff_hot | 0.52 | 128 |
| 60 | 2.52 (2.69), ff_hot | 0.47 (0.48) | 11.2 | -43.8, ff_hot | 14.3, ff_hot | 0.53 | 126 |
| 70 | 2.08 (2.26), ff_hot | 0.42 (0.43) | 12.4 | -45.5, ff_hot | 13.7, ff_hot | 0.58 | 124 |
| 80 | 1.66 (1.84), ff_hot | 0.38 (0.39) | 13.3 | -47.1, ff_hot | 13.2, ff_hot | 0.60 | 122 |
| 90 | 1.27 (1.45), ff_hot | 0.33 (0.34) | 14.0 | -48.6, ff_hot | 12.8, ff_hot | 0.64 | 120 |
| 100 (CI) | 1.27 (1.50), ss_cold | 0.29 (0.30) | 14.6 | -49.8, ff_hot | 12.6, ff_hot | 0.66 | 118 |
| 110 | 1.75 (1.98), ss_cold | 0.25 (0.27) | 14.9 | -51.3, ff_hot | 12.4, ff_hot | 0.69 | 115 |
| 120 | 2.22 (2.47), ss_cold | 0.21 (0.23) | 15.2 | -52.8, ff_hot | 12.2, ff_hot | 0.71 | 113 |
| 130 | 2.69 (2.95), ss_cold | 0.19 (0.21) | 15.4 | -54.4, ff_hot | 12.1, ff_hot | 0.74 | 110 |
| 140 | 3.17 (3.43), ss_cold | 0.22 (0.27) | 15.5 | -56.7, ff_hot | 12.1, ff_hot | 0.77 | 108 |
| 150 | 3.65 (3.96), ss_cold | 0.34 (0.47) | 15.2 | -49.1, ss_cold | 12.1, ff_hot | 0.80 | **93**, ss_cold |

(The 100 uA line is the CI job's, from Results. Limits: 4 deg, 0.8 dB, -4 dB, -40 dBc, 15 dB,
2 %, and the project's 100 mV. Misses in bold. ITEST's worst is at ff_hot and the DACs' margin's
at ss_cold throughout.)

| ITEST level, V | 0.3 | 0.4 | 0.5 | 0.7 | 0.8 | 0.9 | 1.0 | 1.2 | 1.4 | 1.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| ITEST against tail, %, worst of 24 samples (ff_hot but at 0.9 V, tt) | **4.81** | 1.77 | 0.92 | 0.46 | 0.29 | 0.21 | 0.27 | 0.39 | 0.43 | 0.45 |

IREF scales every current of the circuit, while the decoder's one table was measured at 100 uA:
away from it the pairs' gm law moves off the table's, and the RMS phase error grows on both sides,
at ff_hot below 100 uA and at ss_cold above it; at 150 uA the DACs' stacks at ss_cold keep less
than the plan's 100 mV with mismatch. Below 60 uA the NF row is missed at ff_hot (15.2 dB at 50
uA, 16.4 at 40), and at 40 uA HD3 as well (-39.5 dBc at ff_hot); neither was split by stage at
these currents. The stretch rows, which
gate nothing: HD3 at most -50 dBc is met from 110 to 140 uA, the RMS phase error at most 2 deg
from 80 to 110 uA.

For the ITEST level, the error is least near 0.9 V (0.21 %) and grows on both sides. In test mode
the DAC's output sits at the ITEST level, so a low level leaves the cascoded stack under it less
headroom than the in-circuit tail has; below 0.4 V the error passes 2 % (the stack's voltages in
test mode were not probed). Up to 1.6 V the reading held within 0.45 %; no level above that was
run. A tester that holds ITEST between 0.5 and 1.6 V reads within 0.92 % at every corner with
mismatch.

## Results

Every figure in this table is from the CI job (`bash .ci/run`: `make test`, which runs the pytest
suite and `signoff run` on each configuration in signoff/) on a clean clone of commit cf0c1a8 with
an empty HOME, 2026-12-22, 387 s on 8 cores; all six configurations ended **SIGNOFF PASS**.
Netlist: **five leaves extracted** means the bias, s2d, PPF, core and buffer each as its extracted
layout (Magic's netlist through signoff, C only, parallel fingers merged), joined by the analog
top's estimated wire loads (spice/eucvec.spice: the top is not drawn yet); **extracted** on a
leaf's own row means that leaf alone. **model**: the Verilog-A model; **RTL** and **routed**: the
decoder in Icarus and after the stock flow. Mismatch rows give the worst of 8 fixed-seed samples.
Every error is untrimmed.

| parameter | bench (tool) | netlist | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| RMS phase error, 64 states, 1 GHz | states (ngspice .ac) | five leaves extracted | <= 4 deg | 1.05 | 1.27 | 0.92 | met |
| the same, 8 mismatch samples | states | five leaves extracted | <= 4 deg | 1.13 | 1.50 | 1.08 | met |
| largest phase error of one state | states | five leaves extracted | | 2.50 | 2.33 | 1.61 | |
| RMS gain variation, 64 states | states | five leaves extracted | <= 0.8 dB | 0.24 | 0.11 | 0.29 | met |
| the same, 8 mismatch samples | states | five leaves extracted | <= 0.8 dB | 0.25 | 0.12 | 0.30 | met |
| gain of the weakest state, RFIN to the output at the next-stage load | states | five leaves extracted | >= -4 dB | 16.9 | 19.2 | 14.6 | met |
| HD3 at 200 mVppd output, 45 deg state | hd3 (ngspice transient) | five leaves extracted | <= -40 dBc | -52.8 | -55.9 | -49.8 | met |
| spot NF at 1 GHz, 50 ohm, worse of the 0 and 45 deg states | noise (ngspice .noise) | five leaves extracted | <= 15 dB | 11.2 | 9.2 | 12.6 | met |
| ITEST against the in-circuit tail, every table code, both DACs, 8 mismatch samples | itest (ngspice DC) | five leaves extracted | <= 2 % | 0.40 | 0.09 | 0.66 | met |
| supply power, the largest word | sweep (transient, decoder in d_cosim) | five leaves extracted | <= 20 mW (tt) | 16.4 | | | met |
| word steps 0, 1, ..., 63, 0 that move by the ideal step | sweep | five leaves extracted | >= 64 (tt) | 64 | | | met |
| steps of the words 0, 1, 15, 16, 31, 32, 33, 47, 48, 63, 0 | cross | five leaves extracted | >= 8 | 10 | 10 | 10 | met |
| settling to 1 deg after the loading edge, cross words (project's row) | cross | five leaves extracted | <= 10 ns | 3.7 | 3.7 | 4.0 | met |
| settling after power-up, to 1 deg and 0.1 dB (project's row) | powerup | five leaves extracted | <= 1 us | 0.49 | 0.62 | 0.38 | met |
| DACs' least Vds - Vdsat over the 64 states, 8 mismatch samples (project's row) | states | five leaves extracted | >= 100 mV | 137 | 118 | 156 | met |
| the same, no mismatch | states | five leaves extracted | | 157 | 136 | 177 | |
| model against transistors, largest per-state phase difference | model (model/bench.py) | model and five leaves extracted | <= 1.5 deg | 0.78 | 0.80 | 0.67 | met |
| the model's settling, cross words (project's row) | model | model | <= 10 ns | 3.7 | 3.7 | 4.0 | met |
| the PPF's share of the RMS phase error (project's row) | model | five leaves extracted | <= 1.0 deg | 0.33 | 0.25 | 0.19 | met |
| a die's phase table against its transistors, largest per-state difference, by the die's corner law, 8 mismatch samples (project's row) | dietable (ngspice DC and .ac, model/die.py) | model and five leaves extracted | <= 1.5 deg | 1.15 | 1.15 | 0.99 | met |
| the same by the tt law | dietable | model and five leaves extracted | | 1.15 | 2.40 | 1.49 | |
| current density: least ratio of the kit's DC limit at 90 C to the DC current, every listed strap and cut group (project's row) | density (ngspice DC, meas/density.py) | five leaves drawn | >= 1 | | | 1.16 | met |
| decoder bench failures | logic (Icarus) | RTL | 0 | 0 | | | met |
| decoder outputs unknown after reset | logic (Icarus) | RTL | 0 | 0 | | | met |
| router DRC and antenna violations | flow (ORFS, sky130hd) | routed | 0 | 0 | | | met |
| setup / hold slack, slow (ss 1.60 V, -40 and 100 C) | flow (OpenSTA) | routed | >= 0 ns | 2.40 / 0.16 | | | met |
| setup / hold slack, fast (ff 1.95 V, -40 and 100 C) | flow (OpenSTA) | routed | >= 0 ns | 4.10 / 0.10 | | | met |
| core alone: Q against I gain at full scale, 8 mismatch samples | blk_vm (signoff/eucvec_vm.toml) | extracted | <= 0.15 dB | 0.025 | | | met |
| core alone: ITEST at full scale | blk_vm | extracted | <= 2 % | 0.26 | 0.03 | 0.45 | met |
| core's inputs: coupling imbalance (design review D2) / spread of their wiring capacitance | caps (meas.coupling) | extracted | <= 0.5 fF / 2 % | 0.000 / 0.88 | | | met |
| PPF: Q/I phase error at the core's gates, in the whole circuit | ppf (signoff/eucvec_ppf.toml) | five leaves extracted | <= 2.8 deg | 0.94 | 0.72 | 0.49 | met |
| PPF: Q/I amplitude error at the core's gates | ppf | five leaves extracted | <= 0.43 dB | 0.019 | 0.005 | 0.032 | met |
| PPF: its share of the RMS phase error from that ratio | ppf | five leaves extracted | <= 1.0 deg | 0.33 | 0.25 | 0.19 | met |
| PPF: extracted against schematic, Q/I phase / amplitude, states 1 to 15 | ppf | extracted against schematic | <= 0.3 deg / 0.05 dB | 0.11 / 0.013 | 0.06 / 0.011 | 0.15 / 0.011 | met |
| PPF's outputs: coupling imbalance | caps | extracted | <= 0.5 fF | 0.00005 | | | met |
| s2d alone: gain, RFIN to its outputs at the PPF's load | blk_s2d (signoff/eucvec_s2d.toml) | extracted | >= 15 dB | 17.5 | 18.2 | 17.1 | met |
| s2d alone: common-mode part of its output | blk_s2d | extracted | <= -25 dB | -37.9 | -37.2 | -32.8 | met |
| s2d and PPF: NF at the I outputs | blk_s2d | extracted | <= the schematic's 8.41 / 7.18 / 9.29 dB | 8.07 | 6.83 | 8.97 | met |
| buffer alone: gain into the next-stage model | blk_buf (signoff/eucvec_buf.toml) | extracted | >= -2 dB | -1.45 | -1.51 | -1.64 | met |
| buffer alone: supply current | blk_buf | extracted | <= 2.4 mA (tt) | 2.37 | | | met |
| bias alone: supply current, IREF included | blk_bias (signoff/eucvec_bias.toml) | extracted | <= 0.4 mA | 0.356 | 0.346 | 0.364 | met |
| bias alone: DAC unit / cascode copies' Vds - Vdsat | blk_bias | extracted | >= 100 mV | 156 / 267 | 137 / 201 | 174 / 297 | met |
| stretch: RMS phase error | states | five leaves extracted | <= 2 deg | 1.05 | 1.27 | 0.92 | met (gates nothing) |
| stretch: HD3 | hd3 | five leaves extracted | <= -50 dBc | -52.8 | -55.9 | **-49.8** | missed at ff_hot (gates nothing; signoff/pending) |
| DRC (KLayout, Magic), LVS (netgen), extraction of each leaf | signoff/eucvec_LEAF.toml | layout | zero, match | | | | pass, all five |
| planted faults: PPF I/Q swap, PPF stage-2 resistor, decoder Q sign bit, a DAC unit on the MSB line, a PPF resistor drawn short, the PPF's output shield drawn one line off | faults | | caught | | | | 6 of 6 caught |

The power row counts the analog pins at tt; the decoder's cells draw from VDDD and are not in it
(co-simulated logic draws no current). The strap with the least current-density margin is in the
core: the VDD via2 of the I side's switch row 3, one cut for the 32 units of that row (0.41 mA
against 0.48 mA at 90 C, ratio 1.16); the least in each other leaf is 1.32 (buffer: the m1 VSS bar
above the sinks), 1.41 (s2d: the m2 link between the load's units N1 and N2) and 1.81 (bias: a
via2 pair where the upper VSS tap lands). The PPF carries no DC current.

**What the four drawings cost.** `make leafcost` on commit a037d16 (the only uncommitted changes
were the datasheet's pictures) ran the states, hd3 and noise benches with the core alone
extracted, then the core with one other leaf: against the core alone, the PPF's drawing costs
0.62 / 0.56 / 0.65 dB of NF and 0.9 dB of gain (tt / ss_cold / ff_hot), the s2d's 0.12 / 0.08 /
0.15 dB of NF and 0.2 dB of gain; the buffer and bias move no figure by more than 0.01 deg, 0.05
dB of gain or 0.13 dB of HD3. No drawing moves the RMS phase error by more than 0.01 deg. The
plan's budget for the four drawings was 0.3 deg of RMS phase error and 0.5 dB of NF: the NF's
share is over it (signoff/pending, with four attempts in the design failures); the NF row holds
with 2.4 dB to spare.

## Curves

The curves come from one nominal run (no mismatch samples) of `make datasheet` (signoff sim of
the states, band, hd3, hd3_states, noise_stages and model benches at tt, ss_cold and ff_hot, then
scripts/plots.py and scripts/plot_settling.py), made on commit e285938, 2026-12-22; every analog
netlist in it is the one of the CI job above (later commits changed only documents, make targets
and pictures), and the figures that both print are equal. Five leaves extracted, as in Results.
The band, hd3_states and noise_stages benches are not in CI: no row reads them.

### Phase and gain against state

![Phase error and gain against state](plots/eucvec_states.png)

*Phase error (each state's phase less k x 5.625 deg, less the mean offset) and gain from the RFIN
pin to the differential output at the next-stage load, at 1 GHz, for the 64 states at tt, ss_cold
and ff_hot. states bench (.ac), `make datasheet` on e285938; five leaves extracted; no mismatch.*

| figure (states bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| RMS phase error, deg | 1.048 | 1.275 | 0.919 |
| largest phase error of a state, deg | 2.50 | 2.33 | 1.61 |
| RMS gain variation, dB | 0.237 | 0.111 | 0.293 |
| gain of the weakest state, dB | 16.89 | 19.24 | 14.55 |

The error repeats each quadrant (16 states), as the table does. At tt its largest part is a
quadrature error, a term in cos 2 theta over the states (design review F1): the RMS phase error
was 0.55 deg at tt with the core alone extracted on commit 7f85734, and 1.04 deg with the core
alone extracted and today's schematics (make leafcost), so the schematics' changes since then (the
bias after C3, the table measured again, the PPF centred again on its own Q/I ratio), not the
drawings, doubled it. It is not yet mended.

### Across the band (0.9 to 1.1 GHz)

![RMS phase error and gain variation against frequency](plots/eucvec_band.png)

*RMS phase error (each frequency's mean offset removed, ideal step k x 5.625 deg) and RMS gain
variation of the 64 states, 0.9 to 1.1 GHz in 10 MHz steps, at tt, ss_cold and ff_hot. band bench
(.ac, 21 points in each state), `make datasheet` on e285938; five leaves extracted; no mismatch.*

| figure (band bench, worst over 0.9-1.1 GHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| RMS phase error, deg (phase_rms_max_deg) | 1.050 (0.99 GHz) | 1.406 (0.90 GHz) | 1.132 (1.10 GHz) |
| RMS gain variation, dB (gain_var_rms_max_db) | 0.239 | 0.159 | 0.307 |
| gain of the weakest state at any frequency, dB (gain_min_db) | 16.39 | 18.69 | 13.99 |
| group delay, RFIN to the output, ns (group_delay_ns) | 0.240 | 0.242 | 0.234 |

The RMS phase error stays within 1.41 deg across the band at every corner (the specification's row
is at 1 GHz, at most 4 deg). It rises towards 0.9 GHz at ss_cold (resistors and capacitors high)
and towards 1.1 GHz at ff_hot (low), as the PPF's staggered poles (1.35 and 0.73 GHz at tt) move
with the passives; the error was not split by stage. The weakest state's gain falls by about
1.1 dB from 0.9 to 1.1 GHz at each corner. The group delay is -d(phase)/d(omega), each state's
phase fitted by a straight line across the band, averaged over the 64 states; it differs by less
than 10 ps between the corners.

### HD3 and the output's spectrum

![Output spectrum at 200 mVppd](plots/eucvec_hd3.png)

*The differential output's harmonics 2 to 9 against the fundamental, 45 deg state at 200 mVppd,
1 GHz, at tt, ss_cold and ff_hot: the hd3 bench's transient and window (10 whole cycles from 10 ns,
5 ps samples), each harmonic's complex amplitude as meas.hd3 takes HD3. The black marks give the
level that the output's slow drift across the window (its settling) alone puts at each harmonic
through that window; a bar at its mark is that drift, not a harmonic. `make datasheet` on e285938;
five leaves extracted.*

| level, dBc (hd3 bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| HD3 (hd3_dbc; row at most -40, stretch -50) | -52.8 | -55.9 | -49.8 |
| HD2 | -51.1 | -49.5 | -57.9 |
| output swing, mVppd (out_vppd_mv) | 198.2 | 198.5 | 197.5 |
| the drift's level at 3f / 4f | -80.3 / -82.8 | -86.6 / -89.1 | -78.9 / -81.4 |

HD3 is worst at ff_hot, -49.8 dBc, 0.2 dB outside the stretch row (which gates nothing; listed in
signoff/pending, design review F2). HD2, which no row holds, is as large as HD3 (-49.5 dBc at
ss_cold): with no mismatch in the run, an even harmonic in the differential output comes from an
asymmetry of the circuit itself (the s2d balun drives its two outputs through unlike paths, a
common-gate and a common-source device); which stage makes it was not run. The levels at 4f to 9f
(-79 to -100 dBc) lie at or near the drift's marks: they bound those harmonics from above and do
not measure them. At 3f the drift's level lies 27 dB or more below the HD3 read, which it can
move by at most 0.4 dB (in phase with it).

### HD3 over the states

![HD3 against state](plots/eucvec_hd3_states.png)

*HD3 at 200 mVppd in the states 0, 4, ..., 60 at tt, ss_cold and ff_hot, each state's input set
for the swing from its own .ac run. hd3_states bench, the hd3 bench's window; `make datasheet` on
e285938; five leaves extracted.*

| figure (hd3_states bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| highest HD3 of the 16 states, dBc (its state) | -52.8 (40) | -55.0 (20) | -49.8 (40) |
| HD3 in the 45 deg state (8), the row's state, dBc | -52.8 | -55.9 | -49.8 |
| lowest HD3, dBc (its state) | -66.1 (16) | -65.7 (48) | -65.4 (16) |

HD3 follows the states' angle: least where one axis is off (states 0, 16, 32 and 48, the
multiples of 90 deg), highest at tt and ff_hot near 45 deg and its images (8, 24, 40, 56), where
both pairs carry the signal; at ss_cold the states 20 to 28 and 52 to 60 lie within 0.4 dB of each
other. The 45 deg state that the specification names is within 0.06 dB of the highest at tt and
ff_hot (state 40, the same angle in quadrant 2) and 0.95 dB under it at ss_cold (state 20). The rows stay as the
specification words them, in the 45 deg state.

### Noise: the share of each stage (design review, R1)

![Output noise by stage](plots/eucvec_noise.png)

*Each stage's share of the output noise power density at 1 GHz in the 0 deg and 45 deg states at
tt, with each state's NF. noise_stages bench: ngspice's .noise with a summary every point gives
each noise generator's contribution to the output noise; meas.noise_stages sums them by the block
that holds the device and checks that they add up to the total (to 1e-4). `make datasheet` on
e285938; five leaves extracted. An estimate from .noise: small-signal noise about each state's
operating point.*

| share of the output noise at 1 GHz, % (noise_stages bench) | tt, 0 deg | tt, 45 deg | ss_cold, 0 / 45 deg | ff_hot, 0 / 45 deg |
|---|---|---|---|---|
| 50 ohm source resistor | 9.08 | 7.90 | 10.77 / 9.85 | 7.77 / 6.73 |
| s2d balun | 13.73 | 11.97 | 16.25 / 14.88 | 11.41 / 9.91 |
| PPF | 38.83 | 30.47 | 39.98 / 33.02 | 36.92 / 27.26 |
| core: the four pairs (and their dummy gates) | 29.91 | 41.38 | 26.52 / 36.22 | 32.63 / 44.54 |
| core: the load resistors (and their dummy strips) | 4.54 | 4.20 | 3.89 / 3.44 | 5.20 / 4.98 |
| core: DACs, cascodes, switches, holds, inverters | 0.005 | 0.004 | 0.006 / 0.006 | 0.004 / 0.004 |
| core, all | 34.45 | 45.58 | 30.41 / 39.67 | 37.84 / 49.53 |
| output buffer | 3.87 | 4.04 | 2.57 / 2.56 | 6.01 / 6.52 |
| bias block | 0.007 | 0.006 | 0.005 / 0.004 | 0.010 / 0.008 |
| bench: next-stage load (5 kohm) and IREF's 1 Mohm | 0.028 | 0.029 | 0.019 / 0.019 | 0.041 / 0.045 |
| NF, dB (nf_state0_db, nf_state8_db; the noise bench's row takes the worse, at most 15) | 10.55 | 11.16 | 8.84 / 9.22 | 11.95 / 12.58 |

The source's share is 1/F at 290 K (at the corner's temperature T, F = 1 + (T / 290 K)(1/share
- 1)), so each stage's added noise factor is (T / 290 K) times its share over the source's: at tt,
0 deg, the PPF adds about 4.4, the core 3.9, the s2d 1.6 and the buffer 0.44 to F = 11.4. The
PPF's resistors and the core's pairs, behind the s2d's gain, give most of the noise; the s2d balun,
whose common-gate device's channel noise cancels, adds less than either. The PPF's drawing costs
0.6 dB of the NF (its wiring loads its outputs and lowers the signal ahead of the core; What the
four drawings cost, in Results). In the 45 deg state two pairs conduct, each at cos 45 deg of
full-scale gm: their noise powers add to about 1.41 times one full-scale pair's, while their
signals add as a vector to the same gain. At tt the core's noise over the source's rises from
3.79 (0 deg) to 5.77 (45 deg), 1.52 times. The DAC tails' noise is common to both sides of each
pair and leaves the differential output to first order: 0.005 %.

### Monte Carlo spread

`make montecarlo MC_JOBS=2` on commit e285938 (100 fixed-seed mismatch samples of the states bench
a corner; the analog netlists of the CI job; five leaves extracted), 888 s:

| corner | RMS phase error: mean, sigma, worst | RMS gain variation: mean, sigma, worst |
|---|---|---|
| tt | 1.066, 0.027, 1.138 deg | 0.237, 0.0072, 0.254 dB |
| ss_cold | 1.285, 0.117, 1.501 deg | 0.112, 0.0071, 0.132 dB |

Mismatch spreads the RMS phase error by 0.03 deg (sigma) at tt and 0.12 deg at ss_cold; the worst
of 100 samples is 2.5 deg inside the 4 deg limit.

### The crossings

`make crossings CROSS_JOBS=3` on commit e285938 (the Makefile's header text edited, uncommitted;
the analog netlists of the CI job; five leaves extracted), 588 s: each block's bench and the whole
circuit's states, hd3, noise and cross benches at the eight crossings of the specification's
ranges (ss 1.62 V 85 C; ff 1.98 V -40 C; sf and fs at 1.8 V 27 C; the passives high at 85 C and
1.62 V, low at -40 C and 1.98 V, against typical transistors; ss_cold with low passives; ff_hot
with high passives) and the four VDDC skews of 50 mV at ss_cold and ff_hot, with the rows' 8
mismatch samples. Every locked row was met at all 12. The worst figures and where:

| figure | worst | where |
|---|---|---|
| RMS phase error (limit 4 deg) | 1.33 deg; 1.56 deg with mismatch | ss_cold, VDDC 50 mV low |
| RMS gain variation (limit 0.8 dB) | 0.32 dB; 0.33 dB with mismatch | ff 1.98 V -40 C |
| weakest gain (limit -4 dB) | +14.5 dB; +14.4 dB with mismatch | ff_hot, VDDC 50 mV low |
| HD3 (limit -40 dBc; stretch -50) | -49.4 dBc | ff 1.98 V -40 C (the stretch missed there and at ff_hot's two VDDC skews) |
| NF (limit 15 dB) | 13.1 dB | ss 1.62 V 85 C |
| steps of the cross words (at least 8) | 10 of 10 | everywhere |
| settling after a word step | 4.5 ns at most | tt transistors, low passives, -40 C, 1.98 V |
| DACs' least Vds - Vdsat (the plan's 100 mV) | 102.9 mV; **81.1 mV with mismatch** | ss 1.62 V 85 C (signoff/pending) |
| the PPF's quadrature error, blk_ppf's own load | 2.65 deg with typical passives; 0.02 to 0.18 deg where the passives move | sf, fs, ss 1.62 V 85 C, ff 1.98 V -40 C |

The DACs' margin with mismatch is at least 116 mV at the other eleven crossings. At ss 1.62 V
85 C VBCORE sits 0.06 V below VDD and the tails cannot rise, so the unit's spread comes out of
the cascode's margin (design review C3; three attempts in the design failures). The PPF's
quadrature error at blk_ppf's own load peaks at typical passives, where the ripple of the
staggered stages now peaks (design review F1); in the whole circuit at the same crossings the
RMS phase error stays within 1.10 deg.

### Power

The largest supply power over the 64 words of the sweep is 16.4 mW at tt (CI job above, five
leaves extracted; limit 20): the s2d balun about 3.1 mA, the DACs 3.2 mA, the buffer 2.4 mA
(blk_buf, extracted: 2.37 mA), the bias 0.36 mA (blk_bias, extracted), at 1.8 V. The decoder's
cells draw from VDDD and are not counted.

### The model across the band

On the Verilog-A model (`make records RECORD_JOBS=7` on commit 29afa60 with uncommitted changes
to the documents alone, model/records.py band, the committed cards of the five extracted leaves,
21 points): the worst RMS phase error over 0.9 to 1.1 GHz is 0.86 / 1.19 / 0.97 deg and the worst
RMS gain variation 0.21 / 0.11 / 0.30 dB at tt / ss_cold / ff_hot, against the transistors' 1.05
/ 1.41 / 1.13 deg and 0.24 / 0.16 / 0.31 dB above. The model's quadrature is two ideal
all-passes and its complex gains are taken at 1 GHz alone, so off 1 GHz it does not follow the
PPF's own imbalance: its worst over the band reads 0.19 to 0.22 deg lower than the transistors'.


## Settling after a word step

The output's phase is within 1 deg of the new word's phase this long after the clock edge that
loads the word. Transistors: the cross bench (words 0, 1, 15, 16, 31, 32, 33, 47, 48, 63, 0, the
decoder acting in d_cosim, five leaves extracted) in CI; the model: the model bench's own run of
the same deck with the model in place of the circuit, its tails' time constant tau set so that its
worst settling matches the transistors' (CI job on commit cf0c1a8); and the long record of every
one of the 4,096 word transitions on the model (`make records RECORD_JOBS=7`, model/records.py, on
the committed cards of the five extracted leaves; commit 29afa60, documents alone uncommitted).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors, cross words, worst (ns; CI, five leaves extracted) | 3.7 | 3.7 | 4.0 |
| model, the same words, worst (ns; CI, model) | 3.7 | 3.7 | 4.0 |
| model's tau (ns) | 0.56 | 0.55 | 0.64 |
| transistors, 64-word sweep 0..63, 0, worst (ns; CI, five leaves extracted) | 3.9 | | |
| model, all 4,096 transitions: median / 99 % / worst (ns; make records, model) | 3.30 / 3.80 / 3.80 | 3.30 / 3.80 / 3.80 | 3.50 / 4.10 / 4.10 |
| model, all 4,096 transitions: steps that moved wrong or left 3 dB of the mean amplitude | 0 | 0 | 0 |

The slowest of the cross words' steps are the turn-ons from code 0 at a small code (0 to 1, 32 to
33): an axis at code 0 has its tail held at VDDC, and its least code must pull the tail down to its
level. Over all 4,096 transitions on the model the slowest are 30..33 to 12 and 13 (tt, ss_cold,
ff_hot) and 3 to 45..48 (ss_cold, ff_hot), 0.1 ns longer than the cross words' worst. The cross
words hold them since the code-0 rule (design review E5); with the old words, whose slowest steps
were quadrant changes, the transistors settled in 2.6 / 3.3 / 2.5 ns (core alone extracted,
commit 7f85734).

![settling](plots/eucvec_settling.png)

*|phase - final phase| after the clock edge that loads each of the 10 cross steps, transistors
(solid) and model (dashed) at tt, ss_cold and ff_hot; one-cycle windows every 0.1 ns
(meas.demod). scripts/plot_settling.py on the model bench's runs of `make datasheet` on e285938;
five leaves extracted; the model at its matched tau.*


## ITEST and the production phase table

In test mode (TM = 1) the DAC of the axis that TSEL selects goes to ITEST alone, at every code, 0
included; the other axis routes normally. The tester holds ITEST at a fixed level (0.6 V here)
and reads the current.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest error of the reading against the in-circuit tail, every table code, both DACs, 8 mismatch samples (% ; code 0 as % of an LSB; CI, five leaves extracted) | 0.40 | 0.09 | 0.66 |

**Production phase table.** `python3 -m model.phase_table READINGS.csv --law tt` turns one die's
readings into each state's phase error and gain by the model's equations (model/fit.py, the same
as model/eucvec.va), with the gm law, the PPF and the output from the named corner's model card
(model/cards). The readings file is a plain CSV: a header line `axis,j,code,itest_ua`, then one
row for each axis (i, q) and each j = 0..16, the code being T[j] and the reading in uA; lines that
start with # are comments. The table gives, for k = 0..63, error_deg (the state's phase less
k x 5.625 deg, less the mean), gain_db, and spread_deg and spread_db: the range of that figure over
the three corners' laws for the same readings.

**The table on simulated dies.** The dietable bench runs one mismatch sample's readings (test
mode, the 17 table codes on each axis) and its 64 states in one ngspice run; model/die.py writes
the readings in the tester's format, builds the die's table through model/phase_table.py with the
committed cards, and prints the largest per-state difference between the table's phase errors and
the transistors' (CI job on cf0c1a8, 8 samples a corner, five leaves extracted):

| largest per-state difference, table against the die's transistors, worst of 8 samples (deg) | tt | ss_cold | ff_hot |
|---|---|---|---|
| by the die's own corner's gm law (row die_table, at most 1.5) | 1.15 | 1.15 | 0.99 |
| by the tt law, as a tester that has not chosen the law | 1.15 | 2.40 | 1.49 |

What limits it: the model's own agreement with the transistors (model_phase, 0.67 to 0.80 deg
per state at the three corners, which the die's mismatch moves further), and, with the wrong law,
the pairs' gm law, which the readings do not see (design review D5). The example die
tests/cases/itest_example_tt.csv, a typical die's currents, gives 0.83 deg RMS by the tt law,
1.23 by the ss_cold law and 0.99 by the ff_hot law, up to 2.95 deg apart in one state.

**How a tester picks the law.** The readings fix each die's DAC currents but not its process
corner. Measure the RF phase of a few states on the die (the states 4, 12, 36 and 44 differ most
between the laws: 2.9 deg on the example die, its spread column), compute each law's table from
the die's readings, and keep the law whose phases lie nearest the measured ones, each less its
mean; then use that law's table. Until then the spread columns
give each state's uncertainty. The figures are untrimmed.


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
- pairs: each pair's gm(I) = sum gr_n x^n + j sum gi_n x^n, a law of its own for each of the four
  pairs, fitted over the 17 table states with both axes on as the decoder sets them (I+ and Q+ in
  quadrant 0, I- and Q- at the same codes in quadrant 2), measured at the core's ports (design
  review D3, M2);
- output: the core node's G + jwC, growing with both axes' tails; the buffer's gain with a pole,
  behind its output resistance to the pins; VDD, VDDC and ITEST carry the currents that the
  circuit's do.

The model bench (model/bench.py, a command bench of signoff/eucvec.toml) makes the parameters at
each corner from runs on the transistors with the five leaves extracted (model/decks/params.sp),
then runs the 64 states and the cross words on both. Figures (CI job on commit cf0c1a8, the
Results section); the cards in model/cards come from the same bench (`make cards`, commit
d0b9cd0, five leaves extracted):

| | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| largest per-state phase difference, model against transistors, mean offsets removed (deg) | 0.78 | 0.80 | 0.67 | 1.5 |
| largest per-state gain difference, mean removed (dB) | 0.16 | 0.14 | 0.14 | |
| the model's own RMS phase error (deg) | 0.83 | 1.17 | 0.95 | |
| the PPF's share of the RMS phase error, from its Q/I ratio under the core's load (deg) | 0.33 | 0.25 | 0.19 | 1.0 |

With the core alone extracted (commit 7f85734) the model held within 0.52 / 0.72 / 0.53 deg; with
the five leaves extracted and today's schematics it holds within 0.78 / 0.80 / 0.67 deg. Each pair
now has its own law (design review M2), which moved the figure by under 0.01 deg; the largest
differences lie in quadrants 1 and 3, where one axis runs on its + pair and the other on its -
pair, and the model's PPF, fitted in quadrant 0 alone, does not follow them (design review F4,
open). Across 0.9 to 1.1 GHz the model's worst RMS phase error is 0.86 / 1.19 / 0.97 deg (Curves,
the model across the band).


## The decoder

rtl/eucvec_dec.sv, synthesisable SystemVerilog with no simulation switch; 22 flip-flops (14 code,
6 route, 2 synchroniser).

- **Timing.** PH, TM and TSEL are synchronous to CLK (100 MHz). Every output is a flip-flop
  loaded on the rising CLK edge that samples PH, TM and TSEL: one register stage. The outputs
  change just after that edge and hold while the clock is stopped.
- **Routes.** Each axis has at most one route on: EP or EN in normal mode as the quadrant says,
  none when its code is 0 (the core then holds the tail at VDDC and the pair is cut off), and ET
  alone for the axis that TM and TSEL select, at every code.
- **Reset.** RSTN low clears at once, with no clock, the two-flop reset synchroniser and through
  it every output flop: state 0 with test routing off (CI = T[0] = 127 on EIP, CQ = T[16] = 0 with
  no Q route, EIT = EQT = 0). Only the synchroniser's second flop releases the output flops, so all the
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

| figure (CI job on commit cf0c1a8) | value | limit |
|---|---|---|
| failures of the self-checking bench (tb/eucvec_dec_tb.sv: every word's weight phase within half a step through a model of the vector sum, at most one route an axis and none at code 0 in normal mode, TM and TSEL on either axis at every code, words with the clock stopped, the third-edge load) | 0 | 0 |
| outputs X or Z after reset, over six cases (tb/eucvec_dec_reset_tb.sv: power-up with RSTN undriven then low, release 50 and 20 ps before and after an edge, reset in mid-sequence) | 0 | 0 |
| router DRC and antenna violations (flow/run.sh, the kit's stock ORFS flow on sky130hd) | 0 | 0 |
| setup / hold slack, slow corner: ss 1.60 V, the worse of -40 C and 100 C, 5 % derate (ns) | 2.40 / 0.16 | >= 0 |
| setup / hold slack, fast corner: ff 1.95 V, the worse of -40 C and 100 C, 5 % derate (ns) | 4.10 / 0.10 | >= 0 |

The flow's constraints (flow/eucvec_dec.sdc): a 10 ns clock with 0.25 ns of setup and 0.05 ns of
hold uncertainty; PH, TM and TSEL arrive 0.1 to 2.0 ns after the edge that launches them; the 20
outputs are constrained to 5.0 ns after the edge into 20 fF (the core's inverters then have the
rest of the period); RSTN is a false path, its synchronised release timed as recovery and
removal. The routed block is 231 cells (183 logic, 48 taps), 1,737 um2 of cells on a 64.7 x 64.7
um die (the flow bench of the CI job on cf0c1a8). The kit has no fast view above 1.95 V, against the 1.98 V
supply limit; the parasitics are one nominal RC extraction.


## Layout

All five analog leaves are drawn, each by its own short gdstk script with the shared primitives of
layout/prims.py (`make layout`; no router and no generator of whole blocks), and each has its own
configuration of kind analog (signoff/eucvec_LEAF.toml): DRC clean in KLayout and Magic, LVS
matched, extracted, with its own rows (Results). Every row of the whole circuit runs on the five
extracted netlists; the analog top that places them and draws their wires is not drawn yet, so
the wires between the leaves are still the top's estimated loads.

| leaf | size (um) | area (um2) | picture |
|---|---|---|---|
| eucvec_s2d | 143.7 x 110.6 | 15,894 | plots/eucvec_s2d_layout.png |
| eucvec_ppf | 87.9 x 100.4 | 8,820 | plots/eucvec_ppf_layout.png |
| eucvec_vm | 86.6 x 108.7 | 9,413 | plots/eucvec_vm_layout.png |
| eucvec_buf | 24.8 x 33.7 | 833 | plots/eucvec_buf_layout.png |
| eucvec_bias | 54.0 x 40.9 | 2,208 | plots/eucvec_bias_layout.png |

![eucvec_s2d layout](plots/eucvec_s2d_layout.png)
![eucvec_ppf layout](plots/eucvec_ppf_layout.png)
![eucvec_vm layout](plots/eucvec_vm_layout.png)
![eucvec_buf layout](plots/eucvec_buf_layout.png)
![eucvec_bias layout](plots/eucvec_bias_layout.png)

*Each leaf's GDS (`make layout`), rendered by scripts/plot_layout.py with the kit's layer colours
(`make plots`).*

- **eucvec_vm, the core.** From the supply down: the two load resistors between dummy strips; the
  four LVT pairs in one row, each split into two islands that mirror each other about the centre
  line, the halves of each island in common centroid (A B B A B A A B) between dummy gates; the
  input lines, with VSS between and outside the I and Q lines (design review D2); the tail lines,
  route switches and holds; the inverters; the cascodes and steering switches in two mirrored
  halves; one unit array of both DACs, 254 units on a 16 x 16 grid inside a dummy ring, rows
  alternating I Q Q I, each bit's sites turned about the centre. The extracted inputs carry 36.87 /
  36.65 / 36.86 / 36.55 fF (IP / IM / QP / QM, 0.88 % apart) with a coupling imbalance of 0.000 fF
  (limit 0.5).
- **eucvec_s2d, the balun.** The 16 pF input coupler with the gate couplers stacked beside it on
  one bottom plate (the node S); the loads as five units of one strip in series (N P P P N: the
  noise cancellation's ratio 1.5 exactly, N's centroid on P's); the common-gate and common-source
  devices as fingers of one 5.2/0.15 shape with dummies.
- **eucvec_ppf, the polyphase filter.** The couplers at the bottom; four phase columns alike, each
  holding its stage-1 resistor, C1, stage-2 resistor and the next phase's C2, with a dummy strip
  on both sides of every resistor and a VSS shield between the columns; the rotation rides on the
  output bus, so every phase sees the same wires and crossings and no wrap-round wire is longer.
  The outputs leave as the core's inputs arrive (VSS QM QP VSS IM IP VSS). The small MIMs' top
  plates take one row of via3 cuts under a narrow met4 strap (design review E3: the lone MIM's
  extracted plate-to-plate artefact is 0.33 % of the kit model).
- **eucvec_buf.** The followers interdigitated on one LVT diffusion (A B B A A B) with dummies;
  the sinks on eight rows of A B B A columns.
- **eucvec_bias.** The VBN mirror's reference interdigitated with the sinks it feeds, the PMOS
  copies with theirs, the replicas in the fingers of the devices they copy, dummies at the ends.

Every strap and cut group that carries DC current is listed by its leaf's script and held to the
kit's DC limit at 90 C for its largest current at ff_hot (row current_density, least ratio 1.16;
the strap with the least margin is named under Results). The layout notes in the design notes
give each leaf's floorplan and its straps.


## Rows that do not apply

The specification asks for each feedback amplifier's stability and each self-biased block's
start-up. eucvec has neither: every bias level is a passive replica fed from IREF (eucvec_bias:
diodes, a follower, resistors, mirrors; no loop and no amplifier), and no block closes a loop.
With no such block there is no stability or start-up row. The power-up row (powerup bench: VDD,
VDDC and IREF ramp in 10 ns with the RF on) shows that the output settles to 1 deg and 0.1 dB
within 621 ns at the three corners (CI job on cf0c1a8, five leaves extracted).

## Special cases

- **The decoder's clock.** Its tenth harmonic falls on the 1 GHz carrier. The decoder has its own
  supply pins, and the clock may stop between word updates: the outputs hold.
- **Co-simulated logic draws no current.** In the transient benches the decoder acts through
  ngspice's d_cosim (Icarus), which draws no supply current: the power row is the analog pins'
  alone.
- **Noise.** ngspice has no periodic noise analysis and its devices are silent in transient: NF
  is a .noise figure at each static state, an estimate for a circuit whose word changes.
- **An axis at code 0 routes nowhere.** In normal mode its tail is held at VDDC and its pair cut
  off (design review C1); the step from code 0 to the least code is then the slowest (Settling).
