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
  source)  | noise-cancelling balun,  |           (0.83 / 1.18 GHz)          shared poly loads (VDDC),
           | poly loads (VDD)         |                                      tails <- DAC_I, DAC_Q
           +--------------------------+                                      (7 bit, cascoded,
                  IREF -> eucvec_bias -> VBN, VCAS, VBIN, VBCORE (replicas)   steering, one-hot
                                                                              routes) -> ITEST
 CLK RSTN PH[5:0] TM TSEL -> eucvec_dec (SystemVerilog, VDDD/VSSD)          core OUTP/OUTN
        -> CI[6:0] CQ[6:0] EIP EIN EIT EQP EQN EQT                          -> eucvec_buf -> OUTP, OUTN
```

Leaves, one a file: spice/eucvec_bias.spice, eucvec_s2d.spice, eucvec_ppf.spice, eucvec_vm.spice,
eucvec_buf.spice; spice/eucvec.spice is the analog top. rtl/eucvec_dec.sv is the decoder,
rtl/eucvec_table.svh its generated table.

## Results

Every figure below is from the **schematic** (no layout is drawn yet), from the CI job
(`bash .ci/run`, which runs `make test` and so `signoff run signoff/eucvec.toml`) on a clean clone
of commit 9f4fd37 (2026-12-21). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). Mismatch rows use 8 fixed-seed
samples; for them the worst sample is given.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| RMS phase error, 64 states, .ac at 1 GHz (states) | <= 4 deg | 0.67 | 1.57 | 0.73 | met, schematic |
| RMS phase error with mismatch, 8 samples at tt (states) | <= 4 deg | 0.57-0.78 | | | met, schematic |
| RMS gain variation, 64 states (states) | <= 0.8 dB | 0.18 | 0.09 | 0.28 | met, schematic |
| Gain of the weakest state, RFIN pin to output (states) | >= -4 dB | 20.2 | 22.4 | 17.8 | met, schematic |
| HD3, 200 mVppd, 45 deg state (hd3) | <= -40 dBc | -53.4 | -56.9 | -50.1 | met, schematic |
| NF at 1 GHz, 50 ohm, worse of 0 and 45 deg (noise) | <= 15 dB | 9.6 | 8.0 | 10.8 | met, schematic |
| ITEST against in-circuit tail, 8 samples (itest) | <= 2 % | 0.26 | 0.13 | 0.49 | met, schematic |
| Supply power, largest word (sweep) | <= 20 mW | 16.4 | | | met, schematic |
| Steps of the 64-word sweep (sweep) | >= 64 | 64 | | | met, schematic |
| Steps of the crossing words (cross) | >= 8 | 8 | 8 | 8 | met, schematic |
| Settling to 1 deg after a word's clock edge (cross; project's row) | <= 10 ns | 2.5 | 2.6 | 2.4 | met, schematic |
| Stretch: RMS phase error | <= 2 deg | 0.67 | 1.57 | 0.73 | met (gates nothing) |
| Stretch: HD3 | <= -50 dBc | -53.4 | -56.9 | -50.1 | met (gates nothing) |
| Model against transistors, logic bench, reset test, flow and slack | | | | | not built: signoff/pending |

From the same run: the DACs' least Vds - Vdsat over the 64 states (states bench, dac_margin_mv) is
162 mV at tt, 113 mV at ss_cold and 131 mV at ff_hot; the longest settling over all 64 word steps
of the sweep at tt is 3.5 ns. The decoder's table, T[0..16] = 127 126 121 115 106 97 87 76 65 55
45 36 28 20 12 6 0, was measured at tt by scripts/table.py. What is not met or not built stands in
signoff/pending, which CI prints; design failures and attempts are in docs/failures.md, and the
plan's review findings with the runs that answer them in docs/review.md.

Timing of the decoder: PH, TM and TSEL are synchronous to CLK and are loaded by the rising edge
that samples them; the outputs change just after that edge and hold while the clock is stopped.
RSTN low gives state 0 at once; after RSTN rises, the first word is loaded on the third rising
edge (two edges for the reset synchroniser). Co-simulated logic draws no supply current, so the
decoder's power is not in the power row; its 100 MHz clock's tenth harmonic falls on the carrier,
so the clock may be stopped between word updates.

## Commands

- `make`: builds everything from source (gm/ID tables in build/gmid, the decoder's table and
  vectors in build/gen, the decoder for d_cosim) and runs the main job: the 64-state .ac run at tt,
  printing each state's phase, phase error and gain, and the RMS figures.
- `make test`: the project's test, which is what .ci/run runs after installing what it needs:
  the build, the pytest suite (tests/), then `signoff run` whole on each configuration in signoff/,
  printing each configuration's wall time and signoff/pending.

Other targets: `make generated` rewrites the committed generated files (rtl/eucvec_table.svh,
benches/eucvec_vectors.*, benches/words_*.inc) from their generators; signoff's rebuilt check
holds the committed copies to the ones that the build makes.

## Tools that the project needs

ngspice (45, with XSPICE and d_cosim), Icarus Verilog, Python 3 with pytest, Yosys, the SKY130 kit
under PDK_ROOT, and `signoff`, the sign-off command (`signoff help`). signoff judges every row of
the specification over corners and mismatch; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. Today it ends SIGNOFF OPEN: everything that fails is on
signoff/pending.

## Repository

spice/ leaves and top; benches/ plain ngspice decks (states, hd3, noise, itest, sweep, cross, and
block benches blk_*) with their shared includes; meas/ the measurement code that the benches' post
steps run (phase, demodulation and settling, HD3, NF, ITEST); rtl/ the decoder; tb/ its Icarus
check; scripts/ gm/ID tables, the table generator and the word generator; signoff/ the
configuration, the locked limits (an exact copy) and the pending list; tests/ the pytest suite,
tests/faults/ planted faults; docs/ failures.md and review.md.
