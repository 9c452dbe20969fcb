# Design failures

Each failure met while designing eucvec: what failed, its cause, and the fix or the state it was
left in. Figures are from `signoff sim signoff/eucvec.toml BENCH --corner C` on the schematic
unless a line says otherwise.

## Input chain (eucvec_s2d, eucvec_ppf), first cut

- **PPF poles at the planned 0.8 / 1.25 GHz.** blk_ppf gave an I/Q phase error of 1.41 deg at
  tt, 0.17 deg at ss_cold and 0.36 deg at ff_hot. Cause: the kit's RC spread between these
  corners (about +25 % and -20 %) is narrower than the stagger assumed, so tt sat between the
  two nulls. Fix: poles at 0.83 and 1.18 GHz, 0.83-0.91 deg at all three corners (blk_ppf).
- **PPF with R1 = 500 ohm.** The s2d's gain into it was 8.6 dB (blk_s2d, tt). Cause: the PPF's
  input is about R1/4 a side, in parallel with the s2d's 480 ohm loads. Fix: R1 = 1 kohm,
  R2 = 2 kohm after a sweep of R1 0.5-3 kohm and R2/R1 0.5-2; it raised the gain to 10.1 dB, which
  still misses the +15 dB budget (next item).
- **PPF couplers of 30x30 um.** Their 87 ohm reactance is in series with the ~270 ohm input.
  Fix: 45x45 um (4.1 pF), +0.35 dB from the pin to the I outputs and -0.24 dB NF (blk_s2d, tt).
- **s2d gain and noise below budget (open).** s2d_gain_db 10.05 / 11.18 / 9.24 dB (tt / ss_cold
  / ff_hot) against +15 dB; the s2d + PPF alone give nf_db 16.12 / 13.90 / 17.80 dB at the I
  output, against 15 dB for the whole chain (blk_s2d). Causes: the PPF's input shunts the
  pair's loads (unloaded gm RL is about +18 dB); the pair's noise (F 14 at the pin, gamma about
  1.4 at L 0.15) is twice the plan's F 7; the PPF's stage-2 resistors, seen at only +5 dB from
  the pin, give F 19. A 5 mA s2d (scratch run) gave 14.4 / 12.1 / 16.4 dB for +4.2 mW. Attempt 2
  follows.
- **ngspice, .noise.** A second one-point .noise makes plot noise2 (no integrated plot), a
  `save` given before .noise aborts it, and the control language has no sum() (mean() serves).

## Input chain, attempt 2: the noise figure

The plan's stage (50 ohm poly termination, then a resistively loaded pair) cannot reach the NF
row with this PPF: the termination alone gives F 2, the pair F 14 at 2.3 mA, and the PPF's
resistors F 19 behind only +5 dB. The s2d became a noise-cancelling common-gate / common-source
balun, resistively loaded, with the same ports: the common-gate device's 1/(gm+gmb) with a 300
ohm poly resistor is the 50 ohm match, the common-source device copies the input to the other
output inverted, and with RL(P)/RL(N) = gm(CS) Rs the common-gate device's channel noise cancels
in the differential output. A 20 kohm poly resistor holds RFIN at 0 V DC. Each attempt, blk_s2d
at tt / ss_cold / ff_hot (nf_db is s2d + PPF at the I outputs, without the core):
- A, balun with the common-gate current from a VBN sink, 480/480 ohm loads: nf 9.25 / 8.23 /
  9.90 dB, gain 16.8 / 17.5 / 16.5 dB, 2.64 mA. The sink gave 16 % of the noise: its current
  enters at the input node, where nothing cancels it.
- B, a 263 ohm resistor in place of the sink: nf 8.93 / 7.73 / 9.69 dB; input real part 41.5 ohm.
- C, B with 640 ohm loads: nf 8.70 / 7.53 / 9.48 dB; C', 300 ohm: 8.66 / 7.49 / 9.40 dB.
- PPF impedance swept on B (R1/C1/R2/C2 from 1k/135f/2k/96f to 500/270f/700/274f): nf flat
  within 0.2 dB, gain down by up to 2.4 dB. Not kept.
- D, LVT source followers (0.6 mA each) before the PPF: with the PPF scaled to 500 ohm / 1 kohm,
  nf 7.45 / 6.16 / 8.52 dB but HD3 -39.7 dBc: the class-A followers cut off, their 0.6 mA below
  the 0.64 mA peak that the PPF drew. With the first PPF: nf 8.06 / 6.68 / 9.20 dB, HD3 -51.6
  dBc for 1.4 mA more. Dropped.
- F, kept: C' with the common-source device at 1.4x the common-gate gm (250 um) and RL(N) 427
  ohm: nf 8.11 / 6.90 / 8.97 dB, s2d gain 17.45 / 18.05 / 17.10 dB, pin to I outputs 12.5 /
  13.2 / 12.1 dB, HD3 -66.9 / -65.9 / -64.6 dBc at 320 mVppd, 3.05 / 2.58 / 3.78 mA, S11 -11.7 /
  -12.1 / -11.2 dB. The common-gate current follows the poly corner (0.96-1.40 mA).
- G, the common-source device at 2x: nf 7.90 / 6.64 / 8.84 dB for 4.55 mA at ff_hot and S11 -10.5
  dB. Not kept.
- A PPF resize from an estimated resistor head value came out 2 % high and moved the ss_cold I/Q
  error from 0.95 to 1.24 deg: the staggered-pole quadrature has only 0.05-0.1 deg of margin, so
  any PPF change is rechecked at all three corners.
- blk_s2d printed an inner node that the redesign removed, and ngspice stopped: a bench that
  looks inside a block changes with the block.

## Vector-sum core and DACs (eucvec_vm), bias (eucvec_bias)

- **The table from one pair's voltage gain.** Built from the I+ pair's gain at 1 GHz with the Q
  axis off, a quadrant of 17 states had 1.71 deg RMS phase error at tt; built from the pair's gm,
  0.53 deg (a scratch run of the core alone with ideal quadrature drive). Cause: every conducting
  pair's output conductance (gm/gds about 13) loads the shared outputs, and in a real state both
  axes conduct, so one pair's gain alone bends the law. Fix: scripts/table.py measures the pair's
  gm against code; the whole circuit then gave 0.67 deg over the 64 states at tt (states bench).
- **DAC full scale 1.50 mA.** Cause: the unit at its Vds of 0.3 V runs at 7.5 uA/um, not the
  contract's 8 uA/um taken at Vds = Vgs (channel-length modulation). Fix: unit W 1.68 um, full
  scale 1.62 mA (blk_vm, tt).
- **Load drop 0.32 V gave HD3 -46.8 dBc** in the 45 deg state at 247 mVppd (core alone, tt).
  Cause: at a fixed output swing the pairs' HD3 grows as the square of the input that they need,
  which rises as the load drop falls. Fix: about 500 ohm loads (0.40 V drop), -51.3 dBc. The core's
  gain is then +9.8 dB against the plan's +5 dB; it is kept, as it helps HD3 and the NF.
- **dac_margin_mv 92 mV at ff_hot.** Cause: the unit's Vdsat reaches 0.18 V there. Fix: a larger
  VCAS resistor; 162 / 113 / 131 mV in the whole circuit (states bench).
- **VBCORE's replica copy runs short at ss_cold.** Its PMOS copy has 0.13 V of Vsd there and gives
  81 of 96 uA, so VBCORE is about 30 mV low; the copies were spread over more fingers, and the rest
  is taken up in the replica's resistor. Still open.
- **Bias levels moved with mismatch.** A single 3.1 um sink at 25 uA made the copies about 5 % off,
  and every resistor level shift moved with them (VBCORE sigma 51 mV, 8 samples). Fix: a 100 uA
  sink of 8 fingers, wider resistors, two-finger LVT replica: sigma 28 mV.
