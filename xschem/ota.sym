v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w5=@w5 w7=@w7 wc=@wc lz=@lz wi=@wi li=@li wx=@wx"
template="name=x1 w5=5u w7=2.5u wc=30u lz=2u wi=35u li=1u wx=2.6u"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 40 -10 80 -30 {}
L 4 40 10 80 30 {}
L 4 -20 -80 -20 -40 {}
L 4 0 -80 0 -30 {}
L 4 -40 -80 -40 -50 {}
L 4 -40 80 -40 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vcmfb dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=ibias dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {@name} 20 -60 0 0 0.2 0.2 {}
T {ota w5=@w5 w7=@w7 wc=@wc lz=@lz wi=@wi li=@li wx=@wx} -60 65 0 0 0.12 0.12 {}
T {+} -55 -38 0 0 0.15 0.15 {}
T {-} -55 22 0 0 0.15 0.15 {}
T {vcmfb} -30 -95 0 0 0.1 0.1 {}
T {ibias} -5 -95 0 0 0.1 0.1 {}
