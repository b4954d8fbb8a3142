* ----------------------------------------------------------------------------
* sampler.spice  master switch and slave pair of the sampling network
* ----------------------------------------------------------------------------

.subckt sampler inp inn clks slave_a slave_b share_a share_b pd_ana
+ top_a_p top_a_n top_b_p top_b_n vdda vss

Xmaster inp inn clks pd_ana mp mn vdda vss master_switch
Xslaves mp mn slave_a slave_b share_a share_b pd_ana
+ top_a_p top_a_n top_b_p top_b_n vdda vss slave_pair

.ends sampler
