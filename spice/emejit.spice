* emejit: jitter-shaping second-order delta-sigma sampler, top level (hand-written).
* Two active-RC integrators in cascade (int1, int2), two banks of hold/feedback capacitors
* (sampler), the phase generator, the bias, and the control logic (emejit_ctrl, Yosys-mapped to
* sg13g2 standard cells). Leaf cells (ota, cmfb, tgate, phasegen, bias, emejit_ctrl) come from
* their own netlists; this file .includes the levels in between.
*
* Ports: vinp vinn   differential input, common mode vcm
*        voutp voutn held output (drives the next stage's capacitor, 0.5 pF per side)
*        vcm          common-mode reference (0.6 V, from the user)
*        iref         reference current, 10 uA sourced into this pin
*        clk rst_n    20 MHz clock; active-low reset
*        valid held_bank  output-valid strobe and the bank that holds the output (to the next stage)
*        vdd vss      1.2 V supply
*
* Loop (T = 50 ns, k1 = 0.4, k2 = 1, a1 = 1, a2 = 2; see the design notes):
*   v1 = +(1/R1C1) int(vin) - Co dumps (d1),  v2 = +(1/R2C2) int(v1) - Cf dumps (d2),
*   vout = Co/(Co+CL) * v2 held from the sampling instant kT + Ds.
* The OTA outputs (o1, o2) and the integrator C nets (v1, v2) are separate ports of int1 and int2
* (design review R9); they are joined here, where the pm benches break the loop.
.include spice/int1.spice
.include spice/int2.spice
.include spice/sampler.spice

.subckt emejit vinp vinn voutp voutn vcm iref clk rst_n valid held_bank vdd vss
* logic: bank toggle, the integrator reset after rst_n, the strobe and bank for the next stage
xctrl clk rst_n bank irst_n valid held_bank vdd vss emejit_ctrl
* bias: mirrors of the reference current for OTA1, OTA2, the phase generator, and CMFB references
xbias iref ib1 ib2 ipg vb1 vb2 vdd vss bias
* phase generator: every switch phase and its complement
xpg clk bank irst_n ipg
+ smpa smpab trka trkab outa outab d2a d2ab d1a d1ab
+ smpb smpbb trkb trkbb outb outbb d2b d2bb d1b d1bb
+ p1 p1b p2 p2b ri rib vdd vss phasegen
* first integrator (OTA1, R1, C1, the Co dump switches d1); its o1 and v1 ports joined on v1 (R9)
xint1 vinp vinn v1p v1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb
+ ri rib p1 p1b p2 p2b vcm ib1 vb1 vdd vss int1
* second integrator (OTA2, R2, C2, the Cf dump switches d2); o2 and v2 joined on v2
xint2 v1p v1n v2p v2n v2p v2n cfap cfan cfbp cfbn d2a d2ab d2b d2bb
+ ri rib p1 p1b p2 p2b vcm ib2 vb2 vdd vss int2
* both banks of Co and Cf with their bottom-plate, top-plate and output gates
xsmp v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
+ smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd vss sampler
* estimated wire loads (ideal capacitors until the blocks are drawn): every phase line crosses the
* sampler (about 300 um at 0.17 fF/um), v2 reaches the eight track gates, the Co plates run to the
* d1 gates in int1 and the Cf plates to the d2 gates in int2
cw1 smpa vss 50f
cw2 smpab vss 50f
cw3 trka vss 50f
cw4 trkab vss 50f
cw5 outa vss 50f
cw6 outab vss 50f
cw7 d2a vss 50f
cw8 d2ab vss 50f
cw9 d1a vss 50f
cw10 d1ab vss 50f
cw11 smpb vss 50f
cw12 smpbb vss 50f
cw13 trkb vss 50f
cw14 trkbb vss 50f
cw15 outb vss 50f
cw16 outbb vss 50f
cw17 d2b vss 50f
cw18 d2bb vss 50f
cw19 d1b vss 50f
cw20 d1bb vss 50f
cw21 p1 vss 50f
cw22 p1b vss 50f
cw23 p2 vss 50f
cw24 p2b vss 50f
cw25 ri vss 50f
cw26 rib vss 50f
cw27 v1p vss 30f
cw28 v1n vss 30f
cw29 v2p vss 50f
cw30 v2n vss 50f
cw31 coap vss 40f
cw32 coan vss 40f
cw33 cobp vss 40f
cw34 cobn vss 40f
cw35 cfap vss 40f
cw36 cfan vss 40f
cw37 cfbp vss 40f
cw38 cfbn vss 40f
cw39 voutp vss 20f
cw40 voutn vss 20f
.ends emejit