- **VBIN's replica is the plan's s2d pair device** (nfet_01v8 L 0.15 at 8 uA/um); the balun's
  common-gate device, whose gate VBIN sets, runs at 6.8 uA/um, so its source sits at 0.36 V (tt)
  rather than 0.35 V. It works at all three corners; moving the replica to the balun's device is
  still open.

## Decoder and its co-simulation

- **d_cosim lost output bits.** A decoder output could stay wrong for 50-70 ns, depending on
  unrelated lines of the deck (6, then 9, of 41 shuffled runs of a smoke deck of the decoder alone,
  since removed: no configuration ran it, and sweep and cross drive the core through the same
  hook-up at every corner). Cause: ngspice's d_cosim keeps the last value sent on each output in
  memory that it never initialises, so a first change to a value equal to that garbage is never
  sent. Fix: every output driven to 1 at 0.5 ns and to 0 at 1 ns, before the first clock edge; 0
  of 41 runs, twice. The prime was first a block of the RTL compiled with -DEUCVEC_COSIM; it is now
  the bench wrapper tb/eucvec_dec_cosim.sv, which instantiates the decoder, so the product RTL has
  no simulation switch (cross at tt wrote the same cross.txt, byte for byte, with either build:
  steps_ok 8, settle_ns 2.6).
- **A missing build/dec.vvp hangs ngspice** for ten minutes: the Makefile builds it before any
  bench runs.
- **A checker that could not fail.** In the control language, v_$pin[row] indexes the variable
  $pin, so the first smoke check compared whole vectors and passed with the co-simulation dead.
  Fix: braces (v_{$pin}[r]); each check was shown to fail on a mutated decoder.

## Decoder: the logic bench and the reset test

Figures from `signoff sim signoff/eucvec.toml logic` (Icarus, RTL; no corner bears on it).

- No failure of the decoder: the logic bench (701 checks) and the reset test (6 cases, 124 checks)
  pass on rtl/eucvec_dec.sv; the model's largest weight phase error is 0.30 deg (word 17) against
  the half step of 2.8125 deg.
- **Power-up as RSTN low from time 0.** A copy of the reset test with RSTN driven 0 from time 0
  counted 120 unknown outputs (all 20 outputs in each of its 6 cases) and 34 failed checks,
  though the cells reset on the level. Cause: Verilog sees no falling edge, so neither always_ff
  block runs until a clock edge. Fix: the reset test holds RSTN at X for 10 ns while the supplies
  ramp, then drives it low: X to 0 is a falling edge.
- **A garbled number passed the gm law's reader.** `$sscanf` with `%f` read "0.70x9877" as 0.70
  and dropped the rest, so a garbled law file still gave figures (caught by the pytest of garbled
  inputs). Fix: the reader scans a string after the number and stops the bench if anything
  follows it.

## The whole circuit against the plan's first-cut budgets (tt)

- **Mirrors of VBN ran 13-22 % high.** In the whole circuit the buffer drew 2.9 mA against 2.4, and
  the s2d's common-source device 2.06 mA against 1.82 (a scratch operating point of state 0 at tt,
  with the kit's tt models). Cause: the bias block's VBN diode is 8 fingers of 1.5625 um, while the
  buffer's sinks had 15 um fingers and the s2d's bias sink one 6.25 um finger; the kit's
  narrow-width threshold shift makes equal W/L at unequal finger widths unequal mirrors. The block
  benches had hidden it with a diode of one 12.5 um finger. Fix: every VBN sink in fingers of
  1.5625 um, and the block benches' VBN diode drawn as the bias block's; the supply current of
  state 0 fell from 9.85 to 9.08 mA.
