# emejit: design notes of the first cut

The loop values, polarity, phase table and ports that the blocks were built to. Where they
differ from the plan (the architecture and budgets document), the reason is given here.

## Loop values

Changed from the plan: k2 = 1 instead of 0.4. A second review of the plan (case 3) found that
the output gate's thermal noise on the 0.5 pF load, kT/CL per side, is not shaped by the loop
and, referred to the input through a held gain of 0.36, alone exceeds the noise row (about
160 uVrms in band at 85 C). Referred through a held gain of 0.89 it is about 65 uVrms. The
second integrator then swings about 0.5 Vppd differential at the -6 dBFS test tone (the
specification's 0.5 Vppd), about 1 Vppd at full scale.

- T = 50 ns (20 MHz). k1 = 0.4 (v1 swings about 1 Vppd differential at full scale), k2 = 1.0
  (v2 swings about 0.5 to 0.6 Vppd differential at the -6 dBFS test tone, 1.0 to 1.2 Vppd at full
  scale, around 0.6 V).
- Co = 4 pF per side per bank (cap_cmim), C_L = 0.5 pF next-stage load (bench), held gain
  k2*Co/(Co+CL) = 0.89.
- C1 = Co^2/(Co+CL)*k2/(a1*k1) = 8.9 pF per side; R1 = T/(k1*C1) = 14 kOhm (rppd) per side.
- C2 = 2 pF per side; Cf = a2*C2 = 4 pF per side per bank; R2 = T*k1/(k2*C2) = 10 kOhm (rppd).
- vcm = 0.6 V (from the bench) at every corner; bench reference current iref = 10 uA, sourced by the
  bench from vdd into the bias block's iref pin.
- Power budget at tt (limit 5 mW at 1.2 V): OTA1 with CMFB 1.3 mW, OTA2 with CMFB 2.6 mW, bias
  0.1 mW, phase generator and logic 0.4 mW.

## Polarity (fully differential)
- int1: R1 from vinp to OTA1 summing node g1p, C1 from g1p to v1n (and vinn->g1n, C1 g1n->v1p), so
  v1 = v1p - v1n = +(1/(R1*C1)) * integral(vinp - vinn).
- int2: the same with R2 from v1p to g2p, C2 from g2p to v2n: v2 = +(1/(R2*C2)) * integral(v1).
- The dumps subtract, so they cross over: the d1 switches put Co's n-side top plate (coXn) on g1p and
  coXp on g1n; the d2 switches put cfXn on g2p and cfXp on g2n.
- Output vout = voutp - voutn = +0.89 * (held v2).

## Phases (per bank X in {a, b}); every timing-critical edge derives from a rising clock edge
Bank A samples on even edges, bank B on odd ones: the logic's `bank` output is 1 in the periods in
which bank A samples, 0 when bank B samples; it toggles on each rising edge of clk. Ds = 8 to 12 ns
(about 10 ns) after the rising edge kT, from the bias current charging a small cap_cmim; tn = 0.5 to
1 ns non-overlap. For bank X sampling at t = kT + Ds:
| phase | closes (high) | opens (low) | switches |
|---|---|---|---|
| smpX | kT + Ds + tn (after the sample) | (k+2)T + Ds (its next sample) | shared bottom plate of CoX and CfX to vcm; its opening is the sampling instant; so smp is open only from the sample until out closes (about tn) |
| trkX | (k-1)T + Ds + tn | kT + Ds + ~0.3 ns, after smpX opens | top plates of CoX and CfX (two gates) on v2 |
| outX | kT + Ds + tn | (k+1)T + small delay, before d1X closes | CoX top on vout |
| d2X | as outX | as outX | CfX top into int2's summing node |
| d1X | (k+1)T + tn | (k+1)T + Ds - tn | CoX top into int1's summing node |
(Change from the plan: its smp_X closed only for tracking, which left the shared bottom
plate floating during out, d2 and d1, so no charge could move; here it is also closed during them.)
CMFB clocks: p1 while clk is high, p2 while clk is low, non-overlapping (the falling edge times only
the CMFB). Integrator reset ri while the logic's irst_n is low. Every phase comes with its complement
(suffix b: smpab, trkab, ..., p1b, p2b, rib), for transmission gates (en = NMOS gate, enb = PMOS gate).
Between (k+1)T (out of the previous bank opens) and (k+1)T + Ds + tn no bank drives vout; the bench
resets C_L to vcm from about (k+1)T + 2 ns to (k+1)T + 6 ns and reads vout just before each rising edge.

## Cells and ports (order matters)
- tgate: a b en enb vdd vss, with subcircuit parameters wn wp l nf (nf fingers of wn/nf, wp/nf).
- ota: inp inn outp outn vcmfb ibias vdd vss. outp - outn = A*(inp - inn).
- cmfb: outp outn vcm vbias vcmfb p1 p1b p2 p2b vdd vss.
- bias: iref ib1 ib2 ipg vb1 vb2 vdd vss: iref = 10 uA from the bench into an NMOS diode;
  ib1, ib2 bias currents for OTA1/OTA2 (10 uA each, sourced into the OTA's own diode); ipg = 10 uA sourced
  (flowing out of bias) into phasegen's iref pin; vb1, vb2 the CMFB reference voltages (vbias).
- phasegen: clk bank irst_n iref smpa smpab trka trkab outa outab d2a d2ab d1a d1ab smpb smpbb trkb
  trkbb outb outbb d2b d2bb d1b d1bb p1 p1b p2 p2b ri rib vdd vss. iref takes the 10 uA
  that bias sources into it.
- emejit_ctrl (logic, SystemVerilog, Yosys to sg13g2 cells): clk rst_n bank irst_n (and in
  SPICE the cells' VDD VSS: the subcircuit ports are clk rst_n bank irst_n vdd vss).
- int1 (spice/int1.spice): vinp vinn o1p o1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb
  ri rib p1 p1b p2 p2b vcm ib vb vdd vss. Holds OTA1, its CMFB, R1, C1, the d1 dump switches (tgates)
  and the reset switch across each C1. o1 is the OTA output (CMFB senses it), v1 is the C1 net; the
  level above joins them (pm1 breaks the loop there).
- int2 (spice/int2.spice): v1p v1n o2p o2n v2p v2n cfap cfan cfbp cfbn d2a d2ab d2b d2bb
  ri rib p1 p1b p2 p2b vcm ib vb vdd vss. OTA2, CMFB, R2, C2, d2 switches, reset switch.
- sampler (spice/sampler.spice): v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
  smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd vss. Both banks: Co and
  Cf per side per bank sharing one bottom-plate node and one bottom-plate switch (smp), separate top
  gates for Co and Cf (trk), output gates (out).
- emejit top (spice/emejit.spice): vinp vinn voutp voutn vcm iref clk rst_n vdd vss.

## Noise budget

Input-referred, 0.1 to 2 MHz, limit 120 uVrms at every corner. The noise bench prints each term
(the continuous part from a frozen .noise run; each sampled term from the noise left on its
capacitor, referred to the input through the loop's transfer for its injection point). Budget
of the first cut, with the second review's cases 2 to 4 held as the project's own rows:

| term | budget (uVrms) | row |
|---|---|---|
| continuous: R1, OTA1, R2 and OTA2 through int1 | 50 | (in the total) |
| int1 dump: kT/C of the d1 and smp gates with Co, OTA1 wideband noise folded (case 2) | 60 | noise_int1_dump |
| int2 dump: the same on Cf, first-order shaped | 40 | (in the total) |
| output gate on the load, unshaped (case 3) | 70 | noise_output_gate |
| Co to Cf charge after the bottom plate opens, first order (case 4) | 25 | noise_co_cf |
| next stage's reset noise on the held charge | 10 | (in the total) |
| total | 115 | noise |
