# emejit: switch sizes note

Every switch in emejit is the `tgate` cell (xschem/tgate.sch: one sg13_lv_nmos with
its bulk on vss, one sg13_lv_pmos with its bulk on vdd; parameters `wn`, `wp`, `l`).
Every switch sits near the 0.6 V common mode, where a transmission gate is weakest,
and at ss (1.08 V, -20 °C) its gate drive nearly runs out (design review, finding R6).
The sizes below come from `bench/switches.sp`, part 1: Ron of each use against signal,
0.3 to 0.9 V in 50 mV steps, from the current through a fully-on gate with 1 mV across
it. Part 2 of the same bench runs the sampler (spice/sampler.spice) with ideal phases.

    cd /work/main && signoff sim signoff/emejit.toml switches --corner tt   (and ss, ff)

## Two rules for every gate

- **l = 0.3u.** The kit's reverse short-channel effect lowers |Vth| with length. For
  10 µm devices, the worst-case conductance per µm of total gate width over
  0.3 to 0.9 V is 23, 30, 29 and 27 µS/µm at ss for l = 0.2, 0.3, 0.4 and 0.5 µm, and
  86, 75, 64 and 55 µS/µm at tt. So 0.3u is best at ss, nearly best at tt, and has
  the smaller gate area of the two lengths that are best at ss.
- **No device wider than 10 µm; wide switches are several tgate instances in
  parallel.** The kit's PMOS model loses conductance per µm in a single wide device:
  at tt, 0.9 V, l = 0.3u it gives 126 µS/µm at W = 10 µm, 106 at 20 µm, 69 at 30 µm
  and 35 at 70 µm (the total conductance hardly grows beyond 20 µm). At 1 µm the
  NMOS is weaker and the PMOS stronger per µm than at 10 µm (narrow-width effect),
  so sizes are scaled from 10 µm devices.
- wp ≈ 3 × wn minimises the worst-case Ron (near 0.75 V, where the NMOS fades
  before the PMOS is fully on). Gates that sit at 0.6 V (smp) or end there (d1) are
  NMOS-heavier, because at 0.6 V a wide NMOS conducts 8 times more per µm than the
  PMOS at tt (2 times at ss).

## Sizes (per switch; a switch of n gates is n tgate instances in parallel)

| use | where | gates per switch | capacitor, window | design aim |
|---|---|---|---|---|
| smp | sampler, shared bottom plate to vcm | 6 × (wn 10u, wp 10u) | Co + Cf = 8 pF, at vcm | small against trk and d1 |
| trk | sampler, Co or Cf top on v2 | 5 × (wn 3.3u, wp 10u) | 4 pF, 38 ns | 4 pF·Rtrk + 8 pF·Rsmp ≤ 1.5 ns |
| out | sampler, Co top to vout | 1 × (wn 1.5u, wp 4.5u) | 4 pF into 0.5 pF, 38 ns | small: its closing charge lands on the held value |
| d1 | int1, Co top into int1's summing node | 5 × (wn 5u, wp 10u) | 4 pF, 8.5 ns | (Rd1 + Rsmp)·4 pF ≤ 1 ns |
| d2 | int2, Cf top into int2's summing node | 2 × (wn 3.3u, wp 10u) | 4 pF, 38 ns | (Rd2 + Rsmp)·4 pF ≤ 4 ns |
| reset | int1 and int2, across C1 (8.9 pF) and C2 (2 pF) | 1 × (wn 1.5u, wp 4.5u) | during reset only | loose |
| cmfb | switched-capacitor CMFB | 1 × (wn 1u, wp 3u) | 0.2 to 0.5 pF, 25 ns | ≤ 2.5 ns at tt |

All with l = 0.3u. Helper (a): use d1, d2, reset and cmfb as written, e.g. one d1
switch is five instances `tgate wn=5u wp=10u l=0.3u` between the same two nodes.

## Ron against signal (ohm): maximum over 0.3..0.9 V / at 0.6 V / max ÷ min

