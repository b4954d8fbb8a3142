* ----------------------------------------------------------------------------
* comparator_model.sp  comparator threshold, decision delay and regeneration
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
* Clock, copy phase and codes
* ============================================================================

* Rising clk edges at 0.5, 3.0, 5.5 and 8.0 ns. The inputs are copied onto
* the top plates until 0.33 ns before each edge and between the decisions,
* so the plates float at every edge as they do in the converter.
Vclk     clk_in    0  PULSE(0 {vddd} 0.5n 20p 20p 1.23n 2.5n)
Vcopy    copy_in   0  PWL(0 {vddd} 0.15n {vddd} 0.17n 0
+                         1.85n 0 1.87n {vddd} 2.65n {vddd} 2.67n 0
+                         4.35n 0 4.37n {vddd} 5.15n {vddd} 5.17n 0
+                         6.85n 0 6.87n {vddd} 7.65n {vddd} 7.67n 0)
Vhigh    high_in   0  {vddd}
Vlow     low_in    0  0

Xbclk    clk    clk_in    vddd 0 sg13g2_buf_2
Xbcopy   copy   copy_in   vddd 0 sg13g2_buf_2
Xbcmpen  cmpen  high_in   vddd 0 sg13g2_buf_2
Xbhigh   high   high_in   vddd 0 sg13g2_buf_2
Xblow    low    low_in    vddd 0 sg13g2_buf_2

* ============================================================================
* Inputs, set from the control block
* ============================================================================

Vin_a_p  in_a_p  0  PWL(0 0.3 20n 0.3)
Vin_a_n  in_a_n  0  PWL(0 0.3 20n 0.3)
Vin_b_p  in_b_p  0  PWL(0 0.3 20n 0.3)
Vin_b_n  in_b_n  0  PWL(0 0.3 20n 0.3)

* 16 um switches settle each copy to microvolts. 4 um left up to 0.6 mV of
* the previous decision's kickback at the slow corner.
Xsw_a_p  top_a_p  copy  in_a_p  0  sg13_lv_nmos w=16u l=0.13u
Xsw_a_n  top_a_n  copy  in_a_n  0  sg13_lv_nmos w=16u l=0.13u
Xsw_b_p  top_b_p  copy  in_b_p  0  sg13_lv_nmos w=16u l=0.13u
Xsw_b_n  top_b_n  copy  in_b_n  0  sg13_lv_nmos w=16u l=0.13u

* ============================================================================
* Both channels at mid code
* ============================================================================

Xdac_a  top_a_p top_a_n high low low low low low low low low vrefp vrefn vdda 0 cdac
Xcmp_a  top_a_p top_a_n clk cmpen 0 cmp_a_p cmp_a_n vdda 0 comparator
Xld_a_p load_a_p cmp_a_p vddd 0 sg13g2_inv_1
Xld_a_n load_a_n cmp_a_n vddd 0 sg13g2_inv_1

Xdac_b  top_b_p top_b_n high low low low low low low low low vrefp vrefn vdda 0 cdac
Xcmp_b  top_b_p top_b_n clk cmpen 0 cmp_b_p cmp_b_n vdda 0 comparator
Xld_b_p load_b_p cmp_b_p vddd 0 sg13g2_inv_1
Xld_b_n load_b_n cmp_b_n vddd 0 sg13g2_inv_1

* both latches start holding a 0
.ic v(cmp_a_p)=0 v(cmp_b_p)=0

.option method=gear reltol=1e-4
.save v(vddd) v(clk) v(top_a_p) v(top_a_n) v(top_b_p) v(top_b_n)
+     v(cmp_a_p) v(cmp_a_n) v(cmp_b_p) v(cmp_b_n)

.control

* ============================================================================
* Search state
* ============================================================================

* Vectors made before the first analysis live in the constant plot and so
* keep their values across the runs. Each channel's search brackets the
* threshold between -16 and +16 mV of source difference.
let low        = vector(2) * 0 - 16e-3
let high       = vector(2) * 0 + 16e-3
let input_low  = vector(2) * 0
let input_high = vector(2) * 0
let seen_low   = vector(2) * 0
let seen_high  = vector(2) * 0
let delays     = vector(8) * 0
let inputs     = vector(8) * 0
let level      = vector(4) * 0
let sequence   = vector(16) * 0
let level_p    = vector(16) * 0
let level_n    = vector(16) * 0
let failed     = 0
let runs       = 0

* ============================================================================
* Threshold, by bisection on the first decision
* ============================================================================

* Eleven decisions narrow the 32 mV bracket to 16 uV of source difference.
while runs lt 11
  let index = 0
  foreach channel a b
    let middle = (low[index] + high[index]) / 2
    let level[0] = 0
    let level[1] = 0.3 + middle / 2
    let level[2] = 20e-9
    let level[3] = 0.3 + middle / 2
    alter @vin_{$channel}_p[pwl] = level
    let level[1] = 0.3 - middle / 2
    let level[3] = 0.3 - middle / 2
    alter @vin_{$channel}_n[pwl] = level
    let index = index + 1
  end

  tran 50p 1.9n
  meas tran supply find v(vddd) at=0.1n
  let half  = supply / 2
  let t_clk  = 99
  let t_fall = 99
  meas tran t_clk when v(clk)=$&half rise=1
  meas tran t_fall when v(clk)=$&half fall=1
  let t_input = t_clk - 10e-12
  let diff_a = v(top_a_p) - v(top_a_n)
  let diff_b = v(top_b_p) - v(top_b_n)

  let index = 0
  foreach channel a b
    let input = 99
    let p_end = 99
    let n_end = 99
    meas tran input find diff_{$channel} at=$&t_input
    meas tran p_end find v(cmp_{$channel}_p) at=$&t_fall
    meas tran n_end find v(cmp_{$channel}_n) at=$&t_fall

    * The latch starts at 0, so a decision still unresolved at the falling
    * edge reads as 0. That happens only microvolts from the threshold.
    let middle = (low[index] + high[index]) / 2
    if p_end gt n_end
      let high[index] = middle
      let input_high[index] = input
      let seen_high[index] = 1
    else
      let low[index] = middle
      let input_low[index] = input
      let seen_low[index] = 1
    end
    if (abs(input) gt 9) or (t_fall gt 1) or (p_end gt 9) or (n_end gt 9)
      let failed = failed + 1
    end
    let index = index + 1
  end
  destroy
  let runs = runs + 1
