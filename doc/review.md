# Review table

The plan's review (eucvec plan review, R1 to R8) and the second review of the plan (two cases),
each with the test or run that answers it and its result now. Figures are from the schematic, from
the CI job (`bash .ci/run`, so `signoff run signoff/eucvec.toml`) on a clean clone of commit 9f4fd37,
unless a line names another run.

## Plan review, R1 to R8

| id | finding, in short | answered by | result now |
|---|---|---|---|
| R1 | NF misses 15 dB when the s2d's output level also sets the core gates | noise bench at every corner, states 0 and 8 (row nf); block noise shares from blk_s2d | met: 9.6 / 8.0 / 10.8 dB (tt / ss_cold / ff_hot). The s2d is AC-coupled to the PPF and the core gates are biased from VBCORE as planned; the plan's terminated pair still missed (s2d + PPF alone 16.1 dB at tt), so the s2d became a noise-cancelling common-gate / common-source balun (docs/failures.md). The per-stage breakdown at tt (s2d + PPF: PPF resistors 61 %, source 16 %, common-source device 15 %) is from blk_s2d; the datasheet's whole-chain breakdown is pending (datasheet) |
| R2 | ITEST row undefined at code 0; DC deck cannot clock the decoder; no word puts one DAC alone | itest bench, 3 corners x 8 samples: nonzero codes as relative error, code 0 as % of an LSB, pins driven with the decoder's own per-state vectors (benches/eucvec_vectors.inc), tail = I(VDDC) normal - I(VDDC) test; tests/test_decoder.py holds the RTL to the same vectors | met: 0.26 / 0.13 / 0.49 % worst of 8 samples; the RTL matches all 192 rows (389 checks) |
| R3 | one sign bit per axis leaves a pair on the DAC node in test mode | one-hot routes EP/EN/ET per axis; itest bench reads sign and value; tests/test_table.py (one-hot in every mode) and the Icarus check of the RTL | met: ITEST reads the DAC within 0.49 % at every corner; routes one-hot for all 64 words x 3 modes |
| R4 | headroom of the DAC stack at ss_cold | VBCORE from a passive replica (LVT device on a replica DAC stack); states bench prints dac_margin_mv at every corner; itest at ss_cold | met: least Vds - Vdsat of the DACs' units and cascodes over the 64 states 162 / 113 / 131 mV; itest at ss_cold 0.13 %. The switches work in triode, so their drops (35 and 51 mV at ss_cold, blk_vm) are printed instead of a margin |
| R5 | PH and RSTN had no timing | PH, TM, TSEL synchronous, loaded on the edge that samples them; RSTN asserts at once and releases through a two-flop synchroniser (rtl/eucvec_dec.sv); tests/test_decoder.py runs the stopped-clock reset case | partly: the reset case passes (state 0 after two edges, the word on the third, held with the clock stopped). The flow's slack rows with input delays and the logic bench's reset-near-an-edge test are pending (eucvec:spec:slack_*, logic_reset) |
| R6 | VDD and VDDC apart; idle tails held at the wrong rail | VDDC is the same rail (own pin); idle tails held at VDDC by PMOS holds in eucvec_vm | partly: blk_vm at ss_cold and ff_hot with VDDC 50 mV above and below VDD (a scratch run, not committed) gave margins 112-132 mV and ITEST within 0.19 %; the crossings run with the whole circuit is pending (crossings) |
| R7 | CI time of the extracted core and the long runs | units of a bit share their nodes (one kit instance, m = 2^b mult = 2^b); states and itest run all their points in one process a corner and seed; word time 20 ns | met on the schematic: signoff run took 153 s and the whole CI job 226 s on 8 cores; .ci/run prints the wall time of each configuration. The extracted core is not drawn yet |
| R8 | mult= on a kit device scales only mismatch | tests/test_netlists.py fails on any kit device with mult= and no equal m= | met: every kit device in spice/ passes |

## Second review of the plan

| case | finding, in short | answered by | status |
|---|---|---|---|
| 1 | the model's settling has no measured source, and the function rows pass a step that has hardly moved | settle_ns (meas/demod.py): from the clock edge that loads a word to the end of the last one-cycle window more than 1 deg from the word's final phase; the cross bench prints it at every corner for steps into low codes and across quadrants, the sweep bench at tt for all 64 steps; the project's row settling holds it to 10 ns | transistor side met: 2.5 / 2.6 / 2.4 ns (cross, row settling), 3.5 ns over all 64 steps of the sweep at tt. The model is not built yet: its rule (settling taken from these transistor runs and printed beside the model's) is in its pending row (model_settling) |
| 2 | with a stoppable clock the edges that load a word are undefined, and the first word after reset is lost | rtl/eucvec_dec.sv: outputs load on the edge that samples PH; the first word after RSTN rises loads on the third edge; tb/eucvec_dec_vectors_tb.sv releases reset with the clock stopped, gives exactly three edges and checks state 20 holds, and that two edges leave state 0 (run by tests/test_decoder.py) | fixed: the check passes; the README states the edge count, and the datasheet (pending) will |
