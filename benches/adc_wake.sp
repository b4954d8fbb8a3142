athwart adc_wake: fourth sample after power-down release
* ----------------------------------------------------------------------------
* adc_wake.sp  wake from power-down against a run never powered down
* ----------------------------------------------------------------------------

.include spice/sampler.spice
.include spice/athwart_core.spice
.include benches/harness.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* DC input near full scale (0.85 V differential, code near 240)
vinp  inp_src  0  1.025
vinn  inn_src  0  0.175
rinp  inp_src  inp  50
rinn  inn_src  inn  50

vrst  rst_src  0  pwl(0 0 3n 0 3.05n {vddd})

* pd is asserted for 200 ns and released 2.2 ns after a clk edge, away from
* every clk and clks edge
.param pd_level = 1
.param t_pd_on  = 120.3n
.param t_pd_off = 320.3n
vpd   pd_src   0  pwl(0 0 {t_pd_on} 0 {t_pd_on + 50p} {pd_level*vddd}
+                      {t_pd_off} {pd_level*vddd} {t_pd_off + 50p} 0)

.options method=gear reltol=1e-3

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(chan) v(clks) v(pd_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100p 400n
wrdata wake_pd.dat v(valid) v(chan) v(clks) v(pd_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage time

alterparam pd_level = 0
reset
tran 100p 400n
wrdata wake_ref.dat v(valid) v(chan) v(clks) v(pd_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage time
.endc

.end
