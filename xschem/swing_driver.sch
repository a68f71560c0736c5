v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=hi}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=lo}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=hi}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 180 0 1 {name=l6 sig_type=std_logic lab=lo}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 150 0 0 {name=l8 sig_type=std_logic lab=in}
T {2u: weakest pull-up is Vgs = -1.5 V on the NMOS-gate rails,
2.3 to 2.6 ns edges into 100 fF at ss} 150 -40 0 0 0.25 0.25 {}
T {2u: weakest pull-down is Vgs = 1.45 V with the source
near 2 V on the PMOS-gate rails (body effect)} 150 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 330 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {wire load estimate} 240 370 0 0 0.3 0.3 {}
