# ==============================================================================
# datasheet.mk : transistor sweeps and plots for the datasheet
# ==============================================================================

DENSITY_DIR    := build/density_sweep
DENSITY_INPUTS := -0.8 -0.6 -0.4 -0.2 0.0 0.2 0.4 0.6 0.8
DENSITY_POINTS := $(foreach input,$(DENSITY_INPUTS),$(DENSITY_DIR)/xin_$(input).txt)

.PHONY: density-sweep density-points

# ------------------------------------------------------------------------------
# Density against DC input
# ------------------------------------------------------------------------------

# Nine modulator runs at tt on the extracted array, 10 to 20 CPU-minutes each.
# The sub-make keeps two of them going at most.
density-sweep: all
	$(MAKE) -j2 density-points
	$(PYTHON) scripts/plot_density_sweep.py $(DENSITY_POINTS) --out doc/density_sweep.png

density-points: $(DENSITY_POINTS)

# A point whose run or density fails is kept with its error, so that the plot
# marks it instead of dropping it.
$(DENSITY_DIR)/xin_%.txt:
	mkdir -p $(@D)
	$(SIGNOFF) sim signoff/kpath.toml modulator --corner tt --at xin=$* --samples 0 -j 1 \
	    --out $(DENSITY_DIR)/xin_$* > $(DENSITY_DIR)/xin_$*.log 2>&1; \
	echo "sim_status = $$?" > $@.part; \
	echo "xin = $*" >> $@.part; \
	folder=$$(ls -d $(DENSITY_DIR)/xin_$*/spec/modulator/*/ 2>/dev/null | head -n 1); \
	$(PYTHON) scripts/density.py "$${folder:-missing}" >> $@.part 2>&1; \
	echo "density_status = $$?" >> $@.part; \
	mv $@.part $@
