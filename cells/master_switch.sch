v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {master_switch.sch  bootstrapped master sampling switches} -400 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -300 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -860 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -820 0 0 {name=p3 lab=clks}
C {ipin.sym} -300 -780 0 0 {name=p4 lab=pd_ana}
C {opin.sym} -300 -740 0 0 {name=p5 lab=mp}
C {opin.sym} -300 -700 0 0 {name=p6 lab=mn}
C {iopin.sym} -300 -660 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 -620 0 0 {name=p8 lab=vss}
T {------------------------------------------------------------
clock gating
------------------------------------------------------------} 0 -820 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=Menable_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=pd_ana}
C {lab_pin.sym} 20 -670 0 0 {name=l3 lab=enable}
C {lab_pin.sym} 20 -700 0 0 {name=l4 lab=vdda}
T {static, wide so the NAND
cannot kick enable off vdda} 40 -770 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -700 0 0 {name=Menable_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -730 0 0 {name=l5 lab=enable}
C {lab_pin.sym} 300 -700 0 0 {name=l6 lab=pd_ana}
C {lab_pin.sym} 340 -670 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 -700 0 0 {name=l8 lab=vss}
T {static, small} 360 -770 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -700 0 0 {name=Mhold_pa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -730 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 620 -700 0 0 {name=l10 lab=clks}
C {lab_pin.sym} 660 -670 0 0 {name=l11 lab=hold}
C {lab_pin.sym} 660 -700 0 0 {name=l12 lab=vdda}
T {NAND sets the sampling edge,
sized for a 30 ps rise} 680 -770 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -700 0 0 {name=Mhold_pb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -730 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 940 -700 0 0 {name=l14 lab=enable}
C {lab_pin.sym} 980 -670 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 980 -700 0 0 {name=l16 lab=vdda}
T {as Mhold_pa} 1000 -770 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -700 0 0 {name=Mhold_na l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 1260 -700 0 0 {name=l18 lab=clks}
C {lab_pin.sym} 1300 -670 0 0 {name=l19 lab=hold_stack}
C {lab_pin.sym} 1300 -700 0 0 {name=l20 lab=vss}
T {stacked pair, as the PMOS} 1320 -770 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -700 0 0 {name=Mhold_nb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=l21 lab=hold_stack}
C {lab_pin.sym} 1580 -700 0 0 {name=l22 lab=enable}
C {lab_pin.sym} 1620 -670 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 -700 0 0 {name=l24 lab=vss}
T {static input at the bottom,
so the stack node stays at vss} 1640 -770 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=Mtrack_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} -20 -480 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 20 -450 0 0 {name=l27 lab=track}
C {lab_pin.sym} 20 -480 0 0 {name=l28 lab=vdda}
T {track phase} 40 -550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -480 0 0 {name=Mtrack_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -510 0 0 {name=l29 lab=track}
C {lab_pin.sym} 300 -480 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 340 -450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 -480 0 0 {name=l32 lab=vss}
T {half the PMOS} 360 -550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -480 0 0 {name=Mdelay_1_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -510 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 620 -480 0 0 {name=l34 lab=track}
C {lab_pin.sym} 660 -450 0 0 {name=l35 lab=delay_1}
C {lab_pin.sym} 660 -480 0 0 {name=l36 lab=vdda}
T {bottom-plate reset, on two inverters after
the switch opens and off six after it closes,
so the bottom plate is held until Mbottom_in
conducts and released once the switch is off} 680 -550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -480 0 0 {name=Mdelay_1_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -510 0 0 {name=l37 lab=delay_1}
C {lab_pin.sym} 940 -480 0 0 {name=l38 lab=track}
C {lab_pin.sym} 980 -450 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 980 -480 0 0 {name=l40 lab=vss}
T {delay stage, small} 1000 -550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -480 0 0 {name=Mdelay_2_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -510 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 1260 -480 0 0 {name=l42 lab=delay_1}
C {lab_pin.sym} 1300 -450 0 0 {name=l43 lab=delay_2}
C {lab_pin.sym} 1300 -480 0 0 {name=l44 lab=vdda}
T {delay stage, small} 1320 -550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=Mdelay_2_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 0 {name=l45 lab=delay_2}
C {lab_pin.sym} 1580 -480 0 0 {name=l46 lab=delay_1}
C {lab_pin.sym} 1620 -450 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 -480 0 0 {name=l48 lab=vss}
T {delay stage, small} 1640 -550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=Mdelay_3_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} -20 -260 0 0 {name=l50 lab=delay_2}
C {lab_pin.sym} 20 -230 0 0 {name=l51 lab=delay_3}
C {lab_pin.sym} 20 -260 0 0 {name=l52 lab=vdda}
T {delay stage, small} 40 -330 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -260 0 0 {name=Mdelay_3_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -290 0 0 {name=l53 lab=delay_3}
C {lab_pin.sym} 300 -260 0 0 {name=l54 lab=delay_2}
C {lab_pin.sym} 340 -230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 340 -260 0 0 {name=l56 lab=vss}
T {fast fall, so the reset
is released on time} 360 -330 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -260 0 0 {name=Mdelay_4_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -290 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 620 -260 0 0 {name=l58 lab=delay_3}
C {lab_pin.sym} 660 -230 0 0 {name=l59 lab=delay_4}
C {lab_pin.sym} 660 -260 0 0 {name=l60 lab=vdda}
T {wide, holds delay_4 at vdda while
the NAND stack lifts its gate} 680 -330 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -260 0 0 {name=Mdelay_4_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -290 0 0 {name=l61 lab=delay_4}
C {lab_pin.sym} 940 -260 0 0 {name=l62 lab=delay_3}
C {lab_pin.sym} 980 -230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 980 -260 0 0 {name=l64 lab=vss}
T {slow fall, only turns the reset on} 1000 -330 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -260 0 0 {name=Mlate_pa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -290 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1260 -260 0 0 {name=l66 lab=delay_2}
C {lab_pin.sym} 1300 -230 0 0 {name=l67 lab=hold_late}
C {lab_pin.sym} 1300 -260 0 0 {name=l68 lab=vdda}
T {drives both bottom-plate resets} 1320 -330 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -260 0 0 {name=Mlate_pb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1580 -260 0 0 {name=l70 lab=delay_4}
C {lab_pin.sym} 1620 -230 0 0 {name=l71 lab=hold_late}
C {lab_pin.sym} 1620 -260 0 0 {name=l72 lab=vdda}
T {as Mlate_pa} 1640 -330 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=Mlate_na l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l73 lab=hold_late}
C {lab_pin.sym} -20 -40 0 0 {name=l74 lab=delay_4}
C {lab_pin.sym} 20 -10 0 0 {name=l75 lab=late_stack}
C {lab_pin.sym} 20 -40 0 0 {name=l76 lab=vss}
T {the later input on top, so the
stack node is never left floating
after a falling edge} 40 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -40 0 0 {name=Mlate_nb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -70 0 0 {name=l77 lab=late_stack}
C {lab_pin.sym} 300 -40 0 0 {name=l78 lab=delay_2}
C {lab_pin.sym} 340 -10 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 340 -40 0 0 {name=l80 lab=vss}
T {as Mlate_na} 360 -110 0 0 0.20 0.20 {}
T {------------------------------------------------------------
positive side
------------------------------------------------------------} 0 240 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=Mswitch_p l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l81 lab=inp}
C {lab_pin.sym} -20 360 0 0 {name=l82 lab=gate_p}
C {lab_pin.sym} 20 390 0 0 {name=l83 lab=mp}
C {lab_pin.sym} 20 360 0 0 {name=l84 lab=vss}
T {sampling switch, about 45 ohm, so Cs
tracks through it and the slave in 5 ns} 40 290 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 320 360 0 0 {name=Cboost_p model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l85 lab=boost_top_p}
C {lab_pin.sym} 320 390 0 0 {name=l86 lab=boost_bottom_p}
T {boost capacitor, about 390 fF, keeps
about 85% of vdda on the switch gate} 360 290 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=Mbottom_in_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l87 lab=boost_bottom_p}
C {lab_pin.sym} 620 360 0 0 {name=l88 lab=gate_p}
C {lab_pin.sym} 660 390 0 0 {name=l89 lab=inp}
C {lab_pin.sym} 660 360 0 0 {name=l90 lab=vss}
T {bottom plate to input} 680 290 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=Mbottom_gnd_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l91 lab=boost_bottom_p}
C {lab_pin.sym} 940 360 0 0 {name=l92 lab=hold_late}
C {lab_pin.sym} 980 390 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 980 360 0 0 {name=l94 lab=vss}
T {bottom plate reset, holds the plate
near vss while Cboost first drives the gate} 1000 290 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 360 0 0 {name=Mcharge_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l95 lab=vdda}
C {lab_pin.sym} 1260 360 0 0 {name=l96 lab=gate_p}
C {lab_pin.sym} 1300 390 0 0 {name=l97 lab=boost_top_p}
C {lab_pin.sym} 1300 360 0 0 {name=l98 lab=boost_top_p}
T {recharges Cboost
in the hold phase} 1320 290 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 360 0 0 {name=Mpass_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l99 lab=boost_top_p}
C {lab_pin.sym} 1580 360 0 0 {name=l100 lab=pull_p}
C {lab_pin.sym} 1620 390 0 0 {name=l101 lab=gate_p}
C {lab_pin.sym} 1620 360 0 0 {name=l102 lab=boost_top_p}
T {top plate to gate} 1640 290 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=Mpull_up_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} -20 580 0 0 {name=l104 lab=track}
C {lab_pin.sym} 20 610 0 0 {name=l105 lab=pull_p}
C {lab_pin.sym} 20 580 0 0 {name=l106 lab=vdda}
T {keeps Mpass off while holding} 40 510 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 580 0 0 {name=Mpull_kick_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l107 lab=pull_p}
C {lab_pin.sym} 300 580 0 0 {name=l108 lab=track}
C {lab_pin.sym} 340 610 0 0 {name=l109 lab=boost_bottom_p}
C {lab_pin.sym} 340 580 0 0 {name=l110 lab=vss}
T {starts the boost} 360 510 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 580 0 0 {name=Mpull_fast_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 620 580 0 0 {name=l182 lab=clks}
C {lab_pin.sym} 660 610 0 0 {name=l183 lab=pull_p}
C {lab_pin.sym} 660 580 0 0 {name=l184 lab=vdda}
T {lifts pull_p on the clks edge, ahead
of the gate discharge, so Mpass stops
draining Cboost into the gate} 680 510 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 580 0 0 {name=Mpass_off_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l115 lab=boost_top_p}
C {lab_pin.sym} 940 580 0 0 {name=l116 lab=gate_p}
C {lab_pin.sym} 980 610 0 0 {name=l117 lab=pull_p}
C {lab_pin.sym} 980 580 0 0 {name=l118 lab=boost_top_p}
T {turns Mpass off as the gate starts
to fall, so Cboost keeps its charge
and the bottom plate stays at vss} 1000 510 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 580 0 0 {name=Mrelief_p l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l119 lab=gate_p}
C {lab_pin.sym} 1260 580 0 0 {name=l120 lab=vdda}
C {lab_pin.sym} 1300 610 0 0 {name=l121 lab=relief_p}
C {lab_pin.sym} 1300 580 0 0 {name=l122 lab=vss}
T {takes the boosted gate voltage, ten
times Mdischarge so its source stays
within 1.3 V of the gate (cold corner)} 1320 510 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 580 0 0 {name=Mdischarge_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l123 lab=relief_p}
C {lab_pin.sym} 1580 580 0 0 {name=l124 lab=hold}
C {lab_pin.sym} 1620 610 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1620 580 0 0 {name=l126 lab=vss}
T {gate discharge, sets
the sampling instant} 1640 510 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mclamp_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l127 lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l128 lab=hold}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=relief_p}
C {lab_pin.sym} 20 800 0 0 {name=l130 lab=vdda}
T {returns the relief midpoint to vdda
before the gate rises, or Mrelief
drains the gate into it} 40 730 0 0 0.20 0.20 {}
T {------------------------------------------------------------
negative side
------------------------------------------------------------} 0 1080 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mswitch_n l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l131 lab=inn}
C {lab_pin.sym} -20 1200 0 0 {name=l132 lab=gate_n}
C {lab_pin.sym} 20 1230 0 0 {name=l133 lab=mn}
C {lab_pin.sym} 20 1200 0 0 {name=l134 lab=vss}
T {sampling switch, about 45 ohm, so Cs
tracks through it and the slave in 5 ns} 40 1130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 320 1200 0 0 {name=Cboost_n model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l135 lab=boost_top_n}
C {lab_pin.sym} 320 1230 0 0 {name=l136 lab=boost_bottom_n}
T {boost capacitor, about 390 fF, keeps
about 85% of vdda on the switch gate} 360 1130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=Mbottom_in_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l137 lab=boost_bottom_n}
C {lab_pin.sym} 620 1200 0 0 {name=l138 lab=gate_n}
C {lab_pin.sym} 660 1230 0 0 {name=l139 lab=inn}
C {lab_pin.sym} 660 1200 0 0 {name=l140 lab=vss}
T {bottom plate to input} 680 1130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=Mbottom_gnd_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l141 lab=boost_bottom_n}
C {lab_pin.sym} 940 1200 0 0 {name=l142 lab=hold_late}
C {lab_pin.sym} 980 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l144 lab=vss}
T {bottom plate reset, holds the plate
near vss while Cboost first drives the gate} 1000 1130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=Mcharge_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 1260 1200 0 0 {name=l146 lab=gate_n}
C {lab_pin.sym} 1300 1230 0 0 {name=l147 lab=boost_top_n}
C {lab_pin.sym} 1300 1200 0 0 {name=l148 lab=boost_top_n}
T {recharges Cboost
in the hold phase} 1320 1130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mpass_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l149 lab=boost_top_n}
C {lab_pin.sym} 1580 1200 0 0 {name=l150 lab=pull_n}
C {lab_pin.sym} 1620 1230 0 0 {name=l151 lab=gate_n}
C {lab_pin.sym} 1620 1200 0 0 {name=l152 lab=boost_top_n}
T {top plate to gate} 1640 1130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=Mpull_up_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l153 lab=vdda}
C {lab_pin.sym} -20 1420 0 0 {name=l154 lab=track}
C {lab_pin.sym} 20 1450 0 0 {name=l155 lab=pull_n}
C {lab_pin.sym} 20 1420 0 0 {name=l156 lab=vdda}
T {keeps Mpass off while holding} 40 1350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1420 0 0 {name=Mpull_kick_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1390 0 0 {name=l157 lab=pull_n}
C {lab_pin.sym} 300 1420 0 0 {name=l158 lab=track}
C {lab_pin.sym} 340 1450 0 0 {name=l159 lab=boost_bottom_n}
C {lab_pin.sym} 340 1420 0 0 {name=l160 lab=vss}
T {starts the boost} 360 1350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1420 0 0 {name=Mpull_fast_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1390 0 0 {name=l185 lab=vdda}
C {lab_pin.sym} 620 1420 0 0 {name=l186 lab=clks}
C {lab_pin.sym} 660 1450 0 0 {name=l187 lab=pull_n}
C {lab_pin.sym} 660 1420 0 0 {name=l188 lab=vdda}
T {lifts pull_n on the clks edge, ahead
of the gate discharge, so Mpass stops
draining Cboost into the gate} 680 1350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1420 0 0 {name=Mpass_off_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1390 0 0 {name=l165 lab=boost_top_n}
C {lab_pin.sym} 940 1420 0 0 {name=l166 lab=gate_n}
C {lab_pin.sym} 980 1450 0 0 {name=l167 lab=pull_n}
C {lab_pin.sym} 980 1420 0 0 {name=l168 lab=boost_top_n}
T {turns Mpass off as the gate starts
to fall, so Cboost keeps its charge
and the bottom plate stays at vss} 1000 1350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1420 0 0 {name=Mrelief_n l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1390 0 0 {name=l169 lab=gate_n}
C {lab_pin.sym} 1260 1420 0 0 {name=l170 lab=vdda}
C {lab_pin.sym} 1300 1450 0 0 {name=l171 lab=relief_n}
C {lab_pin.sym} 1300 1420 0 0 {name=l172 lab=vss}
T {takes the boosted gate voltage, ten
times Mdischarge so its source stays
within 1.3 V of the gate (cold corner)} 1320 1350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1420 0 0 {name=Mdischarge_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1390 0 0 {name=l173 lab=relief_n}
C {lab_pin.sym} 1580 1420 0 0 {name=l174 lab=hold}
C {lab_pin.sym} 1620 1450 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1620 1420 0 0 {name=l176 lab=vss}
T {gate discharge, sets
the sampling instant} 1640 1350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1640 0 0 {name=Mclamp_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} -20 1640 0 0 {name=l178 lab=hold}
C {lab_pin.sym} 20 1670 0 0 {name=l179 lab=relief_n}
C {lab_pin.sym} 20 1640 0 0 {name=l180 lab=vdda}
T {returns the relief midpoint to vdda
before the gate rises, or Mrelief
drains the gate into it} 40 1570 0 0 0.20 0.20 {}
