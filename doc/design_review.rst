eucvec design review
====================

The project's review table: every finding of the plan's reviews (R1 to R8, the second review's
cases 1 and 2, D1 to D5 of the review of the later plan, E1 to E5 of the review of the drawing
plan, G1 to G7 of the review of the top and calibration plan), of the review of the five extracted
leaves (F1 to F4), and of the work since (C1 to C3 from the crossings, P1 from the power-up run, X1
and X2 from the drawn core's extraction, M1 and M2 from the model, O1 from the datasheet's IREF
range, and the repairs of the drawing round), each with its failing case, its severity, the fix,
and the test or run that answers it with its result now.

Unless a line names another run, figures are from the CI job (``bash .ci/run``, which runs
``make test``: pytest, then ``signoff run`` on each configuration in ``signoff/``) on a clean
clone of commit cf0c1a8 with an empty HOME, 387 s on 8 cores, every configuration SIGNOFF PASS. In
that run **all five leaves are extracted** (Magic's netlists with the parallel fingers merged, see
X2), joined by the analog top's estimated wire loads. Lines that quote the core-alone run name it:
the CI job on commit 02e4094 or 7f85734 (the same analog figures), where eucvec_vm alone was
extracted and the other four leaves were schematic. Corners are written tt / ss_cold / ff_hot.
Severity: *high*, a locked row fails or a check cannot run; *medium*, a row or a budget is at
risk; *low*, a margin or a hazard that no row shows.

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
     - met, five leaves extracted: 11.16 / 9.22 / 12.58 dB (limit 15; core alone, 02e4094: 10.50 /
       8.68 / 11.85). The per-stage breakdown (noise_stages bench, make datasheet on e285938) is in
       the datasheet: at tt, 0 deg, the PPF gives 39 % of the output noise, the core's pairs 30 %,
       the s2d 14 %, the source 9 %
   * - R2
     - ITEST row fails by definition: code 0 gives 0/0; a DC deck cannot clock the decoder; no word
       puts one DAC alone at a code
     - high
     - nonzero codes as relative error, code 0 as % of an LSB; pins driven with the decoder's own
       per-state vectors; tail = I(VDDC) normal - I(VDDC) test in the same state
     - row itest: itest bench, 3 corners x 8 fixed-seed samples
     - met, five leaves extracted: worst of 8 samples 0.40 / 0.09 / 0.66 % (limit 2)
   * - R3
     - test mode leaves a pair on the DAC node tied to ITEST: ITEST reads about -0.5 mA
     - high
     - one-hot routes per axis (EP, EN, ET); test mode leaves ET alone on; idle tails held
     - itest bench (sign and value); tests/test_table.py and the Icarus check of the RTL (at most
       one route an axis in every mode, none at code 0 in normal mode: E5)
     - met: as R2; routes as the rule says for all 64 words x 3 modes
   * - R4
     - at ss_cold the DAC stack keeps 10-80 mV of margin and ITEST at 0.6 V hides the sag
     - high
     - VBCORE from a passive replica (LVT device over a replica DAC stack)
     - states prints dac_margin_mv at every corner (from the core's labelled nets against the
       bench's copies of the DAC bits, D1); row itest at ss_cold
     - met, five leaves extracted: 157 / 136 / 177 mV, with mismatch at least 137 / 118 / 156 mV
       (row dac_margin_mismatch, C3); itest at ss_cold 0.09 %. At the crossing ss 1.62 V 85 C
       102.9 mV and 81.1 mV with mismatch (make crossings on e285938; signoff/pending), see C3
   * - R5
     - PH and RSTN without timing: a word changing near CLK can load a mix of bits, a 180 deg jump
     - high
     - PH, TM, TSEL synchronous and loaded on the edge that samples them; RSTN asserts at once and
       releases through a two-flop synchroniser
     - tests/test_decoder.py (stopped-clock reset case); the flow's slack rows with input delays
       (flow/eucvec_dec.sdc) and the logic bench's reset test
     - met: slack at the slow corner 2.40 ns setup, 0.16 ns hold; at the fast corner 4.10 and
       0.10 ns, with PH, TM and TSEL arriving 0.1 to 2.0 ns after the edge; the reset test's
       releases near an edge give 0 unknown outputs and state 0, then the word
   * - R6
     - VDD and VDDC 0.36 V apart collapse the pairs' Vds; idle tails held at VDD conduct into VDDC
     - medium
     - VDDC is the same rail on its own pin (skew at most 50 mV); idle tails held at VDDC
     - make crossings: the whole circuit's states, hd3, noise and cross with VDDC 50 mV above and
       below VDD at ss_cold and ff_hot
     - met, five leaves extracted (make crossings on e285938): worst phase error 1.33 deg, 1.56
       deg with mismatch (VDDC -50 mV at ss_cold), weakest gain +14.5 dB (VDDC -50 mV at ff_hot);
       with the core alone extracted (c8be502) 1.37 deg, 1.54 deg and +15.6 dB
   * - R7
     - CI time: an extracted core of hundreds of devices and long transient runs put CI past 30 min
     - medium
     - a bit's units share their nodes; states and itest run all their points in one process a
       corner and seed; word time 20 ns; the extracted netlist's parallel fingers merged (X2)
     - .ci/run prints the wall time of each configuration and its own
     - met: the whole CI job 387 s on 8 cores with all five leaves extracted (signoff/eucvec.toml
       315 s, each leaf's configuration 4 to 17 s); core alone extracted (02e4094), 429 s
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
     - met, five leaves extracted: 3.7 / 3.7 / 4.0 ns (limit 10) on the cross words, which hold the
       turn-ons from code 0 since E5; 3.9 ns over the 64 steps at tt. The model's settling comes
       from these runs: the model bench sets its tails' pole so that its worst cross settling
       matches the transistors', and prints it (row model_settling: 3.7 / 3.7 / 4.0 ns); over all
       4,096 word transitions the model settles within 3.8 / 3.8 / 4.1 ns, no step wrong (make
       records on 29afa60, the cards of the five extracted leaves)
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
     - met: every locked row that has a bench is measured on the five extracted leaves (the 8
       mismatch samples at tt and at ss_cold and ff_hot included); faults check PASS, 3 of 3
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
       QM), 0.88 % apart; the drawn PPF's outputs, the same formula (signoff/eucvec_ppf.toml),
       0.00005 fF. The whole path through the top's wires is read once the top is drawn (G1)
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
     - met: 0.78 / 0.80 / 0.67 deg against 1.5, five leaves extracted (core alone, 02e4094: 0.52 /
       0.72 / 0.53); see M2 and F4
   * - D4
     - a reset test holding RSTN low from time 0 gives no falling edge in Verilog: all 20 outputs X
     - medium
     - the reset test (tb/eucvec_dec_reset_tb.sv) models power-up as RSTN undriven (X) for 10 ns,
       then low with no clock edge; its other cases release RSTN 50 and 20 ps before and after a
       rising edge and reset in the middle of a word sequence
     - row logic_reset (logic.unknown_outputs, bench logic) in CI; tests/test_logic.py
     - met: 0 unknown outputs over the six cases. A copy driven with RSTN low from time 0 counted
       120 (doc/failures.md); a copy that leaves CI out of the reset counts 42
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
     - met: the example die's table (its readings from the tt card of d0b9cd0) gives 0.83 deg RMS
       by the tt law, 1.23 by the ss_cold law and 0.99 by the ff_hot law, up to 2.95 deg apart in
       one state: the readings alone do not fix the law, as the finding says. On simulated dies
       (the dietable bench, 8 samples a corner) the table by the die's corner law holds within
       1.15 / 1.15 / 0.99 deg of the transistors in every state, by the tt law within 1.15 /
       2.40 / 1.49 deg

The review of the drawing plan (E1 to E5)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 17

   * - id
     - failing case
     - severity
     - fix
     - test or run that answers it
     - result now
   * - E1
     - both planted circuit faults patched only the PPF's schematic; once the PPF has its layout
       key, every row simulates its extracted netlist and neither fault is caught
     - high
     - each circuit fault patches the same slip into layout/eucvec_ppf.py and
       spice/eucvec_ppf.spice (LVS still matches) and builds ``make build/pex/eucvec_ppf.spice``
       in the copy; two layout faults in signoff/eucvec_ppf.toml: a resistor drawn at the wrong
       length in the drawing alone, and the output bus's shield drawn one line off
     - signoff's faults check with the PPF extracted (signoff/eucvec.toml, signoff/eucvec_ppf.toml)
     - met: ppf_iq_swap caught by phase_rms (103.2 to 104.0 deg at the three corners);
       ppf_stage2_length by ppf_share (2.79 to 3.45 deg); ppf_r23_short (XR23 drawn 15.67 um) by
       LVS, which, against the finding's premise, compares resistor lengths to 1 %;
       ppf_out_shield_slip, which LVS cannot see, by ppf_extraction_phase (0.30 to 0.37 deg
       against 0.3, at two of the three corners)
   * - E2
     - Magic names poly resistors by width (res_high_po_2p85), read as other models
     - low (none needed)
     - draw poly resistors at the kit's fixed widths (the s2d's XRS from w 6 to w 5.73 l 4.335,
       the same 318 ohm)
     - the extracted PPF against its schematic at each corner (rows ppf_extraction_phase and
       ppf_extraction_amplitude, signoff/eucvec_ppf.toml)
     - met: 0.11 / 0.06 / 0.15 deg and 0.013 / 0.011 / 0.011 dB (limits 0.3 deg, 0.05 dB)
   * - E3
     - Magic counts met4 over the MIM's met3 plate (about 4.5 % of the MIM) that capm screens in
       silicon: absorbed, the PPF's RC comes out low
     - medium
     - the PPF's MIMs sized to the kit model alone; each small MIM's top plate on one row of four
       via3 cuts along capm's lower edge under a narrow met4 strap, the same on all eight
     - tests/test_ppf_mim.py: a lone MIM drawn as the PPF draws C1 and C2, extracted by Magic, reads
       under 1 % of the model as plate-to-plate wiring
     - met: C2 0.33 % (six cuts across the plate's middle had read 1.02 %), C1 under 1 %
   * - E4
     - the current-density check fails on the drawn core (some m2 lines about 0.4 mA at 0.14 um), and
       widening them later reopens the core's coupling rows
     - medium
     - meas/density.py (bench density, row current_density at ff_hot): every strap and cut group
       that a leaf's script lists against the kit's DC limits at 90 C for its largest current in a
       DC run of the whole circuit; run on the core first, whose lines and cuts were mended (dac and
       VDD lines 0.28 um, six via2 on each route strap, a VSS bar and edge strips out of the array)
       before the PPF was centred on the core's load
     - row current_density in CI; the core's coupling rows re-run after the mend
     - met: least ratio 1.16 over the five leaves (the core's I-side switch row 3 VDD via2, one
       cut for 32 units); the core's coupling rows 0.000 fF and 0.88 % after the mend
   * - E5
     - the code-0 rule (C1) moved the decoder lines that the logic fault's patch anchored on; reset
       kept EQP on with CQ = 0; the cross words held no turn-on from code 0
     - medium
     - the logic fault regenerated against the new RTL; reset routes EIP alone; "at most one route,
       none at code 0 in normal mode" in the logic bench, the table tests and the generated
       vectors; the cross words 0, 1, 15, 16, 31, 32, 33, 47, 48, 63, 0
     - row logic_bench with the fault dec_q_sign_bit; row settling on the new cross words at every
       corner
     - met: the fault caught (139 failed checks); logic.failures 0; settling 3.7 / 3.7 / 4.0 ns
       (the turn-ons from code 0 are the slowest steps; on the old words 2.6 / 3.3 / 2.5 ns, core
       alone)

The review of the five extracted leaves (F1 to F4)
--------------------------------------------------

Run on the CI job of commit 16f3f61 (the same analog netlists as cf0c1a8). Open: they are the work
of the analog top's round (F1 to F3) and of the calibration round (F4).

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 17

   * - id
     - failing case
     - severity
     - fix
     - test or run that answers it
     - result now
   * - F1
     - the RMS phase error at tt doubled, 0.55 deg with the core alone extracted (7f85734) to 1.05
       deg; its cos 2 theta term over the states (a quadrature error) is -1.31 deg at tt, while the
       PPF's own row reads 0.94 deg of quadrature at its gates: about 1.7 deg of quadrature comes
       from a part that no figure names
     - medium
     - open: the states bench to print the signed cos 2 theta and sin 2 theta terms; find the
       unnamed part and mend it; centre the PPF on the whole circuit's RMS phase error over the
       corners and crossings (aim 0.7 deg at tt)
     - states bench, phase_rms at every corner; make leafcost
     - open: 1.05 / 1.27 / 0.92 deg. make leafcost on a037d16 shows the drawings are not the
       cause: with the core alone extracted and today's schematics the error is already 1.04 /
       1.27 / 0.91 deg, and no other leaf's drawing moves it by more than 0.01 deg (the repairs
       below, each leaf's cost); so the schematics' changes since 7f85734 (the bias after C3, the
       table measured again, the PPF centred again on its own Q/I ratio) made it
   * - F2
     - HD3 at ff_hot lost the stretch: -50.7 dBc with the core alone extracted (7f85734), -49.8
       now
     - low (the stretch gates nothing)
     - open: find the stage that sets HD3 at ff_hot and restore -50 dBc at every corner and
       crossing
     - row hd3_stretch; make crossings
     - open: -52.8 / -55.9 / -49.8 dBc; -49.4 at ff 1.98 V -40 C (make crossings on e285938). With
       the core alone extracted and today's schematics -49.7 at ff_hot (make leafcost): the
       schematics' changes moved it, not the drawings (signoff/pending)
   * - F3
     - the NF lost its margin: 10.5 / 8.7 / 11.9 dB with the core alone extracted, 11.2 / 9.2 /
       12.6 dB with five; the top's wires will add more
     - medium
     - open: keep at least 2 dB under the 15 dB limit at every crossing with the top extracted
     - row nf; make crossings
     - open: 11.16 / 9.22 / 12.58 dB in CI; 13.1 dB at ss 1.62 V 85 C (make crossings on e285938),
       1.9 dB under the limit. The PPF's drawing costs 0.56 to 0.65 dB, the s2d's 0.08 to 0.15 dB
       (make leafcost; signoff/pending, nf_extraction_budget)
   * - F4
     - model_phase rose from 0.52 / 0.72 / 0.53 deg (core alone) to 0.78 / 0.80 / 0.67 deg, and the
       model's PPF fit uses quadrant 0 alone
     - low
     - open: run it down and bring model_phase to 0.6 deg at every corner; print model_phase in
       the complex-weight mode
     - row model_phase
     - open: 0.78 / 0.80 / 0.67 deg (limit 1.5); the per-pair laws of M2 did not move it

The review of the top and calibration plan (G1 to G7)
-----------------------------------------------------

Findings on parts not built yet (the drawn analog top, the loadable tables, the serial port and
the complex-weight mode). Each stands open until its part lands; nothing here has been run.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 17

   * - id
     - failing case
     - severity
     - fix
     - test or run that answers it
     - result now
   * - G1
     - with the top alone in the cell list, the model and density benches that name the leaves are
       refused, the PPF faults rebuild only the PPF's extraction, decks probe nets inside the leaves
       that a flat top does not label, and Magic's raw flat netlist runs cross eight times slower
     - high
     - the top's extraction through merge_parallel; every command bench lists the top alone; the
       top's GDS depends on the leaves'; both PPF faults build the top's extraction; every probed
       net labelled in the top cell
     - signoff's faults check with the top extracted; CI time per configuration
     - open: the top is not drawn
   * - G2
     - nothing bounds the tails' sum outside the fixed table: a MODE 1 weight of 127 + 127 units
       takes the pairs and the buffer out of saturation at ss_cold and overruns an output strap; a
       calibration that picks each j's amplitude alone gives 0.9 dB of gain variation
     - high
     - the decoder refuses a MODE 1 weight past 133 units; one amplitude for the whole table; the
       largest allowed weight in the density run and a headroom row at ss_cold
     - logic bench; density and headroom rows
     - open: the serial port and MODE 1 are not built
   * - G3
     - an asynchronous serial port applies a write two CLK edges late, loads a mix near an edge,
       and passes WI and WQ through (0, 0) or an overload
     - high
     - SLE synchronous to CLK and timed in the flow; a frame written at the edge that samples SLE's
       rise; WI held in a shadow until the WQ frame
     - logic bench; flow slack with SLE's input delay
     - open: not built
   * - G4
     - any SLE rise writes, so power-up or a 16-clock master writes a wrong register
     - high
     - write only after exactly 14 SCK rises; RSTN clears the counter and the shift register
     - reset test: a bare SLE rise, a 13-bit and a 15-bit frame change nothing
     - open: not built
   * - G5
     - the tables are volatile: after a power cycle every die runs the generic table
     - medium
     - a per-die record of 34 frames for the host's memory, written after every RSTN; the tester
       checks the written table through ITEST
     - the calibration bench plays the record after a reset and reads ITEST back
     - open: not built
   * - G6
     - MODE changes with PH held, and test mode in MODE 1 at magnitude 0
     - medium
     - every CLK edge reloads the outputs from MODE, PH, WI, WQ, TM and TSEL; ET at every code in
       both modes
     - logic bench: MODE 0 to 1 to 0 with PH held; TM with WI = WQ = 0
     - open: not built
   * - G7
     - the top's supply straps carry the whole circuit's current (about 11 mA at ff_hot), unseen by
       a check that reads only listed straps
     - medium
     - the top script lists its straps and cut groups; the density check fails a listed cell that
       lists none
     - row current_density with the top's straps
     - open: the top is not drawn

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
     - an axis at code 0 still routed, carried no current, and its tail floated: at ss 1.62 V 85 C
       and tt 1.62 V 85 C with high passives the idle pair conducted weakly across the outputs
       (schematic, make crossings before the core was drawn: blk_vm showed a 1.2 deg step between
       codes 112 and 108; states 0, 16, 32, 48 moved by up to 0.5 deg)
     - low
     - the decoder routes an axis at code 0 nowhere in normal mode, so the core holds its tail at
       VDDC; test mode keeps ET on at every code (E5)
     - the states bench at the hot, low-supply crossings before and after (``signoff sim
       crossings/eucvec_crossings.toml states --corner ss_hot_lv,tt_rchigh_hot_lv``, the mended
       core extracted, commits 9e5ab4e and d0f6863); the logic bench
     - fixed: states 0 / 16 / 32 / 48 at ss 1.62 V 85 C -1.97 / -1.01 / -1.97 / -1.01 deg before,
       -1.48 / -0.55 / -1.47 / -0.55 after (RMS 0.61 to 0.54 deg); at tt 1.62 V 85 C with high
       passives RMS 0.96 to 1.00 deg (a state the idle pair had pulled toward the table moves back
       by 0.7 deg)
   * - C2
     - PPF quadrature at the passives-against-transistors crossings 1.78-1.92 deg against its
       1.0 deg budget share: the passives' temperature coefficient adds to their corner (RC +34 % /
       -28 % of tt) beyond the stagger's +-25 %
     - low
     - the wider stagger of the PPF's centring on the drawn core (poles 1.35 and 0.73 GHz) turned
       the case round: blk_ppf's own load now reads 0.02 to 0.18 deg where the passives move and
       2.61 to 2.65 deg at the crossings with typical passives (F1)
     - make crossings (blk_ppf, states)
     - open, no row missed: the whole circuit's RMS phase error at every crossing at most 1.33 deg
       (make crossings on e285938)
   * - C3
     - DAC headroom at ss 1.62 V 85 C: 77 mV, 52 mV with mismatch, against the plan's 0.1 V; VCAS and
       the tail level did not follow temperature or low passives
     - medium
     - VCAS from an LVT follower of VBN in weak inversion in place of the VCAS resistor, XMP4 sized
       for the 1.62 V headroom, XMC1 at a lower density and XMK at 360 um (six candidates, in the
       design failures); the project's row dac_margin_mismatch (100 mV, 8 samples, three corners)
     - row dac_margin_mismatch in CI; make crossings (states dac_margin_mv)
     - met in CI: at least 137 / 118 / 156 mV with mismatch. At the crossings: 100 mV or more with
       mismatch at eleven of twelve; at ss 1.62 V 85 C 102.9 mV nominal, 81.1 mV with mismatch
       (make crossings on e285938), listed in signoff/pending with its three attempts
   * - P1
     - after the supplies and IREF ramp, the output settled in 1.15 us at ss_cold: the s2d
       common-gate device's gate network (VBIN's replica and 20 kohm into 3.2 pF) and the PPF's
       bias resistors
     - medium
     - s2d gate resistors 20 to 3 and 6 kohm, PPF bias resistors 20 to 11 kohm (NF +0.06 dB, HD3
       +0.3 dB at most, schematic)
     - the project's row powerup_settling (powerup bench, every corner, at most 1 us)
     - met, five leaves extracted: 489 / 621 / 378 ns
   * - X1
     - with the core drawn, each input carries about 36 fF of wiring and 13 fF to its partner
       against the schematic's 15 fF estimate: the weakest gain falls about 2 dB and NF rises about
       0.9 dB
     - low
     - none needed: both rows keep wide margins; the input lines' pitch did not move the coupling
       (doc/failures.md)
     - rows gain_min and nf
     - met, five leaves extracted: weakest gain 16.89 / 19.24 / 14.55 dB (limit -4), NF as R1; the
       PPF's drawn outputs cost a further 0.9 dB of gain (each leaf's cost, below)
   * - X2
     - Magic's netlist of the core holds each finger as a device (1,454): the transient benches ran
       8 times slower (cross 232 s at tt against 29 s)
     - medium
     - scripts/merge_parallel.py merges each group of parallel fingers into one m=N mult=N
       instance in the build, for every drawn leaf (the core's 1,450 transistors as 159, the s2d's
       91 as 8, the buffer's 222 as 6, the bias's 135 as 21); signoff's pex check holds each
       netlist to the schematic and to Magic's capacitance
     - tests/test_merge_parallel.py; the same bench on both netlists
     - met: states at tt gave 0.554047 deg raw and 0.554053 deg merged (core alone); CI 387 s with
       five leaves extracted
   * - M1
     - a PPF slip (one stage-2 resistor drawn at stage 1's length, 0.93 against 2 kohm) turns the
       Q outputs about 7 deg and raises them 0.9 dB, yet the whole circuit's phase row passes it:
       3.60 deg at tt against 4
     - medium
     - the model bench prints the PPF's share of the RMS phase error from its Q/I ratio under the
       core's load (model.ppf_phase_rms_deg); the project's row ppf_share holds it to the plan's
       budget for PPF quadrature, 1.0 deg
     - row ppf_share at every corner; planted fault tests/faults/ppf_stage2_length.patch (the
       circuit fault caught through a figure of the model bench, on the redrawn and re-extracted
       PPF, E1)
     - met: 0.33 / 0.25 / 0.19 deg; the fault fails the row at all three corners, 2.79 to 3.45 deg
   * - M2
     - the model's parameters came from the 17 table states, all in quadrant 0 (pairs I+ and Q+);
       quadrants 1 to 3 use the I- and Q- pairs, whose extracted wiring differs, and the model's
       difference takes another shape there (up to -0.55 and +0.45 deg at tt)
     - low
     - each pair its own gm law: I+ and Q+ from the 17 table states in quadrant 0, I- and Q- from
       the same codes in quadrant 2, at the core's ports (model/decks/params.sp, model/fit.py,
       model/eucvec.va)
     - row model_phase; model_phase printed before and after (model bench, core alone extracted)
     - done, no effect: 0.576 / 0.770 / 0.529 deg before, 0.577 / 0.771 / 0.531 after; the larger
       differences stay in quadrants 1 and 3, where one axis runs on its + pair and the other on
       its - pair (F4)
   * - O1
     - datasheet offered IREF 60-140 uA, run only at tt, ss_cold, ff_hot; NF fails at 60 uA,
       1.62 V, 85 C; power exceeds 20 mW at 140 uA
     - medium
     - IREF typ 100 uA only; the range section names benches
     - datasheet
     - done

