v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=1u wp=2u l=0.13u"
}
V {}
S {}
E {}
B 4 -60 -20 60 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
L 4 -80 0 -60 0 {}
T {a} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 4 60 0 80 0 {}
T {y} 55 -6 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 4 -38 0 0 0.12 0.12 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 0 20 0 40 {}
T {vss} 4 26 0 0 0.12 0.12 {}
T {inv} -50 -16 0 0 0.15 0.15 {}
T {@name} -60 -36 0 0 0.15 0.15 {}
