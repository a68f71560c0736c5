v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_stage: chopped differential-difference folded cascode with current-steering output chopper} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 -150 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -130 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=fbp}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=fbn}
C {opin.sym} -200 -30 0 0 {name=p6 lab=o1}
C {opin.sym} -200 -10 0 0 {name=p7 lab=o2}
C {ipin.sym} -400 10 0 0 {name=p8 lab=ca}
C {ipin.sym} -400 30 0 0 {name=p9 lab=ca_b}
C {ipin.sym} -400 50 0 0 {name=p10 lab=cb}
C {ipin.sym} -400 70 0 0 {name=p11 lab=cb_b}
C {ipin.sym} -400 90 0 0 {name=p12 lab=sa_n}
C {ipin.sym} -400 110 0 0 {name=p13 lab=sb_n}
C {ipin.sym} -400 130 0 0 {name=p14 lab=dx_n}
C {ipin.sym} -400 150 0 0 {name=p15 lab=sa_p}
C {ipin.sym} -400 170 0 0 {name=p16 lab=sb_p}
C {ipin.sym} -400 190 0 0 {name=p17 lab=dx_p}
C {ipin.sym} -400 210 0 0 {name=p18 lab=vbp}
C {ipin.sym} -400 230 0 0 {name=p19 lab=vbn}
C {ipin.sym} -400 250 0 0 {name=p20 lab=vcn}
C {ipin.sym} -400 270 0 0 {name=p21 lab=vtop}
C {iopin.sym} -400 290 0 0 {name=p22 lab=f1}
C {iopin.sym} -400 310 0 0 {name=p23 lab=f2}
T {INPUT AND FB CHOPPERS} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=SI1N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ca}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {input chopper, about 250 Ohm at vdda/2} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 110 0 0 {name=SI1P l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 110 0 0 {name=l6 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=SI2N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=ca}
C {lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 330 0 0 {name=SI2P l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 330 0 0 {name=l14 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 20 300 0 1 {name=l15 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=SI3N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 440 0 0 {name=l18 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 550 0 0 {name=SI3P l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 550 0 0 {name=l22 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 20 520 0 1 {name=l23 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 550 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=SI4N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 690 0 1 {name=l27 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 660 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 770 0 0 {name=SI4P l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 770 0 0 {name=l30 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 20 740 0 1 {name=l31 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 770 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=SF1N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l33 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -20 880 0 0 {name=l34 sig_type=std_logic lab=ca}
C {lab_pin.sym} 20 910 0 1 {name=l35 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 880 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {fb chopper, same switch so injection matches} 110 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 990 0 0 {name=SF1P l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l37 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -20 990 0 0 {name=l38 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 20 960 0 1 {name=l39 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 990 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=SF2N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l41 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -20 1100 0 0 {name=l42 sig_type=std_logic lab=ca}
C {lab_pin.sym} 20 1130 0 1 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1100 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1210 0 0 {name=SF2P l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1240 0 1 {name=l45 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -20 1210 0 0 {name=l46 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 20 1180 0 1 {name=l47 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1210 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=SF3N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l49 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -20 1320 0 0 {name=l50 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 1350 0 1 {name=l51 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1320 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1430 0 0 {name=SF3P l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1460 0 1 {name=l53 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -20 1430 0 0 {name=l54 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 20 1400 0 1 {name=l55 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1430 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=SF4N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l57 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -20 1540 0 0 {name=l58 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 1570 0 1 {name=l59 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 1540 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1650 0 0 {name=SF4P l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1680 0 1 {name=l61 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -20 1650 0 0 {name=l62 sig_type=std_logic lab=cb_b}
C {lab_pin.sym} 20 1620 0 1 {name=l63 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 1650 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {TAILS} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MTB1 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l65 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 0 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 -30 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 0 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {tails: 4 units each, 1000 um2, one common-centroid mirror (ABBA) with the bias unit} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 110 0 0 {name=MTB2 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 140 0 1 {name=l69 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 110 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 80 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 110 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MTB3 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l73 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 220 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 190 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 220 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 330 0 0 {name=MTB4 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 360 0 1 {name=l77 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 330 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 300 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 330 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=MTF1 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l81 sig_type=std_logic lab=sf}
C {lab_pin.sym} 500 440 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 410 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 440 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 550 0 0 {name=MTF2 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 580 0 1 {name=l85 sig_type=std_logic lab=sf}
C {lab_pin.sym} 500 550 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 520 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 550 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MTF3 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l89 sig_type=std_logic lab=sf}
C {lab_pin.sym} 500 660 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 630 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 660 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 770 0 0 {name=MTF4 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 800 0 1 {name=l93 sig_type=std_logic lab=sf}
C {lab_pin.sym} 500 770 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 740 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 770 0 1 {name=l96 sig_type=std_logic lab=vdda}
T {PAIRS} 1000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPA1 l=0.6u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l97 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 0 0 0 {name=l98 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1060 -30 0 1 {name=l99 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 0 0 1 {name=l100 sig_type=std_logic lab=sb}
T {bridge pair, 2 units a side: weak inversion at 15 uA, area against flicker} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 110 0 0 {name=MPA2 l=0.6u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 140 0 1 {name=l101 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 110 0 0 {name=l102 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1060 80 0 1 {name=l103 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 110 0 1 {name=l104 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MPB1 l=0.6u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l105 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1020 220 0 0 {name=l106 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1060 190 0 1 {name=l107 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 220 0 1 {name=l108 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 330 0 0 {name=MPB2 l=0.6u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 360 0 1 {name=l109 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1020 330 0 0 {name=l110 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1060 300 0 1 {name=l111 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1060 330 0 1 {name=l112 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MFA1 l=0.6u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l113 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1020 440 0 0 {name=l114 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1060 410 0 1 {name=l115 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1060 440 0 1 {name=l116 sig_type=std_logic lab=sf}
T {fb pair, drains crossed for subtraction} 1150 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 550 0 0 {name=MFA2 l=0.6u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 580 0 1 {name=l117 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1020 550 0 0 {name=l118 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1060 520 0 1 {name=l119 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1060 550 0 1 {name=l120 sig_type=std_logic lab=sf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MFB1 l=0.6u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l121 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 660 0 0 {name=l122 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1060 630 0 1 {name=l123 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1060 660 0 1 {name=l124 sig_type=std_logic lab=sf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 770 0 0 {name=MFB2 l=0.6u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 800 0 1 {name=l125 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 770 0 0 {name=l126 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1060 740 0 1 {name=l127 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1060 770 0 1 {name=l128 sig_type=std_logic lab=sf}
T {FOLDING SINKS} 1520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MSA1 l=8u w=26.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l129 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1540 0 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 30 0 1 {name=l131 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 0 0 1 {name=l132 sig_type=std_logic lab=vssa}
T {folding sinks: 4 units, 837 um2, 42 uA, long L for noise} 1670 -20 0 0 0.2 0.2 {}
T {26.17u rather than 25u: each folding node also takes Gm3's tail share (Iref/4),
so the cascode branch keeps its current} 1670 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 110 0 0 {name=MSA2 l=8u w=26.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 80 0 1 {name=l133 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1540 110 0 0 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 140 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 110 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 220 0 0 {name=MSA3 l=8u w=26.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l137 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1540 220 0 0 {name=l138 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 250 0 1 {name=l139 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 220 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 330 0 0 {name=MSA4 l=8u w=26.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 1 {name=l141 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1540 330 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 360 0 1 {name=l143 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 330 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=MSB1 l=8u w=26.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l145 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1540 440 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 470 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 440 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 550 0 0 {name=MSB2 l=8u w=26.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 520 0 1 {name=l149 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1540 550 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 580 0 1 {name=l151 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 550 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 660 0 0 {name=MSB3 l=8u w=26.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l153 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1540 660 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 690 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 660 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 770 0 0 {name=MSB4 l=8u w=26.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 740 0 1 {name=l157 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1540 770 0 0 {name=l158 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 800 0 1 {name=l159 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 770 0 1 {name=l160 sig_type=std_logic lab=vssa}
T {CASCODES, STEERING, DUMP} 2040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MCA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l161 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2060 0 0 0 {name=l162 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2100 30 0 1 {name=l163 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2100 0 0 1 {name=l164 sig_type=std_logic lab=vssa}
T {fixed cascode: hides steering Vgs mismatch from the folding node} 2190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 110 0 0 {name=MCB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 80 0 1 {name=l165 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2060 110 0 0 {name=l166 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2100 140 0 1 {name=l167 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2100 110 0 1 {name=l168 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 220 0 0 {name=MN1A l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 190 0 1 {name=l169 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2060 220 0 0 {name=l170 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 2100 250 0 1 {name=l171 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2100 220 0 1 {name=l172 sig_type=std_logic lab=vssa}
T {n1 steering, small for little injected charge} 2190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 330 0 0 {name=MN1B l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 300 0 1 {name=l173 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2060 330 0 0 {name=l174 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 2100 360 0 1 {name=l175 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2100 330 0 1 {name=l176 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 440 0 0 {name=MN2A l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 410 0 1 {name=l177 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2060 440 0 0 {name=l178 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 2100 470 0 1 {name=l179 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2100 440 0 1 {name=l180 sig_type=std_logic lab=vssa}
T {n2 steering} 2190 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 550 0 0 {name=MN2B l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 520 0 1 {name=l181 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2060 550 0 0 {name=l182 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 2100 580 0 1 {name=l183 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2100 550 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 660 0 0 {name=MNXA l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 630 0 1 {name=l185 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 660 0 0 {name=l186 sig_type=std_logic lab=dx_n}
C {lab_pin.sym} 2100 690 0 1 {name=l187 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2100 660 0 1 {name=l188 sig_type=std_logic lab=vssa}
T {nx dump to vdda during crossover} 2190 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 770 0 0 {name=MNXB l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 740 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 770 0 0 {name=l190 sig_type=std_logic lab=dx_n}
C {lab_pin.sym} 2100 800 0 1 {name=l191 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2100 770 0 1 {name=l192 sig_type=std_logic lab=vssa}
T {TOP SOURCES, STEERING, DUMP} 2560 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MUA l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l193 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2580 0 0 0 {name=l194 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2620 -30 0 1 {name=l195 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 0 0 1 {name=l196 sig_type=std_logic lab=vdda}
T {top sources, 10 uA, gate from the CMFB} 2710 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 110 0 0 {name=MUB l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 140 0 1 {name=l197 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2580 110 0 0 {name=l198 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2620 80 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 110 0 1 {name=l200 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 220 0 0 {name=MP1A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 1 {name=l201 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2580 220 0 0 {name=l202 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 2620 190 0 1 {name=l203 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2620 220 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {p1 steering, wide for a small Vdsat under the top source} 2710 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 330 0 0 {name=MP1B l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 360 0 1 {name=l205 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2580 330 0 0 {name=l206 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 2620 300 0 1 {name=l207 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2620 330 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 440 0 0 {name=MP2A l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l209 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2580 440 0 0 {name=l210 sig_type=std_logic lab=sb_p}
C {lab_pin.sym} 2620 410 0 1 {name=l211 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2620 440 0 1 {name=l212 sig_type=std_logic lab=vdda}
T {p2 steering} 2710 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 550 0 0 {name=MP2B l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 580 0 1 {name=l213 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2580 550 0 0 {name=l214 sig_type=std_logic lab=sb_p}
C {lab_pin.sym} 2620 520 0 1 {name=l215 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2620 550 0 1 {name=l216 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 660 0 0 {name=MPXA l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 1 {name=l217 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2580 660 0 0 {name=l218 sig_type=std_logic lab=dx_p}
C {lab_pin.sym} 2620 630 0 1 {name=l219 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2620 660 0 1 {name=l220 sig_type=std_logic lab=vdda}
T {px dump to vssa during crossover} 2710 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 770 0 0 {name=MPXB l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 800 0 1 {name=l221 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2580 770 0 0 {name=l222 sig_type=std_logic lab=dx_p}
C {lab_pin.sym} 2620 740 0 1 {name=l223 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2620 770 0 1 {name=l224 sig_type=std_logic lab=vdda}
T {Wire loads come from the extraction of the drawn layout.} 3080 -120 0 0 0.3 0.3 {}
