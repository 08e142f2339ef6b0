PYTHON ?= python3
CONFIG := signoff/rastank.toml
BLOCK_BENCHES := $(patsubst bench/%_tb.sp,%,$(wildcard bench/*_tb.sp))

.PHONY: all deps check signoff test loop stages loop-corners offset-population blocks model-sweeps clean

all: test

deps: build/.deps

build/.deps: requirements.txt .ci/install
	bash .ci/install
	mkdir -p build && touch $@

# UNIT TESTS
check: deps
	$(PYTHON) -m pytest -q tests

# SIGN-OFF, WHOLE
signoff: deps
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) tools/bench_times.py build/signoff/rastank; \
	exit $$status

test: check signoff

# TRANSISTOR LOOP AT TYPICAL, WITH PLOTS
loop: deps
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) tools/plots.py doc/img build/signoff/rastank.sim.loop/spec/loop/tt build/signoff/rastank.sim.vco/spec/vco/tt_*

# BRING-UP STAGES AT TYPICAL, BEHAVIOURAL BLOCKS SWAPPED IN
LOOP_RUN := build/signoff/rastank.sim.loop/spec/loop/tt
stages: deps
	test -f $(LOOP_RUN)/cells.spice || signoff sim $(CONFIG) loop --corner tt
	for stage in behavioural detector oscillator; do \
	    mkdir -p build/stages/$$stage; \
	    SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_HEADER=$(CURDIR)/$(LOOP_RUN)/header.spice \
	    SIGNOFF_NETLIST=$(CURDIR)/$(LOOP_RUN)/cells.spice SIGNOFF_DIR=$(CURDIR)/build/stages/$$stage \
	    $(PYTHON) bench/loop.py --stage $$stage > build/stages/$$stage/figures.txt || exit 1; \
	    cat build/stages/$$stage/figures.txt; \
	done

# TRANSISTOR LOOP AT THE SLOW AND FAST CORNERS (15 to 22 CPU minutes each; signoff run covers them too)
loop-corners: deps
	signoff sim $(CONFIG) loop --corner ss
	signoff sim $(CONFIG) loop --corner ff

# STATIC PHASE ERROR OVER 100 MISMATCH SAMPLES AT TT AND SS (about 55 and 30 CPU minutes)
# A corner that misses the row still gets its figures; a sample without one fails the summary.
OFFSET_JOBS ?= 4
offset-population: deps
	status=0; for corner in tt ss; do \
	    signoff sim $(CONFIG) offset --corner $$corner --samples 100 -j $(OFFSET_JOBS) \
	        --out build/offset-population/$$corner || status=1; \
	done; \
	$(PYTHON) bench/offset.py --population build/offset-population/tt build/offset-population/ss || exit 1; \
	exit $$status

# DESIGN REVIEW SWEEPS ON THE SAMPLED MODEL
# Corner points come from the model bench's run folder (CORNER/params.json), by default the one
# that make test leaves; MODEL_RUN can name another folder holding ss, tt and ff.
MODEL_RUN ?= build/signoff/rastank/spec/model
MODEL_SWEEPS := dr1 dr2 dr4 dr5 dr7 gain position helper ramp
model-sweeps: deps
	mkdir -p build/model
	status=0; for sweep in $(MODEL_SWEEPS); do \
	    OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m model.sweeps $$sweep --run $(MODEL_RUN) > build/model/$$sweep.txt || status=1; \
	    cat build/model/$$sweep.txt; \
	done; exit $$status

# BLOCK BENCHES AT TYPICAL
blocks: deps $(addprefix build/blocks/,$(addsuffix /log.txt,$(BLOCK_BENCHES)))

build/blocks/%/log.txt: bench/%_tb.sp spice/*.spice
	mkdir -p $(dir $@)
	cd $(dir $@) && ngspice -b $(CURDIR)/$< > log.txt 2>&1
	grep -E '^[a-z_0-9]+ += ' $@ || true

clean:
	rm -rf build
