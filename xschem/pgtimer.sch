v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=done}
C {opin.sym} -600 -540 0 0 {name=p3 lab=trip}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vss}
T {pgtimer: the reference current discharges Ct from vdd once done falls; trip rises when vt
falls to the NMOS threshold, and done then precharges Ct again} -600 -800 0 0 0.3 0.3 {}
T {1:1 mirror, L 2 um for accuracy; the bias cell sources iref} -250 -600 0 0 0.2 0.2 {}
C {nfet.sym} 0 -500 0 0 {name=MNd w=2u l=2u ng=1}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vss}
C {nfet.sym} 200 -500 0 0 {name=MNm w=2u l=2u ng=1}
C {lab_pin.sym} 220 -530 0 1 {name=l5 lab=vt}
C {lab_pin.sym} 180 -500 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 -470 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -500 0 1 {name=l8 lab=vss}
T {Cg on the mirror gate, 25 um square (about 0.95 pF): the ramp's fast edges kick this
high-impedance node through MNm's gate overlap, and ngspice failed to converge there without it} 100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -620 0 0 {name=Cg model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -650 0 1 {name=l90 lab=iref}
C {lab_pin.sym} 100 -590 0 1 {name=l91 lab=vss}
T {Ct 10.2 um square, about 0.16 pF} 400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=Ct model=cap_cmim w=ct l=ct m=1 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 1 {name=l9 lab=vt}
C {lab_pin.sym} 400 -470 0 1 {name=l10 lab=vss}
T {precharge while done is high (from the trip to the next rising edge)} -250 -380 0 0 0.2 0.2 {}
C {pfet.sym} 0 -300 0 0 {name=MPi w=2u l=0.13u ng=1}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=pre}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=done}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l14 lab=vdd}
C {nfet.sym} 0 -150 0 0 {name=MNi w=1u l=0.13u ng=1}
C {lab_pin.sym} 20 -180 0 1 {name=l15 lab=pre}
C {lab_pin.sym} -20 -150 0 0 {name=l16 lab=done}
C {lab_pin.sym} 20 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l18 lab=vss}
C {pfet.sym} 200 -300 0 0 {name=MPpre w=2u l=0.13u ng=1}
C {lab_pin.sym} 220 -330 0 1 {name=l19 lab=vt}
C {lab_pin.sym} 180 -300 0 0 {name=l20 lab=pre}
C {lab_pin.sym} 220 -270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l22 lab=vdd}
T {Trip stage: the NMOS against a weak PMOS load trips near its threshold, which tracks the
corners against the ramp (Ds 10.51, 10.50 and 10.74 ns at tt, ss and ff, phasegen bench at ec1c71c);
an inverter near vdd/2 spread Ds over 4 ns. No regenerative pull-down on vt: with one, the whole loop
stopped in ngspice at the trip in 5 of 17 whole-loop runs, and the two inverters after det square the edge.} -250 -50 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=MNt w=1u l=0.13u ng=1}
C {lab_pin.sym} 20 120 0 1 {name=l23 lab=det}
C {lab_pin.sym} -20 150 0 0 {name=l24 lab=vt}
C {lab_pin.sym} 20 180 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l26 lab=vss}
C {pfet.sym} 0 0 0 0 {name=MPl w=0.5u l=1u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l27 lab=det}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l30 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=MP1 w=1u l=0.13u ng=1}
C {lab_pin.sym} 420 -30 0 1 {name=l35 lab=detb}
C {lab_pin.sym} 380 0 0 0 {name=l36 lab=det}
C {lab_pin.sym} 420 30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l38 lab=vdd}
C {nfet.sym} 400 150 0 0 {name=MN1 w=0.5u l=0.13u ng=1}
C {lab_pin.sym} 420 120 0 1 {name=l39 lab=detb}
C {lab_pin.sym} 380 150 0 0 {name=l40 lab=det}
C {lab_pin.sym} 420 180 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l42 lab=vss}
C {pfet.sym} 600 0 0 0 {name=MP2 w=2u l=0.13u ng=1}
C {lab_pin.sym} 620 -30 0 1 {name=l43 lab=trip}
C {lab_pin.sym} 580 0 0 0 {name=l44 lab=detb}
C {lab_pin.sym} 620 30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l46 lab=vdd}
C {nfet.sym} 600 150 0 0 {name=MN2 w=1u l=0.13u ng=1}
C {lab_pin.sym} 620 120 0 1 {name=l47 lab=trip}
C {lab_pin.sym} 580 150 0 0 {name=l48 lab=detb}
C {lab_pin.sym} 620 180 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l50 lab=vss}
C {code_shown.sym} -600 300 0 0 {name=s1 only_toplevel=false value=".param ct=10.2u"}
