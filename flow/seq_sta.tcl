# ----------------------------------------------------------------------------
# seq_sta.tcl  sign-off timing of the routed sequencer, one corner
# ----------------------------------------------------------------------------

foreach name {SEQ_LIBERTY SEQ_NETLIST SEQ_SDC SEQ_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "seq_sta: $name is not set"
        exit 1
    }
}
set out $::env(SEQ_OUT)
file mkdir $out

# ============================================================================
# Design, constraints and parasitics
# ============================================================================

read_liberty $::env(SEQ_LIBERTY)
read_verilog $::env(SEQ_NETLIST)
link_design athwart_seq
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# the SDC sets the same derate; it is set here again so that no report
# can be made without it
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

if {[info exists ::env(SEQ_SPEF)] && $::env(SEQ_SPEF) ne ""} {
    read_spef $::env(SEQ_SPEF)
}

# ============================================================================
# Reports
# ============================================================================

proc report_to {file args} {
    sta::redirect_file_begin $file
    set failed [catch {report_checks {*}$args} message]
    sta::redirect_file_end
    if {$failed} {
        puts stderr "seq_sta: $file: $message"
        exit 1
    }
}

set dac_ports   [get_ports {dac_a[*] dac_b[*]}]
set phase_ports [get_ports {slave_* share_* reset_*}]
set json        {-format json -digits 4}

# worst path of each group, for the slacks
report_to $out/setup.json -path_delay max -group_path_count 1 {*}$json
report_to $out/hold.json  -path_delay min -group_path_count 1 {*}$json

# every port's longest paths, for the clk-pin-to-pin delays
report_to $out/dac.json   -path_delay max -to $dac_ports \
    -group_path_count 100 -endpoint_path_count 2 {*}$json
report_to $out/phase.json -path_delay max -to $phase_ports \
    -group_path_count 100 -endpoint_path_count 2 {*}$json

# pd has zero input delay, so these give its setup and hold at the pin
report_to $out/pd_setup.json -path_delay max -from [get_ports pd] {*}$json
report_to $out/pd_hold.json  -path_delay min -from [get_ports pd] {*}$json

# for reading
sta::redirect_file_begin $out/paths.rpt
report_checks -path_delay max -group_path_count 5 -fields {fanout cap slew} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {fanout cap slew} -digits 3
report_checks -path_delay max -to $dac_ports -format full_clock_expanded -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_parasitic_annotation
sta::redirect_file_end
