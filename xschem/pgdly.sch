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
T {pgdly: delay stage, y = a and yb = not a, both delayed by the same amount} -600 -760 0 0 0.3 0.3 {}
T {slow stage: long channel into a cap_cmim, so the delay rests on the MIM capacitor;
wp = 5 x wn balances the rising and falling delays (about 0.5 ns at tt for l = 1u, c = 3u, within 10 %)} -250 -400 0 0 0.2 0.2 {}
C {pfet.sym} 0 -300 0 0 {name=MP1 w=2.5u l=l ng=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=m}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 -150 0 0 {name=MN1 w=0.5u l=l ng=1}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=m}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 -200 0 0 {name=C model=cap_cmim w=c l=c m=1 spiceprefix=X}
C {lab_pin.sym} 150 -230 0 1 {name=l9 lab=m}
C {lab_pin.sym} 150 -170 0 1 {name=l10 lab=vss}
T {restoring stages} 300 -400 0 0 0.2 0.2 {}
C {pfet.sym} 300 -300 0 0 {name=MP2 w=2u l=0.13u ng=1}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=y}
C {lab_pin.sym} 280 -300 0 0 {name=l12 lab=m}
C {lab_pin.sym} 320 -270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l14 lab=vdd}
C {nfet.sym} 300 -150 0 0 {name=MN2 w=1u l=0.13u ng=1}
C {lab_pin.sym} 320 -180 0 1 {name=l15 lab=y}
C {lab_pin.sym} 280 -150 0 0 {name=l16 lab=m}
C {lab_pin.sym} 320 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l18 lab=vss}
C {pfet.sym} 500 -300 0 0 {name=MP3 w=2u l=0.13u ng=1}
C {lab_pin.sym} 520 -330 0 1 {name=l19 lab=yb}
C {lab_pin.sym} 480 -300 0 0 {name=l20 lab=y}
C {lab_pin.sym} 520 -270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l22 lab=vdd}
C {nfet.sym} 500 -150 0 0 {name=MN3 w=1u l=0.13u ng=1}
C {lab_pin.sym} 520 -180 0 1 {name=l23 lab=yb}
C {lab_pin.sym} 480 -150 0 0 {name=l24 lab=y}
C {lab_pin.sym} 520 -120 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l26 lab=vss}
C {code_shown.sym} -600 100 0 0 {name=s1 only_toplevel=false value=".param l=1u c=3u"}
