v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=in dir=in}
L 4 -90 -60 -70 -60 {}
T {in} -65 -64 0 0 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=out dir=out}
L 4 90 -60 70 -60 {}
T {out} 65 -64 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=out_b dir=out}
L 4 90 -40 70 -40 {}
T {out_b} 65 -44 0 1 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vdda dir=inout}
L 4 -90 -40 -70 -40 {}
T {vdda} -65 -44 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vddd dir=inout}
L 4 -90 -20 -70 -20 {}
T {vddd} -65 -24 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vssa dir=inout}
L 4 -90 0 -70 0 {}
T {vssa} -65 -4 0 0 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 100 0 0 0.2 0.2 {hcenter=true}
