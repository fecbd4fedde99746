v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w5=@w5 w7=@w7 wc=@wc lz=@lz wi=@wi li=@li wx=@wx"
template="name=x1 w5=5u w7=2.5u wc=30u lz=2u wi=35u li=1u wx=2.6u"
}
V {}
S {}
E {}
T {ota: fully differential two-stage Miller OTA, NMOS input, outp - outn = A (inp - inn).
Stage 1: NMOS pair M1/M2 into PMOS loads M3/M4, whose gates (cmg) sit at the stage-1 common mode
through Ra/Rb: a diode for the common mode, a current source for the difference. Cross-coupled
PMOS Mx cancel about 80 % of the stage-1 output conductance (gain boost, the same ratio at every
corner). Stage 2: PMOS common source M5/M6 (a mirror of M3/M4 through the stage-1 common mode)
into NMOS M7/M8, whose gates are the CMFB input vcmfb (the only odd-inversion path, so a passive
switched-capacitor CMFB closes a negative loop). Miller caps Cc with nulling resistors Rz.
Input type: at ss (1.08 V, -20 C) a PMOS pair needs a source near 0.6 + 0.55 = 1.15 V > vdd, so the
pair is NMOS; with NMOS at 1 um and the PMOS loads at 0.5 um every device keeps Vds >= Vdsat + 50 mV
(headroom sweep, datasheet). Kit trap: sg13_lv_pmos wider than about 15 um in one device gives too
little current in the model; every device here is a unit of at most 10 um, placed as separate instances.
One schematic serves OTA1 and OTA2, both with a 240 uA tail from ibias = 10 uA.
w5 (M5/M6 width), w7 (M7/M8 width), wc (Cc side) and lz (Rz length) set the output stage;
wi and li (M1/M2) and wx (Mx) default to OTA2's pair, 35u/1u with 2.6u cross-coupled devices.
OTA1 takes a shorter, wider pair (70u/0.5u) and wx = 4.4u for the int1 dump's settling
(spice/int1.spice).} -400 -1000 0 0 0.25 0.25 {}
C {code_shown.sym} -400 -620 0 0 {name=s1 only_toplevel=false value=".param w5=160u w7=80u wc=30u lz=2u wi=35u li=1u wx=2.6u"}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -440 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -410 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=vcmfb}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=vss}
T {M1, M2: input pair, wi/li each in 7 fingers; 35 um^2 either way (offset sigma about 0.8 mV at 3.9 mV um). OTA2 35u/1u: 120 uA each, gm 1.36 mS. OTA1 70u/0.5u: gm about 1.5 times, so its GBW is about 1.55 times OTA2's stage 1 with the same Cc} 0 -390 0 0 0.2 0.2 {}
C {nfet.sym} 0 -300 0 0 {name=M1_1 w=wi ng=7 l=li}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=ap}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 100 -330 0 1 {name=l13 lab=ap}
C {lab_pin.sym} 60 -300 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 100 -270 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 100 -300 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 180 -330 0 1 {name=l17 lab=ap}
C {lab_pin.sym} 140 -300 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 180 -270 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 180 -300 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 260 -330 0 1 {name=l21 lab=ap}
C {lab_pin.sym} 220 -300 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 260 -270 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 260 -300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 340 -330 0 1 {name=l25 lab=ap}
C {lab_pin.sym} 300 -300 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 340 -270 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 340 -300 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 420 -330 0 1 {name=l29 lab=ap}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 420 -270 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 420 -300 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 500 -330 0 1 {name=l33 lab=ap}
C {lab_pin.sym} 460 -300 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 500 -270 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 500 -300 0 1 {name=l36 lab=vss}
C {nfet.sym} 640 -300 0 0 {name=M2_1 w=wi ng=7 l=li}
C {lab_pin.sym} 660 -330 0 1 {name=l37 lab=an}
C {lab_pin.sym} 620 -300 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 660 -270 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 660 -300 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 740 -330 0 1 {name=l41 lab=an}
C {lab_pin.sym} 700 -300 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 740 -270 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 740 -300 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 820 -330 0 1 {name=l45 lab=an}
C {lab_pin.sym} 780 -300 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 820 -270 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 820 -300 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 900 -330 0 1 {name=l49 lab=an}
C {lab_pin.sym} 860 -300 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 900 -270 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 900 -300 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 980 -330 0 1 {name=l53 lab=an}
C {lab_pin.sym} 940 -300 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 980 -270 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 980 -300 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1060 -330 0 1 {name=l57 lab=an}
C {lab_pin.sym} 1020 -300 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 1060 -270 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1060 -300 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1140 -330 0 1 {name=l61 lab=an}
C {lab_pin.sym} 1100 -300 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1140 -270 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1140 -300 0 1 {name=l64 lab=vss}
T {M9: tail, 120u/1u in 24 fingers, mirrors M10 (1 x 5u/1u, the 10 uA ibias diode): 240 uA. Vds - Vdsat = 50 mV at tt, 30 mV at ss (short of 50 mV); 48 units gave 45 mV but cut the common-mode margin from 60 to 39 deg (tail capacitance), so 24 stay until the pair moves to L = 0.5u} 0 -190 0 0 0.2 0.2 {}
C {nfet.sym} 0 -100 0 0 {name=M9_1 w=120u ng=24 l=1u}
C {lab_pin.sym} 20 -130 0 1 {name=l65 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 20 -70 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 100 -130 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 60 -100 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 100 -70 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 100 -100 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 180 -130 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 140 -100 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 180 -70 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 260 -130 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 220 -100 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 260 -70 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 260 -100 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 340 -130 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 300 -100 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 340 -70 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 380 -100 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 420 -70 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 500 -130 0 1 {name=l89 lab=tail}
C {lab_pin.sym} 460 -100 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 500 -70 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 500 -100 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 580 -130 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 540 -100 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 580 -70 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 580 -100 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 660 -130 0 1 {name=l97 lab=tail}
C {lab_pin.sym} 620 -100 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 660 -70 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 660 -100 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 740 -130 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 700 -100 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 740 -70 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 740 -100 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 820 -130 0 1 {name=l105 lab=tail}
C {lab_pin.sym} 780 -100 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 820 -70 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 900 -130 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 860 -100 0 0 {name=l110 lab=ibias}
C {lab_pin.sym} 900 -70 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 900 -100 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 980 -130 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 940 -100 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 980 -70 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 980 -100 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1060 -130 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 1020 -100 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 1060 -70 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1060 -100 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1140 -130 0 1 {name=l121 lab=tail}
C {lab_pin.sym} 1100 -100 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 1140 -70 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1140 -100 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1220 -130 0 1 {name=l125 lab=tail}
C {lab_pin.sym} 1180 -100 0 0 {name=l126 lab=ibias}
C {lab_pin.sym} 1220 -70 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1300 -130 0 1 {name=l129 lab=tail}
C {lab_pin.sym} 1260 -100 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 1300 -70 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1300 -100 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1380 -130 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 1340 -100 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 1380 -70 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1380 -100 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1460 -130 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 1420 -100 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 1460 -70 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1460 -100 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1540 -130 0 1 {name=l141 lab=tail}
C {lab_pin.sym} 1500 -100 0 0 {name=l142 lab=ibias}
C {lab_pin.sym} 1540 -70 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1540 -100 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1620 -130 0 1 {name=l145 lab=tail}
C {lab_pin.sym} 1580 -100 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 1620 -70 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1700 -130 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 1660 -100 0 0 {name=l150 lab=ibias}
C {lab_pin.sym} 1700 -70 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1700 -100 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1780 -130 0 1 {name=l153 lab=tail}
C {lab_pin.sym} 1740 -100 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 1780 -70 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1780 -100 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1860 -130 0 1 {name=l157 lab=tail}
C {lab_pin.sym} 1820 -100 0 0 {name=l158 lab=ibias}
C {lab_pin.sym} 1860 -70 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1860 -100 0 1 {name=l160 lab=vss}
C {nfet.sym} 2000 -100 0 0 {name=M10 w=5u l=1u}
C {lab_pin.sym} 2020 -130 0 1 {name=l161 lab=ibias}
C {lab_pin.sym} 1980 -100 0 0 {name=l162 lab=ibias}
C {lab_pin.sym} 2020 -70 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l164 lab=vss}
T {M3, M4: stage-1 loads, 50u/0.5u each in 5 fingers; about 2.2 uA/um so Vsg = 0.52 V at tt (0.62 V at ss) leaves the input pair 0.2 V of Vds at ss. Mx: cross-coupled, wx/0.5u, cancels most of the stage-1 output conductance: 2.6u with the 1u pair (49 -> 63 dB), 4.4u with OTA1's 0.5u pair, whose own output conductance is higher} 0 10 0 0 0.2 0.2 {}
C {pfet.sym} 0 100 0 0 {name=M3_1 w=50u ng=5 l=0.5u}
C {lab_pin.sym} 20 70 0 1 {name=l165 lab=ap}
C {lab_pin.sym} -20 100 0 0 {name=l166 lab=cmg}
C {lab_pin.sym} 20 130 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 100 70 0 1 {name=l169 lab=ap}
C {lab_pin.sym} 60 100 0 0 {name=l170 lab=cmg}
C {lab_pin.sym} 100 130 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 100 100 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 180 70 0 1 {name=l173 lab=ap}
C {lab_pin.sym} 140 100 0 0 {name=l174 lab=cmg}
C {lab_pin.sym} 180 130 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 180 100 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 260 70 0 1 {name=l177 lab=ap}
C {lab_pin.sym} 220 100 0 0 {name=l178 lab=cmg}
C {lab_pin.sym} 260 130 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 260 100 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 340 70 0 1 {name=l181 lab=ap}
C {lab_pin.sym} 300 100 0 0 {name=l182 lab=cmg}
C {lab_pin.sym} 340 130 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 340 100 0 1 {name=l184 lab=vdd}
C {pfet.sym} 480 100 0 0 {name=M4_1 w=50u ng=5 l=0.5u}
C {lab_pin.sym} 500 70 0 1 {name=l185 lab=an}
C {lab_pin.sym} 460 100 0 0 {name=l186 lab=cmg}
C {lab_pin.sym} 500 130 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 500 100 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 580 70 0 1 {name=l189 lab=an}
C {lab_pin.sym} 540 100 0 0 {name=l190 lab=cmg}
C {lab_pin.sym} 580 130 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 580 100 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 660 70 0 1 {name=l193 lab=an}
C {lab_pin.sym} 620 100 0 0 {name=l194 lab=cmg}
C {lab_pin.sym} 660 130 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 660 100 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 740 70 0 1 {name=l197 lab=an}
C {lab_pin.sym} 700 100 0 0 {name=l198 lab=cmg}
C {lab_pin.sym} 740 130 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 740 100 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 820 70 0 1 {name=l201 lab=an}
C {lab_pin.sym} 780 100 0 0 {name=l202 lab=cmg}
C {lab_pin.sym} 820 130 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l204 lab=vdd}
C {pfet.sym} 960 100 0 0 {name=Mxa w=wx l=0.5u}
C {lab_pin.sym} 980 70 0 1 {name=l205 lab=ap}
C {lab_pin.sym} 940 100 0 0 {name=l206 lab=an}
C {lab_pin.sym} 980 130 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 980 100 0 1 {name=l208 lab=vdd}
C {pfet.sym} 1040 100 0 0 {name=Mxb w=wx l=0.5u}
C {lab_pin.sym} 1060 70 0 1 {name=l209 lab=an}
C {lab_pin.sym} 1020 100 0 0 {name=l210 lab=ap}
C {lab_pin.sym} 1060 130 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1060 100 0 1 {name=l212 lab=vdd}
T {Ra, Rb: 98 kOhm each (rppd 0.5u x 190u): sense the stage-1 common mode for cmg; large against 1/gds} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=Ra w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 1 {name=l213 lab=ap}
C {lab_pin.sym} 1200 130 0 1 {name=l214 lab=cmg}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=Rb w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 1 {name=l215 lab=an}
C {lab_pin.sym} 1300 130 0 1 {name=l216 lab=cmg}
T {M5, M6: stage-2 PMOS, w5/0.5u each in 32 fingers (w5 = 160u for OTA1, 5u fingers; 320u for OTA2); same L as M3 so that the current is w5/50u times M3's; OTA1 346 uA, gm 3.8 mS} 0 210 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=M5_1 w=w5 ng=32 l=0.5u}
C {lab_pin.sym} 20 270 0 1 {name=l217 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l218 lab=ap}
C {lab_pin.sym} 20 330 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 100 270 0 1 {name=l221 lab=outp}
C {lab_pin.sym} 60 300 0 0 {name=l222 lab=ap}
C {lab_pin.sym} 100 330 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 100 300 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 180 270 0 1 {name=l225 lab=outp}
C {lab_pin.sym} 140 300 0 0 {name=l226 lab=ap}
C {lab_pin.sym} 180 330 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 180 300 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 260 270 0 1 {name=l229 lab=outp}
C {lab_pin.sym} 220 300 0 0 {name=l230 lab=ap}
C {lab_pin.sym} 260 330 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 260 300 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} 340 270 0 1 {name=l233 lab=outp}
C {lab_pin.sym} 300 300 0 0 {name=l234 lab=ap}
C {lab_pin.sym} 340 330 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 340 300 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 420 270 0 1 {name=l237 lab=outp}
C {lab_pin.sym} 380 300 0 0 {name=l238 lab=ap}
C {lab_pin.sym} 420 330 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 500 270 0 1 {name=l241 lab=outp}
C {lab_pin.sym} 460 300 0 0 {name=l242 lab=ap}
C {lab_pin.sym} 500 330 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 500 300 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 580 270 0 1 {name=l245 lab=outp}
C {lab_pin.sym} 540 300 0 0 {name=l246 lab=ap}
C {lab_pin.sym} 580 330 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 580 300 0 1 {name=l248 lab=vdd}
C {lab_pin.sym} 660 270 0 1 {name=l249 lab=outp}
C {lab_pin.sym} 620 300 0 0 {name=l250 lab=ap}
C {lab_pin.sym} 660 330 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 660 300 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 740 270 0 1 {name=l253 lab=outp}
C {lab_pin.sym} 700 300 0 0 {name=l254 lab=ap}
C {lab_pin.sym} 740 330 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 740 300 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} 820 270 0 1 {name=l257 lab=outp}
C {lab_pin.sym} 780 300 0 0 {name=l258 lab=ap}
C {lab_pin.sym} 820 330 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 900 270 0 1 {name=l261 lab=outp}
C {lab_pin.sym} 860 300 0 0 {name=l262 lab=ap}
C {lab_pin.sym} 900 330 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 900 300 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 980 270 0 1 {name=l265 lab=outp}
C {lab_pin.sym} 940 300 0 0 {name=l266 lab=ap}
C {lab_pin.sym} 980 330 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 980 300 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 1060 270 0 1 {name=l269 lab=outp}
C {lab_pin.sym} 1020 300 0 0 {name=l270 lab=ap}
C {lab_pin.sym} 1060 330 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1060 300 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 1140 270 0 1 {name=l273 lab=outp}
C {lab_pin.sym} 1100 300 0 0 {name=l274 lab=ap}
C {lab_pin.sym} 1140 330 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1140 300 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 1220 270 0 1 {name=l277 lab=outp}
C {lab_pin.sym} 1180 300 0 0 {name=l278 lab=ap}
C {lab_pin.sym} 1220 330 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 1300 270 0 1 {name=l281 lab=outp}
C {lab_pin.sym} 1260 300 0 0 {name=l282 lab=ap}
C {lab_pin.sym} 1300 330 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1300 300 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 1380 270 0 1 {name=l285 lab=outp}
C {lab_pin.sym} 1340 300 0 0 {name=l286 lab=ap}
C {lab_pin.sym} 1380 330 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 1380 300 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} 1460 270 0 1 {name=l289 lab=outp}
C {lab_pin.sym} 1420 300 0 0 {name=l290 lab=ap}
C {lab_pin.sym} 1460 330 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1460 300 0 1 {name=l292 lab=vdd}
C {lab_pin.sym} 1540 270 0 1 {name=l293 lab=outp}
C {lab_pin.sym} 1500 300 0 0 {name=l294 lab=ap}
C {lab_pin.sym} 1540 330 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1540 300 0 1 {name=l296 lab=vdd}
C {lab_pin.sym} 1620 270 0 1 {name=l297 lab=outp}
C {lab_pin.sym} 1580 300 0 0 {name=l298 lab=ap}
C {lab_pin.sym} 1620 330 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1700 270 0 1 {name=l301 lab=outp}
C {lab_pin.sym} 1660 300 0 0 {name=l302 lab=ap}
C {lab_pin.sym} 1700 330 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1700 300 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 1780 270 0 1 {name=l305 lab=outp}
C {lab_pin.sym} 1740 300 0 0 {name=l306 lab=ap}
C {lab_pin.sym} 1780 330 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1780 300 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 1860 270 0 1 {name=l309 lab=outp}
C {lab_pin.sym} 1820 300 0 0 {name=l310 lab=ap}
C {lab_pin.sym} 1860 330 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1860 300 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 1940 270 0 1 {name=l313 lab=outp}
C {lab_pin.sym} 1900 300 0 0 {name=l314 lab=ap}
C {lab_pin.sym} 1940 330 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1940 300 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 2020 270 0 1 {name=l317 lab=outp}
C {lab_pin.sym} 1980 300 0 0 {name=l318 lab=ap}
C {lab_pin.sym} 2020 330 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 2100 270 0 1 {name=l321 lab=outp}
C {lab_pin.sym} 2060 300 0 0 {name=l322 lab=ap}
C {lab_pin.sym} 2100 330 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 2100 300 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 2180 270 0 1 {name=l325 lab=outp}
C {lab_pin.sym} 2140 300 0 0 {name=l326 lab=ap}
C {lab_pin.sym} 2180 330 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 2180 300 0 1 {name=l328 lab=vdd}
C {lab_pin.sym} 2260 270 0 1 {name=l329 lab=outp}
C {lab_pin.sym} 2220 300 0 0 {name=l330 lab=ap}
C {lab_pin.sym} 2260 330 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 2260 300 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 2340 270 0 1 {name=l333 lab=outp}
C {lab_pin.sym} 2300 300 0 0 {name=l334 lab=ap}
C {lab_pin.sym} 2340 330 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 2340 300 0 1 {name=l336 lab=vdd}
C {lab_pin.sym} 2420 270 0 1 {name=l337 lab=outp}
C {lab_pin.sym} 2380 300 0 0 {name=l338 lab=ap}
C {lab_pin.sym} 2420 330 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 2420 300 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 2500 270 0 1 {name=l341 lab=outp}
C {lab_pin.sym} 2460 300 0 0 {name=l342 lab=ap}
C {lab_pin.sym} 2500 330 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 2500 300 0 1 {name=l344 lab=vdd}
C {pfet.sym} 0 500 0 0 {name=M6_1 w=w5 ng=32 l=0.5u}
C {lab_pin.sym} 20 470 0 1 {name=l345 lab=outn}
C {lab_pin.sym} -20 500 0 0 {name=l346 lab=an}
C {lab_pin.sym} 20 530 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l348 lab=vdd}
C {lab_pin.sym} 100 470 0 1 {name=l349 lab=outn}
C {lab_pin.sym} 60 500 0 0 {name=l350 lab=an}
C {lab_pin.sym} 100 530 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 100 500 0 1 {name=l352 lab=vdd}
C {lab_pin.sym} 180 470 0 1 {name=l353 lab=outn}
C {lab_pin.sym} 140 500 0 0 {name=l354 lab=an}
C {lab_pin.sym} 180 530 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 180 500 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} 260 470 0 1 {name=l357 lab=outn}
C {lab_pin.sym} 220 500 0 0 {name=l358 lab=an}
C {lab_pin.sym} 260 530 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 260 500 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 340 470 0 1 {name=l361 lab=outn}
C {lab_pin.sym} 300 500 0 0 {name=l362 lab=an}
C {lab_pin.sym} 340 530 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 340 500 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 420 470 0 1 {name=l365 lab=outn}
C {lab_pin.sym} 380 500 0 0 {name=l366 lab=an}
C {lab_pin.sym} 420 530 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l368 lab=vdd}
C {lab_pin.sym} 500 470 0 1 {name=l369 lab=outn}
C {lab_pin.sym} 460 500 0 0 {name=l370 lab=an}
C {lab_pin.sym} 500 530 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 500 500 0 1 {name=l372 lab=vdd}
C {lab_pin.sym} 580 470 0 1 {name=l373 lab=outn}
C {lab_pin.sym} 540 500 0 0 {name=l374 lab=an}
C {lab_pin.sym} 580 530 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 580 500 0 1 {name=l376 lab=vdd}
C {lab_pin.sym} 660 470 0 1 {name=l377 lab=outn}
C {lab_pin.sym} 620 500 0 0 {name=l378 lab=an}
C {lab_pin.sym} 660 530 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 660 500 0 1 {name=l380 lab=vdd}
C {lab_pin.sym} 740 470 0 1 {name=l381 lab=outn}
C {lab_pin.sym} 700 500 0 0 {name=l382 lab=an}
C {lab_pin.sym} 740 530 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 740 500 0 1 {name=l384 lab=vdd}
C {lab_pin.sym} 820 470 0 1 {name=l385 lab=outn}
C {lab_pin.sym} 780 500 0 0 {name=l386 lab=an}
C {lab_pin.sym} 820 530 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=l388 lab=vdd}
C {lab_pin.sym} 900 470 0 1 {name=l389 lab=outn}
C {lab_pin.sym} 860 500 0 0 {name=l390 lab=an}
C {lab_pin.sym} 900 530 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 900 500 0 1 {name=l392 lab=vdd}
C {lab_pin.sym} 980 470 0 1 {name=l393 lab=outn}
C {lab_pin.sym} 940 500 0 0 {name=l394 lab=an}
C {lab_pin.sym} 980 530 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 980 500 0 1 {name=l396 lab=vdd}
C {lab_pin.sym} 1060 470 0 1 {name=l397 lab=outn}
C {lab_pin.sym} 1020 500 0 0 {name=l398 lab=an}
C {lab_pin.sym} 1060 530 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 1060 500 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 1140 470 0 1 {name=l401 lab=outn}
C {lab_pin.sym} 1100 500 0 0 {name=l402 lab=an}
C {lab_pin.sym} 1140 530 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 1140 500 0 1 {name=l404 lab=vdd}
C {lab_pin.sym} 1220 470 0 1 {name=l405 lab=outn}
C {lab_pin.sym} 1180 500 0 0 {name=l406 lab=an}
C {lab_pin.sym} 1220 530 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l408 lab=vdd}
C {lab_pin.sym} 1300 470 0 1 {name=l409 lab=outn}
C {lab_pin.sym} 1260 500 0 0 {name=l410 lab=an}
C {lab_pin.sym} 1300 530 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1300 500 0 1 {name=l412 lab=vdd}
C {lab_pin.sym} 1380 470 0 1 {name=l413 lab=outn}
C {lab_pin.sym} 1340 500 0 0 {name=l414 lab=an}
C {lab_pin.sym} 1380 530 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 1380 500 0 1 {name=l416 lab=vdd}
C {lab_pin.sym} 1460 470 0 1 {name=l417 lab=outn}
C {lab_pin.sym} 1420 500 0 0 {name=l418 lab=an}
C {lab_pin.sym} 1460 530 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 1460 500 0 1 {name=l420 lab=vdd}
C {lab_pin.sym} 1540 470 0 1 {name=l421 lab=outn}
C {lab_pin.sym} 1500 500 0 0 {name=l422 lab=an}
C {lab_pin.sym} 1540 530 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 1540 500 0 1 {name=l424 lab=vdd}
C {lab_pin.sym} 1620 470 0 1 {name=l425 lab=outn}
C {lab_pin.sym} 1580 500 0 0 {name=l426 lab=an}
C {lab_pin.sym} 1620 530 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 1620 500 0 1 {name=l428 lab=vdd}
C {lab_pin.sym} 1700 470 0 1 {name=l429 lab=outn}
C {lab_pin.sym} 1660 500 0 0 {name=l430 lab=an}
C {lab_pin.sym} 1700 530 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 1700 500 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 1780 470 0 1 {name=l433 lab=outn}
C {lab_pin.sym} 1740 500 0 0 {name=l434 lab=an}
C {lab_pin.sym} 1780 530 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 1780 500 0 1 {name=l436 lab=vdd}
C {lab_pin.sym} 1860 470 0 1 {name=l437 lab=outn}
C {lab_pin.sym} 1820 500 0 0 {name=l438 lab=an}
C {lab_pin.sym} 1860 530 0 1 {name=l439 lab=vdd}
C {lab_pin.sym} 1860 500 0 1 {name=l440 lab=vdd}
C {lab_pin.sym} 1940 470 0 1 {name=l441 lab=outn}
C {lab_pin.sym} 1900 500 0 0 {name=l442 lab=an}
C {lab_pin.sym} 1940 530 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 1940 500 0 1 {name=l444 lab=vdd}
C {lab_pin.sym} 2020 470 0 1 {name=l445 lab=outn}
C {lab_pin.sym} 1980 500 0 0 {name=l446 lab=an}
C {lab_pin.sym} 2020 530 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 2020 500 0 1 {name=l448 lab=vdd}
C {lab_pin.sym} 2100 470 0 1 {name=l449 lab=outn}
C {lab_pin.sym} 2060 500 0 0 {name=l450 lab=an}
C {lab_pin.sym} 2100 530 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 2100 500 0 1 {name=l452 lab=vdd}
C {lab_pin.sym} 2180 470 0 1 {name=l453 lab=outn}
C {lab_pin.sym} 2140 500 0 0 {name=l454 lab=an}
C {lab_pin.sym} 2180 530 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 2180 500 0 1 {name=l456 lab=vdd}
C {lab_pin.sym} 2260 470 0 1 {name=l457 lab=outn}
C {lab_pin.sym} 2220 500 0 0 {name=l458 lab=an}
C {lab_pin.sym} 2260 530 0 1 {name=l459 lab=vdd}
C {lab_pin.sym} 2260 500 0 1 {name=l460 lab=vdd}
C {lab_pin.sym} 2340 470 0 1 {name=l461 lab=outn}
C {lab_pin.sym} 2300 500 0 0 {name=l462 lab=an}
C {lab_pin.sym} 2340 530 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 2340 500 0 1 {name=l464 lab=vdd}
C {lab_pin.sym} 2420 470 0 1 {name=l465 lab=outn}
C {lab_pin.sym} 2380 500 0 0 {name=l466 lab=an}
C {lab_pin.sym} 2420 530 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 2420 500 0 1 {name=l468 lab=vdd}
C {lab_pin.sym} 2500 470 0 1 {name=l469 lab=outn}
C {lab_pin.sym} 2460 500 0 0 {name=l470 lab=an}
C {lab_pin.sym} 2500 530 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 2500 500 0 1 {name=l472 lab=vdd}
T {M7, M8: stage-2 NMOS sinks, w7/1u each in 32 fingers (w7 = 80u for OTA1, 160u for OTA2), gates on vcmfb; 10.8 uA per 2.5u unit (OTA1), 21.6 uA per 5u unit (OTA2): the bias cell's vb1/vb2 replicas run one unit at the same density; L = 1u for output resistance} 0 610 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=M7_1 w=w7 ng=32 l=1u}
C {lab_pin.sym} 20 670 0 1 {name=l473 lab=outp}
C {lab_pin.sym} -20 700 0 0 {name=l474 lab=vcmfb}
C {lab_pin.sym} 20 730 0 1 {name=l475 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l476 lab=vss}
C {lab_pin.sym} 100 670 0 1 {name=l477 lab=outp}
C {lab_pin.sym} 60 700 0 0 {name=l478 lab=vcmfb}
C {lab_pin.sym} 100 730 0 1 {name=l479 lab=vss}
C {lab_pin.sym} 100 700 0 1 {name=l480 lab=vss}
C {lab_pin.sym} 180 670 0 1 {name=l481 lab=outp}
C {lab_pin.sym} 140 700 0 0 {name=l482 lab=vcmfb}
C {lab_pin.sym} 180 730 0 1 {name=l483 lab=vss}
C {lab_pin.sym} 180 700 0 1 {name=l484 lab=vss}
C {lab_pin.sym} 260 670 0 1 {name=l485 lab=outp}
C {lab_pin.sym} 220 700 0 0 {name=l486 lab=vcmfb}
C {lab_pin.sym} 260 730 0 1 {name=l487 lab=vss}
C {lab_pin.sym} 260 700 0 1 {name=l488 lab=vss}
C {lab_pin.sym} 340 670 0 1 {name=l489 lab=outp}
C {lab_pin.sym} 300 700 0 0 {name=l490 lab=vcmfb}
C {lab_pin.sym} 340 730 0 1 {name=l491 lab=vss}
C {lab_pin.sym} 340 700 0 1 {name=l492 lab=vss}
C {lab_pin.sym} 420 670 0 1 {name=l493 lab=outp}
C {lab_pin.sym} 380 700 0 0 {name=l494 lab=vcmfb}
C {lab_pin.sym} 420 730 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l496 lab=vss}
C {lab_pin.sym} 500 670 0 1 {name=l497 lab=outp}
C {lab_pin.sym} 460 700 0 0 {name=l498 lab=vcmfb}
C {lab_pin.sym} 500 730 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 500 700 0 1 {name=l500 lab=vss}
C {lab_pin.sym} 580 670 0 1 {name=l501 lab=outp}
C {lab_pin.sym} 540 700 0 0 {name=l502 lab=vcmfb}
C {lab_pin.sym} 580 730 0 1 {name=l503 lab=vss}
C {lab_pin.sym} 580 700 0 1 {name=l504 lab=vss}
C {lab_pin.sym} 660 670 0 1 {name=l505 lab=outp}
C {lab_pin.sym} 620 700 0 0 {name=l506 lab=vcmfb}
C {lab_pin.sym} 660 730 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 660 700 0 1 {name=l508 lab=vss}
C {lab_pin.sym} 740 670 0 1 {name=l509 lab=outp}
C {lab_pin.sym} 700 700 0 0 {name=l510 lab=vcmfb}
C {lab_pin.sym} 740 730 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 740 700 0 1 {name=l512 lab=vss}
C {lab_pin.sym} 820 670 0 1 {name=l513 lab=outp}
C {lab_pin.sym} 780 700 0 0 {name=l514 lab=vcmfb}
C {lab_pin.sym} 820 730 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l516 lab=vss}
C {lab_pin.sym} 900 670 0 1 {name=l517 lab=outp}
C {lab_pin.sym} 860 700 0 0 {name=l518 lab=vcmfb}
C {lab_pin.sym} 900 730 0 1 {name=l519 lab=vss}
C {lab_pin.sym} 900 700 0 1 {name=l520 lab=vss}
C {lab_pin.sym} 980 670 0 1 {name=l521 lab=outp}
C {lab_pin.sym} 940 700 0 0 {name=l522 lab=vcmfb}
C {lab_pin.sym} 980 730 0 1 {name=l523 lab=vss}
C {lab_pin.sym} 980 700 0 1 {name=l524 lab=vss}
C {lab_pin.sym} 1060 670 0 1 {name=l525 lab=outp}
C {lab_pin.sym} 1020 700 0 0 {name=l526 lab=vcmfb}
C {lab_pin.sym} 1060 730 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 1060 700 0 1 {name=l528 lab=vss}
C {lab_pin.sym} 1140 670 0 1 {name=l529 lab=outp}
C {lab_pin.sym} 1100 700 0 0 {name=l530 lab=vcmfb}
C {lab_pin.sym} 1140 730 0 1 {name=l531 lab=vss}
C {lab_pin.sym} 1140 700 0 1 {name=l532 lab=vss}
C {lab_pin.sym} 1220 670 0 1 {name=l533 lab=outp}
C {lab_pin.sym} 1180 700 0 0 {name=l534 lab=vcmfb}
C {lab_pin.sym} 1220 730 0 1 {name=l535 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l536 lab=vss}
C {lab_pin.sym} 1300 670 0 1 {name=l537 lab=outp}
C {lab_pin.sym} 1260 700 0 0 {name=l538 lab=vcmfb}
C {lab_pin.sym} 1300 730 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 1300 700 0 1 {name=l540 lab=vss}
C {lab_pin.sym} 1380 670 0 1 {name=l541 lab=outp}
C {lab_pin.sym} 1340 700 0 0 {name=l542 lab=vcmfb}
C {lab_pin.sym} 1380 730 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 1380 700 0 1 {name=l544 lab=vss}
C {lab_pin.sym} 1460 670 0 1 {name=l545 lab=outp}
C {lab_pin.sym} 1420 700 0 0 {name=l546 lab=vcmfb}
C {lab_pin.sym} 1460 730 0 1 {name=l547 lab=vss}
C {lab_pin.sym} 1460 700 0 1 {name=l548 lab=vss}
C {lab_pin.sym} 1540 670 0 1 {name=l549 lab=outp}
C {lab_pin.sym} 1500 700 0 0 {name=l550 lab=vcmfb}
C {lab_pin.sym} 1540 730 0 1 {name=l551 lab=vss}
C {lab_pin.sym} 1540 700 0 1 {name=l552 lab=vss}
C {lab_pin.sym} 1620 670 0 1 {name=l553 lab=outp}
C {lab_pin.sym} 1580 700 0 0 {name=l554 lab=vcmfb}
C {lab_pin.sym} 1620 730 0 1 {name=l555 lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l556 lab=vss}
C {lab_pin.sym} 1700 670 0 1 {name=l557 lab=outp}
C {lab_pin.sym} 1660 700 0 0 {name=l558 lab=vcmfb}
C {lab_pin.sym} 1700 730 0 1 {name=l559 lab=vss}
C {lab_pin.sym} 1700 700 0 1 {name=l560 lab=vss}
C {lab_pin.sym} 1780 670 0 1 {name=l561 lab=outp}
C {lab_pin.sym} 1740 700 0 0 {name=l562 lab=vcmfb}
C {lab_pin.sym} 1780 730 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 1780 700 0 1 {name=l564 lab=vss}
C {lab_pin.sym} 1860 670 0 1 {name=l565 lab=outp}
C {lab_pin.sym} 1820 700 0 0 {name=l566 lab=vcmfb}
C {lab_pin.sym} 1860 730 0 1 {name=l567 lab=vss}
C {lab_pin.sym} 1860 700 0 1 {name=l568 lab=vss}
C {lab_pin.sym} 1940 670 0 1 {name=l569 lab=outp}
C {lab_pin.sym} 1900 700 0 0 {name=l570 lab=vcmfb}
C {lab_pin.sym} 1940 730 0 1 {name=l571 lab=vss}
C {lab_pin.sym} 1940 700 0 1 {name=l572 lab=vss}
C {lab_pin.sym} 2020 670 0 1 {name=l573 lab=outp}
C {lab_pin.sym} 1980 700 0 0 {name=l574 lab=vcmfb}
C {lab_pin.sym} 2020 730 0 1 {name=l575 lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l576 lab=vss}
C {lab_pin.sym} 2100 670 0 1 {name=l577 lab=outp}
C {lab_pin.sym} 2060 700 0 0 {name=l578 lab=vcmfb}
C {lab_pin.sym} 2100 730 0 1 {name=l579 lab=vss}
C {lab_pin.sym} 2100 700 0 1 {name=l580 lab=vss}
C {lab_pin.sym} 2180 670 0 1 {name=l581 lab=outp}
C {lab_pin.sym} 2140 700 0 0 {name=l582 lab=vcmfb}
C {lab_pin.sym} 2180 730 0 1 {name=l583 lab=vss}
C {lab_pin.sym} 2180 700 0 1 {name=l584 lab=vss}
C {lab_pin.sym} 2260 670 0 1 {name=l585 lab=outp}
C {lab_pin.sym} 2220 700 0 0 {name=l586 lab=vcmfb}
C {lab_pin.sym} 2260 730 0 1 {name=l587 lab=vss}
C {lab_pin.sym} 2260 700 0 1 {name=l588 lab=vss}
C {lab_pin.sym} 2340 670 0 1 {name=l589 lab=outp}
C {lab_pin.sym} 2300 700 0 0 {name=l590 lab=vcmfb}
C {lab_pin.sym} 2340 730 0 1 {name=l591 lab=vss}
C {lab_pin.sym} 2340 700 0 1 {name=l592 lab=vss}
C {lab_pin.sym} 2420 670 0 1 {name=l593 lab=outp}
C {lab_pin.sym} 2380 700 0 0 {name=l594 lab=vcmfb}
C {lab_pin.sym} 2420 730 0 1 {name=l595 lab=vss}
C {lab_pin.sym} 2420 700 0 1 {name=l596 lab=vss}
C {lab_pin.sym} 2500 670 0 1 {name=l597 lab=outp}
C {lab_pin.sym} 2460 700 0 0 {name=l598 lab=vcmfb}
C {lab_pin.sym} 2500 730 0 1 {name=l599 lab=vss}
C {lab_pin.sym} 2500 700 0 1 {name=l600 lab=vss}
C {nfet.sym} 0 900 0 0 {name=M8_1 w=w7 ng=32 l=1u}
C {lab_pin.sym} 20 870 0 1 {name=l601 lab=outn}
C {lab_pin.sym} -20 900 0 0 {name=l602 lab=vcmfb}
C {lab_pin.sym} 20 930 0 1 {name=l603 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l604 lab=vss}
C {lab_pin.sym} 100 870 0 1 {name=l605 lab=outn}
C {lab_pin.sym} 60 900 0 0 {name=l606 lab=vcmfb}
C {lab_pin.sym} 100 930 0 1 {name=l607 lab=vss}
C {lab_pin.sym} 100 900 0 1 {name=l608 lab=vss}
C {lab_pin.sym} 180 870 0 1 {name=l609 lab=outn}
C {lab_pin.sym} 140 900 0 0 {name=l610 lab=vcmfb}
C {lab_pin.sym} 180 930 0 1 {name=l611 lab=vss}
C {lab_pin.sym} 180 900 0 1 {name=l612 lab=vss}
C {lab_pin.sym} 260 870 0 1 {name=l613 lab=outn}
C {lab_pin.sym} 220 900 0 0 {name=l614 lab=vcmfb}
C {lab_pin.sym} 260 930 0 1 {name=l615 lab=vss}
C {lab_pin.sym} 260 900 0 1 {name=l616 lab=vss}
C {lab_pin.sym} 340 870 0 1 {name=l617 lab=outn}
C {lab_pin.sym} 300 900 0 0 {name=l618 lab=vcmfb}
C {lab_pin.sym} 340 930 0 1 {name=l619 lab=vss}
C {lab_pin.sym} 340 900 0 1 {name=l620 lab=vss}
C {lab_pin.sym} 420 870 0 1 {name=l621 lab=outn}
C {lab_pin.sym} 380 900 0 0 {name=l622 lab=vcmfb}
C {lab_pin.sym} 420 930 0 1 {name=l623 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l624 lab=vss}
C {lab_pin.sym} 500 870 0 1 {name=l625 lab=outn}
C {lab_pin.sym} 460 900 0 0 {name=l626 lab=vcmfb}
C {lab_pin.sym} 500 930 0 1 {name=l627 lab=vss}
C {lab_pin.sym} 500 900 0 1 {name=l628 lab=vss}
C {lab_pin.sym} 580 870 0 1 {name=l629 lab=outn}
C {lab_pin.sym} 540 900 0 0 {name=l630 lab=vcmfb}
C {lab_pin.sym} 580 930 0 1 {name=l631 lab=vss}
C {lab_pin.sym} 580 900 0 1 {name=l632 lab=vss}
C {lab_pin.sym} 660 870 0 1 {name=l633 lab=outn}
C {lab_pin.sym} 620 900 0 0 {name=l634 lab=vcmfb}
C {lab_pin.sym} 660 930 0 1 {name=l635 lab=vss}
C {lab_pin.sym} 660 900 0 1 {name=l636 lab=vss}
C {lab_pin.sym} 740 870 0 1 {name=l637 lab=outn}
C {lab_pin.sym} 700 900 0 0 {name=l638 lab=vcmfb}
C {lab_pin.sym} 740 930 0 1 {name=l639 lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l640 lab=vss}
C {lab_pin.sym} 820 870 0 1 {name=l641 lab=outn}
C {lab_pin.sym} 780 900 0 0 {name=l642 lab=vcmfb}
C {lab_pin.sym} 820 930 0 1 {name=l643 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l644 lab=vss}
C {lab_pin.sym} 900 870 0 1 {name=l645 lab=outn}
C {lab_pin.sym} 860 900 0 0 {name=l646 lab=vcmfb}
C {lab_pin.sym} 900 930 0 1 {name=l647 lab=vss}
C {lab_pin.sym} 900 900 0 1 {name=l648 lab=vss}
C {lab_pin.sym} 980 870 0 1 {name=l649 lab=outn}
C {lab_pin.sym} 940 900 0 0 {name=l650 lab=vcmfb}
C {lab_pin.sym} 980 930 0 1 {name=l651 lab=vss}
C {lab_pin.sym} 980 900 0 1 {name=l652 lab=vss}
C {lab_pin.sym} 1060 870 0 1 {name=l653 lab=outn}
C {lab_pin.sym} 1020 900 0 0 {name=l654 lab=vcmfb}
C {lab_pin.sym} 1060 930 0 1 {name=l655 lab=vss}
C {lab_pin.sym} 1060 900 0 1 {name=l656 lab=vss}
C {lab_pin.sym} 1140 870 0 1 {name=l657 lab=outn}
C {lab_pin.sym} 1100 900 0 0 {name=l658 lab=vcmfb}
C {lab_pin.sym} 1140 930 0 1 {name=l659 lab=vss}
C {lab_pin.sym} 1140 900 0 1 {name=l660 lab=vss}
C {lab_pin.sym} 1220 870 0 1 {name=l661 lab=outn}
C {lab_pin.sym} 1180 900 0 0 {name=l662 lab=vcmfb}
C {lab_pin.sym} 1220 930 0 1 {name=l663 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l664 lab=vss}
C {lab_pin.sym} 1300 870 0 1 {name=l665 lab=outn}
C {lab_pin.sym} 1260 900 0 0 {name=l666 lab=vcmfb}
C {lab_pin.sym} 1300 930 0 1 {name=l667 lab=vss}
C {lab_pin.sym} 1300 900 0 1 {name=l668 lab=vss}
C {lab_pin.sym} 1380 870 0 1 {name=l669 lab=outn}
C {lab_pin.sym} 1340 900 0 0 {name=l670 lab=vcmfb}
C {lab_pin.sym} 1380 930 0 1 {name=l671 lab=vss}
C {lab_pin.sym} 1380 900 0 1 {name=l672 lab=vss}
C {lab_pin.sym} 1460 870 0 1 {name=l673 lab=outn}
C {lab_pin.sym} 1420 900 0 0 {name=l674 lab=vcmfb}
C {lab_pin.sym} 1460 930 0 1 {name=l675 lab=vss}
C {lab_pin.sym} 1460 900 0 1 {name=l676 lab=vss}
C {lab_pin.sym} 1540 870 0 1 {name=l677 lab=outn}
C {lab_pin.sym} 1500 900 0 0 {name=l678 lab=vcmfb}
C {lab_pin.sym} 1540 930 0 1 {name=l679 lab=vss}
C {lab_pin.sym} 1540 900 0 1 {name=l680 lab=vss}
C {lab_pin.sym} 1620 870 0 1 {name=l681 lab=outn}
C {lab_pin.sym} 1580 900 0 0 {name=l682 lab=vcmfb}
C {lab_pin.sym} 1620 930 0 1 {name=l683 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l684 lab=vss}
C {lab_pin.sym} 1700 870 0 1 {name=l685 lab=outn}
C {lab_pin.sym} 1660 900 0 0 {name=l686 lab=vcmfb}
C {lab_pin.sym} 1700 930 0 1 {name=l687 lab=vss}
C {lab_pin.sym} 1700 900 0 1 {name=l688 lab=vss}
C {lab_pin.sym} 1780 870 0 1 {name=l689 lab=outn}
C {lab_pin.sym} 1740 900 0 0 {name=l690 lab=vcmfb}
C {lab_pin.sym} 1780 930 0 1 {name=l691 lab=vss}
C {lab_pin.sym} 1780 900 0 1 {name=l692 lab=vss}
C {lab_pin.sym} 1860 870 0 1 {name=l693 lab=outn}
C {lab_pin.sym} 1820 900 0 0 {name=l694 lab=vcmfb}
C {lab_pin.sym} 1860 930 0 1 {name=l695 lab=vss}
C {lab_pin.sym} 1860 900 0 1 {name=l696 lab=vss}
C {lab_pin.sym} 1940 870 0 1 {name=l697 lab=outn}
C {lab_pin.sym} 1900 900 0 0 {name=l698 lab=vcmfb}
C {lab_pin.sym} 1940 930 0 1 {name=l699 lab=vss}
C {lab_pin.sym} 1940 900 0 1 {name=l700 lab=vss}
C {lab_pin.sym} 2020 870 0 1 {name=l701 lab=outn}
C {lab_pin.sym} 1980 900 0 0 {name=l702 lab=vcmfb}
C {lab_pin.sym} 2020 930 0 1 {name=l703 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l704 lab=vss}
C {lab_pin.sym} 2100 870 0 1 {name=l705 lab=outn}
C {lab_pin.sym} 2060 900 0 0 {name=l706 lab=vcmfb}
C {lab_pin.sym} 2100 930 0 1 {name=l707 lab=vss}
C {lab_pin.sym} 2100 900 0 1 {name=l708 lab=vss}
C {lab_pin.sym} 2180 870 0 1 {name=l709 lab=outn}
C {lab_pin.sym} 2140 900 0 0 {name=l710 lab=vcmfb}
C {lab_pin.sym} 2180 930 0 1 {name=l711 lab=vss}
C {lab_pin.sym} 2180 900 0 1 {name=l712 lab=vss}
C {lab_pin.sym} 2260 870 0 1 {name=l713 lab=outn}
C {lab_pin.sym} 2220 900 0 0 {name=l714 lab=vcmfb}
C {lab_pin.sym} 2260 930 0 1 {name=l715 lab=vss}
C {lab_pin.sym} 2260 900 0 1 {name=l716 lab=vss}
C {lab_pin.sym} 2340 870 0 1 {name=l717 lab=outn}
C {lab_pin.sym} 2300 900 0 0 {name=l718 lab=vcmfb}
C {lab_pin.sym} 2340 930 0 1 {name=l719 lab=vss}
C {lab_pin.sym} 2340 900 0 1 {name=l720 lab=vss}
C {lab_pin.sym} 2420 870 0 1 {name=l721 lab=outn}
C {lab_pin.sym} 2380 900 0 0 {name=l722 lab=vcmfb}
C {lab_pin.sym} 2420 930 0 1 {name=l723 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l724 lab=vss}
C {lab_pin.sym} 2500 870 0 1 {name=l725 lab=outn}
C {lab_pin.sym} 2460 900 0 0 {name=l726 lab=vcmfb}
C {lab_pin.sym} 2500 930 0 1 {name=l727 lab=vss}
C {lab_pin.sym} 2500 900 0 1 {name=l728 lab=vss}
T {Cc: Miller caps (cap_cmim, wc x wc; 30u = 1.35 pF: OTA1 GBW about 150 MHz in the loop); Rz: nulling resistors (rppd 1u x lz; 2u = 590 Ohm, above 1/gm5 so the zero is in the left half plane)} 0 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=Rzp w=1u l=lz model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l729 lab=ap}
C {lab_pin.sym} 0 1130 0 1 {name=l730 lab=zp}
C {sg13g2_pr/rppd.sym} 120 1100 0 0 {name=Rzn w=1u l=lz model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1070 0 1 {name=l731 lab=an}
C {lab_pin.sym} 120 1130 0 1 {name=l732 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 240 1100 0 0 {name=Ccp model=cap_cmim w=wc l=wc m=1 spiceprefix=X}
C {lab_pin.sym} 240 1070 0 1 {name=l733 lab=zp}
C {lab_pin.sym} 240 1130 0 1 {name=l734 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 360 1100 0 0 {name=Ccn model=cap_cmim w=wc l=wc m=1 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l735 lab=zn}
C {lab_pin.sym} 360 1130 0 1 {name=l736 lab=outn}
