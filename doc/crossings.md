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


## Runs of 2026-12-22: dump, int1_gain, noise and the whole loop at 0 dBFS

After `make netlist layout build/layout/int1.pex.spice` and `python3 bench/variants.py crossings`
on commit 8d726bf (int1 simulated from its merged extraction), one thread a run:

    signoff sim build/crossings/crossings.toml dump --corner slow_fastpass,fast_slowpass,fast_hot_lowvdd,slow_hot
    signoff sim build/crossings/int1_crossings.toml int1_gain --corner (the same four)
    signoff sim build/crossings/crossings.toml fullscale --corner ss,ff

The noise bench stopped at the start of its settling transient at three of the four crossings
(design failures, "The noise bench stopped in its first picoseconds at three crossing
corners"). With its start mended (commit 0ca1d02) it ran at all seven corners:

    signoff sim build/crossings/crossings.toml noise --corner tt,ss,ff,slow_fastpass,fast_slowpass,fast_hot_lowvdd,slow_hot

| figure (row) | slow_fastpass | fast_slowpass | fast_hot_lowvdd | slow_hot | status |
|---|---|---|---|---|---|
| int1 dump residue, held 0.25 / 0.5 V (-2 to +2 %) | -1.13 / -0.96 | -0.04 / -0.04 | -0.48 / -0.57 | -1.39 / -1.24 | met |
| OTA1's DC gain in int1 (>= 60 dB) | 61.5 | 63.9 | **55.9** | **56.3** | missed hot at 1.08 V |
| noise (<= 120 uVrms) | 70.7 | **128.5** | 87.3 | **126.2** | missed hot with wcs passives |
| noise terms: int1 dump (<= 60) / output gate (<= 70) / Co-Cf (<= 25) | 33.0 / 49.3 / 12.7 | **61.1 / 88.8 / 31.4** | 41.9 / 60.4 / 15.6 | 55.5 / **88.7 / 31.4** | missed hot with wcs passives |
| noise .op against the settled transient (<= 10 mV) | 1.38 | 1.17 | 1.31 | 0.65 | met |

At the locked corners the same noise command gave 94.98, 102.73 and 88.37 uVrms (tt, ss, ff).

OTA1 loses its gain where the supply is low and the devices are hot. The likely cause, not
separated by a run, is that at 1.08 V and 85 C its stacked devices have the least headroom, so
their output resistance falls. The noise misses fit the cause of the ss noise rows
(signoff/pending) made larger by temperature. kT rises by 38 %
from -20 C to 85 C, and with the worst-case passives the in-band gain T/(R1 Co) falls as at ss, so
the output gate's term, which is not shaped, grows with both. Neither block was changed, and
both cases are listed in signoff/pending (crossings).

The whole loop at 0 dBFS (0.5 V peak differential, the sndr deck otherwise), with the v1 and v2
swings, differential peak to peak:

| figure | ss | ff |
|---|---|---|
| in-band SNDR (>= 58 dB at -6 dBFS) | 79.3 dB | 103.5 dB |
| full-band THD / SFDR | -45.6 / 43.1 dB | -45.3 / 45.4 dB |
| v1 swing (OTA1) | 1.00 Vppd | 1.50 Vppd |
| v2 swing (OTA2) | 0.83 Vppd | 1.41 Vppd |
| held output, peak to peak | 0.65 V | 1.03 V |
| a side's swing around vcm, and its distance from the nearer rail | v1 0.35 to 0.85 V, 0.23 V; v2 0.39 to 0.81 V, 0.27 V | v1 0.22 to 0.98 V, 0.22 V; v2 0.25 to 0.95 V, 0.25 V |
| d1 residue (worst single dump) | 2.08 % | 1.15 % |
| run time (one thread) | 895 s | 947 s |

The sides are taken as half the differential swing around vcm (the run saves the differential
voltages only). Neither OTA's output range was measured by a run of its own; against the supply
each side keeps at least 0.22 V from a rail, about the saturation voltage of two stacked output
devices. The in-band SNDR holds at full scale, and the full-band THD of -45 dB falls out of band
for this tone (harmonics of bin 7 lie above 2 MHz). A user's tone below 670 kHz would put its
third harmonic in band at that level, which the two-tone row (at -12 dBFS a tone) does not
cover. This is listed in signoff/pending (crossings).

## The switches bench at slow_fastpass, among its real neighbours

The switches bench without ideal parts (v2 driven by int2, the dumps ending on the OTAs' summing
nodes, the next stage with its own reset gate; design review G4) ran at slow_fastpass on commit
0f1f993 (`python3 bench/variants.py crossings`, then `signoff sim build/crossings/crossings.toml
switches --corner slow_fastpass`):

| figure (row) | slow_fastpass | status |
|---|---|---|
| d1 / trk / d2 time constants (<= 1.6 / 2.0 / 5.0 ns) | 0.92 / 1.08 / 4.42 | met |
| held-value error against a line in v2 (<= 1 mV) | **1.0021 mV** | missed by 2 uV |

The error is mostly a third harmonic, which follows the track gates' Ron ratio over the signal
(2.9 at slow_fastpass against 1.8 at tt). Track gates of 20u/60u with CB 12u met the row at 0.76 mV
there (0.59, 0.89 and 0.36 mV at tt, ss and ff), but were not taken in this step, because their
whole-loop runs did not finish before the step's CI; the case is listed in signoff/pending
(crossings).
