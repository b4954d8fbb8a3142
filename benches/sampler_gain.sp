sampler_gain  channel gain mismatch of the sampling network
* ----------------------------------------------------------------------------
* sampler_gain.sp  channel gain mismatch at two DC input levels
* ----------------------------------------------------------------------------

.include spice/sampler.spice

* ============================================================================
* Supplies
* ============================================================================

Vdda     vdda      0  {vdd}
Vddd     vddd      0  {vddd}

* ============================================================================
* Input, 0.4 V differential about 0.6 V, then -0.4 V from 79.5 ns
* ============================================================================

* The step falls between channel B's last reading of the first level and
* the master's next tracking phase, so no reading sees the edge.
Vinp     inp_src   0  PWL(0 0.8  79.5n 0.8  80n 0.4)
Vinn     inn_src   0  PWL(0 0.4  79.5n 0.4  80n 0.8)
Rinp     inp_src   inp  50
Rinn     inn_src   inn  50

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

Xbuf_clks     clks     clks_src     vddd 0 sg13g2_buf_2
Xbuf_slave_a  slave_a  slave_a_src  vddd 0 sg13g2_buf_2
Xbuf_slave_b  slave_b  slave_b_src  vddd 0 sg13g2_buf_2
Xbuf_reset_a  reset_a  reset_a_src  vddd 0 sg13g2_buf_2
Xbuf_reset_b  reset_b  reset_b_src  vddd 0 sg13g2_buf_2
Xbuf_share_a  share_a  share_a_src  vddd 0 sg13g2_buf_2
Xbuf_share_b  share_b  share_b_src  vddd 0 sg13g2_buf_2
Xbuf_pd       pd_ana   low_src      vddd 0 sg13g2_buf_2

* ============================================================================
* Sampling network and top-plate loads
* ============================================================================

Xdut    inp inn clks slave_a slave_b share_a share_b pd_ana
+       top_a_p top_a_n top_b_p top_b_n vdda 0 sampler

* Each load is one side of the CDAC's top plate, the nominal 545.7 fF of
* the bit plates and dummy in cells/cdac.sch (256 units) plus its 15 fF
* wire estimate Cwp. Ideal switches stand in for the CDAC's reset NMOS, so
* that both channels see exactly the same load.
.param ctop = 560.7f

Ctop_a_p  top_a_p  0  {ctop}
Ctop_a_n  top_a_n  0  {ctop}
Ctop_b_p  top_b_p  0  {ctop}
Ctop_b_n  top_b_n  0  {ctop}

.model top_reset sw(vt={vddd/2} vh=0.1 ron=100 roff=1e12)
Sreset_a_p  top_a_p  0  reset_a  0  top_reset
Sreset_a_n  top_a_n  0  reset_a  0  top_reset
Sreset_b_p  top_b_p  0  reset_b  0  top_reset
Sreset_b_n  top_b_n  0  reset_b  0  top_reset

* ============================================================================
* Analysis
* ============================================================================

* The boost, hold and selector nodes have no DC path, so the operating
* point needs the 1 Gohm leak of the sampler bench at the cold corner.
.options method=gear reltol=1e-4 rshunt=1e9

.control
save v(top_a_p) v(top_a_n) v(top_b_p) v(top_b_n) v(inp_src) v(inn_src)

* three instants a channel at each level
tran 100p 155n

let top_a = v(top_a_p) - v(top_a_n)
let top_b = v(top_b_p) - v(top_b_n)
let input = v(inp_src) - v(inn_src)

* each channel's last instant of a level, read from 1.25 to 3.25 ns after
* its share switch opens
meas tran a_high  avg top_a  from=65n    to=67n
meas tran b_high  avg top_b  from=77.5n  to=79.5n
meas tran a_low   avg top_a  from=140n   to=142n
meas tran b_low   avg top_b  from=152.5n to=154.5n
meas tran in_high find input at=70n
meas tran in_low  find input at=145n

let gain_a = (a_high - a_low)/(in_high - in_low)
let gain_b = (b_high - b_low)/(in_high - in_low)
let gain_mismatch_pct = 200*abs(gain_a - gain_b)/(gain_a + gain_b)
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"
echo "gain_mismatch_pct = $&gain_mismatch_pct"
rusage time
.endc

.end
