v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=b}
C {opin.sym} -600 -540 0 0 {name=p3 lab=y}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vss}
T {pgnor2: two-input NOR; the series PMOS are four times the NMOS} -600 -700 0 0 0.3 0.3 {}
C {pfet.sym} 0 -300 0 0 {name=MPa w=wp l=l ng=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {pfet.sym} 0 -150 0 0 {name=MPb w=wp l=l ng=1}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=b}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=x}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=MNa w=wn l=l ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {nfet.sym} 200 0 0 0 {name=MNb w=wn l=l ng=1}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
C {code_shown.sym} -600 100 0 0 {name=s1 only_toplevel=false value=".param wn=1u wp=4u l=0.13u"}
