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

* The woken run holds pd from reset and releases it 0.7 ns before the
* sampling instant at 51.0 ns, outside pd's setup window. That is the worst
* phase, because the instant on the edge that first samples the release is
* the first one counted and leaves the fewest ticks until the fourth.
* make wake-sweep moves the release over the five ticks before that instant.
.param pd_level = 1
.param t_pd_off = 50.3n
vpd   pd_src   0  pwl(0 {pd_level*vddd} {t_pd_off} {pd_level*vddd}
+                      {t_pd_off + 50p} 0)

.options method=trap xtrtol=7 xmu=0.49 reltol=1e-3

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Both runs end just after the word of the fourth instant (88.5 ns) is on
* code, 26.25 ns later. No node inside the macro gets an initial condition,
* because every channel shares and re-tracks before that instant.
.control
set wr_singlescale
set wr_vecnames
save v(valid) v(chan) v(clks) v(pd_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100p 117n
wrdata wake_pd.dat v(valid) v(chan) v(clks) v(pd_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage time

alterparam pd_level = 0
reset
tran 100p 117n
wrdata wake_ref.dat v(valid) v(chan) v(clks) v(pd_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage time
.endc

.end
