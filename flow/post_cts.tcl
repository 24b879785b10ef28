# ==============================================================================
# post_cts.tcl : one-stage clock for the sequencer, then timing repair
# ==============================================================================

# The H-tree that CTS builds for thirteen registers has a root and a leaf
# buffer ahead of the cloned clock inverters, 0.24 ns at the slow corner out of
# the 0.64 ns that the retiming window leaves. The tree is replaced by clock
# inverters straight from the port, at most eight registers each for the
# Liberty fanout limit.

set block      [ord::get_db_block]
set clock_port [$block findBTerm {in[0]}]
set clock_net  [$clock_port getNet]
set inverter   [[ord::get_db] findMaster sg13g2_inv_8]
set fanout     8

# ------------------------------------------------------------------------------
# Registers and the tree that drives them
# ------------------------------------------------------------------------------

proc driver_of { net } {
    foreach iterm [$net getITerms] {
        if { [$iterm isOutputSignal] } {
            return [$iterm getInst]
        }
    }
    return "NULL"
}

proc input_of { inst } {
    foreach iterm [$inst getITerms] {
        if { [$iterm isInputSignal] } {
            return $iterm
        }
    }
    error "[$inst getName] has no input"
}

set clock_pins {}
set tree {}
foreach inst [$block getInsts] {
    if { ![[$inst getMaster] isSequential] } {
        continue
    }
    set pin [$inst findITerm CLK]
    lappend clock_pins $pin
    set stage [driver_of [$pin getNet]]
    while { $stage != "NULL" && [lsearch -exact $tree $stage] < 0 } {
        if { ![regexp {^sg13g2_(buf|inv)_} [[$stage getMaster] getName]] } {
            error "clock of [$inst getName] passes [$stage getName], not a buffer"
        }
        lappend tree $stage
        set stage [driver_of [[input_of $stage] getNet]]
    }
}
if { [llength $clock_pins] == 0 } {
    error "no registers found on the clock"
}

# ------------------------------------------------------------------------------
# Tree removed
# ------------------------------------------------------------------------------

foreach inst $tree {
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if { [$iterm isOutputSignal] && $net != "NULL" } {
            foreach load [$net getITerms] {
                $load disconnect
            }
            odb::dbNet_destroy $net
        }
    }
    odb::dbInst_destroy $inst
}

# ------------------------------------------------------------------------------
# Clock inverters
# ------------------------------------------------------------------------------

# Registers are grouped in order of x, and each inverter sits at the mean
# position of its group.
set by_x [lsort -real -index 0 [lmap pin $clock_pins {
    list [lindex [[$pin getInst] getLocation] 0] $pin
}]]
set group 0
for { set first 0 } { $first < [llength $by_x] } { incr first $fanout } {
    set members [lrange $by_x $first [expr { $first + $fanout - 1 }]]
    set net  [odb::dbNet_create $block "clock_inverted_$group"]
    $net setSigType CLOCK
    set inst [odb::dbInst_create $block $inverter "clock_inverter_$group"]
    [$inst findITerm A] connect $clock_net
    [$inst findITerm Y] connect $net
    set x 0
    set y 0
    foreach member $members {
        set pin [lindex $member 1]
        $pin connect $net
        lassign [[$pin getInst] getLocation] px py
        set x [expr { $x + $px }]
        set y [expr { $y + $py }]
    }
    set count [llength $members]
    $inst setLocation [expr { $x / $count }] [expr { $y / $count }]
    $inst setPlacementStatus PLACED
    incr group
}
puts "clock tree replaced by $group inverters for [llength $clock_pins] registers"

detailed_placement

# ------------------------------------------------------------------------------
# Timing repair with the built clock
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(KPATH_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
