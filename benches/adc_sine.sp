athwart adc_sine: whole converter, 64-sample coherent sine
* ----------------------------------------------------------------------------
* adc_sine.sp  whole converter on a coherent sine
* ----------------------------------------------------------------------------

.include spice/sampler.spice
.include spice/athwart_core.spice
.include benches/harness.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 31 cycles in 64 samples at 80 MS/s, 1.8 Vpp differential, 50 ohm per side
.param fin   = 38.75meg
.param ampl  = 0.45
vinp  inp_src  0  sin(0.6 {ampl}  {fin} 0 0 10)
vinn  inn_src  0  sin(0.6 {-ampl} {fin} 0 0 10)
rinp  inp_src  inp  50
rinn  inn_src  inn  50

vrst  rst_src  0  pwl(0 0 3n 0 3.05n {vddd})
vpd   pd_src   0  0

* ngspice drops trtol to 1 for a circuit with XSPICE devices, and xtrtol
* puts it back to 7. Trap takes about a fifth fewer points than gear, and
* xmu 0.49 damps its ringing, which stopped a run with "timestep too small".
* The 1 Gohm leak on every node, as in the sampler bench, lets two mismatch
* seeds start and finish that stopped without it (doc/failures.rst, note 24).
.options method=trap xtrtol=7 xmu=0.49 reltol=1e-3 rshunt=1e9

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* 4 settling words and 64 recorded ones, the first valid one near 78 ns
.control
set wr_singlescale
set wr_vecnames
save v(valid) v(chan) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdda) v(vrefp) v(vrefn) i(vvdda) i(vrefp) i(vrefn)
tran 100p 922n

* power into the macro over the 64 recorded samples (800 ns)
let p_supply = -v(vdda)*i(vvdda) - v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn)
meas tran p_avg avg p_supply from=112.5n to=912.5n
let power_mw = p_avg*1000
echo "power_mw = $&power_mw"

wrdata words.dat v(valid) v(chan) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage time
.endc

.end
