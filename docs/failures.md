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
