# ----------------------------------------------------------------------------
# dac_rows.tcl  DAC code registers in the top rows, under their pins
# ----------------------------------------------------------------------------

# Left to the placer, the DAC registers sit 60 to 80 um below their pins,
# and that wire costs about 0.06 ns of the 0.63 ns clk-to-DAC bound at the
# slow corner. Channel A's register fills the top row and channel B's the
# one below it, most significant bit on the left, and both are fixed before
# global placement. One free site after each register leaves room for the
# resizer's sg13g2_dfrbpq_2, which is one site wider.

set block [ord::get_db_block]
set rows [lsort -integer -decreasing -index 1 [lmap row [$block getRows] {
    list $row [lindex [$row getOrigin] 1]
}]]
set core [$block getCoreArea]

foreach channel {a b} row [lrange $rows 0 1] {
    set registers {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set port "dac_${channel}\[$bit\]"
        set driver [[[$block findBTerm $port] getNet] getFirstOutput]
        if {$driver eq "NULL"} {
            error "dac rows: $port has no driver"
        }
        set register [$driver getInst]
        if {![string match sg13g2_dfrbp* [[$register getMaster] getName]]} {
            error "dac rows: $port is driven by [[$register getMaster] getName]"
        }
        lappend registers $register
    }

    set site [[[lindex $row 0] getSite] getWidth]
    set width 0
    foreach register $registers {
        incr width [expr {[[$register getMaster] getWidth] + $site}]
    }
    lassign [[lindex $row 0] getOrigin] row_x y
    set x [expr {([$core xMin] + [$core xMax] - $width) / 2}]
    set x [expr {$x - ($x - $row_x) % $site}]
    if {$x < $row_x || $x + $width > [$core xMax]} {
        error "dac rows: channel $channel needs [expr {$width / 1000.0}] um"
    }
    set orient [[lindex $row 0] getOrient]
    foreach register $registers {
        $register setOrient $orient
        $register setLocation $x $y
        $register setPlacementStatus FIRM
        incr x [expr {[[$register getMaster] getWidth] + $site}]
    }
}
puts "dac rows: DAC registers fixed in the two top rows"
