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

# ------------------------------------------------------------------------------
# Model curves
# ------------------------------------------------------------------------------

# The model bench at tt and at ss_cold, the worst corner, then its SNDR sweep
# (tt) and its spectrum at -6 dBFS (ss_cold), outside CI.
CURVES_DIR := build/curves

.PHONY: model-plots

model-plots: all
	for corner in tt ss_cold; do \
	  $(SIGNOFF) sim signoff/kpath.toml model --corner $$corner -j 1 \
	      --out $(CURVES_DIR)/run_$$corner > $(CURVES_DIR)_$$corner.log 2>&1 || exit 1; \
	  $(PYTHON) scripts/model_curves.py $(CURVES_DIR)/run_$$corner/spec/model/$$corner/command.log \
	      $(CURVES_DIR)/$$corner || exit 1; \
	done
	$(PYTHON) scripts/plot_sndr_sweep.py $(CURVES_DIR)/tt/sweep.txt --out doc/model_sndr_sweep.png \
	    --title "model, tt"
	$(PYTHON) scripts/plot_spectrum.py $(CURVES_DIR)/ss_cold/bits_m6dbfs.txt --fs 320e6 --band 2.5e6 \
	    --signal-bin $$(cat $(CURVES_DIR)/ss_cold/signal_bin.txt) --out doc/model_spectrum.png \
	    --title "model, ss_cold (worst corner), -6 dBFS"

# ------------------------------------------------------------------------------
# Tables of a clean-clone CI run
# ------------------------------------------------------------------------------

# The row table of the README and of doc/datasheet.rst section 4, and the
# README's CPU table, from a finished run. RUN is its commit and RUNS the
# run's build/signoff folder, which lies in the clone.
RUNS ?= build/signoff
RUN_TEXT = the clean-clone CI run of commit $(RUN) (bash .ci/run)
ROW_TABLES = $(PYTHON) scripts/datasheet_table.py --config signoff/kpath.toml --config signoff/array.toml \
	    --write README.md --write doc/datasheet.rst

.PHONY: tables tables-clear

tables: $(VENV)/ready
	@test -n "$(RUN)" || { echo "tables: give the run's commit, make tables RUN=COMMIT RUNS=FOLDER"; exit 1; }
	$(ROW_TABLES) --values $(RUNS)/kpath/spec/values.csv --values $(RUNS)/array/spec/values.csv \
	    --run "$(RUN_TEXT)"
	$(PYTHON) scripts/cpu_table.py $(RUNS)/kpath $(RUNS)/array --run "$(RUN_TEXT)" --write README.md

# The same row tables with every limit and no figure, for a commit whose
# clean-clone CI run has not been tabled.
tables-clear: $(VENV)/ready
	$(ROW_TABLES) --no-run
