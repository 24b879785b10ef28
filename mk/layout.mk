# ==============================================================================
# layout.mk : array layout and its KLayout LVS
# ==============================================================================

PYTHON_EXE ?= /opt/eda/bin/python3
LVS_DECK   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
LVS_DIR    := build/klayout_lvs

.PHONY: klayout-lvs

all: build/gds/kpath_array.gds build/pex/kpath_array.spice
check: klayout-lvs

# The layout script prints the series resistance of every path through the
# venv's python3, which make puts first on PATH.
build/gds/kpath_array.gds doc/kpath_array.png &: layout/kpath_array.py layout/series_resistance.py | $(VENV)/ready
	$(PYTHON_EXE) layout/kpath_array.py build/gds/kpath_array.gds doc/kpath_array.png

# Extraction for the benches
# Magic's capacitance-only extraction with its parallel fingers merged, which
# both configurations name as the array's extracted netlist.
build/extracted/kpath_array.spice: build/gds/kpath_array.gds build/cells/kpath_array.spice layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml kpath_array

build/pex/kpath_array.spice: build/extracted/kpath_array.spice scripts/merge_fingers.py
	mkdir -p $(@D)
	python3 scripts/merge_fingers.py $< $@

# KLayout LVS
# The kit's reader takes an inline $ comment for more nets and an X line for
# a call of an undefined subcircuit, so its copy of the schematic loses the
# comments and names each transistor as an M element. run_lvs.py exits 0 on
# a mismatch too, so its log is read for the verdict.
klayout-lvs: build/gds/kpath_array.gds build/cells/kpath_array.spice
	rm -rf $(LVS_DIR)
	mkdir -p $(LVS_DIR)
	sed -E -e 's/ *\$$ .*//' \
	    -e 's/^x([a-z0-9_]+)(( +[a-z0-9_]+){4}) +(sg13_lv_[np]mos)/M\1\2 \4/' \
	    build/cells/kpath_array.spice > $(LVS_DIR)/kpath_array.cdl
	$(PYTHON_EXE) $(LVS_DECK) --layout=build/gds/kpath_array.gds \
	    --netlist=$(LVS_DIR)/kpath_array.cdl --topcell=kpath_array \
	    --run_dir=$(LVS_DIR) --run_mode=deep > $(LVS_DIR)/run.log 2>&1 || true
	grep -q "Congratulations! Netlists match." $(LVS_DIR)/run.log \
	    || { tail -20 $(LVS_DIR)/run.log; echo "klayout-lvs: netlists differ"; exit 1; }
