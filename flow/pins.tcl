# ----------------------------------------------------------------------------
# pins.tcl  pin edges of the sequencer
# ----------------------------------------------------------------------------

# The analog side (clock, comparators, DAC codes and phases) takes the top
# edge and the chip side the bottom one, so that the DAC registers sit
# close to both their pins and clk.

proc port_names {patterns} {
    lmap port [get_ports $patterns] {get_name $port}
}

set_io_pin_constraint -region top:* -pin_names [port_names {
    clk cmp_a cmp_b dac_a[*] dac_b[*] cmpen_a cmpen_b
    slave_a slave_b share_a share_b reset_a reset_b pd_ana
}]
set_io_pin_constraint -region bottom:* -pin_names [port_names {
    clks pd rst_n code[*] valid chan
}]
