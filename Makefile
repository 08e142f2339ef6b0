PYTHON ?= python3
CONFIG := signoff/rastank.toml
BLOCK_BENCHES := $(patsubst bench/%_tb.sp,%,$(wildcard bench/*_tb.sp))

.PHONY: all deps check signoff test loop tuning blocks clean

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
	$(PYTHON) tools/plots.py build/signoff/rastank.sim.loop build/signoff/rastank.sim.vco doc/img

# BLOCK BENCHES AT TYPICAL
blocks: deps $(addprefix build/blocks/,$(addsuffix /log.txt,$(BLOCK_BENCHES)))

build/blocks/%/log.txt: bench/%_tb.sp spice/*.spice
	mkdir -p $(dir $@)
	cd $(dir $@) && ngspice -b $(CURDIR)/$< > log.txt 2>&1
	grep -E '^[a-z_0-9]+ += ' $@ || true

clean:
	rm -rf build
