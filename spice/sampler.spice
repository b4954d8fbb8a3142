* ----------------------------------------------------------------------------
* sampler.spice  master switch and slave pair of the sampling network
* ----------------------------------------------------------------------------

.subckt sampler inp inn clks slave_a slave_b share_a share_b pd_ana
+ top_a_p top_a_n top_b_p top_b_n vdda vss

Xmaster inp inn clks pd_ana mp mn vdda vss master_switch
Xslaves mp mn slave_a slave_b share_a share_b pd_ana
+ top_a_p top_a_n top_b_p top_b_n vdda vss slave_pair

* estimated wire loads of the master nodes, about 80 um of Metal2 to both slaves
Cwire_mp  mp  vss  10f
Cwire_mn  mn  vss  10f

.ends sampler
