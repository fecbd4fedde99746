v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bias: mirrors of the bench's reference current (iref = 10 uA sourced into this pin).
MN0 is the reference diode; MN1 copies 10 uA into the PMOS diode MP0; MP1..MP5 source
ib1, ib2 (10 uA into each OTA's 5u/1u diode: 240 uA tails), ipg (10 uA into the phase
generator's diode) and the replica currents. vb1, vb2 are the CMFB references: the gate voltage
that the OTA's stage-2 sinks M7/M8 need, from a diode unit at the sinks' current density
(OTA1: 2.5u/1u at 10 uA against 10.8 uA per 2.5u unit; OTA2: 5u/1u at 20 uA against 21.6 uA
per 5u unit), so that the CMFB only trims the common mode by a few mV.
Supply current 70 uA plus iref: 96 uW at 1.2 V (budget 0.1 mW).
All units 5u/1u (one width: no narrow-width error between mirrored devices).} -400 -700 0 0 0.25 0.25 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -320 0 0 {name=p2 lab=ib1}
C {opin.sym} -400 -290 0 0 {name=p3 lab=ib2}
C {opin.sym} -400 -260 0 0 {name=p4 lab=ipg}
C {opin.sym} -400 -230 0 0 {name=p5 lab=vb1}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vb2}
C {iopin.sym} -400 -170 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=vss}
T {MN0: reference diode; MN1: 10 uA into MP0} 0 -150 0 0 0.2 0.2 {}
C {nfet.sym} 0 -60 0 0 {name=MN0 w=5u l=1u}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=iref}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vss}
C {nfet.sym} 120 -60 0 0 {name=MN1 w=5u l=1u}
C {lab_pin.sym} 140 -90 0 1 {name=l13 lab=pd}
C {lab_pin.sym} 100 -60 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 140 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 140 -60 0 1 {name=l16 lab=vss}
T {MP0: PMOS diode; MP1 ib1, MP2 ib2, MP3 ipg, MP4 vb1 replica (10 uA), MP5a/b vb2 replica (20 uA); 1u long for output resistance} 300 -150 0 0 0.2 0.2 {}
C {pfet.sym} 300 -60 0 0 {name=MP0 w=5u l=1u}
C {lab_pin.sym} 320 -90 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 280 -60 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l20 lab=vdd}
C {pfet.sym} 400 -60 0 0 {name=MP1 w=5u l=1u}
C {lab_pin.sym} 420 -90 0 1 {name=l21 lab=ib1}
C {lab_pin.sym} 380 -60 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l24 lab=vdd}
C {pfet.sym} 500 -60 0 0 {name=MP2 w=5u l=1u}
C {lab_pin.sym} 520 -90 0 1 {name=l25 lab=ib2}
C {lab_pin.sym} 480 -60 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 520 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 520 -60 0 1 {name=l28 lab=vdd}
C {pfet.sym} 600 -60 0 0 {name=MP3 w=5u l=1u}
C {lab_pin.sym} 620 -90 0 1 {name=l29 lab=ipg}
C {lab_pin.sym} 580 -60 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l32 lab=vdd}
C {pfet.sym} 700 -60 0 0 {name=MP4 w=5u l=1u}
C {lab_pin.sym} 720 -90 0 1 {name=l33 lab=vb1}
C {lab_pin.sym} 680 -60 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 720 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 -60 0 1 {name=l36 lab=vdd}
C {pfet.sym} 800 -60 0 0 {name=MP5a w=5u l=1u}
C {lab_pin.sym} 820 -90 0 1 {name=l37 lab=vb2}
C {lab_pin.sym} 780 -60 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 -60 0 1 {name=l40 lab=vdd}
C {pfet.sym} 900 -60 0 0 {name=MP5b w=5u l=1u}
C {lab_pin.sym} 920 -90 0 1 {name=l41 lab=vb2}
C {lab_pin.sym} 880 -60 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 920 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 -60 0 1 {name=l44 lab=vdd}
T {MR1: vb1 replica of one OTA1 sink unit (2.5u/1u); MR2: vb2 replica of one OTA2 sink unit (5u/1u)} 0 100 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=MR1 w=2.5u l=1u}
C {lab_pin.sym} 20 170 0 1 {name=l45 lab=vb1}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=vb1}
C {lab_pin.sym} 20 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l48 lab=vss}
C {nfet.sym} 120 200 0 0 {name=MR2 w=5u l=1u}
C {lab_pin.sym} 140 170 0 1 {name=l49 lab=vb2}
C {lab_pin.sym} 100 200 0 0 {name=l50 lab=vb2}
C {lab_pin.sym} 140 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 140 200 0 1 {name=l52 lab=vss}
T {Cref: 1 pF cap_cmim (25u square) across the reference diode: filters the reference input
against the pad and the phase generator's switching. With the diode (MN0 near weak inversion,
0.33 V at 10 uA) its pole is at 24 MHz at tt (ac run of the cell alone): it settles within the
supply ramp and the 2.5 reset periods.} -240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 460 0 0 {name=Cref model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 430 0 0 {name=l60 lab=iref}
C {lab_pin.sym} -200 490 0 0 {name=l61 lab=vss}
