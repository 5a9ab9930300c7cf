# ============================================================================
# Makefile             build, bench and test the pwcdc macro
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all cells test pytest signoff pending sweep bench clean

all: cells

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
cells: cells/pwcdc_sources.spice

cells/pwcdc_sources.spice: cells/gen_sources.py
	$(PYTHON) $< > $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: cells pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff: cells
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Design work
# ----------------------------------------------------------------------------
sweep: cells
	signoff sim signoff/pwcdc.toml sweep --corner $(CORNER)

bench: cells
	signoff sim signoff/pwcdc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build .pytest_cache
