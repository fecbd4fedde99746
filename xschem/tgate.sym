v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l nf=@nf"
template="name=x1 wn=2u wp=5u l=0.3u nf=1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 10 {}
L 4 -20 10 20 -10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 0 -40 0 -15 {}
L 4 0 15 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=enb dir=in}
B 5 -32.5 -42.5 -27.5 -37.5 {name=vdd dir=inout}
B 5 27.5 37.5 32.5 42.5 {name=vss dir=inout}
A 4 0 20 5 0 360 {}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp l=@l} -40 45 0 0 0.12 0.12 {}
T {a} -40 -15 0 0 0.15 0.15 {}
T {b} 32 -15 0 0 0.15 0.15 {}
T {en} 4 -40 0 0 0.12 0.12 {}
T {enb} 4 30 0 0 0.12 0.12 {}
T {vdd} -45 -45 0 0 0.12 0.12 {}
T {vss} 35 30 0 0 0.12 0.12 {}
