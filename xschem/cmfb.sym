v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=outp dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=outn dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbias dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=vcmfb dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=p1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=p1b dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=p2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=p2b dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=vss dir=inout}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 -100 -70 -80 -70 {}
T {outp} -75 -78 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {outn} -75 -58 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {vcm} -75 -38 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {vbias} -75 -18 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {p1} -75 2 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {p1b} -75 22 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {p2} -75 42 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
T {p2b} -75 62 0 0 0.15 0.15 {}
L 4 80 -70 100 -70 {}
T {vcmfb} 75 -78 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {vdd} 75 -58 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {vss} 75 -38 0 1 0.15 0.15 {}
T {@name} -80 -115 0 0 0.2 0.2 {}
T {@symname} -20 -5 0 0 0.2 0.2 {}
