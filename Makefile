# eucvec: build everything from source and run the main job (make), or the whole test (make test).
#   make            the generated files, decoder, model and drawn leaves, then the 64-state .ac run at tt
#   make test       the project's test: what .ci/run runs (build, pytest, signoff on each configuration)
#   make generated  rewrite the committed generated files (table, vectors, words) from their generators
#   make layout     the drawn leaves: build/gds/<leaf>.gds, and their extracted netlists in build/pex
#   make gmid       the gm/ID tables for sizing (build/gmid; nothing in the build reads them)
#   make crossings  each block's shortest bench and the whole circuit's benches at the specification's
#                   crossings (outside CI); the table of every figure in build/crossings/crossings.md
#   make montecarlo 100 mismatch samples of the states bench at tt and ss_cold (outside CI)
#   make leafcost   what each drawn leaf's extraction costs: states, hd3 and noise with the core and one
#                   other leaf extracted, at the three corners (outside CI); build/leafcost/leafcost.md
#   make plots      the datasheet's pictures of the five drawn leaves in doc/plots (KLayout's Python module)
#   make cards      the Verilog-A model's cards at the three corners (model/cards), from the model bench
#   make records    long records on the model: all 64 x 64 word transitions, the band 0.9-1.1 GHz
#   make flow       the decoder through the kit's stock ORFS flow and its timing at each corner, in
#                   build/flow (outside CI; signoff runs the same script as its bench flow)
#   make datasheet  the datasheet's curves: states, band, hd3, hd3_states and noise_stages at tt, ss_cold and
#                   ff_hot, and their PNGs in doc/plots (matplotlib, from requirements-doc.txt)
#   make oprange    the rows over a range of IREF and of the tester's ITEST level (outside CI); the
#                   table in build/oprange/oprange.md (make oprange-table rewrites it from the runs)
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GEN := build/gen
comma := ,
# the commit that an outside-CI table names, read by the shell when the recipe line runs
COMMIT = $$(git rev-parse --short HEAD 2>/dev/null || echo 'no git')$$(git diff --quiet HEAD 2>/dev/null || echo ' with uncommitted changes')

.PHONY: all build deps docdeps gmid gen dec model cards records layout states test pytest signoff generated crossings montecarlo leafcost plots flow datasheet oprange oprange-table clean

all: build states

build: deps gen dec model layout

# the Python packages that the build imports, once (requirements.txt)
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

# The drawn leaves: each layout/<leaf>.py (gdstk, with the shared primitives of layout/prims.py)
# draws build/gds/<leaf>.gds and lists its DC straps beside it (<leaf>.straps.json, for the
# current-density check); Magic's extraction through signoff, with each group of parallel fingers
# merged into one instance as the schematic has them (scripts/merge_parallel.py), gives
# build/pex/<leaf>.spice, which signoff's pex check holds to the schematic.
DRAWN := $(sort $(patsubst layout/%.py,%,$(wildcard layout/eucvec_*.py)))
layout: $(DRAWN:%=build/pex/%.spice)
build/gds/%.gds: layout/%.py layout/prims.py build/.deps
	$(PYTHON) layout/$*.py --out $@
build/pex/%.spice: build/gds/%.gds spice/%.spice scripts/merge_parallel.py layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml $*
	$(PYTHON) scripts/merge_parallel.py build/extracted/$*.spice $@
.PRECIOUS: build/gds/%.gds

# The Verilog-A model, compiled by OpenVAF; the model bench (model/bench.py) loads it into ngspice.
model: build/model/eucvec.osdi
build/model/eucvec.osdi: model/eucvec.va
	mkdir -p build/model
	openvaf model/eucvec.va -o $@

# The model's cards at the three corners (model/cards, committed: model/phase_table.py reads them and
# a receiver's bench can include one in place of spice/eucvec.spice): the model bench's own card of
# each corner, from its parameter runs on the transistors (the core extracted).
CARD_JOBS ?= 3
cards: build
	$(SIGNOFF) sim signoff/eucvec.toml model --corner tt,ss_cold,ff_hot -j $(CARD_JOBS) --out build/signoff/cards
	mkdir -p model/cards
	for corner in tt ss_cold ff_hot; do \
	  cp build/signoff/cards/spec/model/$$corner/eucvec_model.spice model/cards/eucvec_$$corner.spice; done