- **Power above the 16 mW budget** (the limit is 20 mW): 17.8 mW in the sweep bench before the
  mirror fix above (the largest word at tt, including the bench's 100 uA IREF fed from the supply),
  9.08 mA or 16.3 mW at state 0 after it. Cause: the balun s2d takes 3.1 mA against the plan's 2.5
  (for the NF), the DACs 3.24 mA against 3.2. Open; the figure of record is the
  sweep bench's in the README.
- The other budgets hold at tt: RMS phase error 0.67 deg (<= 3), NF 9.4 dB (<= 13), HD3 -53.4 dBc
  (<= -45), dac_margin_mv > 0 at every corner.

## Benches that looked inside the core; the table from the ports

Figures here are from `signoff sim signoff/eucvec.toml BENCH --corner tt,ss_cold,ff_hot -j 2` on
the schematic (`--samples 0` unless a line gives samples); the table sweep is scripts/table.py at tt.

- **Device probes in decks that must run on the drawn core.** states printed dac_margin_mv from
  @m.xdut.xvm.xmu*/xmc*[vds] and [vdsat], and blk_vm and the table sweep read the I+ pair's [gm].
  Cause: the extracted netlist renumbers the core's devices, so each probe stops its deck. Fix:
  Vds from the core's labelled nets (is<b>/qs<b>, ic<b>/qc<b>) and Vdsat from the bench's own copy
  of each DAC bit (benches/eucvec_dac_replica.inc: unit and cascode of the bit's size, their
  terminals copied from the core's nets by E sources that draw nothing); gm at the core's ports
  (below). A copy of the decks' netlists with all 164 of the core's instances (devices and wire
  loads) renamed gave the same figures (states and blk_vm at tt, run by hand with ngspice), and
  tests/test_benches.py fails on any @m probe through an instance of a listed cell.
- **The copies' margin is 0.9-1.1 mV above the probes'.** 163.2 / 113.9 / 131.8 mV against 162.3 /
  113.1 / 130.8 at tt / ss_cold / ff_hot, with the copies' Vdsat equal to the core's to the last
  digit. Cause: the model's own [vds] lies inside its source and drain diffusion resistance, the
  nets outside it. Left so: the nets are what a drawn core offers. With mismatch the copy draws its
  own spread: two tt samples differed from the probes by 6 and 7 mV.
- **The table from the device's gm parameter.** At the ports (each core output held at its own
  level by a DC source, IP-IM driven at 1 MHz, the AC current steered between the holds per volt)
  the I axis's full-scale gm is 8.10 mS against the model's 8.32 mS, and the law bends less, so 8
  of the 17 codes fell by one: T = 127 126 121 114 106 96 86 75 65 54 45 35 27 19 12 6 0 (from
  127 126 121 115 106 97 87 76 65 55 45 36 28 20 12 6 0). Cause: the kit's [gm] is the intrinsic
  device's; the model's source diffusion resistance (its rsh times nrs, about 2.7 ohm a side here)
  degenerates the pair, more at high current. The ports' figure is the one that the vector sum
  sees. With the new table (make generated): phase_rms_deg 0.546 / 1.335 / 0.905 (from 0.671 /
  1.570 / 0.727), gain_var_rms_db 0.197 / 0.100 / 0.296 (from 0.184 / 0.089 / 0.281), gain_min_db
  20.2 / 22.4 / 17.8; with 8 mismatch samples a corner, phase_rms_deg at most 1.471 (from 1.733),
  both at ss_cold; itest at tt, 8 samples, at most 0.261 %, as before. ff_hot moved the wrong way
  by 0.18 deg: one table at tt serves every corner.
- **A value lost between analyses, silently.** In a scratch comparison of the two gm figures, a
  value computed after an op was echoed after two .ac runs: $& found no vector, the echo printed
  nothing for it and the next columns slid under the wrong headings, with no failure. Cause: each
  analysis makes a new plot, and a let-vector of an earlier plot is not found from a later one.
  Fix: carry such values in set variables (blk_vm does), or use them before the next analysis
  (the table sweep sets its holds from the op's vectors before any .ac).
- **@m names built in a loop.** @m.xrepi$b.xmu... read as the variable "b.xmu", and states stopped
  at state 0 with "no such device m.xrepi.msky130_fd_pr__nfet_01v8". Fix: braces, @m.xrepi{$b}.xmu.
- **blk_vm's 45 deg state ran at code 66,** which its comment called the cos 45 code at tt; it was
  not so by either gm (the table's T[8] is 65 with both). Fix: code 65, and 65 in its law sweep.
- **Repairs.** A d_cosim smoke deck of the decoder alone was run by no configuration: removed
  (sweep and cross drive the core through the same hook-up at every corner; tests/test_decoder.py
  holds the RTL to the vectors). The gm/ID tables were committed inside the ignored build/ folder
  and rewritten by every build: no script, bench or test reads them, so they are build output now
  and not committed; the Makefile's stamp was renamed so that a tree that loses them builds them.
## Crossings

The specification's ranges (1.62-1.98 V, -40..85 C, process tt ss ff sf fs, passives low or high)
allow corners that CI does not run. `make crossings` runs them outside CI from a configuration kept
outside signoff/ that includes the CI configuration whole and adds only corners, so every bench,
post step and row is CI's own and signoff judges them; the whole-circuit benches take VDDC as VDD
plus vddc_skew (0 at every CI corner). Run on commit 2b59840, schematic netlists (eucvec_vm is not
drawn), ngspice with the kit's models, the row with samples at 8 fixed seeds; 457 s at -j 2:

    make crossings
    signoff sim crossings/eucvec_crossings.toml blk_bias blk_s2d blk_ppf blk_buf blk_vm states hd3 noise cross --corner ss_hot_lv,ff_cold_hv,sf_tt,fs_tt,tt_rchigh_hot_lv,tt_rclow_cold_hv,ss_cold_rclow,ff_hot_rchigh -j 2 --out build/signoff/crossings/corners
    signoff sim crossings/eucvec_crossings.toml states hd3 noise cross --corner ss_cold_vddc_hi,ss_cold_vddc_lo,ff_hot_vddc_hi,ff_hot_vddc_lo -j 2 --out build/signoff/crossings/vddc

| crossing | process | VDD | temp | passives | VDDC |
|---|---|---|---|---|---|
| ss_hot_lv | ss | 1.62 V | 85 C | typical | VDD |
| ff_cold_hv | ff | 1.98 V | -40 C | typical | VDD |
| sf_tt, fs_tt | sf, fs | 1.8 V | 27 C | typical | VDD |
| tt_rchigh_hot_lv | tt | 1.62 V | 85 C | high | VDD |
| tt_rclow_cold_hv | tt | 1.98 V | -40 C | low | VDD |
| ss_cold_rclow | ss | 1.62 V | -40 C | low | VDD |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high | VDD |
| ss_cold_vddc_hi, _lo | ss | 1.62 V | -40 C | high | VDD + 50 mV, - 50 mV (whole circuit only) |
| ff_hot_vddc_hi, _lo | ff | 1.98 V | 85 C | low | VDD + 50 mV, - 50 mV (whole circuit only) |

Not run here: the itest and sweep benches (itest once at two crossings, below), and the extracted
core (not drawn yet; the crossings are to be run again on it).

**Verdict.** Every binding row is met at all twelve crossings (worst: RMS phase error 1.63 deg at
ss_cold_vddc_lo, 1.79 with mismatch; gain variation 0.29 dB at ff_hot_rchigh; weakest gain
+17.8 dB at ff_hot_vddc_lo; HD3 -49.9 dBc at ff_cold_hv; NF 11.4 dB at ss_hot_lv; 8 of 8 steps and
at most 2.7 ns settling everywhere). The one miss is a stretch row, which gates nothing: HD3 at most
-50 dBc, -49.86 dBc at ff_cold_hv. No block stopped working, and no circuit was changed. What the
crossings showed, with causes:

- **PPF quadrature beyond its budget where the passives' corner and temperature add.** blk_ppf
  iq_phase_err_deg is 1.85 / 1.78 / 1.84 / 1.92 deg at tt_rchigh_hot_lv / tt_rclow_cold_hv /
  ss_cold_rclow / ff_hot_rchigh, against 0.83-0.88 at the other crossings and the 1.0 deg budget
  share. Cause: the passives' temperature coefficient is positive, so res high at 85 C and res low
  at -40 C reach past the CI corners, where temperature partly undoes the process corner. One R1
  and one C1 of the PPF in a scratch deck (not kept) gave R1 C1 = 136 ps at tt, 172 (+26 %) at
  ss_cold, 105 (-23 %) at ff_hot, but 182-183 ps (+34 %) with res high at 85 C and 98 ps (-28 %)
  with res low at -40 C; the staggered poles (0.83 and 1.18 GHz) hold about +-25 %. In the whole
  circuit the RMS phase error there is 1.00-1.33 deg (target 3.0, limit 4). Not changed: an ideal
  nodal model of the two stages (a scratch script with the bench's source resistances and 65 fF
  loads, no kit devices; it gives 0.88 deg at tt, 0.89 at -23 %, 1.95 at -28 % and 1.73 at +34 %,
  near the kit's figures) puts the best stagger for the wider range at about 1.4 deg at tt and at
  both ends: it would trade the typical corner for the crossings.
- **A routed tail with no current floats (eucvec_vm; not edited).** In blk_vm the core's phase
  against code steps by 1.2 deg at tt_rchigh_hot_lv (phase_c112 -0.22, phase_c96 -1.54 deg; a
  scratch copy of the bench put the step between codes 112 and 108), and drifts the other way at
  ss_hot_lv. Cause: the other axis at code 0 is routed to its + pair, as the decoder routes a zero
  code, but carries no current, so its tail floats at a level set by leakage. At these two
  crossings it settles within 3 mV of the outputs (under 25 uV at tt_rchigh_hot_lv), with the
  pair's gates 0.30-0.38 V above it (VBCORE 1.50-1.52 V, outputs 1.14-1.20 V at low supply and high
  load resistance, the LVT threshold lowest hot): the idle pair conducts in weak inversion between
  OUTP and OUTN, and as the conducting axis moves the outputs, its Vds crosses zero (from -12 uV at
  code 112 to +8 uV at 108), where the device model swaps source and drain and its small-signal
  terms step. In a real state (the other axis at full scale: states 0, 16, 32, 48) holding that
  tail at VDDC in a scratch deck moved the core's phase by +0.51 deg at ss_hot_lv and -0.53 deg at
  tt_rchigh_hot_lv, against at most 0.06 deg at tt, ss_cold and ff_hot. It is within the budget's
  1.0 deg for state-dependent loading; no row misses. Proposed mend: hold a routed tail at VDDC
  while its axis code is 0, either in eucvec_vm (each route's hold device also on when the axis
  code is zero) or in the decoder (no route for an axis at code 0, which changes the rule that such
  an axis still routes as its quadrant says, and the one-hot checks).
- **DAC headroom below the plan's 0.1 V.** The least Vds - Vdsat in the DAC stacks (states
  dac_margin_mv) is 77 mV at ss_hot_lv, 93 at tt_rchigh_hot_lv and 99 at ss_cold_rclow (113 at
  ss_cold in CI), and 52 mV with mismatch at ss_hot_lv and ss_cold_rclow. Cause: hot, the
  cascode's Vdsat rises (0.103 V in blk_vm at ss_hot_lv) while its Vds (0.181 V) is set by VCAS
  and the tail level, which do not follow temperature; with low resistors cold, VCAS (25 uA into a
  poly resistor) falls and the unit's Vds with it (0.227 V against a Vdsat of 0.128 V at
  ss_cold_rclow). The DACs still work: the ITEST row, run once at those two crossings with
  `signoff sim crossings/eucvec_crossings.toml itest --corner ss_hot_lv,ss_cold_rclow -j 2 --out
  build/signoff/crossings/itest`, gave itest_err_pct 0.131-0.157 % and 0.244-0.563 % over 8 samples
  (limit 2 %, budget 1 %; 0.49 % at ff_hot in CI). Not changed: a larger VCAS resistor would move
  every CI corner, and no row misses.
- **HD3 is worst with fast devices or low resistors**: -49.86 dBc at ff_cold_hv, -50.70 at
  tt_rclow_cold_hv, -51.44 at ss_cold_rclow (-50.1 at ff_hot in CI), and best hot with high
  resistors (-65.45 at tt_rchigh_hot_lv). The core's load drop (VDD less the output DC in blk_vm)
  is 0.33-0.40 V at the worst three and 0.48 V at tt_rchigh_hot_lv, the direction of the core's
  (Vo/Vdrop)^2 law, though not in its order (ff_cold_hv has 0.395 V); the split of HD3 between the
  stages was not run. Within the -45 dBc budget; the stretch row misses at ff_cold_hv by 0.14 dB.
- **VDDC 50 mV from VDD** moves the RMS phase error by about 0.05 deg (ss_cold 1.52 / 1.63 deg
  with VDDC high / low, against 1.57 in CI; ff_hot 0.74 / 0.72 against 0.73), HD3 by under
  0.5 dB and NF by under 0.1 dB.
- **Input match cold**: blk_s2d s11_db -10.5 dB at tt_rclow_cold_hv (input real part 36 ohm) and
  -10.7 dB at ff_cold_hv, against -11.7 / -12.1 / -11.2 dB at tt / ss_cold / ff_hot (blk_s2d,
  `signoff sim signoff/eucvec.toml blk_s2d --corner C`): cold, the common-gate device's gm + gmb
  rises above 1/(50 ohm). No row holds S11.

The figures of that run are in the design notes (doc/design_notes.md, Runs outside CI).

## Power-up settling

- **The output took 0.9-1.15 us to settle after power-up.** The powerup bench (benches/powerup.sp)
  ramps VDD, VDDC, IREF and the decoder's pins (state 8, 45 deg, from the decoder's vectors) from 0
  to their values in 10 ns with the 1 GHz source on (20 mV EMF) from t = 0; meas.powerup takes the
  phase and gain of v(OUTP,OUTN)/v(RFIN) over each RF cycle and prints settle_ns, the time from the
  start of the ramp until the output stays within 1 deg and 0.1 dB of its final (the last 100 ns of
  the 1.5 us run, which must agree with the 100 ns before them). Before the fix, schematic, from
  `signoff sim signoff/eucvec.toml powerup --corner C -j 2`: 902 ns at tt, 1146 ns at ss_cold, 701
  ns at ff_hot; the phase alone was within 1 deg by 616, 460 and 329 ns, so the gain set the figure.
