# emejit: switch sizes note

Every top-plate switch in emejit is the `tgate` cell (xschem/tgate.sch: one sg13_lv_nmos with its
bulk on vss, one sg13_lv_pmos with its bulk on vdd; parameters `wn`, `wp`, `l`, `nf`). These
switches sit near the 0.6 V common mode, where a transmission gate is weakest, and at ss (1.08 V,
-20 °C) both of its devices are close to threshold there (design review, findings R6 and F6). Two
measures give them the drive they need:

- The shared bottom plates of Co and Cf sit at vss instead of vcm. Their switch (smp) is then a
  plain NMOS, the `nswitch` cell, with the full supply on its gate and a source at 0 V. A bottom
  plate that stays at one voltage through tracking, holding and both dumps leaves every charge
  that the loop transfers unchanged, so nothing else moves. The integrators' inputs and outputs
  stay at vcm.
- The NMOS gates of the track (trk) and int1 dump (d1) switches are boosted to about 1.15 × vdd
  (1.11 at ff, 1.21 at ss) by the `gboost` cell. Their PMOS gates stay on the phase complements.

The figures below come from `bench/switches.sp` on commit 0f1f993 (the same bench and sampler
as the commit that brought this text), with bench/switches_post.py picking every worst case:

    signoff sim signoff/emejit.toml switches --corner tt,ss,ff -j 2 --out build/runs/sw
    python3 bench/variants.py crossings
    signoff sim build/crossings/crossings.toml switches --corner slow_fastpass --out build/runs/sw_sfp

Part 2 of the bench runs the sampler (spice/sampler.spice) among its real neighbours, from ideal
phases: v2 is int2's output (OTA2, its CMFB, R2 and C2, spice/int2.spice), whose input is a
source through 200 ohm; the d2 gates (in int2) dump Cf into OTA2's summing nodes and the d1 gates
with their gboost cells (in the extracted int1) dump Co into OTA1's; the load is the next stage
(bench/nextstage.spice), reset by its own gates (rh a pulse to 1.5 V, rlb its PMOS complement).
No ideal switch and no ideal summing node is left. Part 1 then measures Ron against signal, 0.3
to 0.9 V in 50 mV steps, from the current through a fully-on switch with 1 mV across it, with
each boosted gate at the level that its gboost reached in part 2 at that corner.

## Gate boosting

On the rising edge of its phase, gboost first precharges its output h to vdd through a PMOS for
about 0.3 ns, then a kick edge lifts h through a cap_cmim CB by vdd·CB/(CB + load). The level
therefore tracks vdd, and CB is chosen per load so that h stays below the kit's 1.65 V limit for
every terminal pair of an sg13_lv device (SG13G2 Process Specification, sections 2.1 and 2.2) at
ff, 1.32 V. With slow devices at 1.32 V and -20 C the first boosts after a fast supply ramp exceed
it. While h is above vdd, the gate of the precharge PMOS is tied to h, so that device
stays off. On the falling edge an NMOS driven by the phase complement pulls h to 0. The gate
reaches its full level about 1.5 ns after the phase rises at ss; until then it sits at vdd,
which the d1 window (about 6 ns) absorbs.

The boosted line floats while its phase is high, so it follows part of the signal through the
switches' gate capacitance. This is why the track line, whose channels follow v2, uses the
lower level (CB 10u for the four gates of a bank); the d1 line's channels sit at int1's summing
node (CB 9u for two gates). The bench prints the largest voltage across any gate oxide of the
boosted switches and their gboost cells over its transient after the first 100 ns (the supply
ramps over the first 20 ns), with v2 swinging 0.25 V peak on each side (the row moves to the
whole-loop sndr run):

| figure | tt | ss | ff | bound |
|---|---|---|---|---|
| boost_trk_v (track line) | 1.390 | 1.295 | 1.469 |  |
| boost_d1_v (d1 line) | 1.378 | 1.291 | 1.471 |  |
| gate_oxide_max_v | 1.499 | 1.531 | 1.556 | row switch_gate_oxide, at most 1.65 |
| ron_smp_ohm (nswitch at 0 V) | 9.9 | 11.4 | 10.4 |  |

The noise bench reads the track line's first kick in its start-up transient, before v2's common
mode has settled: 1.30, 1.23 and 1.56 V at tt, ss and ff (132b308). At power-up the whole circuit moves
v2's common mode far from vcm, and without a clamp the floating line followed it to 1.70 V at tt
(the sndr deck cut to 400 ns with the boosted lines saved, run directly with ngspice on ee20d3e). A clamp
PMOS from h to vdd, with its gate on vdd, now conducts once h is about |Vtp| above vdd: the same
run on 132b308 peaks at 1.57 V at tt and 1.59 V at ff. In steady operation of the whole circuit at
ff, with v2 swinging 0.76 Vppd, the track line sat at 1.54 V (the full sndr deck, ee20d3e).

