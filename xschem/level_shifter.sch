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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 180 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 150 0 0 {name=l8 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 220 30 0 1 {name=l10 sig_type=std_logic lab=in_d}
C {lab_pin.sym} 220 0 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 180 0 0 0 {name=l12 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l13 sig_type=std_logic lab=in_d}
C {lab_pin.sym} 220 180 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 150 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 150 0 0 {name=l16 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=MK1 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -120 0 1 {name=l18 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 520 -150 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -150 0 0 {name=l20 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -120 0 1 {name=l22 sig_type=std_logic lab=x1}
C {lab_pin.sym} 720 -150 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 -150 0 0 {name=l24 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 sig_type=std_logic lab=x1}
C {lab_pin.sym} 720 30 0 1 {name=l26 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 720 0 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 0 0 0 {name=l28 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l29 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 720 180 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 150 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 150 0 0 {name=l32 sig_type=std_logic lab=in_d}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -150 0 0 {name=MK2 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -180 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 970 -120 0 1 {name=l34 sig_type=std_logic lab=latch}
C {lab_pin.sym} 970 -150 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 930 -150 0 0 {name=l36 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -150 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -180 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1170 -120 0 1 {name=l38 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1170 -150 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1130 -150 0 0 {name=l40 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 0 0 0 {name=MD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 1 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1170 30 0 1 {name=l42 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1170 0 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1130 0 0 0 {name=l44 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 150 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 120 0 1 {name=l45 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1170 180 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1170 150 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1130 150 0 0 {name=l48 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 30 0 1 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 0 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l52 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MN4 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 180 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 150 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 150 0 0 {name=l56 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1720 30 0 1 {name=l58 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1720 0 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 0 0 0 {name=l60 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 150 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l61 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1720 180 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1720 150 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1680 150 0 0 {name=l64 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MP6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 30 0 1 {name=l66 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1920 0 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1880 0 0 0 {name=l68 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 150 0 0 {name=MN6 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l69 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1920 180 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1920 150 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1880 150 0 0 {name=l72 sig_type=std_logic lab=mid}
T {lv inverters on vddd, 1u/0.5u: thin oxide switches cleanly
from 1.08 V, where an hv inverter tripped near 0.9 V and
took 0.6 to 0.8 ns to reach vddd/2 at ss, -20 C, 3.6 V. MIP2/MIN2 drive MN1,
so no hv gate sits on the phase line and the latch
kicks nothing back into it.} -60 230 0 0 0.25 0.25 {}
T {MK 0.5u/1.5u: long, weak keepers. They finish each rise
to vdda and hold it, and are all that a pull-down fights.} 500 -300 0 0 0.25 0.25 {}
T {MP 2u in series with diode MD 2u: a fast pull-up
that cuts itself off within a threshold of vdda,
so it is off again before the next pull-down} 820 -60 0 0 0.25 0.25 {}
T {MN 4u: driven from vddd only, pulls a latch node
down in 0.8 ns at ss, -20 C, 3.6 V} 820 230 0 0 0.25 0.25 {}
T {Both outputs follow latch_b, whose fall is the fast edge:
out through one inverter and out_b through two. Each output
then turns its switches on ahead of turning them off by about
the latch's rise, which makes up for the swing drivers,
whose on-devices are the weak ones.} 1450 -160 0 0 0.25 0.25 {}
T {3u/1.2u: drive the chopper gates directly
(four 10u NMOS on out, four 20u PMOS on out_b).
MP5/MN5 1u/0.5u drive only MP6 and MN6.} 1450 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l73 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 0 530 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 100 500 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 470 0 1 {name=l75 sig_type=std_logic lab=in_d}
C {lab_pin.sym} 100 530 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l77 sig_type=std_logic lab=latch}
C {lab_pin.sym} 200 530 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l79 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 300 530 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=l81 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 530 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 500 500 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l83 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 530 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l85 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 530 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 500 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 530 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l89 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 800 530 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {wire load estimates} -60 570 0 0 0.3 0.3 {}
T {x1, x2 at 5 fF: they float once the diode cuts off,
and at 1 fF the offset run at fast_cold stalled there} 380 600 0 0 0.25 0.25 {}
