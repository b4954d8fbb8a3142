* ----------------------------------------------------------------------------
* comparator_noise.sp  comparator input-referred noise, estimated from .noise
* ----------------------------------------------------------------------------

* The noise of a decision is an estimate from .noise, because ngspice has
* no periodic noise analysis. block_runs.py integrates the input-referred
* density from 1 MHz up through the sinc^2 of an integration window T, a
* noise bandwidth of 1/(2T). Slower noise stays within one 64-sample record
* and acts there as offset.

* ============================================================================
* Supplies and common mode
* ============================================================================

Vdda     vdda      0  {vdd}
Vddd     vddd      0  {vddd}
Vcommon  common    0  0.3
Vhigh    high_in   0  {vddd}

Xbhigh   high   high_in   vddd 0 sg13g2_buf_2

* ============================================================================
* Comparator for the integration time
* ============================================================================

* T runs from fire_b falling through vdd/2, which turns the tail on, to the
* outputs' common mode reaching vdd/4, just under the threshold of the NMOS
* pair (0.34 V at typ), which then regenerates.
Vclk     clk_in    0  PULSE(0 {vddd} 0.5n 20p 20p 1.23n 2.5n)
Xbclk    clk    clk_in    vddd 0 sg13g2_buf_2

Xtiming  common common clk high 0 timing_p timing_n vdda 0 comparator
Xld_t_p  load_t_p timing_p vddd 0 sg13g2_inv_1
Xld_t_n  load_t_n timing_n vddd 0 sg13g2_inv_1

* ============================================================================
* Comparator frozen in its integration phase
* ============================================================================

* The StrongARM is frozen early in its integration phase: clk and cmpen
* high, both inputs at 0.3 V, and its drains and outputs held at vdd/4 and
* 0 V through 1 H. From 1 MHz up the inductors are open next to the cell's
* own impedances, so the drains float on their capacitance as they do while
* integrating.
Vdiff    noise_p  common  DC 0 AC 1
Xnoise   noise_p common high high 0 noise_cmp_p noise_cmp_n vdda 0 comparator
Xld_n_p  load_n_p noise_cmp_p vddd 0 sg13g2_inv_1
Xld_n_n  load_n_n noise_cmp_n vddd 0 sg13g2_inv_1

* The inductors reach nets inside the cell by their flattened names. A drain
* net renamed in comparator.sch would leave them on a new, unconnected net,
* which the check on the hold current below catches.
Vhold_d  hold_drain   0  {vdd/4}
Vhold_h  hold_high    0  {vdd}
Ld_a     xnoise.drain_a  hold_drain  1
Ld_b     xnoise.drain_b  hold_drain  1
Lo_a     xnoise.out_a    0           1
Lo_b     xnoise.out_b    0           1

* the SR latch is held in one state, away from its metastable point
Lc_p     noise_cmp_p  0          1
Lc_n     noise_cmp_n  hold_high  1

.ic v(timing_p)=0

.option method=gear reltol=1e-4

* KLU breaks .noise, so the sparse solver is taken whatever the header sets
.option sparse

.control
let failed = 0

* ============================================================================
* Integration time
* ============================================================================

* The holds are shorted for the transient, because 1 H there makes the
* frozen comparator stiff enough to stop it at its first steps.
foreach hold ld_a ld_b lo_a lo_b lc_p lc_n
  alter $hold = 1e-9
end
tran 2p 2n
meas tran supply find v(vddd) at=0.1n
let half    = supply / 2
let quarter = supply / 4
let t_clk   = 99
let t_on    = 99
let t_end   = 99
let output_common = (v(xtiming.out_a) + v(xtiming.out_b)) / 2
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_on when v(xtiming.fire_b)=$&half fall=1 td=$&t_clk
meas tran t_end when output_common=$&quarter rise=1 td=$&t_on
let window = t_end - t_on
if (t_end gt 1) or (window le 0)
  let failed = failed + 1
end
set window = "$&window"

* ============================================================================
* Input-referred density
* ============================================================================

foreach hold ld_a ld_b lo_a lo_b lc_p lc_n
  alter $hold = 1
end
op
let hold_current = abs(i(vhold_d))
if hold_current lt 1e-6
  let failed = failed + 1
end
set failed = "$&failed"

noise v(xnoise.drain_b, xnoise.drain_a) vdiff dec 50 1meg 100g
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum

if $failed eq 0
  echo cmp_noise_window_s = $window
  echo the comparator noise is an estimate from .noise and block_runs.py integrates it
else
  echo measurement failed $failed times
end
.endc
