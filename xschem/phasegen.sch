v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=bank}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=irst_n}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=iref}
C {opin.sym} -600 -480 0 0 {name=p5 lab=smpa}
C {opin.sym} -600 -450 0 0 {name=p6 lab=smpab}
C {opin.sym} -600 -420 0 0 {name=p7 lab=trka}
C {opin.sym} -600 -390 0 0 {name=p8 lab=trkab}
C {opin.sym} -600 -360 0 0 {name=p9 lab=outa}
C {opin.sym} -600 -330 0 0 {name=p10 lab=outab}
C {opin.sym} -600 -300 0 0 {name=p11 lab=d2a}
C {opin.sym} -600 -270 0 0 {name=p12 lab=d2ab}
C {opin.sym} -600 -240 0 0 {name=p13 lab=d1a}
C {opin.sym} -600 -210 0 0 {name=p14 lab=d1ab}
C {opin.sym} -600 -180 0 0 {name=p15 lab=smpb}
C {opin.sym} -600 -150 0 0 {name=p16 lab=smpbb}
C {opin.sym} -600 -120 0 0 {name=p17 lab=trkb}
C {opin.sym} -600 -90 0 0 {name=p18 lab=trkbb}
C {opin.sym} -600 -60 0 0 {name=p19 lab=outb}
C {opin.sym} -600 -30 0 0 {name=p20 lab=outbb}
C {opin.sym} -600 0 0 0 {name=p21 lab=d2b}
C {opin.sym} -600 30 0 0 {name=p22 lab=d2bb}
C {opin.sym} -600 60 0 0 {name=p23 lab=d1b}
C {opin.sym} -600 90 0 0 {name=p24 lab=d1bb}
C {opin.sym} -600 120 0 0 {name=p25 lab=p1}
C {opin.sym} -600 150 0 0 {name=p26 lab=p1b}
C {opin.sym} -600 180 0 0 {name=p27 lab=p2}
C {opin.sym} -600 210 0 0 {name=p28 lab=p2b}
C {opin.sym} -600 240 0 0 {name=p29 lab=ri}
C {opin.sym} -600 270 0 0 {name=p30 lab=rib}
C {iopin.sym} -600 300 0 0 {name=p31 lab=vdd}
C {iopin.sym} -600 330 0 0 {name=p32 lab=vss}
T {phasegen: emejit phase generator. Every bank phase derives from the rising clock edge and
from the Ds trip; the CMFB clocks ride the same edges, so the falling edge moves only the clock's own gates.} -600 -900 0 0 0.3 0.3 {}
T {Rising-edge pulse rp (about 0.5 ns) resets done} 0 -760 0 0 0.25 0.25 {}
C {pginv.sym} 0 -700 0 0 {name=xck1 wn=1u wp=2u l=0.13u}
C {lab_pin.sym} -80 -700 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 80 -700 0 1 {name=l2 lab=ckn}
C {lab_pin.sym} 0 -740 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 -660 0 0 {name=l4 lab=vss}
C {pgdly.sym} 0 -550 0 0 {name=xckd l=1u c=3u}
C {lab_pin.sym} -80 -550 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 80 -550 0 1 {name=l6 lab=ckd}
C {lab_pin.sym} 80 -530 0 1 {name=l7 lab=ckdn}
C {lab_pin.sym} 0 -590 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 -490 0 0 {name=l9 lab=vss}
C {pgnor2.sym} 0 -400 0 0 {name=xrp wn=1u wp=4u l=0.13u}
C {lab_pin.sym} -80 -400 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} -80 -380 0 0 {name=l11 lab=ckd}
C {lab_pin.sym} 80 -400 0 1 {name=l12 lab=rp}
C {lab_pin.sym} 0 -440 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 -340 0 0 {name=l14 lab=vss}
T {Ds timer and the done latch: done is high from the trip to the next rising edge} 0 -300 0 0 0.25 0.25 {}
C {pgtimer.sym} 0 -200 0 0 {name=xtm ct=4.8u}
C {lab_pin.sym} -80 -200 0 0 {name=l15 lab=iref}
C {lab_pin.sym} -80 -180 0 0 {name=l16 lab=done}
C {lab_pin.sym} 80 -200 0 1 {name=l17 lab=trip}
C {lab_pin.sym} 0 -240 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 0 -140 0 0 {name=l19 lab=vss}
C {pgnor2.sym} 0 -50 0 0 {name=xsr1 wn=1u wp=4u l=0.13u}
C {lab_pin.sym} -80 -50 0 0 {name=l20 lab=rp}
C {lab_pin.sym} -80 -30 0 0 {name=l21 lab=doneb}
C {lab_pin.sym} 80 -50 0 1 {name=l22 lab=done}
C {lab_pin.sym} 0 -90 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 0 10 0 0 {name=l24 lab=vss}
C {pgnor2.sym} 0 100 0 0 {name=xsr2 wn=1u wp=4u l=0.13u}
C {lab_pin.sym} -80 100 0 0 {name=l25 lab=trip}
C {lab_pin.sym} -80 120 0 0 {name=l26 lab=done}
C {lab_pin.sym} 80 100 0 1 {name=l27 lab=doneb}
C {lab_pin.sym} 0 60 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l29 lab=vss}
T {done delayed: dd by tn (d1 after out, sample after d1), ddd a further 1.2 ns} 400 -760 0 0 0.25 0.25 {}
C {pgdly.sym} 400 -700 0 0 {name=xd1 l=1u c=3u}
C {lab_pin.sym} 320 -700 0 0 {name=l30 lab=done}
C {lab_pin.sym} 480 -700 0 1 {name=l31 lab=dd}
C {lab_pin.sym} 480 -680 0 1 {name=l32 lab=ddn}
C {lab_pin.sym} 400 -740 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 400 -640 0 0 {name=l34 lab=vss}
C {pgdly.sym} 400 -550 0 0 {name=xd2 l=2u c=4u}
C {lab_pin.sym} 320 -550 0 0 {name=l35 lab=dd}
C {lab_pin.sym} 480 -550 0 1 {name=l36 lab=ddd}
C {lab_pin.sym} 480 -530 0 1 {name=l37 lab=dddn}
C {lab_pin.sym} 400 -590 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 400 -490 0 0 {name=l39 lab=vss}
T {ed = rising edge + tn to the trip (p1, d1); lb low = ddd to the next rising edge (p2, out, d2)} 400 -460 0 0 0.2 0.2 {}
C {pgnor2.sym} 400 -400 0 0 {name=xed wn=1u wp=4u l=0.13u}
C {lab_pin.sym} 320 -400 0 0 {name=l40 lab=done}
C {lab_pin.sym} 320 -380 0 0 {name=l41 lab=dd}
C {lab_pin.sym} 480 -400 0 1 {name=l42 lab=ed}
C {lab_pin.sym} 400 -440 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 400 -340 0 0 {name=l44 lab=vss}
C {pginv.sym} 400 -250 0 0 {name=xedn wn=1u wp=2u l=0.13u}
C {lab_pin.sym} 320 -250 0 0 {name=l45 lab=ed}
C {lab_pin.sym} 480 -250 0 1 {name=l46 lab=edn}
C {lab_pin.sym} 400 -290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 400 -210 0 0 {name=l48 lab=vss}
C {pgnand2.sym} 400 -100 0 0 {name=xl wn=1u wp=1u l=0.13u}
C {lab_pin.sym} 320 -100 0 0 {name=l49 lab=done}
C {lab_pin.sym} 320 -80 0 0 {name=l50 lab=ddd}
C {lab_pin.sym} 480 -100 0 1 {name=l51 lab=lb}
C {lab_pin.sym} 400 -140 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 400 -40 0 0 {name=l53 lab=vss}
T {Bank latch: open from dd to ddd only, long after bank has settled} 400 10 0 0 0.2 0.2 {}
C {pgnor2.sym} 400 50 0 0 {name=xen wn=1u wp=4u l=0.13u}
C {lab_pin.sym} 320 50 0 0 {name=l54 lab=ddn}
C {lab_pin.sym} 320 70 0 0 {name=l55 lab=ddd}
C {lab_pin.sym} 480 50 0 1 {name=l56 lab=en}
C {lab_pin.sym} 400 10 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 400 110 0 0 {name=l58 lab=vss}
C {pginv.sym} 400 200 0 0 {name=xbk wn=1u wp=2u l=0.13u}
C {lab_pin.sym} 320 200 0 0 {name=l59 lab=bank}
C {lab_pin.sym} 480 200 0 1 {name=l60 lab=bankn}
C {lab_pin.sym} 400 160 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 400 240 0 0 {name=l62 lab=vss}
C {pgnand2.sym} 400 350 0 0 {name=xsa wn=1u wp=1u l=0.13u}
C {lab_pin.sym} 320 350 0 0 {name=l63 lab=bank}
C {lab_pin.sym} 320 370 0 0 {name=l64 lab=en}
C {lab_pin.sym} 480 350 0 1 {name=l65 lab=sa}
C {lab_pin.sym} 400 310 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 400 410 0 0 {name=l67 lab=vss}
C {pgnand2.sym} 400 500 0 0 {name=xsb wn=1u wp=1u l=0.13u}
C {lab_pin.sym} 320 500 0 0 {name=l68 lab=bankn}
C {lab_pin.sym} 320 520 0 0 {name=l69 lab=en}
C {lab_pin.sym} 480 500 0 1 {name=l70 lab=sb}
C {lab_pin.sym} 400 460 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 400 560 0 0 {name=l72 lab=vss}
C {pgnand2.sym} 400 650 0 0 {name=xha wn=1u wp=1u l=0.13u}
C {lab_pin.sym} 320 650 0 0 {name=l73 lab=sa}
C {lab_pin.sym} 320 670 0 0 {name=l74 lab=hb}
C {lab_pin.sym} 480 650 0 1 {name=l75 lab=ha}
C {lab_pin.sym} 400 610 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 400 710 0 0 {name=l77 lab=vss}
C {pgnand2.sym} 400 800 0 0 {name=xhb wn=1u wp=1u l=0.13u}
C {lab_pin.sym} 320 800 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 320 820 0 0 {name=l79 lab=ha}
C {lab_pin.sym} 480 800 0 1 {name=l80 lab=hb}
C {lab_pin.sym} 400 760 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 400 860 0 0 {name=l82 lab=vss}
T {ha is high from bank a's sample to bank b's; ha1 0.2 ns later (trk after smp), had a further 0.5 ns} 800 -760 0 0 0.25 0.25 {}
C {pgdly.sym} 800 -700 0 0 {name=xh1 l=0.5u c=2u}
C {lab_pin.sym} 720 -700 0 0 {name=l83 lab=ha}
C {lab_pin.sym} 880 -700 0 1 {name=l84 lab=ha1}
C {lab_pin.sym} 880 -680 0 1 {name=l85 lab=hb1}
C {lab_pin.sym} 800 -740 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 800 -640 0 0 {name=l87 lab=vss}
C {pgdly.sym} 800 -550 0 0 {name=xh2 l=1u c=3u}
C {lab_pin.sym} 720 -550 0 0 {name=l88 lab=ha1}
C {lab_pin.sym} 880 -550 0 1 {name=l89 lab=had}
C {lab_pin.sym} 880 -530 0 1 {name=l90 lab=hbd}
C {lab_pin.sym} 800 -590 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 800 -490 0 0 {name=l92 lab=vss}
T {Phase gates, each bank: smp = not (h and not hd), trk = not (h1 or hd), out = d2 = hd and not lb,
d1 = h and ed} 800 -460 0 0 0.2 0.2 {}
C {pgnand2.sym} 800 -380 0 0 {name=xgsa wn=1u wp=1u l=0.13u}
C {lab_pin.sym} 720 -380 0 0 {name=l93 lab=ha}
C {lab_pin.sym} 720 -360 0 0 {name=l94 lab=hbd}
C {lab_pin.sym} 880 -380 0 1 {name=l95 lab=gsa}
C {lab_pin.sym} 800 -420 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 800 -320 0 0 {name=l97 lab=vss}
C {pgnand2.sym} 800 -230 0 0 {name=xgsb wn=1u wp=1u l=0.13u}
C {lab_pin.sym} 720 -230 0 0 {name=l98 lab=hb}
C {lab_pin.sym} 720 -210 0 0 {name=l99 lab=had}
C {lab_pin.sym} 880 -230 0 1 {name=l100 lab=gsb}
C {lab_pin.sym} 800 -270 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 800 -170 0 0 {name=l102 lab=vss}
C {pgnor2.sym} 800 -80 0 0 {name=xgta wn=1u wp=4u l=0.13u}
C {lab_pin.sym} 720 -80 0 0 {name=l103 lab=ha1}
C {lab_pin.sym} 720 -60 0 0 {name=l104 lab=had}
C {lab_pin.sym} 880 -80 0 1 {name=l105 lab=gta}
C {lab_pin.sym} 800 -120 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 800 -20 0 0 {name=l107 lab=vss}
C {pgnor2.sym} 800 70 0 0 {name=xgtb wn=1u wp=4u l=0.13u}
C {lab_pin.sym} 720 70 0 0 {name=l108 lab=hb1}
C {lab_pin.sym} 720 90 0 0 {name=l109 lab=hbd}
C {lab_pin.sym} 880 70 0 1 {name=l110 lab=gtb}
C {lab_pin.sym} 800 30 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 800 130 0 0 {name=l112 lab=vss}
C {pgnor2.sym} 800 220 0 0 {name=xgoa wn=1u wp=4u l=0.13u}
C {lab_pin.sym} 720 220 0 0 {name=l113 lab=hbd}
C {lab_pin.sym} 720 240 0 0 {name=l114 lab=lb}
C {lab_pin.sym} 880 220 0 1 {name=l115 lab=goa}
C {lab_pin.sym} 800 180 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 800 280 0 0 {name=l117 lab=vss}
C {pgnor2.sym} 800 370 0 0 {name=xgob wn=1u wp=4u l=0.13u}
C {lab_pin.sym} 720 370 0 0 {name=l118 lab=had}
C {lab_pin.sym} 720 390 0 0 {name=l119 lab=lb}
C {lab_pin.sym} 880 370 0 1 {name=l120 lab=gob}
C {lab_pin.sym} 800 330 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 800 430 0 0 {name=l122 lab=vss}
C {pgnor2.sym} 800 520 0 0 {name=xgda wn=1u wp=4u l=0.13u}
C {lab_pin.sym} 720 520 0 0 {name=l123 lab=hb}
C {lab_pin.sym} 720 540 0 0 {name=l124 lab=edn}
C {lab_pin.sym} 880 520 0 1 {name=l125 lab=gda}
C {lab_pin.sym} 800 480 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 800 580 0 0 {name=l127 lab=vss}
C {pgnor2.sym} 800 670 0 0 {name=xgdb wn=1u wp=4u l=0.13u}
C {lab_pin.sym} 720 670 0 0 {name=l128 lab=ha}
C {lab_pin.sym} 720 690 0 0 {name=l129 lab=edn}
C {lab_pin.sym} 880 670 0 1 {name=l130 lab=gdb}
C {lab_pin.sym} 800 630 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 800 730 0 0 {name=l132 lab=vss}
T {Drivers, sized for each line's switch gates plus about 50 fF of wire. The d1 lines' complement (yb,
the PMOS gates of four 50 um dump gates) has a 20u/40u stage so that it falls within about 0.1 ns of
d1 rising: gboost precharges its line only while in is high and inb already low, and with a 5u/10u
stage d1ab lagged d1a by 0.24 ns at ss in the whole loop, the boost never started and the dump left 9 to 27 %
on Co (short sndr deck at ss run directly with ngspice; doc/failures.md). The track lines' y stage is only 1u/2u (it
drives gboost's input alone), so that trka rises late enough for trkab's heavier line (eight 50 um
PMOS gates): skew 0.04 ns at ss, boosted line 1.31 V, where a 4u/8u stage left it at 0.7 V} 1200 -860 0 0 0.2 0.2 {}
C {pgdrv.sym} 1200 -700 0 0 {name=xdsa wn1=1.5u wp1=3u wn=6u wp=12u nf=2 wnb=6u wpb=12u nfb=2}
C {lab_pin.sym} 1120 -700 0 0 {name=l133 lab=gsa}
C {lab_pin.sym} 1280 -700 0 1 {name=l134 lab=smpa}
C {lab_pin.sym} 1280 -680 0 1 {name=l135 lab=smpab}
C {lab_pin.sym} 1200 -740 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1200 -640 0 0 {name=l137 lab=vss}
C {pgdrv.sym} 1200 -550 0 0 {name=xdsb wn1=1.5u wp1=3u wn=6u wp=12u nf=2 wnb=6u wpb=12u nfb=2}
C {lab_pin.sym} 1120 -550 0 0 {name=l138 lab=gsb}
C {lab_pin.sym} 1280 -550 0 1 {name=l139 lab=smpb}
C {lab_pin.sym} 1280 -530 0 1 {name=l140 lab=smpbb}
C {lab_pin.sym} 1200 -590 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1200 -490 0 0 {name=l142 lab=vss}
C {pgdrv.sym} 1200 -400 0 0 {name=xdta wn1=2u wp1=4u wn=1u wp=2u nf=1 wnb=8u wpb=16u nfb=2}
C {lab_pin.sym} 1120 -400 0 0 {name=l143 lab=gta}
C {lab_pin.sym} 1280 -400 0 1 {name=l144 lab=trka}
C {lab_pin.sym} 1280 -380 0 1 {name=l145 lab=trkab}
C {lab_pin.sym} 1200 -440 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1200 -340 0 0 {name=l147 lab=vss}
C {pgdrv.sym} 1200 -250 0 0 {name=xdtb wn1=2u wp1=4u wn=1u wp=2u nf=1 wnb=8u wpb=16u nfb=2}
C {lab_pin.sym} 1120 -250 0 0 {name=l148 lab=gtb}
C {lab_pin.sym} 1280 -250 0 1 {name=l149 lab=trkb}
C {lab_pin.sym} 1280 -230 0 1 {name=l150 lab=trkbb}
C {lab_pin.sym} 1200 -290 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1200 -190 0 0 {name=l152 lab=vss}
C {pgdrv.sym} 1200 -100 0 0 {name=xdoa wn1=0.75u wp1=1.5u wn=2u wp=4u nf=1 wnb=2u wpb=4u nfb=1}
C {lab_pin.sym} 1120 -100 0 0 {name=l153 lab=goa}
C {lab_pin.sym} 1280 -100 0 1 {name=l154 lab=outa}
C {lab_pin.sym} 1280 -80 0 1 {name=l155 lab=outab}
C {lab_pin.sym} 1200 -140 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 1200 -40 0 0 {name=l157 lab=vss}
C {pgdrv.sym} 1200 50 0 0 {name=xdob wn1=0.75u wp1=1.5u wn=2u wp=4u nf=1 wnb=2u wpb=4u nfb=1}
C {lab_pin.sym} 1120 50 0 0 {name=l158 lab=gob}
C {lab_pin.sym} 1280 50 0 1 {name=l159 lab=outb}
C {lab_pin.sym} 1280 70 0 1 {name=l160 lab=outbb}
C {lab_pin.sym} 1200 10 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1200 110 0 0 {name=l162 lab=vss}
C {pgdrv.sym} 1200 200 0 0 {name=xd2a wn1=0.75u wp1=1.5u wn=2u wp=4u nf=1 wnb=2.5u wpb=5u nfb=1}
C {lab_pin.sym} 1120 200 0 0 {name=l163 lab=goa}
C {lab_pin.sym} 1280 200 0 1 {name=l164 lab=d2a}
C {lab_pin.sym} 1280 220 0 1 {name=l165 lab=d2ab}
C {lab_pin.sym} 1200 160 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1200 260 0 0 {name=l167 lab=vss}
C {pgdrv.sym} 1200 350 0 0 {name=xd2b wn1=0.75u wp1=1.5u wn=2u wp=4u nf=1 wnb=2.5u wpb=5u nfb=1}
C {lab_pin.sym} 1120 350 0 0 {name=l168 lab=gob}
C {lab_pin.sym} 1280 350 0 1 {name=l169 lab=d2b}
C {lab_pin.sym} 1280 370 0 1 {name=l170 lab=d2bb}
C {lab_pin.sym} 1200 310 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1200 410 0 0 {name=l172 lab=vss}
C {pgdrv.sym} 1200 500 0 0 {name=xd1a wn1=4u wp1=8u wn=3u wp=6u nf=1 wnb=20u wpb=40u nfb=4}
C {lab_pin.sym} 1120 500 0 0 {name=l173 lab=gda}
C {lab_pin.sym} 1280 500 0 1 {name=l174 lab=d1a}
C {lab_pin.sym} 1280 520 0 1 {name=l175 lab=d1ab}
C {lab_pin.sym} 1200 460 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 1200 560 0 0 {name=l177 lab=vss}
C {pgdrv.sym} 1200 650 0 0 {name=xd1b wn1=4u wp1=8u wn=3u wp=6u nf=1 wnb=20u wpb=40u nfb=4}
C {lab_pin.sym} 1120 650 0 0 {name=l178 lab=gdb}
C {lab_pin.sym} 1280 650 0 1 {name=l179 lab=d1b}
C {lab_pin.sym} 1280 670 0 1 {name=l180 lab=d1bb}
C {lab_pin.sym} 1200 610 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1200 710 0 0 {name=l182 lab=vss}
C {pgdrv.sym} 1200 800 0 0 {name=xdp1 wn1=0.75u wp1=1.5u wn=2u wp=4u nf=1 wnb=2u wpb=4u nfb=1}
C {lab_pin.sym} 1120 800 0 0 {name=l183 lab=ed}
C {lab_pin.sym} 1280 800 0 1 {name=l184 lab=p1}
C {lab_pin.sym} 1280 820 0 1 {name=l185 lab=p1b}
C {lab_pin.sym} 1200 760 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1200 860 0 0 {name=l187 lab=vss}
C {pgdrv.sym} 1200 950 0 0 {name=xdp2 wn1=0.75u wp1=1.5u wn=2u wp=4u nf=1 wnb=2u wpb=4u nfb=1}
C {lab_pin.sym} 1120 950 0 0 {name=l188 lab=lb}
C {lab_pin.sym} 1280 950 0 1 {name=l189 lab=p2b}
C {lab_pin.sym} 1280 970 0 1 {name=l190 lab=p2}
C {lab_pin.sym} 1200 910 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1200 1010 0 0 {name=l192 lab=vss}
C {pgdrv.sym} 1200 1100 0 0 {name=xdri wn1=0.75u wp1=1.5u wn=2u wp=4u nf=1 wnb=2u wpb=4u nfb=1}
C {lab_pin.sym} 1120 1100 0 0 {name=l193 lab=irst_n}
C {lab_pin.sym} 1280 1100 0 1 {name=l194 lab=rib}
C {lab_pin.sym} 1280 1120 0 1 {name=l195 lab=ri}
C {lab_pin.sym} 1200 1060 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 1200 1160 0 0 {name=l197 lab=vss}
T {p2 and ri take their driver's y output as the complement} 1450 1150 0 0 0.2 0.2 {}
