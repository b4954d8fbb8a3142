* comparator_offset  input-referred offset, hysteresis and input load
* ----------------------------------------------------------------------------
* comparator_offset.sp  input-referred offset, hysteresis and input load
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
* Clock, enable and codes
* ============================================================================

* Decisions on the rising clk edges from 5 ns, one every 2.5 ns. The ramp
* is copied onto the top plates in each clk-low half, and the plates float
* from 0.33 ns before each edge, as they do in the converter. The copying
* stops at 86 ns; code 192 (bit 6 set at 91.25 ns) then steps the floating
* plates by 64 LSB.
Vclk     clk_in    0  PULSE(0 {vddd} 5n 20p 20p 1.23n 2.5n)
Vcmpen   cmpen_in  0  PWL(0 0 3.75n 0 3.8n {vddd})
Vcopy    copy_in   0  PULSE(0 {vddd} 1.35n 20p 20p 0.8n 2.5n)
Vramp    ramp_in   0  PWL(0 {vddd} 86.25n {vddd} 86.3n 0)
Vreset   reset_in  0  0
Vhigh    high_in   0  {vddd}
Vlow     low_in    0  0
Vcode6   code6_in  0  PWL(0 0 91.25n 0 91.3n {vddd})

Xbclk    clk    clk_in    vddd 0 sg13g2_buf_2
Xbcmpen  cmpen  cmpen_in  vddd 0 sg13g2_buf_2
Xcopy    copy   copy_in   ramp_in  vddd 0 sg13g2_and2_2
Xbreset  reset  reset_in  vddd 0 sg13g2_buf_2
Xb7      code7  high_in   vddd 0 sg13g2_buf_2
Xb6      code6  code6_in  vddd 0 sg13g2_buf_2
Xblow    low    low_in    vddd 0 sg13g2_buf_2

* ============================================================================
* Differential input ramp
* ============================================================================

* Common mode 0.3 V. This coarse ramp runs from -40 to +40 mV in 5 mV
* steps per decision; the control block replaces it by the fine ramp.
Vinp     ramp_p    0  PWL(0 0.28 5n 0.28 45n 0.32)
Vinn     ramp_n    0  PWL(0 0.32 5n 0.32 45n 0.28)

Xsp      top_p  copy  ramp_p  0  sg13_lv_nmos w=4u l=0.13u
Xsn      top_n  copy  ramp_n  0  sg13_lv_nmos w=4u l=0.13u

* ============================================================================
* CDAC, comparator and output loads
* ============================================================================

Xdac   top_p top_n code7 code6 low low low low low low reset vrefp vrefn vdda 0 cdac
Xdut   top_p top_n clk cmpen 0 cmp_p cmp_n vdda 0 comparator
Xloadp load_p cmp_p vddd 0 sg13g2_inv_1
Xloadn load_n cmp_n vddd 0 sg13g2_inv_1

* Second comparator held in reset (clk low, cmpen high), whose top_p
* carries the AC probe for the input capacitance
Vprobep  probe_p   0  DC 0.3 AC 1
Vproben  probe_n   0  0.3
Xprobe   probe_p probe_n 0 vdda 0 probe_cmp_p probe_cmp_n vdda 0 comparator

.ic v(cmp_p)=0

.option method=gear reltol=1e-4
.save v(top_p) v(top_n) v(clk) v(cmp_p) v(cmp_n) v(vdda) i(vprobep)

.control

* ============================================================================
* Input capacitance in reset
* ============================================================================

ac lin 1 100meg 100meg
let cin_ff = abs(imag(i(vprobep))) / (2 * pi * 100e6) * 1e15
echo cin_ff = $&cin_ff

* ============================================================================
* Coarse ramp, upwards
* ============================================================================

tran 10p 47n

meas tran supply find v(vdda) at=1n
let half = supply / 2
let high = 0.9 * supply
let low  = 0.1 * supply
let failed = 0

let diff = v(top_p) - v(top_n)
let low_max  = -1
let high_min = 1
let edge = 1
while edge le 17
  let t_clk  = 99
  let t_fall = 99
  let input  = 99
  let p_end  = 99
  let n_end  = 99
  meas tran t_clk when v(clk)=$&half rise=$&edge
  meas tran t_fall when v(clk)=$&half fall=$&edge
  let t_before = t_clk - 10e-12
  meas tran input find diff at=$&t_before
  meas tran p_end find v(cmp_p) at=$&t_fall
  meas tran n_end find v(cmp_n) at=$&t_fall
  if (t_clk gt 1) or (t_fall gt 1) or (abs(input) gt 9)
    let failed = failed + 1
  end
  if (p_end gt high) and (n_end lt low) and (input lt high_min)
    let high_min = input
  end
  if (p_end lt low) and (n_end gt high) and (input gt low_max)
    let low_max = input
  end
  let edge = edge + 1
end
if (low_max lt -0.5) or (high_min gt 0.5)
  let failed = failed + 1
