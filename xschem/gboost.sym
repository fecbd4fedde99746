v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cb=@cb"
template="name=x1 cb=12u"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 20 0 40 0 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -20 -20 -20 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=inb dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=h dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {cb=@cb} -40 35 0 0 0.12 0.12 {}
T {in} -40 -15 0 0 0.12 0.12 {}
T {inb} -40 5 0 0 0.12 0.12 {}
T {h} 32 -15 0 0 0.12 0.12 {}
