# ----------------------------------------------------------------------------
# post_cts.tcl  own clock tree and DAC outputs, then timing repair
# ----------------------------------------------------------------------------

# ORFS sources this hook from inside a procedure, so the scripts run at
# global level.
set flow_dir [file dirname [file normalize [info script]]]
uplevel #0 [list source $flow_dir/clock_tree.tcl]
uplevel #0 [list source $flow_dir/output_loads.tcl]

# the flow skips its own repair after CTS (SKIP_CTS_REPAIR_TIMING)
set_propagated_clock [all_clocks]
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
