# ==============================================================================
# Makefile : build, demo and check of the kpath modulator
# ==============================================================================

SIGNOFF ?= signoff
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

# Benches and their post scripts call python3, which must be the project's own.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

ARRAY_PARTS := cells/kpath_comparator.spice cells/kpath_feedback_switch.spice \
               cells/kpath_unit.spice cells/kpath_array.spice

.PHONY: all demo check test signoff clean

all: $(VENV)/ready build/cells/kpath_array.spice sequencer

include mk/*.mk

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Array schematic
# ------------------------------------------------------------------------------
build/cells/kpath_array.spice: $(ARRAY_PARTS)
	mkdir -p $(@D)
	cat $^ > $@

# ------------------------------------------------------------------------------
# Demo
# ------------------------------------------------------------------------------
demo: all
	$(SIGNOFF) sim signoff/kpath.toml modulator --corner tt --at xin=0.25 --samples 0
	$(PYTHON) scripts/plot_bitstream.py build/signoff/kpath.sim.modulator/spec/modulator/tt_xin_0.25 build/demo/modulator_tt.png

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: all test signoff

clean:
	rm -rf build
