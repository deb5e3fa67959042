# ----------------------------------------------------------------------------
# Makefile   rodotra simulation, tests and recorded sweeps
# ----------------------------------------------------------------------------
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3

.PHONY: function packages layout mode-logic picture floorplan curves test pending crossings tester model hd3-check code-table offset-seeds

# ----------------------------------------------------------------------------
# Main job: the whole filter from power-up at typical
# ----------------------------------------------------------------------------
# The benches simulate the OTRA core extracted from its layout, so every
# target that simulates builds the layout first.
function: layout
	$(SIGNOFF) sim signoff/rodotra.toml function --corner tt

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# The layout script, the tests, the model and the curves import these. A
# fresh machine gets them from the package index on first use.
PACKAGES := pytest numpy matplotlib klayout

packages:
	@$(PYTHON) -c "import pytest, numpy, matplotlib, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# The model's bench at typical: block runs, fitted parameters in
# build/model/spec/model/tt/model_parameters.json, and the filter beside it.
model: layout
	$(SIGNOFF) sim signoff/rodotra.toml model --corner tt --out build/model

# The model's HD3 against a transient of the whole filter, at the
# specification's 400 mVpp and at half of it, at typical and at ss_cold,
# where the model's HD3 is worst. The figures, or the failure, land in
# runs/hd3_check.txt, which is committed.
HD3_DIR     := build/hd3_check
HD3_CORNERS := tt ss_cold

hd3-check: layout
	@rm -rf $(HD3_DIR) && mkdir -p $(HD3_DIR)
	@commit=$$(git describe --always --dirty); status=0; \
	for corner in $(HD3_CORNERS); do \
	  $(SIGNOFF) sim runs/hd3_check.toml hd3_check --corner $$corner -j 1 --out $(HD3_DIR)/$$corner \
	    > $(HD3_DIR)/$$corner.log 2>&1; echo "exit $$?" >> $(HD3_DIR)/$$corner.log; \
	  tail -n 1 $(HD3_DIR)/$$corner.log | grep -qx 'exit 0' || status=1; \
	done; \
	{ date -u "+run of %Y-%m-%d %H:%M UTC, commit $$commit, every analog block extracted from its layout"; \
	  echo "signoff sim runs/hd3_check.toml hd3_check at each corner"; \
	  echo "transient: 14 periods of 200 kHz from the operating point, HD3 by FFT over the last 10,"; \
	  echo "reltol 1e-5, 1024 points a period; model: harmonic balance at the same corner"; \
	  for corner in $(HD3_CORNERS); do \
	    echo; echo "---- $$corner"; grep -v '^Not a sign-off' $(HD3_DIR)/$$corner.log; \
	  done; } > runs/hd3_check.txt; \
	cat runs/hd3_check.txt; exit $$status

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# One klayout.db script a drawn block, each writing build/gds/BLOCK.gds
LAYOUTS := otra_core otra_comp out_buffer otra_gate test_switch bias_ref test_source rc_network

layout: packages
	@for block in $(LAYOUTS); do $(PYTHON) layout/$$block.py || exit 1; done

# the mode logic through the OpenROAD flow; signoff compares its netlist,
# build/flow/mode_logic.sp, with the committed circuit/mode_logic.sp
mode-logic: packages
	$(PYTHON) flow/run_flow.py

# doc/BLOCK_layout.png of each drawn block
picture: layout
	$(PYTHON) layout/picture.py $(LAYOUTS)

# block placement, its picture and the wire loads between blocks
floorplan: layout
	$(PYTHON) doc/floorplan.py

# datasheet curves, from ac, step and noise runs at the corners
curves: layout
	$(PYTHON) doc/plot_curves.py

# ----------------------------------------------------------------------------
# Tests, as CI runs them
# ----------------------------------------------------------------------------
test: layout mode-logic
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
# Production test procedure on one simulated part at typical
# ----------------------------------------------------------------------------
TESTER_DIR := build/tester

tester: layout
	$(SIGNOFF) sim runs/tester.toml tester_readings --corner tt --out $(TESTER_DIR)/sim
	@rm -f $(TESTER_DIR)/readings_tt.txt
	$(PYTHON) tester/bench_readings.py $(TESTER_DIR)/sim/spec/tester_readings/tt/run.log \
	  > $(TESTER_DIR)/readings_tt.part
	@mv $(TESTER_DIR)/readings_tt.part $(TESTER_DIR)/readings_tt.txt
	@cat $(TESTER_DIR)/readings_tt.txt
	$(PYTHON) tester/rodotra_test.py $(TESTER_DIR)/readings_tt.txt

# ----------------------------------------------------------------------------
# Cutoff per code at the five corners, recorded for the datasheet
# ----------------------------------------------------------------------------
# The trim bench at every corner; its per-code table and its figures land in
# runs/code_table.txt, which is committed.
CODE_DIR     := build/code_table
CODE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

