* int2: emejit's second integrator (active RC), hand-written level above the leaf cells.
*
*   v2 = v2p - v2n = +(1/(R2*C2)) * integral(v1p - v1n) - (Cf dumps)
*
* R2 from v1 to OTA2's summing node g2, C2 from g2 to the opposite-side C net v2 (g2p -> v2n).
* The OTA output (o2) and the C2 net (v2) are separate ports, joined at the level above,
* where pm2 breaks the loop; the CMFB senses v2, so the same break opens the common-mode loop.
* Dumps (a2 = 2): the d2 gates put Cf's n-side top plate on g2p and its p-side on g2n.
* Reset: a gate across each C2 while ri is high.
*
* Values (design notes, section "Loop values"): C2 = 2 pF (2.05 pF drawn for Cf's plate
*   parasitics), Cf = a2*C2 = 4 pF (in the sampler), R2 = T*k1/(k2*C2) = 10 kOhm.
* Ports as in the design notes, section "Cells and ports".
.subckt int2 v1p v1n o2p o2n v2p v2n cfap cfan cfbp cfbn d2a d2ab d2b d2bb
+ ri rib p1 p1b p2 p2b vcm ib vb vdd vss

* R2 = 10.0 kOhm: rppd 1u wide, 70 Ohm + 260 Ohm/sq x 38.2 squares
xr2p v1p g2p vss rppd w=1u l=38.2u m=1 b=0
xr2n v1n g2n vss rppd w=1u l=38.2u m=1 b=0

* C2 = 2.05 pF: cap_cmim 36.9u x 36.9u; top plate on the summing node. Cf's top plate carries
* its wire and the junctions of its trk and d2 gates, so Cf brings 2.05 times 2.00 pF's worth of
* charge a held volt (sndr bench loop_a2 at tt); C2 grows by as much to keep a2 = 2.
xc2p g2p v2n cap_cmim w=36.9u l=36.9u m=1
xc2n g2n v2p cap_cmim w=36.9u l=36.9u m=1

* OTA2: 692 uA a side in stage 2 (w5 = 320u, w7 = 160u, in 32 fingers each) for the 8 pF tracking
* bank. Cc = 1.73 pF (34u square), Rz = 850 Ohm (3u): the boosted track gates put the bank on v2
* through less resistance than the first cut's, and with Cc = 1.35 pF and Rz = 590 Ohm pm2 fell
* to 58.6 deg at ff (track phase)
xota g2p g2n o2p o2n vcmfb ib vdd vss ota w5=320u w7=160u wc=34u lz=3u

* CMFB on the C2 net, reference vb (bias cell replica of OTA2's sinks)
xcmfb v2p v2n vcm vb vcmfb p1 p1b p2 p2b vdd vss cmfb

* d2 dump gates, crossed: Cf_n -> g2p, Cf_p -> g2n (4 pF in about 38 ns); 9.9u/30u in three
* fingers, l = 0.3u (switch sizes note, section "Sizes")
xd2ap cfan g2p d2a d2ab vdd vss tgate wn=9.9u wp=30u l=0.3u nf=3
xd2an cfap g2n d2a d2ab vdd vss tgate wn=9.9u wp=30u l=0.3u nf=3
xd2bp cfbn g2p d2b d2bb vdd vss tgate wn=9.9u wp=30u l=0.3u nf=3
xd2bn cfbp g2n d2b d2bb vdd vss tgate wn=9.9u wp=30u l=0.3u nf=3

* reset gates across C2
xrstp g2p v2n ri rib vdd vss tgate wn=1.5u wp=4.5u l=0.3u
xrstn g2n v2p ri rib vdd vss tgate wn=1.5u wp=4.5u l=0.3u

* estimated wire loads (ideal, until int2 is drawn): the summing nodes
cwg2p g2p vss 50f
cwg2n g2n vss 50f

.ends int2