The PMOS bulks inside gboost sit on vdd, so a boosted h forward-biases the drains of two of its
PMOS by at most 0.2 V, which passes picoamperes.

## Rules for every gate

- **l = 0.3u for the tgates.** The kit's reverse short-channel effect lowers |Vth| with length.
  For 10 µm devices, the worst-case conductance per µm of total gate width over 0.3 to 0.9 V
  (unboosted) is 23, 30, 29 and 27 µS/µm at ss for l = 0.2, 0.3, 0.4 and 0.5 µm, and 86, 75, 64
  and 55 µS/µm at tt. The bottom-plate NMOS, with its full gate drive, uses the minimum 0.13u.
- **No finger wider than 10 µm.** The kit's PMOS model loses conductance per µm in a single wide
  device: at tt, 0.9 V, l = 0.3u it gives 126 µS/µm at W = 10 µm, 106 at 20 µm, 69 at 30 µm and
  35 at 70 µm. Wide switches are one device in fingers of at most 10 µm (`nf`).
- wp ≈ 3 × wn minimises the worst-case Ron of an unboosted gate (near 0.75 V, where the NMOS
  fades before the PMOS is fully on).

## Sizes

| use | where | cell, size | gate drive | capacitor, window |
|---|---|---|---|---|
| smp | sampler, shared bottom plate to vss | nswitch 60u, l 0.13u, 6 fingers | smpX, vdd | Co + Cf = 8 pF |
| trk | sampler, Co or Cf top on v2 | tgate 16.5u/50u, 5 fingers | NMOS boosted (CB 10u) | 4 pF, 38 ns |
| out | sampler, Co top to vout | tgate 1.5u/4.5u | outX | 4 pF into 0.5 pF, 38 ns |
| d1 | int1, Co top into int1's summing node | tgate 25u/50u, 5 fingers | NMOS boosted (CB 9u) | 4 pF, about 6.2 ns |
| d2 | int2, Cf top into int2's summing node | tgate 9.9u/30u, 3 fingers | d2X | 4 pF, 38 ns |
| reset | int1 and int2, across C1 (8.9 pF) and C2 (2 pF) | tgate 1.5u/4.5u | ri | during reset only |
| cmfb | switched-capacitor CMFB | tgate 1u/3u | p1, p2 | 0.2 to 0.5 pF, 25 ns |

The out gate stays small and unboosted, because its closing charge lands on the held value and
its time constant is a few percent of its window. The d2 gates have a 38 ns window, so they are
widened (from two fingers to three) rather than boosted.

## Ron against signal (ohm): maximum over 0.3 to 0.9 V / at 0.6 V / maximum over minimum

| use | tt | ss | ff |
|---|---|---|---|
| trk | 136 / 116 / 1.8 | 212 / 181 / 2.7 | 106 / 100 / 1.3 |
| out, reset | 2518 / 2366 / 2.2 | 7824 / 7751 / 4.9 | 1507 / 1438 / 1.4 |
| d1 | 127 / 81 / 2.5 | 189 / 123 / 3.7 | 89 / 70 / 1.6 |
| d2 | 369 / 338 / 2.2 | 1093 / 1093 / 4.9 | 226 / 212 / 1.4 |
| cmfb | 3779 / 3612 / 2.1 | 12386 / 11777 / 5.0 | 2246 / 2170 / 1.3 |

![Ron against signal](switch-ron.png)

## Time constants (ns, nominal capacitors)

| figure | tt | ss | ff | bound or window |
|---|---|---|---|---|
| tau_trk_ns (4 pF x Rtrk,max + 8 pF x Rsmp) | 0.62 | 0.94 | 0.51 | row switch_trk, at most 2.0 |
| tau_trk_ratio (largest / smallest over signal) | 1.62 | 2.29 | 1.21 |  |
| tau_d1_ns ((Rd1 at 0.6 V + Rsmp) x 4 pF) | 0.36 | 0.54 | 0.32 |  |
| tau_d1_max_ns (with Rd1,max) | 0.55 | 0.80 | 0.40 | row switch_d1, at most 1.6 |
| tau_d2_ns | 1.51 | 4.42 | 0.95 | row switch_d2, at most 5.0 |
| tau_out_ns ((Rout + Rsmp) x 0.44 pF) | 1.12 | 3.48 | 0.67 | 38 ns window |
| tau_rst1_ns (Rreset x 8.9 pF) | 22 | 70 | 13 | reset time |
| tau_cmfb_ns (Rcmfb x 0.5 pF) | 1.9 | 6.2 | 1.1 | 25 ns |

