v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch  PMOS-input double-tail comparator with NOR latch
------------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=top_p}
C {ipin.sym} -500 -660 0 0 {name=p2 lab=top_n}
C {ipin.sym} -500 -620 0 0 {name=p3 lab=clk}
C {ipin.sym} -500 -580 0 0 {name=p4 lab=cmpen}
C {ipin.sym} -500 -540 0 0 {name=p5 lab=pd_ana}
C {opin.sym} -500 -500 0 0 {name=p6 lab=cmp_p}
C {opin.sym} -500 -460 0 0 {name=p7 lab=cmp_n}
C {iopin.sym} -500 -420 0 0 {name=p8 lab=vdda}
C {iopin.sym} -500 -380 0 0 {name=p9 lab=vss}
T {pd_ana is not used. With cmpen low the clock gate holds
both stages in reset, so no static path remains
and the latch keeps its last decision} -560 -300 0 0 0.25 0.25 {}
T {------------------------------------------------------------
clock gate, clk AND cmpen
------------------------------------------------------------} -260 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -700 0 0 {name=Mgp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -730 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -220 -700 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -180 -670 0 0 {name=l3 lab=fire_b}
C {lab_pin.sym} -180 -700 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=Mgp2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} -20 -700 0 0 {name=l6 lab=cmpen}
C {lab_pin.sym} 20 -670 0 0 {name=l7 lab=fire_b}
C {lab_pin.sym} 20 -700 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -550 0 0 {name=Mgn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -580 0 0 {name=l9 lab=fire_b}
C {lab_pin.sym} -220 -550 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -180 -520 0 0 {name=l11 lab=gate_stack}
C {lab_pin.sym} -180 -550 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -450 0 0 {name=Mgn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -480 0 0 {name=l13 lab=gate_stack}
C {lab_pin.sym} -220 -450 0 0 {name=l14 lab=cmpen}
C {lab_pin.sym} -180 -420 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 -450 0 0 {name=l16 lab=vss}
T {clk sits next to the output so that its edge,
not cmpen, times the decision.
4 um stacked NMOS and 3 um PMOS drive
the first-stage tail, two resets and the fire inverter} -140 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=Mfp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} -220 -250 0 0 {name=l18 lab=fire_b}
C {lab_pin.sym} -180 -220 0 0 {name=l19 lab=fire}
C {lab_pin.sym} -180 -250 0 0 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=Mfn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 0 {name=l21 lab=fire}
C {lab_pin.sym} -220 -150 0 0 {name=l22 lab=fire_b}
C {lab_pin.sym} -180 -120 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -180 -150 0 0 {name=l24 lab=vss}
T {fire inverter, 2 um PMOS for the rising edge
that opens the second-stage foot} -140 -200 0 0 0.2 0.2 {}
T {------------------------------------------------------------
first stage, PMOS input
------------------------------------------------------------} 240 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=Mtail l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 380 -700 0 0 {name=l26 lab=fire_b}
C {lab_pin.sym} 420 -670 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 420 -700 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=Minp l=0.2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 280 -550 0 0 {name=l30 lab=top_p}
C {lab_pin.sym} 320 -520 0 0 {name=l31 lab=ramp_a}
C {lab_pin.sym} 320 -550 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -550 0 0 {name=Minn l=0.2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -580 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 480 -550 0 0 {name=l34 lab=top_n}
C {lab_pin.sym} 520 -520 0 0 {name=l35 lab=ramp_b}
C {lab_pin.sym} 520 -550 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=Mra l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l37 lab=ramp_a}
C {lab_pin.sym} 280 -400 0 0 {name=l38 lab=fire_b}
C {lab_pin.sym} 320 -370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 -400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=Mrb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l41 lab=ramp_b}
C {lab_pin.sym} 480 -400 0 0 {name=l42 lab=fire_b}
C {lab_pin.sym} 520 -370 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 520 -400 0 0 {name=l44 lab=vss}
T {16 / 0.2 um input pair. The kit's length mismatch does not
shrink with area, and a first cut at minimum length gave about
10 mV offset sigma. This pair and the longer cross-coupled NMOS
bring it to about 4 mV. 8 um tail, as wide as speed needs} 560 -620 0 0 0.2 0.2 {}
T {0.5 um resets clear the ramp nodes
within the 1.25 ns clk-low half} 560 -420 0 0 0.2 0.2 {}
T {ramp_b rises faster when top_p is above top_n,
because the top_n input then carries more current} 240 -320 0 0 0.2 0.2 {}
T {------------------------------------------------------------
second stage, latch
------------------------------------------------------------} 240 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=Mda l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 280 -80 0 0 {name=l46 lab=ramp_a}
C {lab_pin.sym} 320 -50 0 0 {name=l47 lab=out_a}
C {lab_pin.sym} 320 -80 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=Mdb l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 480 -80 0 0 {name=l50 lab=ramp_b}
C {lab_pin.sym} 520 -50 0 0 {name=l51 lab=out_b}
C {lab_pin.sym} 520 -80 0 0 {name=l52 lab=vdda}
T {12 um pull-ups hold the outputs high until the ramps
cross, so the latch starts with a large imbalance and
the cross-coupled NMOS weigh less in the offset} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 70 0 0 {name=Mpa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 40 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 280 70 0 0 {name=l54 lab=out_b}
C {lab_pin.sym} 320 100 0 0 {name=l55 lab=out_a}
C {lab_pin.sym} 320 70 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 70 0 0 {name=Mpb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 40 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 480 70 0 0 {name=l58 lab=out_a}
C {lab_pin.sym} 520 100 0 0 {name=l59 lab=out_b}
C {lab_pin.sym} 520 70 0 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 170 0 0 {name=Mna l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 140 0 0 {name=l61 lab=out_a}
C {lab_pin.sym} 280 170 0 0 {name=l62 lab=out_b}
C {lab_pin.sym} 320 200 0 0 {name=l63 lab=foot}
C {lab_pin.sym} 320 170 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 170 0 0 {name=Mnb l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 140 0 0 {name=l65 lab=out_b}
C {lab_pin.sym} 480 170 0 0 {name=l66 lab=out_a}
C {lab_pin.sym} 520 200 0 0 {name=l67 lab=foot}
C {lab_pin.sym} 520 170 0 0 {name=l68 lab=vss}
T {cross-coupled 3 / 0.3 um NMOS and 1.5 um PMOS.
The NMOS regenerate while the outputs are high and, at
minimum length, set most of the offset} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=Mfoot l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l69 lab=foot}
C {lab_pin.sym} 380 320 0 0 {name=l70 lab=fire}
C {lab_pin.sym} 420 350 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l72 lab=vss}
T {4 um foot, no faster when wider} 460 320 0 0 0.2 0.2 {}
T {------------------------------------------------------------
output inverters and NOR SR latch
------------------------------------------------------------} 1140 -900 0 0 0.3 0.3 {}
T {the second stage resets both outputs high, so the inverters
give the low hold state of a NOR latch. They also keep the
latch state off out_a and out_b, which would otherwise
load them unequally and shift the threshold} 1140 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=Mip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 1180 -600 0 0 {name=l74 lab=out_a}
C {lab_pin.sym} 1220 -570 0 0 {name=l75 lab=set_n}
C {lab_pin.sym} 1220 -600 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=Min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l77 lab=set_n}
C {lab_pin.sym} 1180 -500 0 0 {name=l78 lab=out_a}
C {lab_pin.sym} 1220 -470 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 -500 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=Mjp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1380 -600 0 0 {name=l82 lab=out_b}
C {lab_pin.sym} 1420 -570 0 0 {name=l83 lab=set_p}
C {lab_pin.sym} 1420 -600 0 0 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=Mjn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l85 lab=set_p}
C {lab_pin.sym} 1380 -500 0 0 {name=l86 lab=out_b}
C {lab_pin.sym} 1420 -470 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1420 -500 0 0 {name=l88 lab=vss}
T {0.5 um NMOS and 1 um PMOS,
small against the latch nodes} 1460 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -350 0 0 {name=Mlpa1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 1180 -350 0 0 {name=l90 lab=set_n}
C {lab_pin.sym} 1220 -320 0 0 {name=l91 lab=latch_a}
C {lab_pin.sym} 1220 -350 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=Mlpa2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l93 lab=latch_a}
C {lab_pin.sym} 1180 -250 0 0 {name=l94 lab=cmp_n}
C {lab_pin.sym} 1220 -220 0 0 {name=l95 lab=cmp_p}
C {lab_pin.sym} 1220 -250 0 0 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Mlna1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l97 lab=cmp_p}
C {lab_pin.sym} 1180 -100 0 0 {name=l98 lab=set_n}
C {lab_pin.sym} 1220 -70 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -100 0 0 {name=Mlna2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 0 {name=l101 lab=cmp_p}
C {lab_pin.sym} 1330 -100 0 0 {name=l102 lab=cmp_n}
C {lab_pin.sym} 1370 -70 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1370 -100 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=Mlpb1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -380 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 1580 -350 0 0 {name=l106 lab=set_p}
C {lab_pin.sym} 1620 -320 0 0 {name=l107 lab=latch_b}
C {lab_pin.sym} 1620 -350 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=Mlpb2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l109 lab=latch_b}
C {lab_pin.sym} 1580 -250 0 0 {name=l110 lab=cmp_p}
C {lab_pin.sym} 1620 -220 0 0 {name=l111 lab=cmp_n}
C {lab_pin.sym} 1620 -250 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=Mlnb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l113 lab=cmp_n}
C {lab_pin.sym} 1580 -100 0 0 {name=l114 lab=set_p}
C {lab_pin.sym} 1620 -70 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -100 0 0 {name=Mlnb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -130 0 0 {name=l117 lab=cmp_n}
C {lab_pin.sym} 1730 -100 0 0 {name=l118 lab=cmp_p}
C {lab_pin.sym} 1770 -70 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1770 -100 0 0 {name=l120 lab=vss}
T {stacked 1.5 um PMOS, 3x the 0.5 um NMOS,
for balanced edges into one kit inverter} 1140 20 0 0 0.2 0.2 {}
