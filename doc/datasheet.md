# eucvec: 1 GHz, 6-bit vector-modulator phase shifter (SKY130)

eucvec is the complex weight of one antenna element in an adaptive-antenna receiver: it turns a
single-ended 1 GHz input into a differential output advanced by k x 5.625 deg, k = 0..63, with a
nearly constant gain. One copy sits in each element's path. Analog blocks on sky130 1.8 V devices;
the decoder on sky130_fd_sc_hd. **Every error in this datasheet is untrimmed**: no calibration of
any kind is applied to any figure.

- 360 deg in 64 steps of 5.625 deg by constant-amplitude vector summation: a polyphase filter
  makes quadrature, four differential pairs (I+, I-, Q+, Q-) add I and Q, and two 7-bit current
  DACs set their tails from a table of the pairs' measured transconductance.
- RMS phase error 1.32 deg, RMS gain variation 0.30 dB, gain +15.6 dB or more,
  HD3 -50.7 dBc or less, NF 11.9 dB or less at the three corners (extracted core).
- Test mode: either DAC to the ITEST pin, read within 0.50 % of the in-circuit tail current
  with mismatch; a production phase table from those readings (model/phase_table.py).
- A Verilog-A model (OpenVAF) with the analog top's ports, held within 0.72 deg of the
  transistors in every state at every corner, with the output's settling after a word step.
- Registered decoder: one register stage, synchronous word, asynchronous reset with a two-flop
  synchronised release; the clock may stop between word updates.

How each bench measures, why each leaf is sized and drawn as it is, and the long records of runs
outside CI are in the design notes beside this datasheet (doc/design_notes.md).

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
| IREF | analog | in | reference current into the bias diode | 60 uA | 100 uA | 140 uA |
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
| IREF | 60 uA | 100 uA | 140 uA | every binding row met at 60-140 uA at the three corners (make oprange); 50 and 150 uA miss. The DACs' margin at ss_cold falls to 49 mV at 120 uA and -23 mV at 140 uA: 70-110 uA keeps it above 100 mV |
| tester's ITEST level | 0.4 V | 0.6 V | 1.6 V | the itest row met at 0.4-1.6 V at the three corners (make oprange); 0.3 V misses; nothing above 1.6 V was run |
| RF source | | 50 ohm | | |
| output load | | 200 fF a side to VSS, 5 kohm differential | | the benches' model of the next stage |
| CLK | | 100 MHz | | may stop between word updates |

**The range of IREF and of the tester's ITEST level.** The rows, run again at the three corners with IREF or the tester's ITEST level moved from its
nominal 100 uA and 0.6 V (oprange/eucvec_oprange.toml includes the CI configuration whole and adds
only those corners). One `signoff sim` run a value, each at tt, ss_cold and ff_hot with the rows'
mismatch samples (8 fixed seeds for the RMS phase error, the gain variation at the extremes and
ITEST); signoff judged every row, and scripts/oprange.py read its verdicts. Extracted core, other
blocks schematic. 2350 s at -j 2 on commit d424e04:

    make oprange      # table in build/oprange/oprange.md
    # runs, for I = 40 50 60 70 80 90 110 120 130 140 150 and V = 0p3 0p4 0p5 0p7 0p8 0p9 1p0 1p2 1p4 1p6:
    #   signoff sim oprange/eucvec_oprange.toml states itest hd3 noise --corner tt_irefI,ss_cold_irefI,ff_hot_irefI -j 2 --out build/signoff/oprange/irefI
    #   signoff sim oprange/eucvec_oprange.toml itest --corner tt_itestV,ss_cold_itestV,ff_hot_itestV -j 2 --out build/signoff/oprange/itestV

| range (every binding row met at tt, ss_cold and ff_hot, with mismatch) | low | high | first miss below | first miss above |
|---|---|---|---|---|
| IREF (ITEST at 0.6 V) | 60 uA | 140 uA | 50 uA: ITEST against tail 2.38 % (ss_cold, mismatch sample 8; limit 2 %) | 150 uA: RMS phase error 4.09 deg (ss_cold; 4.27 with mismatch; limit 4 deg) |
| the tester's ITEST level (IREF 100 uA) | 0.4 V | 1.6 V (the highest run; the lowest supply is 1.62 V) | 0.3 V: ITEST against tail 3.91 % (ff_hot, mismatch sample 7) | none run |

