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
  unrelated lines of the deck (6, then 9, of 41 shuffled runs of benches/cosim_smoke.sp). Cause:
  ngspice's d_cosim keeps the last value sent on each output in memory that it never initialises,
  so a first change to a value equal to that garbage is never sent. Fix: the decoder, compiled with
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

## Mismatch at the extremes

The locked mismatch row (phase_rms_mismatch) draws its 8 fixed-seed samples at tt alone. Two of
the project's rows in signoff/eucvec.toml hold the same 8 seeds at ss_cold and ff_hot, for the RMS
phase error (phase_rms_mismatch_corners, at most 4 deg) and the RMS gain variation
(gain_var_rms_mismatch_corners, at most 0.8 dB). First run, schematic, from
`signoff sim signoff/eucvec.toml states --corner ss_cold -j 2 --out build/signoff/hmc-ss_cold`
and the same with `--corner ff_hot`:

| corner | RMS phase error, 8 samples | RMS gain variation, 8 samples | nominal (no mismatch) |
|---|---|---|---|
| ss_cold | 1.29-1.73 deg (sigma 0.14) | 0.077-0.118 dB (sigma 0.013) | 1.57 deg, 0.089 dB |
| ff_hot | 0.67-0.91 deg (sigma 0.073) | 0.268-0.299 dB (sigma 0.010) | 0.73 deg, 0.281 dB |

Run again after the power-up change below: the same figures to the digits given. Both rows are
met at both corners. No row holds the gain variation with mismatch at tt; the Monte
Carlo run below covers it outside CI.

## Monte Carlo

`make montecarlo` (outside CI) runs 100 fixed-seed mismatch samples of the states bench at tt and at
ss_cold (`signoff sim signoff/eucvec.toml states --corner C --samples 100 -j 2 --out
build/signoff/montecarlo-C`), and meas.montecarlo prints the mean, sigma (N - 1) and worst of the
RMS phase error and the RMS gain variation from signoff's spec/values.csv; it fails if a sample is
missing or garbled. Run on the schematic before and after the power-up change below (7 min 6 s
and 8 min 19 s on 2 cores); the two runs agree to the digits given:

| corner | RMS phase error: mean, sigma, worst | RMS gain variation: mean, sigma, worst |
|---|---|---|
| tt | 0.685, 0.065, 0.874 deg (sample 15) | 0.185, 0.0086, 0.205 dB (sample 16) |
| ss_cold | 1.566, 0.130, 1.902 deg (sample 15) | 0.091, 0.0098, 0.118 dB (sample 1) |

Every sample meets the specification's limits (4 deg, 0.8 dB) and the plan's budgets (3.0 deg,
0.5 dB); mean + 3 sigma of the phase error is 0.88 deg at tt and 1.96 deg at ss_cold. Mismatch adds
little to the nominal errors (0.67 deg and 0.184 dB at tt, 1.57 deg and 0.089 dB at ss_cold): the
phase error's sigma is a tenth of its nominal value, and the gain variation's is under 0.01 dB.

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