The repairs of the drawing round
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 25 17

   * - id
     - failing case
     - severity
     - fix
     - test or run that answers it
     - result now
   * - T1
     - the production phase table had been tried only on a die built from the model's own weights
     - medium
     - benches/dietable.sp runs one mismatch sample's ITEST readings and its 64 states in one
       ngspice run; model/die.py builds the die's table through model/phase_table.py and prints the
       largest per-state difference by the die's corner law and by the tt law; the datasheet says
       how a tester picks the law
     - the project's row die_table (8 samples at the three corners, at most 1.5 deg, the model's
       own agreement limit); tests/test_die.py
     - met: 1.15 / 1.15 / 0.99 deg by the corner's law; by the tt law 1.15 / 2.40 / 1.49 deg
   * - T2
     - the datasheet gave HD3 in the 45 deg state alone
     - low
     - benches/hd3_states.sp: the states 0, 4, ..., 60 at 200 mVppd, each its own input level;
       meas.hd3 --states names the highest and its state; a curve in the datasheet
     - make datasheet on e285938 (no row: the rows stay in the 45 deg state, as the specification
       words them)
     - done: highest -52.8 dBc (state 40) / -55.0 (state 20) / -49.8 (state 40); the 45 deg state
       within 0.06 dB of it at tt and ff_hot, 0.95 dB under it at ss_cold
   * - T3
     - ``make`` spent about a minute of a new user's first run on gm/ID tables that nothing reads
     - low
     - the tables leave the main job's path; ``make gmid`` still builds them
     - the Makefile's build target (deps, gen, dec, model, layout)
     - done
   * - T4
     - the datasheet held how every bench measures and each block's design notes (82 KB); a plot
       named a folder of one machine
     - low
     - the datasheet keeps what a receiver designer reads; the benches' methods, the design notes,
       the layout notes and the long tables of runs are in doc/design_notes.md; every plot's
       caption and its PNG's text name the commit and the command (``--made``)
     - the documents as committed
     - done: doc/datasheet.md 48 KB (it was 82 KB), doc/design_notes.md beside it; no machine path in
       doc/ or its pictures
   * - T5
     - what each of the four drawings costs against the core-alone run (7f85734)
     - low
     - ``make leafcost``: the states, hd3 and noise benches at the three corners with the core
       alone extracted, then with the core and one other leaf extracted (scripts/leafcost.py writes
       each configuration into build/)
     - make leafcost on a037d16 (97 s at -j 5)
     - see the table below

