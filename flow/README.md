# Sequencer flow

The sequencer `athwart_seq` (rtl/athwart_seq.sv and rtl/athwart_sar.sv) is taken from RTL to a routed, filled layout by the kit's OpenROAD-flow-scripts on sg13g2_stdcell. The routed netlist and its parasitics are then timed one corner at a time with OpenSTA, and `scripts/flow_report.py` prints the figures that signoff judges.

    bash flow/seq_flow.sh [RUN_FOLDER]

The run folder is the argument, else `$SIGNOFF_DIR`, else `build/flow`. `NUM_CORES` (default 1) sets the threads of each OpenROAD step. The script stops with a non-zero status when a step fails or a report is missing.

## 1. Flow

Synthesis, floorplan, placement and routing are the stock ORFS steps with the settings of `flow/config.mk`. The flow repairs timing at the slow and fast corners together (`CORNERS = slow fast`) with the 5% derate of the SDC. The steps of its own are listed in the following table.

| step | file | what it does |
|---|---|---|
| before floorplan | inverted_outputs.tcl | a register reset to one that drives a port directly uses the Q_N output of sg13g2_dfrbp_1 in place of an inverter |
| after floorplan | dac_rows.tcl | the sixteen DAC code registers are fixed in the two top rows, under their pins |
| pins | pins.tcl | analog-side pins on the top edge, chip-side pins on the bottom edge |
| after CTS | post_cts.tcl, clock_tree.tcl | the stock clock tree is replaced by a two-level tree, then timing is repaired |
| after CTS | output_loads.tcl | each DAC register drives its pin alone, and a buffer beside it takes the inner loads |
| floorplan | tracks.tcl, fastroute.tcl | routing tracks on the cell grid and a layer adjustment of 0.3 |

The clock tree has one leaf driver for at most eight registers. The DAC code registers and the two clks sampling registers sit behind one inverter on the clk net (about 0.2 ns at the slow corner), the other registers behind two cells (about 0.35 ns).

## 2. Constraints

The constraints are in `flow/athwart_seq.sdc`, with clk at 400 MHz. The inputs and outputs are constrained as given in the following table, all against clk.

| port | constraint | reason |
|---|---|---|
| clk, clks, pd, rst_n | driven by sg13g2_buf_4 | as the benches drive them |
| clks | 0 to 0.1 ns after the rising edge | sampled on the falling edge |
| cmp_a, cmp_b | 0.36 to 0.88 ns after the rising edge, driven by sg13g2_inv_1 | comparator decision, captured at mid-tick |
| pd | 0 ns after the rising edge | its slack gives the setup and hold at the pin |
| rst_n | 0 ns after the rising edge, no removal check | released asynchronously; recovery bounds the reset tree |
| dac_a, dac_b | at most 0.63 ns after the falling edge, 5 fF | the delay the co-simulation assumes and cdac_settling was closed against |
| slave, share, reset, cmpen, pd_ana | at most 1.0 ns after either edge, 5 fF | inside the half tick |
| code, valid, chan | at most 1.5 ns after the rising edge, 10 fF | registered again on the chip |

A register that leaves reset one edge after its neighbours holds the state that idle forces anyway, and tick is realigned by the first clks fall, so the release of rst_n needs no removal check.

## 3. Figures

The figures are printed as `name = number`. Slacks and delays include the 5% derate and the flow's extracted parasitics, with the slow (1.08 V, 125 C), typical and fast (1.32 V, -40 C) Liberty of the platform.

| figure | meaning |
|---|---|
| route_violations | detailed-route violations, from the router's report, which must agree with its metric |
| setup_slack_ns, hold_slack_ns | worst of the slow and fast corners |
| dac_delay_CORNER_ns | longest path from the clk pin edge to a dac_a or dac_b pin |
| phase_delay_CORNER_ns | the same for slave, share and reset |
| pd_setup_ns, pd_hold_ns | setup and hold of pd at its pin against the rising clk edge, worst of both corners |
| cell_count, cell_area_um2 | standard cells of the final design, fill excluded |

The delays are measured from the ideal clock edge, so they include the load-dependent part of the delay of the buffer that drives clk.

## 4. Timing closure

The route is clean, hold holds at both corners, and the DAC codes meet their 0.63 ns bound at the slow corner. Setup does not close at the slow corner, where 63 endpoints fail (the fast corner has none). The failing paths fall into three groups, given in the following table with their worst slack at the slow corner.

| group | paths | worst slack |
|---|---|---|
| rising to falling edge | tick through its decode and the enable buffers into the SAR registers (dac, word, good, cmpen) | -0.48 ns |
| comparator capture | cmp_a and cmp_b through the pin buffer and three or four gates into the SAR registers at mid-tick | -0.44 ns |
| falling to rising edge | clks_before and clks_now through clks_fell and tick_next into code, valid, instants, frame_good, tick and the phase registers | -0.18 ns |

All three are half-tick paths whose depth synthesis sets, because ABC sees every input and register arrive together. They need the RTL to change without changing its behaviour. The selects of the SAR registers (take the comparator, set to one, load mid code, latch the word) can be registered on the rising edge from tick_next and idle_next, so that the falling-edge registers see a register and one multiplexer and cmp reaches them through one multiplexer after its pin buffer. clks_fell can itself be registered on the falling edge (clks_now & ~clks), with the decodes of tick_next taken from both of its values and selected last. With one multiplexer, the comparator path needs a clock latency of at least about 0.22 ns at the DAC registers and the DAC bound allows at most about 0.28 ns, so the single inverter that drives those registers now (0.18 to 0.21 ns) must then be slowed slightly.
