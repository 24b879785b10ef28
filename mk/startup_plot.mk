# ==============================================================================
# startup_plot.mk : modulator start-up plot for the README
# ==============================================================================

STARTUP_RUN := build/signoff/kpath.sim.modulator/spec/modulator/ss_cold_xin_0.0

.PHONY: startup-plot

startup-plot: all
	$(SIGNOFF) sim signoff/kpath.toml modulator --corner ss_cold --at xin=0.0 --samples 0
	$(PYTHON) scripts/plot_startup.py $(STARTUP_RUN) doc/modulator_startup.png
