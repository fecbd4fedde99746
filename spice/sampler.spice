* sampler: emejit's two interleaved banks of bottom-plate sampling capacitors.
*
* Per bank X (a samples on even clock edges, b on odd ones) and per side s (p, n):
*   Co (4 pF) and Cf (4 pF) share one bottom-plate node bXs. One switch (smpX)
*   ties bXs to vss; its opening is the sampling instant, and since bXs sits at
*   vss the charge it injects does not depend on the signal. A single switch for
*   both capacitors makes their sampled kT/C one draw (architecture, section 1).
*   Co's top plate (port coXs) tracks v2s through its trk switch, is read onto
*   voutX through the out gate, and is dumped into int1 by int1's d1 gates.
*   Cf's top plate (port cfXs) tracks v2s through its own trk switch and is dumped
*   into int2 by int2's d2 gates. Held output: vout = Co/(Co+CL) * held v2.
*
* Phases (design notes, section "Phases"): smpX opens at the sample, trkX about 0.3 ns
* later (top plates let go after the bottom plate: bottom-plate sampling), then
* smpX closes again together with outX and d2X; the trk switches of Co and Cf of
* one bank and side are twins and see the same v2, so they inject about the
* same charge into equal capacitors, which, with bXs floating, leaves each
* capacitor's charge unchanged to first order.
*
* Switch sizes and their Ron against signal at each corner: the switch sizes note,
* from bench/switches.sp. The top-plate gates use l = 0.3u (lowest worst-case Ron per um
* at ss); a wide switch is one device in fingers of at most 10 um (nf).
*
* Ports as in the design notes, section "Cells and ports".
.subckt sampler v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
+ smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd vss

* ---------------------------------------------------------------- capacitors
* Co = 4 pF per side per bank: the int1-dump kT/C, referred to the input by
* (Co+CL)/(k2*Co), sets it (architecture, section 4). cap_cmim at 1.5 fF/um^2
* plus 40 aF/um of edge: 51.58 um square = 4.00 pF. PLUS is the MIM top plate
* (the signal side); MINUS, the Metal5 bottom plate with the larger parasitic
* to substrate, goes on the shared node that smp holds at vss.
xcoap coap bap cap_cmim w=51.58u l=51.58u m=1
xcoan coan ban cap_cmim w=51.58u l=51.58u m=1
xcobp cobp bbp cap_cmim w=51.58u l=51.58u m=1
xcobn cobn bbn cap_cmim w=51.58u l=51.58u m=1
* Cf = a2*C2 = 2 x 2 pF = 4 pF per side per bank (int2 dump); same geometry as
* Co so that the two capacitors and their trk switches are twins (matched injection).
xcfap cfap bap cap_cmim w=51.58u l=51.58u m=1
xcfan cfan ban cap_cmim w=51.58u l=51.58u m=1
xcfbp cfbp bbp cap_cmim w=51.58u l=51.58u m=1
xcfbn cfbn bbn cap_cmim w=51.58u l=51.58u m=1

* ------------------------------------------------------- bottom-plate switches
* smp: the shared bottom plates sit at vss, not vcm, so that smp is a plain NMOS with the full
* supply on its gate (at vcm a gate had about 0.5 V of drive at ss). A bottom plate that stays
* at one voltage through tracking, holding and both dumps leaves every transferred charge
* unchanged, so the loop does not see the move. smp carries the current of both capacitors
* (8 pF) while tracking and Co's during the int1 dump. vcm stays in the port list unused.
xsmpap bap vss smpa vss nswitch wn=60u l=0.13u nf=6
xsmpan ban vss smpa vss nswitch wn=60u l=0.13u nf=6
xsmpbp bbp vss smpb vss nswitch wn=60u l=0.13u nf=6
xsmpbn bbn vss smpb vss nswitch wn=60u l=0.13u nf=6

* -------------------------------------------------------- top-plate track gates
* trk: v2 = 0.6 +- 0.3 V onto 4 pF within ~38 ns. The NMOS gates are driven to about
* 1.15 x vdd by gboost (CB 12u for the four gates of a bank), which brings the worst-case Ron
* near the common mode down and flattens it against signal; the PMOS gates stay on trkXb.
* The boosted line floats, so it follows part of v2's swing through the gate capacitance;
* CB keeps it below the 1.65 V oxide limit at ff with that swing (switches bench).
* 20u/60u in six fingers, CB 12u (the same ratio to the gates' load, so the same boosted level):
* v2 ramps through the sampling instant, so the track lag (tau x slope) is part of the held value,
* and Ron's rise at mid-range made a third harmonic; at 16.5u/50u the held-value error was 1.06 mV
* at ss against the 1 mV row, 0.93 mV at this size (switches bench, 2026-12-22).
xbta trka trkab trkah vdd vss gboost cb=12u
xbtb trkb trkbb trkbh vdd vss gboost cb=12u
xtcoap v2p coap trkah trkab vdd vss tgate wn=20u wp=60u l=0.3u nf=6
xtcfap v2p cfap trkah trkab vdd vss tgate wn=20u wp=60u l=0.3u nf=6
xtcoan v2n coan trkah trkab vdd vss tgate wn=20u wp=60u l=0.3u nf=6
xtcfan v2n cfan trkah trkab vdd vss tgate wn=20u wp=60u l=0.3u nf=6
xtcobp v2p cobp trkbh trkbb vdd vss tgate wn=20u wp=60u l=0.3u nf=6
xtcfbp v2p cfbp trkbh trkbb vdd vss tgate wn=20u wp=60u l=0.3u nf=6
xtcobn v2n cobn trkbh trkbb vdd vss tgate wn=20u wp=60u l=0.3u nf=6
xtcfbn v2n cfbn trkbh trkbb vdd vss tgate wn=20u wp=60u l=0.3u nf=6

* ----------------------------------------------------------------- output gates
* out: Co onto the 0.5 pF next-stage load; the time constant is only
* (Rout + Rsmp) x Co*CL/(Co+CL) = 0.44 pF x ~2.2 kohm = 1 ns of a 38 ns window,
* so the gate is small (1.5u/4.5u): its channel charge, drawn from Co and CL
* when it closes, is an error on the held value.
xoap coap voutp outa outab vdd vss tgate wn=1.5u wp=4.5u l=0.3u
xoan coan voutn outa outab vdd vss tgate wn=1.5u wp=4.5u l=0.3u
xobp cobp voutp outb outbb vdd vss tgate wn=1.5u wp=4.5u l=0.3u
xobn cobn voutn outb outbb vdd vss tgate wn=1.5u wp=4.5u l=0.3u

* ---------------------------------------------------- estimated wire loads
* Ideal capacitors standing for the wires until the sampler is drawn: each plate runs
* about 150 um to its gates and to the integrators (0.2 fF/um), a bottom plate about 100 um.
cwcoap coap vss 30f
cwcoan coan vss 30f
cwcobp cobp vss 30f
cwcobn cobn vss 30f
cwcfap cfap vss 30f
cwcfan cfan vss 30f
cwcfbp cfbp vss 30f
cwcfbn cfbn vss 30f
cwbap bap vss 20f
cwban ban vss 20f
cwbbp bbp vss 20f
cwbbn bbn vss 20f
cwtrka trkah vss 20f
cwtrkb trkbh vss 20f

.ends sampler
