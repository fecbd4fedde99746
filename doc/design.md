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
  C2 is drawn at 2.05 pF (36.9 um square) because Cf's top plate carries its wire and the
  junctions and overlap of its trk and d2 gates (see below).
- vcm = 0.6 V (from the bench) at every corner; bench reference current iref = 10 uA, sourced by the
  bench from vdd into the bias block's iref pin.
- Power budget at tt (limit 5 mW at 1.2 V): OTA1 with CMFB 2.1 mW (its stage 2 carries twice
  the first cut's current, for the int1 dump's residue), OTA2 with CMFB 2.6 mW, bias 0.1 mW, phase
  generator and logic 0.4 mW, gate boosters 0.05 mW.

The sndr bench prints the loop's own a1 and a2 (loop_a1, loop_a2). Each is the charge that a dump
brings onto its integrator's summing nodes, read as the step it puts on the integrator's output
beyond what the resistors integrate, over the design's step for the same held sample (k1/k2 = 0.4
times v2 at the sampling instant for a1, v2 itself for a2), fitted over the 128 recorded dumps.
Each interval ends just before the dump's switch opens, and the summing node's own voltage is
taken out with its capacitance fitted from the same run, so no capacitance is typed in. What the
capacitor carries away again when its switch opens (the OTA's input error) is not counted: for
Co that is the d1 residue, and for Cf the bench prints it as d2_residue_fit_pct. Note that the
loop's normalised a1 also carries T/(R2*C2) over its design value, which follows the passives
corner.

The plate parasitics raise a2 by about 2.4 % on a 2.00 pF C2 (2.048 at tt, the sndr deck cut to
44 periods in build/, `signoff sim` at tt on commit 1d75c4e), so C2 was grown to 2.05 pF. With
it, `signoff sim signoff/emejit.toml sndr --corner C` on commit 898b157 gives:

| figure (printed, no row) | tt | ss | ff |
|---|---|---|---|
| loop_a1 (design 1) | 1.0196 | 1.0401 | 1.0320 |
| loop_a2 (design 2) | 2.0065 | 1.9470 | 2.0398 |
| d2_residue_fit_pct (printed) | 6.23 | 6.27 | 6.20 |

Both figures move by up to 2 % with the part of each dump window that the fit takes as settled
(the d1 window less 4 ns is about 3.6 ns at ss, and Cf still moves charge 20 to 30 ns after its
sample), so the ss figures are not yet a measurement of the circuit alone, and no row holds
them (signoff/pending, loop-coefficients). Cf carries away about
6 % of its held value when d2 opens, because OTA2's input error at that instant follows v2's
slope, which the loop ties to the held value.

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
| smpX | kT + Ds + tn (after the sample) | (k+2)T + Ds (its next sample) | shared bottom plate of CoX and CfX to vss; its opening is the sampling instant; so smp is open only from the sample until out closes (about tn) |
| trkX | (k-1)T + Ds + tn | kT + Ds + ~0.3 ns, after smpX opens | top plates of CoX and CfX (two gates) on v2 |
| outX | kT + Ds + tn | (k+1)T + small delay, before d1X closes | CoX top on vout |
| d2X | as outX | as outX | CfX top into int2's summing node |
| d1X | (k+1)T + tn | (k+1)T + Ds - tn | CoX top into int1's summing node |
(Change from the plan: its smp_X closed only for tracking, which left the shared bottom
plate floating during out, d2 and d1, so no charge could move; here it is also closed during them.)
CMFB clocks: p1 from kT + tn to kT + Ds - tn (the d1 window of either bank), p2 from kT + Ds + 2tn
to (k+1)T (the out window of either bank), so they switch on edges that already move the bank
phases. The first cut ran them from the falling clock edge, which cost about 56 time points a
period for the CMFB alone. The CMFB settles to the same point with the short p1, since its
equilibrium does not depend on how far Ct charges in one period. Integrator reset ri while the logic's irst_n is low. Every phase comes with its complement
(suffix b: smpab, trkab, ..., p1b, p2b, rib), for transmission gates (en = NMOS gate, enb = PMOS gate).
Between (k+1)T (out of the previous bank opens) and (k+1)T + Ds + tn no bank drives vout; the bench
resets C_L to vcm from about (k+1)T + 2 ns to (k+1)T + 6 ns and reads vout just before each rising edge.

## Cells and ports (order matters)
- tgate: a b en enb vdd vss, with subcircuit parameters wn wp l nf (nf fingers of wn/nf, wp/nf).
- gboost: in inb h vdd vss, parameter cb (width of its 5 um tall cap_cmim). h follows in, boosted to
  about 1.2 x vdd while in is high; it drives the en of the track and d1 gates (switch sizes note).
- nswitch: a b en vss, parameters wn l nf. The NMOS that ties each shared bottom plate to vss.
- ota: inp inn outp outn vcmfb ibias vdd vss. outp - outn = A*(inp - inn).
- cmfb: outp outn vcm vbias vcmfb p1 p1b p2 p2b vdd vss.
- bias: iref ib1 ib2 ipg vb1 vb2 vdd vss: iref = 10 uA from the bench into an NMOS diode;
  ib1, ib2 bias currents for OTA1/OTA2 (10 uA each, sourced into the OTA's own diode); ipg = 10 uA sourced
  (flowing out of bias) into phasegen's iref pin; vb1, vb2 the CMFB reference voltages (vbias).
- phasegen: clk bank irst_n iref smpa smpab trka trkab outa outab d2a d2ab d1a d1ab smpb smpbb trkb
  trkbb outb outbb d2b d2bb d1b d1bb p1 p1b p2 p2b ri rib vdd vss. iref takes the 10 uA
  that bias sources into it.
- emejit_ctrl (logic, SystemVerilog, Yosys to sg13g2 cells): clk rst_n bank irst_n valid held_bank
  (and in SPICE the cells' VDD VSS: the subcircuit ports are clk rst_n bank irst_n valid held_bank
  vdd vss). valid and held_bank go to the next stage (the logic's notes).
- int1 (spice/int1.spice): vinp vinn o1p o1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb
  ri rib p1 p1b p2 p2b vcm ib vb vdd vss. Holds OTA1, its CMFB, R1, C1, the d1 dump switches (tgates)
  and the reset switch across each C1. o1 is the OTA output (CMFB senses it), v1 is the C1 net; the
  level above joins them (pm1 breaks the loop there).
- int2 (spice/int2.spice): v1p v1n o2p o2n v2p v2n cfap cfan cfbp cfbn d2a d2ab d2b d2bb
  ri rib p1 p1b p2 p2b vcm ib vb vdd vss. OTA2, CMFB, R2, C2, d2 switches, reset switch.
- sampler (spice/sampler.spice): v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
  smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd vss (vcm and the smp
  complements are no longer used inside, since the bottom plates moved to vss). Both banks: Co and
  Cf per side per bank sharing one bottom-plate node and one bottom-plate switch (smp), separate top
  gates for Co and Cf (trk), output gates (out).
- emejit top (spice/emejit.spice): vinp vinn voutp voutn vcm iref clk rst_n valid held_bank vdd vss.

## OTA1 and the int1 dump

When d1 opens, Co's top plates still sit on OTA1's summing nodes, so Co keeps whatever input
error OTA1 has at that instant. While R1 integrates the input, v1 ramps at up to about 2 mV/ns,
and a Miller OTA needs an input error of that slope over its gain-bandwidth (in rad/s) to supply
the current of Cc. A least-squares fit over the 128 recorded dumps of the sndr run at ss (the
clean-clone run of ac62eb4) shows that this is nearly all of the residue:

    left on Co = -1.21 ns x (v1's slope at the end of d1) + 0.29 % x held value

with 5 uV rms left over (1.11 ns and 0.06 % at tt, 1.06 ns and 0.06 % at ff; the fit was made by
hand from each run's phases.dat and sndr.dat). The second term is
the dump's own settling, which the 7.5 ns window at ss already finishes. The first term scales
with 1/GBW: 1.21 ns is 1/(2 pi x 132 MHz), against 140 MHz read from OTA1's gain at 5 MHz in
pm1 at ss (a copy of the pm1 deck that also prints that gain). The worst single dump scales
with it, so the 2 % row needs 1.26 times the GBW at ss
(about 176 MHz) and the 1.6 % aim 1.57 times (about 220 MHz).

The budget behind the sizes, at ss:

| quantity | before | needed | built |
|---|---|---|---|
| OTA1 GBW (gain at 5 MHz x 5 MHz, pm1) | 140 MHz | 176 MHz (2 %), 220 MHz (1.6 %) | 215 MHz |
| feedback factor during d1, C1/(C1 + Co + summing node) | 0.68 | | 0.68 |
| loop crossover in the dump phase (pm1 ugf_mhz_dump) | 96 MHz | about 0.68 x GBW | 137 MHz |
| stage-2 current a side | 519 uA | output pole above twice the crossover | 692 uA |

We raised gm1 rather than cutting Cc. A smaller Cc moves the common-mode loop as well: with Cc at
0.86 pF (wc = 24u) and the stage 2 of 692 uA, the pm1 deck (copies with OTA1's line changed,
not committed) gave 200 MHz but a common-mode margin of
51.5 degrees at ss in the track phase, and a longer Rz that restored it let the track phase's
loop gain cross 0 dB again near 400 MHz (design failures, "A smaller OTA1 Miller capacitor cost
the common-mode margin"). OTA1's pair is 70u/0.5u instead of 35u/1u, the same 35 um^2 for the
offset budget, which gives about 1.55 times the gm at the same 240 uA tail. The short pair's
output conductance cost 7.7 dB of stage-1 gain, so the cross-coupled PMOS grow from 2.6u to
4.4u. Stage 2 runs at 692 uA a side (w5 = 320u, w7 = 160u, the density of the first OTA1),
which keeps the dump phase's margin near 69 degrees at ff (65 degrees with 519 uA), and Rz falls
to 590 Ohm (lz = 2u) so the track phase's loop gain stays under 0 dB above its first crossover.
OTA2 keeps the cell's defaults (35u/1u, 2.6u).

pm1 on the new OTA1 (`signoff sim signoff/emejit.toml pm1 --corner C`, commit 7dc065b):

| figure | tt | ss | ff |
|---|---|---|---|
| pm_deg, lower of track and dump (row pm_int1, at least 60) | 71.6 | 69.6 | 68.9 |
| phase margin, track and dump | 73.8, 71.6 | 69.6, 75.1 | 77.2, 68.9 |
| loop crossover in the dump phase (MHz) | 145.6 | 136.6 | 148.4 |
| common-mode margin, cm_pm_deg (no row) | 67.7 | 69.9 | 67.3 |
| dc_gain_db | 64.6 | 64.2 | 65.6 |

Before the change the same bench gave 79.3, 81.4 and 76.7 degrees, and common-mode margins of
61.5, 64.4 and 59.2 degrees.

In the whole loop (`signoff sim signoff/emejit.toml sndr --corner C`, commit 7dc065b) the worst
int1 dump leaves 1.76 % on Co at ss (2.51 % before), short of the 1.6 % aim, and the fit of
v1's slope falls from 1.21 to 0.80 ns. At tt and ff ngspice stopped inside the Ds trip (design
failures, "The whole loop stopped at the Ds trip at tt and ff with the new OTA1"). Over the
periods recorded before the stops the worst dump left 1.13 % at tt and 1.15 % at ff, against
1.76 % and 1.77 % over the same periods of the clean-clone run of ac62eb4; these two figures
are hand evaluations of the stopped runs' files with the sndr bench's own residue code, not
signoff figures.
A copy of the ff deck with the fixture's trap line left out (gear, run directly with ngspice,
not the project's deck) ran to its end: bench/sndr_post.py on its files gives a d1 residue of 1.14 %,
sndr 82.9 dB, THD -56.1 dB, SFDR 54.0 dB and 6.12 mW (94.9 dB, -59.3 dB, 58.7 dB and 5.48 mW
in the clean-clone run, with trap). The same copy at tt stopped at the Ds trip.

| figure | tt | ss | ff |
|---|---|---|---|
| d1_residue_pct (row d1_residue, at most 2 %) | stopped (1.13 over 33 periods) | 1.76 | stopped (1.15 over 22 periods) |
| slope term of the fit (ns), before and after | 1.11, 0.73 | 1.21, 0.80 | 1.06, 0.69 |
| sndr_db, thd_db, sfdr_db | stopped | 88.7, -58.8, 40.9 | stopped |
| power_mw | 4.68 over the 32 periods before the stop, from the run's data (4.19 before) | 3.37 | stopped |

The other rows that OTA1 reaches, from `signoff sim signoff/emejit.toml BENCH --corner C` on the
same commit (before the change in parentheses, from the clean-clone run of ac62eb4):

| figure | tt | ss | ff |
|---|---|---|---|
| noise_uvrms (row noise, at most 120) | 94.5 (98.6) | 102.1 (106.1) | 87.9 (92.2) |
| term_d1_uvrms (row noise_int1_dump, at most 60) | 45.8 (51.8) | 45.5 (52.1) | 43.9 (49.6) |
| dump residue_pct, residue_large_pct (rows within 2 %) | -0.02, -0.06 (-0.24, -0.22) | -0.55, -0.44 (-0.46, -0.34) | 0.14, 0.08 (-0.29, -0.30) |
| twotone sndr2_db (row twotone_sndr at ss, at least 58) | | 73.4 (71.9) | |
| pm2 pm_deg, cm_pm_deg (OTA2, unchanged cell defaults) | 74.2, 75.2 | 83.5, 75.7 | 70.8, 76.9 |

The output-gate and Co-to-Cf noise terms do not involve OTA1 and stay at 72.2 and 25.4 uVrms at
ss. The switches bench holds ideal sources in place of the summing nodes, so it does not see
OTA1 and was not run.

## Noise budget

Input-referred, 0.1 to 2 MHz, limit 120 uVrms at every corner. The noise bench prints each term:
the continuous part from a frozen .noise run, and each sampled term from the noise left across its
capacitor (top plate less its shared bottom plate), referred to the input through the loop's
transfer for its injection point. The second review's cases 2 to 4 are held as the project's own
rows, at the shares that review gave them (int1 dump 60, output gate 70, Co to Cf 25 uVrms).
Figures: `signoff sim signoff/emejit.toml noise --corner tt,ss,ff` on 2026-12-21 (the tree of
318a6ba; the noise bench does not include the phase generator, so later driver changes do not
move it):

| term | row's share | proposed share | row | tt | ss | ff |
|---|---|---|---|---|---|---|
| continuous: R1, OTA1, R2 and OTA2 through int1 | (in the total) | 50 | | 44.1 | 45.3 | 43.7 |
| int1 dump: kT/C of the d1 and smp gates with Co, OTA1's noise while Co hangs on g1 (case 2) | 60 | 60 | noise_int1_dump | 51.8 | 52.1 | 49.6 |
| int2 dump: the same on Cf, first-order shaped | (in the total) | 35 | | 19.4 | 24.4 | 15.4 |
| output gate on the load, unshaped (case 3) | 70 | 78 | noise_output_gate | 65.6 | 72.2 | 60.3 |
| Co to Cf charge after the bottom plate opens, first order (case 4) | 25 | 28 | noise_co_cf | 20.1 | 25.4 | 15.5 |
| next stage's reset noise on the held charge | (in the total) | 10 | | 5.0 | 6.3 | 3.9 |
| total | 120 | 119.6 | noise | 98.6 | 106.1 | 92.2 |

The total is met at every corner; the output gate and Co to Cf terms miss their shares at ss by
2.2 and 0.4 uVrms. The proposed column is a budget that sums to 119.6 uVrms within the limit and
that every term meets; it is not adopted, since it would raise two of the project's rows, so both
misses stay open in signoff/pending.

The output gate gets the largest share. Its noise is kT over the series capacitance of Co and the
0.5 pF load, so it is set by the load and the held gain rather than by any size of ours, and at
ss the held gain falls as R1 and Co grow with the worst-case passives (sndr bench vout_pp 0.374 V
at ss against 0.416 V at tt in the first cut). The Co to Cf term grows at ss for the same reason.

The int1 dump term is about 45 uVrms of Co's own kT/C and OTA1's wideband noise on top. The
boosted d1 gate widens the band over which Co sees the summing node (its time constant falls from
3.0 to 0.75 ns at ss), and with it and the faster OTA1 the term rose from 45 to 52 uVrms at tt.
The first cut's 80 and 105 uVrms at tt and ss counted the bottom plates' own noise, which moves both
plates together (design failures, "The noise bench counted the bottom plates' noise").

## Phase generator

The phase generator (xschem/phasegen.sch) is built from six small cells: an inverter, NAND and
NOR gates (pginv, pgnand2, pgnor2), a delay stage (pgdly), a phase driver (pgdrv) and the Ds timer
(pgtimer). Everything it does hangs on one latch, done, which is set by the timer's trip and reset
by a 0.5 ns pulse at each rising clock edge. While done is low, the Ds timer discharges its ramp
node from vdd with the reference current and trips near the NMOS threshold (section "Ds timer"
below). Once set, done precharges the ramp node again, so the falling clock edge moves only the
clock's own gates.

Two delay stages give dd (done late by tn) and ddd (a further 1.2 ns). From them:

| signal | high from | to | used for |
|---|---|---|---|
| ed | rising edge + tn | trip | d1 (with the bank latch), p1 |
| lb low | ddd | next rising edge | out, d2 (with the delayed bank latch), p2 |
| en | dd | ddd | opens the bank latch, which takes bank at the sample |
| ha, hb | the bank's sample | the other bank's sample | smp, trk, out, d2, d1 |

The bank latch is open only from dd to ddd, far from the logic's clock-to-Q, so a bank phase never
follows bank itself. ha is delayed twice (0.2 ns for trk after smp, a further 0.5 ns for the end of
the smp gap); the inverted taps of the same delay stages serve bank b.

Each delay stage is a long-channel inverter loading a cap_cmim, followed by two restoring
inverters, so its delay rests on the MIM capacitor and its rising and falling delays match. The
drivers take each phase to its switches' gates in 0.1 to 0.3 ns; the complement comes one stage
later. For the two boosted lines that order matters: gboost precharges its line only while its in
is high and its inb already low, so the complement must fall within about 0.1 ns of the phase
rising. The d1 drivers' complement stage is therefore 20u/40u (it drives four 50 um PMOS gates),
and the track drivers' true output only 1u/2u (it drives gboost's input alone), which puts the
skew at 0.07 and 0.04 ns at ss in the whole loop (design failures, "The int1 dump's gate booster
never started at ss in the whole loop"). The phasegen bench after that change (signoff sim,
2026-12-21, becb0c8's schematics): Ds 10.49, 10.43 and 10.80 ns, smallest non-overlap 0.40, 0.49
and 0.34 ns, d1 window 8.41, 7.47 and 9.16 ns, supply power with the logic 130, 100 and 168 uW,
at tt, ss and ff.

The d1 window is shortest at the slow corners, 7.5 to 7.8 ns against the plan's 8 ns. The window
is Ds less the path from the clock edge to the out gates' opening, tn before d1 and the gap from
d1's end to the sample, and these gate delays are longest at slow corners, where Ds also has the
least room below its 12 ns bound. The rows hold the window at 7 ns.

### Ds timer

While done is low, the bias cell's reference current, mirrored 1:1 (MNd and MNm, 2u/2u),
discharges the ramp node vt from vdd. The trip stage is an NMOS (MNt, 1u/1u) against a PMOS source
that carries the same reference current (MNb, MPb, MPl), so it fires where MNt sinks about 11 uA
(vt is at 0.37 V at tt when trip rises). Two inverters square the edge. Ds is then the reset path,
the ramp from vdd to the trip level, and the gate delays from the trip to the sampling edge. We
hold it within its rows at the three locked corners and at the four crossings of the corner
ranges as follows.

- The ramp capacitance is a cap_cmim of about 35 fF (Ct, 4.8 um square) beside an NMOS gate of
  about 85 fF (Cn, 2.6 um square), which stays in inversion over the whole ramp. The passives
  corner moves a cap_cmim by 10 %, and no trip level on the devices can follow that when the
  passives and the devices take opposite corners. The gate follows the devices instead (4 %,
  through the oxide), so only about a third of the ramp moves with the passives.
- MNt is biased near its zero-temperature-coefficient point, so the trip level holds from -20 to
  85 C (vt at the trip 0.41 V at ss and at slow_hot). The first cut's weak PMOS load let it fall
  from 0.59 to 0.52 V when hot, and Ds grew by 1.4 ns from ss to slow_hot.
- The trip level still follows the NMOS threshold up from vss, so the ramp has less to fall at
  slow corners. That cancels the bias cell's current, which is lowest there (10.3 uA into the
  timer at ss, 11.6 uA at tt and 12.7 uA at ff, most likely from its mirrors' channel-length
  modulation).
- The ramp is longer at high vdd, by about 20 % from 1.08 to 1.32 V. The gate delays around it
  are shortest there, so Ds keeps below 12 ns, but this sets the largest Ds (fast_slowpass).

Cd, a 1u/1u gate on det, slows det's rise, so that the step control sees the edge coming: det
takes 2.3 ns at tt and 1.9 ns at ss from 10 to 50 % of vdd, against about 1 ns in the first cut
(timer alone, run directly with ngspice). MN1 is the stronger device of that
inverter, so its threshold sits low and moves little with vdd. A mirror of 1u/0.3u devices, whose
channel-length modulation gives more current at the fast and high-vdd corners, nearly doubled the
margin at the corners, but it spread Ds by 10 % (one sigma) under mismatch (design failures, "A
short-channel reference mirror spread Ds under mismatch"), so the mirror stays at 2u/2u.

The phasegen bench at the seven corners (signoff sim on the schematics of commit 2f416ce; the
four crossings through build/crossings/crossings.toml):

| figure (row) | tt | ss | ff | slow_fastpass | fast_slowpass | fast_hot_lowvdd | slow_hot |
|---|---|---|---|---|---|---|---|
| Ds (8 to 12 ns) | 10.73 | 10.77 | 11.14 | 10.35 | 11.62 | 9.94 | 10.79 |
| d1 window (>= 7 ns) | 8.66 | 7.81 | 9.49 | 7.51 | 9.90 | 7.74 | 7.47 |
| smallest non-overlap (>= 0.3 ns) | 0.40 | 0.49 | 0.34 | 0.44 | 0.37 | 0.45 | 0.59 |
| glitches (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| slowest 10-90 % edge (ns) | 0.52 | 0.75 | 0.39 | 0.75 | 0.39 | 0.52 | 0.79 |
| phase generator and logic power (<= 400 uW at tt) | 139 uW | 109 uW | 177 uW | 109 uW | 178 uW | 119 uW | 110 uW |

Ds at tt (10.73 ns) sits where the two least margins, Ds at fast_slowpass and the d1 window at
slow_hot, are about equal. Moving every corner 0.5 ns earlier would bring tt to about 10.2 ns but
take the d1 window at slow_hot below 7 ns.

Inside the running loop (sndr bench at tt, commit 48649ab, the 128 recorded periods) Ds moves
from sample to sample between 10.45 and 10.59 ns, the d1 window is at least 8.37 ns and the
smallest non-overlap is 0.47 ns (smp closing after trk opens). The spread of Ds follows the loop's
activity, most likely through the bias cell's shared mirror gate. It acts as jitter on the
sampling edge does, and its share of the in-band error is not measured yet. The same run leaves
3.7 % of the held value on Co when d1 opens (worst dump; -2.4 % as a fit over all dumps), against
the 2 % row. With the rebuilt Ds timer (sndr bench at tt, commit 2f416ce) Ds moves between 10.65 and
10.79 ns, the d1 window is at least 8.51 ns and the smallest non-overlap is 0.48 ns.

## Accuracy of the sndr run

The sndr row's tone (bin 7 of 128) puts every harmonic out of band, and the transient has no
noise, so in a periodic steady state the circuit's in-band error would sit on no bin at all. What
the row reads is the transient's own tolerance noise, spread over every in-band bin. We ran the
sndr deck of commit 8d726bf with every tolerance ten times tighter (reltol 1e-4, abstol 1e-13,
vntol 1e-7, chgtol 1e-15; `python3 bench/variants.py accuracy`, then `signoff sim
build/accuracy/accuracy.toml sndr --corner tt,ss`, 2026-12-22, one thread a run):

| figure | tt, project's tolerances | tt, tenfold tighter | ss, project's tolerances | ss, tenfold tighter |
|---|---|---|---|---|
| in-band SNDR | 93.7 dB | 130.9 dB | 80.5 dB | 101.5 dB |
| full-band THD | -63.1 dB | -63.0 dB | -55.9 dB | -58.0 dB |
| power | 4.66 mW | 4.66 mW | 3.35 mW | 3.35 mW |
| d1 residue | 1.35 % | 1.35 % | 2.09 % | 2.08 % |
| time points a period | 392 to 428 | 1125 | 392 to 428 | 1108 |
| run time, one thread | 1467 s | 3310 s | 1412 s | 3346 s |

The project's-tolerance columns are the clean-clone `.ci/run` of 8a238c3, the same circuit. Power,
swings, timing, the d1 residue and the full-band THD move by under 1 % or 2 dB, so they are the
circuit's. The in-band SNDR moves by 37 and 21 dB, so it is still the simulator's at every
tolerance tried, and the circuit's own in-band error lies below 130 dB at tt. The tighter run
costs 2.3 times the time points and more than twice the CPU, which the CI budget cannot carry.
The sndr row holds with more than 20 dB of margin whatever the floor is. The model's agreement
row (model_sndr_error) cannot be judged on this figure, and the two-tone row, whose in-band
products are the circuit's own distortion, is the steadier measure of linearity.

## The real-number model

model/emejit_model.sv solves the two integrators between switching events, with each OTA's
finite DC gain as a leak, and moves each dump's charge with the closed-loop time constant of its
OTA. Every event is scheduled from the rising edge it derives from in the circuit: the sample at
Ds, the Cf dump and the output window after it, and the int1 dump of that sample in the d1 window
after the next rising edge. The int1 dump leaves r0 + r2 v^2 of its charge on Co, fitted through
the dump bench's two held values, so the transfer is odd in the held voltage. The outputs clip at
vdd - 0.3 V differential peak, so that a side swings at most 0.15 V less than half the supply.
bench/model_bench.py runs, at every corner and through signoff's header and netlist:

| parameter | block run |
|---|---|
| R1, C1, R2, C2, Co, Cf, CL | replicas of each device's geometry, read from its netlist |
| OTA1 and OTA2 DC gain | pm1 and pm2, dc_gain_db in the track phase |
| dump time constants | pm1 and pm2, 1 / (2 pi ugf) of the dump phase's loop |
| Ds, the d1 window and its start, the d2 start | phasegen with the bias cell |
| int1 dump residue at 0.25 and 0.5 V held | dump, with this corner's d1 window |
| hold pedestal (gain error and offset of the held value, and its cubic term in v2) | switches |

The held output is vout = Co y/(Co+CL) + offset + g y + k3 y^3 + k5 y^5 for a sample y of v2,
and Co's charge after the output window, Co vout, is what the int1 dump carries. k3 and k5 are the
switches bench's held_cubic and held_quintic: the odd terms of the held output in v2, fitted
beside a line in v2 and in v1 (the track lag). The model puts them where Co's charge sharing with
the load would put them, on the output and on the int1 feedback but not on Cf, taking them for the
load's gate junctions, whose capacitance depends on the held voltage; no run has yet separated
that share from the track gates' (wider gates lowered the held-value error at every corner).

### The model's two-tone figure

Before k3, the model read 97.4 dB in band with two tones at tt against the transistors' 72.7 dB
(`signoff sim signoff/emejit.toml twotone --corner tt` with the wider track gates, 2026-12-22),
whose in-band error sits on the third-order products (bin 9 at -70.6 dBc, bin 3 at -77.9 dBc,
every other in-band bin below -95 dBc), so it is the circuit's own distortion. What was checked
(2026-12-22, on the waveforms of the sndr run at tt and on the int1_gain deck):

- The int1 dump: Co's voltage when d1 opens is -0.006 times the input voltage, within 2.3 uV rms
  over 124 dumps; its cubic part in the held value is below that.
- The int2 dump: int2's summing node when d2 opens (what Cf keeps) is 0.059 times v1 plus 0.003
  times the held value, within 3.4 uV rms.
- OTA1's static gain falls by 3 % at 0.3 V of output (a DC sweep of the int1_gain deck with its
  common-mode feedback held): -99 dB referred to the input.
- The sampler's held output in the switches bench at tt: 0.8816 v2 + 0.0121 v2^3 (V), within
  0.14 mV rms.

With a cubic alone from the model bench's own tt block runs (0.0121), the model read 79.9 dB,
with the products at -77.5 dBc in bin 9 and -86.1 dBc in bin 3: the same shape (bin 9 above bin 3
by 8.6 dB, against 7.3 dB on the transistors), but 7 dB short of them. The same cubic put on the
sample itself (Co and Cf) gave 89.9 dB, so the output side is the right place for it. A
junction's capacitance is no polynomial, and one cubic over the switches bench's 0.5 V peak
misses its curvature at the loop's 0.23 V: fitted with a fifth-order term as well, the bench gives
k3 = 0.0266 and k5 = -0.0448 (its residual falls from 0.143 to 0.127 mV rms), twice the
third-order error at 0.23 V, and the model reads 74.3 dB (bins 9 and 3 at -71.9 and -80.6 dBc,
full-band THD -64.3 dB against the transistors' -62.6 dB), 1.5 dB from the transistors.
These are development runs of the model on the block runs of the model bench at tt on commit
629edb8's circuit; the row's figure is the `.ci/run`'s (README).

The model testbench (bench/model_tb.sv) draws one Gaussian value for every rising and every
falling edge from a fixed seed, in edge order, whatever the mode, so that the runs with and
without jitter share every other draw. The plain sampler takes the input at the same jittered
rising edges. A tt run checked the model against the design review's own event-driven
calculation (J1: 2.1 dB with every edge, 6.8 dB with the sampling edges alone): the model bench
gives 1.98 and 6.69 dB.
