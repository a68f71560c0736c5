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
L 4 130 -10 130 330 {}
L 4 130 330 -130 330 {}
L 4 -130 330 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vdda dir=inout}
L 4 -150 10 -130 10 {}
T {vdda} -125 5 0 0 0.15 0.15 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vssa dir=inout}
L 4 -150 30 -130 30 {}
T {vssa} -125 25 0 0 0.15 0.15 {}
B 5 -152.5 47.5 -147.5 52.5 {name=inp dir=in}
L 4 -150 50 -130 50 {}
T {inp} -125 45 0 0 0.15 0.15 {}
B 5 -152.5 67.5 -147.5 72.5 {name=inn dir=in}
L 4 -150 70 -130 70 {}
T {inn} -125 65 0 0 0.15 0.15 {}
B 5 -152.5 87.5 -147.5 92.5 {name=fbp dir=in}
L 4 -150 90 -130 90 {}
T {fbp} -125 85 0 0 0.15 0.15 {}
B 5 -152.5 107.5 -147.5 112.5 {name=fbn dir=in}
L 4 -150 110 -130 110 {}
T {fbn} -125 105 0 0 0.15 0.15 {}
B 5 147.5 7.5 152.5 12.5 {name=o1 dir=out}
L 4 130 10 150 10 {}
T {o1} 125 5 0 1 0.15 0.15 {}
B 5 147.5 27.5 152.5 32.5 {name=o2 dir=out}
L 4 130 30 150 30 {}
T {o2} 125 25 0 1 0.15 0.15 {}
B 5 -152.5 127.5 -147.5 132.5 {name=ca dir=in}
L 4 -150 130 -130 130 {}
T {ca} -125 125 0 0 0.15 0.15 {}
B 5 -152.5 147.5 -147.5 152.5 {name=ca_b dir=in}
L 4 -150 150 -130 150 {}
T {ca_b} -125 145 0 0 0.15 0.15 {}
B 5 -152.5 167.5 -147.5 172.5 {name=cb dir=in}
L 4 -150 170 -130 170 {}
T {cb} -125 165 0 0 0.15 0.15 {}
B 5 -152.5 187.5 -147.5 192.5 {name=cb_b dir=in}
L 4 -150 190 -130 190 {}
T {cb_b} -125 185 0 0 0.15 0.15 {}
B 5 -152.5 207.5 -147.5 212.5 {name=sa_n dir=in}
L 4 -150 210 -130 210 {}
T {sa_n} -125 205 0 0 0.15 0.15 {}
B 5 -152.5 227.5 -147.5 232.5 {name=sb_n dir=in}
L 4 -150 230 -130 230 {}
T {sb_n} -125 225 0 0 0.15 0.15 {}
B 5 -152.5 247.5 -147.5 252.5 {name=dx_n dir=in}
L 4 -150 250 -130 250 {}
T {dx_n} -125 245 0 0 0.15 0.15 {}
B 5 -152.5 267.5 -147.5 272.5 {name=sa_p dir=in}
L 4 -150 270 -130 270 {}
T {sa_p} -125 265 0 0 0.15 0.15 {}
B 5 -152.5 287.5 -147.5 292.5 {name=sb_p dir=in}
L 4 -150 290 -130 290 {}
T {sb_p} -125 285 0 0 0.15 0.15 {}
B 5 -152.5 307.5 -147.5 312.5 {name=dx_p dir=in}
L 4 -150 310 -130 310 {}
T {dx_p} -125 305 0 0 0.15 0.15 {}
B 5 147.5 47.5 152.5 52.5 {name=vbp dir=in}
L 4 130 50 150 50 {}
T {vbp} 125 45 0 1 0.15 0.15 {}
B 5 147.5 67.5 152.5 72.5 {name=vbn dir=in}
L 4 130 70 150 70 {}
T {vbn} 125 65 0 1 0.15 0.15 {}
B 5 147.5 87.5 152.5 92.5 {name=vcn dir=in}
L 4 130 90 150 90 {}
T {vcn} 125 85 0 1 0.15 0.15 {}
B 5 147.5 107.5 152.5 112.5 {name=vtop dir=in}
L 4 130 110 150 110 {}
T {vtop} 125 105 0 1 0.15 0.15 {}
B 5 147.5 127.5 152.5 132.5 {name=f1 dir=inout}
L 4 130 130 150 130 {}
T {f1} 125 125 0 1 0.15 0.15 {}
B 5 147.5 147.5 152.5 152.5 {name=f2 dir=inout}
L 4 130 150 150 150 {}
T {f2} 125 145 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 340 0 0 0.2 0.2 {hcenter=true}
