v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cb=@cb"
template="name=x1 cb=12u"
}
V {}
S {}
E {}
T {gboost: drives the NMOS gates of the boosted transmission gates to about 1.2 x vdd while in is high.
On the rising edge of in, h is first precharged to vdd through MPH (pre pulse, about 0.3 ns),
then the kick edge lifts it by vdd x CB/(CB + load), so the level tracks vdd. MPG ties the gate of
MPH to h during the kick, so MPH stays off above vdd; MPR holds it off while h is low.} -400 -400 0 0 0.25 0.25 {}
T {CB sets the level and is chosen per load: h must stay below 1.65 V at ff (1.32 V),
the kit's limit for every terminal pair of an sg13_lv device. The switches bench prints
the largest gate-oxide voltage at each corner. PMOS bulks sit on vdd, so h forward-biases
the drains of MPH and MPG by at most 0.25 V (picoamperes).} -400 -260 0 0 0.25 0.25 {}
T {MPX clamps h near vdd + |Vtp| (about 1.6 V). While its phase is high, h floats and follows
part of the switches' channel voltage through their gate capacitance; at power-up, before the
common-mode loops settle, that lifted it to 1.70 V at tt in the whole circuit.} -400 -120 0 0 0.25 0.25 {}
C {code_shown.sym} -400 10 0 0 {name=s1 only_toplevel=false value=".param cb=12u"}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inb}
C {opin.sym} -600 -340 0 0 {name=p3 lab=h}
C {iopin.sym} -600 -310 0 1 {name=p4 lab=vdd}
C {iopin.sym} -600 -280 0 1 {name=p5 lab=vss}
C {nfet.sym} 200 0 0 0 {name=MN1 w=1u l=0.4u ng=1}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {pfet.sym} 400 0 0 0 {name=MP1 w=2u l=0.4u ng=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=MN2 w=1u l=0.4u ng=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {pfet.sym} 800 0 0 0 {name=MP2 w=2u l=0.4u ng=1}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=MN3 w=1u l=0.8u ng=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=n3}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=MP3 w=2u l=0.8u ng=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=MN4 w=1u l=0.8u ng=1}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=n4}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
C {pfet.sym} 400 200 0 0 {name=MP4 w=2u l=0.8u ng=1}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=n4}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=MPA w=2u l=0.13u ng=1}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=pa}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=inb}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=MPB w=2u l=0.13u ng=1}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=pre}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=pa}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vdd}
C {nfet.sym} 1000 200 0 0 {name=MNA w=1u l=0.13u ng=1}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=pre}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=inb}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=MNB w=1u l=0.13u ng=1}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=pre}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=n2}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vss}
C {pfet.sym} 200 400 0 0 {name=MPC w=2u l=0.13u ng=1}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=kickb}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=in}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=vdd}
C {pfet.sym} 400 400 0 0 {name=MPD w=2u l=0.13u ng=1}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=kickb}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=n4}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vdd}
C {nfet.sym} 600 400 0 0 {name=MNC w=2u l=0.13u ng=1}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=kickb}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=in}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=nc}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vss}
C {nfet.sym} 800 400 0 0 {name=MND w=2u l=0.13u ng=1}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=nc}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=n4}
C {lab_pin.sym} 820 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=vss}
C {nfet.sym} 1000 400 0 0 {name=MNK w=4u l=0.13u ng=1}
C {lab_pin.sym} 1020 370 0 1 {name=l65 lab=kick}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=kickb}
C {lab_pin.sym} 1020 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l68 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=MPK w=8u l=0.13u ng=1}
C {lab_pin.sym} 1220 370 0 1 {name=l69 lab=kick}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=kickb}
C {lab_pin.sym} 1220 430 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l72 lab=vdd}
C {nfet.sym} 200 600 0 0 {name=MNH w=6u l=0.13u ng=1}
C {lab_pin.sym} 220 570 0 1 {name=l73 lab=h}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=inb}
C {lab_pin.sym} 220 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l76 lab=vss}
C {pfet.sym} 400 600 0 0 {name=MPH w=8u l=0.13u ng=1}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=h}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=pg}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vdd}
C {pfet.sym} 600 600 0 0 {name=MPG w=1u l=0.13u ng=1}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=pg}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=kickb}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=h}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=MPR w=0.5u l=1u ng=1}
C {lab_pin.sym} 820 570 0 1 {name=l85 lab=pg}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=h}
C {lab_pin.sym} 820 630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1000 600 0 0 {name=MNP w=2u l=0.13u ng=1}
C {lab_pin.sym} 1020 570 0 1 {name=l89 lab=pg}
C {lab_pin.sym} 980 600 0 0 {name=l90 lab=pre}
C {lab_pin.sym} 1020 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l92 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=MPX w=4u l=0.5u ng=1}
C {lab_pin.sym} 1220 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l95 lab=h}
C {lab_pin.sym} 1220 600 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CB model=cap_cmim w=cb l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l97 lab=h}
C {lab_pin.sym} 200 830 0 1 {name=l98 lab=kick}