code-table: layout
	@rm -rf $(CODE_DIR) && mkdir -p $(CODE_DIR)
	@commit=$$(git describe --always --dirty); status=0; \
	$(SIGNOFF) sim signoff/rodotra.toml trim -j 3 --out $(CODE_DIR)/sim > $(CODE_DIR)/trim.log 2>&1 || status=1; \
	{ date -u "+run of %Y-%m-%d %H:%M UTC, commit $$commit, every analog block extracted from its layout"; \
	  echo "signoff sim signoff/rodotra.toml trim at the five corners"; \
	  for corner in $(CODE_CORNERS); do \
	    echo; echo "---- $$corner"; \
	    cat $(CODE_DIR)/sim/spec/trim/$$corner/command.log 2>/dev/null || echo "no table: the run failed"; \
	  done; \
	  echo; grep '^row ' $(CODE_DIR)/trim.log; } > runs/code_table.txt; \
	cat runs/code_table.txt; exit $$status

# ----------------------------------------------------------------------------
# OTRA offset with two seeds at typical, recorded outside CI
# ----------------------------------------------------------------------------
# The offset bench's 40 mismatch samples at tt with two seeds, and the
# extracted wiring of the core's paired nets from the same run, land in
# runs/otra_offset.txt, which is committed.
OFFSET_DIR   := build/offset_seeds
OFFSET_SEEDS := 0 2

offset-seeds: layout
	@rm -rf $(OFFSET_DIR) && mkdir -p $(OFFSET_DIR)
	@commit=$$(git describe --always --dirty); status=0; \
	for seed in $(OFFSET_SEEDS); do \
	  $(SIGNOFF) sim signoff/rodotra.toml offset --corner tt --seed $$seed -j 3 --out $(OFFSET_DIR)/seed$$seed \
	    > $(OFFSET_DIR)/seed$$seed.log 2>&1 || status=1; \
	done; \
	{ date -u "+run of %Y-%m-%d %H:%M UTC, commit $$commit, every analog block extracted from its layout"; \
	  echo "signoff sim signoff/rodotra.toml offset --corner tt --seed N, 40 mismatch samples"; \
	  for seed in $(OFFSET_SEEDS); do \
	    echo; echo "---- seed $$seed"; grep -v '^Not a sign-off' $(OFFSET_DIR)/seed$$seed.log; \
	  done; \
	  echo; echo "---- extracted wiring of the paired nets (runs/paired_wiring.py)"; \
	  $(PYTHON) runs/paired_wiring.py $(OFFSET_DIR)/seed$(firstword $(OFFSET_SEEDS))/netlists/otra_core.spice 2>&1 || status=1; \
	} > runs/otra_offset.txt; \
	cat runs/otra_offset.txt; exit $$status

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges, recorded outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench and the filter's loop and ac benches at the
# corners that the five CI corners miss, plus ss_cold. A bench named NAME-codes
# runs NAME at the lowest and highest FC code. Every run has its own --out
# folder, so the runs can share the machine. The figures, the rows and every
# crash land in runs/crossings.txt, which is committed.
CROSSING_CONFIG  := runs/crossings.toml
CROSSING_BENCHES := otra_bias otra_block buffer_follow buffer_loop source_loop \
                    bias_block switch_ron logic_leak loop ac loop-codes ac-codes \
                    bandpass trim
CROSSING_CORNERS := ss_cold ff_hot_low_vdd ss_low_rc ff_high_rc
CROSSING_JOBS    ?= 3
CROSSING_DIR     := build/crossings
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),\
                      $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_DIR)/$(bench)@$(corner).log))
FIGURE_LINE      := ^[^ :]+ [^ :]+( [^ :]+)?: [A-Za-z0-9_]+=[^ ,]+(, [A-Za-z0-9_]+=[^ ,]+)*( and [0-9]+ more)?$$

crossings: layout
	@rm -rf $(CROSSING_DIR) && mkdir -p $(CROSSING_DIR)
	@commit=$$(git describe --always --dirty); \
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) $(CROSSING_RUNS); \
	{ date -u "+run of %Y-%m-%d %H:%M UTC, commit $$commit, every analog block extracted from its layout"; \
	  echo "configuration $(CROSSING_CONFIG), signoff sim of each bench at each corner"; \
	  for corner in $(CROSSING_CORNERS); do \
	    echo; echo "---- $$corner"; \
	    for bench in $(CROSSING_BENCHES); do \
	      log=$(CROSSING_DIR)/$$bench@$$corner.log; \
	      if grep -Eq '$(FIGURE_LINE)' $$log; then \
	        grep -E '$(FIGURE_LINE)' $$log; \
	        grep '^row ' $$log | sed 's/^/    /'; \
	      else \
	        echo "$$bench $$corner: crashed ($$(tail -n 1 $$log))"; \
	        grep -v '^exit ' $$log | sed 's/^/    /'; \
	      fi; \
	    done; \
	  done; } > runs/crossings.txt
	@cat runs/crossings.txt

$(CROSSING_DIR)/%.log:
	@bench=$$(echo $* | cut -d@ -f1); corner=$$(echo $* | cut -d@ -f2); \
	case $$bench in *-codes) bench=$${bench%-codes}; codes="--at fc_code=0,15";; *) codes="";; esac; \
	$(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $$corner -j 1 $$codes --out $(CROSSING_DIR)/$* \
	  > $@.part 2>&1; \
	echo "exit $$?" >> $@.part; \
	grep -v '^Not a sign-off' $@.part > $@; rm -f $@.part; \
	echo "$$bench $$corner done"
