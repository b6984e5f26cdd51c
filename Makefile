# ==============================================================================
# Makefile   Converter runs, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
VENV    := build/venv
VPYTHON := $(VENV)/bin/python
CONFIG  := signoff/converter.toml

.PHONY: all converter layout test unit signoff pending datasheet mismatch crossings jitter clean

all: converter

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: the converter at typical
# ------------------------------------------------------------------------------

# The three benches run side by side, one core each.
MAIN := build/signoff/converter.main

converter: $(VENV)/done layout
	signoff sim $(CONFIG) rate linearity model --corner tt --samples 0 -j 3 --out $(MAIN)
	$(VPYTHON) bench/plot_converter.py $(MAIN)/spec/rate/tt $(MAIN)/spec/linearity/tt doc/plots
	@sed -n 's/^code = \(.*\)/calibrated code at tt (model): \1/p; s/^gain_error_pct = \(.*\)/gain error at 1 uA after calibration at tt (model): \1 %/p' \
	  $(MAIN)/spec/model/tt/command.log
	@echo "plots: doc/plots/rate_vs_current.png and doc/plots/node_and_spike.png; runs: $(MAIN)/spec"

# ------------------------------------------------------------------------------
# Core layout: build/layout/core.gds and doc/plots/core_layout.png, then the
# reach of its substrate ties over every part of its N+ Activ (LU.b)
# ------------------------------------------------------------------------------

layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
	klayout -zz -r layout/latchup.py -rd gds=build/layout/core.gds

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit pending signoff

unit: $(VENV)/done
	$(VPYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# Datasheet tables and curves from the last sign-off run of the commit checked
# out, described by RUN (for example RUN="clean-clone CI run, make test,
# 2026-12-23"). Rows on signoff/pending that have no figure go in NOT_RUN
# (ROW,ROW). The table comes first because it refuses uncommitted changes.
datasheet: $(VENV)/done
	@test -n "$(RUN)" || { echo "describe the sign-off run: make datasheet RUN=..."; exit 1; }
	$(VPYTHON) bench/datasheet_table.py doc/datasheet_table.rst --run "$(RUN)" --not-run "$(NOT_RUN)" \
	  signoff/converter.toml signoff/core.toml
	$(VPYTHON) bench/step_table.py doc/trim_steps_table.rst --run "$(RUN)"
	$(VPYTHON) bench/plot_datasheet.py build/signoff/converter/spec doc/plots

# ------------------------------------------------------------------------------
# Longer runs outside CI, recorded in doc/
# ------------------------------------------------------------------------------

BLOCKS         := bench/blocks/blocks.toml
CORNERS        := tt slow fast
CROSSINGS      := ss_cold_low_wcs ss_hot_low ff_hot_low ss_cold_high ff_cold_high sf fs
CROSSING_BENCH := integrator threshold_divider comparator pulse_generator bias_mirror
CROSSING_RUN    = make crossings, $(shell date -u +%Y-%m-%d), one run of each block bench per corner (schematic)
MISMATCH_RUN    = make mismatch, $(shell date -u +%Y-%m-%d), 20 fixed-seed samples per corner (schematic)
JITTER_BENCH   := jitter_path jitter_comparator jitter_reset
JITTER_RUN      = make jitter, $(shell date -u +%Y-%m-%d), one run of each jitter bench per corner (schematic, .noise estimate)

# The commit is recorded before the first sample, so the table names the one
# the run started on. JOBS=N runs at most N samples at once (default: all cores).
mismatch: $(VENV)/done
	rm -rf build/mismatch
	mkdir -p build/mismatch
	$(VPYTHON) bench/mismatch.py --stamp build/mismatch/commit
	set -e; for bench in comparator_offset integrator; do \
	  for corner in $(CORNERS); do \
	    signoff sim $(BLOCKS) $$bench --corner $$corner --samples 20 $(if $(JOBS),-j $(JOBS)); \
	    mkdir -p build/mismatch/$$bench; \
	    cp -r build/signoff/blocks.sim.$$bench/spec/$$bench/$${corner}_sample_* build/mismatch/$$bench/; \
	  done; \
	done
	$(VPYTHON) bench/mismatch.py doc/mismatch_table.rst "$(MISMATCH_RUN)" build/mismatch/commit \
	  build/mismatch/comparator_offset:offset_mv \
	  build/mismatch/integrator:cnode_code0_ff,cnode_code1_ff,cnode_code2_ff,cnode_code4_ff,cnode_code8_ff,cnode_code16_ff,cnode_code31_ff

crossings:
	rm -rf build/crossings
	set -e; for bench in $(CROSSING_BENCH); do \
	  for corner in $(CROSSINGS); do \
	    mkdir -p build/crossings/$$bench; \
	    signoff sim $(BLOCKS) $$bench --corner $$corner | tee build/crossings/$$bench/$$corner.txt; \
	    cp build/signoff/blocks.sim.$$bench/spec/$$bench/$$corner/run.log build/crossings/$$bench/$$corner.log; \
	  done; \
	done
	$(PYTHON) bench/crossings.py doc/crossings_table.rst "$(CROSSING_RUN)" build/crossings

jitter:
	rm -rf build/jitter
	set -e; for bench in $(JITTER_BENCH); do \
	  for corner in $(CORNERS); do \
	    mkdir -p build/jitter/$$bench; \
	    signoff sim $(BLOCKS) $$bench --corner $$corner; \
	    cp build/signoff/blocks.sim.$$bench/spec/$$bench/$$corner/run.log build/jitter/$$bench/$$corner.log; \
	  done; \
	done
	$(PYTHON) bench/jitter.py doc/jitter_table.rst "$(JITTER_RUN)" build/jitter

clean:
	rm -rf build