The worst of the three corners for each row (mismatch rows: the worst of 24 samples):

| IREF, uA | RMS phase error, deg (with mismatch) | RMS gain variation, dB (with mismatch) | weakest gain, dB | HD3, dBc | NF, dB | ITEST against tail, % | DAC margin at ss_cold, mV |
|---|---|---|---|---|---|---|---|
| 40 | 3.56 (3.74), ff_hot | 0.59 (0.61) | 7.99 | -40.2, ff_hot | **15.9**, ff_hot | **5.01**, ss_cold | 27 |
| 50 | 3.07 (3.26), ff_hot | 0.53 (0.55) | 10.3 | -42.6, ff_hot | 14.5, ff_hot | **2.38**, ss_cold | 52 |
| 60 | 2.60 (2.79), ff_hot | 0.48 (0.49) | 12.0 | -44.5, ff_hot | 13.6, ff_hot | 1.23, ss_cold | 78 |
| 70 | 2.15 (2.34), ff_hot | 0.43 (0.44) | 13.3 | -46.3, ff_hot | 13.0, ff_hot | 0.69, ss_cold | 105 |
| 80 | 1.71 (1.90), ff_hot | 0.38 (0.40) | 14.3 | -47.9, ff_hot | 12.5, ff_hot | 0.47, ff_hot | 124 |
| 90 | 1.30 (1.48), ff_hot | 0.34 (0.36) | 15.0 | -49.4, ff_hot | 12.1, ff_hot | 0.48, ff_hot | 122 |
| 100 (CI) | 1.32 (1.48), ss_cold | 0.30 (0.32) | 15.6 | -50.7, ff_hot | 11.9, ff_hot | 0.50, ff_hot | 112 |
| 110 | 1.86 (2.03), ss_cold | 0.26 (0.28) | 16.0 | -52.2, ff_hot | 11.7, ff_hot | 0.51, ff_hot | 85 |
| 120 | 2.41 (2.56), ss_cold | 0.22 (0.24) | 16.3 | -53.6, ff_hot | 11.5, ff_hot | 0.53, ff_hot | 49 |
| 130 | 2.95 (3.10), ss_cold | 0.17 (0.20) | 16.5 | -55.0, ff_hot | 11.4, ff_hot | 0.55, ff_hot | 12 |
| 140 | 3.49 (3.64), ss_cold | 0.23 (0.26) | 16.7 | -51.9, ss_cold | 11.3, ff_hot | 0.57, ff_hot | -23 |
| 150 | **4.09 (4.27)**, ss_cold | 0.41 (0.46) | 16.8 | -45.5, ss_cold | 11.3, ff_hot | 0.60, ff_hot | -52 |

(The 100 uA line is the CI job's, from Results. Limits: 4 deg, 0.8 dB, -4 dB,
-40 dBc, 15 dB, 2 %. Misses in bold.)

| ITEST level, V | 0.3 | 0.4 | 0.5 | 0.7 | 0.8 | 0.9 | 1.0 | 1.2 | 1.4 | 1.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| ITEST against tail, %, worst of 24 samples (all at ff_hot) | **3.91** | 1.32 | 0.82 | 0.27 | 0.43 | 0.63 | 0.79 | 0.95 | 0.99 | 1.02 |

