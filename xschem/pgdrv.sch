v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=a}
C {opin.sym} -600 -570 0 0 {name=p2 lab=y}
C {opin.sym} -600 -540 0 0 {name=p3 lab=yb}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vss}
T {pgdrv: phase driver, y = a for the NMOS gates and yb = not a for the PMOS gates} -600 -760 0 0 0.3 0.3 {}
T {first stage about a quarter of the last;
the last stage sized per phase line for 0.1 to 0.3 ns edges} -250 -400 0 0 0.2 0.2 {}
C {pfet.sym} 0 -300 0 0 {name=MP1 w=wp1 l=0.13u ng=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=an}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 -150 0 0 {name=MN1 w=wn1 l=0.13u ng=1}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=an}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 -300 0 0 {name=MP2 w=wp l=0.13u ng=nf}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=an}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 -150 0 0 {name=MN2 w=wn l=0.13u ng=nf}
C {lab_pin.sym} 220 -180 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=an}
C {lab_pin.sym} 220 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=vss}
T {complement one stage later (about 40 ps)} -250 -50 0 0 0.2 0.2 {}
C {pfet.sym} 0 50 0 0 {name=MP3 w=wp1 l=0.13u ng=1}
C {lab_pin.sym} 20 20 0 1 {name=l17 lab=ap}
C {lab_pin.sym} -20 50 0 0 {name=l18 lab=an}
C {lab_pin.sym} 20 80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l20 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=MN3 w=wn1 l=0.13u ng=1}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=ap}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=an}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
C {pfet.sym} 200 50 0 0 {name=MP4 w=wpb l=0.13u ng=nfb}
C {lab_pin.sym} 220 20 0 1 {name=l25 lab=yb}
C {lab_pin.sym} 180 50 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 220 80 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 50 0 1 {name=l28 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=MN4 w=wnb l=0.13u ng=nfb}
C {lab_pin.sym} 220 170 0 1 {name=l29 lab=yb}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=ap}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l32 lab=vss}
C {code_shown.sym} -600 300 0 0 {name=s1 only_toplevel=false value=".param wn1=1u wp1=2u wn=2u wp=4u nf=1 wnb=2u wpb=4u nfb=1"}