(d1 Ron is at the level its gboost reaches in part 2, now on the extracted int1's d1 line: 1.38 V
at tt against 1.41 V on the first bench's bare gates, hence the slightly higher d1 figures.)

The d1 figures count the switches only. OTA1 settles in series with them, and the dump bench
(bench/dump.sp) shows the two together: the residue that a 6.2 ns d1 window leaves on Co.

## Sampler among its neighbours, ideal phases (bench part 2)

int2's input is a 1 MHz sine that grows over 1 us (a raised cosine) after the CMFBs' first
microsecond, scaled at each corner with (R2 + 200 ohm) C2 (read from an R2 replica and C2 in the
deck) so that v2 at the sampling instants is 0.25 V peak on each side at every corner; int1's input
is a sine of about the held output's size, so that int1 integrates their difference as in the loop
and stays within its loop swing. 40 held samples (edges 60 to 99, two whole periods) are read just
before each rising edge, and v2 and int2's input at each sampling instant (10.05 ns after the edge).

Because v2 is now int2's output, it is not an exact sine (v2_err_mv, OTA2's and int2's own
distortion, is 0.5 to 1.4 mV), and the sine fit of the first bench would count it as the
sampler's. held_err_mv (row held_linearity) is therefore the largest deviation of the held samples
from a straight line in v2 at their sampling instants, fitted together with int2's input there
(which sets v2's slope, and so the linear part of the tracking lag) and a constant.
held_sine_err_mv, the first bench's measure, is printed beside it. int2's dump loop on its own has
its pole at z = 1 - a2, just outside -1 with the top plates' parasitics (in the loop int1 moves
it inside); held_alt_mv, the bank-alternating part of the held deviation, shows that the
Nyquist-rate error it could grow stays below 0.02 mV over the run.

| figure | tt | ss | ff | slow_fastpass | bound |
|---|---|---|---|---|---|
| v2_amp_v (differential peak at the samples) | 0.500 | 0.509 | 0.496 | 0.506 |  |
| held_gain (ideal Co/(Co+CL) = 0.889) | 0.878 | 0.866 | 0.884 | 0.871 |  |
| held_gain_err_pct | -1.25 | -2.58 | -0.54 | -1.98 |  |
| held_err_mv (from the line in v2) | 0.63 | 0.99 | 0.37 | 1.00 | row held_linearity, at most 1.0 |
| held_sine_err_mv (from a fitted sine) | 0.76 | 0.86 | 0.64 | 1.17 |  |
| v2_err_mv (v2 from a fitted sine) | 0.74 | 1.20 | 0.68 | 1.20 |  |
| held_alt_mv | 0.003 | 0.008 | -0.008 | -0.003 |  |
| held_cm_mv (output common-mode shift) | -0.4 | -22.2 | +7.7 | -21.7 |  |
| run_seconds | 292 | 293 | 286 | 278 |  |

(slow_fastpass from `signoff sim build/crossings/crossings.toml switches --corner slow_fastpass`;
held_err_mv there is 1.0021 mV, so the row misses by 2 uV.)

The gain now falls a little below Co/(Co+CL): v2 ramps through the sampling instant (int2
integrates its input right through it), so the track lag takes tau x slope off each sample, in
phase with v2 here, and the next stage's reset gates add their junctions to CL. The residual is
mostly a third harmonic (0.37, 0.76, 0.19 and 0.88 mV at tt, ss, ff and slow_fastpass): the lag
varies with signal because the track gates' Ron is largest at mid-range, and the harmonic follows
the track gates' Ron ratio (1.8, 2.7, 1.3 and 2.9). A wider track gate (20u/60u in six fingers,
CB 12u for the same boosted level; commits 92d87cc and 3c798e2) gave held_err_mv 0.59, 0.89, 0.36
and 0.76 mV at tt, ss, ff and slow_fastpass, with pm_int2 69.7 degrees at ff (71.2 here), but the
noise bench's settling transient then stopped in its first picoseconds at ff (timestep too small),
so the sampler stayed as it was then.

The wider track gate is now in the sampler (2026-12-22). On today's benches the noise bench ran
at ff and ss with it (the noise figures as before: 72.1 uVrms for the output gate at ss), and
`signoff sim signoff/emejit.toml switches` gave held_err_mv 0.49, 0.93 and 0.48 mV at tt, ss and
ff; the sndr bench at tt, ss and ff met every row it judges (gate oxide 1.551, 1.489 and 1.608 V,
d1 residue 1.35, 2.17 and 1.15 %), pm2 gave 69.5 degrees at ff, and the phasegen bench, with the
larger gate loads on trk and trkb, 0.30 ns of non-overlap at ff (0.41 ns in the running loop).
The figure moves by 0.1 to 0.2 mV between runs whose circuits differ by nothing that should move
it (0.64 and 0.44 mV at tt for two versions of the deck that set the same source amplitude in two
ways), which is the transient's own accuracy at the project's tolerances.

The held common mode moves by about 20 mV at ss and slow_fastpass (-0.3 mV at tt; with the first
bench's ideal reset switch it was 1.3 to 2.3 mV): most likely the next stage's reset gates (an
NMOS on a fixed 1.5 V beside a PMOS) leaving their injection on the load, the same on both sides;
not separated from the out gate's in this bench.
