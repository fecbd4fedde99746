v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 560 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=clk dir=in}
L 4 -120 0 -100 0 {}
T {clk} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=bank dir=in}
L 4 -120 20 -100 20 {}
T {bank} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=irst_n dir=in}
L 4 -120 40 -100 40 {}
T {irst_n} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=iref dir=in}
L 4 -120 60 -100 60 {}
T {iref} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=smpa dir=out}
L 4 100 0 120 0 {}
T {smpa} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=smpab dir=out}
L 4 100 20 120 20 {}
T {smpab} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=trka dir=out}
L 4 100 40 120 40 {}
T {trka} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=trkab dir=out}
L 4 100 60 120 60 {}
T {trkab} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=outa dir=out}
L 4 100 80 120 80 {}
T {outa} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=outab dir=out}
L 4 100 100 120 100 {}
T {outab} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=d2a dir=out}
L 4 100 120 120 120 {}
T {d2a} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=d2ab dir=out}
L 4 100 140 120 140 {}
T {d2ab} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=d1a dir=out}
L 4 100 160 120 160 {}
T {d1a} 95 154 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=d1ab dir=out}
L 4 100 180 120 180 {}
T {d1ab} 95 174 0 1 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=smpb dir=out}
L 4 100 200 120 200 {}
T {smpb} 95 194 0 1 0.15 0.15 {}
B 5 117.5 217.5 122.5 222.5 {name=smpbb dir=out}
L 4 100 220 120 220 {}
T {smpbb} 95 214 0 1 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=trkb dir=out}
L 4 100 240 120 240 {}
T {trkb} 95 234 0 1 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=trkbb dir=out}
L 4 100 260 120 260 {}
T {trkbb} 95 254 0 1 0.15 0.15 {}
B 5 117.5 277.5 122.5 282.5 {name=outb dir=out}
L 4 100 280 120 280 {}
T {outb} 95 274 0 1 0.15 0.15 {}
B 5 117.5 297.5 122.5 302.5 {name=outbb dir=out}
L 4 100 300 120 300 {}
T {outbb} 95 294 0 1 0.15 0.15 {}
B 5 117.5 317.5 122.5 322.5 {name=d2b dir=out}
L 4 100 320 120 320 {}
T {d2b} 95 314 0 1 0.15 0.15 {}
B 5 117.5 337.5 122.5 342.5 {name=d2bb dir=out}
L 4 100 340 120 340 {}
T {d2bb} 95 334 0 1 0.15 0.15 {}
B 5 117.5 357.5 122.5 362.5 {name=d1b dir=out}
L 4 100 360 120 360 {}
T {d1b} 95 354 0 1 0.15 0.15 {}
B 5 117.5 377.5 122.5 382.5 {name=d1bb dir=out}
L 4 100 380 120 380 {}
T {d1bb} 95 374 0 1 0.15 0.15 {}
B 5 117.5 397.5 122.5 402.5 {name=p1 dir=out}
L 4 100 400 120 400 {}
T {p1} 95 394 0 1 0.15 0.15 {}
B 5 117.5 417.5 122.5 422.5 {name=p1b dir=out}
L 4 100 420 120 420 {}
T {p1b} 95 414 0 1 0.15 0.15 {}
B 5 117.5 437.5 122.5 442.5 {name=p2 dir=out}
L 4 100 440 120 440 {}
T {p2} 95 434 0 1 0.15 0.15 {}
B 5 117.5 457.5 122.5 462.5 {name=p2b dir=out}
L 4 100 460 120 460 {}
T {p2b} 95 454 0 1 0.15 0.15 {}
B 5 117.5 477.5 122.5 482.5 {name=ri dir=out}
L 4 100 480 120 480 {}
T {ri} 95 474 0 1 0.15 0.15 {}
B 5 117.5 497.5 122.5 502.5 {name=rib dir=out}
L 4 100 500 120 500 {}
T {rib} 95 494 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
B 5 -2.5 577.5 2.5 582.5 {name=vss dir=inout}
L 4 0 560 0 580 {}
T {vss} 5 562 0 0 0.15 0.15 {}
T {@name} -100 -35 0 0 0.2 0.2 {}
T {@symname} -40 -15 0 0 0.2 0.2 {}
