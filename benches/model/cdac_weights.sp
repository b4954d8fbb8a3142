* ----------------------------------------------------------------------------
* cdac_weights.sp  bit weights of both sub-DACs at the top plates
* ----------------------------------------------------------------------------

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
* Reset and code sequence
* ============================================================================

* The top plates are reset to vss at mid code until 1.5 ns, brought to the
* conversion common mode from 1.75 to 3.75 ns and then float. From 5 ns
* each of bits 0 to 6 in turn is set for 1.25 ns and then cleared. Bit 7 is
* cleared at 22.5 ns and set again at 23.75 ns. Both channels step together.
Vreset   reset_in  0  PWL(0 {vddd} 1.5n {vddd} 1.55n 0)
Vhigh    high_in   0  {vddd}
Vcode0   code0_in  0  PULSE(0 {vddd}  5.0n 50p 50p 1.2n 100n)
Vcode1   code1_in  0  PULSE(0 {vddd}  7.5n 50p 50p 1.2n 100n)
Vcode2   code2_in  0  PULSE(0 {vddd} 10.0n 50p 50p 1.2n 100n)
Vcode3   code3_in  0  PULSE(0 {vddd} 12.5n 50p 50p 1.2n 100n)
Vcode4   code4_in  0  PULSE(0 {vddd} 15.0n 50p 50p 1.2n 100n)
Vcode5   code5_in  0  PULSE(0 {vddd} 17.5n 50p 50p 1.2n 100n)
Vcode6   code6_in  0  PULSE(0 {vddd} 20.0n 50p 50p 1.2n 100n)
Vcode7   code7_in  0  PULSE({vddd} 0 22.5n 50p 50p 1.2n 100n)

Xbreset_a  reset_a  reset_in  vddd 0 sg13g2_buf_2
Xbreset_b  reset_b  reset_in  vddd 0 sg13g2_buf_2
Xbcmpen    cmpen    high_in   vddd 0 sg13g2_buf_2

Xba7  dac_a7  code7_in  vddd 0 sg13g2_buf_2
Xba6  dac_a6  code6_in  vddd 0 sg13g2_buf_2
Xba5  dac_a5  code5_in  vddd 0 sg13g2_buf_2
Xba4  dac_a4  code4_in  vddd 0 sg13g2_buf_2
Xba3  dac_a3  code3_in  vddd 0 sg13g2_buf_2
Xba2  dac_a2  code2_in  vddd 0 sg13g2_buf_2
Xba1  dac_a1  code1_in  vddd 0 sg13g2_buf_2
Xba0  dac_a0  code0_in  vddd 0 sg13g2_buf_2
Xbb7  dac_b7  code7_in  vddd 0 sg13g2_buf_2
Xbb6  dac_b6  code6_in  vddd 0 sg13g2_buf_2
Xbb5  dac_b5  code5_in  vddd 0 sg13g2_buf_2
Xbb4  dac_b4  code4_in  vddd 0 sg13g2_buf_2
Xbb3  dac_b3  code3_in  vddd 0 sg13g2_buf_2
Xbb2  dac_b2  code2_in  vddd 0 sg13g2_buf_2
Xbb1  dac_b1  code1_in  vddd 0 sg13g2_buf_2
Xbb0  dac_b0  code0_in  vddd 0 sg13g2_buf_2

* ============================================================================
* Sub-DACs with their comparators
* ============================================================================

* Each comparator holds its StrongARM in reset (clk low, cmpen high), as it
* is while the CDAC settles in the converter.
Xdac_a  top_a_p top_a_n dac_a7 dac_a6 dac_a5 dac_a4 dac_a3 dac_a2 dac_a1 dac_a0
+       reset_a vrefp vrefn vdda 0 cdac
Xcmp_a  top_a_p top_a_n 0 cmpen 0 cmp_a_p cmp_a_n vdda 0 comparator
Xld_a_p load_a_p cmp_a_p vddd 0 sg13g2_inv_1
Xld_a_n load_a_n cmp_a_n vddd 0 sg13g2_inv_1

Xdac_b  top_b_p top_b_n dac_b7 dac_b6 dac_b5 dac_b4 dac_b3 dac_b2 dac_b1 dac_b0
+       reset_b vrefp vrefn vdda 0 cdac
Xcmp_b  top_b_p top_b_n 0 cmpen 0 cmp_b_p cmp_b_n vdda 0 comparator
Xld_b_p load_b_p cmp_b_p vddd 0 sg13g2_inv_1
Xld_b_n load_b_n cmp_b_n vddd 0 sg13g2_inv_1

* ============================================================================
* Common mode after the reset
* ============================================================================

* The share phase of the converter lifts the plates to about 0.3 V. Left at
* vss, the MSB step takes one plate 0.26 V below vss, and at the fast corner
* the reset NMOS then leaks 2% of bit 7 away within a nanosecond. Ideal
* switches do the lift here, because a transistor's junction would load the
* plates and scale every weight.
Vcommon  common    0  0.3
Vshare   share     0  PWL(0 0 1.75n 0 1.8n 1 3.7n 1 3.75n 0)
Sa_p     top_a_p  common  share 0  lift
Sa_n     top_a_n  common  share 0  lift
Sb_p     top_b_p  common  share 0  lift
Sb_n     top_b_n  common  share 0  lift
.model lift sw vt=0.5 vh=0 ron=100 roff=1e15

.ic v(cmp_a_p)=0 v(cmp_b_p)=0

.option method=gear reltol=1e-4
.save v(top_a_p) v(top_a_n) v(top_b_p) v(top_b_n)

.control
tran 100p 25n

let diff_a = v(top_a_p) - v(top_a_n)
let diff_b = v(top_b_p) - v(top_b_n)
let failed = 0

* Each step is read 0.1 ns before its source edge and again 1.15 ns later,
* just before the edge that undoes it. block_runs.py takes the weights.
foreach channel a b
  foreach bit 0 1 2 3 4 5 6 7
    let t_edge   = 2.5e-9 * ($bit + 2)
    let t_before = t_edge - 0.1e-9
    let t_after  = t_edge + 1.15e-9
    let before = 99
    let after  = 99
    meas tran before find diff_{$channel} at=$&t_before
    meas tran after find diff_{$channel} at=$&t_after
    if (abs(before) gt 9) or (abs(after) gt 9)
      let failed = failed + 1
    end
    echo dac_before_{$channel}_{$bit}_v = $&before
    echo dac_after_{$channel}_{$bit}_v = $&after
  end
end

if failed gt 0
  echo measurement failed $&failed times
end
rusage everything
.endc
