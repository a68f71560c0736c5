v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rrl: ripple-reduction loop, sensed at the outputs, corrected at the folding nodes} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 -150 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -130 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=outp}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=outn}
C {opin.sym} -400 -70 0 0 {name=p4 lab=f1}
C {opin.sym} -400 -50 0 0 {name=p5 lab=f2}
C {ipin.sym} -400 -30 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 -10 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 10 0 0 {name=p8 lab=steer_a}
C {ipin.sym} -400 30 0 0 {name=p9 lab=steer_b}
C {ipin.sym} -400 50 0 0 {name=p10 lab=sample}
C {ipin.sym} -400 70 0 0 {name=p11 lab=sample_b}
C {ipin.sym} -400 90 0 0 {name=p12 lab=off}
C {ipin.sym} -400 110 0 0 {name=p13 lab=por}
T {BIAS} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1 l=5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=vbp}
T {Gm3 tail, Iref/4: the reach, 1.9 uA, about twice the 4-sigma offset current} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 110 0 0 {name=MF1 l=5u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 110 0 0 {name=l8 sig_type=std_logic lab=vbp}
T {Iref/8 into f1: with the tail, Iref/4 a side, as the sinks are sized} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MF2 l=5u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 220 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l12 sig_type=std_logic lab=vbp}
T {Iref/8 into f2} 110 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 330 0 0 {name=MT2 l=5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 360 0 1 {name=l14 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 330 0 0 {name=l16 sig_type=std_logic lab=vbp}
T {integrator tail, Iref/4} 110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MT3 l=5u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 470 0 1 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 440 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 440 0 0 {name=l20 sig_type=std_logic lab=vbp}
T {reference, Iref/4} 110 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MR l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 580 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 550 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 550 0 0 {name=l24 sig_type=std_logic lab=ref}
T {ref about 0.9 V: room for both PMOS pairs and their tails at 3.0 V} 110 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MT4 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 690 0 1 {name=l26 sig_type=std_logic lab=leak_n}
C {lab_pin.sym} 20 660 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 660 0 0 {name=l28 sig_type=std_logic lab=vbp}
T {about 8 nA into the n replica} 110 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 770 0 0 {name=MS4 l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 740 0 1 {name=l29 sig_type=std_logic lab=leak_p}
C {lab_pin.sym} 20 800 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 770 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 770 0 0 {name=l32 sig_type=std_logic lab=vbn}
T {about 8 nA out of the p replica} 110 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MLRN l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l33 sig_type=std_logic lab=leak_n}
C {lab_pin.sym} 20 910 0 1 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 880 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 880 0 0 {name=l36 sig_type=std_logic lab=leak_n}
T {n replica: leak gate one weak-inversion Vgs above ref} 110 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 990 0 0 {name=MLRP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l37 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1020 0 1 {name=l38 sig_type=std_logic lab=leak_p}
C {lab_pin.sym} 20 990 0 1 {name=l39 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 990 0 0 {name=l40 sig_type=std_logic lab=leak_p}
T {p replica, own well: leak gate one Vgs below ref} 110 970 0 0 0.2 0.2 {}
T {SENSE AND DEMODULATOR} 660 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CSP model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 30 0 1 {name=l42 sig_type=std_logic lab=sense_p}
T {0.5 pF: q near 1 with CI and Gm3} 810 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 110 0 0 {name=CSN model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 700 80 0 1 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 140 0 1 {name=l44 sig_type=std_logic lab=sense_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 220 0 0 {name=MDA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l45 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 720 250 0 1 {name=l46 sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 220 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 220 0 0 {name=l48 sig_type=std_logic lab=steer_a}
T {phase A parks both plates on ref, so its edge, which spans two corrections, is not counted} 810 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 330 0 0 {name=MDA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 300 0 1 {name=l49 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 720 360 0 1 {name=l50 sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 330 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 330 0 0 {name=l52 sig_type=std_logic lab=steer_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 440 0 0 {name=MDB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l53 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 720 470 0 1 {name=l54 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 720 440 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 440 0 0 {name=l56 sig_type=std_logic lab=steer_b}
T {phase B integrates the A to B edge} 810 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 550 0 0 {name=MDB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l57 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 720 580 0 1 {name=l58 sig_type=std_logic lab=in_m}
C {lab_pin.sym} 720 550 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 550 0 0 {name=l60 sig_type=std_logic lab=steer_b}
T {small: turn-off charge moves the integrator's common mode} 810 530 0 0 0.2 0.2 {}
T {INTEGRATOR} 1360 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MI1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1420 30 0 1 {name=l62 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 0 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 0 0 0 {name=l64 sig_type=std_logic lab=in_p}
T {80 um2 a side: 0.5 mV sigma, the ripple floor is twice the offset} 1510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 110 0 0 {name=MI2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 80 0 1 {name=l65 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1420 140 0 1 {name=l66 sig_type=std_logic lab=int_out}
C {lab_pin.sym} 1420 110 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 110 0 0 {name=l68 sig_type=std_logic lab=in_m}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 220 0 0 {name=ML1 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l69 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 250 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 220 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 220 0 0 {name=l72 sig_type=std_logic lab=mirror}
T {long loads: their mismatch reaches the input divided by gm ratio} 1510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 330 0 0 {name=ML2 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 300 0 1 {name=l73 sig_type=std_logic lab=int_out}
C {lab_pin.sym} 1420 360 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 330 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 330 0 0 {name=l76 sig_type=std_logic lab=mirror}
C {sg13g2_pr/cap_cmim.sym} 1400 440 0 0 {name=CI model=cap_cmim w=37.4u l=37.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 410 0 1 {name=l77 sig_type=std_logic lab=int_out}
C {lab_pin.sym} 1400 470 0 1 {name=l78 sig_type=std_logic lab=in_m}
T {2.1 pF: sets q with CSP and Gm3} 1510 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 550 0 0 {name=CIP model=cap_cmim w=37.4u l=37.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 520 0 1 {name=l79 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1400 580 0 1 {name=l80 sig_type=std_logic lab=ref}
T {equal to CI, so the outputs' common mode cancels; to ref, so the} 1510 530 0 0 0.2 0.2 {}
T {integrator follows ref while the bias settles after the reset} 1510 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 660 0 0 {name=CR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 630 0 1 {name=l81 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1400 690 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {2 pF: keeps the sense charge in phase B off Gm3's reference} 1510 640 0 0 0.2 0.2 {}
T {RESET AND LEAK} 2060 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MRS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l83 sig_type=std_logic lab=int_out}
C {lab_pin.sym} 2120 30 0 1 {name=l84 sig_type=std_logic lab=in_m}
C {lab_pin.sym} 2120 0 0 1 {name=l85 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 0 0 0 {name=l86 sig_type=std_logic lab=reset}
T {closed while rrl is 0 and until the bias has started} 2210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 110 0 0 {name=MRS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 80 0 1 {name=l87 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2120 140 0 1 {name=l88 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2120 110 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 110 0 0 {name=l90 sig_type=std_logic lab=reset}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 220 0 0 {name=MLK1N l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l91 sig_type=std_logic lab=int_out}
C {lab_pin.sym} 2120 250 0 1 {name=l92 sig_type=std_logic lab=mid_m}
C {lab_pin.sym} 2120 220 0 1 {name=l93 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 220 0 0 {name=l94 sig_type=std_logic lab=leak_n}
T {leak across CI, n and p in series: about 30 pA either way,} 2210 200 0 0 0.2 0.2 {}
T {a few gigaohms near zero, so the operating point is defined} 2210 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 330 0 0 {name=MLK1P l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 300 0 1 {name=l95 sig_type=std_logic lab=in_m}
C {lab_pin.sym} 2120 360 0 1 {name=l96 sig_type=std_logic lab=mid_m}
C {lab_pin.sym} 2120 330 0 1 {name=l97 sig_type=std_logic lab=in_m}
C {lab_pin.sym} 2080 330 0 0 {name=l98 sig_type=std_logic lab=leak_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 440 0 0 {name=MLK2N l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l99 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2120 470 0 1 {name=l100 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 2120 440 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 440 0 0 {name=l102 sig_type=std_logic lab=leak_n}
T {the same from in_p to ref} 2210 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 550 0 0 {name=MLK2P l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 520 0 1 {name=l103 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2120 580 0 1 {name=l104 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 2120 550 0 1 {name=l105 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2080 550 0 0 {name=l106 sig_type=std_logic lab=leak_p}
T {HOLD AND GM3} 2760 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l107 sig_type=std_logic lab=int_out}
C {lab_pin.sym} 2820 30 0 1 {name=l108 sig_type=std_logic lab=link}
C {lab_pin.sym} 2820 0 0 1 {name=l109 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2780 0 0 0 {name=l110 sig_type=std_logic lab=sample}
T {sampled once a period, in the dump} 2910 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 110 0 0 {name=MSD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 80 0 1 {name=l111 sig_type=std_logic lab=link}
C {lab_pin.sym} 2820 140 0 1 {name=l112 sig_type=std_logic lab=link}
C {lab_pin.sym} 2820 110 0 1 {name=l113 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2780 110 0 0 {name=l114 sig_type=std_logic lab=sample_b}
T {half-size dummy takes back the switch's charge} 2910 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 220 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 190 0 1 {name=l115 sig_type=std_logic lab=link}
C {lab_pin.sym} 2820 250 0 1 {name=l116 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2820 220 0 1 {name=l117 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2780 220 0 0 {name=l118 sig_type=std_logic lab=run}
C {sg13g2_pr/cap_cmim.sym} 2800 330 0 0 {name=CH model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 300 0 1 {name=l119 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2800 360 0 1 {name=l120 sig_type=std_logic lab=vssa}
T {1 pF: 1 pA leaks 26 uV a period, 0.25 nA of Gm3} 2910 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 440 0 0 {name=MNL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 410 0 1 {name=l121 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2820 470 0 1 {name=l122 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2820 440 0 1 {name=l123 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2780 440 0 0 {name=l124 sig_type=std_logic lab=reset}
T {nulls Gm3's input while the loop is off} 2910 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 550 0 0 {name=MG1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 520 0 1 {name=l125 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2820 580 0 1 {name=l126 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2820 550 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2780 550 0 0 {name=l128 sig_type=std_logic lab=hold}
T {9.5 uS, linear over 0.2 V, clamped at the tail} 2910 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 660 0 0 {name=MG2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l129 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2820 690 0 1 {name=l130 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2820 660 0 1 {name=l131 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2780 660 0 0 {name=l132 sig_type=std_logic lab=ref}
T {MODE} 3460 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l133 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3520 30 0 1 {name=l134 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 3520 0 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3480 0 0 0 {name=l136 sig_type=std_logic lab=off}
T {run = not (off or por)} 3610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 110 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 80 0 1 {name=l137 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 3520 140 0 1 {name=l138 sig_type=std_logic lab=run}
C {lab_pin.sym} 3520 110 0 1 {name=l139 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3480 110 0 0 {name=l140 sig_type=std_logic lab=por}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 220 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 190 0 1 {name=l141 sig_type=std_logic lab=run}
C {lab_pin.sym} 3520 250 0 1 {name=l142 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3520 220 0 1 {name=l143 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3480 220 0 0 {name=l144 sig_type=std_logic lab=off}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 330 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 300 0 1 {name=l145 sig_type=std_logic lab=run}
C {lab_pin.sym} 3520 360 0 1 {name=l146 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3520 330 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3480 330 0 0 {name=l148 sig_type=std_logic lab=por}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 440 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 410 0 1 {name=l149 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3520 470 0 1 {name=l150 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3520 440 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3480 440 0 0 {name=l152 sig_type=std_logic lab=run}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 550 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 520 0 1 {name=l153 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3520 580 0 1 {name=l154 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3520 550 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3480 550 0 0 {name=l156 sig_type=std_logic lab=run}
T {WIRE LOADS} 4160 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l157 sig_type=std_logic lab=in_m}
C {lab_pin.sym} 4200 30 0 1 {name=l158 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 110 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4200 80 0 1 {name=l159 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 4200 140 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 220 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4200 190 0 1 {name=l161 sig_type=std_logic lab=int_out}
C {lab_pin.sym} 4200 250 0 1 {name=l162 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 330 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 300 0 1 {name=l163 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4200 360 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 440 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 410 0 1 {name=l165 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 4200 470 0 1 {name=l166 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 550 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 520 0 1 {name=l167 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 4200 580 0 1 {name=l168 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 660 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 630 0 1 {name=l169 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4200 690 0 1 {name=l170 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 770 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 740 0 1 {name=l171 sig_type=std_logic lab=ref}
C {lab_pin.sym} 4200 800 0 1 {name=l172 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 880 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 850 0 1 {name=l173 sig_type=std_logic lab=run}
C {lab_pin.sym} 4200 910 0 1 {name=l174 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 990 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 960 0 1 {name=l175 sig_type=std_logic lab=reset}
C {lab_pin.sym} 4200 1020 0 1 {name=l176 sig_type=std_logic lab=vssa}
T {wire load estimates} 4260 -40 0 0 0.2 0.2 {}
