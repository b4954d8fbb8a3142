v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch  StrongARM comparator with SR latch
------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=top_p}
C {ipin.sym} -500 -660 0 0 {name=p2 lab=top_n}
C {ipin.sym} -500 -620 0 0 {name=p3 lab=clk}
C {ipin.sym} -500 -580 0 0 {name=p4 lab=cmpen}
C {ipin.sym} -500 -540 0 0 {name=p5 lab=pd_ana}
C {opin.sym} -500 -500 0 0 {name=p6 lab=cmp_p}
C {opin.sym} -500 -460 0 0 {name=p7 lab=cmp_n}
C {iopin.sym} -500 -420 0 0 {name=p8 lab=vdda}
C {iopin.sym} -500 -380 0 0 {name=p9 lab=vss}
T {pd_ana is left unused: with cmpen low the clock gate holds
the StrongARM in reset and no static path remains,
while the latch keeps its last decision} -560 -300 0 0 0.25 0.25 {}
T {------------------------------------------------------------
clock gate, clk AND cmpen
------------------------------------------------------------} -260 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=Mgp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -220 -600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -180 -570 0 0 {name=l3 lab=fire_b}
C {lab_pin.sym} -180 -600 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mgp2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=cmpen}
C {lab_pin.sym} 20 -570 0 0 {name=l7 lab=fire_b}
C {lab_pin.sym} 20 -600 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -450 0 0 {name=Mgn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -480 0 0 {name=l9 lab=fire_b}
C {lab_pin.sym} -220 -450 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -180 -420 0 0 {name=l11 lab=gate_mid}
C {lab_pin.sym} -180 -450 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -350 0 0 {name=Mgn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -380 0 0 {name=l13 lab=gate_mid}
C {lab_pin.sym} -220 -350 0 0 {name=l14 lab=cmpen}
C {lab_pin.sym} -180 -320 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 -350 0 0 {name=l16 lab=vss}
T {clk sits next to the output so its edge,
not cmpen, times the decision.
4 um stacked NMOS and 3 um PMOS take
about 15 ps off the decision at cold} -140 -470 0 0 0.2 0.2 {}
T {------------------------------------------------------------
PMOS-input StrongARM
------------------------------------------------------------} 240 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=Mtail l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 380 -600 0 0 {name=l18 lab=fire_b}
C {lab_pin.sym} 420 -570 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 420 -600 0 0 {name=l20 lab=vdda}
T {8 um tail: a wider tail loads fire_b
and was slower at cold} 450 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=Minp l=0.26u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 280 -450 0 0 {name=l22 lab=top_p}
C {lab_pin.sym} 320 -420 0 0 {name=l23 lab=drain_a}
C {lab_pin.sym} 320 -450 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 0 {name=Minn l=0.26u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 480 -450 0 0 {name=l26 lab=top_n}
C {lab_pin.sym} 520 -420 0 0 {name=l27 lab=drain_b}
C {lab_pin.sym} 520 -450 0 0 {name=l28 lab=vdda}
T {12/0.26 um input pair. At 0.13 um the
length mismatch alone gave 6 mV sigma of
offset; 0.26 um cuts it about 3.5x, and
12 um holds the current at cold.
About 14 fF per input in reset} 560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mcpa l=0.15u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l29 lab=drain_a}
C {lab_pin.sym} 280 -300 0 0 {name=l30 lab=out_b}
C {lab_pin.sym} 320 -270 0 0 {name=l31 lab=out_a}
C {lab_pin.sym} 320 -300 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Mcpb l=0.15u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l33 lab=drain_b}
C {lab_pin.sym} 480 -300 0 0 {name=l34 lab=out_a}
C {lab_pin.sym} 520 -270 0 0 {name=l35 lab=out_b}
C {lab_pin.sym} 520 -300 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=Mcna l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l37 lab=out_a}
C {lab_pin.sym} 280 -150 0 0 {name=l38 lab=out_b}
C {lab_pin.sym} 320 -120 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=Mcnb l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l41 lab=out_b}
C {lab_pin.sym} 480 -150 0 0 {name=l42 lab=out_a}
C {lab_pin.sym} 520 -120 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 520 -150 0 0 {name=l44 lab=vss}
T {The input pair gains only about 2 before the
PMOS conduct, so their mismatch reaches the input
at half: 4/0.15 um, as long as cold timing allows.
NMOS 2/0.26 um regenerate sooner at 1.08 V than
at minimum length and match better} 560 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mra l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l45 lab=drain_a}
C {lab_pin.sym} 180 0 0 0 {name=l46 lab=fire_b}
C {lab_pin.sym} 220 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=Mrb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -30 0 0 {name=l49 lab=out_a}
C {lab_pin.sym} 330 0 0 0 {name=l50 lab=fire_b}
C {lab_pin.sym} 370 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 370 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mrc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l53 lab=out_b}
C {lab_pin.sym} 480 0 0 0 {name=l54 lab=fire_b}
C {lab_pin.sym} 520 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=Mrd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -30 0 0 {name=l57 lab=drain_b}
C {lab_pin.sym} 630 0 0 0 {name=l58 lab=fire_b}
C {lab_pin.sym} 670 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 670 0 0 0 {name=l60 lab=vss}
T {reset to vss in the clk-low half, 0.5 um each,
discharges about 10 fF well within 1.25 ns} 720 0 0 0 0.2 0.2 {}
T {out_b rises when top_p is above top_n,
because the top_n input then carries more current} 240 120 0 0 0.2 0.2 {}
T {------------------------------------------------------------
output inverters and NAND SR latch
------------------------------------------------------------} 1140 -780 0 0 0.3 0.3 {}
T {The StrongARM resets both outputs low. An inverter on each
output makes the latch inputs high in reset, the hold state of a
NAND latch, and keeps the latch state off the regenerating nodes,
whose unequal loading otherwise shifts the decision} 1140 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -550 0 0 {name=Mia_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 0 {name=l201 lab=vdda}
C {lab_pin.sym} 1180 -550 0 0 {name=l202 lab=out_a}
C {lab_pin.sym} 1220 -520 0 0 {name=l203 lab=set_a}
C {lab_pin.sym} 1220 -550 0 0 {name=l204 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=Mia_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 0 {name=l205 lab=set_a}
C {lab_pin.sym} 1180 -450 0 0 {name=l206 lab=out_a}
C {lab_pin.sym} 1220 -420 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1220 -450 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -550 0 0 {name=Mib_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -580 0 0 {name=l209 lab=vdda}
C {lab_pin.sym} 1380 -550 0 0 {name=l210 lab=out_b}
C {lab_pin.sym} 1420 -520 0 0 {name=l211 lab=set_b}
C {lab_pin.sym} 1420 -550 0 0 {name=l212 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -450 0 0 {name=Mib_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 0 {name=l213 lab=set_b}
C {lab_pin.sym} 1380 -450 0 0 {name=l214 lab=out_b}
C {lab_pin.sym} 1420 -420 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1420 -450 0 0 {name=l216 lab=vss}
T {1 um NMOS and 0.6 um PMOS: the trip point
sits just above the level where both outputs
pause before regenerating, so set falls early} 1460 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=Mlpa1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l217 lab=vdda}
C {lab_pin.sym} 1180 -300 0 0 {name=l218 lab=set_b}
C {lab_pin.sym} 1220 -270 0 0 {name=l219 lab=cmp_p}
C {lab_pin.sym} 1220 -300 0 0 {name=l220 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=Mlpa2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l221 lab=vdda}
C {lab_pin.sym} 1380 -300 0 0 {name=l222 lab=cmp_n}
C {lab_pin.sym} 1420 -270 0 0 {name=l223 lab=cmp_p}
C {lab_pin.sym} 1420 -300 0 0 {name=l224 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=Mlna1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 0 {name=l225 lab=cmp_p}
C {lab_pin.sym} 1180 -180 0 0 {name=l226 lab=set_b}
C {lab_pin.sym} 1220 -150 0 0 {name=l227 lab=nand_a}
C {lab_pin.sym} 1220 -180 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=Mlna2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l229 lab=nand_a}
C {lab_pin.sym} 1180 -80 0 0 {name=l230 lab=cmp_n}
C {lab_pin.sym} 1220 -50 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1220 -80 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -300 0 0 {name=Mlpb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -330 0 0 {name=l233 lab=vdda}
C {lab_pin.sym} 1630 -300 0 0 {name=l234 lab=set_a}
C {lab_pin.sym} 1670 -270 0 0 {name=l235 lab=cmp_n}
C {lab_pin.sym} 1670 -300 0 0 {name=l236 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -300 0 0 {name=Mlpb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -330 0 0 {name=l237 lab=vdda}
C {lab_pin.sym} 1830 -300 0 0 {name=l238 lab=cmp_p}
C {lab_pin.sym} 1870 -270 0 0 {name=l239 lab=cmp_n}
C {lab_pin.sym} 1870 -300 0 0 {name=l240 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -180 0 0 {name=Mlnb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -210 0 0 {name=l241 lab=cmp_n}
C {lab_pin.sym} 1630 -180 0 0 {name=l242 lab=set_a}
C {lab_pin.sym} 1670 -150 0 0 {name=l243 lab=nand_b}
C {lab_pin.sym} 1670 -180 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -80 0 0 {name=Mlnb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -110 0 0 {name=l245 lab=nand_b}
C {lab_pin.sym} 1630 -80 0 0 {name=l246 lab=cmp_p}
C {lab_pin.sym} 1670 -50 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1670 -80 0 0 {name=l248 lab=vss}
T {1 um stacked NMOS and 1 um PMOS, a NAND
balanced for one kit inverter of load.
out_b rising (top_p above top_n) sets cmp_p} 1460 -230 0 0 0.2 0.2 {}