# Long records on the model, outside CI (model/records.py): settling over all 64 x 64 word
# transitions, and the 64 states across 0.9-1.1 GHz, at each corner; written to build/records.
RECORD_JOBS ?= 4
records: build
	@status=0; for corner in tt ss_cold ff_hot; do \
	  $(PYTHON) -m model.records band --corner $$corner || status=1; \
	  $(PYTHON) -m model.records transitions --corner $$corner --jobs $(RECORD_JOBS) || status=1; \
	done; exit $$status

# gm/ID tables for sizing (build output, not committed: no script or bench reads them). The stamp's
# name changed when the tables left the repository, so a tree that had them rebuilds them.
gmid: build/gmid/.built
build/gmid/.built: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid
	touch $@

# The generators write into build/gen; signoff's [[rebuilt]] holds the committed copies to these.
gen:
	$(PYTHON) scripts/table.py --out $(GEN)
	$(PYTHON) scripts/words.py $(GEN)

# The decoder for the d_cosim benches: rtl/eucvec_dec.sv inside its bench wrapper
# (tb/eucvec_dec_cosim.sv), which primes the outputs for d_cosim at start-up.
dec: build/dec.vvp
build/dec.vvp: tb/eucvec_dec_cosim.sv rtl/eucvec_dec.sv rtl/eucvec_table.svh
	mkdir -p build
	iverilog -g2012 -I rtl -o $@ tb/eucvec_dec_cosim.sv rtl/eucvec_dec.sv

# The main job: the 64 states at the typical corner, each state's phase, error and gain.
states:
	$(SIGNOFF) sim signoff/eucvec.toml states --corner tt
	$(PYTHON) -m meas.phase --table build/signoff/eucvec.sim.states/spec/states/tt/states.txt

# Mismatch outside CI: MC_SAMPLES fixed-seed samples of the states bench at each of MC_CORNERS
# (signoff's seeds: its first 8 are those of the mismatch rows). --corner puts every row at that
# corner, so the rows phase_rms_mismatch (states.phase_rms_deg) and gain_var_rms_mismatch_corners
# (states.gain_var_rms_db) carry the samples there; meas.montecarlo prints the mean, sigma and worst
# of each from signoff's spec/values.csv, and fails if a sample is missing or garbled. signoff sim
# exits 1 when a sample misses a row: the statistics are still printed, the target then fails.
MC_SAMPLES ?= 100
MC_CORNERS ?= tt ss_cold
MC_JOBS ?= 2
montecarlo: build
	@mkdir -p build/signoff; status=0; for corner in $(MC_CORNERS); do \
	  out=build/signoff/montecarlo-$$corner; \
	  $(SIGNOFF) sim signoff/eucvec.toml states --corner $$corner --samples $(MC_SAMPLES) -j $(MC_JOBS) \
	    --out $$out > $$out.log 2>&1 || { echo "signoff sim at $$corner failed or a row was missed: $$out.log"; status=1; }; \
	  grep "mismatch:" $$out.log || status=1; \
	  $(PYTHON) -m meas.montecarlo $$out/spec/values.csv --corner $$corner --samples $(MC_SAMPLES) \
	    --row phase_rms_mismatch --row gain_var_rms_mismatch_corners || status=1; \
	done; exit $$status

generated: gen
	cp $(GEN)/rtl/eucvec_table.svh rtl/
	cp $(GEN)/benches/eucvec_vectors.csv $(GEN)/benches/eucvec_vectors.inc $(GEN)/benches/words_*.inc benches/

pytest: build
	$(PYTHON) -m pytest -q tests

# Every configuration whole; the wall time of each is printed. SIGNOFF OPEN (all failures pending)
# exits 0; FAIL or ERROR stops the test.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "---- signoff/pending (not met or not built yet) ----"; cat signoff/pending; \
	exit $$status

test: pytest signoff

# The datasheet's pictures: each drawn leaf, rendered with KLayout's Python module ($PYTHON_EXE)
PYTHON_EXE ?= python3
plots: layout
	@status=0; for leaf in $(DRAWN); do \
	  $(PYTHON_EXE) scripts/plot_layout.py build/gds/$$leaf.gds doc/plots/$${leaf}_layout.png || status=1; \
	done; exit $$status

# The datasheet's curves (outside CI): one signoff sim run of the states, band, hd3, hd3_states and noise_stages
# benches at the three corners, nominal (no mismatch samples), then scripts/plots.py reads its run
# folders and writes the PNGs. The plots' packages (matplotlib) are installed here, not by CI.
DS_RUN := build/signoff/datasheet
DS_JOBS ?= 2
docdeps: build/.docdeps
build/.docdeps: requirements-doc.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements-doc.txt
	touch $@

