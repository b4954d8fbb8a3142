# ----------------------------------------------------------------------------
# clock_tree.tcl  two-level clock tree in place of the stock one
# ----------------------------------------------------------------------------

# The stock tree gives the 70 registers three buffer levels, and an
# inverter each for the falling-edge ones, about 0.6 ns at the slow corner,
# which leaves nothing of the 0.63 ns from clk to the DAC codes. Here every
# leaf driver serves at most eight registers (the kit's fanout limit) near
# each other. Rising-edge registers sit behind two inverters and the other
# falling-edge ones behind a buffer and an inverter, about 0.35 ns.

# The DAC code registers and clks_now and clks_before hang on the port
# behind a single inverter and clock about 0.15 ns before the rest: the
# first for the DAC bound, the others because they launch the half-tick
# paths through clks_fell into most rising-edge registers.
set direct_registers {channel_?.dac* clks_now* clks_before*}

set leaf_fanout 8
set tree_cells {
    rise_root sg13g2_inv_8
    rise_leaf sg13g2_inv_4
    fall_root sg13g2_buf_8
    fall_leaf sg13g2_inv_4
}

# ============================================================================
# Helpers
# ============================================================================

proc tree_master {name} {
    set master [[ord::get_db] findMaster $name]
    if {$master eq "NULL"} {
        error "clock tree: no master $name"
    }
    return $master
}

proc iterm_xy {iterm} {
    lassign [$iterm getAvgXY] found x y
    if {!$found} {
        set box [[$iterm getInst] getBBox]
        set x [expr {([$box xMin] + [$box xMax]) / 2}]
        set y [expr {([$box yMin] + [$box yMax]) / 2}]
    }
    return [list $x $y]
}

# groups of at most $size points {item x y}, cut into rows by y and then by x
proc group_points {points size} {
    set count [llength $points]
    set groups_needed [expr {($count + $size - 1) / $size}]
    set rows [expr {max(1, int(round(sqrt($groups_needed))))}]
    set per_row [expr {($count + $rows - 1) / $rows}]
    set groups {}
    set by_y [lsort -integer -index 2 $points]
    for {set first 0} {$first < $count} {incr first $per_row} {
        set row [lsort -integer -index 1 [lrange $by_y $first [expr {$first + $per_row - 1}]]]
        set row_count [llength $row]
        set row_groups [expr {($row_count + $size - 1) / $size}]
        set chunk [expr {($row_count + $row_groups - 1) / $row_groups}]
        for {set start 0} {$start < $row_count} {incr start $chunk} {
            lappend groups [lrange $row $start [expr {$start + $chunk - 1}]]
        }
    }
    return $groups
}

