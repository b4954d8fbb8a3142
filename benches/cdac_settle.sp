* cdac_settle  CDAC settling after the largest code steps
* ----------------------------------------------------------------------------
* cdac_settle.sp  CDAC settling after the largest code steps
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
Vcommon  common    0  0.3

* ============================================================================
* Code sequence
* ============================================================================

* One step every 2.5 ns from mid code: MSB out with bit 6 in, back, MSB out
* with every lower bit in, back, all bits low, and back to mid code.
Vcode7  code7_in  0  PWL(0 {vddd} 3.0n {vddd} 3.05n 0 5.5n 0 5.55n {vddd} 8.0n {vddd} 8.05n 0 10.5n 0 10.55n {vddd} 13.0n {vddd} 13.05n 0 15.5n 0 15.55n {vddd})
Vcode6  code6_in  0  PWL(0 0 3.0n 0 3.05n {vddd} 5.5n {vddd} 5.55n 0 8.0n 0 8.05n {vddd} 10.5n {vddd} 10.55n 0)
Vcode5  code5_in  0  PWL(0 0 8.0n 0 8.05n {vddd} 10.5n {vddd} 10.55n 0)
Vcode4  code4_in  0  PWL(0 0 8.0n 0 8.05n {vddd} 10.5n {vddd} 10.55n 0)
Vcode3  code3_in  0  PWL(0 0 8.0n 0 8.05n {vddd} 10.5n {vddd} 10.55n 0)
Vcode2  code2_in  0  PWL(0 0 8.0n 0 8.05n {vddd} 10.5n {vddd} 10.55n 0)
Vcode1  code1_in  0  PWL(0 0 8.0n 0 8.05n {vddd} 10.5n {vddd} 10.55n 0)
Vcode0  code0_in  0  PWL(0 0 8.0n 0 8.05n {vddd} 10.5n {vddd} 10.55n 0)
Vreset  reset_in  0  0
Vshare  share_in  0  PWL(0 {vddd} 1.5n {vddd} 1.55n 0)

Xb7  code7_buf  code7_in  vddd 0 sg13g2_buf_2
Xb6  code6  code6_in  vddd 0 sg13g2_buf_2
Xb5  code5  code5_in  vddd 0 sg13g2_buf_2
Xb4  code4  code4_in  vddd 0 sg13g2_buf_2
Xb3  code3  code3_in  vddd 0 sg13g2_buf_2
Xb2  code2  code2_in  vddd 0 sg13g2_buf_2
Xb1  code1  code1_in  vddd 0 sg13g2_buf_2
Xb0  code0  code0_in  vddd 0 sg13g2_buf_2
Xbr  reset  reset_in  vddd 0 sg13g2_buf_2
Xbs  share  share_in  vddd 0 sg13g2_buf_2

* ammeter between the MSB buffer and its pin, for the pin load
Vload7  code7_buf  code7  0

* ============================================================================
* Device under test
* ============================================================================

Xdac  top_p top_n code7 code6 code5 code4 code3 code2 code1 code0 reset vrefp vrefn vdda 0 cdac

* the top plates start at the conversion common mode through two bench
* switches that open before the first step
Xsp   top_p share common 0 sg13_lv_nmos w=2u l=0.13u
Xsn   top_n share common 0 sg13_lv_nmos w=2u l=0.13u

.option method=gear reltol=1e-4
.save v(top_p) v(top_n) v(code7) v(vddd) v(vdda) i(Vload7) i(Vdda) i(Vrefp) i(Vrefn)

.control
tran 2p 18.5n

meas tran supply find v(vddd) at=1n
let threshold = supply / 2
let diff   = v(top_p) - v(top_n)
let lsb    = 1
let worst  = 0
let failed = 0

* the first step moves 64 LSB and sets the LSB size
foreach step 1 2 3 4 5 6
  let t_code = 99
  let p_start = 99
  let n_start = 99
  let p_final = 99
  let n_final = 99
  meas tran t_code when v(code7)=$&threshold cross=$step

  * the start values are taken ahead of the edge, because the driver gates
  * kick the bottom plates while the code input is still switching
  let t_start = t_code - 0.3e-9
  let t_end = t_code + 2.3e-9
  meas tran p_start find v(top_p) at=$&t_start
  meas tran n_start find v(top_n) at=$&t_start
  meas tran p_final find v(top_p) at=$&t_end
  meas tran n_final find v(top_n) at=$&t_end
  if $step eq 1
    let lsb = abs((p_final - n_final) - (p_start - n_start)) / 64
  end
  let error = abs(diff - (p_final - n_final))
  let late = (error gt lsb / 4) * (time gt t_code) * (time lt t_end)
  let settle = vecmax(late * time) - t_code
  if (t_code gt 1e-6) or (abs(p_start) gt 9) or (abs(n_start) gt 9) or (abs(p_final) gt 9) or (abs(n_final) gt 9)
    let failed = failed + 1
  end

  * every step leaves the tolerance band at first
  if settle le 0
    let failed = failed + 1
  end
  if settle gt worst
    let worst = settle
  end
  echo step $step settles in $&settle s
end

* pin load from the charge of the first MSB edge, energy of the six steps
* and the idle current once every step has settled
meas tran pin_charge integ i(Vload7) from=2.9n to=3.9n
let code7_load_ff = abs(pin_charge) / supply * 1e15
let drive_power = -v(vdda) * i(Vdda)
let ref_power = -0.85 * i(Vrefp) - 0.35 * i(Vrefn)
meas tran drive_energy integ drive_power from=2.5n to=18.5n
meas tran ref_energy integ ref_power from=2.5n to=18.5n
let vdda_pj = drive_energy * 1e12
let ref_pj = ref_energy * 1e12
meas tran idle_vdda avg i(Vdda) from=18n to=18.5n
meas tran idle_vrefp avg i(Vrefp) from=18n to=18.5n
meas tran idle_vrefn avg i(Vrefn) from=18n to=18.5n
let idle_ua = (abs(idle_vdda) + abs(idle_vrefp) + abs(idle_vrefn)) * 1e6
echo code7_load_ff = $&code7_load_ff
echo vdda_pj = $&vdda_pj
echo ref_pj = $&ref_pj
echo idle_ua = $&idle_ua

* a failed measure keeps its sentinel of 99 and fails the figure
let settle_ns = worst * 1e9
let lsb_mv = lsb * 1e3
if (lsb_mv lt 2) or (lsb_mv gt 8)
  let failed = failed + 1
end
echo lsb_mv = $&lsb_mv
if failed eq 0
  echo settle_ns = $&settle_ns
else
  echo settle_ns = 1e9
end
rusage time
.endc

.end
