sampler  sampling network with both CDACs as loads
* ----------------------------------------------------------------------------
* sampler.sp  sampling THD, interleaving image and device stress
* ----------------------------------------------------------------------------

.include spice/sampler.spice

* ============================================================================
* Supplies and references
* ============================================================================

Vdda     vdda      0  {vdd}
Vddd     vddd      0  {vddd}
Vrefp    refp_src  0  0.85
Vrefn    refn_src  0  0.35
Rrefp    refp_src  vrefp  10
Rrefn    refn_src  vrefn  10

* ============================================================================
* Input, 38.75 MHz (bin 31 of 64 at 80 MS/s), 1.8 Vpp differential
* ============================================================================

Vinp     inp_src   0  SIN(0.6  0.45 38.75e6 0 0 20)
Vinn     inn_src   0  SIN(0.6 -0.45 38.75e6 0 0 20)
Rinp     inp_src   inp  50
Rinn     inn_src   inn  50

* ============================================================================
* Phases, tick 2.5 ns, channel A frame from 10 ns, channel B 12.5 ns later
* ============================================================================

* slave_a is 50 ps late on both edges, as a skewed slave phase
*               low  high     delay    rise  fall  width   period
Vclks    clks_src     0  PULSE(0 {vddd}  5n       50p   50p   4.95n   12.5n)
Vslave_a slave_a_src  0  PULSE(0 {vddd}  2.55n    50p   50p   8.7n    25n)
Vslave_b slave_b_src  0  PULSE(0 {vddd}  15n      50p   50p   8.7n    25n)
Vreset_a reset_a_src  0  PULSE(0 {vddd}  10n      50p   50p   1.2n    25n)
Vreset_b reset_b_src  0  PULSE(0 {vddd}  22.5n    50p   50p   1.2n    25n)
Vshare_a share_a_src  0  PULSE(0 {vddd}  12.5n    50p   50p   1.2n    25n)
Vshare_b share_b_src  0  PULSE(0 {vddd}  25n      50p   50p   1.2n    25n)
Vlow     low_src      0  0
Vhigh    high_src     0  {vddd}

Xbuf_clks     clks     clks_src     vddd 0 sg13g2_buf_2
Xbuf_slave_a  slave_a  slave_a_src  vddd 0 sg13g2_buf_2
Xbuf_slave_b  slave_b  slave_b_src  vddd 0 sg13g2_buf_2
Xbuf_reset_a  reset_a  reset_a_src  vddd 0 sg13g2_buf_2
Xbuf_reset_b  reset_b  reset_b_src  vddd 0 sg13g2_buf_2
Xbuf_share_a  share_a  share_a_src  vddd 0 sg13g2_buf_2
Xbuf_share_b  share_b  share_b_src  vddd 0 sg13g2_buf_2
Xbuf_pd       pd_ana   low_src      vddd 0 sg13g2_buf_2

* ============================================================================
* Codes held at mid code 1000_0000
* ============================================================================

Xbuf_msb_a    msb_a    high_src  vddd 0 sg13g2_buf_2
Xbuf_lsb_a    lsb_a    low_src   vddd 0 sg13g2_buf_2
Xbuf_msb_b    msb_b    high_src  vddd 0 sg13g2_buf_2
Xbuf_lsb_b    lsb_b    low_src   vddd 0 sg13g2_buf_2

* ============================================================================
* Sampling network and CDAC loads
* ============================================================================

Xdut    inp inn clks slave_a slave_b share_a share_b pd_ana
+       top_a_p top_a_n top_b_p top_b_n vdda 0 sampler
Xdac_a  top_a_p top_a_n msb_a lsb_a lsb_a lsb_a lsb_a lsb_a lsb_a lsb_a
+       reset_a vrefp vrefn vdda 0 cdac
Xdac_b  top_b_p top_b_n msb_b lsb_b lsb_b lsb_b lsb_b lsb_b lsb_b lsb_b
+       reset_b vrefp vrefn vdda 0 cdac

* ============================================================================
* Analysis
* ============================================================================

* Gear at reltol 2e-4 keeps THD, image and stress within 1 dB and 5 mV of
* reltol 1e-4 at typ and slow, for about a fifth fewer iterations. Leave
* chgtol at its default, because the small device charges that it governs
* set the sampling edge. At 1e-13 the image at typ rose from -85 to -73 dBc
* (doc/failures.rst, note 17).
* The boost, hold and selector nodes have no DC path, and the operating point
* does not converge at the cold corner without a 1 Gohm leak on every node
* (1 Tohm was not enough). It moves a held sample by about 20 uV a period.
.options method=gear reltol=2e-4 rshunt=1e9

.control
set wr_singlescale
set wr_vecnames

