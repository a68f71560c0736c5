v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -140 70 -140 {}
L 4 70 -140 70 140 {}
L 4 70 140 -70 140 {}
L 4 -70 140 -70 -140 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=vdda dir=inout}
L 4 -90 -120 -70 -120 {}
T {vdda} -65 -124 0 0 0.2 0.2 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=vssa dir=inout}
L 4 -90 -100 -70 -100 {}
T {vssa} -65 -104 0 0 0.2 0.2 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=outp dir=in}
L 4 -90 -80 -70 -80 {}
T {outp} -65 -84 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=outn dir=in}
L 4 -90 -60 -70 -60 {}
T {outn} -65 -64 0 0 0.2 0.2 {}
B 5 87.5 -122.5 92.5 -117.5 {name=f1 dir=out}
L 4 90 -120 70 -120 {}
T {f1} 65 -124 0 1 0.2 0.2 {}
B 5 87.5 -102.5 92.5 -97.5 {name=f2 dir=out}
L 4 90 -100 70 -100 {}
T {f2} 65 -104 0 1 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vbp dir=in}
L 4 -90 -40 -70 -40 {}
T {vbp} -65 -44 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vbn dir=in}
L 4 -90 -20 -70 -20 {}
T {vbn} -65 -24 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=steer_a dir=in}
L 4 -90 0 -70 0 {}
T {steer_a} -65 -4 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=steer_b dir=in}
L 4 -90 20 -70 20 {}
T {steer_b} -65 16 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=sample dir=in}
L 4 -90 40 -70 40 {}
T {sample} -65 36 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=sample_b dir=in}
L 4 -90 60 -70 60 {}
T {sample_b} -65 56 0 0 0.2 0.2 {}
B 5 -92.5 77.5 -87.5 82.5 {name=off dir=in}
L 4 -90 80 -70 80 {}
T {off} -65 76 0 0 0.2 0.2 {}
B 5 -92.5 97.5 -87.5 102.5 {name=por dir=in}
L 4 -90 100 -70 100 {}
T {por} -65 96 0 0 0.2 0.2 {}
T {@symname} 0 -160 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 150 0 0 0.2 0.2 {hcenter=true}
