# ==============================================================================
# kpath_sequencer.sdc : timing of the sequencer against the retiming window
# ==============================================================================

current_design kpath_sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 1.5625
set derate_pct 5

create_clock -name clk -period $clk_period [get_ports {in[0]}]
set_input_transition 0.05 [get_ports {in[0]}]

set_timing_derate -early -cell_delay [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late  -cell_delay [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -early -net_delay  [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late  -net_delay  [expr {1.0 + $derate_pct / 100.0}]

# ------------------------------------------------------------------------------
# Capture window of the phase generator
# ------------------------------------------------------------------------------

# Setup and hold of the retiming flip-flops at the phase generator's clock
# pin, the largest of retime_window over its corners (both at ss_cold). They
# include the 100 um route from the sequencer, whose 20 fF is most of the load
# below. The outputs launch on the falling edge and are captured on the next
# rising edge, so the setup becomes the maximum output delay and the hold,
# negated, the minimum.
set retime_setup 0.143
set retime_hold  0.301

set outputs [get_ports {out[*]}]
set_output_delay -clock clk -max $retime_setup          $outputs
set_output_delay -clock clk -min [expr {-$retime_hold}] $outputs
set_load 0.025 $outputs

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# The reset is released within 0.35 ns after a rising edge, away from the
# falling edge that the counter runs on. The modulator bench crosses mid-supply
# 0.31 ns after one.
set reset [get_ports {in[1]}]
set_input_delay -clock clk -max 0.35 $reset
set_input_delay -clock clk -min 0.0 $reset
set_driving_cell -lib_cell sg13g2_buf_4 $reset