IREF scales every current of the circuit, while the decoder's one table was measured at 100 uA:
away from it the pairs' gm law moves off the table's, and the RMS phase error grows on both sides,
at ff_hot below 100 uA and at ss_cold above it. At ss_cold above 120 uA the DACs' stacks also run
out of headroom (the states bench's least Vds - Vdsat, 12 mV at 130 uA, -23 mV at 140 uA), and the
phase row is missed at 150 uA. Below 60 uA the ITEST reading no longer tracks the in-circuit tail
within 2 % with mismatch, and at 40 uA the NF row is missed at ff_hot as well (15.9 dB). HD3 at
ff_hot worsens as IREF falls (-40.2 dBc at 40 uA), as the core's load drop shrinks with its
current (the cause that the design failures give for the core's 0.4 V drop; not split by stage
here). The stretch rows, which gate nothing: HD3 at most -50 dBc is met from 100 to 140 uA, the
RMS phase error at most 2 deg from 80 to 110 uA.

For the ITEST level, the error is least at 0.7 V (0.27 %) and grows on both sides, worst at
ff_hot everywhere. In test mode the DAC's output sits at the ITEST level, so a low level leaves
the cascoded stack under it less headroom than the in-circuit tail has; below 0.4 V the error
passes 2 % (the stack's voltages in test mode were not probed). Up to 1.6 V the reading held
within 1.02 %; no level above that was run.

## Results

Every figure in this table is from the CI job (`bash .ci/run`: `make test`, which runs the pytest
suite and `signoff run` on signoff/eucvec.toml and signoff/eucvec_vm.toml) on a clean clone of
commit 02e4094 with an empty HOME, 2026-12-22, 429 s on 8 cores; both configurations ended
**SIGNOFF PASS**. The same job on commit 9418c23 (comments of the netlists and benches trimmed)
was green again with every figure unchanged. Netlist: **extracted core** means the vector-sum core eucvec_vm as its extracted
layout (Magic's netlist through signoff, C only, parallel fingers merged) with the bias, s2d, PPF
and buffer as **schematic** netlists with estimated wire loads; signoff's own table calls these
rows "met on the schematic", since four of the five blocks are schematic. **model**: the Verilog-A
model; **RTL** and **routed**: the decoder in Icarus and after the stock flow. Mismatch rows give
the worst of 8 fixed-seed samples. Every error is untrimmed.

| parameter | bench (tool) | netlist | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| RMS phase error, 64 states, 1 GHz | states (ngspice .ac) | extracted core | <= 4 deg | 0.55 | 1.32 | 0.92 | met |
| the same, 8 mismatch samples | states | extracted core | <= 4 deg | 0.62 | 1.48 | 1.09 | met |
| largest phase error of one state | states | extracted core | | 1.50 | 2.32 | 1.62 | |
| RMS gain variation, 64 states | states | extracted core | <= 0.8 dB | 0.20 | 0.10 | 0.30 | met |
| the same, 8 mismatch samples | states | extracted core | <= 0.8 dB | | 0.13 | 0.32 | met |
| gain of the weakest state, RFIN to the output at the next-stage load | states | extracted core | >= -4 dB | 18.0 | 20.2 | 15.6 | met |
| HD3 at 200 mVppd output, 45 deg state | hd3 (ngspice transient) | extracted core | <= -40 dBc | -53.9 | -57.3 | -50.7 | met |
| spot NF at 1 GHz, 50 ohm, worse of the 0 and 45 deg states | noise (ngspice .noise) | extracted core | <= 15 dB | 10.5 | 8.7 | 11.9 | met |
| ITEST against the in-circuit tail, every table code, both DACs, 8 mismatch samples | itest (ngspice DC) | extracted core | <= 2 % | 0.27 | 0.13 | 0.50 | met |
| supply power, the largest word | sweep (transient, decoder in d_cosim) | extracted core | <= 20 mW (tt) | 16.4 | | | met |
| word steps 0, 1, ..., 63, 0 that move by the ideal step | sweep | extracted core | >= 64 (tt) | 64 | | | met |
| steps of the words 0, 15, 16, 31, 32, 47, 48, 63, 0 | cross | extracted core | >= 8 | 8 | 8 | 8 | met |
| settling to 1 deg after the loading edge, cross words (project's row) | cross | extracted core | <= 10 ns | 2.6 | 3.3 | 2.5 | met |
| settling after power-up, to 1 deg and 0.1 dB (project's row) | powerup | extracted core | <= 1 us | 0.52 | 0.66 | 0.40 | met |
| DACs' least Vds - Vdsat over the 64 states | states | extracted core | | 162 mV | 112 mV | 132 mV | |
| model against transistors, largest per-state phase difference | model (model/bench.py) | model and extracted core | <= 1.5 deg | 0.52 | 0.72 | 0.53 | met |
| the model's settling, cross words (project's row) | model | model | <= 10 ns | 2.6 | 3.3 | 2.5 | met |
| the PPF's share of the RMS phase error (project's row) | model | extracted core | <= 1.0 deg | 0.09 | 0.81 | 0.67 | met |
| decoder bench failures | logic (Icarus) | RTL | 0 | 0 | | | met |
| decoder outputs unknown after reset | logic (Icarus) | RTL | 0 | 0 | | | met |
| router DRC and antenna violations | flow (ORFS, sky130hd) | routed | 0 | 0 | | | met |
| setup / hold slack, slow (ss 1.60 V, -40 and 100 C) | flow (OpenSTA) | routed | >= 0 ns | 2.53 / 0.17 | | | met |
| setup / hold slack, fast (ff 1.95 V, -40 and 100 C) | flow (OpenSTA) | routed | >= 0 ns | 4.10 / 0.10 | | | met |
| core alone: Q against I gain at full scale, 8 mismatch samples | blk_vm (signoff/eucvec_vm.toml) | extracted core | <= 0.15 dB | 0.031 | | | met |
| core alone: ITEST at full scale | blk_vm | extracted core | <= 2 % | 0.05 | 0.02 | 0.18 | met |
| inputs' coupling imbalance (design review D2) | caps (meas.coupling) | extracted | <= 0.5 fF | 0.000 | | | met |
| spread of the inputs' wiring capacitance | caps | extracted | <= 2 % | 0.88 | | | met |
| stretch: RMS phase error | states | extracted core | <= 2 deg | 0.55 | 1.32 | 0.92 | met (gates nothing) |
| stretch: HD3 | hd3 | extracted core | <= -50 dBc | -53.9 | -57.3 | -50.7 | met (gates nothing) |
| DRC (KLayout, Magic), LVS (netgen), extraction of eucvec_vm | signoff/eucvec_vm.toml | layout | zero, match | | | | pass |
| planted faults: PPF I/Q swap, PPF stage-2 resistor, decoder Q sign bit, a DAC unit on the MSB line | faults | | caught | | | | 4 of 4 caught |

The power row counts the analog pins at tt; the decoder's cells draw from VDDD and are not in it
(co-simulated logic draws no current).


## Curves

The curves come from one nominal run (no mismatch samples) of `make datasheet` (signoff sim of
the states, band, hd3 and noise_stages benches at tt, ss_cold and ff_hot, then scripts/plots.py),
made on commit 02e108d, 2026-12-22 (a repeat gave byte-identical figures and plots); every analog
netlist in it is the one of the CI job above (later commits changed only the netlists' and
benches' comments).
Extracted core, other blocks schematic, as in Results. The band and noise_stages benches are not
in CI: no row reads them.

### Phase and gain against state

![Phase error and gain against state](plots/eucvec_states.png)

*Phase error (each state's phase less k x 5.625 deg, less the mean offset) and gain from the RFIN
pin to the differential output at the next-stage load, at 1 GHz, for the 64 states at tt, ss_cold
and ff_hot. states bench (.ac), run build/signoff/datasheet of `make datasheet`; extracted core,
other blocks schematic; no mismatch.*

| figure (states bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| RMS phase error, deg | 0.554 | 1.321 | 0.916 |
| largest phase error of a state, deg | 1.50 | 2.32 | 1.62 |
| RMS gain variation, dB | 0.196 | 0.104 | 0.296 |
| gain of the weakest state, dB | 18.04 | 20.20 | 15.59 |

The error repeats each quadrant (16 states), as the table does. It is largest at ss_cold: the one
table is measured at tt, and the pairs' gm law moves with the corner.

### Across the band (0.9 to 1.1 GHz)

![RMS phase error and gain variation against frequency](plots/eucvec_band.png)

*RMS phase error (each frequency's mean offset removed, ideal step k x 5.625 deg) and RMS gain
variation of the 64 states, 0.9 to 1.1 GHz in 10 MHz steps, at tt, ss_cold and ff_hot. band bench
(.ac, 21 points in each state), run build/signoff/datasheet of `make datasheet`; extracted core,
other blocks schematic; no mismatch.*

| figure (band bench, worst over 0.9-1.1 GHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| RMS phase error, deg (phase_rms_max_deg) | 0.554 (1.00 GHz) | 1.548 (1.10 GHz) | 1.266 (0.90 GHz) |
| RMS gain variation, dB (gain_var_rms_max_db) | 0.197 | 0.158 | 0.324 |
| gain of the weakest state at any frequency, dB (gain_min_db) | 17.57 | 19.55 | 15.17 |
| group delay, RFIN to the output, ns (group_delay_ns) | 0.234 | 0.237 | 0.229 |

The RMS phase error stays within 1.55 deg across the band at every corner (the specification's row
is at 1 GHz, at most 4 deg). It rises towards 1.1 GHz at ss_cold (resistors and capacitors high)
and towards 0.9 GHz at ff_hot (low), as the PPF's staggered poles (0.83 and 1.18 GHz at tt) move
with the passives; the error was not split by stage. The weakest state's gain falls by 1.0 dB from
0.9 to 1.1 GHz at tt (1.2 dB at ss_cold, 0.8 dB at ff_hot). The group delay is -d(phase)/d(omega),
each state's phase fitted by a straight line across the band, averaged over the 64 states; it
differs by less than 10 ps between the corners.

### HD3 and the output's spectrum

![Output spectrum at 200 mVppd](plots/eucvec_hd3.png)

*The differential output's harmonics 2 to 9 against the fundamental, 45 deg state at 200 mVppd,
1 GHz, at tt, ss_cold and ff_hot: the hd3 bench's transient and window (10 whole cycles from 10 ns,
5 ps samples), each harmonic's complex amplitude as meas.hd3 takes HD3. The black marks give the
level that the output's slow drift across the window (its settling) alone puts at each harmonic
through that window; a bar at its mark is that drift, not a harmonic. Run build/signoff/datasheet
of `make datasheet`; extracted core, other blocks schematic.*

| level, dBc (hd3 bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| HD3 (hd3_dbc; row at most -40, stretch -50) | -53.9 | -57.3 | -50.7 |
| HD2 | -51.7 | -49.7 | -58.0 |
| output swing, mVppd (out_vppd_mv) | 198.4 | 198.7 | 197.8 |
| the drift's level at 3f / 4f | -81.5 / -84.0 | -87.3 / -89.8 | -80.6 / -83.1 |

HD3 is worst at ff_hot, -50.7 dBc, 0.7 dB inside the stretch row. HD2, which no row holds, is as
large as HD3 (-49.7 dBc at ss_cold): with no mismatch in the run, an even harmonic in the
differential output comes from an asymmetry of the circuit itself (the s2d balun drives its two
outputs through unlike paths, a common-gate and a common-source device); which stage makes it was
not run. The levels at
4f to 9f (-80 to -100 dBc) lie at or near the drift's marks and fall as 1/n, as the drift's
leakage does: they bound those harmonics from above and do not measure them. At 3f the drift's
level lies 27 dB or more below the HD3 read, which it can move by at most 0.4 dB (in phase with it).

### Noise: the share of each stage (design review, R1)

![Output noise by stage](plots/eucvec_noise.png)

*Each stage's share of the output noise power density at 1 GHz in the 0 deg and 45 deg states at
tt, with each state's NF. noise_stages bench: ngspice's .noise with a summary every point gives
each noise generator's contribution to the output noise; meas.noise_stages sums them by the block
that holds the device and checks that they add up to the total (to 1e-4). Run
build/signoff/datasheet of `make datasheet`; extracted core, other blocks schematic. An estimate
from .noise: small-signal noise about each state's operating point.*

| share of the output noise at 1 GHz, % (noise_stages bench) | tt, 0 deg | tt, 45 deg | ss_cold, 0 / 45 deg | ff_hot, 0 / 45 deg |
|---|---|---|---|---|
| 50 ohm source resistor | 10.03 | 9.20 | 11.69 / 11.19 | 8.70 / 7.94 |
| s2d balun | 14.84 | 13.64 | 17.35 / 16.66 | 12.44 / 11.39 |
| PPF | 40.33 | 31.56 | 41.14 / 33.74 | 38.49 / 28.43 |
| core: the four pairs (and their dummy gates) | 27.24 | 38.12 | 24.03 / 33.02 | 30.11 / 41.58 |
| core: the load resistors (and their dummy strips) | 4.09 | 3.82 | 3.49 / 3.09 | 4.78 / 4.62 |
| core: DACs, cascodes, switches, holds, inverters | 0.005 | 0.005 | 0.006 / 0.007 | 0.005 / 0.005 |
| core, all | 31.34 | 41.94 | 27.53 / 36.12 | 34.90 / 46.20 |
| output buffer | 3.42 | 3.63 | 2.27 / 2.27 | 5.42 / 5.99 |
| bias block | 0.011 | 0.010 | 0.007 / 0.007 | 0.016 / 0.014 |
| bench: next-stage load (5 kohm) and IREF's 1 Mohm | 0.024 | 0.026 | 0.017 / 0.017 | 0.037 / 0.041 |
| NF, dB (nf_state0_db, nf_state8_db; the noise bench's row takes the worse, at most 15) | 10.12 | 10.50 | 8.50 / 8.68 | 11.45 / 11.85 |

The source's share is 1/F at 290 K (at the corner's temperature T, F = 1 + (T / 290 K)(1/share
- 1)), so each stage's added noise factor is (T / 290 K) times its share over the source's: at tt,
0 deg, the PPF adds about 4.2, the core 3.2, the s2d 1.5 and the buffer 0.35 to F = 10.3. The
PPF's resistors and the core's pairs, behind the s2d's gain, give most of the noise; the s2d balun,
whose common-gate device's channel noise cancels, adds less than either. In the 45 deg state two
pairs conduct, each at cos 45 deg of full-scale gm: their noise powers add to about 1.41 times one
full-scale pair's, while their signals add as a vector to the same gain. At tt the core's noise
over the source's rises from 3.12 (0 deg) to 4.56 (45 deg), 1.46 times. The DAC tails' noise is
common to both sides of each pair and leaves the differential output to first order: 0.005 %.

### Monte Carlo spread

`make montecarlo MC_JOBS=4` (100 fixed-seed mismatch samples of the states bench a corner, on
commit c8be502, whose analog netlists are those of the CI job; extracted core):

| corner | RMS phase error: mean, sigma, worst | RMS gain variation: mean, sigma, worst |
|---|---|---|
| tt | 0.576, 0.034, 0.688 deg | 0.197, 0.0089, 0.218 dB |
| ss_cold | 1.312, 0.126, 1.649 deg | 0.105, 0.0093, 0.132 dB |

### The crossings

`make crossings CROSS_JOBS=4` (each block's bench and the whole circuit's states, hd3, noise and
cross benches at the eight crossings of the specification's ranges and the four VDDC skews of
50 mV, commit c8be502, extracted core): every binding row and both stretch rows were met at all
12. The worst figures and where: RMS phase error 1.37 deg (ss_cold, VDDC -50 mV), 1.54 deg with
mismatch; gain variation 0.30 dB, 0.33 dB with mismatch (ff_hot with high passives); weakest gain
+15.6 dB (ff_hot, VDDC -50 mV); HD3 -50.3 dBc (ff 1.98 V -40 C); NF 12.4 dB (ss 1.62 V 85 C); 8 of
8 steps and settling at most 3.3 ns everywhere. The DACs' margin is least at ss 1.62 V 85 C, 77 mV
(63 mV with mismatch). The PPF's quadrature error at the passives-against-transistors crossings
is 1.78 to 1.92 deg (design review C2).

### Power

The largest supply power over the 64 words of the sweep is 16.4 mW at tt (CI job above; limit 20):
the s2d balun 3.1 mA, the DACs 3.2 mA, the followers 2.4 mA, the bias 0.4 mA, at 1.8 V. The
decoder's cells draw from VDDD and are not counted.

### The model across the band

On the Verilog-A model (`make records`, model/records.py band, the committed cards, 21 points):
the worst RMS phase error over 0.9 to 1.1 GHz is 0.52 / 1.33 / 1.07 deg and the worst RMS gain
variation 0.20 / 0.16 / 0.31 dB at tt / ss_cold / ff_hot, against the transistors' 0.55 / 1.55 /
1.27 deg and 0.20 / 0.16 / 0.32 dB above. The model's quadrature is two ideal all-passes and its
complex gains are taken at 1 GHz alone, so off 1 GHz it does not follow the PPF's own imbalance:
its worst over the band reads 0.22 deg lower than the transistors' at ss_cold and 0.20 at ff_hot.


## Settling after a word step

The output's phase is within 1 deg of the new word's phase this long after the clock edge that
loads the word. Transistors: the cross bench (words 0, 15, 16, 31, 32, 47, 48, 63, 0, the decoder
acting in d_cosim, extracted core) in CI; the model: the model bench's own run of the same deck
with the model in place of the circuit, its tails' time constant tau set so that its worst
settling matches the transistors' (CI job on commit 02e4094), and the long record of every one of the
4,096 word transitions on the model (`make records`, model/records.py, on the committed cards).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors, cross words, worst (ns; CI, extracted core) | 2.6 | 3.3 | 2.5 |
| model, the same words, worst (ns; CI, model) | 2.6 | 3.3 | 2.5 |
| model's tau (ns) | 0.32 | 0.46 | 0.30 |
| transistors, 64-word sweep 0..63, 0, worst (ns; CI, extracted core) | 4.3 | | |
| model, all 4,096 transitions: median / 99 % / worst (ns; make records, model) | 2.30 / 2.70 / 2.70 | 2.90 / 3.40 / 3.50 | 2.20 / 2.50 / 2.60 |
| model, all 4,096 transitions: steps that moved wrong | 0 | 0 | 0 |

The slowest model transitions at ss_cold include 47 to 31, 15 to 61..63 and 16 to 61..63 (3.5
ns); at tt 3 to 45..48 and 30..33 to 12 (2.7 ns); at ff_hot 1 to 46..48 and 31..33 to 15 (2.6 ns).

![settling](plots/eucvec_settling.png)

*|phase - final phase| after the clock edge that loads each of the 8 cross steps, transistors
(solid) and model (dashed) at tt, ss_cold and ff_hot; one-cycle windows every 0.1 ns
(meas.demod). scripts/plot_settling.py on the model bench's runs of the CI job on commit 02e4094;
extracted core, other blocks schematic; the model at its matched tau.*


## ITEST and the production phase table

In test mode (TM = 1) the DAC of the axis that TSEL selects goes to ITEST alone; the other axis
routes normally. The tester holds ITEST at a fixed level (0.6 V here) and reads the current.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest error of the reading against the in-circuit tail, every table code, both DACs, 8 mismatch samples (% ; code 0 as % of an LSB; CI, extracted core) | 0.27 | 0.13 | 0.50 |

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
the 64 states and the cross words on both. Figures (CI job on commit 02e4094, the Results section):

| | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| largest per-state phase difference, model against transistors, mean offsets removed (deg) | 0.52 | 0.72 | 0.53 | 1.5 |
| largest per-state gain difference, mean removed (dB) | 0.12 | 0.13 | 0.12 | |
| the model's own RMS phase error (deg) | 0.47 | 1.32 | 1.02 | |
| the PPF's share of the RMS phase error, from its Q/I ratio under the core's load (deg) | 0.09 | 0.81 | 0.67 | 1.0 |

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

| figure (CI job on commit 02e4094) | value | limit |
|---|---|---|
| failures of the self-checking bench (tb/eucvec_dec_tb.sv: every word's weight phase within half a step through a model of the vector sum, one-hot routes, TM and TSEL on either axis, words with the clock stopped, the third-edge load) | 0 | 0 |
| outputs X or Z after reset, over six cases (tb/eucvec_dec_reset_tb.sv: power-up with RSTN undriven then low, release 50 and 20 ps before and after an edge, reset in mid-sequence) | 0 | 0 |
| router DRC and antenna violations (flow/run.sh, the kit's stock ORFS flow on sky130hd) | 0 | 0 |
| setup / hold slack, slow corner: ss 1.60 V, the worse of -40 C and 100 C, 5 % derate (ns) | 2.53 / 0.17 | >= 0 |
| setup / hold slack, fast corner: ff 1.95 V, the worse of -40 C and 100 C, 5 % derate (ns) | 4.10 / 0.10 | >= 0 |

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
Magic, LVS match, extraction; the extracted inputs carry 36.87 / 36.65 / 36.86 /
36.55 fF (IP / IM / QP / QM, 0.88 % apart) with a coupling imbalance of
0.000 fF (limit 0.5). The bias, s2d, PPF and buffer are not drawn: their figures are
schematic with estimated wire loads.


## Rows that do not apply

The specification asks for each feedback amplifier's stability and each self-biased block's
start-up. eucvec has neither: every bias level is a passive replica fed from IREF (eucvec_bias:
diodes, a follower, resistors, mirrors; no loop and no amplifier), and no block closes a loop.
With no such block there is no stability or start-up row. The power-up row (powerup bench: VDD,
VDDC and IREF ramp in 10 ns with the RF on) shows that the output settles to 1 deg and 0.1 dB
within 656 ns at the three corners.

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
