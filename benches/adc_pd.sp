athwart adc_pd: whole converter held in power-down
* ----------------------------------------------------------------------------
* adc_pd.sp  analog current in power-down, clocks running
* ----------------------------------------------------------------------------

.include spice/sampler.spice
.include spice/athwart_core.spice
.include benches/harness.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* near full scale, so that every switch sees its largest leakage bias
vinp  inp_src  0  1.05
vinn  inn_src  0  0.15
rinp  inp_src  inp  50
rinn  inn_src  inn  50

vrst  rst_src  0  pwl(0 0 3n 0 3.05n {vddd})
vpd   pd_src   0  {vddd}

.options method=trap xtrtol=7 xmu=0.49 reltol=1e-3

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A transient from a defined start rather than an operating point, which
* can leave the latches metastable. The start-up charge is drawn within the
* first clks period at the fast corner; the average spans the last four.
.control
save i(vvdda) i(vrefp) i(vrefn) v(pd_ana)
tran 1n 100n uic
meas tran i_vdda  avg i(vvdda) from=50n to=100n
meas tran i_vrefp avg i(vrefp) from=50n to=100n
meas tran i_vrefn avg i(vrefn) from=50n to=100n
meas tran pd_low  min v(pd_ana) from=50n to=100n
let current_ua = (abs(i_vdda) + abs(i_vrefp) + abs(i_vrefn))*1e6
echo "current_ua = $&current_ua"
echo "pd_ana_min_v = $&pd_low"
rusage time
.endc

.end