proc centroid {points} {
    set sum_x 0
    set sum_y 0
    foreach point $points {
        set sum_x [expr {$sum_x + [lindex $point 1]}]
        set sum_y [expr {$sum_y + [lindex $point 2]}]
    }
    set count [llength $points]
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# driver instance at the centroid of its loads, on a new clock net
proc add_driver {block cell name input_net loads} {
    set master [tree_master $cell]
    set inst [odb::dbInst_create $block $master $name]
    set net [odb::dbNet_create $block ${name}_net]
    $net setSigType CLOCK
    [$inst findITerm A] connect $input_net
    set output [expr {[$master findMTerm Y] ne "NULL" ? "Y" : "X"}]
    [$inst findITerm $output] connect $net
    foreach load $loads {
        set iterm [lindex $load 0]
        $iterm disconnect
        $iterm connect $net
    }
    lassign [centroid $loads] x y
    $inst setLocation [expr {$x - [$master getWidth] / 2}] [expr {$y - [$master getHeight] / 2}]
    $inst setPlacementStatus PLACED
    return [list [$inst findITerm A] $x $y]
}

# ============================================================================
# Registers by clock edge, and the tree that CTS left
# ============================================================================

set block [ord::get_db_block]
set clock_port_net [[$block findBTerm clk] getNet]

set sinks [dict create rise {} fall {}]
foreach edge {rise fall} {
    foreach pin [all_registers -${edge}_clock [get_clocks clk] -clock_pins] {
        set iterm [sta::sta_to_db_pin $pin]
        dict lappend sinks $edge [list $iterm {*}[iterm_xy $iterm]]
    }
}
set register_count [expr {[llength [dict get $sinks rise]] + [llength [dict get $sinks fall]]}]
if {$register_count != [llength [all_registers -clock_pins]]} {
    error "clock tree: [llength [all_registers -clock_pins]] registers, $register_count on clk edges"
}

# every buffer and inverter between the port and a register goes
set old_cells [dict create]
foreach edge {rise fall} {
    foreach sink [dict get $sinks $edge] {
        set net [[lindex $sink 0] getNet]
        while {$net ne $clock_port_net} {
            set driver [$net getFirstOutput]
            if {$driver eq "NULL"} {
                error "clock tree: net [$net getName] has no driver"
            }
            set inst [$driver getInst]
            if {![regexp {^sg13g2_(buf|inv)_} [[$inst getMaster] getName]]} {
                error "clock tree: [$inst getName] ([[$inst getMaster] getName]) on the clock path"
            }
            dict set old_cells [$inst getName] $inst
            set net [[$inst findITerm A] getNet]
        }
    }
}
# by name throughout, so that new objects take the same ids in every run
set old_nets [dict create]
foreach name [lsort [dict keys $old_cells]] {
    set inst [dict get $old_cells $name]
    foreach iterm [$inst getITerms] {
        if {[$iterm isOutputSignal] && [$iterm getNet] ne "NULL"} {
            dict set old_nets [[$iterm getNet] getName] [$iterm getNet]
        }
    }
    odb::dbInst_destroy $inst
}
foreach edge {rise fall} {
    foreach sink [dict get $sinks $edge] {
        [lindex $sink 0] disconnect
    }
}

# CTS hangs dummy loads on its nets; they go with them
foreach name [lsort [dict keys $old_nets]] {
    set net [dict get $old_nets $name]
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        set loads [lmap other [$inst getITerms] {
            expr {[$other isOutputSignal] && [$other getNet] ne "NULL" ? $other : [continue]}
        }]
        if {[llength $loads] || ![regexp {^sg13g2_(buf|inv)_} [[$inst getMaster] getName]]} {
            error "clock tree: [$inst getName] still on [$net getName]"
        }
        odb::dbInst_destroy $inst
    }
    odb::dbNet_destroy $net
}
puts "clock tree: removed [dict size $old_cells] cells of the stock tree"

# ============================================================================
# New tree
# ============================================================================

set direct {}
set rest {}
foreach sink [dict get $sinks fall] {
    set name [[[lindex $sink 0] getInst] getName]
    set matched 0
    foreach pattern $direct_registers {
        if {[string match $pattern $name]} {
            set matched 1
        }
    }
    if {$matched} {
        lappend direct $sink
    } else {
        lappend rest $sink
    }
}
dict set sinks fall $rest
set index 0
foreach group [group_points $direct $leaf_fanout] {
    add_driver $block [dict get $tree_cells fall_leaf] clk_direct_leaf_$index $clock_port_net $group
    incr index
}
puts "clock tree: [llength $direct] registers on $index leaves at the port"

foreach edge {rise fall} {
    set leaves {}
    set index 0
    foreach group [group_points [dict get $sinks $edge] $leaf_fanout] {
        lappend leaves [add_driver $block [dict get $tree_cells ${edge}_leaf] clk_${edge}_leaf_$index $clock_port_net $group]
        incr index
    }
    if {[llength $leaves] > $leaf_fanout} {
        error "clock tree: [llength $leaves] $edge leaves for one root"
    }
    add_driver $block [dict get $tree_cells ${edge}_root] clk_${edge}_root $clock_port_net $leaves
    puts "clock tree: $edge edge, [llength [dict get $sinks $edge]] registers, [llength $leaves] leaves"
}
