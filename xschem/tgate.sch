v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l nf=@nf"
template="name=x1 wn=2u wp=5u l=0.3u nf=1"
}
V {}
S {}
E {}
T {tgate: CMOS transmission gate, conducts while en = vdd and enb = vss.
The track and d1 uses drive en from gboost, to about 1.2 x vdd (switch sizes note).
Parameters wn, wp, l are set per use (sizes and reasons: the switch sizes note).
The NMOS passes the low half of the swing, the PMOS the high half. Near the 0.6 V
common mode both are weak; wp = 3 x wn gives the lowest worst-case Ron per um of
width at tt. nf fingers each (wn/nf, wp/nf): keep a finger at or below 10u, as the
kit's PMOS model loses conductance per um in wider single fingers. l = 0.3u: the kit's reverse short-channel effect lowers
|Vth| with length, and 0.3u to 0.5u gives the lowest worst-case Ron per um at ss
(1.08 V, -20 C); 0.3u has the smaller gate area of the two.} -200 -280 0 0 0.3 0.3 {}
T {NMOS: bulk on vss (no well; body effect accepted)} 40 -60 0 0 0.2 0.2 {}
T {PMOS: bulk on vdd (n-well tied to supply)} 40 120 0 0 0.2 0.2 {}
T {xschem 3.4.7 writes no parameters on the top .subckt line, so the defaults
are a .param inside the cell; an instance's wn= wp= l= nf= override them.} -200 300 0 0 0.2 0.2 {}
C {code_shown.sym} -200 360 0 0 {name=s1 only_toplevel=false value=".param wn=2u wp=5u l=0.3u nf=1"}
C {nfet.sym} 0 0 0 0 {name=MN w=wn l=l ng=nf}
C {pfet.sym} 0 180 0 0 {name=MP w=wp l=l ng=nf}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=a}
C {iopin.sym} -200 -70 0 1 {name=p2 lab=b}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -10 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 20 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 50 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=a}
C {lab_pin.sym} 20 210 0 1 {name=l6 lab=b}
C {lab_pin.sym} -20 180 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 20 180 0 1 {name=l8 lab=vdd}
