# Crossings of the corner ranges

The specification asks, before the corners count as closed, that each block's shortest bench run
once, outside CI, at the crossings that the ranges allow. `make crossings` writes
build/crossings/crossings.toml from signoff/emejit.toml with four more corners (bench/variants.py)
and runs the short benches there, and the whole loop at 0 dBFS at ss and ff.

| corner | process | vdd | temp | passives (res, cap) |
|---|---|---|---|---|
| slow_fastpass | ss | 1.08 V | -20 C | bcs |
| fast_slowpass | ff | 1.32 V | 85 C | wcs |
| fast_hot_lowvdd | ff | 1.08 V | 85 C | bcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |

## Runs of 2026-12-21

`signoff sim build/crossings/crossings.toml BENCH --corner slow_fastpass,fast_slowpass,fast_hot_lowvdd,slow_hot`
for BENCH in pm1, pm2, switches and phasegen, on the schematics of commit ac62eb4, one run a
bench (the whole-loop 0 dBFS runs at ss and ff were not made: each takes about 25 minutes, and the
session's cores were held by the `.ci/run`). Rows as in signoff/emejit.toml.

| figure (row) | slow_fastpass | fast_slowpass | fast_hot_lowvdd | slow_hot | status |
|---|---|---|---|---|---|
| pm_int1 (>= 60 deg) / int1 common-mode margin | 76.1 / 63.2 | 83.4 / 60.3 | 77.1 / 64.7 | 82.8 / 60.1 | met |
| pm_int2 (>= 60 deg) / int2 common-mode margin | 77.3 / 78.5 | 75.7 / 73.5 | 73.0 / 81.3 | 81.0 / 75.0 | met |
| switch d1 / trk / d2 time constants (<= 1.6 / 2.0 / 5.0 ns) | 0.85 / 1.06 / 4.42 | 0.36 / 0.49 / 0.95 | 0.58 / 0.71 / 1.44 | 0.78 / 0.95 / 2.96 | met |
| held-value error (<= 1 mV) | **1.19 mV** | 0.55 mV | 0.73 mV | 0.52 mV | missed at slow_fastpass |
| largest gate-oxide voltage (<= 1.65 V) | 1.30 V | 1.56 V | 1.25 V | 1.32 V | met |
| Ds (8 to 12 ns) | 9.12 ns | **12.74 ns** | 9.80 ns | 11.79 ns | missed at fast_slowpass |
| d1 window (>= 7 ns) | **6.27 ns** | 11.02 ns | 7.61 ns | 8.48 ns | missed at slow_fastpass |
| smallest non-overlap (>= 0.3 ns) | 0.44 ns | 0.37 ns | 0.45 ns | 0.59 ns | met |
| phase generator and logic power | 100 uW | 169 uW | 107 uW | 98 uW | met |

## What the misses say

- The Ds timer follows the passives as well as the devices: its ramp is the bias cell's current
  into a cap_cmim that is about 10 % larger at wcs and smaller at bcs, discharged from vdd, and
  its trip tracks the NMOS threshold. At the locked corners process and passives move together
  (ss with wcs, ff with bcs), which the trip stage was sized to cancel (Ds 10.43 to 10.80 ns);
  against each other they add: at fast_slowpass the largest capacitor, the lowest threshold and
  the highest vdd leave the ramp furthest to fall (Ds 12.74 ns); at slow_fastpass the smallest
  capacitor and the highest threshold give Ds 9.12 ns and, with the slow gates' delays taken out
  of it, a d1 window of 6.27 ns. The bias cell's own share of the spread was not separated.
- The held-value error at slow and cold with fast passives is 1.19 mV against 1 mV: the track
  gates are at their slowest there (ss, -20 C) and the capacitors at their smallest (bcs), where
  the gates' own charge moves a held value most; the two shares were not separated by a run. The
  other switch rows hold.
- Each miss is listed in signoff/pending (row `crossings`); the next step for the timer is a
  trip that follows the ramp capacitor as well as the devices.

## Runs of 2026-12-21 on the rebuilt Ds timer

The Ds timer was rebuilt for the misses above (design notes, section "Ds timer"): two thirds of
its ramp capacitance is now an NMOS gate, which follows the devices rather than the passives, and
its trip stage is biased where its level holds over temperature. After `make netlist` and
`python3 bench/variants.py crossings`, the phasegen bench was run once a corner on the schematics
of commit 2f416ce:

    signoff sim signoff/emejit.toml phasegen --corner tt        (and ss, ff)
    signoff sim build/crossings/crossings.toml phasegen --corner slow_fastpass
                                                      (and fast_slowpass, fast_hot_lowvdd, slow_hot)

| figure (row) | tt | ss | ff | slow_fastpass | fast_slowpass | fast_hot_lowvdd | slow_hot |
|---|---|---|---|---|---|---|---|
| Ds (8 to 12 ns) | 10.73 | 10.77 | 11.14 | 10.35 | 11.62 | 9.94 | 10.79 |
| d1 window (>= 7 ns) | 8.66 | 7.81 | 9.49 | 7.51 | 9.90 | 7.74 | 7.47 |
| smallest non-overlap (>= 0.3 ns) | 0.40 | 0.49 | 0.34 | 0.44 | 0.37 | 0.45 | 0.59 |
| glitches (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| slowest 10-90 % edge (ns) | 0.52 | 0.75 | 0.39 | 0.75 | 0.39 | 0.52 | 0.79 |
| phase generator and logic power (<= 400 uW at tt) | 139 uW | 109 uW | 177 uW | 109 uW | 178 uW | 119 uW | 110 uW |

Every phase row is met at the seven corners. The least margins are Ds at fast_slowpass (0.38 ns
below 12) and the d1 window at slow_hot (0.47 ns above 7). The ramp is longest at high vdd and
the gate delays around it longest at the slow corners, and these two set the ends. The timer alone
under the kit's mismatch models (tt, 12 seeds, run directly with ngspice) spreads its ramp and trip time by 2.7 %
(one sigma), against 2.5 % for the first cut.

The whole loop with this phase generator ran to its end without a stop at tt and at ss
(`signoff sim signoff/emejit.toml sndr --corner tt`, then `--corner ss`, commit 2f416ce; 1831 s
and 1531 s, 302 and 285 time points a clock period):

| row (limit) | tt | ss | tt, .ci/run of ac62eb4 | ss, .ci/run of ac62eb4 |
|---|---|---|---|---|
| loop_ds_min (>= 8 ns) | 10.65 ns | 10.73 ns | 10.34 ns | 10.40 ns |
| loop_ds_max (<= 12 ns) | 10.79 ns | 10.88 ns | 10.59 ns | 10.58 ns |
| loop_nonoverlap (>= 0.3 ns) | 0.48 ns | 0.63 ns | 0.48 ns | 0.62 ns |
| loop_d1_window (>= 7 ns) | 8.51 ns | 7.88 ns | 8.27 ns | 7.48 ns |
| d1_residue (<= 2 %) | 2.12 %, missed | 2.45 %, missed | 2.09 %, missed | 2.51 %, missed |
| sndr (>= 58 dB) | 83.6 dB | 96.0 dB | 79.2 dB | 85.4 dB |
| power (<= 5 mW at tt) | 4.20 mW | 3.04 mW | 4.19 mW | 3.03 mW |

The d1 residue was open before this change (signoff/pending traces it to OTA1's input error at
the end of the window), and the longer window barely moved it. The sndr figures rose by 4 and
11 dB, but they sit where the transient's own tolerances limit them (signoff/pending,
sndr-accuracy), so that rise is not read as the timer's doing.

Offset mismatch samples built from the offset bench's deck (the kit's mismatch models,
ngspice on this machine) ran their 1.81 us without a stop for seeds 12, 20, 24, 25, 26 and 27, and seed 11
stopped at the trip (design failures, "A mismatch sample still stopped at the rebuilt Ds trip").
Their draws are not those of the samples that stopped before, since the timer's devices changed.

pm1, pm2 and switches do not include the phase generator and were not rerun. The held-value error
at slow_fastpass (1.19 mV against 1 mV) stays open, and so do the whole-loop 0 dBFS runs.

