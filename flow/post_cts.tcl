# ==============================================================================
# post_cts.tcl : one-stage clock and reset for the sequencer, timing repair
# ==============================================================================

# For thirteen registers, CTS builds a root and a leaf buffer ahead of the
# cloned clock inverters, 0.24 ns at the slow corner of the 0.64 ns that the
# retiming window leaves after the falling edge. Repair chains two buffers on
# the reset, which left its recovery check at the falling edge about 1 ps.
# Each net is therefore driven straight from its port by one cell per eight
# registers (the Liberty fanout limit), of the polarity of the removed tree.

proc driver_of { net } {
    foreach iterm [$net getITerms] {
        if { [$iterm isOutputSignal] } {
            return [$iterm getInst]
        }
    }
    return "NULL"
}

proc output_of { inst } {
    foreach iterm [$inst getITerms] {
        if { [$iterm isOutputSignal] } {
            return $iterm
        }
    }
    error "[$inst getName] has no output"
}

proc input_of { inst } {
    foreach iterm [$inst getITerms] {
        if { [$iterm isInputSignal] } {
            return $iterm
        }
    }
    error "[$inst getName] has no input"
}

# ------------------------------------------------------------------------------
# Port to register pins in one stage
# ------------------------------------------------------------------------------

# The flow sources this file inside a procedure, so nothing here is global.
proc drive_from_port { port pin_name prefix { fanout 8 } } {
    set block    [ord::get_db_block]
    set port_net [[$block findBTerm $port] getNet]

    # registers and the buffers and inverters between them and the port
    set pins   {}
    set tree   {}
    set parity {}
    foreach inst [$block getInsts] {
        if { ![[$inst getMaster] isSequential] } {
            continue
        }
        set pin [$inst findITerm $pin_name]
        set net [$pin getNet]
        set inversions 0
        while { $net != $port_net } {
            set stage [driver_of $net]
            if { $stage == "NULL" } {
                error "$pin_name of [$inst getName] is not driven from $port"
            }
            set master [[$stage getMaster] getName]
            if { ![regexp {^sg13g2_(buf|inv)_} $master] } {
                error "$pin_name of [$inst getName] passes $master, not a buffer"
            }
            if { [string match sg13g2_inv_* $master] } {
                incr inversions
            }
            if { [lsearch -exact $tree $stage] < 0 } {
                lappend tree $stage
            }
            set net [[input_of $stage] getNet]
        }
        lappend pins $pin
        lappend parity [expr { $inversions % 2 }]
    }
    if { [llength $pins] == 0 } {
        error "no register pin $pin_name on $port"
    }
    if { [llength [lsort -unique $parity]] != 1 } {
        error "$port reaches its registers with both polarities"
    }
    set cell [expr { [lindex $parity 0] ? "sg13g2_inv_8" : "sg13g2_buf_8" }]

    # Tree removed, once it is known to drive nothing else. CTS hangs dummy
    # loads (cells whose output is left open) on its leaves, and they go too.
    set dummies {}
    foreach inst $tree {
        foreach load [[[output_of $inst] getNet] getITerms] {
            if { ![$load isInputSignal] || [lsearch -exact $pins $load] >= 0
                 || [lsearch -exact $tree [$load getInst]] >= 0 } {
                continue
            }
            set other [$load getInst]
            if { [[output_of $other] getNet] != "NULL" } {
                error "[$inst getName] on $port also drives [$other getName]"
            }
            lappend dummies $other
        }
    }
    foreach inst $dummies {
        odb::dbInst_destroy $inst
    }
    foreach inst $tree {
        set net [[output_of $inst] getNet]
        foreach load [$net getITerms] {
            $load disconnect
        }
        odb::dbInst_destroy $inst
        odb::dbNet_destroy $net
    }

    # one cell per group of registers, in order of x, at the group's mean
    set master [[ord::get_db] findMaster $cell]
    set by_x [lsort -real -index 0 [lmap pin $pins {
        list [lindex [[$pin getInst] getLocation] 0] $pin
    }]]
    set group 0
    for { set first 0 } { $first < [llength $by_x] } { incr first $fanout } {
        set members [lrange $by_x $first [expr { $first + $fanout - 1 }]]
        set net  [odb::dbNet_create $block "${prefix}_$group"]
        set inst [odb::dbInst_create $block $master "${prefix}_driver_$group"]
        [$inst findITerm A] connect $port_net
        [output_of $inst] connect $net
        set x 0
        set y 0
        foreach member $members {
            set pin [lindex $member 1]
            $pin connect $net
            lassign [[$pin getInst] getLocation] pin_x pin_y
            set x [expr { $x + $pin_x }]
            set y [expr { $y + $pin_y }]
        }
        set count [llength $members]
        $inst setLocation [expr { $x / $count }] [expr { $y / $count }]
        $inst setPlacementStatus PLACED
        incr group
    }
    puts "$port drives [llength $pins] registers through $group $cell,\
        [llength $tree] cells and [llength $dummies] dummy loads removed"
    return [lsort -unique [lmap pin $pins { $pin getNet }]]
}

# ------------------------------------------------------------------------------
# Clock and reset
# ------------------------------------------------------------------------------

foreach net [drive_from_port {in[0]} CLK clock] {
    $net setSigType CLOCK
}
drive_from_port {in[1]} RESET_B reset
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
