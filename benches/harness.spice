* ----------------------------------------------------------------------------
* harness.spice  supplies, clocks and co-simulated sequencer
* ----------------------------------------------------------------------------

* The including deck drives inp, inn, rst_src and pd_src.

.param tstart_clk = 1n

* 0.545 V between the references gives 2.0 Vpp full scale. The whole
* converter read 1.88 Vpp with 0.512 V at typ, 6% less than the estimate
* from the sampler bench's gain alone (0.484 V/V at the top plates).
.param vrefp_v    = 0.8725
.param vrefn_v    = 0.3275

* Sequencer clk pin to output pin, from its routed netlist in the kit's
* OpenROAD flow with a 5% derate (flow/seq_flow.sh, the run of 2026-12-20).
* The DAC codes leave first, and this delay and the buffer's come out of
* the CDAC's settling time; the phases and enables leave later, by
* phase_extra. The flow times the kit's slow Liberty (1.08 V, 125 C) for
* the slow and cold corners and its fast one (1.32 V, -40 C) for the fast
* corner, which is optimistic at 105 C.
*   corner   dac_a/b   phases and enables
*   1.08 V   0.544     0.917 ns
*   1.20 V   0.345     0.584 ns
*   1.32 V   0.228     0.390 ns
.param seq_delay   = {vddd < 1.14 ? 0.544n : (vddd < 1.26 ? 0.345n : 0.228n)}
.param phase_extra = {vddd < 1.14 ? 0.373n : (vddd < 1.26 ? 0.239n : 0.162n)}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vvdda  vdda      0  {vdd}
vvddd  vddd      0  {vddd}
vrefp  vrefp_src 0  {vrefp_v}
vrefn  vrefn_src 0  {vrefn_v}
rrefp  vrefp_src vrefp  10
rrefn  vrefn_src vrefn  10

* ----------------------------------------------------------------------------
* Clocks through kit buffers
* ----------------------------------------------------------------------------

* clks is high for two clk periods of five and falls on a rising clk edge
vclk   clk_src   0  pulse(0 {vddd} {tstart_clk} 50p 50p 1.2n 2.5n)
vclks  clks_src  0  pulse(0 {vddd} {tstart_clk + 7.5n} 50p 50p 4.95n 12.5n)
xclk   clk   clk_src   vddd 0 sg13g2_buf_4
xclks  clks  clks_src  vddd 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Sequencer, co-simulated
* ----------------------------------------------------------------------------

* ngspice gives d_cosim and both bridges 1 ns delays and dac_bridge a 1.0 V
* high level by default, so every one is set here. Keep the 1 ps output
* edges: with trap, 10 ps and 50 ps edges each stopped a whole-converter run
* with "timestep too small".
.model bridge_in  adc_bridge(in_low={vddd/2} in_high={vddd/2}
+                            rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+                            t_rise=1p t_fall=1p)
.model sequencer  d_cosim(simulation="$ROOT/build/cosim/athwart_seq_cosim.so"
+                         delay={seq_delay})

abridge_in [clk rst_src clks pd_src cmp_a cmp_b]
+          [d_clk d_rst_n d_clks d_pd d_cmp_a d_cmp_b] bridge_in

* Outputs in the order of Verilator's header (word, then drive), each vector
* with its most significant bit first; the Makefile checks that order.
asequencer [d_clk d_rst_n d_clks d_pd d_cmp_a d_cmp_b]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_valid d_chan
+  d_slave_a d_slave_b d_share_a d_share_b d_reset_a d_reset_b
+  d_dac_a7 d_dac_a6 d_dac_a5 d_dac_a4 d_dac_a3 d_dac_a2 d_dac_a1 d_dac_a0
+  d_dac_b7 d_dac_b6 d_dac_b5 d_dac_b4 d_dac_b3 d_dac_b2 d_dac_b1 d_dac_b0
+  d_cmpen_a d_cmpen_b d_pd_ana] sequencer

* phases and enables, later than the codes
.model phase_late d_buffer(rise_delay={phase_extra} fall_delay={phase_extra}
+                          input_load=0)
alate_slave_a  d_slave_a  l_slave_a  phase_late
alate_slave_b  d_slave_b  l_slave_b  phase_late
alate_share_a  d_share_a  l_share_a  phase_late
alate_share_b  d_share_b  l_share_b  phase_late
alate_reset_a  d_reset_a  l_reset_a  phase_late
alate_reset_b  d_reset_b  l_reset_b  phase_late
alate_cmpen_a  d_cmpen_a  l_cmpen_a  phase_late
alate_cmpen_b  d_cmpen_b  l_cmpen_b  phase_late
alate_pd_ana   d_pd_ana   l_pd_ana   phase_late

