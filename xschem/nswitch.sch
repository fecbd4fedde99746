v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn l=@l nf=@nf"
template="name=x1 wn=10u l=0.13u nf=1"
}
V {}
S {}
E {}
T {nswitch: NMOS switch to a node at or near vss (the shared bottom plates to ground),
where the full supply drives its gate. Fingers of at most 10 um (nf).} -400 -400 0 0 0.25 0.25 {}
C {code_shown.sym} -400 -300 0 0 {name=s1 only_toplevel=false value=".param wn=10u l=0.13u nf=1"}
C {iopin.sym} -600 -400 0 1 {name=p1 lab=a}
C {iopin.sym} -600 -370 0 1 {name=p2 lab=b}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -310 0 1 {name=p4 lab=vss}
C {nfet.sym} 200 0 0 0 {name=MN w=wn l=l ng=nf}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
