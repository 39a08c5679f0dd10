# =============================================================================
# Makefile           Kanrix build, benches and tests
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion compression match noise startup enable

.PHONY: all build gmid typical test pytest signoff pending clean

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
