v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 330 {}
L 4 60 330 -60 330 {}
L 4 -60 330 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vref dir=inout}
L 4 -80 50 -60 50 {}
T {vref} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=iin dir=inout}
L 4 -80 70 -60 70 {}
T {iin} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=iout dir=inout}
L 4 -80 90 -60 90 {}
T {iout} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vbp dir=inout}
L 4 -80 110 -60 110 {}
T {vbp} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vbn dir=inout}
L 4 -80 130 -60 130 {}
T {vbn} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vcl dir=inout}
L 4 -80 150 -60 150 {}
T {vcl} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vlead dir=inout}
L 4 -80 170 -60 170 {}
T {vlead} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=n1 dir=inout}
L 4 -80 190 -60 190 {}
T {n1} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=n2 dir=inout}
L 4 -80 210 -60 210 {}
T {n2} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=n3 dir=inout}
L 4 -80 230 -60 230 {}
T {n3} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=se dir=inout}
L 4 -80 250 -60 250 {}
T {se} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=m12 dir=inout}
L 4 -80 270 -60 270 {}
T {m12} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=m23 dir=inout}
L 4 -80 290 -60 290 {}
T {m23} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=mk3 dir=inout}
L 4 -80 310 -60 310 {}
T {mk3} -55 304 0 0 0.15 0.15 {}
T {@symname} -50 335 0 0 0.2 0.2 {}
T {@name} -50 -25 0 0 0.2 0.2 {}
