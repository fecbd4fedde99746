v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn l=@l nf=@nf"
template="name=x1 wn=10u l=0.13u nf=1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 0 15 -12 {}
L 4 0 -40 0 -8 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 27.5 37.5 32.5 42.5 {name=vss dir=inout}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {wn=@wn l=@l} -40 15 0 0 0.12 0.12 {}
