v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=ib1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ib2 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ipg dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vb1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vb2 dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
T {iref} -75 -48 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {vdd} -75 -28 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {vss} -75 -8 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {ib1} 75 -48 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {ib2} 75 -28 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {ipg} 75 -8 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {vb1} 75 12 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {vb2} 75 32 0 1 0.15 0.15 {}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {@symname} -20 -5 0 0 0.2 0.2 {}
