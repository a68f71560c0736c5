v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {opin.sym} -300 -140 0 0 {name=p3 lab=out_b}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdda}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vddd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 180 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 150 0 0 {name=l8 sig_type=std_logic lab=in}
T {inverter on vddd,
sized for 1.08 V} -60 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 320 0 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP2 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 30 0 1 {name=l14 sig_type=std_logic lab=latch}
C {lab_pin.sym} 520 0 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 0 0 0 {name=l16 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l17 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 320 180 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 150 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 150 0 0 {name=l20 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l21 sig_type=std_logic lab=latch}
C {lab_pin.sym} 520 180 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 150 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 150 0 0 {name=l24 sig_type=std_logic lab=in_b}
T {long weak PMOS loads, so the
pull-downs win the contention} 260 -110 0 0 0.25 0.25 {}
T {pull-downs 4u: gate drive is only vddd,
flips down to 0.9 V at ss, -20 C, 3.6 V} 260 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 30 0 1 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 0 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l36 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MN4 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 180 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 150 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 980 150 0 0 {name=l40 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 30 0 1 {name=l50 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1520 0 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l52 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MN6 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l53 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1520 180 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 150 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 150 0 0 {name=l56 sig_type=std_logic lab=latch}
T {one inverter per output on the far latch node: the fall waits for the weak PMOS,
so edges differ by a few ns, but chop_a and chop_b use the same cell} 760 -110 0 0 0.25 0.25 {}
T {3u/1.2u: a few ns into 200 fF,
and light enough for the latch nodes} 760 220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l57 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 0 430 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l59 sig_type=std_logic lab=latch}
C {lab_pin.sym} 100 430 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l61 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 200 430 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 430 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l69 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 600 430 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {wire load estimates} -60 470 0 0 0.3 0.3 {}
