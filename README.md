# emejit

emejit is a jitter-shaping front-end sampler for the baseband of a software-defined radio
receiver, on IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim capacitors). It is a fully
differential second-order delta-sigma sampler with switched-capacitor feedback: the input is
integrated in continuous time by two active-RC integrators, the second integrator's output is
sampled on two interleaved banks of capacitors whose held charge is both the output and the
feedback (a1 = 1 into the first integrator one period later, a2 = 2 into the second), so the
clock-jitter error is shaped by (1 - z^-1)^2 with no quantizer and no DAC. It runs at 20 MS/s with
an oversampling ratio of 5 (2 MHz band) and a full scale of 1 V peak-to-peak differential; its
output is the held voltage on the next stage's 0.5 pF capacitor.

## Block diagram

    vin ──R1──┬─[OTA1]──v1──R2──┬─[OTA2]──v2──┬─ bank A: Co_A, Cf_A ──┐
              │  C1 (int1)       │  C2 (int2)   └─ bank B: Co_B, Cf_B ──┼──> vout (C_L, next stage)
              │                  │                                    │
       int1 VG <── Co dump d1 (a1 = 1, one period after its sample) ──┘
                         int2 VG <── Cf dump d2 (a2 = 2, right after its sample)

    clk, rst_n ──> emejit_ctrl (bank toggle, integrator reset; sg13g2 cells)
                   └─> phasegen (small gate cells; Ds from iref discharging a cap_cmim
                                 and an NMOS gate;
                                 smp, trk, out, d2, d1 and the CMFB clocks)
    iref ──> bias (OTA, CMFB and phase-generator currents)

The track and int1-dump gates are CMOS transmission gates whose NMOS gate is boosted to about
1.15 to 1.2 times vdd by a gboost cell (a cap_cmim kicked from the phase, clamped to vdd), and the
shared bottom plates of Co and Cf are switched to vss by an NMOS (nswitch), so every switch keeps
its drive at 1.08 V and -20 C within the 1.65 V oxide limit.

## Results

Every figure below is printed by the `signoff run` of `.ci/run` on a clean clone of commit
ac62eb4 (2026-12-21, empty HOME; every bench at every corner its row names), unless the row
says otherwise. All come from the schematics: the first integrator is drawn and signed off alone
(below), but the whole loop still simulates its schematic (signoff/pending, int1-extracted). A
row marked open is in `signoff/pending` with its reason. Figures at a corner that a row does not
judge are in parentheses.