end

* both ends of each bracket must have been decided at least once
let index = 0
while index lt 2
  if (seen_low[index] eq 0) or (seen_high[index] eq 0)
    let failed = failed + 1
  end
  let index = index + 1
end

* ============================================================================
* Decision delay at 2 mV and 0.2 mV about the threshold
* ============================================================================

* The inputs change at 1.8, 4.3 and 6.8 ns, with the plates switched off,
* and alternate in sign so that every decision flips the latch.
let index = 0
foreach channel a b
  let centre = (low[index] + high[index]) / 2
  let sequence[0]  = 0
  let sequence[1]  = centre + 2e-3
  let sequence[2]  = 1.8e-9
  let sequence[3]  = centre + 2e-3
  let sequence[4]  = 1.82e-9
  let sequence[5]  = centre - 2e-3
  let sequence[6]  = 4.3e-9
  let sequence[7]  = centre - 2e-3
  let sequence[8]  = 4.32e-9
  let sequence[9]  = centre + 0.2e-3
  let sequence[10] = 6.8e-9
  let sequence[11] = centre + 0.2e-3
  let sequence[12] = 6.82e-9
  let sequence[13] = centre - 0.2e-3
  let sequence[14] = 20e-9
  let sequence[15] = centre - 0.2e-3

  * the odd entries carry the differences, split about 0.3 V
  let level_p = sequence
  let level_n = sequence
  let point = 1
  while point lt 16
    let level_p[point] = 0.3 + sequence[point] / 2
    let level_n[point] = 0.3 - sequence[point] / 2
    let point = point + 2
  end
  alter @vin_{$channel}_p[pwl] = level_p
  alter @vin_{$channel}_n[pwl] = level_n
  let index = index + 1
end

tran 5p 9.4n
meas tran supply find v(vddd) at=0.1n
let half  = supply / 2
let upper = 0.9 * supply
let lower = 0.1 * supply
let diff_a = v(top_a_p) - v(top_a_n)
let diff_b = v(top_b_p) - v(top_b_n)

* delays and overdrives are stored channel by channel in edge order
let index = 0
let slot  = 0
foreach channel a b
  foreach edge 1 2 3 4
    let t_clk  = 99
    let t_fall = 99
    let input  = 99
    let p_end  = 99
    let n_end  = 99
    let t_p    = 99
    let t_n    = 99
    meas tran t_clk when v(clk)=$&half rise=$edge
    meas tran t_fall when v(clk)=$&half fall=$edge
    let t_input = t_clk - 10e-12
    meas tran input find diff_{$channel} at=$&t_input
    meas tran p_end find v(cmp_{$channel}_p) at=$&t_fall
    meas tran n_end find v(cmp_{$channel}_n) at=$&t_fall

    * edges 1 and 3 decide 1, edges 2 and 4 decide 0
    if ($edge eq 1) or ($edge eq 3)
      meas tran t_p when v(cmp_{$channel}_p)=$&half rise=1 td=$&t_clk
      meas tran t_n when v(cmp_{$channel}_n)=$&half fall=1 td=$&t_clk
      if (p_end lt upper) or (n_end gt lower)
        let failed = failed + 1
      end
    else
      meas tran t_p when v(cmp_{$channel}_p)=$&half fall=1 td=$&t_clk
      meas tran t_n when v(cmp_{$channel}_n)=$&half rise=1 td=$&t_clk
      if (p_end gt lower) or (n_end lt upper)
        let failed = failed + 1
      end
    end
    if (t_fall gt 1) or (abs(input) gt 9) or (t_p gt 1) or (t_n gt 1)
      let failed = failed + 1
    end

    * the decision is complete when the later output crosses
    let later = t_p
    if t_n gt t_p
      let later = t_n
    end
    let delays[slot] = later - t_clk
    let inputs[slot] = input
    let slot = slot + 1
  end
  let index = index + 1
end

* ============================================================================
* Measurements, reduced to figures by block_runs.py
* ============================================================================

if failed eq 0
  let index = 0
  let slot  = 0
  foreach channel a b
    let value = input_low[index]
    echo cmp_bracket_low_{$channel}_v = $&value
    let value = input_high[index]
    echo cmp_bracket_high_{$channel}_v = $&value
    foreach edge 1 2 3 4
      let value = inputs[slot]
      echo cmp_input_{$channel}_{$edge}_v = $&value
      let value = delays[slot]
      echo cmp_delay_{$channel}_{$edge}_s = $&value
      let slot = slot + 1
    end
    let index = index + 1
  end
else
  echo measurement failed $&failed times
end
rusage everything
.endc
