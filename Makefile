# ----------------------------------------------------------------------------
# Makefile   rodotra simulation, tests and recorded sweeps
# ----------------------------------------------------------------------------
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3

.PHONY: function layout picture test pending crossings

# ----------------------------------------------------------------------------
# Main job: the whole filter from power-up at typical
# ----------------------------------------------------------------------------
function:
	$(SIGNOFF) sim signoff/rodotra.toml function --corner tt

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout:
	$(PYTHON) layout/otra_core.py

picture: layout
	$(PYTHON) layout/otra_core_picture.py

# ----------------------------------------------------------------------------
# Tests, as CI runs them
# ----------------------------------------------------------------------------
test: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	if ls tests/test_*.py >/dev/null 2>&1; then \
	  $(PYTHON) -m pytest -q tests || status=1; \
	else \
	  echo "pytest: no Python tests in tests/ yet"; \
	fi; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Block checks at the crossings, recorded outside CI
# ----------------------------------------------------------------------------
# The first-cut block benches at the two corners that broke the plan. The
# figures land in runs/crossings.txt, which is committed with its date.
CROSSING_BENCHES := otra_bias otra_block buffer_follow switch_ron
CROSSING_CORNERS := ss_cold ff_hot

crossings:
	@mkdir -p runs
	@{ date -u '+run of %Y-%m-%d %H:%M UTC, schematics'; \
	  for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	      $(SIGNOFF) sim signoff/rodotra.toml $$bench --corner $$corner | grep "^$$bench" || echo "$$bench $$corner: failed"; \
	    done; \
	  done; } | tee runs/crossings.txt
