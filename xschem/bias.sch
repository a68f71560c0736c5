v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier, start-up, wide-swing levels and steering rails} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 -150 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -130 0 0 {name=p1 lab=vssa}
C {opin.sym} -200 -110 0 0 {name=p2 lab=vbp}
C {opin.sym} -200 -90 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 -70 0 0 {name=p4 lab=vcn}
C {opin.sym} -200 -50 0 0 {name=p5 lab=von_n}
C {opin.sym} -200 -30 0 0 {name=p6 lab=voff_n}
C {opin.sym} -200 -10 0 0 {name=p7 lab=von_p}
C {opin.sym} -200 10 0 0 {name=p8 lab=voff_p}
T {BETA MULTIPLIER} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {same unit as the input tails, 7.5 uA} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 110 0 0 {name=MP2 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 110 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {diode, vbp master} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MN1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {1x, moderate inversion} 110 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 330 0 0 {name=MN2a l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 330 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {8x in eight units: I = n UT ln8 / R} 110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MN2b l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 440 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MN2c l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 550 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 580 0 1 {name=l23 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 550 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MN2d l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 690 0 1 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 660 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 770 0 0 {name=MN2e l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 740 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 770 0 0 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 800 0 1 {name=l31 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 770 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MN2f l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 880 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 910 0 1 {name=l35 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 880 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 990 0 0 {name=MN2g l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 990 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 1020 0 1 {name=l39 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 990 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MN2h l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 1100 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 1130 0 1 {name=l43 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 1100 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 1210 0 0 {name=RBM w=2u l=85u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1180 0 1 {name=l45 sig_type=std_logic lab=ns}
C {lab_pin.sym} 0 1240 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {11 kOhm sets 7.5 uA at tt} 110 1190 0 0 0.2 0.2 {}
T {START-UP} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MS3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l47 sig_type=std_logic lab=su}
C {lab_pin.sym} 500 0 0 0 {name=l48 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 -30 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 0 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {weak pull-up, 0.6 to 1.4 uA over the corners} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 110 0 0 {name=MS1 l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 80 0 1 {name=l51 sig_type=std_logic lab=su}
C {lab_pin.sym} 500 110 0 0 {name=l52 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 140 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 110 0 1 {name=l54 sig_type=std_logic lab=vssa}
T {holds su low once n1 is up: sinks twice the reference, 11x MS3 at fast_cold} 630 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 220 0 0 {name=l56 sig_type=std_logic lab=su}
C {lab_pin.sym} 540 250 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 220 0 1 {name=l58 sig_type=std_logic lab=vssa}
T {pulls vbp down from the zero state} 630 200 0 0 0.2 0.2 {}
T {NMOS LEVELS} 1000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP3 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 0 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 -30 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 0 0 1 {name=l62 sig_type=std_logic lab=vdda}
T {7.5 uA} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 110 0 0 {name=MN3C l=1u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 80 0 1 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 110 0 0 {name=l64 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1060 140 0 1 {name=l65 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1060 110 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {fixed-cascode replica, same density} 1150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MN3 l=8u w=18.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l67 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1020 220 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 250 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 220 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {sink replica, same density; Vds tracks the folding node} 1150 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 330 0 0 {name=MP4 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 360 0 1 {name=l71 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 330 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 300 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 330 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {7.5 uA} 1150 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=MN4 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l75 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 440 0 0 {name=l76 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1060 470 0 1 {name=l77 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 440 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {high density: folding node 0.13 to 0.20 V above sink Vdsat (replica, five corners)} 1150 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 550 0 0 {name=MP5 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 580 0 1 {name=l79 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 1020 550 0 0 {name=l80 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 520 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 550 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {7.5 uA} 1150 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=MN5 l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l83 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 1020 660 0 0 {name=l84 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 1060 690 0 1 {name=l85 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 660 0 1 {name=l86 sig_type=std_logic lab=vssa}
T {steering gate: cascode drain about 0.35 V above the folding node} 1150 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 770 0 0 {name=MN6 l=0.5u w=3.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 740 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 770 0 0 {name=l88 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 1060 800 0 1 {name=l89 sig_type=std_logic lab=voff_n}
C {lab_pin.sym} 1060 770 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {steering replica, follower gives its source level} 1150 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MN7 l=8u w=18.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l91 sig_type=std_logic lab=voff_n}
C {lab_pin.sym} 1020 880 0 0 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 910 0 1 {name=l93 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 880 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {7.5 uA} 1150 860 0 0 0.2 0.2 {}
T {PMOS LEVELS} 1520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MN8 l=8u w=18.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l95 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 1540 0 0 0 {name=l96 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 30 0 1 {name=l97 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 0 0 1 {name=l98 sig_type=std_logic lab=vssa}
T {7.5 uA} 1670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 110 0 0 {name=MP8 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 140 0 1 {name=l99 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 1540 110 0 0 {name=l100 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 1580 80 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 110 0 1 {name=l102 sig_type=std_logic lab=vdda}
T {top source drain about vdda - 0.5 V} 1670 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=MP10 l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l103 sig_type=std_logic lab=voff_p}
C {lab_pin.sym} 1540 220 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 190 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 220 0 1 {name=l106 sig_type=std_logic lab=vdda}
T {7.5 uA} 1670 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 330 0 0 {name=MP9 l=0.5u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 360 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1540 330 0 0 {name=l108 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 1580 300 0 1 {name=l109 sig_type=std_logic lab=voff_p}
C {lab_pin.sym} 1580 330 0 1 {name=l110 sig_type=std_logic lab=vdda}
T {p-steering replica, follower gives its source level} 1670 310 0 0 0.2 0.2 {}
T {DECOUPLING} 2040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CBP model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 30 0 1 {name=l112 sig_type=std_logic lab=vbp}
T {2 pF, holds vbp against supply steps} 2190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 110 0 0 {name=CBN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 80 0 1 {name=l113 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2080 140 0 1 {name=l114 sig_type=std_logic lab=vssa}
T {2 pF} 2190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 220 0 0 {name=CCN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 190 0 1 {name=l115 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2080 250 0 1 {name=l116 sig_type=std_logic lab=vssa}
T {2 pF} 2190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 330 0 0 {name=CVN model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 300 0 1 {name=l117 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 2080 360 0 1 {name=l118 sig_type=std_logic lab=vssa}
T {5 pF, swing-driver rail} 2190 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 440 0 0 {name=CFN model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 410 0 1 {name=l119 sig_type=std_logic lab=voff_n}
C {lab_pin.sym} 2080 470 0 1 {name=l120 sig_type=std_logic lab=vssa}
T {5 pF, swing-driver rail} 2190 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 550 0 0 {name=CVP model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 520 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 580 0 1 {name=l122 sig_type=std_logic lab=von_p}
T {5 pF, swing-driver rail} 2190 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 660 0 0 {name=CFP model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 630 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 690 0 1 {name=l124 sig_type=std_logic lab=voff_p}
T {5 pF, swing-driver rail} 2190 640 0 0 0.2 0.2 {}
T {WIRE LOADS} 2560 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l125 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2600 30 0 1 {name=l126 sig_type=std_logic lab=vssa}
T {estimated wire loads} 2710 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 110 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 80 0 1 {name=l127 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2600 140 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 220 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 190 0 1 {name=l129 sig_type=std_logic lab=su}
C {lab_pin.sym} 2600 250 0 1 {name=l130 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 330 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 300 0 1 {name=l131 sig_type=std_logic lab=f3}
C {lab_pin.sym} 2600 360 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 440 0 0 {name=CW5 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2600 410 0 1 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2600 470 0 1 {name=l134 sig_type=std_logic lab=vssa}
T {routed to every block} 2710 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 550 0 0 {name=CW6 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2600 520 0 1 {name=l135 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2600 580 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 660 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 630 0 1 {name=l137 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2600 690 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 770 0 0 {name=CW8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 740 0 1 {name=l139 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 2600 800 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 880 0 0 {name=CW9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 850 0 1 {name=l141 sig_type=std_logic lab=voff_n}
C {lab_pin.sym} 2600 910 0 1 {name=l142 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 990 0 0 {name=CW10 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 960 0 1 {name=l143 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 2600 1020 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 1100 0 0 {name=CW11 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 1070 0 1 {name=l145 sig_type=std_logic lab=voff_p}
C {lab_pin.sym} 2600 1130 0 1 {name=l146 sig_type=std_logic lab=vssa}
C {opin.sym} -200 30 0 0 {name=p9 lab=por}
T {POWER-ON SIGNAL} 3060 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=MPG l=5u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3120 30 0 1 {name=l148 sig_type=std_logic lab=started}
C {lab_pin.sym} 3120 0 0 1 {name=l149 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3080 0 0 0 {name=l150 sig_type=std_logic lab=vbp}
T {one reference current once the bias runs} 3210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 110 0 0 {name=MNG l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 80 0 1 {name=l151 sig_type=std_logic lab=started}
C {lab_pin.sym} 3120 140 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3120 110 0 1 {name=l153 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3080 110 0 0 {name=l154 sig_type=std_logic lab=started}
T {long diode: near its threshold without the reference at any supply, under 5 uA at 3.6 V} 3210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 220 0 0 {name=MPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 190 0 1 {name=l155 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3120 250 0 1 {name=l156 sig_type=std_logic lab=por}
C {lab_pin.sym} 3120 220 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3080 220 0 0 {name=l158 sig_type=std_logic lab=started}
T {por is high until the reference has started} 3210 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 330 0 0 {name=MNP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 300 0 1 {name=l159 sig_type=std_logic lab=por}
C {lab_pin.sym} 3120 360 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3120 330 0 1 {name=l161 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3080 330 0 0 {name=l162 sig_type=std_logic lab=started}
C {sg13g2_pr/cap_cpara.sym} 3100 440 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 410 0 1 {name=l163 sig_type=std_logic lab=started}
C {lab_pin.sym} 3100 470 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3100 550 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 520 0 1 {name=l165 sig_type=std_logic lab=por}
C {lab_pin.sym} 3100 580 0 1 {name=l166 sig_type=std_logic lab=vssa}
