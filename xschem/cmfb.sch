v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {cmfb: switched-capacitor common-mode feedback (the classic two-capacitor network).
Cs (0.39 pF a side) holds outp-vcmfb and outn-vcmfb all the time: vcmfb follows the output common mode.
Ct (0.20 pF a side) is charged to vcm - vbias in p1 and laid across Cs in p2, so that after some
cycles the Cs voltage is vcm - vbias: vcmfb = vbias + (ocm - vcm), and the OTA's sinks (vcmfb on
M7/M8 gates) pull ocm to vcm when vbias is their nominal gate voltage (bias cell replica).
Sizes: Cs against the 1.4 pF (OTA1) of M7/M8 gate on vcmfb keeps the divider at about 0.35;
Ct/Cs = 0.5 settles the common mode in about 20 cycles (1 us) with small ripple.
Switches: minimum tgates (1u/2.5u, 0.13u): they move 0.2 pF in 25 ns at any corner.
p1 = clk high, p2 = clk low, non-overlapping (phase generator).} -400 -700 0 0 0.25 0.25 {}
C {ipin.sym} -400 -350 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -290 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=vbias}
C {opin.sym} -400 -230 0 0 {name=p5 lab=vcmfb}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=p1}
C {ipin.sym} -400 -170 0 0 {name=p7 lab=p1b}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=p2}
C {ipin.sym} -400 -110 0 0 {name=p9 lab=p2b}
C {iopin.sym} -400 -80 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p11 lab=vss}
T {Cs: sense caps 16u x 16u = 0.39 pF} 0 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=Csp model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l12 lab=outp}
C {lab_pin.sym} 0 -30 0 1 {name=l13 lab=vcmfb}
C {sg13g2_pr/cap_cmim.sym} 120 -60 0 0 {name=Csn model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 120 -30 0 1 {name=l15 lab=vcmfb}
T {Ct: switched caps 11.5u x 11.5u = 0.20 pF} 300 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=Ctp model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -90 0 1 {name=l16 lab=tp}
C {lab_pin.sym} 300 -30 0 1 {name=l17 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 420 -60 0 0 {name=Ctn model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l18 lab=tn}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=bn}
T {p1: Ct to vcm (top) and vbias (bottom); p2: Ct across Cs (top on the output, bottom on vcmfb)} 0 80 0 0 0.2 0.2 {}
C {tgate.sym} 60 220 0 0 {name=XS1 wn=1u wp=2.5u l=0.13u}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=tp}
C {lab_pin.sym} 100 220 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 60 180 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 60 260 0 0 {name=l23 lab=p1b}
C {lab_pin.sym} 30 180 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 90 260 0 1 {name=l25 lab=vss}
C {tgate.sym} 220 220 0 0 {name=XS2 wn=1u wp=2.5u l=0.13u}
C {lab_pin.sym} 180 220 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 260 220 0 1 {name=l27 lab=vbias}
C {lab_pin.sym} 220 180 0 0 {name=l28 lab=p1}
C {lab_pin.sym} 220 260 0 0 {name=l29 lab=p1b}
C {lab_pin.sym} 190 180 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 250 260 0 1 {name=l31 lab=vss}
C {tgate.sym} 380 220 0 0 {name=XS3 wn=1u wp=2.5u l=0.13u}
C {lab_pin.sym} 340 220 0 0 {name=l32 lab=tn}
C {lab_pin.sym} 420 220 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 380 180 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 380 260 0 0 {name=l35 lab=p1b}
C {lab_pin.sym} 350 180 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 410 260 0 1 {name=l37 lab=vss}
C {tgate.sym} 540 220 0 0 {name=XS4 wn=1u wp=2.5u l=0.13u}
C {lab_pin.sym} 500 220 0 0 {name=l38 lab=bn}
C {lab_pin.sym} 580 220 0 1 {name=l39 lab=vbias}
C {lab_pin.sym} 540 180 0 0 {name=l40 lab=p1}
C {lab_pin.sym} 540 260 0 0 {name=l41 lab=p1b}
C {lab_pin.sym} 510 180 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 570 260 0 1 {name=l43 lab=vss}
C {tgate.sym} 60 380 0 0 {name=XS5 wn=1u wp=2.5u l=0.13u}
C {lab_pin.sym} 20 380 0 0 {name=l44 lab=tp}
C {lab_pin.sym} 100 380 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 60 340 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 60 420 0 0 {name=l47 lab=p2b}
C {lab_pin.sym} 30 340 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 90 420 0 1 {name=l49 lab=vss}
C {tgate.sym} 220 380 0 0 {name=XS6 wn=1u wp=2.5u l=0.13u}
C {lab_pin.sym} 180 380 0 0 {name=l50 lab=bp}
C {lab_pin.sym} 260 380 0 1 {name=l51 lab=vcmfb}
C {lab_pin.sym} 220 340 0 0 {name=l52 lab=p2}
C {lab_pin.sym} 220 420 0 0 {name=l53 lab=p2b}
C {lab_pin.sym} 190 340 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 250 420 0 1 {name=l55 lab=vss}
C {tgate.sym} 380 380 0 0 {name=XS7 wn=1u wp=2.5u l=0.13u}
C {lab_pin.sym} 340 380 0 0 {name=l56 lab=tn}
C {lab_pin.sym} 420 380 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 380 340 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 380 420 0 0 {name=l59 lab=p2b}
C {lab_pin.sym} 350 340 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 410 420 0 1 {name=l61 lab=vss}
C {tgate.sym} 540 380 0 0 {name=XS8 wn=1u wp=2.5u l=0.13u}
C {lab_pin.sym} 500 380 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 580 380 0 1 {name=l63 lab=vcmfb}
C {lab_pin.sym} 540 340 0 0 {name=l64 lab=p2}
C {lab_pin.sym} 540 420 0 0 {name=l65 lab=p2b}
C {lab_pin.sym} 510 340 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 570 420 0 1 {name=l67 lab=vss}
