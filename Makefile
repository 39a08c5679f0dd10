# =============================================================================
# Makefile           Kanrix build, benches and tests
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion compression match noise stability startup enable

.PHONY: all build gmid typical crossings unswitched sweep plots test pytest signoff pending clean

all: build

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
build: gmid

gmid: build/gmid/.done

build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py sweep
	touch $@

# -----------------------------------------------------------------------------
# Every bench at the typical corner
# -----------------------------------------------------------------------------
typical: build
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/kanrix.toml $$bench --corner tt || exit 1; \
	done

# -----------------------------------------------------------------------------
# Crossing corners, outside CI
# -----------------------------------------------------------------------------
CROSSINGS := ss_cold_rc_high ff_hot_low_rc_low ff_hot_low_rc_high tt_low_supply tt_high_supply
CROSSING_BENCHES := conversion compression match noise stability startup

crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		( for corner in $(CROSSINGS); do \
			$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner; \
		done > build/crossings/$$bench.log 2>&1 ) & \
	done; wait
	@grep -h "^row" build/crossings/*.log

# -----------------------------------------------------------------------------
# Front end with the switch removed, for the datasheet
# -----------------------------------------------------------------------------
CORNERS := tt ss_hot ss_cold ff_cold

unswitched: build
	rm -rf build/unswitched
	mkdir -p build/unswitched
	cp -r circuits benches scripts signoff build/unswitched/
	cd build/unswitched && patch -p1 < benches/variants/switch_removed.patch
	@for bench in conversion compression; do \
		( cd build/unswitched && for corner in $(CORNERS); do \
			$(SIGNOFF) sim signoff/kanrix.toml $$bench --corner $$corner; \
		done > $(CURDIR)/build/unswitched_$$bench.log 2>&1 ) & \
	done; wait
	@grep -h "^conversion\|^compression" build/unswitched_*.log

# -----------------------------------------------------------------------------
# Compression curves in both modes
# -----------------------------------------------------------------------------
sweep: build
	@mkdir -p build/sweep
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim benches/sweeps.toml sweep --corner $$corner; \
		result=build/signoff/kanrix-sweeps.sim.sweep/spec/sweep/$$corner/sweep.csv; \
		if [ -f $$result ]; then cp $$result build/sweep/$$corner.csv; \
		else echo "sweep: no curve at $$corner"; rm -f build/sweep/$$corner.csv; fi; \
	done

# -----------------------------------------------------------------------------
# Datasheet plots, from the sweep and one match run at tt
# -----------------------------------------------------------------------------
plots:
	$(SIGNOFF) sim signoff/kanrix.toml match --corner tt
	$(PYTHON) scripts/plots.py build/sweep build/signoff/kanrix.sim.match/spec/match/tt doc

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
