# eucvec datasheet: curves, noise breakdown, operating range (sections for the datasheet)

Every figure here is from ngspice with the kit's models, on the whole circuit with the vector-sum
core eucvec_vm as its **extracted** layout (Magic's netlist through signoff, parallel fingers
merged) and the other blocks (bias, s2d, PPF, output buffer) **schematic**: "extracted core, other
blocks schematic". signoff's own tables call these rows "met on the schematic", since four of the
five blocks are schematic. All errors are untrimmed. The corners are those of CI: tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The
curves were run on commit 02e108d and the operating range on commit d424e04 (the same circuit,
benches and measurement code), 2026-12-22.

The curves come from one run, nominal (no mismatch samples):

    make datasheet
    # runs: signoff sim signoff/eucvec.toml states band hd3 noise_stages --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/datasheet
    #       python3 scripts/plots.py build/signoff/datasheet --out doc/plots

## Phase and gain against state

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

## Across the band (0.9 to 1.1 GHz)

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

## HD3 and the output's spectrum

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
not run. The levels at 4f to 9f (-80 to -100 dBc) lie at or near the drift's marks and fall as
1/n, as the drift's leakage does: they bound those harmonics from above and do not measure them.
At 3f the drift's level lies 27 dB or more below the HD3 read, which it can move by at most 0.4 dB
(in phase with it).

## Noise: the share of each stage (design review, R1)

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

## Operating range: IREF and the tester's ITEST level

The rows, run again at the three corners with IREF or the tester's ITEST level moved from its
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

(The 100 uA line is the CI run's, from the README's results. Limits: 4 deg, 0.8 dB, -4 dB,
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
