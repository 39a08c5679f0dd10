# =============================================================================
# Makefile           Kanrix build, benches and tests
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion compression match noise stability startup enable headroom mode wake iq_model model passband wake_mc

.PHONY: all build gmid layout layout_plots typical steps crossings unswitched sweep sweep_removed if_response low_power model_check plots wake_plot test pytest signoff pending iq_check clean

all: build

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
build: gmid layout

gmid: build/gmid/.done

build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py sweep
	touch $@

# Each drawn block's GDS and LEF come from its layout script, with the kit's
# device cells that Magic's generators write under build/devices.
BLOCKS := $(basename $(notdir $(filter-out layout/kit.py layout/mixer.py,$(wildcard layout/*.py))))

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py layout/mixer.py
	$(PYTHON) layout/$*.py build/gds/$*.gds

# lna.py and highpass.py take pieces of core.py
build/gds/lna.gds build/gds/highpass.gds: layout/core.py

# -----------------------------------------------------------------------------
# Every bench at the typical corner
# -----------------------------------------------------------------------------
typical: build
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/kanrix.toml $$bench --corner tt || exit 1; \
	done

# -----------------------------------------------------------------------------
# Transient steps against 10 ps runs, outside CI
# -----------------------------------------------------------------------------
# A copy of the project has every transient of the CI benches set to 10 ps,
# and each bench runs at tt in both. The two figure lines of each bench are
# printed one above the other.
STEP_BENCHES := conversion compression enable mode model
STEPS := build/steps

steps: build
	rm -rf $(STEPS)
	mkdir -p $(STEPS)/fine/build
	cp -r circuits benches scripts model signoff $(STEPS)/fine/
	cp -r build/gds $(STEPS)/fine/build/
	sed -i -E 's/^( *tran) [0-9.]+p ([^ ]+ [^ ]+) [0-9.]+p/\1 10p \2 10p/' \
		$(STEPS)/fine/benches/*.sp $(STEPS)/fine/model/decks.py
	@for bench in $(STEP_BENCHES); do \
		( $(SIGNOFF) sim signoff/kanrix.toml $$bench --corner tt --out $(STEPS)/chosen/$$bench \
			> $(STEPS)/chosen_$$bench.log 2>&1 ) & \
		( cd $(STEPS)/fine && $(SIGNOFF) sim signoff/kanrix.toml $$bench --corner tt \
			--out build/signoff/$$bench > $(CURDIR)/$(STEPS)/fine_$$bench.log 2>&1 ) & \
	done; wait
	@for bench in $(STEP_BENCHES); do \
		grep -h "^$$bench tt:" $(STEPS)/chosen_$$bench.log | sed 's/^/chosen /'; \
		grep -h "^$$bench tt:" $(STEPS)/fine_$$bench.log | sed 's/^/10 ps   /'; \
	done

# -----------------------------------------------------------------------------
# Crossing corners, outside CI
# -----------------------------------------------------------------------------
CROSSINGS := ss_cold_rc_high ff_hot_low_rc_low ff_hot_low_rc_high tt_low_supply tt_high_supply
CROSSING_BENCHES := conversion compression match noise stability startup headroom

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
# The variant has no layout, so both it and the switched front end beside it
# are simulated from the schematic.
CORNERS := tt ss_hot ss_cold ff_cold

unswitched: build
	rm -rf build/unswitched
	mkdir -p build/unswitched/removed build/unswitched/switched
	cp -r circuits benches scripts signoff build/unswitched/removed/
	cp -r circuits benches scripts signoff build/unswitched/switched/
	cd build/unswitched/removed && patch -p1 < benches/variants/switch_removed.patch
	@for variant in removed switched; do \
		for bench in conversion compression; do \
			( cd build/unswitched/$$variant && \
			$(SIGNOFF) sim signoff/kanrix.toml $$bench --schematic \
			> $(CURDIR)/build/unswitched/$${variant}_$$bench.log 2>&1 ) & \
		done; \
	done; wait
	@grep -H "^conversion\|^compression" build/unswitched/*.log

# -----------------------------------------------------------------------------
# Compression curves in the three gain modes
# -----------------------------------------------------------------------------
# The corners run side by side in one call, and a corner that gives no curve
# is reported and leaves no file.
sweep: build
	@mkdir -p build/sweep
	-$(SIGNOFF) sim benches/sweeps.toml sweep
	@for corner in $(CORNERS); do \
		result=build/signoff/kanrix-sweeps.sim.sweep/spec/sweep/$$corner/sweep.csv; \
		if [ -f $$result ]; then cp $$result build/sweep/$$corner.csv; \
		else echo "sweep: no curve at $$corner"; rm -f build/sweep/$$corner.csv; fi; \
	done

# The variant has no layout, so this curve is the schematic, unlike the
# extracted curves of the target sweep.
SWEEP_REMOVED := build/unswitched/sweep_removed

sweep_removed:
	rm -rf $(SWEEP_REMOVED)
	mkdir -p $(SWEEP_REMOVED) build/sweep
	cp -r circuits benches scripts signoff $(SWEEP_REMOVED)/
	cd $(SWEEP_REMOVED) && patch -p1 < benches/variants/switch_removed.patch
	cd $(SWEEP_REMOVED) && $(SIGNOFF) sim benches/sweeps.toml sweep --corner tt --schematic
	cp $(SWEEP_REMOVED)/build/signoff/kanrix-sweeps.sim.sweep/spec/sweep/tt/sweep.csv build/sweep/removed_tt.csv

# -----------------------------------------------------------------------------
# Conversion gain against IF frequency, outside CI
# -----------------------------------------------------------------------------
if_response: layout
	@mkdir -p build/if_response
	$(SIGNOFF) sim benches/sweeps.toml if_response --corner tt
	cp build/signoff/kanrix-sweeps.sim.if_response/spec/if_response/tt/if_response.csv build/if_response/tt.csv

# -----------------------------------------------------------------------------
# Low-power operating points, outside CI
# -----------------------------------------------------------------------------
# The four corners run side by side in one call. Each corner's figures are
# kept in build/low_power/CORNER.txt, and a corner whose fit failed is reported.
LOW_POWER := build/low_power

low_power: build
	rm -rf $(LOW_POWER)
	mkdir -p $(LOW_POWER)
	-$(SIGNOFF) sim benches/low_power.toml low_power -j 2 > $(LOW_POWER)/run.log 2>&1
	@for corner in $(CORNERS); do \
		result=build/signoff/kanrix-low-power.sim.low_power/spec/low_power/$$corner/post.log; \
		if [ -s $$result ] && ! grep -q "^fit:" $$result; then cp $$result $(LOW_POWER)/$$corner.txt; \
		else echo "low_power: no figures at $$corner"; fi; \
	done
	@grep -h "^low_power " $(LOW_POWER)/run.log || echo "low_power: no figures"

# -----------------------------------------------------------------------------
# Model against the transistor sweeps, outside CI
# -----------------------------------------------------------------------------
# Needs the curves of the targets sweep and if_response. The model bench runs
# at every corner, and its curves go to build/model for the plots.
model_check: build
	-$(SIGNOFF) sim signoff/kanrix.toml model
	$(PYTHON) scripts/model_check.py build/signoff/kanrix.sim.model/spec/model build/sweep build/if_response build/model

# -----------------------------------------------------------------------------
# Datasheet plots, from the sweeps, the model, one match run and the drawn blocks
# -----------------------------------------------------------------------------
# The model's curves come from the target model_check.
plots: layout_plots
	$(SIGNOFF) sim signoff/kanrix.toml match --corner tt
	$(PYTHON) scripts/plots.py build/sweep build/if_response build/model \
		build/signoff/kanrix.sim.match/spec/match/tt doc

layout_plots: layout
	$(PYTHON) scripts/plots.py layout $(BLOCKS:%=build/gds/%.gds) doc

# -----------------------------------------------------------------------------
# IF pins after enable, with and without the settle window
# -----------------------------------------------------------------------------
# The second run holds the window closed with the settle_removed patch in a
# copy, which the product never carries.
WAKE_PLOT := build/wake_plot

wake_plot: layout
	rm -rf $(WAKE_PLOT)
	mkdir -p $(WAKE_PLOT)/held/build
	cp -r circuits benches scripts signoff tests $(WAKE_PLOT)/held/
	cp -r build/gds $(WAKE_PLOT)/held/build/
	cd $(WAKE_PLOT)/held && patch -p1 < tests/faults/settle_removed.patch
	$(SIGNOFF) sim signoff/kanrix.toml wake --corner tt --out $(WAKE_PLOT)/window
	-cd $(WAKE_PLOT)/held && $(SIGNOFF) sim signoff/kanrix.toml wake --corner tt --out run
	$(PYTHON) scripts/plots.py wake $(WAKE_PLOT)/window/spec/wake/tt/wake_pins.txt \
		$(WAKE_PLOT)/held/run/spec/wake/tt/wake_pins.txt doc/wake.png

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The whole front end takes most of the time, so it runs beside the drawn
# blocks' own configurations, and its report is printed when it ends.
SIGNOFF_LOGS := build/signoff_logs

signoff:
	@mkdir -p $(SIGNOFF_LOGS)
	@( $(SIGNOFF) run signoff/kanrix.toml > $(SIGNOFF_LOGS)/kanrix.log 2>&1; \
		echo $$? > $(SIGNOFF_LOGS)/kanrix.status ) & \
	status=0; \
	for config in $(filter-out signoff/kanrix.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	wait; \
	echo "== signoff run signoff/kanrix.toml"; \
	cat $(SIGNOFF_LOGS)/kanrix.log; \
	test "$$(cat $(SIGNOFF_LOGS)/kanrix.status)" = 0 && test $$status = 0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# I/Q model spread against transient mismatch runs, outside CI
# -----------------------------------------------------------------------------
IQ_CHECK := build/iq_check

# A row that fails still leaves its samples, so the comparison goes on, and
# iq_check.py fails on any sample that printed no figure.
iq_check: build
	rm -rf $(IQ_CHECK)
	-$(SIGNOFF) sim signoff/kanrix.toml iq_model --corner tt --samples 40 -j 2 --out $(IQ_CHECK)/iq_model
	-$(SIGNOFF) sim signoff/kanrix.toml conversion --corner tt --samples 20 -j 2 --out $(IQ_CHECK)/conversion
	$(PYTHON) scripts/iq_check.py $(IQ_CHECK)/iq_model/spec/iq_model $(IQ_CHECK)/conversion/spec/conversion

clean:
	rm -rf build
