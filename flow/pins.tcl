# ==============================================================================
# pins.tcl : sequencer pins on the phase generator's side
# ==============================================================================

# Every pin sits on the edge that faces the phase generator, clock and reset
# first, so the counter and its output buffers are placed next to them.
set_io_pin_constraint -group -order -region left:50-90 -pin_names {
    in[0] in[1] out[0] out[1] out[2] out[3] out[4] out[5] out[6] out[7] out[8]
}