datasheet: layout docdeps
	@status=0; \
	$(SIGNOFF) sim signoff/eucvec.toml states band hd3 hd3_states noise_stages model --corner tt,ss_cold,ff_hot --samples 0 \
	  -j $(DS_JOBS) --out $(DS_RUN) || status=1; \
	$(PYTHON) -m meas.noise_stages $(DS_RUN)/spec/noise_stages/tt --temp 27 --table | grep "^state [0-9]" || status=1; \
	made="make datasheet on $$(git rev-parse --short HEAD 2>/dev/null || echo 'no git')$$(git diff --quiet HEAD 2>/dev/null || echo ' with changes')"; \
	$(PYTHON) scripts/plots.py $(DS_RUN) --made "$$made" --out doc/plots || status=1; \
	$(PYTHON) scripts/plot_settling.py $(DS_RUN) --made "$$made" --out doc/plots/eucvec_settling.png || status=1; \
	exit $$status

# The operating range (outside CI): oprange/eucvec_oprange.toml includes signoff/eucvec.toml whole and
# adds the three CI corners again with IREF (iref_ua) or the tester's ITEST level (vitest) moved. One
# signoff sim run a value, at the three corners, so that signoff's row table speaks for that value:
# the whole circuit's states, itest, hd3 and noise benches for IREF, itest for the ITEST level, each
# with the rows' mismatch samples. scripts/oprange.py reads signoff's verdicts of each run and prints
# the range in which every binding row was met; scripts/crossings.py tabulates every figure. The
# table goes to build/oprange/oprange.md. Exit 1 if a run fails to give its table.
OPR_CONFIG := oprange/eucvec_oprange.toml
OPR_RUNS := build/signoff/oprange
OPR_TABLE := build/oprange/oprange.md
OPR_JOBS ?= 2
OPR_IREF := 40 50 60 70 80 90 110 120 130 140 150
OPR_ITEST := 0p3 0p4 0p5 0p7 0p8 0p9 1p0 1p2 1p4 1p6
OPR_BENCHES := states itest hd3 noise
OPR_CORNERS = tt_$(1),ss_cold_$(1),ff_hot_$(1)
space := $(empty) $(empty)
oprange: layout
	@rm -rf build/oprange $(OPR_RUNS) && mkdir -p build/oprange
	@start=$$(date +%s); \
	for i in $(OPR_IREF); do \
	  echo "signoff sim: $(OPR_BENCHES) at IREF $$i uA"; \
	  $(SIGNOFF) sim $(OPR_CONFIG) $(OPR_BENCHES) --corner tt_iref$$i,ss_cold_iref$$i,ff_hot_iref$$i -j $(OPR_JOBS) \
	    --out $(OPR_RUNS)/iref$$i > build/oprange/iref$$i.log 2>&1; \
	done; \
	for v in $(OPR_ITEST); do \
	  echo "signoff sim: itest at ITEST $$v V"; \
	  $(SIGNOFF) sim $(OPR_CONFIG) itest --corner tt_itest$$v,ss_cold_itest$$v,ff_hot_itest$$v -j $(OPR_JOBS) \
	    --out $(OPR_RUNS)/itest$$v > build/oprange/itest$$v.log 2>&1; \
	done; \
	echo "$$(( $$(date +%s) - start )) s at -j $(OPR_JOBS), on $(COMMIT), $$(date -u +%Y-%m-%d)" > build/oprange/made
	@$(MAKE) --no-print-directory oprange-table

