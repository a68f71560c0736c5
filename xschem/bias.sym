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
L 4 130 -10 130 170 {}
L 4 130 170 -130 170 {}
L 4 -130 170 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vdda dir=inout}
L 4 -150 10 -130 10 {}
T {vdda} -125 5 0 0 0.15 0.15 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vssa dir=inout}
L 4 -150 30 -130 30 {}
T {vssa} -125 25 0 0 0.15 0.15 {}
B 5 147.5 7.5 152.5 12.5 {name=vbp dir=out}
L 4 130 10 150 10 {}
T {vbp} 125 5 0 1 0.15 0.15 {}
B 5 147.5 27.5 152.5 32.5 {name=vbn dir=out}
L 4 130 30 150 30 {}
T {vbn} 125 25 0 1 0.15 0.15 {}
B 5 147.5 47.5 152.5 52.5 {name=vcn dir=out}
L 4 130 50 150 50 {}
T {vcn} 125 45 0 1 0.15 0.15 {}
B 5 147.5 67.5 152.5 72.5 {name=von_n dir=out}
L 4 130 70 150 70 {}
T {von_n} 125 65 0 1 0.15 0.15 {}
B 5 147.5 87.5 152.5 92.5 {name=voff_n dir=out}
L 4 130 90 150 90 {}
T {voff_n} 125 85 0 1 0.15 0.15 {}
B 5 147.5 107.5 152.5 112.5 {name=von_p dir=out}
L 4 130 110 150 110 {}
T {von_p} 125 105 0 1 0.15 0.15 {}
B 5 147.5 127.5 152.5 132.5 {name=voff_p dir=out}
L 4 130 130 150 130 {}
T {voff_p} 125 125 0 1 0.15 0.15 {}
B 5 147.5 147.5 152.5 152.5 {name=por dir=out}
L 4 130 150 150 150 {}
T {por} 125 145 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 180 0 0 0.2 0.2 {hcenter=true}
