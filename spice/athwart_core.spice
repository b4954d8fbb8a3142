* ----------------------------------------------------------------------------
* athwart_core.spice  sampler, two sub-DACs and two comparators
* ----------------------------------------------------------------------------

.subckt athwart_core inp inn clk clks slave_a slave_b share_a share_b
+ reset_a reset_b
+ dac_a7 dac_a6 dac_a5 dac_a4 dac_a3 dac_a2 dac_a1 dac_a0
+ dac_b7 dac_b6 dac_b5 dac_b4 dac_b3 dac_b2 dac_b1 dac_b0
+ cmpen_a cmpen_b pd_ana cmp_a_p cmp_a_n cmp_b_p cmp_b_n
+ vdda vrefp vrefn vss

* ----------------------------------------------------------------------------
* Sampling network
* ----------------------------------------------------------------------------

xsampler inp inn clks slave_a slave_b share_a share_b pd_ana
+ top_a_p top_a_n top_b_p top_b_n vdda vss sampler

* ----------------------------------------------------------------------------
* Channel A
* ----------------------------------------------------------------------------

xdac_a top_a_p top_a_n dac_a7 dac_a6 dac_a5 dac_a4 dac_a3 dac_a2 dac_a1 dac_a0
+ reset_a vrefp vrefn vdda vss cdac
xcmp_a top_a_p top_a_n clk cmpen_a pd_ana cmp_a_p cmp_a_n vdda vss comparator

* ----------------------------------------------------------------------------
* Channel B
* ----------------------------------------------------------------------------

xdac_b top_b_p top_b_n dac_b7 dac_b6 dac_b5 dac_b4 dac_b3 dac_b2 dac_b1 dac_b0
+ reset_b vrefp vrefn vdda vss cdac
xcmp_b top_b_p top_b_n clk cmpen_b pd_ana cmp_b_p cmp_b_n vdda vss comparator

.ends athwart_core
