* ----------------------------------------------------------------------------
* cdac_weights.sp  bit weights of both sub-DACs in place
* ----------------------------------------------------------------------------

* Block run of the real-number model, included after the corner's header,
* the cells and the kit's standard cells. The sub-DACs sit in the core with
* the sampler and the comparators, because the share switches and the wiring
* of the top plates take about 8% off every weight (doc/failures.rst, note 25).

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
* One sample of zero input for each channel
* ============================================================================

* The share lifts the reset plates to the conversion common mode (about
* 0.29 V), as in the converter, and the plates then float from 26.25 ns.
Vinp     inp_src   0  0.6
Vinn     inn_src   0  0.6
Rinp     inp_src   inp  50
Rinn     inn_src   inn  50

Vclks    clks_src     0  PWL(0 0 5n 0 5.05n {vddd} 10n {vddd} 10.05n 0 17.5n 0 17.55n {vddd} 22.5n {vddd} 22.55n 0)
Vslave_a slave_a_src  0  PWL(0 0 2.5n 0 2.55n {vddd} 11.2n {vddd} 11.25n 0)
Vslave_b slave_b_src  0  PWL(0 0 15n 0 15.05n {vddd} 23.7n {vddd} 23.75n 0)
Vreset_a reset_a_src  0  PWL(0 {vddd} 11.2n {vddd} 11.25n 0)
Vreset_b reset_b_src  0  PWL(0 {vddd} 23.7n {vddd} 23.75n 0)
Vshare_a share_a_src  0  PWL(0 0 12.5n 0 12.55n {vddd} 13.7n {vddd} 13.75n 0)
Vshare_b share_b_src  0  PWL(0 0 25n 0 25.05n {vddd} 26.2n {vddd} 26.25n 0)
Vlow     low_src      0  0
Vhigh    high_src     0  {vddd}

Xbuf_clks     clks     clks_src     vddd 0 sg13g2_buf_4
Xbuf_slave_a  slave_a  slave_a_src  vddd 0 sg13g2_buf_2
Xbuf_slave_b  slave_b  slave_b_src  vddd 0 sg13g2_buf_2
Xbuf_reset_a  reset_a  reset_a_src  vddd 0 sg13g2_buf_2
Xbuf_reset_b  reset_b  reset_b_src  vddd 0 sg13g2_buf_2
Xbuf_share_a  share_a  share_a_src  vddd 0 sg13g2_buf_2
Xbuf_share_b  share_b  share_b_src  vddd 0 sg13g2_buf_2
Xbuf_pd       pd_ana   low_src      vddd 0 sg13g2_buf_2
Xbuf_clk      clk      low_src      vddd 0 sg13g2_buf_2
Xbuf_cmpen    cmpen    high_src     vddd 0 sg13g2_buf_2

* ============================================================================
* Code steps, both channels together
* ============================================================================

* From 30 ns each of bits 0 to 6 in turn is set for 1.25 ns and cleared;
* bit 7 is cleared at 47.5 ns and set again 1.25 ns later.
Vcode0   code0_in  0  PULSE(0 {vddd}  30.0n 50p 50p 1.2n 100n)
Vcode1   code1_in  0  PULSE(0 {vddd}  32.5n 50p 50p 1.2n 100n)
Vcode2   code2_in  0  PULSE(0 {vddd}  35.0n 50p 50p 1.2n 100n)
Vcode3   code3_in  0  PULSE(0 {vddd}  37.5n 50p 50p 1.2n 100n)
Vcode4   code4_in  0  PULSE(0 {vddd}  40.0n 50p 50p 1.2n 100n)
Vcode5   code5_in  0  PULSE(0 {vddd}  42.5n 50p 50p 1.2n 100n)
Vcode6   code6_in  0  PULSE(0 {vddd}  45.0n 50p 50p 1.2n 100n)
Vcode7   code7_in  0  PULSE({vddd} 0  47.5n 50p 50p 1.2n 100n)

Xbuf_code7  code7  code7_in  vddd 0 sg13g2_buf_2
Xbuf_code6  code6  code6_in  vddd 0 sg13g2_buf_2
Xbuf_code5  code5  code5_in  vddd 0 sg13g2_buf_2
Xbuf_code4  code4  code4_in  vddd 0 sg13g2_buf_2
Xbuf_code3  code3  code3_in  vddd 0 sg13g2_buf_2
Xbuf_code2  code2  code2_in  vddd 0 sg13g2_buf_2
Xbuf_code1  code1  code1_in  vddd 0 sg13g2_buf_2
Xbuf_code0  code0  code0_in  vddd 0 sg13g2_buf_2

* ============================================================================
* Core, comparators in reset
* ============================================================================

Xcore inp inn clk clks slave_a slave_b share_a share_b reset_a reset_b
+ code7 code6 code5 code4 code3 code2 code1 code0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ cmpen cmpen pd_ana cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ vdda vrefp vrefn 0 athwart_core

* ============================================================================
* Analysis
* ============================================================================

.options method=gear reltol=1e-4 rshunt=1e9
.save v(xcore.top_a_p) v(xcore.top_a_n) v(xcore.top_b_p) v(xcore.top_b_n)

.control
tran 100p 50n

let diff_a = v(xcore.top_a_p) - v(xcore.top_a_n)
let diff_b = v(xcore.top_b_p) - v(xcore.top_b_n)

* Each step is read 0.1 ns before its source edge and again 1.15 ns later,
* just before the edge that undoes it. block_runs.py takes the weights.
foreach channel a b
  foreach bit 0 1 2 3 4 5 6 7
    let t_edge   = 30e-9 + 2.5e-9 * $bit
    let t_before = t_edge - 0.1e-9
    let t_after  = t_edge + 1.15e-9
    meas tran before find diff_{$channel} at=$&t_before
    meas tran after find diff_{$channel} at=$&t_after
    echo dac_before_{$channel}_{$bit}_v = $&before
    echo dac_after_{$channel}_{$bit}_v = $&after
  end
end
rusage time
.endc
