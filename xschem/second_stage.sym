v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 130 -10 130 130 {}
L 4 130 130 -130 130 {}
L 4 -130 130 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vdda dir=inout}
L 4 -150 10 -130 10 {}
T {vdda} -125 5 0 0 0.15 0.15 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vssa dir=inout}
L 4 -150 30 -130 30 {}
T {vssa} -125 25 0 0 0.15 0.15 {}
B 5 -152.5 47.5 -147.5 52.5 {name=o1 dir=in}
L 4 -150 50 -130 50 {}
T {o1} -125 45 0 0 0.15 0.15 {}
B 5 -152.5 67.5 -147.5 72.5 {name=o2 dir=in}
L 4 -150 70 -130 70 {}
T {o2} -125 65 0 0 0.15 0.15 {}
B 5 147.5 7.5 152.5 12.5 {name=outp dir=out}
L 4 130 10 150 10 {}
T {outp} 125 5 0 1 0.15 0.15 {}
B 5 147.5 27.5 152.5 32.5 {name=outn dir=out}
L 4 130 30 150 30 {}
T {outn} 125 25 0 1 0.15 0.15 {}
B 5 147.5 47.5 152.5 52.5 {name=vtop dir=out}
L 4 130 50 150 50 {}
T {vtop} 125 45 0 1 0.15 0.15 {}
B 5 -152.5 87.5 -147.5 92.5 {name=vbn dir=in}
L 4 -150 90 -130 90 {}
T {vbn} -125 85 0 0 0.15 0.15 {}
B 5 -152.5 107.5 -147.5 112.5 {name=cm dir=in}
L 4 -150 110 -130 110 {}
T {cm} -125 105 0 0 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 140 0 0 0.2 0.2 {hcenter=true}
