# ==============================================================================
# report.tcl : routed sequencer timed at the slow and fast corners
# ==============================================================================

set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

# ------------------------------------------------------------------------------
# Design and corners
# ------------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

source $::env(KPATH_FLOW)/kpath_sequencer.sdc
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded \
        -fields {slew cap} -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded \
        -fields {slew cap} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
    set setup($corner) [worst_slack -corner $corner -max]
    set hold($corner)  [worst_slack -corner $corner -min]
    puts [format "slack at %s: setup %.4f ns, hold %.4f ns" $corner $setup($corner) $hold($corner)]
}
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]
set failing [expr {[sta::endpoint_violation_count max] + [sta::endpoint_violation_count min]}]

puts [format "setup_slack_ns = %.4f" [expr {min($setup(slow), $setup(fast))}]]
puts [format "hold_slack_ns = %.4f" [expr {min($hold(slow), $hold(fast))}]]
puts [format "timing_failures = %d" $failing]
puts [format "electrical_violations = %d" $electrical]
puts [format "clock_period_ns = %.4f" [get_property [get_clocks clk] period]]
puts [format "derate_pct = %g" $derate_pct]