| use | tt | ss | ff |
|---|---|---|---|
| smp (at 0.6 V only) | 60 | 237 | 39 |
| trk | 221 / 203 / 2.2 | 656 / 656 / 4.9 | 136 / 127 / 1.4 |
| out, reset | 2520 / 2370 / 2.2 | 7860 / 7790 / 4.9 | 1510 / 1440 / 1.4 |
| d1 | 194 / 143 / 3.0 | 523 / 523 / 6.2 | 123 / 90 / 2.0 |
| d2 | 553 / 508 / 2.2 | 1640 / 1640 / 4.9 | 339 / 318 / 1.4 |
| cmfb | 3790 / 3620 / 2.1 | 12470 / 11860 / 5.0 | 2250 / 2170 / 1.3 |

![Ron against signal](switch-ron.png)

## Time constants (ns, nominal capacitors) against their windows

| figure | tt | ss | ff | window |
|---|---|---|---|---|
| tau_trk_ns (4 pF·Rtrk,max + 8 pF·Rsmp) | 1.37 | 4.52 | 0.86 | 38 ns; aim ≤ 1.5 |
| tau_trk_ratio (largest ÷ smallest over signal) | 1.55 | 1.86 | 1.22 | flat |
| tau_d1_ns ((Rd1 at 0.6 V + Rsmp)·4 pF) | 0.81 | 3.04 | 0.52 | 8.5 ns; aim ≤ 1 |
| tau_d1_max_ns (with Rd1,max) | 1.02 | 3.04 | 0.65 | |
| tau_d2_ns | 2.45 | 7.51 | 1.51 | 38 ns |
| tau_out_ns ((Rout + Rsmp)·0.44 pF) | 1.15 | 3.60 | 0.69 | 38 ns |
| tau_rst1_ns (Rreset·8.9 pF) | 22 | 70 | 13 | reset time |
| tau_cmfb_ns (Rcmfb·0.5 pF) | 1.9 | 6.2 | 1.1 | 25 ns |

The d1 figures count the switches only; int1's OTA settles in series with them.

## Sampler with ideal phases (bench part 2)

v2 a 1 MHz sine of 0.25 V peak per side, 40 held samples (two whole periods), a
0.5 pF cap_cmim load per side reset to vcm between holds. A sine of the tone's
frequency is fitted to the held differential output; `held_err_mv` is the largest
deviation from it (that is, from a straight line against v2 taken `held_delay_ns`
earlier).

| figure | tt | ss | ff |
|---|---|---|---|
| held_gain (ideal Co/(Co+CL) = 0.889) | 0.901 | 0.897 | 0.904 |
| held_gain_err_pct | +1.4 | +0.9 | +1.7 |
| held_delay_ns (tracking lag) | 1.24 | 3.87 | 0.73 |
| held_err_mv (of 0.45 V peak) | 0.67 | 2.86 | 0.76 |
| held_cm_mv (output common-mode shift) | 5.2 | 3.7 | 7.0 |
| held_offset_mv (differential) | 0.0 | 0.0 | 0.0 |

The gain is 1 to 2 % above Co/(Co+CL) because the junctions of the trk, d1 and out
gates on Co's top plate (some 0.05 to 0.1 pF) sample v2 too and share into the load.

## Not met at ss: gate boosting is the next step

At ss the gates still work but miss the aims:
- **d1:** 3.0 ns against an 8.5 ns window (2.8 time constants, about 6 % of the
  charge left on Co), with Ron varying 6-fold with signal, so the int1 dump is
  incomplete and non-linear. This is the one that fails its window.
- **trk:** 4.5 ns against the 1.5 ns aim; tracking still settles in the 38 ns window
  (8 time constants), but the tracking lag (3.9 ns) varies with signal and the held
  error grows to 2.9 mV.
- **d2:** 7.5 ns, 5 time constants in 38 ns (0.6 % left), marginal.
- smp (237 Ω at 0.6 V) adds to all three.

Making the gates larger buys little: the conductance per µm at 0.6 to 0.65 V is
what runs out (Vgs - Vth near zero for both devices). The plan's remedy is
gate-boosting smp, trk and d1 (and possibly d2) within the 1.65 V oxide limit.
