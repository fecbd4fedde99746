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

The figures below come from `bench/switches.sp` on commit 132b308:

    signoff sim signoff/emejit.toml switches --corner tt   (and ss, ff)

Part 2 of the bench runs the sampler (spice/sampler.spice) and the d1 gates with their gboost
cells from ideal phases. Part 1 then measures Ron against signal, 0.3 to 0.9 V in 50 mV steps,
from the current through a fully-on switch with 1 mV across it, with each boosted gate at the
level that its gboost reached in part 2 at that corner.

## Gate boosting

On the rising edge of its phase, gboost first precharges its output h to vdd through a PMOS for
about 0.3 ns, then a kick edge lifts h through a cap_cmim CB by vdd·CB/(CB + load). The level
therefore tracks vdd, and CB is chosen per load so that h stays below the kit's 1.65 V limit for
every terminal pair of an sg13_lv device (SG13G2 Process Specification, sections 2.1 and 2.2) at
ff, 1.32 V. While h is above vdd, the gate of the precharge PMOS is tied to h, so that device
stays off. On the falling edge an NMOS driven by the phase complement pulls h to 0. The gate
reaches its full level about 1.5 ns after the phase rises at ss; until then it sits at vdd,
which the d1 window (about 6 ns) absorbs.

The boosted line floats while its phase is high, so it follows part of the signal through the
switches' gate capacitance. This is why the track line, whose channels follow v2, uses the
lower level (CB 10u for the four gates of a bank); the d1 line's channels sit at int1's summing
node (CB 9u for two gates). The bench prints the largest voltage across any gate oxide of the
boosted switches and their gboost cells over its whole transient, with v2 swinging 0.25 V peak
on each side:

| figure | tt | ss | ff | bound |
|---|---|---|---|---|
| boost_trk_v (track line) | 1.396 | 1.304 | 1.468 |  |
| boost_d1_v (d1 line) | 1.405 | 1.311 | 1.488 |  |
| gate_oxide_max_v | 1.429 | 1.338 | 1.503 | row switch_gate_oxide, at most 1.65 |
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
| trk | 135 / 114 / 1.8 | 206 / 174 / 2.6 | 107 / 100 / 1.3 |
| out, reset | 2522 / 2370 / 2.2 | 7858 / 7787 / 4.9 | 1509 / 1439 / 1.4 |
| d1 | 119 / 76 / 2.4 | 177 / 112 / 3.6 | 86 / 68 / 1.6 |
| d2 | 369 / 338 / 2.2 | 1094 / 1094 / 4.9 | 226 / 212 / 1.4 |
| cmfb | 3789 / 3620 / 2.1 | 12471 / 11861 / 5.0 | 2250 / 2173 / 1.3 |

![Ron against signal](switch-ron.png)

## Time constants (ns, nominal capacitors)

| figure | tt | ss | ff | bound or window |
|---|---|---|---|---|
| tau_trk_ns (4 pF x Rtrk,max + 8 pF x Rsmp) | 0.62 | 0.91 | 0.51 | row switch_trk, at most 2.0 |
| tau_trk_ratio (largest / smallest over signal) | 1.61 | 2.26 | 1.21 |  |
| tau_d1_ns ((Rd1 at 0.6 V + Rsmp) x 4 pF) | 0.34 | 0.49 | 0.31 |  |
| tau_d1_max_ns (with Rd1,max) | 0.51 | 0.76 | 0.39 | row switch_d1, at most 1.6 |
| tau_d2_ns | 1.51 | 4.42 | 0.95 | row switch_d2, at most 5.0 |
| tau_out_ns ((Rout + Rsmp) x 0.44 pF) | 1.13 | 3.50 | 0.68 | 38 ns window |
| tau_rst1_ns (Rreset x 8.9 pF) | 22 | 70 | 13 | reset time |
| tau_cmfb_ns (Rcmfb x 0.5 pF) | 1.9 | 6.2 | 1.1 | 25 ns |

The d1 figures count the switches only. OTA1 settles in series with them, and the dump bench
(bench/dump.sp) shows the two together: the residue that a 6.2 ns d1 window leaves on Co.

## Sampler with ideal phases (bench part 2)

v2 is a 1 MHz sine of 0.25 V peak on each side, 40 held samples (two whole periods) are taken,
and a 0.5 pF cap_cmim load on each side is reset to vcm between holds. A sine of the tone's
frequency is fitted to the held differential output, and `held_err_mv` is the largest deviation
from it.

| figure | tt | ss | ff | bound |
|---|---|---|---|---|
| held_gain (ideal Co/(Co+CL) = 0.889) | 0.901 | 0.905 | 0.898 |  |
| held_gain_err_pct | 1.4 | 1.8 | 1.0 |  |
| held_delay_ns (tracking lag) | 0.48 | 0.77 | 0.41 |  |
| held_err_mv (of 0.45 V peak) | 0.89 | 0.79 | 0.71 | row held_linearity, at most 1.0 |
| held_cm_mv (output common-mode shift) | 1.3 | 2.3 | 0.5 |  |

The gain is about 1 % above Co/(Co+CL) because the junctions of the trk, d1 and out gates on
Co's top plate sample v2 too and share into the load.