- **Cause: the s2d's gate bias nets, carried to the core by the PPF's couplers.** A copy of the deck
  that also wrote the bias nets (a scratch run, not committed), averaged over each RF cycle, at tt:
  the MCG gate (GC) and VBIN itself settle with a time constant of about 130 ns, because VBIN's
  replica (25 uA into a diode on 14.5 kohm) has about 17 kohm of output impedance (from that
  time constant) in series with the 20 kohm to GC's 3.2 pF; S follows GC, and S's rise kicks the MCS gate through its 3.2 pF
  coupler, which comes back through its own 20 kohm (about 95 ns), so MCS's current and OUTN
  drift (0.5 V excursions at ss_cold). The PPF's couplers pass those moves of the s2d's outputs to
  A and B, whose 20 kohm bias from VBCORE takes about 100 ns (130 ns at ss_cold) to pull them
  back. Their common part lowers the core's tails until the DAC stacks leave saturation (at
  ss_cold A and B sat 0.3-0.6 V low at 400 ns, gain -12 dB); their difference unbalances the core
  pairs (B - A = 133 mV at 700 ns at ss_cold, -3.2 dB; 36 mV at 900 ns at tt, -0.1 dB). The
  other nets settle first: VBN (its 9 kohm RC filter) within 2 mV by 150 ns, VCAS within 6 mV
  from 300 ns. RFIN's 20 kohm against its 16 pF coupler does
  not act in the bench, whose 50 ohm source holds RFIN at 0 V (about 1 ns); with an AC-coupled
  source it would be 320 ns, but S, not RFIN, sets the bias (not run).
- **Fix**: MCG's gate resistor 20 -> 3 kohm and MCS's 20 -> 6 kohm (eucvec_s2d), the PPF's bias
  resistors 20 -> 11 kohm (eucvec_ppf). Attempts at ss_cold (settle_ns): MCG's gate alone 977;
  with MCS's at 11 kohm 877, at 6 kohm 806; with the PPF's at 11 kohm as well 700 (MCS 11 kohm)
  and 643 (MCS 6 kohm, kept). After: 506 ns at tt, 643 ns at ss_cold, 395 ns at ff_hot (phase
  within 1 deg by 361, 303, 198 ns). Held by the project's row powerup_settling (at most 1 us,
  every corner).
- **What it cost** (schematic, one bench at one corner, `signoff sim ... BENCH --corner C`):

  | figure | tt before / after | ss_cold before / after | ff_hot before / after |
  |---|---|---|---|
  | NF, dB (noise) | 9.564 / 9.627 | 7.953 / 8.007 | 10.770 / 10.840 |
  | HD3, dBc (hd3) | -53.42 / -53.28 | -56.91 / -56.61 | -50.13 / -50.10 |
  | RMS phase error, deg (states) | 0.671 / 0.671 | 1.570 / 1.570 | 0.727 / 0.727 |
  | RMS gain variation, dB (states) | 0.184 / 0.184 | 0.089 / 0.089 | 0.281 / 0.281 |
  | weakest gain, dB (states) | 20.23 / 20.18 | 22.40 / 22.35 | 17.79 / 17.73 |

  At tt, split by part: MCG's gate resistor 0.000 dB of NF and 0.00 dB of HD3 (MCG's gate noise
  cancels as its channel noise does), MCS's +0.02 dB and +0.08 dB, the PPF's +0.04 dB and
  +0.07 dB. No resistor changed carries DC, so the operating point, the power (16.35 mW in state 8
  at tt in the powerup bench, both ways) and the ITEST figures are unchanged; cross at tt still
  gives 8 steps and 2.5 ns. The stretch HD3 (-50 dBc) is still met at ff_hot, by 0.10 dB.
- **Left open**: the MCG gate's pole is now VBIN's replica impedance (about 65 ns); a replica at 4x
  the current would cut it to about 20 ns for 75 uA (0.14 mW), not done since the power is already
  above its 16 mW budget. Not run: slower supply ramps, other states, mismatch at power-up.
- **The cross bench's power creep is another net.** The cross bench's supply power rises from 15.6
  mW (4-8 ns) to 16.4 mW (187-207 ns) at tt with the old resistors and the new alike (15.57 to
  16.40 mW after the fix). A scratch copy of the cross deck that wrote the bias nets shows why: that
  bench starts from an operating point with every bias net at its value, and the decoder's
  start-up pulse and first word switch every DAC bit within the first few ns, which kicks VBN down
  by 7 mV, VCAS by about 27 mV and VBCORE by 24 mV; VBN comes back through its RC filter (9 kohm and
  its 1 pF with the gates of every VBN device) with a time constant of about 40 ns, and every VBN
  mirror's current with it (VDD's current 7.14 -> 7.48 mA). That is eucvec_bias's VBN filter
  against the DACs in eucvec_vm; not changed here.

## The drawn core (eucvec_vm)

layout/eucvec_vm.py draws the core; each step was checked with signoff's DRC (KLayout and Magic)
and LVS on a partial cell and its partial schematic (scratch configurations in build/, not
committed), then on the whole core (`signoff run signoff/eucvec_vm.toml`). The capacitance figures
are from meas.coupling on the extracted netlist (`signoff extract`).

