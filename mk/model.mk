# ==============================================================================
# model.mk : real-number model executable and its ideal-loop run
# ==============================================================================

MODEL_DIR     := build/model
MODEL_SOURCES := model/kpath_modulator_tb.sv model/kpath_modulator.sv rtl/kpath_sequencer.sv
MODEL_EXE     := $(MODEL_DIR)/verilator/Vkpath_modulator_tb

.PHONY: model model-ideal

all: model

model: $(MODEL_EXE)

# Verilator runs the model about 300 times faster than Icarus. Its C++ is
# built with plain -O2 and no -march=native, so the executable suits any host.
$(MODEL_EXE): $(MODEL_SOURCES) mk/model.mk
	rm -rf $(MODEL_DIR)/verilator
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing -O3 -Wno-fatal --top-module kpath_modulator_tb \
	    -Mdir $(MODEL_DIR)/verilator -CFLAGS -O2 $(MODEL_SOURCES) \
	    > $(MODEL_DIR)/verilator.log 2>&1 || { cat $(MODEL_DIR)/verilator.log; exit 1; }
	test -x $@

# ideal blocks at -6 dBFS, 2^14 bits, against the Python loop
model-ideal: $(MODEL_EXE) $(VENV)/ready
	$(PYTHON) scripts/model_run.py ideal --executable $(MODEL_EXE) --folder $(MODEL_DIR)/ideal
