* int1: emejit's first integrator (active RC), hand-written level above the leaf cells.
*
*   v1 = v1p - v1n = +(1/(R1*C1)) * integral(vinp - vinn) - (Co dumps)
*
* R1 from each input to OTA1's summing node g1, C1 from g1 to the opposite-side C net v1
* (g1p -> v1n), so the OTA's inversion makes the integral positive. The OTA output (o1) and
* the C1 net (v1) are separate ports; the level above joins them, and the pm1 bench breaks
* the loop there (design review R9). The CMFB senses v1 (not o1): joined they are one net,
* and sensing v1 puts the common-mode loop through the same break, so pm1 measures the
* common-mode margin with the CMFB included.
* Dumps (a1 = 1): the d1 gates put Co's n-side top plate on g1p and its p-side on g1n
* (crossed, so the held charge subtracts). Reset: a gate across each C1 while ri is high.
*
* Values (design notes, section "Loop values": k1 = 0.4, k2 = 1, Co = 4 pF, CL = 0.5 pF, T = 50 ns):
*   C1 = Co^2/(Co+CL) * k2/(a1*k1) = 8.9 pF;  R1 = T/(k1*C1) = 14 kOhm.
* Ports as in the design notes, section "Cells and ports".
.subckt int1 vinp vinn o1p o1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb
+ ri rib p1 p1b p2 p2b vcm ib vb vdd vss

* R1 = 14.0 kOhm: rppd 1u wide, 70 Ohm of heads + 260 Ohm/sq x 53.6 squares; 1u width
* keeps the two sides matched (R1 mismatch with common-mode current moves the offset)
xr1p vinp g1p vss rppd w=1u l=53.6u m=1 b=0
xr1n vinn g1n vss rppd w=1u l=53.6u m=1 b=0

* C1 = 8.91 pF: cap_cmim 77u x 77u (1.5 fF/um^2 + edge); top plate on the summing node
xc1p g1p v1n cap_cmim w=77u l=77u m=1
xc1n g1n v1p cap_cmim w=77u l=77u m=1

* OTA1: the int1 dump leaves on Co the OTA's input error at the end of d1, which is v1's slope
* over OTA1's gain-bandwidth (about 1.2 ns x 2 mV/ns at ss with 140 MHz). The pair is 70u/0.5u
* (the same 35 um^2 as OTA2's 35u/1u) for about 1.55 times the gm and GBW at the same Cc = 1.35 pF
* (30u square), so the loop's common-mode margin, which falls with a smaller Cc, is kept.
* wx = 4.4u restores the stage-1 gain that the short pair costs (its output conductance is higher).
* Stage 2 at 692 uA a side (w5 = 320u, w7 = 160u, in 32 fingers) for the faster loop's output
* pole, and Rz = 590 Ohm (2u), which keeps the track phase's loop gain under 0 dB at high frequency.
xota g1p g1n o1p o1n vcmfb ib vdd vss ota w5=320u w7=160u wc=30u lz=2u wi=70u li=0.5u wx=4.4u

* CMFB on the C1 net, reference vb (bias cell replica of OTA1's sinks)
xcmfb v1p v1n vcm vb vcmfb p1 p1b p2 p2b vdd vss cmfb

* d1 dump gates, crossed: Co_n -> g1p, Co_p -> g1n (4 pF in about 7 ns); 25u/50u in five
* fingers, l = 0.3u. Their NMOS gates are boosted to about 1.2 x vdd (gboost, CB 9u for the
* two gates of a bank), so the dump settles at ss and Ron stays flat against signal.
xbd1a d1a d1ab d1ah vdd vss gboost cb=9u
xbd1b d1b d1bb d1bh vdd vss gboost cb=9u
xd1ap coan g1p d1ah d1ab vdd vss tgate wn=25u wp=50u l=0.3u nf=5
xd1an coap g1n d1ah d1ab vdd vss tgate wn=25u wp=50u l=0.3u nf=5
xd1bp cobn g1p d1bh d1bb vdd vss tgate wn=25u wp=50u l=0.3u nf=5
xd1bn cobp g1n d1bh d1bb vdd vss tgate wn=25u wp=50u l=0.3u nf=5

* reset gates across C1 (ri high: v1 = g1, both integrators start from zero); reset size of
* the switch sizes note (loose: used only while rst_n holds the loop)
xrstp g1p v1n ri rib vdd vss tgate wn=1.5u wp=4.5u l=0.3u
xrstn g1n v1p ri rib vdd vss tgate wn=1.5u wp=4.5u l=0.3u

.ends int1
