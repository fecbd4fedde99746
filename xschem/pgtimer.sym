v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname ct=@ct"
template="name=x1 ct=4.8u"
}
V {}
S {}
E {}
B 4 -60 -20 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=in}
L 4 -80 0 -60 0 {}
T {iref} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=done dir=in}
L 4 -80 20 -60 20 {}
T {done} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=trip dir=out}
L 4 60 0 80 0 {}
T {trip} 55 -6 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 4 -38 0 0 0.12 0.12 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 4 46 0 0 0.12 0.12 {}
T {Ds timer} -50 -16 0 0 0.15 0.15 {}
T {@name} -60 -36 0 0 0.15 0.15 {}
