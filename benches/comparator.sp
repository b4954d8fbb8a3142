* comparator  decision time and hold through the reset half
* ----------------------------------------------------------------------------
* comparator.sp  decision time and hold through the reset half
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and references
* ============================================================================

Vdda     vdda      0  {vdd}
Vddd     vddd      0  {vddd}
Vrefp    refp_src  0  0.85
Vrefn    refn_src  0  0.35
Rrefp    refp_src  vrefp  10
Rrefn    refn_src  vrefn  10
Vstartp  start_p   0  0.301
Vstartn  start_n   0  0.299

* ============================================================================
* Phases and codes
* ============================================================================

* Twelve decisions on the rising clk edges at 5.0 to 17.5 ns and 22.5 to
* 35.0 ns. cmpen is low over the edge at 20 ns, which must not fire. The top
* plates start 2 mV apart and then float, and code 128 + k moves them by k LSB
* (about 3.6 mV with the comparator's input load), which gives these inputs:
*   k           0     1     1    0    0    65    0     1   -8     1     1   -64
*   input mV   +2  -1.6  -1.6   +2   +2  -235   +2  -1.6  +31  -1.6  -1.6  +235
Vclk    clk_in    0  PULSE(0 {vddd} 5n 20p 20p 1.23n 2.5n)
Vcmpen  cmpen_in  0  PWL(0 0 3.75n 0 3.8n {vddd} 19.375n {vddd} 19.425n 0 21.875n 0 21.925n {vddd} 36.875n {vddd} 36.925n 0)
Vshare  share_in  0  PWL(0 {vddd} 2n {vddd} 2.05n 0)
Vreset  reset_in  0  0

Vcode7  code7_in  0  PWL(0 {vddd} 26.25n {vddd} 26.3n 0 28.75n 0 28.8n {vddd} 33.75n {vddd} 33.8n 0)
Vcode6  code6_in  0  PWL(0 0 16.25n 0 16.3n {vddd} 21.25n {vddd} 21.3n 0 26.25n 0 26.3n {vddd} 28.75n {vddd} 28.8n 0 33.75n 0 33.8n {vddd})
Vcode5  code5_in  0  PWL(0 0 26.25n 0 26.3n {vddd} 28.75n {vddd} 28.8n 0)
Vcode4  code4_in  0  PWL(0 0 26.25n 0 26.3n {vddd} 28.75n {vddd} 28.8n 0)
Vcode3  code3_in  0  PWL(0 0 26.25n 0 26.3n {vddd} 28.75n {vddd} 28.8n 0)
Vcode2  code2_in  0  0
Vcode1  code1_in  0  0
Vcode0  code0_in  0  PWL(0 0 6.25n 0 6.3n {vddd} 11.25n {vddd} 11.3n 0 16.25n 0 16.3n {vddd} 21.25n {vddd} 21.3n 0 23.75n 0 23.8n {vddd} 26.25n {vddd} 26.3n 0 28.75n 0 28.8n {vddd} 33.75n {vddd} 33.8n 0)

Xbclk    clk    clk_in    vddd 0 sg13g2_buf_2
Xbcmpen  cmpen  cmpen_in  vddd 0 sg13g2_buf_2
Xbshare  share  share_in  vddd 0 sg13g2_buf_2
Xbreset  reset  reset_in  vddd 0 sg13g2_buf_2
Xb7      code7  code7_in  vddd 0 sg13g2_buf_2
Xb6      code6  code6_in  vddd 0 sg13g2_buf_2
Xb5      code5  code5_in  vddd 0 sg13g2_buf_2
Xb4      code4  code4_in  vddd 0 sg13g2_buf_2
Xb3      code3  code3_in  vddd 0 sg13g2_buf_2
Xb2      code2  code2_in  vddd 0 sg13g2_buf_2
Xb1      code1  code1_in  vddd 0 sg13g2_buf_2
Xb0      code0  code0_in  vddd 0 sg13g2_buf_2

* ============================================================================
* CDAC, comparator and output loads
* ============================================================================

Xdac   top_p top_n code7 code6 code5 code4 code3 code2 code1 code0 reset vrefp vrefn vdda 0 cdac

* start-up switches, open from 2 ns
Xsp    top_p share start_p 0 sg13_lv_nmos w=2u l=0.13u
Xsn    top_n share start_n 0 sg13_lv_nmos w=2u l=0.13u

Xdut   top_p top_n clk cmpen 0 cmp_p cmp_n vdda 0 comparator
Xloadp load_p cmp_p vddd 0 sg13g2_inv_1
Xloadn load_n cmp_n vddd 0 sg13g2_inv_1

* the latch starts holding cmp_p low
.ic v(cmp_p)=0

.option method=gear reltol=1e-4
.save v(top_p) v(top_n) v(clk) v(cmp_p) v(cmp_n) v(vdda)

.control
tran 2p 38.5n

meas tran supply find v(vdda) at=1n
let half = supply / 2
let high = 0.9 * supply
let low  = 0.1 * supply
let diff = v(top_p) - v(top_n)

let decision_worst = 0
let held_errors    = 0
let wrong          = 0
let failed         = 0
let previous       = 0
let t_next         = 0
let timed          = 0

* rising clk edges of the twelve decisions, the sixth edge is masked by cmpen
let count = 0
foreach edge 1 2 3 4 5 6 8 9 10 11 12 13
  let count = count + 1
  let t_clk  = 99
  let t_fall = 99
  let p_end  = 99
  let n_end  = 99
  let input  = 99
  meas tran t_clk when v(clk)=$&half rise=$edge
  meas tran t_fall when v(clk)=$&half fall=$edge
  let t_before = t_clk - 10e-12
  meas tran input find diff at=$&t_before
  meas tran p_end find v(cmp_p) at=$&t_fall
  meas tran n_end find v(cmp_n) at=$&t_fall
  if (t_clk gt 1) or (t_fall gt 1) or (abs(input) gt 9) or (abs(p_end) gt 9) or (abs(n_end) gt 9)
    let failed = failed + 1
  end

  * decision at the end of the clk-high half
  let decided = 0
  if (p_end gt high) and (n_end lt low)
    let decided = 1
  end
  if (p_end lt low) and (n_end gt high)
    let decided = -1
  end
  if decided * input le 0
    let wrong = wrong + 1
  end

  * delay to the later output crossing, for a decision that flips the latch
  let delay = 0
  if (decided ne previous) and (decided ne 0)
    let t_rise = 99
    let t_drop = 99
    if decided gt 0
      meas tran t_rise when v(cmp_p)=$&half rise=1 td=$&t_clk
      meas tran t_drop when v(cmp_n)=$&half fall=1 td=$&t_clk
    else
      meas tran t_rise when v(cmp_n)=$&half rise=1 td=$&t_clk
      meas tran t_drop when v(cmp_p)=$&half fall=1 td=$&t_clk
    end
    if (t_rise gt 1) or (t_drop gt 1)
      let failed = failed + 1
    end
    let delay = t_rise - t_clk
    if t_drop gt t_rise
      let delay = t_drop - t_clk
    end
    if abs(input) lt 3e-3
      let timed = timed + 1
      if delay gt decision_worst
        let decision_worst = delay
      end
    end
  end
  let previous = decided

  * the clk-low half that follows, up to the next decision edge
  let t_next = 99
  if count lt 12
    let next_edge = $edge + 1
    if count eq 6
      let next_edge = $edge + 2
    end
    meas tran t_next when v(clk)=$&half rise=$&next_edge
  else
    let t_next = 38.4e-9
  end
  let window = (time gt t_fall + 20e-12) * (time lt t_next)
  if (t_next gt 1) or (vecmax(window) lt 1)
    let failed = failed + 1
  end
  let p_max = vecmax(window * v(cmp_p))
  let p_min = supply - vecmax(window * (supply - v(cmp_p)))
  let n_max = vecmax(window * v(cmp_n))
  let n_min = supply - vecmax(window * (supply - v(cmp_n)))
  let lost = 0
  if (decided gt 0) and ((p_min lt high) or (n_max gt low))
    let lost = 1
  end
  if (decided lt 0) and ((p_max gt low) or (n_min lt high))
    let lost = 1
  end
  if decided eq 0
    let lost = 1
  end
  let held_errors = held_errors + lost

  let input_mv = input * 1e3
  let delay_ps = delay * 1e12
  echo decision $&count input $&input_mv mV decided $&decided delay $&delay_ps ps lost $&lost
end

* a failed measure keeps its sentinel of 99 and fails every figure, and so
* does a sequence with fewer than the six timed 2 mV flips
if timed ne 6
  let failed = failed + 1
end
if failed eq 0
  let decision_ns = decision_worst * 1e9
  echo decision_ns = $&decision_ns
  echo held_errors = $&held_errors
  echo wrong_decisions = $&wrong
else
  echo measurement failed $&failed times
  echo decision_ns = 1e9
  echo held_errors = 1e9
  echo wrong_decisions = 1e9
end
rusage time
.endc

.end
