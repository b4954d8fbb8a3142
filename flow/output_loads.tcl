# ----------------------------------------------------------------------------
# output_loads.tcl  DAC registers drive their pins alone
# ----------------------------------------------------------------------------

# A DAC code register also feeds the SAR logic and the output word, and
# that load adds about 0.06 ns to its clock-to-output delay at the slow
# corner. A buffer beside the register takes the inner loads, so the
# register sees only its pin.

set block  [ord::get_db_block]
set master [[ord::get_db] findMaster sg13g2_buf_2]

set split {}
foreach bterm [$block getBTerms] {
    if {![string match {dac_[ab]*} [$bterm getName]]} {
        continue
    }
    set net [$bterm getNet]
    set source [$net getFirstOutput]
    if {$source eq "NULL"} {
        error "output loads: [$bterm getName] has no driver"
    }
    set inner [lmap iterm [$net getITerms] {
        expr {[$iterm isInputSignal] ? $iterm : [continue]}
    }]
    if {![llength $inner]} {
        continue
    }

    set register [$source getInst]
    set name [regsub -all {[^A-Za-z0-9_]} [$bterm getName] _]
    set buffer [odb::dbInst_create $block $master ${name}_inner]
    set inner_net [odb::dbNet_create $block ${name}_inner_net]
    [$buffer findITerm A] connect $net
    [$buffer findITerm X] connect $inner_net
    foreach iterm $inner {
        $iterm disconnect
        $iterm connect $inner_net
    }
    $buffer setLocation [[$register getBBox] xMax] [[$register getBBox] yMin]
    $buffer setPlacementStatus PLACED
    lappend split [$bterm getName]
}
puts "output loads: [llength $split] DAC registers drive their pins alone"