end
let coarse = (low_max + high_min) / 2
let coarse_mv = coarse * 1e3
echo coarse threshold $&coarse_mv mV

* vectors stay with their plot, so the count carries over as a variable
set coarse_failed = "$&failed"

* ============================================================================
* Fine ramp, up and down
* ============================================================================

* 0.5 mV per decision from coarse - 4 mV (edge 1) to coarse + 4 mV (edge 17)
* and back to coarse - 4 mV (edge 33)
let start = coarse - 4e-3
let peak  = coarse + 4e-3
let ramp_p = vector(10)
let ramp_n = vector(10)
let ramp_p[0] = 0
let ramp_p[1] = 0.3 + start / 2
let ramp_p[2] = 5e-9
let ramp_p[3] = 0.3 + start / 2
let ramp_p[4] = 45e-9
let ramp_p[5] = 0.3 + peak / 2
let ramp_p[6] = 85e-9
let ramp_p[7] = 0.3 + start / 2
let ramp_p[8] = 100e-9
let ramp_p[9] = 0.3 + start / 2
let ramp_n = ramp_p
let ramp_n[1] = 0.6 - ramp_p[1]
let ramp_n[3] = 0.6 - ramp_p[3]
let ramp_n[5] = 0.6 - ramp_p[5]
let ramp_n[7] = 0.6 - ramp_p[7]
let ramp_n[9] = 0.6 - ramp_p[9]
alter @vinp[pwl] = ramp_p
alter @vinn[pwl] = ramp_n

tran 10p 95.5n

meas tran supply find v(vdda) at=1n
let half = supply / 2
let high = 0.9 * supply
let low  = 0.1 * supply
let failed = $coarse_failed

let diff = v(top_p) - v(top_n)
let up_low   = -1
let up_high  = 1
let down_low  = -1
let down_high = 1
let edge = 1
while edge le 33
  let t_clk  = 99
  let t_fall = 99
  let input  = 99
  let p_end  = 99
  let n_end  = 99
  meas tran t_clk when v(clk)=$&half rise=$&edge
  meas tran t_fall when v(clk)=$&half fall=$&edge
  let t_before = t_clk - 10e-12
  meas tran input find diff at=$&t_before
  meas tran p_end find v(cmp_p) at=$&t_fall
  meas tran n_end find v(cmp_n) at=$&t_fall
  if (t_clk gt 1) or (t_fall gt 1) or (abs(input) gt 9)
    let failed = failed + 1
  end
  let decided = 0
  if (p_end gt high) and (n_end lt low)
    let decided = 1
  end
  if (p_end lt low) and (n_end gt high)
    let decided = -1
  end

  * the up ramp ends with edge 17
  if edge le 17
    if (decided gt 0) and (input lt up_high)
      let up_high = input
    end
    if (decided lt 0) and (input gt up_low)
      let up_low = input
    end
  else
    if (decided gt 0) and (input lt down_high)
      let down_high = input
    end
    if (decided lt 0) and (input gt down_low)
      let down_low = input
    end
  end
  let input_mv = input * 1e3
  echo decision $&edge input $&input_mv mV decided $&decided
  let edge = edge + 1
end
if (up_low lt -0.5) or (up_high gt 0.5) or (down_low lt -0.5) or (down_high gt 0.5)
  let failed = failed + 1
end

* ============================================================================
* LSB from a 64-LSB code step on the floating top plates
* ============================================================================

let step_before = 99
let step_after  = 99
let t_before = 90e-9
let t_after  = 95e-9
meas tran t_before when v(clk)=$&half rise=35
meas tran t_after when v(clk)=$&half rise=37
let t_before = t_before - 10e-12
let t_after  = t_after - 10e-12
meas tran step_before find diff at=$&t_before
meas tran step_after find diff at=$&t_after
* a higher code lowers top_p against top_n
let lsb = (step_before - step_after) / 64
if (lsb lt 1e-3) or (lsb gt 10e-3)
  let failed = failed + 1
end

* ============================================================================
* Figures
* ============================================================================

if failed eq 0
  let up_mv   = (up_low + up_high) / 2 * 1e3
  let down_mv = (down_low + down_high) / 2 * 1e3
  let offset_mv = (up_mv + down_mv) / 2
  let hysteresis_mv = up_mv - down_mv
  let lsb_mv = lsb * 1e3
  let offset_lsb = offset_mv / lsb_mv
  let offset_abs_lsb = abs(offset_lsb)
  echo threshold up $&up_mv mV down $&down_mv mV
  echo lsb_mv = $&lsb_mv
  echo offset_mv = $&offset_mv
  echo offset_lsb = $&offset_lsb
  echo offset_abs_lsb = $&offset_abs_lsb
  echo hysteresis_mv = $&hysteresis_mv
else
  echo measurement failed $&failed times
  echo lsb_mv = 1e9
  echo offset_mv = 1e9
  echo offset_lsb = 1e9
  echo offset_abs_lsb = 1e9
  echo hysteresis_mv = 1e9
end
rusage time
.endc

.end
