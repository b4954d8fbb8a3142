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
| phase_delay_CORNER_ns | the same for slave, share, reset, cmpen and pd_ana |
| pd_setup_ns, pd_hold_ns | setup and hold of pd at its pin against the rising clk edge, worst of both corners |
| cell_count, cell_area_um2 | standard cells of the final design, fill excluded |

The delays are measured from the ideal clock edge, so they include the load-dependent part of the delay of the buffer that drives clk.

## 4. Timing closure

The route is clean, hold holds at both corners, and the DAC codes meet their 0.63 ns bound at the slow corner (0.544 ns). Setup misses by 0.083 ns at the slow corner on five endpoints, all of them the comparator's capture: cmp_a or cmp_b, arriving 0.88 ns after the rising edge, passes the pin buffer and two or three gates into a DAC register on the falling edge. The fast corner has no failing endpoint.

The attempts are given in the following table, with the worst setup slack and the DAC delay at the slow corner.

| run | change | setup slack | DAC delay |
|---|---|---|---|
| 0 | stock flow, every port buffered | -0.464 ns | 1.094 ns |
| 1 | two-level clock tree, outputs unbuffered | -0.446 ns | 0.728 ns |
| 2 | DAC and clks registers one inverter from clk, Q_N outputs | -0.582 ns | 0.637 ns |
| 3 | DAC registers under their pins, each driving its pin alone | -0.489 ns | 0.564 ns |
| 4 | RTL: the bit on trial registered on the rising edge, the clks fall registered | -0.320 ns | 0.555 ns |
| 5 | RTL: the next tick, as a count and one-hot, and the lock registered on the falling edge | -0.083 ns | 0.544 ns |
| 6 | RTL: the bit on trial written as the last multiplexer of each DAC register (not kept) | -0.105 ns | 0.544 ns |

Runs 4 and 5 left the sequencer's behaviour unchanged (seq_bench and seq_reset pass on each). The remaining path is set by the comparator. Its decision takes 0.88 ns at 2 mV at the cold corner (row comparator_decision), which leaves 0.37 ns of the half tick for the pin buffer, the multiplexer and the register's setup of about 0.2 ns, while the DAC bound allows the DAC registers only about 0.09 ns more clock latency. The architecture's fallback, in which the comparator's latch drives each bit's driver through a gate that the sequencer enables one bit ahead, removes this path. It is not built, so seq_setup stays on the pending list.
