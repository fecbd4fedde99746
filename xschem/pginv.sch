v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=a}
C {opin.sym} -600 -570 0 0 {name=p2 lab=y}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vss}
T {pginv: inverter of the phase generator; l above 0.13u makes a slow stage} -600 -700 0 0 0.3 0.3 {}
C {pfet.sym} 0 -300 0 0 {name=MP w=wp l=l ng=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 -150 0 0 {name=MN w=wn l=l ng=1}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {Defaults: xschem 3.4.7 writes no parameters on the .subckt line; an instance's wn, wp, l override these.} -600 -100 0 0 0.2 0.2 {}
C {code_shown.sym} -600 -50 0 0 {name=s1 only_toplevel=false value=".param wn=1u wp=2u l=0.13u"}