# the table alone, from the runs that make oprange left
oprange-table:
	@status=0; \
	{ echo "# eucvec operating range: the rows against IREF and the ITEST level (ngspice; the five leaves extracted)"; \
	  echo; echo "Made by make oprange ($(OPR_CONFIG)), $$(cat build/oprange/made), one run a value:"; \
	  echo; echo "    $(SIGNOFF) sim $(OPR_CONFIG) $(OPR_BENCHES) --corner tt_irefI,ss_cold_irefI,ff_hot_irefI -j $(OPR_JOBS) --out $(OPR_RUNS)/irefI   (I = $(OPR_IREF) uA)"; \
	  echo "    $(SIGNOFF) sim $(OPR_CONFIG) itest --corner tt_itestV,ss_cold_itestV,ff_hot_itestV -j $(OPR_JOBS) --out $(OPR_RUNS)/itestV   (V = $(OPR_ITEST) V)"; \
	  echo; echo "## IREF (ITEST at 0.6 V)"; echo; \
	  $(PYTHON) scripts/oprange.py $(OPR_RUNS) iref $(subst $(space),$(comma),$(OPR_IREF)) 100 uA || echo "TABLE FAILED"; \
	  echo; echo "## The ITEST level (IREF 100 uA; itest bench)"; echo; \
	  $(PYTHON) scripts/oprange.py $(OPR_RUNS) itest $(subst $(space),$(comma),$(OPR_ITEST)) 0.6 V || echo "TABLE FAILED"; \
	  echo; echo "## Every figure"; echo; \
	  for i in $(OPR_IREF); do echo "### IREF $$i uA"; echo; \
	    $(PYTHON) scripts/crossings.py $(OPR_RUNS)/iref$$i:$(subst $(space),$(comma),$(OPR_BENCHES)):$(call OPR_CORNERS,iref$$i) || echo "TABLE FAILED"; done; \
	  for v in $(OPR_ITEST); do echo "### ITEST $$v V"; echo; \
	    $(PYTHON) scripts/crossings.py $(OPR_RUNS)/itest$$v:itest:$(call OPR_CORNERS,itest$$v) || echo "TABLE FAILED"; done; \
	} > $(OPR_TABLE) 2>&1 || status=1; \
	grep -q "^TABLE FAILED" $(OPR_TABLE) && status=1; \
	cat $(OPR_TABLE); echo "written to $(OPR_TABLE); exit status $$status"; exit $$status

# The crossings of the specification's ranges, outside CI: crossings/eucvec_crossings.toml includes
# signoff/eucvec.toml whole (cells, benches, post steps, rows) and adds only the crossing corners.
# Each block's bench and the whole circuit's states, hd3, noise and cross benches run at the eight
# crossings; the whole circuit's alone at the four VDDC skews (its benches take vddc_skew). signoff
# judges the rows; scripts/crossings.py tabulates every figure. The table, signoff's row table and
# its output go to build/crossings/crossings.md. Exit 1 if a run fails or a row is missed.
CROSS_CONFIG := crossings/eucvec_crossings.toml
CROSS_BENCHES := blk_bias,blk_s2d,blk_ppf,blk_buf,blk_vm,states,hd3,noise,cross
CROSS_CORNERS := ss_hot_lv,ff_cold_hv,sf_tt,fs_tt,tt_rchigh_hot_lv,tt_rclow_cold_hv,ss_cold_rclow,ff_hot_rchigh
VDDC_BENCHES := states,hd3,noise,cross
VDDC_CORNERS := ss_cold_vddc_hi,ss_cold_vddc_lo,ff_hot_vddc_hi,ff_hot_vddc_lo
CROSS_JOBS ?= 2
CROSS_RUNS := build/signoff/crossings
CROSS_TABLE := build/crossings/crossings.md

crossings: build
	@rm -rf build/crossings && mkdir -p build/crossings
	@status=0; start=$$(date +%s); \
	echo "signoff sim: $(CROSS_BENCHES) at $(CROSS_CORNERS)"; \
	$(SIGNOFF) sim $(CROSS_CONFIG) $(subst $(comma), ,$(CROSS_BENCHES)) --corner $(CROSS_CORNERS) \
	  -j $(CROSS_JOBS) --out $(CROSS_RUNS)/corners > build/crossings/corners.log 2>&1 || status=1; \
	echo "signoff sim: $(VDDC_BENCHES) at $(VDDC_CORNERS)"; \
	$(SIGNOFF) sim $(CROSS_CONFIG) $(subst $(comma), ,$(VDDC_BENCHES)) --corner $(VDDC_CORNERS) \
	  -j $(CROSS_JOBS) --out $(CROSS_RUNS)/vddc > build/crossings/vddc.log 2>&1 || status=1; \
	wall=$$(( $$(date +%s) - start )); \
	{ echo "# eucvec crossings: every figure at every crossing (ngspice; the five leaves extracted)"; \
	  echo; echo "Made by make crossings ($(CROSS_CONFIG)) on $(COMMIT), $$(date -u +%Y-%m-%d), $$wall s at -j $(CROSS_JOBS):"; \
	  echo; echo "    $(SIGNOFF) sim $(CROSS_CONFIG) $(subst $(comma), ,$(CROSS_BENCHES)) --corner $(CROSS_CORNERS) -j $(CROSS_JOBS) --out $(CROSS_RUNS)/corners"; \
	  echo "    $(SIGNOFF) sim $(CROSS_CONFIG) $(subst $(comma), ,$(VDDC_BENCHES)) --corner $(VDDC_CORNERS) -j $(CROSS_JOBS) --out $(CROSS_RUNS)/vddc"; \
	  echo; $(PYTHON) scripts/crossings.py $(CROSS_RUNS)/corners:$(CROSS_BENCHES):$(CROSS_CORNERS) \
	    $(CROSS_RUNS)/vddc:$(VDDC_BENCHES):$(VDDC_CORNERS) || echo "TABLE FAILED"; \
	  echo "## signoff's rows at the eight crossings"; echo; cat $(CROSS_RUNS)/corners/spec/table.md; \
	  echo; echo "## signoff's rows at the VDDC skews"; echo; cat $(CROSS_RUNS)/vddc/spec/table.md; \
	  echo; echo "## signoff's output"; echo; echo '```'; cat build/crossings/corners.log build/crossings/vddc.log; echo '```'; \
	} > $(CROSS_TABLE) 2>&1 || status=1; \
	grep -q "^TABLE FAILED" $(CROSS_TABLE) && status=1; \
	cat $(CROSS_TABLE); echo "written to $(CROSS_TABLE); exit status $$status"; exit $$status

