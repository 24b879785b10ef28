# ==============================================================================
# sequencer.mk : sequencer library for d_cosim and reset test
# ==============================================================================

SEQUENCER_RTL := rtl/kpath_sequencer.sv
SEQUENCER_DIR := build/verilator
SEQUENCER_SO  := $(SEQUENCER_DIR)/kpath_sequencer.so

.PHONY: sequencer sequencer-reset sequencer-clean

sequencer: $(SEQUENCER_SO)

# Verilator library
# vlnggen names its library after the first argument that ends in .v, so
# the source is linked under that name (Verilator still reads it as
# SystemVerilog). It also refuses to run beside a stale inputs.h, and builds
# in its own folder, which is removed first.
$(SEQUENCER_SO): $(SEQUENCER_RTL) mk/sequencer.mk
	rm -rf $(SEQUENCER_DIR)
	mkdir -p $(SEQUENCER_DIR)
	ln -s ../../$(SEQUENCER_RTL) $(SEQUENCER_DIR)/kpath_sequencer.v
	cd $(SEQUENCER_DIR) && ngspice vlnggen kpath_sequencer.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(SEQUENCER_DIR)/vlnggen.log; exit 1; }

# Icarus reset test
sequencer-reset:
	tests/sequencer/run_reset.sh

sequencer-clean:
	rm -rf $(SEQUENCER_DIR) build/sequencer