| row (limit) | tt | ss | ff | bench | status |
|---|---|---|---|---|---|
| sndr: in-band SNDR (>= 58 dB, every corner, extracted int1) | 79.2 dB | 85.4 dB | 94.9 dB | sndr | met on the schematic; extracted int1 open |
| sndr_typical (>= 58 dB at tt) and stretch (62 dB at tt) | 79.2 dB | | | sndr | met on the schematic |
| power (<= 5 mW at tt) | 4.19 mW | (3.03 mW) | (5.48 mW) | sndr | met |
| full-band THD / SFDR (printed) | -54.6 / 49.1 dB | -58.1 / 41.7 dB | -59.3 / 58.7 dB | sndr | no row |
| twotone_sndr: two tones in band, IM3 in band (>= 58 dB, project's own) | | 71.9 dB (IM3 -72.5 dBc) | | twotone | met at ss; tt and ff open (twotone-corners) |
| v1 / v2 swing, differential pp at -6 dBFS | 0.68 / 0.57 V | 0.54 / 0.44 V | 0.81 / 0.73 V | sndr | |
| noise: input-referred, 0.1 to 2 MHz (<= 120 uVrms) | 98.6 uVrms | 106.1 uVrms | 92.2 uVrms | noise | met |
| noise terms (project's own): int1 dump <= 60 / output gate <= 70 / Co-Cf <= 25 uVrms | 51.8 / 65.6 / 20.1 | 52.1 / 72.2 / 25.4 | 49.6 / 60.3 / 15.5 | noise | output gate and Co-Cf open at ss |
| pm_int1: OTA1 phase margin in its loop (>= 60 deg, extracted) | 79.3 deg | 81.4 deg | 76.7 deg | pm1 | met on the schematic |
| pm_int2: OTA2 phase margin in its loop (>= 60 deg) | 74.2 deg | 83.5 deg | 70.8 deg | pm2 | met |
| common-mode loop margin, int1 / int2 (printed) | 61.5 / 75.2 deg | 64.4 / 75.7 deg | 59.2 / 76.9 deg | pm1, pm2 | no row; cm-margin-ff open |
| offset: mean -+ 3 sigma of 30 mismatch samples (within -15 to +15 mV, tt) | 28 samples run: mean 0.10 mV, sigma 2.50 mV, -7.41 to +7.60 mV; samples 12 and 25 stop in ngspice | | | offset | open: a sample that stops fails the row |
| offset_settled: drift of the held output over its averaging window (<= 0.5 mV) | at most 0.18 mV over the 28 that run | | | offset | open (the same two samples) |
| d1_residue: worst single int1 dump, left on Co (<= 2 %, project's own) | 2.09 % | 2.51 % | 1.78 % | sndr | open at tt and ss |
| dump residue, int1 alone, held value small / large (within -2 to +2 %) | -0.24 / -0.22 % | -0.46 / -0.34 % | -0.29 / -0.30 % | dump | met |
| Ds in the loop (8 to 12 ns), smallest non-overlap (>= 0.3 ns), d1 window (>= 7 ns) | 10.34 to 10.59 / 0.48 / 8.27 ns | 10.40 to 10.58 / 0.62 / 7.48 ns | 10.79 to 10.87 / 0.41 / 9.11 ns | sndr | met |
| phasegen bench: Ds / non-overlap / d1 window / power with the logic | 10.49 / 0.40 / 8.41 ns / 130 uW | 10.43 / 0.49 / 7.47 ns / 100 uW | 10.80 / 0.34 / 9.16 ns / 168 uW | phasegen | met (400 uW at tt) |
| switch time constants d1 / trk / d2 (<= 1.6 / 2.0 / 5.0 ns) | 0.51 / 0.62 / 1.51 ns | 0.76 / 0.91 / 4.42 ns | 0.39 / 0.51 / 0.95 ns | switches | met |
| held-value error (<= 1 mV), largest gate-oxide voltage (<= 1.65 V) | 0.89 mV, 1.43 V | 0.79 mV, 1.34 V | 0.71 mV, 1.50 V | switches | met |
| jitter_advantage (>= 12 dB), model_sndr_error (<= 2 dB) | not built | | | model | open |
| logic rows (bench, reset, setup and hold slack, route) | not built | | | ctrl_bench, ctrl_flow | open |

int1 alone (`signoff run signoff/int1.toml` in the same `.ci/run`): SIGNOFF PASS, DRC 0 errors with
the kit's rules, LVS match, capacitance-only extraction, area 112,730 um^2, OTA1's open-loop gain
65.7, 64.6 and 65.9 dB at tt, ss and ff (bench int1_gain). The layout is drawn by layout/int1.tcl (doc/int1-layout.md):

![int1 layout](doc/int1-layout.png)

How the figures came about, and what is not yet shown:

- The whole-loop decks integrate with method = trap. ngspice still stops now and then inside
  the Ds timer's trip, where a Newton iterate turns to NaN (design failures, "The whole loop
  stopped at the Ds trip"): in this run, offset samples 12 and 25 of 30, so the offset rows are
  not judged; the figures of the 28 that ran come from their post scripts.
- The sndr figure at tt is close to what the transient's tolerances resolve (R4, F3): the
  tighter-tolerance rerun (`make accuracy`) has not finished on this circuit (sndr-accuracy).
  The crossing corners (`make crossings`, doc/crossings.md) were run for the short benches:
  Ds 12.74 ns at fast devices with slow passives, a 6.27 ns d1 window and a 1.19 mV held-value
  error at slow devices with fast passives miss their rows there (listed); the whole loop at
  0 dBFS was not run.
- The gate boosters of the d1 and track lines now start at ss in the whole loop: before the
  drivers were resized, the sndr deck at ss (run by hand) gave THD -28 dB and a 27.7 % dump
  residue (design failures,
  "The int1 dump's gate booster never started at ss in the whole loop").
- Run times in that `.ci/run` (`run_seconds`, one thread a run; the machine also ran the
  crossing benches and a tighter-tolerance sndr deck during part of it): sndr 1767, 1599 and
  1797 s at tt, ss and ff, the two-tone run 1251 s, an offset sample 323 to 418 s, 285 to 315
  time points a clock period; signoff's spec check 3429 s; the whole `.ci/run` 3618 s of wall
  time and 294.6 CPU-minutes, against the 20 minutes and about 160 CPU-minutes of its budget
  (ci-time, open).

![held output spectrum at tt](doc/sndr-spectrum.png)
![switch Ron against signal](doc/switch-ron.png)

The plots are drawn by `make plots` (doc/plots.py) from the run folders of that `.ci/run` (clean
clone of ac62eb4).

## Set-up

The tools are those of this machine kind (ngspice 45, xschem, Yosys, Magic, Netgen, KLayout, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`); `.ci/run` installs the Python packages
(`requirements.txt`).

    make sim CORNER=tt      # the main job: the sndr bench (sndr, power, THD, SFDR, swings, timing) at a corner
    make test               # the tests: pytest, then signoff run on signoff/int1.toml and signoff/emejit.toml

The project needs the sign-off command `signoff`: only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that fails is listed, with its reason, in `signoff/pending`,
which `make test` prints after the run.

Other commands of the specification: `make netlist`, `make mc` (the offset bench over 30 mismatch
samples), `make layout` (int1 drawn by Magic into build/layout/int1.gds, about 5 s), then
`make drc lvs pex` (int1's checks through signoff/int1.toml, under a minute each). Outside CI:
`make accuracy CORNER=tt` (the sndr bench at the project's tolerances and ten times tighter) and
`make crossings` (the blocks' short benches at the crossing corners, the whole loop at 0 dBFS at ss
and ff; its short benches' figures are in doc/crossings.md). `make model sjnr datasheet` are not built
yet: each stops with a line naming its row in `signoff/pending`.

## Files

`xschem/` leaf cells (ota, cmfb, tgate, gboost, nswitch, bias, and the phase generator with its
gate cells pginv, pgnand2, pgnor2, pgdly, pgdrv and the Ds timer pgtimer), `spice/` the levels
above them (int1, int2, sampler, emejit), `layout/` the Magic script that draws int1, `rtl/` the
logic, `bench/` the ngspice benches and their numpy post scripts, `model/` the measurement code
(and the loop model used to refer sampled noise), `signoff/` the sign-off configurations (emejit,
and int1 alone as drawn), `tests/` pytest for the measurement code and `tests/faults/` the planted
faults, `doc/` the design notes, the review table (`doc/design_review.rst`), the design failures
met, the switch sizes, the int1 layout note and the plots (`make plots` draws the spectrum and Ron
plots from the runs' folders).