# Each leaf's cost (outside CI): the whole circuit's states, hd3 and noise benches at the three CI
# corners with the core alone extracted, then with the core and one other leaf extracted (the rest
# from their schematics, which hold no wire loads once a leaf is drawn). scripts/leafcost.py writes
# each run's configuration into build/leafcost (signoff/eucvec.toml with the other leaves' layout
# keys left out); scripts/crossings.py tabulates every figure into build/leafcost/leafcost.md.
# Exit 1 if a run fails to give its figures.
LEAFCOST_SETS := core=eucvec_vm s2d=eucvec_vm+eucvec_s2d ppf=eucvec_vm+eucvec_ppf buf=eucvec_vm+eucvec_buf bias=eucvec_vm+eucvec_bias
LEAFCOST_NAMES := $(foreach s,$(LEAFCOST_SETS),$(firstword $(subst =, ,$(s))))
LEAFCOST_BENCHES := states,hd3,noise
LEAFCOST_JOBS ?= 3
leafcost: build
	@rm -rf build/leafcost build/signoff/leafcost && mkdir -p build/leafcost
	@$(PYTHON) scripts/leafcost.py signoff/eucvec.toml build/leafcost $(LEAFCOST_SETS)
	@status=0; start=$$(date +%s); for set in $(LEAFCOST_NAMES); do \
	  echo "signoff sim: $(LEAFCOST_BENCHES) with the leaves of $$set extracted"; \
	  $(SIGNOFF) sim build/leafcost/$$set.toml $(subst $(comma), ,$(LEAFCOST_BENCHES)) --corner tt,ss_cold,ff_hot --samples 0 \
	    -j $(LEAFCOST_JOBS) --out build/signoff/leafcost/$$set > build/leafcost/$$set.log 2>&1 || status=1; \
	done; wall=$$(( $$(date +%s) - start )); \
	{ echo "# eucvec: each leaf's cost, the core extracted with one other leaf (ngspice)"; \
	  echo; echo "Made by make leafcost on $(COMMIT), $$(date -u +%Y-%m-%d), $$wall s at -j $(LEAFCOST_JOBS); extracted: $(LEAFCOST_SETS)"; \
	  for set in $(LEAFCOST_NAMES); do \
	    echo; echo "## $$set"; echo; \
	    $(PYTHON) scripts/crossings.py build/signoff/leafcost/$$set:$(LEAFCOST_BENCHES):tt,ss_cold,ff_hot || echo "TABLE FAILED"; \
	  done; } > build/leafcost/leafcost.md 2>&1 || status=1; \
	grep -q "^TABLE FAILED" build/leafcost/leafcost.md && status=1; \
	cat build/leafcost/leafcost.md; echo "written to build/leafcost/leafcost.md; exit status $$status"; exit $$status

# The decoder's layout (flow/run.sh): rtl/eucvec_dec.sv through ORFS on sky130hd into build/flow,
# then OpenSTA at the slow and fast views; prints route_violations and the setup and hold slack at
# each corner, and the wall time. The same script is signoff's bench flow (rows flow_routed, slack_*).
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build
