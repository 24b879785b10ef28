# ==============================================================================
# config.mk : ORFS settings for the sequencer
# ==============================================================================

export KPATH_FLOW    := $(abspath $(dir $(DESIGN_CONFIG)))
export KPATH_ROOT    := $(abspath $(KPATH_FLOW)/..)

export DESIGN_NAME   = kpath_sequencer
export PLATFORM      = ihp-sg13g2

export VERILOG_FILES = $(KPATH_ROOT)/rtl/kpath_sequencer.sv
export SDC_FILE      = $(KPATH_FLOW)/kpath_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.15

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The kit's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA       = 0 0 140 140
export CORE_AREA      = 20 20 120 120
export PLACE_DENSITY  = 0.60
export IO_CONSTRAINTS = $(KPATH_FLOW)/pins.tcl

# The platform's tracks miss the cells' grid. These pitches route in a third of
# the time.
export MAKE_TRACKS   = $(KPATH_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(KPATH_FLOW)/fastroute.tcl

# Decap cells are kept out of the fill, as signoff's notes on this platform
# advise.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# Outputs are buffered by timing repair only where it helps, because a port
# buffer behind a loaded counter bit costs about 0.1 ns of the window.
export BUFFER_PORTS_ARGS = -inputs

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree is replaced after CTS, and timing is repaired with the new clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KPATH_FLOW)/post_cts.tcl
export KPATH_SDC              = $(KPATH_FLOW)/kpath_sequencer.sdc

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 1
