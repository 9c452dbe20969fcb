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


## How the benches measure

Each bench is a plain ngspice deck: a title line, the circuit, and a short .control block that
runs the analysis and writes a table or prints named figures. The decks carry only short labels;
how each one measures, and why, is here, in the order of this datasheet. The whole-circuit decks
(benches/) share the bench around the analog top (benches/eucvec_bench.inc, last in this section);
a measure of the project (meas/) reads the table that a deck writes and prints the figures that
signoff judges. The figures quoted here come from the runs named beside them; this section adds
none. The causes of each trap and the runs that found them are in Design failures, by section.

### states

The whole circuit in one ngspice process at the corner, the 64 states in turn, each state's
operating point solved from the last. An operating point first reads the corner's supply; for
state k every control pin then takes row 3k of the decoder's vectors (benches/eucvec_vectors.inc,
written by scripts/table.py beside the table), 0 or 1 times that supply. One .ac point at 1 GHz
gives phi(k), the phase of v(OUTP,OUTN)/v(RFIN), and the gain in dB, RFIN being the pin behind
the 50 ohm source. meas.phase takes e(k) = phi(k) - k x 5.625 deg, wrapped near its circular mean,
less its mean, and prints phase_rms_deg, gain_var_rms_db (the RMS of the gain about its mean),
gain_min_db (the weakest state) and dac_margin_mv.

dac_margin_mv is the least Vds - Vdsat, over the 64 states, of the DACs' current sources on both
axes: each bit's unit and cascode. The steering and route switches work in triode and have no such
margin. The deck reads no device inside the core, since the extracted core renumbers its devices.
Vds comes from the core's labelled nets: a unit's is v(is<b>) (v(qs<b>) on Q), its drain and the
cascode's source, against VSS, the bench's ground; a cascode's is v(ic<b>) - v(is<b>). Vdsat comes
from the bench's copy of each bit (eucvec_dac_replica, below) at the same gate, source and drain
voltages. How the copies' margin compares with the device probes that it replaced, on the
schematic and with mismatch: Design failures, "Benches that looked inside the core; the table from
the ports".

### band

