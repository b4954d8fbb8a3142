* ----------------------------------------------------------------------------
* sampler_track.sp  tracking, gain and aperture of the sampling network
* ----------------------------------------------------------------------------

* Block run of the real-number model, included after the corner's header,
* the cells and the kit's standard cells.

.include spice/athwart_core.spice

* ============================================================================
* Supplies and references
* ============================================================================

Vdda     vdda      0  {vdd}
Vddd     vddd      0  {vddd}
Vrefp    refp_src  0  0.8725
Vrefn    refn_src  0  0.3275
Rrefp    refp_src  vrefp  10
Rrefn    refn_src  vrefn  10

* ============================================================================
* Input, 50 ohm per side
* ============================================================================

* Differential level at each instant (clks falling at 10.025 ns + 12.5 ns k):
*   k 0, 1    -0.4 V                      gain and offset of A and B, low level
*   k 2       step to +0.4 V at 32 ns     tracking of A, then back to -0.4 V
*   k 3       step to +0.4 V at 44.5 ns   tracking of B
*   k 4, 5    0.2 V/ns ramps through 0    aperture of A and B
* The master tracks from 5 ns before each instant, and each step falls 2 ns
* into a tracking phase, with master and slave on and the hold settled.
.param vcm = 0.6
Vinp  inp_src  0  PWL(0 {vcm-0.2}  32n {vcm-0.2}  32.02n {vcm+0.2}  40n {vcm+0.2}  40.02n {vcm-0.2}
+                     44.5n {vcm-0.2}  44.52n {vcm+0.2}
+                     58.025n {vcm+0.2}  62.025n {vcm-0.2}  70.525n {vcm-0.2}  74.525n {vcm+0.2})
Vinn  inn_src  0  PWL(0 {vcm+0.2}  32n {vcm+0.2}  32.02n {vcm-0.2}  40n {vcm-0.2}  40.02n {vcm+0.2}
+                     44.5n {vcm+0.2}  44.52n {vcm-0.2}
+                     58.025n {vcm-0.2}  62.025n {vcm+0.2}  70.525n {vcm+0.2}  74.525n {vcm-0.2})
Rinp  inp_src  inp  50
Rinn  inn_src  inn  50

* ============================================================================
* Phases, tick 2.5 ns, channel A frame from 10 ns, channel B 12.5 ns later
* ============================================================================

*               low  high     delay    rise  fall  width   period
Vclks    clks_src     0  PULSE(0 {vddd}  5n       50p   50p   4.95n   12.5n)
Vslave_a slave_a_src  0  PULSE(0 {vddd}  2.5n     50p   50p   8.7n    25n)
Vslave_b slave_b_src  0  PULSE(0 {vddd}  15n      50p   50p   8.7n    25n)
Vreset_a reset_a_src  0  PULSE(0 {vddd}  10n      50p   50p   1.2n    25n)
Vreset_b reset_b_src  0  PULSE(0 {vddd}  22.5n    50p   50p   1.2n    25n)
Vshare_a share_a_src  0  PULSE(0 {vddd}  12.5n    50p   50p   1.2n    25n)
Vshare_b share_b_src  0  PULSE(0 {vddd}  25n      50p   50p   1.2n    25n)
Vlow     low_src      0  0
Vhigh    high_src     0  {vddd}

* clks through the same buffer as in the converter's harness
Xbuf_clks     clks     clks_src     vddd 0 sg13g2_buf_4
Xbuf_slave_a  slave_a  slave_a_src  vddd 0 sg13g2_buf_2
Xbuf_slave_b  slave_b  slave_b_src  vddd 0 sg13g2_buf_2
Xbuf_reset_a  reset_a  reset_a_src  vddd 0 sg13g2_buf_2
Xbuf_reset_b  reset_b  reset_b_src  vddd 0 sg13g2_buf_2
Xbuf_share_a  share_a  share_a_src  vddd 0 sg13g2_buf_2
Xbuf_share_b  share_b  share_b_src  vddd 0 sg13g2_buf_2
Xbuf_pd       pd_ana   low_src      vddd 0 sg13g2_buf_2
Xbuf_clk      clk      low_src      vddd 0 sg13g2_buf_2
Xbuf_cmpen    cmpen    low_src      vddd 0 sg13g2_buf_2
Xbuf_msb      msb      high_src     vddd 0 sg13g2_buf_2
Xbuf_lsb      lsb      low_src      vddd 0 sg13g2_buf_2

* ============================================================================
* Sampler, both CDACs at mid code and both comparators idle
* ============================================================================

Xcore inp inn clk clks slave_a slave_b share_a share_b reset_a reset_b
+ msb lsb lsb lsb lsb lsb lsb lsb
+ msb lsb lsb lsb lsb lsb lsb lsb
+ cmpen cmpen pd_ana cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ vdda vrefp vrefn 0 athwart_core

* ============================================================================
* Analysis
* ============================================================================

* As in the sampler bench: gear, and a 1 Gohm leak for the floating nodes.
* The 20 ps step limit keeps the tracking steps resolved for their moments.
.options method=gear reltol=2e-4 rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
save v(inp_src) v(inn_src) v(clks_src)
+ v(xcore.xsampler.mp) v(xcore.xsampler.mn)
+ v(xcore.xsampler.xslaves.hold_a_p) v(xcore.xsampler.xslaves.hold_a_n)
+ v(xcore.xsampler.xslaves.hold_b_p) v(xcore.xsampler.xslaves.hold_b_n)
+ v(xcore.top_a_p) v(xcore.top_a_n) v(xcore.top_b_p) v(xcore.top_b_n)
tran 20p 81n 0 20p

wrdata sampler_track.dat v(inp_src) v(inn_src) v(clks_src)
+ v(xcore.xsampler.mp) v(xcore.xsampler.mn)
+ v(xcore.xsampler.xslaves.hold_a_p) v(xcore.xsampler.xslaves.hold_a_n)
+ v(xcore.xsampler.xslaves.hold_b_p) v(xcore.xsampler.xslaves.hold_b_n)
+ v(xcore.top_a_p) v(xcore.top_a_n) v(xcore.top_b_p) v(xcore.top_b_n)
rusage time
.endc