abridge_out
+ [l_slave_a l_slave_b l_share_a l_share_b l_reset_a l_reset_b
+  d_dac_a7 d_dac_a6 d_dac_a5 d_dac_a4 d_dac_a3 d_dac_a2 d_dac_a1 d_dac_a0
+  d_dac_b7 d_dac_b6 d_dac_b5 d_dac_b4 d_dac_b3 d_dac_b2 d_dac_b1 d_dac_b0
+  l_cmpen_a l_cmpen_b l_pd_ana
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_valid d_chan]
+ [q_slave_a q_slave_b q_share_a q_share_b q_reset_a q_reset_b
+  q_dac_a7 q_dac_a6 q_dac_a5 q_dac_a4 q_dac_a3 q_dac_a2 q_dac_a1 q_dac_a0
+  q_dac_b7 q_dac_b6 q_dac_b5 q_dac_b4 q_dac_b3 q_dac_b2 q_dac_b1 q_dac_b0
+  q_cmpen_a q_cmpen_b q_pd_ana
+  code7 code6 code5 code4 code3 code2 code1 code0
+  valid chan] bridge_out

* ----------------------------------------------------------------------------
* Output drivers into the analog blocks
* ----------------------------------------------------------------------------

xbuf_slave_a  slave_a  q_slave_a  vddd 0 sg13g2_buf_2
xbuf_slave_b  slave_b  q_slave_b  vddd 0 sg13g2_buf_2
xbuf_share_a  share_a  q_share_a  vddd 0 sg13g2_buf_2
xbuf_share_b  share_b  q_share_b  vddd 0 sg13g2_buf_2
xbuf_reset_a  reset_a  q_reset_a  vddd 0 sg13g2_buf_2
xbuf_reset_b  reset_b  q_reset_b  vddd 0 sg13g2_buf_2
xbuf_cmpen_a  cmpen_a  q_cmpen_a  vddd 0 sg13g2_buf_2
xbuf_cmpen_b  cmpen_b  q_cmpen_b  vddd 0 sg13g2_buf_2
xbuf_pd_ana   pd_ana   q_pd_ana   vddd 0 sg13g2_buf_2
xbuf_dac_a7   dac_a7   q_dac_a7   vddd 0 sg13g2_buf_2
xbuf_dac_a6   dac_a6   q_dac_a6   vddd 0 sg13g2_buf_2
xbuf_dac_a5   dac_a5   q_dac_a5   vddd 0 sg13g2_buf_2
xbuf_dac_a4   dac_a4   q_dac_a4   vddd 0 sg13g2_buf_2
xbuf_dac_a3   dac_a3   q_dac_a3   vddd 0 sg13g2_buf_2
xbuf_dac_a2   dac_a2   q_dac_a2   vddd 0 sg13g2_buf_2
xbuf_dac_a1   dac_a1   q_dac_a1   vddd 0 sg13g2_buf_2
xbuf_dac_a0   dac_a0   q_dac_a0   vddd 0 sg13g2_buf_2
xbuf_dac_b7   dac_b7   q_dac_b7   vddd 0 sg13g2_buf_2
xbuf_dac_b6   dac_b6   q_dac_b6   vddd 0 sg13g2_buf_2
xbuf_dac_b5   dac_b5   q_dac_b5   vddd 0 sg13g2_buf_2
xbuf_dac_b4   dac_b4   q_dac_b4   vddd 0 sg13g2_buf_2
xbuf_dac_b3   dac_b3   q_dac_b3   vddd 0 sg13g2_buf_2
xbuf_dac_b2   dac_b2   q_dac_b2   vddd 0 sg13g2_buf_2
xbuf_dac_b1   dac_b1   q_dac_b1   vddd 0 sg13g2_buf_2
xbuf_dac_b0   dac_b0   q_dac_b0   vddd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Comparator outputs into the logic
* ----------------------------------------------------------------------------

* cmp_a is high when top_a_p is above top_a_n; the other inverter balances
* the latch load
xinv_a_n  cmp_a      cmp_a_n  vddd 0 sg13g2_inv_1
xinv_a_p  cmp_a_inv  cmp_a_p  vddd 0 sg13g2_inv_1
xinv_b_n  cmp_b      cmp_b_n  vddd 0 sg13g2_inv_1
xinv_b_p  cmp_b_inv  cmp_b_p  vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

xcore inp inn clk clks slave_a slave_b share_a share_b reset_a reset_b
+ dac_a7 dac_a6 dac_a5 dac_a4 dac_a3 dac_a2 dac_a1 dac_a0
+ dac_b7 dac_b6 dac_b5 dac_b4 dac_b3 dac_b2 dac_b1 dac_b0
+ cmpen_a cmpen_b pd_ana cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ vdda vrefp vrefn 0 athwart_core