The states bench without the DAC margin: the same 64 states, each with its .ac across 0.9 to
1.1 GHz in 21 points (10 MHz apart), every state and frequency written out. meas.band takes the
64-state figures at each frequency as meas.phase takes them at 1 GHz (the RMS phase error about
that frequency's own mean offset, and the RMS gain variation) and prints the worst over the band:
phase_rms_max_deg, gain_var_rms_max_db, gain_min_db (the weakest state at any frequency), and
group_delay_ns, -d(phase)/d(omega) from each state's phase fitted by a straight line across the
band, averaged over the states. Why each state's own slope and not a mean phase: Design failures,
"Datasheet curves and operating range". No row reads this bench; the curves do.

### hd3

State 8 (45 deg, row 24 of the vectors). An .ac point at 1 GHz in the same deck gives the output
per volt of the source's EMF, and the transient source's amplitude is set to the EMF that gives
100 mV peak (200 mVppd) of v(OUTP,OUTN). Then 20 ns of transient at 5 ps, the output put on a
uniform 5 ps grid. meas.hd3 takes the complex amplitudes at f and 3f over the last 10 whole RF
cycles (10 to 20 ns) and prints hd3_dbc, and out_vppd_mv, the swing that the run reached. What the
output's slow drift across that window puts at the harmonics: Design failures, "Datasheet curves
and operating range".

### noise and noise_stages

noise: states 0 and 8 (0 and 45 deg). ngspice's .noise at 1 GHz, v(OUTP,OUTN) against the source
vs, refers the output noise to vs's EMF, the noise of the 50 ohm source resistor rs included at the
run's temperature. The deck writes the input-referred density squared, vn2, a state; meas.nf turns
it into F = 1 + (vn2 - 4 k T Rs) / (4 k T0 Rs) with T the corner's temperature, T0 = 290 K and
Rs = 50 ohm, and prints nf_db, the worse state's NF. Both noise decks take ngspice's sparse solver
(option sparse), since KLU breaks .noise in them. ngspice has no periodic noise analysis: each NF
is small-signal noise about a static state's operating point, an estimate.

noise_stages: the same circuit and states. A .noise point with a summary every point adds each
noise generator's output noise density (V/rtHz) to the plot as onoise_<device>; the deck writes
each state's plot as an ASCII raw file, noise_stages_<k>.raw. meas.noise_stages squares and sums
them by the block that holds each device, fails unless they add up to the total's square (to 1e-4),
and prints each stage's share and each state's NF. How ngspice names the generators, and the braces
that the write line needs: Design failures, "Datasheet curves and operating range". No row reads
this bench; the noise curve does.

### itest

DC only, one ngspice process a corner and mismatch sample (each row's fixed seeds). For each of the
17 table codes T[j] on each axis, 34 cases, the vectors name a pair of rows (it_norm, it_test, with
it_axis, it_j and it_code): a state that puts that code on that axis in normal mode, and the same
state in test mode for that axis. The deck solves the operating point in each and writes I(VDDC)
in both and I(ITEST) in test mode, the tester holding ITEST at 0.6 V (vitest in the shared bench).
meas.itest takes the in-circuit tail as I(VDDC) normal less I(VDDC) test and the reading as the
current into ITEST in test mode. For a nonzero code the error is |reading / tail - 1| x 100; for
code 0, |reading| and |tail| as % of one LSB (the axis's full-scale reading / 127). It prints
itest_err_pct, the largest.

### sweep and cross

The whole circuit with the decoder's RTL acting in ngspice's d_cosim (Icarus), through
eucvec_dec_cosim (below). The clock (100 MHz), RSTN and the word pins come from sources with 100 ps
edges in benches/words_sweep.inc and benches/words_cross.inc, written by scripts/words.py: word i
is applied at 27 + 20 i ns, between clock edges, and loaded by the clock edge 3 ns later. The
decoder's outputs reach the core's control pins, its DAC inverters, through bridges with 100 ps
edges and 1 kohm each. The RF input is a 1 GHz sine of 20 mV EMF behind the 50 ohm source. The
transient runs at 20 ps to the end of the last word (1327 ns for the sweep's 65 words, 207 ns for
cross's 9) and writes v(OUTP,OUTN), v(RFIN) and the supply power of the analog pins,
-V(VDD) I(VDD) - V(VDDC) I(VDDC), on a uniform 20 ps grid.

meas.demod takes each word's phase and amplitude from I/Q demodulation of whole RF cycles in the
last 8 ns of its word, against RFIN. A step is good when its phase moved by the ideal step within
5.625 deg and the new word's amplitude lies within 3 dB of the mean; steps_ok counts them, and
settle_ns is the longest time from the loading clock edge to the end of the last one-cycle window
whose phase lies more than 1 deg from the word's final phase. The sweep (words 0, 1, ..., 63, 0)
runs at tt alone and also prints power_mw, the largest mean supply power over one word; the
co-simulated decoder draws no current, so it counts the analog pins only. cross (words 0, 15, 16,
31, 32, 47, 48, 63, 0) runs at every corner. The model bench runs the cross deck as well (below),
and model/records.py runs it with its own words for the record of every word transition.

### powerup

State 8 (45 deg, row 24 of the vectors). An operating point first reads the corner's supply; every
source then becomes a ramp from 0 V at t = 0, reaching its value in 10 ns: VDD and VDDC the supply,
IREF 100 uA (set in this deck, not from the shared bench's iref_ua), and each control pin its level
in state 8. The 1 GHz source runs at 20 mV EMF from t = 0. The transient runs to 1.5 us at 25 ps
and writes the output and RFIN. meas.powerup takes the phase and gain of v(OUTP,OUTN)/v(RFIN) over
each RF cycle and prints settle_ns, from the start of the ramp to the end of the last cycle more
than 1 deg or 0.1 dB from the final, which is the last 100 ns and must agree with the 100 ns before
it. The runs that set the s2d's and the PPF's bias resistors by this bench: Design failures,
"Power-up settling".

### The model bench

model/bench.py builds its decks from model/decks/params.sp, model/decks/states.sp and
benches/cross.sp. In each it swaps the one line that includes the analog top for the corner's
leaves (the core extracted) or for the model's card, and inlines every project file that the deck
includes, with $ROOT made the project's root in each (Design failures, "The Verilog-A model and
its bench").

params.sp runs on the transistors, one process at the corner, and writes every figure into
params.txt, which model/fit.py reads:
- DAC weights: test mode on each axis in turn, the other axis routed at code 0; the current into
  ITEST (held at 0.6 V by the tester) at code 0 and at each code 2^b.
- The 17 table states k = 0..16 (rows 3k), both axes as the decoder sets them. At each state's
  operating point: the outputs' common mode, the VDD pin's current (the bench's VDD source less
  IREF's source and its 1 Mohm), and IREF's level and current (its source's 100 uA, at every corner
  that the model bench runs, and the 1 Mohm beside it). With the holds open and the RF on: the
  PPF's outputs and the whole output per volt at RFIN. With the RF off: the output transimpedance,
  a differential AC current into the core's outputs read at the pins and at the core's outputs;
  then the pins' own impedance with the bench's load, an AC current into OUTP and OUTN.
- gm at the core's ports (design review D3): the core's outputs held at their operating point by
  DC sources behind 1 mohm, an AC current pushed into the I gates, then into the Q gates; the held
  output current against the two gate voltages gives gI and gQ (two equations, two unknowns). The
  outputs' levels reach the AC runs as ngspice variables (Design failures, "The Verilog-A model
  and its bench", "Values carried across analyses").

states.sp is the states bench's 64 states at 1 GHz without the DAC margin. The model bench runs it
twice at a corner, on the transistors and with the model's card in place of the top, and
model/records.py runs it on the model across the band.

### The block benches

The block benches are first cuts of each leaf. No row of the whole circuit's configuration reads
them; the core's (signoff/eucvec_vm.toml) holds blk_vm's iq_gain_err_db and itest_err_pct to the
project's rows core_iq_gain, core_iq_gain_mismatch and core_itest. Each block is fed and loaded by
models of its neighbours in the whole circuit. In blk_s2d, blk_ppf and blk_buf, VBN comes from a
copy of the bias block's diode, nfet_01v8 8 x 1.5625/0.5, fed 100 uA (8 uA/um) with 1 Mohm in
parallel, drawn in the bias block's fingers (Design failures, "The whole circuit against the plan's
first-cut budgets").

- **blk_bias**: eucvec_bias alone, IREF 100 uA from VDD with 1 Mohm in parallel, as the top's
  bench supplies it. VBIN and VBCORE drive only gates, through large resistors in the s2d and the
  PPF, so they carry no load here. It prints vbn, vcas, vbin, vbcore, ibias_ma (the bias's supply
  current, IREF included, since it comes from VDD), and three internal replica nodes:
  unit_vds_rep, tail_rep and s2d_tail_rep.
- **blk_s2d**: the s2d into eucvec_ppf, whose outputs carry the core-gate load of blk_ppf. RFIN
  comes from a 50 ohm source of 2 V EMF, about 1 V at the matched pin. VBIN stands for the bias
  block's s2d branch: a diode-connected nfet_01v8 5/0.15 at the pair's 8 uA/um (40 uA) standing on
  0.35 V, so VBIN = Vgs + 0.35 V (that the replica is the plan's pair device: Design failures,
  "Vector-sum core and DACs"); VBCORE is 1.3 V; the s2d's supply has its own source. At 1 GHz it
  prints s2d_gain_db (to OUTP-OUTN) and s2i_gain_db (to the PPF's I outputs), s11_db and zin_re,
  the quadrature with the s2d's own unequal output impedances driving the PPF, and s2d_cm_db, the
  common-mode part of the s2d's output against its differential part. The NF is referred to the
  50 ohm source, F = 1 + (vn^2 - 4 k T 50) / (4 k 290 K 50), with the source's own 4 k T 50 read
  back from rs's contribution, so that T is the run's temperature: nf_db at the I outputs (s2d and
  PPF) and nf_s2d_db at OUTP-OUTN. HD3 is taken at OUTP-OUTN at 320 mVppd, the working swing (the
  source's EMF from the AC gain), over 20 cycles after 10 ns of settling, by a DFT on a uniform
  2 ps grid. The traps of ngspice's .noise met here: Design failures, "Input chain, first cut".
- **blk_ppf**: the PPF driven differentially, 1 V EMF between INP and INN, through the s2d's
  output resistances (the common-gate / common-source balun): INP 480 ohm (the 640 ohm load in
  parallel with MCG's source-degenerated ro, 1.9 kohm), INN 280 ohm (the 427 ohm load in parallel
  with MCS's ro, 0.82 kohm). Each output is loaded by the core's gates as in eucvec_vm: per axis one
  conducting pair of nfet_01v8_lvt 25/0.15 (gates on + and -, common source on a 1.6 mA sink from
  VBN, 0.8 mA a device, drains at 1.3 V) and one idle pair (sources at VDD, cut off), plus 15 fF of
  estimated wiring per output. VBCORE, 1.3 V, stands for the bias block's core gate level. It
  prints ppf_gain_db and ppf_q_gain_db (I and Q over the input), iq_phase_deg (the phase of
  (QP - QM)/(IP - IM)), iq_phase_err_deg, iq_amp_err_db, and zin_diff_re, the differential input
  resistance at INP-INN, of which the s2d sees about half a side.
- **blk_buf**: the buffer alone. Its inputs come from sources of about the core's output impedance,
  500 ohm a side, at the core's DC level, VDD - 0.45 V; its outputs drive the next-stage load,
  200 fF a side and 5 kohm differential. It prints buf_idd_ma, vout_dc and buf_gain_db, the gain
  at 1 GHz from its input pins to its output pins.
- **blk_vm**: eucvec_bias, eucvec_vm and eucvec_buf. The gates are driven from differential
  sources at VBCORE's DC level, as the PPF's bias resistors give it, through 250 ohm a side
  (500 ohm differential); an E source copies VBCORE and draws nothing from it. VDDC has its own
  source, so that the core's current can be read; the tester holds ITEST at 0.6 V; the control
  pins are sources set in .control; the buffer, with the top's bench load, is the next stage. It
  reads no device inside the core: the DAC margin comes from the labelled nets against the bench's
  copies of the DAC bits (as in the states bench), and the pairs' gm from the core's ports. In turn:
  1. Full axis I (CI = 127 on EIP, CQ = 0 on EQP): the levels vbc, tail_v, dac_i_v and outdc; the
     least Vds - Vdsat of every I bit's unit and cascode; the MSB's stack (unit_vds, unit_vdsat,
     cas_vds, cas_vdsat) with the drops of the steering and route switches, which work in triode
     (steer_mv, route_mv); vm_gain_db at 1 GHz; then test mode on I (EIT alone on for I, Q as
     before): itest_ma_i, and itest_err_pct_i against the tail, I(VDDC) in normal mode less I(VDDC)
     in test mode.
  2. Full axis Q, likewise: vm_gain_q_db, iq_gain_err_db (Q's gain against I's) and
     itest_err_pct_q; itest_err_pct is the larger of the two axes'.
  3. The I axis's law against code, Q at code 0 and the I inputs alone driven, at codes 127, 112,
     96, 90, 80, 65, 64, 48, 32, 16, 8 and 0. gain_c<code> and phase_c<code> (the latter against
     step 1's phase) are OUTP-OUTN over IP-IM at 1 GHz with this pair alone on the loads and the
     holds open, so the gain also carries the pair's own output conductance (in a real state the
     other axis adds its own); icore_ma_c<code> is the core's current. gm_ms_c<code> is the I
     axis's transconductance at the core's ports, as scripts/table.py measures it: each core output
     held at its own level by a DC source behind 1 mohm, Re(i(vhp) - i(vhn)) / v(ip,im) at 1 MHz,
     each i the AC current that a hold takes from its output (one side's gm for a matched pair).
     The table is built from gm, not gain (Design failures, "Vector-sum core and DACs" and "Benches
     that looked inside the core; the table from the ports"). The deck stops if the closed holds
     draw more than 0.1 uA, that is, if they moved the operating point.
  4. A 45 deg-like state, CI = CQ = 65 with I and Q driven in quadrature: 65 is T[8], the code
     whose gm at the ports is nearest cos 45 deg of full scale at tt (gm_ms_c65 in step 3; Design
     failures, "Benches that looked inside the core; the table from the ports"). It prints
     dac_margin_mv, the least over this state (both axes) and step 1, then gain45_db and
     phase45_deg.

  The figures carried from one analysis to the next are ngspice variables (set), since each
  analysis makes a new plot (Design failures, "Benches that looked inside the core; the table from
  the ports", "A value lost between analyses, silently").

### The shared includes

- **eucvec_bench.inc**, the bench around eucvec for the whole-circuit decks and the model bench's:
  the analog top Xdut with its ports, VDD from the corner's {vdd}, and VDDC, the same rail on its
  own pin so that the core's current can be read, at {vdd + vddc_skew}. vddc_skew is 0 at every CI
  corner; a corner's params may set it to the specification's 50 mV either way (the crossings' VDDC
  skews). IREF is iref_ua (100 uA) from the supply with 1 Mohm in parallel, and the tester holds
  ITEST at vitest (0.6 V); iref_ua and vitest are 100 and 0.6 at every CI corner, and a corner's
  params may set them (the operating-range runs). The powerup bench ramps IREF to 100 uA on its
  own. The RF source is vs, its EMF at node rfsrc, which each deck defines with its own AC or
  transient value, behind rs, 50 ohm, to RFIN. The next stage is 200 fF each side to ground and
  5 kohm differential. The decks use the nodes rfin, outp, outn, vdd, vddc, itest and the control
  pins ci6..ci0, cq6..cq0, eip, ein, eit, eqp, eqn and eqt.
- **eucvec_pins.inc**: the control pins of the DC and AC decks, one source a pin, which each deck
  sets per state with alter from the vectors of benches/eucvec_vectors.inc (0 or 1, times the
  supply). Those vectors hold, for state k, row 3k in normal mode, 3k + 1 in test mode on I and
  3k + 2 in test mode on Q. A vector named from a loop variable needs braces, v_{$pin}[r] (Design
  failures, "Decoder and its co-simulation", "A checker that could not fail").
- **eucvec_dac_replica.inc**: the bench's copy of one DAC bit's current source, unit and cascode,
  so that a deck can know their Vdsat without reading device parameters inside the core, whose
  devices the extracted netlist renumbers. It is a bench model only, not IP. Ports: S, the bit's
  unit drain and cascode source (is<b>, qs<b> in eucvec_vm); C, its cascode drain (ic<b>, qc<b>);
  VBN and VCAS, the gates' bias nets; VSS, the core's ground; the parameter units is the bit's 2^b.
  E sources copy those nets onto the copy's own terminals and draw nothing from them, so the copy
  sits at the core's Vgs, Vds and Vsb and its Vdsat is the core's bit's. Its devices are those of
  eucvec_vm (the unit nfet_01v8 1.68/0.5 on VBN, XMU; the cascode nfet_01v8 2/0.15 on VCAS, XMC)
  with the bit's m and mult, so that a mismatch run gives the copy a bit's spread, its own draw and
  not the core's. A deck reads @m.<instance>.xmu.msky130_fd_pr__nfet_01v8[vdsat] (unit) and the
  same with xmc (cascode); in a loop the instance takes braces, @m.xrepi{$b} (Design failures,
  "Benches that looked inside the core; the table from the ports", "@m names built in a loop").
- **eucvec_dec_cosim.inc**: the decoder's RTL (rtl/eucvec_dec.sv) acting in a transient bench
  through ngspice's d_cosim (Icarus Verilog); a bench model only, not IP.
  - Build first, from the project's root, with make dec: `iverilog -g2012 -I rtl -o build/dec.vvp
    tb/eucvec_dec_cosim.sv rtl/eucvec_dec.sv`. A missing build/dec.vvp can hang ngspice.
  - The bench wrapper tb/eucvec_dec_cosim.sv is needed: d_cosim leaves its record of each output's
    last sent value uninitialised, so a first change to a value equal to that garbage is never
    sent, and the pin stays wrong until the bit next changes. The wrapper drives every output 1 at
    0.5 ns and 0 at 1 ns, which sets the record; the pins then read vdd/2 (X) until the first rising
    CLK edge loads state 0. The runs (without the prime, 6, then 9, of 41 heap-shuffled runs of a
    smoke deck of the decoder alone held CQ2 at 0 for 50-70 ns; with it, 0 of 41, twice): Design
    failures, "Decoder and its co-simulation".
  - Inputs: adc_bridges, one threshold at vdd/2 above VSSD and a 10 ps delay on each; equal delays
    keep the order of the CLK and word edges as the sources give it.
  - Logic: d_cosim, ports in the module's order, inputs first, bus bits MSB first; an output delay
    of 300 ps, about a sky130_fd_sc_hd flip-flop's clock-to-output at tt.
  - Outputs: dac_bridges, 0 or {vdd} above VSSD with 100 ps edges, each through 1 kohm, the bench's
    model of the decoder's output drive; an X output drives vdd/2. The co-simulated logic draws no
    current: VDDD is there for the top's port list only.
  - Power-up: ivlng starts every input at 0, so an RSTN held low from time 0 gives no falling edge,
    and the outputs stay unknown until the first rising CLK edge with RSTN low loads state 0: run
    the clock through reset, or pull RSTN low after 1.5 ns. The first word then loads on the third
    rising CLK edge after RSTN rises (The decoder, in this datasheet).
  - It has been run with one instance a deck only.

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

## Design notes

Why each analog leaf is sized as it is, block by block in the order of the signal: the bias that
sets every level, then the input stage (s2d), the polyphase filter (PPF), the vector-sum core and
the output buffer, and last the analog top that joins them. Each netlist keeps one short reason
beside each device group; the operating points, derivations and figures are here.

**Where the figures come from.** Every circuit figure in these notes was simulated on the
**schematic** netlists, at the corner given, before the core was drawn: the runs that made them
came before the drawn core entered sign-off, so no extracted netlist was in them. The bench that
made a figure is named beside it; where the record names no bench, the table says "bench not
recorded". None of these figures was run again for these notes. Figures marked "gm/ID table" are
read from the project's gm/ID tables (kit model sweeps of one device, named by device, L and the
source-bulk voltage Vsb), not from a circuit run; "arithmetic" marks a value computed from the
drawn sizes. The figures of record, with the core extracted, are the datasheet's results.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot
(ff, 1.98 V, 85 C, low). Failed attempts, with their causes and fixes, are in the design failures
note ("Design failures"), by section.

### Design notes: bias

eucvec_bias takes the bench's 100 uA IREF and makes four levels with no loop and no amplifier:
VBN for every NMOS tail and sink, VCAS for the DAC cascodes, VBIN for the s2d's common-gate
device, and VBCORE for the core's gates (through the PPF's bias resistors). Each level is a
replica: a mirror copy of the reference flows into a device at the density of the device that the
level biases, standing on a poly resistor or a device that reproduces what lies below it. The
block draws about 0.37 mA from the supply, IREF included (budget 0.4 mA).

| branch | devices | current | what sets the level |
|---|---|---|---|
| VBN | XMB0, nfet_01v8 8 x 1.5625/0.5 (12.5 um), diode | 100 uA (IREF), 8 uA/um | gm/ID table nfet_01v8 L 0.5, Vsb 0: gm/ID 10 at 8.7 uA/um, Vgs 0.80 V |
| VBN filter | XRBN res_high_po 0.35/8 (about 9 kohm), XCBN MIM 22 x 22 um (about 1 pF) | none | pole near 18 MHz; it feeds gates only, so it drops no DC |
| PMOS reference | XMN1 (as XMB0) into XMP1, pfet_01v8 32 x 5/0.5 (160 um), diode | 100 uA, 0.63 uA/um | gm/ID table pfet_01v8 L 0.5: gm/ID 12.4 at 1.2 uA/um, Vdsat 0.136 V (lower still at 0.63 uA/um) |
| VCAS | XMP2 (8 fingers) into XMC1, nfet_01v8 4/0.15, diode, on XRCS res_high_po 0.69/31.6 (about 15 kohm) | 25 uA, 6.25 uA/um | XMC1 runs at the DAC cascode's density (its 2 um at 12.5 uA), so the DAC unit's Vds = VCAS - Vgs(cascode) = 25 uA x R, about 0.36 V |
| VBIN | XMP3 (8 fingers) into XMV1, nfet_01v8 3.125/0.15, diode, on XRVT res_high_po 0.69/29.7 (about 14.5 kohm) | 25 uA, 8 uA/um | gm/ID table nfet_01v8 L 0.15, Vsb 0.3: gm/ID 15 at 8.1 uA/um, Vgs 0.80 V; VBIN = Vgs (at Vsb 0.35 V) + 0.35 V |
| VBCORE | XMF follower 2 x 4/0.15 from VCAS on sink XMS0 (10 x 1.5625/0.5); XRCM res_high_po 1.41/6.6 (about 1.8 kohm); switch copies XMRS 8/0.15 and XMRR 5/0.15, gates at VDD; XMP4 (32 fingers) into XML1, nfet_01v8_lvt 2 x 1.625/0.15, diode | 100 uA in the LVT branch, 25 uA in the follower | VBCORE = the DAC unit's drain + the cascode's least Vds + the switch drops + Vgs(LVT) |

Sizing reasons:

- **Every VBN sink in the circuit is drawn in XMB0's finger** (1.5625 um, L 0.5): the kit's
  narrow-width threshold shift makes equal W/L at unequal finger widths unequal mirrors (Design
  failures, "The whole circuit against the plan's first-cut budgets").
- **The PMOS reference runs 100 uA through an 8-finger sink.** A single 3.1 um sink at 25 uA gave
  the copies about 5 % sigma, and every level shift across a resistor moves with its copy's
  current (Design failures, "Vector-sum core and DACs", bias levels and mismatch).
- **XMP1 runs at a low density, 0.63 uA/um,** so that the VBCORE copy XMP4, which has only 0.13 V of
  Vsd at ss_cold (VDD 1.62 V), still works there. Even so it gives 81 uA of the reference's 96 uA at
  ss_cold (channel-length modulation and the edge of saturation), so VBCORE sits about 30 mV low;
  XRCM takes that up. This is still listed as open in Design failures.
- **VCAS.** The resistor XRCS is 0.69 um wide for matching. The DAC unit's Vds came out below the
  0.36 V estimate because the DAC's own cascode sits at a lower Vds than the replica (DIBL).
- **VBIN** is a replica of the s2d device that the plan had, at 8 uA/um, so the s2d's source node
  sits near 0.35 V. The balun's common-gate device runs at 6.8 uA/um, so its source sits at 0.36 V
  at tt. Design failures lists moving the replica to the balun's device as open.
- **VBCORE** is a replica of one core pair side standing on the DAC stack at its least Vds. The
  follower XMF (the DAC cascode's type, W 8 um, 25 uA) from VCAS copies the DAC unit's drain at
  node nus. That copy sits above the unit's own drain (0.42 V against 0.33 V at tt) because the
  follower's drain is at VDD (DIBL). The sink XMS0 carries 125 uA: the follower's 25 uA and the
  LVT branch's 100 uA, which enters nus from above. At VBN's 8 uA/um that needs W = 125/8 =
  15.6 um, or 10 fingers. XRCM adds the cascode's least Vds: Vdsat (0.07 V) + 0.1 V, about 0.17 V
  at 100 uA. It also adds about 20 mV for the LVT copy's shortfall at ss_cold, less the
  follower's offset above. The switch copies run at the real switches' densities: steering,
  W 1 per 12.5 uA, gives W 8 at 100 uA; route, W 80 per 1.6 mA, gives W 5. The LVT diode is two
  of the pair's 1.625 um fingers at the pair's full-axis density (0.8 mA over 26 um, so 100 uA
  over 3.25 um), so VBCORE = tail + Vgs(LVT).

| figure (schematic) | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| VBN | 0.806 V | | | bench not recorded |
| DAC unit's Vds, set by VCAS | 0.33 V | 0.31 V | 0.31 V | bench not recorded |
| DAC unit's Vdsat, against it | 0.16 V | 0.13 V | 0.18 V | bench not recorded |
| s2d replica's source node (nvt) | 0.35 V | 0.34 V | 0.34 V | bench not recorded |
| follower node nus (the unit's drain copy) | 0.42 V | | | bench not recorded |
| VBCORE | 1.45 V | 1.51 V | 1.38 V | bench not recorded |
| core's full-axis tail | 0.63 V | 0.58 V | 0.67 V | blk_vm |
| least Vds - Vdsat in the DAC stacks (dac_margin_mv), to which XRCM was set | 162 mV | 113 mV | 131 mV | blk_vm as the netlist gave it; Design failures gives the same three from the states bench |
| XMP4's copy of the 96 uA reference | | 81 uA | | bench not recorded |
| supply current, IREF included | about 0.37 mA | | | bench not recorded |
| VBCORE sigma, 8 mismatch samples | 28 mV | | | bench not recorded |
| DAC margin, 8 mismatch samples | | 94-116 mV | | bench not recorded |

With mismatch, VBCORE's spread comes mostly from the mirror copies' currents times the resistors.
It moves the DAC unit's drain copy and the tail together, which is why the DAC margin at ss_cold
stayed within 94-116 mV over the 8 samples.

### Design notes: s2d

eucvec_s2d is a noise-cancelling common-gate / common-source balun with poly loads. RFIN (50 ohm
source, 0 V DC) reaches node S through a 16 pF MIM. S is the source of the common-gate device MCG,
whose 1/(gm + gmb) is the 50 ohm match. There is no termination resistor, so the pin's signal is
not shared with a noisy 50 ohm; the plan's terminated pair gave 16.1 dB of NF for the s2d and PPF
alone (Design failures, "Input chain, attempt 2"). MCG's drain is OUTP, in phase with RFIN. The
common-source device MCS senses S through a MIM and drives OUTN, inverted.

MCG's channel noise moves S and OUTP in the same sense. MCS copies S to OUTN inverted, so that
noise cancels in OUTP - OUTN when gm(MCS) RL(N) = RL(P)/Rs, which is also the condition for equal
signal at the two outputs. The technique is that of "Wide-band CMOS low-noise amplifier exploiting
thermal noise canceling" (IEEE Journal of Solid-State Circuits, 2004) and "Wideband balun-LNA with
simultaneous output balancing, noise-canceling and distortion-canceling" (IEEE Journal of
Solid-State Circuits, 2008). MCS runs at 1.4 times MCG's gm, because its own noise, referred to the
pin, falls as 1/gm. The loads are in the ratio RL(P)/RL(N) = 1.5. With these gm the condition asks
for 1.4 (427 ohm against 457 ohm for RL(N)); the record has no run at exactly 1.4. The
differential gain is vd = gm RL vs (vs the source EMF), twice the terminated pair's gm RL vs/2.
The output DC is used nowhere downstream: the s2d is AC-coupled into the PPF.

Operating point at tt (schematic, bench not recorded unless given):

| node or device | value |
|---|---|
| S, MCG's source | VBIN - Vgs = 0.36 V (VBIN from the bias block: Vgs at 8 uA/um and Vsb 0.35 V, + 0.35 V) |
| MCG | 1.13 mA, 6.8 uA/um; gm 17.9 mS + gmb 2.3 mS = 20 mS = 1/Rs; its current follows the poly corner, 0.96-1.40 mA from ss_cold to ff_hot, because VBIN pins S near 0.35 V |
| MCS | 1.82 mA, 7.3 uA/um, gm 28 mS = 1.4/Rs; Vds 0.98 V |
| OUTP | 1.05 V: 1.13 mA drops 0.75 V across RL(P) 640 ohm. At ss_cold 0.88 V, which leaves MCG 0.53 V of Vds |
| OUTN | 0.98 V: 1.82 mA drops 0.82 V across RL(N) 427 ohm |
| supply current | 3.05 mA at tt, 2.58 mA at ss_cold, 3.78 mA at ff_hot (blk_s2d, Design failures attempt F) |

| device | size | reason |
|---|---|---|
| XRDC | res_high_po 0.35/20, 20 kohm to VSS | holds RFIN at 0 V DC when its source is AC coupled or absent; at 400 times the 50 ohm match it adds "no measurable noise or loss" (the record's words, bench not recorded) |
| XCC | MIM 90 x 90 um, 16 pF | 10 ohm at 1 GHz in series with the 50 ohm input at S |
| XRB1, XCD | res_high_po 0.35/2 (2.95 kohm at tt); MIM 40 x 40 um, 3.2 pF | MCG's gate at AC ground: 3.2 pF is 50 ohm at 1 GHz, against MCG's ~120 fF gate. VBIN's replica has about 17 kohm of output impedance, so the gate's bias pole is (17 kohm + R) x 3.3 pF: about 130 ns with 20 kohm, about 65 ns with 3 kohm. MCG's gate-voltage noise cancels as its channel noise does, so the smaller resistor costs no NF |
| XMCG | nfet_01v8 32 x 5.2/0.15 (166 um) | gm/ID table nfet_01v8 L 0.15, Vsb 0.3: gm/ID 16.3 at 5.9 uA/um, Vgs 0.78 V; at 6.8 uA/um, gm + gmb = 20 mS, the match |
| XRS | res_high_po 6/4.6, about 300 ohm (317 ohm/sq x 0.77 sq, plus heads), at 0.36 V | MCG's current. A resistor rather than a VBN sink: its noise current 4kT/R is a third of the L 0.5 sink's 4kT gamma gm (13 mS). Noise that enters at S is not cancelled |
| XCG, XRB2 | MIM 40 x 40 um (3.2 pF) from S; res_high_po 0.35/5 (5.9 kohm at tt) from NB | the coupler is much larger than MCS's ~0.3 pF Miller-loaded gate; with the gate node's ~4.5 pF, the bias pole is about 30 ns |
| XMCS | nfet_01v8 48 x 5.2/0.15 (250 um) | gm/ID table nfet_01v8 L 0.15, Vsb 0: gm/ID 15.7 at 6.4 uA/um, Vgs 0.74 V (at Vds 0.6 V); gm 28 mS = 1.4/Rs |
| XMB1, XMP1, XMP2, XMB2 | sink 4 x 1.5625/0.5 on VBN (46 uA); pfet_01v8 4/0.5 1:1 mirror; diode nfet_01v8 6.25/0.15 | MCS's gate bias from a diode at MCS's density: MCS/diode = 250/6.25 = 40. The diode sits at Vds 0.72 V and MCS at 0.98 V, +1 % from gds. The sink uses the bias diode's finger; the mirror has low current, so any size serves |
| XRL1, XRL2 | res_high_po 5.73 um wide (317 ohm/sq body, 59 ohm heads): RL(N) 427 ohm (l 6.65), RL(P) 640 ohm (l 10.5) | the ratio 1.5 for the cancellation and equal outputs. 480/480 ohm gave 0.2 dB more NF (bench not recorded); 960/640 ohm would starve MCG's Vds at ss_cold (estimated, not run) |
| Cw_outp, Cw_outn | 15 fF | estimated wire load of the routing to the PPF's couplers |

| figure (schematic) | value | run |
|---|---|---|
| input real part, over tt, ss_cold and ff_hot | 42.6-44.7 ohm | bench not recorded |
| S11, over the three corners | -11.2 to -12.1 dB | bench not recorded; Design failures gives -11.7 / -12.1 / -11.2 dB (tt / ss_cold / ff_hot) from blk_s2d |
| noise shares at the I output, tt | PPF resistors 61 % (stage 2 alone 46 %), source 16 %, MCS 15 %, MCG 2.5 % (cancelled), S resistor 2.6 %, loads 2.9 % | bench not recorded |
| NF with MCG's current from a VBN sink, against XRS | 9.25 dB against 8.93 dB at tt | blk_s2d: the s2d and PPF at the I outputs, without the core (Design failures, attempts A and B) |
| NF with MCG's gate resistor at 20 kohm and at 3 kohm | 9.564 dB at tt either way | noise |
| power-up settling with MCG's gate resistor at 20 kohm | 0.90 us at tt, 1.15 us at ss_cold | powerup |
| OUTN at 1 us after power-up with MCS's gate resistor at 20 kohm (about 95 ns) | 10 mV off at tt: S's rise kicked G through XCG and MCS's current drifted with it | powerup |
| cost of MCS's 6 kohm gate resistor (its noise current reaches S through XCG) | 0.02 dB of NF, 0.08 dB of HD3 at tt | noise and hd3 |

### Design notes: PPF

eucvec_ppf is a two-stage RC polyphase filter of res_high_po and cap_mim_m3_1. The s2d's INP and
INN reach nodes A and B through MIM couplers. A and B each drive two stage-1 inputs: I+ tied to Q+
on A, I- tied to Q- on B. Both nodes are biased from VBCORE, the core's gate level, through
11 kohm. In each stage, output n takes its resistor from input n and its capacitor from input n-1
(n = 0 for I+, 1 for Q+, 2 for I-, 3 for Q-). The filter passes the sequence in which each phase
leads the one before by 90 deg, so **Q leads I by 90 deg**: the phase of (QP - QM)/(IP - IM) is
+90 deg. Because both phases of stage 1 are driven together, the error is all phase: the I and Q
amplitudes stay equal.

**Staggered poles, 1.18 GHz (stage 1) and 0.83 GHz (stage 2).** Each stage nulls the image (the
unwanted sequence) at its own pole, and the pair holds it over the kit's RC spread: at ss_cold R
and C are high and RC is about +25 %; at ff_hot they are low, about -20 %. The poles were placed
by measurement in blk_ppf. The planned 0.80 / 1.25 GHz gave 1.41 deg at tt but 0.17 / 0.36 deg at
ss_cold / ff_hot, so the poles were drawn in to balance the three corners at 0.83-0.91 deg (Design
failures, "Input chain, first cut"). The quadrature margin is small: a resize that came out 2 %
high moved ss_cold from 0.95 to 1.24 deg (Design failures, "Input chain, attempt 2"). Any change to
the PPF is therefore rechecked at every corner.

**Impedance: R1 1 kohm, R2 2 kohm.** Node A feeds two R1 and two C1, so the input is about R1/4 a
side. It is in parallel with the s2d's output resistance, which blk_ppf models as 480 ohm on INP
and 280 ohm on INN (each load in parallel with its device's output resistance). A higher R raises
the s2d's gain, but loses more to the core-gate load (~50 fF per output) and adds resistor noise.
R1 and R2 come from a sweep of R1 over 0.5-3 kohm and R2/R1 over 0.5-2 in blk_s2d, with the first
cut's terminated pair: that point gave the least NF at the I output and the most gain. On the
balun, a further sweep, from 1k/135f/2k/96f to 500/270f/700/274f (R1/C1/R2/C2), left the NF flat
within 0.2 dB and lowered the gain by up to 2.4 dB, so the point stayed (Design failures, "Input
chain, attempt 2").

Component values, from the kit model's res_high_po (~317 ohm/sq body, ~346 ohm.um of heads) and
MIM (~2 fF/um2, + 0.19 fF/um of perimeter):

| device | size | value | reason |
|---|---|---|---|
| XCA, XCB | MIM 45 x 45 um | 4.08 pF | 39 ohm at 1 GHz in series with the ~270 ohm input a side. 30 x 30 um cost 0.35 dB of s2d-to-I gain (Design failures, "Input chain, first cut") |
| XRBA, XRBB | res_high_po 0.35/10 | 10.9 kohm at tt | bias from VBCORE. No DC current flows in the PPF, so every output sits at VBCORE. With the coupler and the stage the pole is about 50 ns (3.3 MHz); 11 kohm is 40 times the ~270 ohm input a side |
| XR10-XR13 | res_high_po 2.85/7.7 | R1 = 1000 ohm | stage 1 with C1: 1/(2 pi R1 C1) = 1.18 GHz (arithmetic) |
| XC10-XC13 | MIM 8.02 x 8.02 um | C1 = 135 fF | |
| XR20-XR23 | res_high_po 2.85/16.67 | R2 = 2000 ohm | stage 2 with C2: 0.83 GHz (arithmetic) |
| XC20-XC23 | MIM 6.74 x 6.74 um | C2 = 96 fF | |

The resistors are 2.85 um wide for matching. The netlist gave 0.4 % for R2 and 0.6 % for R1 from a
body coefficient of 0.036/sqrt(WL). That expression with the drawn sizes gives 0.52 % for R2 and
0.77 % for R1 (arithmetic), so the pair of figures is open until a mismatch run of the PPF alone
gives them.

Each output drives two LVT core gates: 26 um a side in the core, modelled as 25/0.15 in blk_ppf and
blk_s2d.

**The 11 kohm bias against power-up.** At power-up the s2d's outputs move by up to 0.5 V while its
bias settles, and the couplers carry that to A and B. With 20 kohm (a pole of about 100 ns, 130 ns
at ss_cold) the core gates sat off their bias and the pairs stayed unbalanced until 0.81 us at
ss_cold, even with the s2d's bias already fixed; with 11 kohm, until 0.64 us (powerup). The whole
power-up story is in Design failures, "Power-up settling".

| figure (schematic) | value | run |
|---|---|---|
| I/Q phase error with the poles at 0.80 / 1.25 GHz | 1.41 deg at tt, 0.17 at ss_cold, 0.36 at ff_hot | blk_ppf |
| I/Q phase error with the poles at 0.83 / 1.18 GHz | 0.83-0.91 deg over the three corners | blk_ppf |
| s2d-to-I gain lost with 30 x 30 um couplers | 0.35 dB | blk_s2d (Design failures) |
| core pairs unbalanced after power-up, bias resistors 20 kohm / 11 kohm | until 0.81 / 0.64 us at ss_cold | powerup |
| cost of the 11 kohm bias resistors | 0.04 dB of NF, 0.07 dB of HD3 at tt | noise and hd3 (Design failures, "Power-up settling") |
| I/Q balance with the 11 kohm resistors | unchanged: they load A and B alike | states, at all three corners |

### Design notes: core

eucvec_vm is the vector-sum core, the drawn block. Four LVT differential pairs (I+, I-, Q+, Q-)
share poly loads to VDDC. Two cascoded, binary-weighted 7-bit NMOS current-steering DACs feed the
pairs' tails through one-hot route switches, to the + pair, the - pair or ITEST. An idle tail is
held at VDDC so that its pair stays cut off (eucvec design review, R6); in test mode only ET is on
for the selected axis (R3).

A pair's gain is gm RL, and gain/(gm/ID) = I_side RL, the loads' DC drop (0.8 mA a side at full
axis). Every conducting pair's output conductance (gm/gds about 13) loads the shared outputs, the
same for both axes. The decoder's table therefore follows the pairs' gm, not one pair's voltage
gain, which carries its own gds. In a scratch run of the core alone, a table built from gain gave
1.7 deg RMS quadrant phase error at tt, and one built from gm gave 0.5 deg (Design failures, "The
table from one pair's voltage gain"). The table is now taken from gm at the core's ports (Design
failures, "The table from the device's gm parameter").

The benches read the core's labelled nets, which keep their names in the layout: dac_i and dac_q
(the DACs' outputs), ti_p, ti_n, tq_p and tq_n (the tails), is<b> and qs<b> (unit drain = cascode
source of bit b), and ic<b> and qc<b> (cascode drain = switch source).

| group | devices | size | operating point and reason |
|---|---|---|---|
| loads | XRLP, XRLN | res_high_po 2.85/3.15, about 0.5 kohm at tt (0.55 at ss_cold) | 0.8 mA drops 0.4 V (0.45 V at ss_cold: outputs near 1.17 V, in the buffer's input range, with the pairs' Vds above 0.5 V). At a fixed output the pairs' HD3 falls as the drop grows; see below |
| pairs | XMIP1 ... XMQN2 | nfet_01v8_lvt 16 x 1.625/0.15 = 26 um a side | 0.8 mA a side at full axis is 30.8 uA/um (gm/ID table nfet_01v8_lvt L 0.15, Vsb 0.6: gm/ID 10.4 at 29 uA/um, Vgs 0.82 V), which keeps Vgs near 0.8 V for headroom (R4). The bias block's LVT replica uses the same finger at this density. I+: IP pulls OUTN, so OUTP - OUTN = +gm RL (IP - IM); I-: drains crossed; Q the same |
| dummy gates | XMDip, XMDin, XMDqp, XMDqn | 4 x 1.625/0.15 LVT a tail | the drawn end gates of each pair's two islands: gate on VSS, both sides on the tail. LVS keeps them, so the schematic carries them and they load the tails as drawn (Design failures, "The drawn core") |
| route switches | XMRip ... XMRqt | nfet_01v8 8 x 10/0.15 = 80 um, gate at VDD | source near 0.55 V: about 20 ohm, 31 mV at 1.6 mA (53 mV at ss_cold), a small part of the stack |
| holds | XMHip ... XMHqn | pfet_01v8 1/0.15 | pull an idle tail to VDDC (R6) |
| route enables | XNE*, XPE* | 0.5/1, then 2/4 | each enable through two inverters: E to e<x>b to e<x>on |
| DAC unit | XMU, on VBN | nfet_01v8 1.68/0.5, bit b one kit instance of 2^b units sharing their nodes (m=2^b mult=2^b; R7, R8) | VBN's contract of 8 uA/um holds at Vds = Vgs. At the unit's Vds of 0.3 V it gives 7.5 uA/um (channel-length modulation), so W = 1.68 um: a 12.7 uA LSB and 1.62 mA full scale at tt. gm/ID table nfet_01v8 L 0.5, Vsb 0: gm/ID 10 at 8.7 uA/um, Vdsat 0.16 V. VCAS holds the Vds at 0.31-0.33 V over the corners |
| DAC cascode | XMC, on VCAS | nfet_01v8 2/0.15 a unit | 6.3 uA/um (gm/ID table nfet_01v8 L 0.15, Vsb 0.3: gm/ID 16 at 6 uA/um, Vdsat 0.073 V), so it needs only about 0.18 V. Its gm ro of about 17 lifts the unit's ro, so the ITEST reading tracks the in-circuit tail |
| steering | XMS (to the DAC output), XMD (dump to VDD) | nfet_01v8 1/0.15 a unit, gate at VDD | 22 mV at 12.6 uA (37 mV at ss_cold). The switches work in triode: their drops, not a Vds - Vdsat margin, enter the stack |
| bit inverters | XNA/XPA, then XNB/XPB | 0.5/1, then 1/2 (2/4 for bits 4-6) | the code bit gives <x>off<b> (the complement, which drives the dump switch), then <x>on<b> (which drives XMS). The second inverter is doubled for bits 4-6, whose switch gates are larger |
| array dummies | XMUdum | nfet_01v8 70 x 1.68/0.5 | the unit array's dummy ring (68 sites) and its two spare sites: gate on VBN, drain and source on VSS, as drawn |

**The loads' drop against HD3.** At a fixed output swing, the pairs' HD3 grows as the square of the
input that they need, and that input rises as the load drop falls. The netlist estimated HD3 as
about (Vo/Vdrop)^2/64, without defining Vo. The law's scaling agrees with the two runs: from 0.32 V
to 0.40 V of drop it predicts 3.9 dB less HD3 (arithmetic), and the runs gave 4.5 dB. The core's
gain is then +9.8 dB against the plan's +5 dB; the higher gain is kept, since it helps HD3 and the
NF (Design failures, "Vector-sum core and DACs").

| figure (schematic) | value | run |
|---|---|---|
| HD3 with a 0.32 V load drop, 45 deg state, 247 mVppd | -46.8 dBc at tt | the core alone (Design failures) |
| HD3 with the 0.4 V drop | -51.3 dBc at tt, -48.1 dBc at ff_hot | the core alone at tt (Design failures); ff_hot bench not recorded |
| DAC full scale with a 1.58 um unit | 1.50 mA at tt | blk_vm |
| DAC full scale with the 1.68 um unit | 1.62 mA at tt | blk_vm (Design failures) |
| ITEST reading against the in-circuit tail | within 0.2 % | blk_vm, itest_err_pct |
| route switch drop at 1.6 mA | 31 mV at tt, 53 mV at ss_cold | bench not recorded |
| steering switch drop at 12.6 uA | 22 mV at tt, 37 mV at ss_cold | bench not recorded |
| RMS quadrant phase error, table from one pair's gain / from gm | 1.7 / 0.5 deg at tt | a scratch run of the core alone with ideal quadrature drive (Design failures) |

### Design notes: buffer

eucvec_buf is a pair of NMOS source followers with NMOS sinks. Its inputs INP and INN are the core's
outputs, at about VDDC - 0.45 V DC. OUTP and OUTN drive the next stage, which the benches model as
200 fF from each side to VSS and 5 kohm differential. VBN biases the sinks. The budgets are 1.2 mA
a side, about -2 dB into the next-stage load, and HD3 about -55 dBc; these are the plan's
budgets, not figures from a run.

| devices | size | reason |
|---|---|---|
| XMFP, XMFN | nfet_01v8_lvt 6 x 10/0.15 = 60 um | LVT, so that the output stays above the sink's Vdsat at ss_cold. There the input is near 1.12 V (the buffer's own estimate; the core's note gives 1.17 V) and Vgs is about 0.85 V cold. 1.2 mA over 60 um is 20 uA/um (gm/ID table nfet_01v8_lvt L 0.15, Vsb 0.4: gm/ID about 12 at 20 uA/um), so gm is about 14 mS, against the 1.3 mS of the 200 fF load at 1 GHz. The bulk is on VSS (no isolated well): the body effect costs about 1 dB, which the budget accounts for |
| XMSP, XMSN | nfet_01v8 96 x 1.5625/0.5 = 150 um | the VBN contract, 8 uA/um at L 0.5: 1.2 mA / 8 uA/um = 150 um, in fingers of the bias diode's width. Sinks with 15 um fingers ran at 9.75 uA/um, 2.9 mA for the buffer at tt (Design failures, "The whole circuit against the plan's first-cut budgets") |
| Cw_outp, Cw_outn | 20 fF | estimated wire load of the output straps to the pins |

The buffer's block-bench figures (blk_buf: supply current, output DC, gain) at the specification's
crossings are tabulated in Design failures, "Crossings".

### Design notes: the analog top

eucvec (the analog top) joins the five leaves. The decoder's outputs are its inputs here: the DAC
codes CI6..CI0 and CQ6..CQ0 (MSB first) and the routes EIP, EIN, EIT, EQP, EQN and EQT. The benches
drive these pins with the decoder's per-state vectors, or join the decoder in d_cosim. RFIN is the
common-gate device's 50 ohm input; the top has no termination resistor. The tester holds ITEST at
0.6 V. VDDC is the same rail as VDD and feeds only the core's loads, so that the in-circuit tail
current can be read. Each net between the blocks (s2d to PPF, PPF to core, core to buffer)
carries an estimated 15 fF of wire load, about 100-150 um of met2/met3. The core's own wire-load
estimates left its netlist when it was drawn, since its extraction supplies them.