* every terminal of every device of the sampler
* stress nodes, written by scripts/sampler_nodes.py from the netlist
set stress = ( )
set stress = ( $stress v(xdut.xmaster.enable) v(pd_ana) v(vdda) v(xdut.xmaster.hold) )
set stress = ( $stress v(clks) v(xdut.xmaster.hold_stack) v(xdut.xmaster.track) v(xdut.xmaster.delay_1) )
set stress = ( $stress v(xdut.xmaster.delay_2) v(xdut.xmaster.delay_3) v(xdut.xmaster.delay_4) v(xdut.xmaster.hold_late) )
set stress = ( $stress v(xdut.xmaster.late_stack) v(inp) v(xdut.xmaster.gate_p) v(xdut.mp) )
set stress = ( $stress v(xdut.xmaster.boost_bottom_p) v(xdut.xmaster.boost_top_p) v(xdut.xmaster.pull_p) v(xdut.xmaster.relief_p) )
set stress = ( $stress v(inn) v(xdut.xmaster.gate_n) v(xdut.mn) v(xdut.xmaster.boost_bottom_n) )
set stress = ( $stress v(xdut.xmaster.boost_top_n) v(xdut.xmaster.pull_n) v(xdut.xmaster.relief_n) v(xdut.xslaves.enable) )
set stress = ( $stress v(xdut.xslaves.idle_a) v(slave_a) v(xdut.xslaves.idle_a_stack) v(xdut.xslaves.active_a) )
set stress = ( $stress v(xdut.xslaves.apart_a) v(share_a) v(xdut.xslaves.apart_a_stack) v(xdut.xslaves.joined_a) )
set stress = ( $stress v(xdut.xslaves.idle_b) v(slave_b) v(xdut.xslaves.idle_b_stack) v(xdut.xslaves.active_b) )
set stress = ( $stress v(xdut.xslaves.apart_b) v(share_b) v(xdut.xslaves.apart_b_stack) v(xdut.xslaves.joined_b) )
set stress = ( $stress v(xdut.xslaves.boost) v(xdut.xslaves.boost_stack) v(xdut.xslaves.rest) v(xdut.xslaves.delay_1) )
set stress = ( $stress v(xdut.xslaves.delay_2) v(xdut.xslaves.delay_3) v(xdut.xslaves.delay_4) v(xdut.xslaves.rest_late) )
set stress = ( $stress v(xdut.xslaves.rest_late_stack) v(xdut.xslaves.boost_bottom_p) v(xdut.xslaves.boost_gate_p) v(xdut.xslaves.boost_top_p) )
set stress = ( $stress v(xdut.xslaves.pull_p) v(xdut.xslaves.relief_p) v(xdut.xslaves.gate_a_p) v(xdut.xslaves.hold_a_p) )
set stress = ( $stress v(xdut.xslaves.stack_a_p) v(xdut.xslaves.upper_a_p) v(xdut.xslaves.lower_a_p) v(xdut.xslaves.gap_a_p) )
set stress = ( $stress v(xdut.xslaves.gate_b_p) v(xdut.xslaves.relief_a_p) v(top_a_p) v(xdut.xslaves.hold_b_p) )
set stress = ( $stress v(xdut.xslaves.stack_b_p) v(xdut.xslaves.upper_b_p) v(xdut.xslaves.lower_b_p) v(xdut.xslaves.gap_b_p) )
set stress = ( $stress v(xdut.xslaves.relief_b_p) v(top_b_p) v(xdut.xslaves.boost_bottom_n) v(xdut.xslaves.boost_gate_n) )
set stress = ( $stress v(xdut.xslaves.boost_top_n) v(xdut.xslaves.pull_n) v(xdut.xslaves.relief_n) v(xdut.xslaves.gate_a_n) )
set stress = ( $stress v(xdut.xslaves.hold_a_n) v(xdut.xslaves.stack_a_n) v(xdut.xslaves.upper_a_n) v(xdut.xslaves.lower_a_n) )
set stress = ( $stress v(xdut.xslaves.gap_a_n) v(xdut.xslaves.gate_b_n) v(xdut.xslaves.relief_a_n) v(top_a_n) )
set stress = ( $stress v(xdut.xslaves.hold_b_n) v(xdut.xslaves.stack_b_n) v(xdut.xslaves.upper_b_n) v(xdut.xslaves.lower_b_n) )
set stress = ( $stress v(xdut.xslaves.gap_b_n) v(xdut.xslaves.relief_b_n) v(top_b_n) )
* end of stress nodes
save $stress

* 68 sampling instants from 10 ns, the last read 12.5 ns after its instant
tran 100p 861n

wrdata sampler_top.dat v(top_a_p) v(top_a_n) v(top_b_p) v(top_b_n)

wrdata sampler_stress.dat $stress
rusage time totiter
.endc

.end
