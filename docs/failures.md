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
  sent. Fix: the decoder, compiled with
  -DEUCVEC_COSIM for the benches only, drives every output to 1 at 0.5 ns and to 0 at 1 ns, before
  the first clock edge; 0 of 41 runs, twice. The synthesised decoder has no such block.
- **A missing build/dec.vvp hangs ngspice** for ten minutes: the Makefile builds it before any
  bench runs.
- **A checker that could not fail.** In the control language, v_$pin[row] indexes the variable
  $pin, so the first smoke check compared whole vectors and passed with the co-simulation dead.
  Fix: braces (v_{$pin}[r]); each check was shown to fail on a mutated decoder.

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
