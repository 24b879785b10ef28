# ==============================================================================
# corners.mk : corner crossings and mismatch runs, outside CI
# ==============================================================================

CROSSINGS_CONFIG  := corners/crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_CORNERS := slow_cold,fast_hot_low,ss_rc_fast_cold,ss_rc_fast_hot,ff_rc_slow_cold,ff_rc_slow_hot
CROSSINGS_SKEWED  := sf,fs
CROSSINGS_BENCHES := integrator1_dc integrator2_dc integrator1_loop integrator2_loop \
                     array_decision phase_generator retime_window

MISMATCH_CONFIG   := corners/mismatch.toml
MISMATCH_DIR      := build/mismatch
MISMATCH_SAMPLES  ?= 30

.PHONY: crossings crossings-modulator mismatch

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# One signoff run per bench, its corners one after the other, so that make -j2
# keeps two simulations going at most.
crossings: $(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_DIR)/$(bench).log) \
           $(CROSSINGS_DIR)/integrator1_dc.skewed.log $(CROSSINGS_DIR)/integrator2_dc.skewed.log
	$(PYTHON) scripts/corner_figures.py crossings $(CROSSINGS_DIR)

$(CROSSINGS_DIR)/%.skewed.log: all
	mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $* --corner $(CROSSINGS_SKEWED) --samples 0 -j 1 \
	    --out $(CROSSINGS_DIR)/$*.skewed > $@.part 2>&1; mv $@.part $@

$(CROSSINGS_DIR)/%.log: all
	mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $* --corner $(CROSSINGS_CORNERS) --samples 0 -j 1 \
	    --out $(CROSSINGS_DIR)/$* > $@.part 2>&1; mv $@.part $@

# Fast RC with slow comparators, the hardest case for the continuous-time loop.
# It takes 10 to 30 CPU-minutes for each input.
crossings-modulator: all
	mkdir -p $(CROSSINGS_DIR)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) modulator --corner ss_rc_fast_cold --at xin=0,0.5 \
	    --samples 0 -j 1 --out $(CROSSINGS_DIR)/modulator > $(CROSSINGS_DIR)/modulator.log 2>&1; exit 0
	$(PYTHON) scripts/corner_figures.py crossings $(CROSSINGS_DIR)

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# Each bench runs its samples at tt and ss_cold in its own folder, the two
# benches side by side with MISMATCH_JOBS simulations each. The table is
# printed even when a sigma misses its budget, and make then fails with
# signoff's status.
MISMATCH_BENCHES := window_mismatch array_offset
MISMATCH_JOBS    ?= 1

mismatch: all
	mkdir -p $(MISMATCH_DIR)
	status=0; pids=""; \
	for bench in $(MISMATCH_BENCHES); do \
	  $(SIGNOFF) sim $(MISMATCH_CONFIG) $$bench --corner tt,ss_cold \
	      --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_DIR)/$$bench \
	      > $(MISMATCH_DIR)/$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach bench,$(MISMATCH_BENCHES),$(MISMATCH_DIR)/$(bench).log); \
	$(PYTHON) scripts/corner_figures.py mismatch $(foreach bench,$(MISMATCH_BENCHES),$(MISMATCH_DIR)/$(bench)) \
	    | tee $(MISMATCH_DIR).txt; \
	test -s $(MISMATCH_DIR).txt && exit $$status
