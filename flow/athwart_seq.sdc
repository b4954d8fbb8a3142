# ----------------------------------------------------------------------------
# athwart_seq.sdc  constraints of the sequencer, 400 MHz
# ----------------------------------------------------------------------------

# ============================================================================
# Clock
# ============================================================================

# ORFS reads clk_period for the synthesis target
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# ============================================================================
# Drivers and loads
# ============================================================================

# The bench drives clk, clks and pd through sg13g2_buf_4, and each
# comparator latch drives its pin through an sg13g2_inv_1.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk clks pd rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {cmp_a cmp_b}]

set macro_outputs [get_ports {slave_* share_* reset_* dac_a[*] dac_b[*] cmpen_* pd_ana}]
set chip_outputs  [get_ports {code[*] valid chan}]

# sg13g2_buf_2 input (2.8 fF at fast) and about 2 fF of wire
set_load 0.005 $macro_outputs
set_load 0.010 $chip_outputs

# ============================================================================
# Inputs
# ============================================================================

# clks leaves the bench with the rising clk edge and is sampled on the
# falling one
set_input_delay -clock clk -max 0.1 [get_ports clks]
set_input_delay -clock clk -min 0.0 [get_ports clks]

# Comparator decision 0.36 to 0.88 ns after the rising edge; the driving
# inverter adds its own delay. Captured at mid-tick.
set_input_delay -clock clk -max 0.88 [get_ports {cmp_a cmp_b}]
set_input_delay -clock clk -min 0.36 [get_ports {cmp_a cmp_b}]

# Zero delay, so that the slack of the first synchroniser stage gives the
# setup and hold of pd at the clk pin.
set_input_delay -clock clk 0.0 [get_ports pd]

# ============================================================================
# Outputs
# ============================================================================

# DAC codes leave on the falling edge and must reach the pins 0.63 ns
# later, so that the CDAC keeps 0.46 ns to settle and 0.16 ns for its input
# buffer before the next rising edge.
set dac_budget 0.63
set_output_delay -clock clk -max [expr {$clk_period / 2 - $dac_budget}] [get_ports {dac_a[*] dac_b[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dac_a[*] dac_b[*]}]

# Phases, enables and pd_ana leave on either edge and must settle within
# 1.0 ns, inside the half tick; one check against each edge.
set phase_budget 1.0
set phase_outputs [get_ports {slave_* share_* reset_* cmpen_* pd_ana}]
set_output_delay -clock clk -max [expr {$clk_period / 2 - $phase_budget}] $phase_outputs
set_output_delay -clock clk -min 0.0 $phase_outputs
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$clk_period / 2 - $phase_budget}] $phase_outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $phase_outputs

# the output word is registered again on the chip
set_output_delay -clock clk -max 1.0 $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs

# ============================================================================
# Reset
# ============================================================================

# rst_n is released with no relation to clk. A register that leaves reset
# one edge after its neighbours holds the state that idle forces anyway, and
# tick is realigned by the first clks fall before anything leaves idle, so
# removal is not checked. Recovery is checked against a release at the
# rising edge, which bounds the reset tree.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
