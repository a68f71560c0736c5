v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -270 80 -270 {}
L 4 80 -270 80 290 {}
L 4 80 290 -80 290 {}
L 4 -80 290 -80 -270 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=outp dir=in}
L 4 -100 -250 -80 -250 {}
T {outp} -75 -254 0 0 0.2 0.2 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=outn dir=in}
L 4 -100 -230 -80 -230 {}
T {outn} -75 -234 0 0 0.2 0.2 {}
B 5 97.5 -252.5 102.5 -247.5 {name=fbp dir=out}
L 4 100 -250 80 -250 {}
T {fbp} 75 -254 0 1 0.2 0.2 {}
B 5 97.5 -232.5 102.5 -227.5 {name=fbn dir=out}
L 4 100 -230 80 -230 {}
T {fbn} 75 -234 0 1 0.2 0.2 {}
B 5 97.5 -212.5 102.5 -207.5 {name=cm dir=out}
L 4 100 -210 80 -210 {}
T {cm} 75 -214 0 1 0.2 0.2 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=rng dir=in}
L 4 -100 -190 -80 -190 {}
T {rng} -75 -194 0 0 0.2 0.2 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=rng_b dir=in}
L 4 -100 -170 -80 -170 {}
T {rng_b} -75 -174 0 0 0.2 0.2 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=c64_4 dir=in}
L 4 -100 -130 -80 -130 {}
T {c64_4} -75 -134 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=c64_4b dir=in}
L 4 -100 -110 -80 -110 {}
T {c64_4b} -75 -114 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=c64_3 dir=in}
L 4 -100 -90 -80 -90 {}
T {c64_3} -75 -94 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=c64_3b dir=in}
L 4 -100 -70 -80 -70 {}
T {c64_3b} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=c64_2 dir=in}
L 4 -100 -50 -80 -50 {}
T {c64_2} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=c64_2b dir=in}
L 4 -100 -30 -80 -30 {}
T {c64_2b} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=c64_1 dir=in}
L 4 -100 -10 -80 -10 {}
T {c64_1} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=c64_1b dir=in}
L 4 -100 10 -80 10 {}
T {c64_1b} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=c64_0 dir=in}
L 4 -100 30 -80 30 {}
T {c64_0} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=c64_0b dir=in}
L 4 -100 50 -80 50 {}
T {c64_0b} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=c8_4 dir=in}
L 4 -100 90 -80 90 {}
T {c8_4} -75 86 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=c8_4b dir=in}
L 4 -100 110 -80 110 {}
T {c8_4b} -75 106 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=c8_3 dir=in}
L 4 -100 130 -80 130 {}
T {c8_3} -75 126 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=c8_3b dir=in}
L 4 -100 150 -80 150 {}
T {c8_3b} -75 146 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=c8_2 dir=in}
L 4 -100 170 -80 170 {}
T {c8_2} -75 166 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=c8_2b dir=in}
L 4 -100 190 -80 190 {}
T {c8_2b} -75 186 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=c8_1 dir=in}
L 4 -100 210 -80 210 {}
T {c8_1} -75 206 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=c8_1b dir=in}
L 4 -100 230 -80 230 {}
T {c8_1b} -75 226 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=c8_0 dir=in}
L 4 -100 250 -80 250 {}
T {c8_0} -75 246 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=c8_0b dir=in}
L 4 -100 270 -80 270 {}
T {c8_0b} -75 266 0 0 0.2 0.2 {}
B 5 -2.5 -292.5 2.5 -287.5 {name=vdda dir=inout}
L 4 0 -290 0 -270 {}
T {vdda} 4 -266 0 0 0.2 0.2 {}
B 5 -2.5 307.5 2.5 312.5 {name=vssa dir=inout}
L 4 0 310 0 290 {}
T {vssa} 4 274 0 0 0.2 0.2 {}
T {@symname} -40 230 0 0 0.25 0.25 {}
T {@name} 85 -290 0 0 0.2 0.2 {}
