eucvec design review
====================

The project's review table: every finding of the plan's reviews (R1 to R8, the second review's
cases 1 and 2, D1 to D5 of the review of the later plan) and of the work since (C1 to C3 from the
crossings, P1 from the power-up run, X1 and X2 from the drawn core's extraction, M1 and M2 from the model), each with its
failing case, its severity, the fix, and the test or run that answers it with its result now.

Unless a line names another run, figures are from the CI job (``bash .ci/run``, which runs
``make test``: pytest, then ``signoff run`` on ``signoff/eucvec.toml`` and
``signoff/eucvec_vm.toml``) on a clean clone of commit 02e4094 with an empty HOME; its analog
figures equal, to the digits given, those of the earlier job on c8be502 that some lines name. In that run
eucvec_vm is its **extracted** layout (Magic's netlist with the parallel fingers merged, see X2)
and the other blocks (bias, s2d, PPF, buffer) are **schematic**. Corners are written tt / ss_cold /
ff_hot. Severity: *high*, a locked row fails or a check cannot run; *medium*, a row or a budget is
at risk; *low*, a margin or a hazard that no row shows.

The plan's review (R1 to R8)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 17

   * - id
     - failing case
     - severity
     - fix
     - test or run that answers it
     - result now
   * - R1
     - NF misses 15 dB by 2-5 dB at tt: the s2d's output level also set the core gates, so little gain
       stood before the noisy PPF and core
     - high
     - s2d AC-coupled to the PPF, core gates biased from VBCORE; the plan's terminated pair still
       missed (s2d and PPF alone 16.1 dB), so the s2d is a noise-cancelling common-gate /
       common-source balun (doc/failures.md, input chain attempt 2)
     - row nf: noise bench at every corner, states 0 and 8
     - met, extracted core: 10.50 / 8.68 / 11.85 dB (limit 15). The per-stage breakdown
       (noise_stages bench, make datasheet) is in the datasheet: at tt, 0 deg, the PPF gives 40 %
       of the output noise, the core's pairs 27 %, the s2d 15 %, the source 10 %
   * - R2
     - ITEST row fails by definition: code 0 gives 0/0; a DC deck cannot clock the decoder; no word
       puts one DAC alone at a code
     - high
     - nonzero codes as relative error, code 0 as % of an LSB; pins driven with the decoder's own
       per-state vectors; tail = I(VDDC) normal - I(VDDC) test in the same state
     - row itest: itest bench, 3 corners x 8 fixed-seed samples
     - met, extracted core: worst of 8 samples 0.27 / 0.13 / 0.50 % (limit 2)
   * - R3
     - test mode leaves a pair on the DAC node tied to ITEST: ITEST reads about -0.5 mA
     - high
     - one-hot routes per axis (EP, EN, ET); test mode leaves ET alone on; idle tails held
     - itest bench (sign and value); tests/test_table.py and the Icarus check of the RTL (one-hot
       in every mode)
     - met: as R2; routes one-hot for all 64 words x 3 modes
   * - R4
     - at ss_cold the DAC stack keeps 10-80 mV of margin and ITEST at 0.6 V hides the sag
     - high
     - VBCORE from a passive replica (LVT device over a replica DAC stack)
     - states prints dac_margin_mv at every corner (from the core's labelled nets against the
       bench's copies of the DAC bits, D1); row itest at ss_cold
     - met, extracted core: 162 / 112 / 132 mV, least of the 8 tt samples 127 mV; itest at ss_cold
       0.13 %. At the crossing ss 1.62 V 85 C (schematic) 77 mV and 52 mV with mismatch, see C3
   * - R5
     - PH and RSTN without timing: a word changing near CLK can load a mix of bits, a 180 deg jump
     - high
     - PH, TM, TSEL synchronous and loaded on the edge that samples them; RSTN asserts at once and
       releases through a two-flop synchroniser
     - tests/test_decoder.py (stopped-clock reset case); the flow's slack rows with input delays
       (flow/eucvec_dec.sdc) and the logic bench's reset test
     - met (CI job on 02e4094): slack at the slow corner 2.53 ns setup, 0.17 ns hold; at the fast
       corner 4.10 and 0.10 ns, with PH, TM and TSEL arriving 0.1 to 2.0 ns after the edge; the
       reset test's releases near an edge give 0 unknown outputs and state 0, then the word
   * - R6
     - VDD and VDDC 0.36 V apart collapse the pairs' Vds; idle tails held at VDD conduct into VDDC
     - medium
     - VDDC is the same rail on its own pin (skew at most 50 mV); idle tails held at VDDC
     - make crossings: the whole circuit's states, hd3, noise and cross with VDDC 50 mV above and
       below VDD at ss_cold and ff_hot
     - met, extracted core (make crossings; doc/failures.md, Crossings and Monte Carlo on the
       drawn core): worst phase error 1.37 deg, 1.54 deg with mismatch (VDDC -50 mV at ss_cold),
       weakest gain +15.6 dB (VDDC -50 mV at ff_hot); on the schematic before the core was drawn
       1.63 deg and +17.8 dB
   * - R7
     - CI time: an extracted core of hundreds of devices and long transient runs put CI past 30 min
     - medium
     - a bit's units share their nodes; states and itest run all their points in one process a
       corner and seed; word time 20 ns; the extracted netlist's parallel fingers merged (X2)
     - .ci/run prints the wall time of each configuration and its own
     - met: the whole CI job 288 s on 8 cores (signoff/eucvec.toml 175 s, signoff/eucvec_vm.toml
       15 s), the core extracted
   * - R8
     - mult=N on a kit device scales only mismatch, not the current
     - high
     - N parallel copies are m=N mult=N or N instances
     - tests/test_netlists.py fails on any kit device in spice/ with mult= and no equal m=;
       scripts/merge_parallel.py writes m=N mult=N
     - met: every kit device in spice/ passes; the merged extracted netlist gives the raw
       extraction's figures (X2)

The second review of the plan (cases 1 and 2)
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 17

   * - id
     - failing case
     - severity
     - fix
     - test or run that answers it
     - result now
   * - 1
     - the model's settling has no measured source, and the function rows pass a step that has
       hardly moved
     - medium
     - settle_ns (meas/demod.py) from the clock edge that loads a word
     - the project's row settling (cross bench, every corner); the sweep at tt over all 64 steps
     - met, extracted core: 2.6 / 3.3 / 2.5 ns (limit 10), 4.3 ns over the 64 steps at tt. The
       model's settling comes from these runs: the model bench sets its tails' pole so that its
       worst cross settling matches the transistors', and prints it (row model_settling: 2.6 /
       3.3 / 2.5 ns); over all 4,096 word transitions the model settles within 2.7 / 3.5 / 2.6 ns
       (make records)
   * - 2
     - with a stoppable clock the edges that load a word are undefined; the first word after reset
       is lost
     - medium
     - outputs load on the edge that samples PH; the first word after RSTN rises loads on the third
       edge
     - tb/eucvec_dec_vectors_tb.sv through tests/test_decoder.py
     - fixed: the check passes; the README states the edge count

The review of the later plan (D1 to D5)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 17

   * - id
     - failing case
     - severity
     - fix
     - test or run that answers it
     - result now
   * - D1
     - decks read @m device probes inside eucvec_vm; the extracted netlist renumbers devices, so
       states stops at state 0 and phase_rms, gain_var_rms, gain_min (and the planted I/Q fault's
       catch) fail
     - high
     - no deck reads a device inside the core: the DAC margin from the labelled nets is<b>, ic<b>,
       qs<b>, qc<b> against the bench's own copies of each DAC bit (benches/eucvec_dac_replica.inc);
       the pairs' gm at the core's ports (blk_vm, scripts/table.py); the layout labels those nets
       in its top cell
     - tests/test_benches.py fails on any device probe through an instance of a listed cell; the
       CI job runs states, itest, blk_vm and every other bench on the extracted core at every corner
       and seed; the planted fault ppf_iq_swap is caught there
     - met: every locked row that has a bench is measured on the extracted core (the 8 mismatch
       samples at tt and at ss_cold and ff_hot included); faults check PASS
   * - D2
     - the four RF input wires as a bus: equal totals hide coupling (5 fF between IM and QP is about
       0.6 deg RMS)
     - high
     - VSS lines between and outside the I and Q input lines; every gate stub and dummy stub runs
       past all four lines; the pairs' halves run A B B A B A A B (doc/failures.md, the drawn core,
       attempts 1 to 4)
     - rows coupling_imbalance (at most 0.5 fF) and input_cap_spread (at most 2 %) in
       signoff/eucvec_vm.toml, from meas.coupling on the extracted netlist
     - met: imbalance 0.000 fF; the inputs' totals 36.87 / 36.65 / 36.86 / 36.55 fF (IP / IM / QP /
       QM), 0.88 % apart
   * - D3
     - the model's gm law from the single-axis sweep leaves out about 0.5 deg RMS that the other
       axis adds
     - medium
     - the model bench (model/bench.py, model/decks/params.sp) measures each axis's gm in the 17
       table states, both axes on as the decoder sets them, at the core's ports (outputs held,
       an AC current into the I gates, then the Q gates, two equations for gI and gQ); the model's
       law is a fit over those 17 points, with the PPF's outputs and the core node's admittance as
       functions of both axes' tails
     - row model_phase (model.phase_dev_deg) at every corner, the model bench in CI; tests/test_model.py
       holds the fit to a known circuit and the compiled model to the fit's equations in all 64
       states
     - met: 0.52 / 0.73 / 0.53 deg against 1.5 (make cards, extracted core); the CI figures are in
       the README
   * - D4
     - a reset test holding RSTN low from time 0 gives no falling edge in Verilog: all 20 outputs X
     - medium
     - the reset test (tb/eucvec_dec_reset_tb.sv) models power-up as RSTN undriven (X) for 10 ns,
       then low with no clock edge; its other cases release RSTN 50 and 20 ps before and after a
       rising edge and reset in the middle of a word sequence
     - row logic_reset (logic.unknown_outputs, bench logic) in CI; tests/test_logic.py
     - met: 0 unknown outputs over the six cases (CI job on 02e4094). A copy driven with RSTN low
       from time 0 counted 120 (doc/failures.md); a copy that leaves CI out of the reset counts 42
   * - D5
     - ITEST gives DAC currents only; dies with equal readings at tt and ss_cold differ by 0.9 deg
       RMS
     - medium
     - model/phase_table.py takes the readings (17 codes an axis) and a named law (tt, ss_cold,
       ff_hot: the model's cards in model/cards) and gives each state's phase error and gain by
       the model's equations, with the spread over the three laws as an uncertainty column
     - tests/test_phase_table.py: ideal readings give the ideal phases; 2 % on I turns the 45 deg
       state by -0.567 deg and 2 % on Q by +0.567 (so axes read the wrong way round fail); a
       missing or garbled file fails; the example die (tests/cases/itest_example_tt.csv) gives the
       model's own states under its law
     - met: the example die's table gives 0.47 deg RMS by the tt law and 1.36 by the ss_cold law
       (1.02 ff_hot), a spread of up to 1.9 deg in one state: the readings alone do not fix the
       law, as the finding says

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 17

   * - id
     - failing case
     - severity
     - fix
     - test or run that answers it
     - result now
   * - C1
     - an axis at code 0 still routes, carries no current, and its tail floats: at ss 1.62 V 85 C
       and tt 1.62 V 85 C with high passives the idle pair conducts weakly across the outputs
       (schematic, make crossings before the core was drawn: blk_vm shows a 1.2 deg step between
       codes 112 and 108; states 0, 16, 32, 48 move by up to 0.5 deg)
     - low
     - none yet: holding a routed tail at VDDC while its code is 0 (in the core or the decoder)
       would change the plan's rule that a code-0 axis routes as its quadrant says
     - make crossings (states, blk_vm)
     - open, no row missed: worst RMS phase error at the crossings 1.37 deg on the extracted core
   * - C2
     - PPF quadrature at the passives-against-transistors crossings 1.78-1.92 deg against its
       1.0 deg budget share: the passives' temperature coefficient adds to their corner (RC +34 % /
       -28 % of tt) beyond the stagger's +-25 %
     - low
     - none: a wider stagger would give about 1.4 deg everywhere but worse at tt
     - make crossings (blk_ppf, states)
     - open, no row missed: PPF 1.78-1.92 deg; whole-circuit phase error there 0.84-1.12 deg on
       the extracted core
   * - C3
     - DAC headroom at ss 1.62 V 85 C: 77 mV, 52 mV with mismatch, against the plan's 0.1 V; VCAS and
       the tail level do not follow temperature or low passives
     - medium
     - none yet; the DACs still work there (ITEST 0.13-0.16 % on the schematic)
     - make crossings (states dac_margin_mv), itest at that crossing
     - open, no row missed: on the extracted core 77 mV at ss 1.62 V 85 C (63 mV with mismatch)
       and 100 mV at ss_cold with low passives (62 mV with mismatch)
   * - P1
     - after the supplies and IREF ramp, the output settled in 1.15 us at ss_cold: the s2d
       common-gate device's gate network (VBIN's replica and 20 kohm into 3.2 pF) and the PPF's
       bias resistors
     - medium
     - s2d gate resistors 20 to 3 and 6 kohm, PPF bias resistors 20 to 11 kohm (NF +0.06 dB, HD3
       +0.3 dB at most, schematic)
     - the project's row powerup_settling (powerup bench, every corner, at most 1 us)
     - met, extracted core: 517 / 656 / 403 ns
   * - X1
     - with the core drawn, each input carries about 36 fF of wiring and 13 fF to its partner
       against the schematic's 15 fF estimate: the weakest gain falls about 2 dB and NF rises about
       0.9 dB
     - low
     - none needed: both rows keep wide margins; the input lines' pitch did not move the coupling
       (doc/failures.md)
     - rows gain_min and nf
     - met, extracted core: weakest gain 18.04 / 20.20 / 15.59 dB (limit -4), NF as R1
   * - X2
     - Magic's netlist of the core holds each finger as a device (1,454): the transient benches ran
       8 times slower (cross 232 s at tt against 29 s)
     - medium
     - scripts/merge_parallel.py merges each group of parallel fingers into one m=N mult=N
       instance (159 of them) in the build; signoff's pex check holds that netlist to the
       schematic and to Magic's capacitance
     - tests/test_merge_parallel.py; the same bench on both netlists
     - met: states at tt gave 0.554047 deg raw and 0.554053 deg merged; CI 288 s
   * - M1
     - a PPF slip (one stage-2 resistor drawn at stage 1's length, 0.93 against 2 kohm) turns the
       Q outputs about 7 deg and raises them 0.9 dB, yet the whole circuit's phase row passes it:
       3.60 deg at tt against 4
     - medium
     - the model bench prints the PPF's share of the RMS phase error from its Q/I ratio under the
       core's load (model.ppf_phase_rms_deg); the project's row ppf_share holds it to the plan's
       budget for PPF quadrature, 1.0 deg
     - row ppf_share at every corner; planted fault tests/faults/ppf_stage2_length.patch (the
       circuit fault caught through a figure of the model bench)
     - met: 0.09 / 0.81 / 0.67 deg (make cards, extracted core); the fault fails the row at all
       three corners, 3.28 / 2.58 / 2.87 deg (``signoff run signoff/eucvec.toml --only faults``)
   * - M2
     - the model's parameters come from the 17 table states, all in quadrant 0 (pairs I+ and Q+);
       quadrants 1 to 3 use the I- and Q- pairs, whose extracted wiring differs, and the model's
       difference takes another shape there (up to -0.55 and +0.45 deg at tt)
     - low
     - none yet: the row holds with margin; measuring the 17 codes in quadrant 2 as well would
       give each pair its own law (doc/failures.md, the model)
     - row model_phase
     - met: 0.52 / 0.73 / 0.53 deg against 1.5
