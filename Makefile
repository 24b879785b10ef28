# ==============================================================================
# Makefile : build, demo and check of the kpath modulator
# ==============================================================================

SIGNOFF ?= signoff
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

# Benches and their post scripts call python3, which must be the project's own.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CORES   ?= $(shell nproc)

ARRAY_PARTS := cells/kpath_comparator.spice cells/kpath_feedback_switch.spice \
               cells/kpath_unit.spice cells/kpath_array.spice

.PHONY: all demo check test signoff clean

all: $(VENV)/ready build/cells/kpath_array.spice sequencer

include mk/*.mk

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# pydsm builds from source against cblas.h (Debian's libopenblas-dev), which
# make installs where it is missing; without root or sudo it stops and says so.
HAS_CBLAS = test -f /usr/include/x86_64-linux-gnu/cblas.h -o -f /usr/include/cblas.h
SUDO  := $(if $(filter 0,$(shell id -u)),,sudo -n)

$(VENV)/ready: requirements.txt
	@$(HAS_CBLAS) || { \
	  echo "pydsm needs cblas.h: installing libopenblas-dev"; \
	  $(SUDO) apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive $(SUDO) apt-get install -y -qq libopenblas-dev \
	  || { echo "could not install libopenblas-dev; install it and run make again"; exit 1; }; }
	@$(HAS_CBLAS) || { echo "cblas.h still missing"; exit 1; }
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

# One configuration at a time, each with one job a core. signoff counts one
# core for each run, so two configurations side by side would run twice as
# many simulations as there are cores, and every run's CPU time grows with the
# load. Each log is printed whole once its run ends.
signoff: all
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run -j $(CORES) $$config"; \
	  $(SIGNOFF) run -j $(CORES) $$config > build/logs/signoff.$$name.log 2>&1 || status=1; \
	  cat build/logs/signoff.$$name.log; \
	done; exit $$status

check: all test signoff

clean:
	rm -rf build
