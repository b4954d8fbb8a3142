# ----------------------------------------------------------------------------
# inverted_outputs.tcl  complement outputs for registers reset to one
# ----------------------------------------------------------------------------

# The kit has no flip-flop that sets, so synthesis stores a register that
# resets to one inverted and puts an inverter behind it. Where that inverter
# drives an output port (dac_a[7], dac_b[7], code[7], pd_ana), the register
# becomes an sg13g2_dfrbp_1 whose Q_N drives the port directly, which takes
# the inverter out of the clk-to-DAC path.

set block      [ord::get_db_block]
set complement [[ord::get_db] findMaster sg13g2_dfrbp_1]
if {$complement eq "NULL"} {
    error "inverted outputs: no sg13g2_dfrbp_1"
}

set changed {}
foreach bterm [$block getBTerms] {
    if {[$bterm getIoType] ne "OUTPUT"} {
        continue
    }
    set port_net [$bterm getNet]
    set driver [$port_net getFirstOutput]
    if {$driver eq "NULL" || ![string match sg13g2_inv_* [[[$driver getInst] getMaster] getName]]} {
        continue
    }
    set inverter [$driver getInst]
    set stored_net [[$inverter findITerm A] getNet]
    set source [$stored_net getFirstOutput]
    if {$source eq "NULL" || [[$source getMTerm] getName] ne "Q"
        || ![string match sg13g2_dfrbpq_* [[[$source getInst] getMaster] getName]]} {
        continue
    }

    set register [$source getInst]
    set name [$register getName]
    set nets {}
    foreach pin {CLK D RESET_B Q} {
        dict set nets $pin [[$register findITerm $pin] getNet]
    }
    odb::dbInst_destroy $inverter
    odb::dbInst_destroy $register

    set register [odb::dbInst_create $block $complement $name]
    dict for {pin net} $nets {
        [$register findITerm $pin] connect $net
    }
    [$register findITerm Q_N] connect $port_net
    if {[llength [$stored_net getITerms]] == 1} {
        [$register findITerm Q] disconnect
        odb::dbNet_destroy $stored_net
    }
    lappend changed [$bterm getName]
}
puts "inverted outputs: [llength $changed] registers drive [join $changed {, }] from Q_N"
