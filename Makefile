# eucvec: build everything from source and run the main job (make), or the whole test (make test).
#   make            the generated files, gm/ID tables and decoder, then the 64-state .ac run at tt
#   make test       the project's test: what .ci/run runs (build, pytest, signoff on each configuration)
#   make generated  rewrite the committed generated files (table, vectors, words) from their generators
#   make crossings  each block's shortest bench at the specification's crossings (outside CI)
#   make montecarlo 100 mismatch samples of the states bench at tt and ss_cold (outside CI)
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GEN := build/gen

.PHONY: all build gmid gen dec states montecarlo test pytest signoff generated clean

all: build states

build: gmid gen dec

gmid: build/gmid/.done
build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid
	touch $@

# The generators write into build/gen; signoff's [[rebuilt]] holds the committed copies to these.
gen:
	$(PYTHON) scripts/table.py --out $(GEN)
	$(PYTHON) scripts/words.py $(GEN)

dec: build/dec.vvp
build/dec.vvp: rtl/eucvec_dec.sv rtl/eucvec_table.svh
	mkdir -p build
	# EUCVEC_COSIM: the simulation-only start-up pulse on every output (see rtl/eucvec_dec.sv)
	iverilog -g2012 -DEUCVEC_COSIM -I rtl -o $@ rtl/eucvec_dec.sv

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

clean:
	rm -rf build
