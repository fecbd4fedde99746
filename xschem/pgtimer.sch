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
T {pgtimer: Ds timer, a reference-current ramp from vdd and a trip near the NMOS threshold} -600 -820 0 0 0.3 0.3 {}
T {Reference mirror, 2u/2u for matching} -250 -700 0 0 0.2 0.2 {}
C {nfet.sym} 0 -600 0 0 {name=MNd w=2u l=2u ng=1}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
C {nfet.sym} 200 -600 0 0 {name=MNm w=2u l=2u ng=1}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=vt}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vss}
T {Cg on the mirror gate, 25 um square (about 0.95 pF). The ramp's fast edges kick this
high-impedance node through the gate overlaps, and ngspice failed to converge there without it.} 300 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -700 0 0 {name=Cg model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -730 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 400 -670 0 1 {name=l10 lab=vss}
T {Ramp capacitance, a third of it in Ct (cap_cmim, ct = 4.8 um square, about 35 fF) and the rest
in Cn (NMOS gate, 2.6 um square, about 85 fF, inverted over the whole ramp). A cap_cmim moves 10 %
with the passives, and no trip on the devices can follow that where the passives and the devices
take opposite corners. Cn follows the devices instead (4 % through the oxide).} 600 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -600 0 0 {name=Ct model=cap_cmim w=ct l=ct m=1 spiceprefix=X}
C {lab_pin.sym} 700 -630 0 1 {name=l11 lab=vt}
C {lab_pin.sym} 700 -570 0 1 {name=l12 lab=vss}
C {nfet.sym} 900 -600 0 0 {name=Cn w=2.6u l=2.6u ng=1}
C {lab_pin.sym} 920 -630 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=vt}
C {lab_pin.sym} 920 -570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 -600 0 1 {name=l16 lab=vss}
T {Precharge while done is high} -250 -430 0 0 0.2 0.2 {}
C {pfet.sym} 0 -350 0 0 {name=MPi w=2u l=0.13u ng=1}
C {lab_pin.sym} 20 -380 0 1 {name=l17 lab=pre}
C {lab_pin.sym} -20 -350 0 0 {name=l18 lab=done}
C {lab_pin.sym} 20 -320 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l20 lab=vdd}
C {nfet.sym} 0 -200 0 0 {name=MNi w=1u l=0.13u ng=1}
C {lab_pin.sym} 20 -230 0 1 {name=l21 lab=pre}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=done}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=vss}
C {pfet.sym} 200 -350 0 0 {name=MPpre w=2u l=0.13u ng=1}
C {lab_pin.sym} 220 -380 0 1 {name=l25 lab=vt}
C {lab_pin.sym} 180 -350 0 0 {name=l26 lab=pre}
C {lab_pin.sym} 220 -320 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -350 0 1 {name=l28 lab=vdd}
T {Trip load, the reference current mirrored into a PMOS source (about 11 uA at tt)} 500 -430 0 0 0.2 0.2 {}
C {nfet.sym} 600 -200 0 0 {name=MNb w=2u l=2u ng=1}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=vss}
C {pfet.sym} 600 -350 0 0 {name=MPb w=4u l=1u ng=1}
C {lab_pin.sym} 620 -380 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 580 -350 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 620 -320 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l36 lab=vdd}
C {pfet.sym} 800 -350 0 0 {name=MPl w=4u l=1u ng=1}
C {lab_pin.sym} 820 -380 0 1 {name=l37 lab=det}
C {lab_pin.sym} 780 -350 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 820 -320 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 -350 0 1 {name=l40 lab=vdd}
T {Trip stage. MNt (1u/1u) sinks the load current near its zero-temperature-coefficient bias, so the
trip level holds over temperature (vt at the trip is 0.41 V at ss both cold and hot, 0.37 V at tt).
The first cut's weak PMOS load let it fall from 0.59 to 0.52 V when hot. The level still follows
the NMOS threshold, which cancels the bias cell's lower current at slow corners. Keep vt free of any
regenerative pull-down, because with one the whole loop stopped in ngspice at the trip in 5 of 17 runs.} -250 -80 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=MNt w=1u l=1u ng=1}
C {lab_pin.sym} 20 120 0 1 {name=l41 lab=det}
C {lab_pin.sym} -20 150 0 0 {name=l42 lab=vt}
C {lab_pin.sym} 20 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l44 lab=vss}
T {Cd slows det's rise through the first inverter's
threshold, so that the step control sees the edge
coming. MN1 is the stronger device, so that threshold
sits low and moves little with vdd.} 200 30 0 0 0.2 0.2 {}
C {nfet.sym} 200 150 0 0 {name=Cd w=1u l=1u ng=1}
C {lab_pin.sym} 220 120 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l46 lab=det}
C {lab_pin.sym} 220 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l48 lab=vss}
T {Squaring inverters} 400 230 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=MP1 w=0.5u l=0.13u ng=1}
C {lab_pin.sym} 420 270 0 1 {name=l49 lab=detb}
C {lab_pin.sym} 380 300 0 0 {name=l50 lab=det}
C {lab_pin.sym} 420 330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l52 lab=vdd}
C {nfet.sym} 400 450 0 0 {name=MN1 w=2u l=0.13u ng=1}
C {lab_pin.sym} 420 420 0 1 {name=l53 lab=detb}
C {lab_pin.sym} 380 450 0 0 {name=l54 lab=det}
C {lab_pin.sym} 420 480 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 450 0 1 {name=l56 lab=vss}
C {pfet.sym} 600 300 0 0 {name=MP2 w=2u l=0.13u ng=1}
C {lab_pin.sym} 620 270 0 1 {name=l57 lab=trip}
C {lab_pin.sym} 580 300 0 0 {name=l58 lab=detb}
C {lab_pin.sym} 620 330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l60 lab=vdd}
C {nfet.sym} 600 450 0 0 {name=MN2 w=1u l=0.13u ng=1}
C {lab_pin.sym} 620 420 0 1 {name=l61 lab=trip}
C {lab_pin.sym} 580 450 0 0 {name=l62 lab=detb}
C {lab_pin.sym} 620 480 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l64 lab=vss}
C {code_shown.sym} -600 600 0 0 {name=s1 only_toplevel=false value=".param ct=4.8u"}