Each leaf's cost (``make leafcost`` on a037d16; each figure tt / ss_cold / ff_hot). The core alone
extracted, with today's schematics: RMS phase error 1.038 / 1.266 / 0.910 deg, weakest gain 18.03
/ 20.37 / 15.67 dB, NF 10.42 / 8.59 / 11.78 dB, HD3 -52.71 / -55.73 / -49.74 dBc; in the CI job on
7f85734 (the core alone, the schematics of then) 0.55 / 1.32 / 0.92 deg, 18.04 / 20.20 / 15.59 dB,
10.50 / 8.68 / 11.85 dB, -53.9 / -57.3 / -50.7 dBc. Each line below gives what extracting that
leaf beside the core adds; the last line is the CI job on cf0c1a8 with all five against the core
alone.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - leaf extracted beside the core
     - RMS phase error, deg
     - weakest gain, dB
     - NF, dB
     - HD3, dB
   * - eucvec_s2d
     - +0.000 / +0.000 / +0.000
     - -0.23 / -0.20 / -0.24
     - +0.12 / +0.08 / +0.15
     - +0.02 / -0.04 / +0.07
   * - eucvec_ppf
     - +0.002 / -0.006 / +0.009
     - -0.87 / -0.88 / -0.85
     - +0.62 / +0.56 / +0.65
     - +0.03 / +0.00 / +0.01
   * - eucvec_buf
     - +0.007 / +0.006 / +0.006
     - -0.04 / -0.05 / -0.04
     - +0.00 / +0.00 / +0.00
     - -0.12 / -0.12 / -0.13
   * - eucvec_bias
     - +0.001 / +0.009 / -0.006
     - +0.01 / +0.01 / +0.01
     - -0.00 / -0.00 / -0.00
     - -0.03 / -0.04 / -0.02
   * - all four (CI, cf0c1a8)
     - +0.010 / +0.008 / +0.010
     - -1.14 / -1.13 / -1.12
     - +0.74 / +0.64 / +0.81
     - -0.12 / -0.22 / -0.08

The plan's budget for the four drawings, 0.3 deg of RMS phase error and 0.5 dB of NF: the phase
is well inside it; the NF's share is over it by 0.14 to 0.31 dB, nearly all of it the PPF's wiring
(signoff/pending, nf_extraction_budget, four attempts in doc/failures.md). The move from the
core-alone CI job to today (0.55 to 1.05 deg at tt, -50.7 to -49.8 dBc at ff_hot) is the
schematics', not the drawings' (F1, F2).