- **Kit rules met only by trying.** Single-gate contact bars narrower than their licon (licon.1,
  licon.8); poly contacts 0.19 um from p diffusion (licon.9 with psdm.5a: 0.235 there, so p
  devices' bars sit 0.155 um out); mcon and via cuts off the 5 nm grid when centred on odd sizes
  (ct.1, via2.1a: cut positions are now snapped before the cut is drawn); n implants of islands
  0.29 to 0.37 um apart (nsdm.1: one implant over each array or row); a 0.23 um tap 0.23 um from a
  bar's poly contacts (now 0.29 um tall and 0.295 um clear); pads of two vias on one line leaving
  notches under 0.14 um (m1.2, m2.2, m3.2: ic links now land on a strip's own via); two contact
  bars 0.48 um apart (poly.2, li.3: the bars cover their licons by 0.05 at the ends and 0.08 above
  and below, with li over each licon above and below it, li.5).
- **Dummies that LVS keeps.** A dummy with drain and source on one net is dropped by the match only
  when its gate is on that net too. The unit array's ring and spare sites (gates on VBN, drain and
  source on VSS) and the pairs' end gates (gate on VSS, both sides on the tail) stayed in the
  layout, so the schematic now carries them: XMUdum (m = 70) and XMD* (m = 4 each tail). In
  simulation they load VBN and the tails by their gate and junction capacitance, as drawn.
- **A bit's sub-blocks as separate nets.** Bit 6's 64 cascodes in four sub-blocks first had four ic
  nodes (LVS: 81 devices against 57). The schematic has one; the sub-blocks' ic lines now join
  across the spine and from row 1 to row 2.
- **The trunks did not reach the cascodes** (LVS: every unit drain unmatched): the DAC edge's
  trunks started 0.5 um above the array's. They now start at the array's top.
- **VSS through the substrate only** (LVS: "reaches the rest of its net only through the well or
  substrate"): the inverters' sources were on the DAC edge's VSS strips, which met the array's VSS
  only in the substrate. An m1 line now joins the array's top tap row to both edge strips.
- **Input wiring, attempt 1: totals 12.6 % apart.** IP 28.4, IM 27.6, QP 31.1, QM 29.2 fF (coupling
  imbalance -0.01 fF). Cause: each gate stub ran only to its own input line, so the Q stubs, to
  the lower lines, were longer and crossed more lines.
- **Attempt 2: 5.7 % apart.** Every stub runs past all four lines (a via on its own), one stub for
  each double finger: IP 35.8, IM 33.9, QP 35.7, QM 33.8 fF, imbalance -0.30 fF. Cause: the
  island's order A B B A A B B A put the + halves (A) next to both end dummies (VSS) and the -
  halves nowhere; the line order (tried three ways) did not move it.
- **Attempt 3: 0.7 % apart, imbalance 0.30 fF.** The halves run A B B A B A A B (equal centroids
  and equal second moments), so each end has one of each: 36.0, 35.8, 35.8, 35.8 fF. The imbalance
  did not follow the line order either. Cause: at every island boundary the last stub of one
  island runs beside the first of the next, an I half beside a Q half of the opposite sign.
- **Attempt 4, kept: imbalance 0.000 fF, totals 0.9 % apart** (36.6, 36.3, 36.6, 36.1 fF; rows
  coupling_imbalance and input_cap_spread in signoff/eucvec_vm.toml). The dummy gates' stubs
  (VSS) also run past all four lines and shield each island's end stubs from the next island's.
  Widening the input lines' pitch from 0.6 to 1.0 um cut IP-IM coupling only from 13.3 to 12.8
  fF (most of it is the pairs' own interdigitated gates and stubs), so the pitch stayed 0.6 um.
- **What extraction costs** (the core extracted, the other blocks schematic; `signoff sim
  signoff/eucvec.toml BENCH --corner C --samples 0`, against the schematic before the core was
  drawn): the weakest gain fell about 2 dB (tt 20.2 to 18.0 dB): each input carries about 36 fF of
  wiring and 13 fF to its partner, which the PPF drives differentially, against the 15 fF that
  the schematic estimated; NF rose about 0.9 dB at each corner (tt 9.6 to 10.5 dB). The phase
  error hardly moved (tt 0.546 to 0.554 deg).
- **CI time with the extracted core.** Magic's netlist holds every finger as a device (1,454 of
  them, against 159 distinct groups): cross took 232 s at tt against 29 s for the same netlist
  with each group of parallel fingers as one instance (m = N mult = N, one mismatch draw as the
  schematic's), states 74 s against 11 s, with the same figures (phase_rms_deg 0.554047 against
  0.554053 at tt). scripts/merge_parallel.py makes that netlist in the build (make layout), and
  signoff's pex check holds it to the schematic and to Magic's capacitance.

## Crossings and Monte Carlo on the drawn core

The same two outside-CI runs as above, repeated once the core was drawn: eucvec_vm extracted (the
merged netlist of make layout), the other blocks schematic, on commit c8be502 with this note's
changes to the docs uncommitted. signoff's tables mark these rows "met on the schematic" because
four of the five blocks are schematic; the core in them is extracted.

- **`make crossings CROSS_JOBS=4`** (413 s; the table in build/crossings/crossings.md): every
  binding row met at all 12 crossings, and both stretch rows. Worst figures and where: RMS phase
  error 1.37 deg (ss_cold, VDDC -50 mV), with mismatch 1.54 deg (same); gain variation 0.30 dB, with
  mismatch 0.33 dB (ff_hot with high passives); weakest gain +15.6 dB (ff_hot, VDDC -50 mV); HD3
  -50.34 dBc (ff 1.98 V -40 C; the stretch's -50 dBc met by 0.34 dB); NF 12.4 dB (ss 1.62 V 85 C);
  8 of 8 steps and settling at most 3.3 ns everywhere. The DAC margin is least at ss 1.62 V 85 C,
  77 mV (63 mV with mismatch), and at ss_cold with low passives, 100 mV (62 mV with mismatch),
  below the plan's 0.1 V (doc/design_review.rst, C3). The PPF's quadrature error at the four
  passives-against-transistors crossings is 1.78 to 1.92 deg, as before (C2).
- **`make montecarlo MC_JOBS=4`** (410 s; 100 fixed-seed samples of the states bench a corner):

  | corner | RMS phase error: mean, sigma, worst | RMS gain variation: mean, sigma, worst |
  |---|---|---|
  | tt | 0.576, 0.034, 0.688 deg | 0.197, 0.0089, 0.218 dB |
  | ss_cold | 1.312, 0.126, 1.649 deg | 0.105, 0.0093, 0.132 dB |

  Against the schematic's run above (tt 0.685 mean, ss_cold 1.566), the phase error is lower: the
  table is now taken from the pairs' gm at the core's ports.

## The decoder's layout flow (eucvec_dec)

rtl/eucvec_dec.sv through the kit's stock ORFS flow on sky130hd (flow/run.sh: `make flow`, and
signoff's bench flow), then OpenSTA on the routed netlist and its extracted parasitics at each
Liberty view alone. Yosys's own SystemVerilog reader takes the RTL unchanged; a Yosys proof (miter,
sat -tempinduct, flip-flops started at 0) found its 22-flop netlist equal to read_slang's, so the
flow keeps the default front end. The routed netlist (6_final.v) passed the decoder's vector check
(tb/eucvec_dec_vectors_tb.sv in Icarus, with the kit's functional cell models at 0.1 ns a cell):
389 passed, 0 failed; that was run once, not in the script. Last run: `make flow`, 101 s on 2
cores; 230 cells (182 logic, of which 22 flip-flops, 29 port buffers and 6 hold delays, and 48
taps), 1717 um2 in a 65.5 x 65.5 um die; route_violations 0; setup / hold slack 2.537 / 0.177 ns
slow, 4.104 / 0.105 ns fast. The flow's `make drc` (its KLayout deck) found 0 on that GDS; `make
lvs` was not run (it fails as installed).

- **The stock port buffers were delay cells.** buffer_ports put clkdlybuf4s15_1 on all 9 inputs
  and 20 outputs: 0.67 ns and a 0.43 ns edge into the 20 fF load at ss, -40 C, and the worst setup
  path was a flip-flop to EIP, 2.14 ns of slack at the slow corner. Cause: the flow's default
  buffer for ports. Fix: BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4; 2.54 ns, and the
  20 outputs switch 1.4-2.2 ns after the clock edge at ss, -40 C.
- **The flow's slack is one figure over both corners.** Its final report (both views in one
  session) gives the worst of slow and fast together. Fix: flow/sta.tcl times 6_final.v with
  6_final.spef and one view loaded at a time. They agree: the flow's final setup slack 2.770 ns is
  the ss 100 C view's 2.7705, its hold slack 0.1036 ns against the ff 100 C view's 0.1046.
- **The views that the flow repairs at are not the worst for this block.** ss at -40 C gave less
  setup slack than ss at 100 C (2.537 against 2.771 ns; the flip-flops' clock-to-Q at light load
  is longer cold) and less removal slack (0.177 against 0.267 ns); ff at 100 C gave less hold
  slack than ff at -40 C (0.105 against 0.112 ns). Fix: each corner's figure is the worse of its
  process at both ends of the temperature range (ss_100C_1v60 and ss_n40C_1v60; ff_n40C_1v95 and
  ff_100C_1v95); the flow still repairs at ss 100 C and ff -40 C with a 0.1 ns hold margin.
- **openroad would not read the netlist without a LEF** (ORD-2010, no technology read): the
  standalone `sta` times it.
- **Three drivers have no parasitics** in 6_final.spef: a half adder's unused sum, the clock
  tree's dummy load and the tie cell's unused LO, each with no load. A SPEF that missed a loaded
  net would time it with no wire, so flow/sta.tcl lists the drivers without load and meas.flow
  fails on any other driver left out.
- **check_setup flags RSTN** for its missing input delay: it has none by design (asynchronous,
  a false path). flow/sta.tcl runs check_setup's other checks (unconstrained endpoints, clocks,
  loops) and meas.flow fails on any warning; with the output delays left out of the SDC, it
  failed on 20 unconstrained endpoints.
- **OpenSTA crashed** (segmentation fault) reading a property of a path from
  find_timing_paths; `report_checks -format end` gave the outputs' arrival times instead.

## The Verilog-A model and its bench

The model (model/eucvec.va) and its bench (model/bench.py) as first written; runs by `signoff sim
signoff/eucvec.toml model` at the three corners, extracted core, other blocks schematic.

- **An included file's $ROOT.** The model bench builds its decks from the project's own (it swaps
  the top's .include for the corner's leaves or for the model's card). benches/cross.sp includes
  benches/eucvec_dec_cosim.inc, whose d_cosim reads `$ROOT/build/dec.vvp`: signoff makes $ROOT the
  root in every file it feeds ngspice, the bench in only the deck, and ngspice read "$root/build/
  dec.vvp", warned of mismatched co-simulator port counts and ran the transient with the decoder
  absent. The first settling figure came from a circuit whose words never changed; it showed as
  a step that moved wrong. Fix: the bench inlines every project file that a deck includes,
  $ROOT made the root in each; an ngspice line that starts with "error" fails the run.
- **Values carried across analyses.** In params.sp the core's output level, kept with `let`
  after the operating point, was looked up in the AC plot that followed; the hold sources then
  pulled the outputs to 0 V and the pairs' gm came out 100 times too small (3.5e-5 S). Fix:
  ngspice variables (`set`) carry scalars across plots, as blk_vm.sp does.
- **A constant PPF and a constant output.** With one Q/I ratio (the mean of the states) and one
  output impedance, the model differed from the transistors by up to 0.70 deg at tt (states 0 and
  16, and a slope across the quadrant). The core's gates load the PPF more as their tails grow,
  and each pair's output conductance grows as I^a with a < 1, so both axes at 65 units load the
  output more than one at 127. Fix: 1 / vI and 1 / vQ linear in both axes' tails, and the core
  node's G and C quadratic in them, fitted over the 17 table states: 0.24 deg in states 0..16.
- **The bench's IREF.** The model first read its reference as V(IREF) = rref x IREF; the bench's
  1 Mohm in parallel with IREF's source took 0.7 % of the current, and every tail with it. Fix: the
  pin sits at the bias diode's level vref behind rref, and the tails scale with the current into it
  against the current that the parameter runs measured (iref0, from the same bench).
- **The planted PPF fault first ended the bench rather than a row.** With one stage-2 resistor at
  stage 1's length, the transistors' cross steps moved wrong, and the bench stopped on its own
  check that every step was good before it measured settling. A fault is to be caught by a figure:
  settling is measured to each word's own final phase, whether or not the step was right (the
  rows steps_ok judge that), and the fault now fails the row ppf_share with 3.28 / 2.58 / 2.87 deg
  (tt / ss_cold / ff_hot) against 1.0. The transistors' own phase row does not catch it: 3.60 deg
  at tt, inside the 4 deg limit.
- **Left as it is: quadrants 1 and 3.** The model's per-state difference has the same shape in
  quadrants 0 and 2 and another in 1 and 3 (up to -0.55 and +0.45 deg at tt, states 18 and 31).
  The parameters come from the 17 table states, all in quadrant 0 (the I+ and Q+ pairs); the I-
  and Q- pairs, which quadrants 1 to 3 use, differ in their extracted wiring. The row holds
  (0.52 / 0.73 / 0.53 deg against 1.5, make cards); measuring the same 17 codes in quadrant 2
  too would give each pair its own law.
- **A logic threshold too sharp for ngspice.** The model reads each code and route pin as a level,
  0.5 (1 + tanh((V - VDD/2) / vlog)). With vlog = 0.05 V the long record of all word transitions
  stopped at ff_hot (1.98 V) with "timestep too small" at 208.8 ns of its first run, and at 223 ns
  with the tt card at 1.98 V; at 1.8 V it ran. Fix: vlog = 0.15 V. A pin at a rail then reads
  1 - 4e-5 at 1.62 V; the model bench's figures moved by at most 0.002 deg (make cards).

## Datasheet curves and operating range

The benches band and noise_stages, the plots (`make datasheet`) and the operating-range runs
(`make oprange`), on the extracted core with the other blocks schematic. No circuit was changed.

- **ngspice's per-device noise, as it names it.** `.noise ... lin 1 1e9 1e9 1` (a summary every
  point) adds each generator's output noise density (V/rtHz) to the noise plot: a kit MOSFET as
  onoise.m.xdut.xvm.x16.msky130_fd_pr__nfet_01v8_lvt with its parts (.id, .rd, .rs, .1overf, .igs
  ...), a resistor as onoise_r.xdut.xppf.xr10.rbody with _thermal and _1overf, a bench resistor as
  onoise_rs. Their squares add up to onoise_spectrum's (to 1e-15 at the three corners), which
  meas.noise_stages holds to 1e-4 so that a device left out or counted twice fails. `write noise_stages_$k.raw`
  wrote a file named noise_stages_ and stopped ("k.raw: no such variable"): braces, `{$k}`.
- **The group delay from a circular mean failed on a reversed sequence.** meas.band first took the
  band's group delay from the 64 states' circular mean phase at each frequency; with the phase
  running backwards (an I/Q swap) the states' phases cancel and the mean has no angle, so the post
  step failed where the phase figures should have shown the fault. Fix: each state's own phase
  slope across the band, averaged over the states (tests/test_band.py).
- **The output's drift reads as harmonics.** In the hd3 bench's window (10 cycles from 10 ns) the
  differential output's mean still moves by 0.36-0.78 mV (the settling after the operating point);
  through the rectangular window that puts |dV| / (pi n N) at n f, -80 to -100 dBc at 4f-9f, which
  is what the spectrum reads there. A straight-line fit over the window to measure that drift was
  biased by the fundamental (a sine over whole cycles correlates with t): the floor came out -50.8
  dBc against -76 dBc in a test with a known ramp. Fix: the drift from the means of the window's
  first and last whole cycles (meas.hd3.drift_floor). HD3 itself is moved by at most 0.4 dB.
- **HD2 as large as HD3** (-51.7 / -49.7 / -58.0 dBc at tt / ss_cold / ff_hot, no mismatch, 45 deg
  state at 200 mVppd; HD3 -53.9 / -57.3 / -50.7): an even harmonic in a differential output with no
  mismatch comes from the circuit's own asymmetry. No row holds HD2; which stage makes it was not
  run.
- **The crossings table counted itest's corners as failed runs.** Every row of the itest bench takes
  mismatch samples, so signoff runs no nominal itest at a corner, and scripts/crossings.py reported
  "no run.log". Fix: a corner with samples and no nominal folder is tabulated from its samples.
- **The range of IREF and of the ITEST level** (the datasheet, Operating conditions): the rows of
  the states, itest, hd3 and noise benches held from 60 to 140 uA of IREF, and the itest bench's
  rows from 0.4 to 1.6 V of the ITEST level, at the three corners with mismatch; the supply-power
  row was not run. Beyond: at 50 uA ITEST against the tail 2.38 % (ss_cold, mismatch; at 40 uA
  also NF 15.9 dB at ff_hot); at 150 uA the RMS phase error 4.09 deg at ss_cold, where the DAC
  margin is -52 mV; at an ITEST level of 0.3 V, 3.91 % (ff_hot, mismatch). IREF is specified at
  100 uA, so no row is missed; the one table, measured at 100 uA, is what narrows the range on the
  phase side.

## Current density, first on the drawn core (design review E4)

The project's own check (meas/density.py, bench density of signoff/eucvec.toml, row
current_density at ff_hot): every strap and cut group that a leaf's layout script lists, its width
or cut count read back from the GDS, against the largest DC current in it from a DC run of the whole
circuit over the decoder's vector rows, and the kit's DC limits at 90 C.

- **The core's lines and cuts under the kit's DC limits.** Listed and checked against the
  currents of the DC run at ff_hot (unit 12.97 uA, a pair's tail 1.64 mA, a load 0.86 mA): each
  switch row's dac and VDD m2 lines 0.14 um wide with 32 units, 0.41 mA (2.9 mA/um against 2.8);
  the route straps' and the dac link's via2, two cuts for 1.64 mA (0.96 mA); the tail lines' via2,
  two cuts; each output strap's via2 on the output line, one cut for 0.86 mA; and the DACs' 3.3 mA
  of VSS, which left the array through a 0.26 um m1 link and 0.5 um m1 edge strips. Cause: the
  core was drawn before the check, to the rules' least widths. Fix (layout/eucvec_vm.py): the dac
  and VDD lines 0.28 um (row 4's VDD line 0.17 um, between its vias' pads), six via2 cuts on each
  route strap and on the dac link, four on each tail line, three on each output strap, a 0.93 um m1
  bar over the array's upper tap row and a 1.15 um m1 edge strip on each side up to the VSS pins
  placed on them. Run: `signoff sim signoff/eucvec.toml density --corner ff_hot`, least ratio 1.17
  (a switch row's VDD via2, one cut for 32 units); `signoff run signoff/eucvec_vm.toml` SIGNOFF PASS,
  the inputs' coupling imbalance still 0.000 fF and their spread 0.88 %.
- **DRC after widening: row 4's VDD line 0.13 um from an ic link's via2 pad** (KLayout m2.2, Magic
  met2.2; the via2 pad is 0.28 um tall where a via1 pad is 0.26). Fix: that line 0.17 um wide.
- **signoff refused the first density bench**: "the command of bench density never read
  $SIGNOFF_NETLIST, so its figures are not this circuit's". Cause: the DC run read the schematic
  leaves, whose devices it could name. Fix: the run takes signoff's netlist (the drawn leaves
  extracted), and each schematic instance is found among the extracted devices by what it is: the
  same model and length on the same gate, bulk and source-drain pair, total width equal (the core's
  fingers are drawn 1 um where the schematic has 2, m doubled); nets in lower case, as ngspice
  reads them; a net that the extraction left unnamed (the s2d's between series resistors) bound by
  the devices on it (tests/test_density.py).
- **ngspice: a counter defined after an op is lost at the next op** ("&r: no such variable"): each
  analysis opens a plot, and a vector lives in the plot where it was made. Fix: the counters are
  defined before the first op, in the const plot, which every plot sees.
- **The DC run took 3 to 7 minutes** (192 vector rows, about 1 s an operating point of the whole
  circuit). Fix: the 64 states' normal rows and the two test rows with a DAC at full code on its
  ITEST route, 66 rows, 1.5 minutes; the same least ratio (1.171).

## The decoder's code-0 rule, HD3 over states, the table on dies, M2

- **An axis at code 0 still routed (design review C1, E5).** Fix: the decoder routes an axis at
  code 0 nowhere in normal mode, so the core holds its tail at VDDC; test mode keeps ET on at every
  code; reset routes EIP alone. The table generator, the vectors, the bench model's check and the
  reset test follow, and the logic fault was regenerated against the new RTL (caught: 139 failed
  checks). The code-0 states at the hot, low-supply crossings, states bench before and after (the
  mended core extracted, commits 9e5ab4e and d0f6863, `signoff sim crossings/eucvec_crossings.toml
  states --corner ss_hot_lv,tt_rchigh_hot_lv -j 2`): states 0 / 16 / 32 / 48 at ss_hot_lv -1.97 /
  -1.01 / -1.97 / -1.01 deg before, -1.48 / -0.55 / -1.47 / -0.55 after (RMS 0.61 to 0.54 deg); at
  tt_rchigh_hot_lv +0.07 / -2.33 / +0.07 / -2.32 before, -0.64 / -2.67 / -0.63 / -2.67 after (RMS 0.96
  to 1.00 deg). The weakly conducting idle pair is gone; where it had happened to pull a state
  toward the table (tt_rchigh_hot_lv), that state's error grows by up to 0.7 deg, inside the
  budget.
- **Turn-ons from code 0 are the slowest steps.** With 0 to 1 and 32 to 33 in the cross words the
  transistors' worst settling is 4.1 / 3.7 / 4.5 ns (model bench, tt / ss_cold / ff_hot) against
  2.6 / 3.3 / 2.5 ns on the old words: a tail held at VDDC is pulled down to its level by the
  axis's least code. Within the 10 ns row.
- **ngspice read `wrdata hd3_$kk.txt` as the variable kk.txt** (hd3_states, no file written).
  Fix: braces, `hd3_{$kk}.txt`. The states table's swing column was written twice its value (the
  swing is already peak to peak): fixed, with a test.
- **M2: each pair its own gm law did not move model_phase.** The model bench measured the I- and
  Q- pairs' gm at the same 17 codes in quadrant 2 and fitted four laws: 0.576 / 0.770 / 0.529 deg
  before, 0.577 / 0.771 / 0.531 after (tt / ss_cold / ff_hot). Quadrants 0 and 2 already agreed
  within 0.32 deg; the larger differences (-0.58 to +0.34 deg at tt, worst state 50) stay in
  quadrants 1 and 3, where one axis runs on its + pair and the other on its - pair. Cause not run
  down; the pair laws are not it. The quadrant's sign pattern moves the Miller loading of the
  PPF's outputs through the pairs' gate-drain capacitance, which the model's PPF fit (quadrant 0
  alone) does not see: a suspicion, not shown.

## The other four leaves drawn

Each leaf by its own gdstk script and checked in its own configuration of kind analog
(`signoff run signoff/eucvec_LEAF.toml`); the layout notes are in doc/design_notes.md.

- **s2d: rpm.1a on a narrow resistor.** A 0.35 um res_high_po with rpm 0.2 um around it is 0.75 um
  wide, under rpm's least 1.27 um, and the core's head slots (0.265 um from the edge) leave none on
  a 0.35 um strip. Fix: prims.res_high_po keeps its slots 0.08 um from the edge on the narrow
  widths and widens rpm to 1.27 um. Run: signoff's DRC on a scratch configuration, then
  `signoff run signoff/eucvec_s2d.toml --only drc,lvs`.
- **s2d: 0.155 um cuts (via.1a, via.5a).** Via centres computed as box midpoints fell off the 5 nm
  grid, and each edge snapped on its own. Fix: prims' vias put their centre on the grid first (the
  core's GDS unchanged, polygon for polygon).
- **s2d: LVS, 8 nfet groups against 4.** The dummies' outer strips had lost their via columns
  along with their strap entries, so the dummies floated. Fix: every column drawn, only those
  that carry current listed.
- **s2d: XRS at w 6 um** has no fixed-width name in Magic. Fix: w 5.73 l 4.335, the same 318 ohm;
  blk_s2d's NF, S11 and gain unchanged to the fourth digit at the three corners (schematic).
- **Buffer: LVS, 3 nfet groups against 2.** The drawn dummy gates were not in the schematic, and
  LVS does not drop a dummy whose source and drain are one net. Fix: XMDF and XMDS in
  spice/eucvec_buf.spice, as drawn.
- **Buffer: three via2 cuts for 1.27 mA** (ratio 1.14, density bench at ff_hot) where each m3 drop
  lands on the sinks' output line. Fix: 4 x 2 cuts, ratio 3.0; the whole circuit moved by under
  0.0004 in every figure.
- **Bias: C3, the DAC stack's margin.** Cause: VCAS stood on 25 uA times a poly resistor, and XMP4
  ran short at 1.62 V (84 uA), so XRCM's drop and VBCORE fell. Attempts (scratch DC runs of the 64
  states, then the states bench with 8 samples): (1) an LVT follower of VBN in place of XRCS: the
  unit's margin flat over the corners, but ss 1.62 V 85 C bound by the cascode at 91 mV (XMP4
  starved); (2) an LVT follower in place of XRCM: worse cold (67 mV at ss_cold); (3) XMP4 at 38, 48
  and 64 fingers: the cascode at ss 1.62 V 85 C from 93 to 125 mV, but the tails at 0.94-1.10 V at
  ff_hot; (4) the first candidate: 126 mV at ss_cold, 97.6 with mismatch; (5) XMC1 at a lower
  density, about 6 uA in XMK: 102.8 with mismatch at ss_cold; (6) XMK at 360 um: 137 nominal, 108.3
  with mismatch, kept (XMP4 at 1.375 times its share). After: at least 100 mV with mismatch at the
  three CI corners (row dac_margin_mismatch) and at eleven of the twelve crossings. **Still short
  at ss 1.62 V 85 C: 102.9 mV nominal, 73.0 with mismatch**: VBCORE sits 0.06 V below VDD, so the
  tails cannot rise and any upward spread of the unit's Vds comes out of the cascode's; giving
  the unit less margin there breaks ss_cold's row. Listed in signoff/pending.
- **Bias: a scratch run on a few states overstated the margin with mismatch** (each netlist draws
  its own samples: 111 mV there, 97.6 on the states bench). Candidates were judged on the states
  bench from then on.
- **Bias: DRC and LVS of the first drawing.** The 1.5625 um finger is off the grid (vias and m2
  came out wrong: every row's y snapped); capm.11 (1.34 um from other m3: MIMs moved 1.5 um
  clear); via2 pads notched on 0.3 um m3 columns (columns 0.5 um); a three-cut supply stack
  shorted VBCORE to VSS (2 x 2 via1 and 2 via2 in its place); an li gate line stopped short of
  XMK's first gate (VBN missing it). Each fixed and run again through `signoff run
  signoff/eucvec_bias.toml`.
- **The decoder's table moved with the bias.** After the bias's change signoff's rebuilt check
  failed: the table measured at tt gave T[1] 125, T[6] 85, T[8] 64, T[10] 44 against the committed
  126, 86, 65, 45. Fix: `make generated`; the logic bench's law file, the example die and the model
  cards follow.
- **PPF: capm.6.** A MIM may not exceed 40 um on both sides: the 45 x 45 um couplers failed. Fix:
  38 x 53.29 um (the same area), later each coupler a cap_mim_m3_1 under a cap_mim_m3_2 of 38 x
  26.55 um.
- **PPF: coupling imbalance 0.525 fF** (limit 0.5) with the phases side by side: neighbouring
  phases' heads and plates coupled about 0.5 fF each, and the wrap-round pair is never adjacent.
  Fix: a dummy strip beside every active strip and a VSS met3 shield between the phases: 0.00005 fF.
- **PPF: the E3 test read 1.02 % on C2** with six cuts across the plate's middle. Fix: four cuts
  along the lower edge of capm: 0.33 %, and the extracted-against-schematic phase at ff_hot from
  0.238 to 0.133 deg.
- **scripts/merge_parallel.py refused a leaf with no transistors** (make layout stopped on the
  PPF). Fix: such a leaf is copied whole; a netlist with no device at all still fails.
- **ngspice: `destroy all` removed a loop counter** (benches/ppf_iq.sp): defined after the first op,
  it lived in a plot that destroy removed. Fix: defined after `destroy all`.
- **A resistor drawn at the wrong length in the layout alone is caught by LVS.** The plan expected
  only a simulated row to catch it; signoff's LVS compares each resistor's length to 1 % (XR23
  drawn 15.67 um: "L=16.67 in the schematic and L=15.67 in the layout"). The fault ppf_r23_short is
  kept with fails = "lvs"; a slip that LVS cannot see, the output bus's VSS shield one line off
  (ppf_out_shield_slip), is caught by the row ppf_extraction_phase.
- **PPF: about 1 dB of NF from its wiring** against the plan's 0.5 dB for all four leaves. With
  all five leaves extracted the noise bench gave 11.59 / 9.61 / 13.01 dB (tt / ss_cold / ff_hot)
  against 10.50 / 8.68 / 11.85 with the core alone extracted; at tt the PPF lost 1.44 dB of signal
  to wiring, about 1.0 dB of it on its buses (met2, about 80 um, a partner on one side and VSS on
  the other). Attempts: (1) the buses' pitch 0.6 to 1.2 um, 1.8 and 2.4 um and narrower lines
  (first drawing); (2) phase columns, each holding its R1, C1, R2 and the next phase's C2, so that
  every S node stays in its column and the rotation rides on the output bus: 11.26 / 9.32 / 12.66
  dB; (3) the output bus between R2 and C2 and the input bus from the couplers' gap alone: 11.21 /
  9.28 / 12.61 dB; (4) each coupler as a cap_mim_m3_1 under a cap_mim_m3_2, halving the met3 plate
  that faces the substrate on A and B (A to VSS 47 to 35 fF): 11.15 / 9.22 / 12.55 dB. Still
  0.65 / 0.54 / 0.70 dB over the core-alone figures against the 0.5 dB budget; the NF row (15 dB) is
  met with 2 dB to spare. Listed in signoff/pending.
- **PPF: the quadrature moved with the new bias and the drawn load.** With the bias's new VBCORE
  and all leaves extracted the PPF's Q/I phase fell 0.3 to 0.7 deg at every corner (its share of
  the RMS phase error 0.32 / 0.90 / 0.82 deg). Fix: the stages centred again on the drawn core's
  gate load, C1 8.02 to 7.5 um and C2 6.74 to 7.2 um (a sweep of 13 pairs, `signoff sim
  signoff/eucvec_ppf.toml ppf --corner tt,ss_cold,ff_hot`): 0.33 / 0.25 / 0.19 deg.

## The documents after the four leaves were drawn

- **The outside-CI tables named the old netlists.** `make crossings` and `make oprange` wrote
  "eucvec_vm extracted, the other blocks schematic" at the head of their tables, text fixed in
  the Makefile, though their runs include signoff/eucvec.toml, where all five leaves have layout
  keys. Fix: the header says that the five leaves are extracted (commit e285938).
- **Three layout pictures were older than their GDS.** The PPF's, the core's and the buffer's
  PNGs differed from a render of today's GDS (the PPF's was made before its C1 and C2 were
  centred again, the core's before its current-density mend), and `make plots` rendered the core
  alone. Fix: `make plots` renders every drawn leaf; the five PNGs
  rendered again from the build of the CI job's commit.
- **The settling plot carried a folder of one machine** in its PNG text. Fix: `make datasheet`
  (e285938) wrote it again with `--made`, which names the command and the commit.
