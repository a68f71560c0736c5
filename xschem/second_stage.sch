v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second_stage: PMOS Miller stages, resistive-sense CMFB on the top sources} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 -150 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -130 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=o1}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=o2}
C {opin.sym} -200 -70 0 0 {name=p4 lab=outp}
C {opin.sym} -200 -50 0 0 {name=p5 lab=outn}
C {opin.sym} -200 -30 0 0 {name=p6 lab=vtop}
C {ipin.sym} -400 -10 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 10 0 0 {name=p8 lab=cm}
T {OUTPUT STAGES} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MOA1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {common source, 30 uA: o1 about vdda - 1 V, under the p-steering} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 110 0 0 {name=MOA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 110 0 0 {name=l6 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MOB1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 330 0 0 {name=MOB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 330 0 0 {name=l14 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 300 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MLA1 l=8u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 440 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {loads: 3 sink units, 30 uA} 110 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MLA2 l=8u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 550 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 580 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 550 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MLA3 l=8u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 690 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 660 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 770 0 0 {name=MLB1 l=8u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 740 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 770 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 800 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 770 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MLB2 l=8u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 880 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 910 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 880 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 990 0 0 {name=MLB3 l=8u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 990 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1020 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 990 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {COMPENSATION} 480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RZA w=2u l=60u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 520 30 0 1 {name=l42 sig_type=std_logic lab=za}
T {nulling resistor 8 kOhm: zero moved to the left half plane} 630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 110 0 0 {name=CCA model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 520 80 0 1 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 140 0 1 {name=l44 sig_type=std_logic lab=za}
T {Cc 8 pF} 630 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RZB w=2u l=60u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 1 {name=l45 sig_type=std_logic lab=o2}
C {lab_pin.sym} 520 250 0 1 {name=l46 sig_type=std_logic lab=zb}
C {sg13g2_pr/cap_cmim.sym} 520 330 0 0 {name=CCB model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 520 300 0 1 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 360 0 1 {name=l48 sig_type=std_logic lab=zb}
T {COMMON-MODE FEEDBACK} 1000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RRA w=0.5u l=960u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 30 0 1 {name=l50 sig_type=std_logic lab=ref}
T {vdda/2 reference, 3.3 uA} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 110 0 0 {name=RRB w=0.5u l=960u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 80 0 1 {name=l51 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1040 140 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MQS l=0.5u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l53 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1020 220 0 0 {name=l54 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1060 250 0 1 {name=l55 sig_type=std_logic lab=es}
C {lab_pin.sym} 1060 220 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {sense side, cm from the divider block: 1 unit, 1/4 of the tail at balance; weak inversion keeps Vgs low for the tail} 1150 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 330 0 0 {name=RDG w=0.5u l=358.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 300 0 1 {name=l57 sig_type=std_logic lab=es}
C {lab_pin.sym} 1040 360 0 1 {name=l58 sig_type=std_logic lab=er}
T {degeneration 187 kOhm between the split tails: CM crossover below the differential one, no DC drop at balance} 1150 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=MQR1 l=0.5u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 440 0 0 {name=l60 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1060 470 0 1 {name=l61 sig_type=std_logic lab=er}
C {lab_pin.sym} 1060 440 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {reference side: 3 units} 1150 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 550 0 0 {name=MQR2 l=0.5u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 520 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 550 0 0 {name=l64 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1060 580 0 1 {name=l65 sig_type=std_logic lab=er}
C {lab_pin.sym} 1060 550 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=MQR3 l=0.5u w=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 660 0 0 {name=l68 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1060 690 0 1 {name=l69 sig_type=std_logic lab=er}
C {lab_pin.sym} 1060 660 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 770 0 0 {name=MQTS l=8u w=6.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 740 0 1 {name=l300 sig_type=std_logic lab=es}
C {lab_pin.sym} 1020 770 0 0 {name=l301 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 800 0 1 {name=l302 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 770 0 1 {name=l303 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MQTR1 l=8u w=6.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l304 sig_type=std_logic lab=er}
C {lab_pin.sym} 1020 880 0 0 {name=l305 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 910 0 1 {name=l306 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 880 0 1 {name=l307 sig_type=std_logic lab=vssa}
T {sense tail, 1 unit of 2.5 uA at the sinks' density; with both outputs high the reference tail's current also flows through RDG, so each top source reaches 40 uA} 1150 750 0 0 0.2 0.2 {}
T {reference tail, 3 units: split tails keep the degeneration drop out of the tail's headroom} 1150 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1100 0 0 {name=MQTR2 l=8u w=6.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l308 sig_type=std_logic lab=er}
C {lab_pin.sym} 1020 1100 0 0 {name=l309 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 1130 0 1 {name=l310 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 1100 0 1 {name=l311 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1210 0 0 {name=MQTR3 l=8u w=6.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1180 0 1 {name=l312 sig_type=std_logic lab=er}
C {lab_pin.sym} 1020 1210 0 0 {name=l313 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 1240 0 1 {name=l314 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 1210 0 1 {name=l315 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1320 0 0 {name=MQD l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 1 {name=l77 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1020 1320 0 0 {name=l78 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1060 1290 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 1320 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {diode, top sources mirror it 4x} 1150 1300 0 0 0.2 0.2 {}
T {WIRE LOADS} 1520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1560 30 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {estimated wire loads} 1670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 110 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1560 80 0 1 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 140 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1560 220 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1560 190 0 1 {name=l85 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1560 250 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1560 330 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 300 0 1 {name=l87 sig_type=std_logic lab=es}
C {lab_pin.sym} 1560 360 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1560 440 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 410 0 1 {name=l320 sig_type=std_logic lab=er}
C {lab_pin.sym} 1560 470 0 1 {name=l321 sig_type=std_logic lab=vssa}
