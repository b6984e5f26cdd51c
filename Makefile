# ==============================================================================
# Makefile   Converter runs, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
VENV    := build/venv
VPYTHON := $(VENV)/bin/python
CONFIG  := signoff/converter.toml

.PHONY: all converter layout test unit signoff pending clean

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

converter: $(VENV)/done
	signoff sim $(CONFIG) rate --corner tt
	signoff sim $(CONFIG) linearity --corner tt
	$(VPYTHON) bench/plot_converter.py build/signoff/converter.sim.rate/spec/rate/tt build/signoff/converter.sim.linearity/spec/linearity/tt doc/plots

# ------------------------------------------------------------------------------
# Core layout: build/layout/core.gds and doc/plots/core_layout.png
# ------------------------------------------------------------------------------

layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit pending signoff

unit: $(VENV)/done
	$(VPYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
