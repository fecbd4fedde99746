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

    clk, rst_n ──> emejit_ctrl (bank toggle, integrator reset, valid and held_bank for the
                   │            next stage; sg13g2 cells, doc/logic.md)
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
8a238c3 (2026-12-21, 20:50 to 21:35, empty HOME; every bench at every corner its row names),
unless the row says otherwise. The first integrator is simulated from its extraction (its drawn
layout, capacitance only, with Magic's fingers merged into multi-finger devices by
`layout/pexmerge.py`) in every bench; every other block is simulated from its schematic with
estimated wire loads. A row marked open is in `signoff/pending` with its reason. Figures at a
corner that a row does not judge are in parentheses.

| row (limit) | tt | ss | ff | bench | status |
|---|---|---|---|---|---|
| sndr: in-band SNDR (>= 58 dB, every corner, extracted int1) | 93.7 dB | 80.5 dB | 107.7 dB | sndr | met |
| sndr_typical (>= 58 dB at tt) and stretch (62 dB at tt) | 93.7 dB | | | sndr | met |
| power (<= 5 mW at tt) | 4.66 mW | (3.35 mW) | (6.12 mW) | sndr | met |
| full-band THD / SFDR (printed) | -63.1 / 47.7 dB | -55.9 / 43.0 dB | -58.3 / 55.3 dB | sndr | no row |
| twotone_sndr: two tones in band, IM3 in band (>= 58 dB, project's own) | | 69.5 dB (IM3 -68.6 dBc) | | twotone | met at ss; tt and ff open (twotone-corners) |
| v1 / v2 swing, differential pp at -6 dBFS | 0.63 / 0.56 V | 0.48 / 0.43 V | 0.75 / 0.72 V | sndr | |
| noise: input-referred, 0.1 to 2 MHz (<= 120 uVrms) | 94.7 uVrms | 102.0 uVrms | 88.3 uVrms | noise | met |
| noise terms (project's own): int1 dump <= 60 / output gate <= 70 / Co-Cf <= 25 uVrms | 45.5 / 65.6 / 20.2 | 44.5 / 72.3 / 25.5 | 44.1 / 60.3 / 15.6 | noise | output gate and Co-Cf open at ss |
| pm_int1: OTA1 phase margin in its loop (>= 60 deg, extracted int1) | 71.5 deg | 69.1 deg | 68.3 deg | pm1 | met |
| pm_int2: OTA2 phase margin in its loop (>= 60 deg) | 74.2 deg | 83.5 deg | 70.8 deg | pm2 | met |
| common-mode loop margin, int1 / int2 (printed) | 63.6 / 75.2 deg | 65.5 / 75.7 deg | 63.0 / 76.9 deg | pm1, pm2 | no row |
| offset: mean -+ 3 sigma of 30 mismatch samples (within -15 to +15 mV, tt) | -7.13 to +7.96 mV (all 30 ran) | | | offset | met |
| offset_settled: drift of the held output over its averaging window (<= 0.5 mV) | at most 0.076 mV | | | offset | met |
| d1_residue: worst single int1 dump, left on Co (<= 2 %, project's own) | 1.35 % | 2.09 % | 1.15 % | sndr | open at ss (three attempts) |
| dump residue, int1 alone, held value small / large (within -2 to +2 %) | -0.19 / -0.25 % | -1.12 / -0.93 % | 0.15 / 0.07 % | dump | met |
| Ds in the loop (8 to 12 ns), smallest non-overlap (>= 0.3 ns), d1 window (>= 7 ns) | 10.73 to 10.82 / 0.48 / 8.69 ns | 10.73 to 10.87 / 0.62 / 7.84 ns | 11.13 to 11.19 / 0.42 / 9.51 ns | sndr | met |
| phasegen bench: Ds / non-overlap / d1 window / power with the logic | 10.73 / 0.40 / 8.66 ns / 139 uW | 10.77 / 0.49 / 7.81 ns / 109 uW | 11.14 / 0.34 / 9.49 ns / 177 uW | phasegen | met (400 uW at tt) |
| switch time constants d1 / trk / d2 (<= 1.6 / 2.0 / 5.0 ns) | 0.53 / 0.62 / 1.51 ns | 0.75 / 0.91 / 4.42 ns | 0.39 / 0.51 / 0.95 ns | switches | met |
| held-value error (<= 1 mV), largest gate-oxide voltage (<= 1.65 V) | 0.87 mV, 1.43 V | 0.76 mV, 1.34 V | 0.72 mV, 1.50 V | switches | met |
| jitter_advantage (>= 12 dB), model_sndr_error (<= 2 dB) | not built | | | model | open |
| logic rows (bench, reset, setup and hold slack, route) | not built | | | ctrl_bench, ctrl_flow | open |

int1 alone (`signoff run signoff/int1.toml` in the same `.ci/run`): SIGNOFF PASS, DRC 0 errors with
the kit's rules, LVS match, capacitance-only extraction signed off on the merged netlist, area
114,510 um^2, OTA1's open-loop gain 62.6, 62.5 and 62.8 dB at tt, ss and ff (bench int1_gain). The layout is
drawn by layout/int1.tcl (doc/int1-layout.md):

![int1 layout](doc/int1-layout.png)

How the figures came about, and what is not yet shown:

- OTA1 was resized for the int1 dump's residue (a 70u/0.5u input pair, stage 2 at 692 uA a side;
  design notes, "OTA1 and the int1 dump"); the residue at ss is still 2.09 % against 2 %, with
  three attempts recorded in doc/attempts/. The Ds timer was rebuilt so that Ds and the d1 window
  hold at the crossing corners too (doc/crossings.md).
- The whole-loop decks cap the step at 0.2 ns and the bench fixture puts breakpoints through the
  Ds trip window, because ngspice stopped when a Newton iteration diverged across a latch's whole
  transition in one step and the device model returned NaN (design failures, "The Newton iterate
  that stopped the loop diverged in switching latches"). All 30 offset samples and every sndr run
  of this `.ci/run` ran to their ends.
- The sndr figures move by several dB between circuits that differ little (79.2 dB at tt in the
  previous clean-clone run, 75.7 dB with the drawn int1 alone, 93.7 dB here), close to what the
  transient's tolerances resolve: the tighter-tolerance rerun (`make accuracy`) has not been run
  on this circuit (sndr-accuracy). The two-tone row, whose in-band products are the circuit's own
  distortion, is the steadier figure.
- The crossing corners (`make crossings`, doc/crossings.md): every phase row holds at the four
  crossings with the rebuilt timer; the held-value error at slow devices with fast passives
  (1.19 mV, the switches of ac62eb4) and the whole loop at 0 dBFS are open (crossings).
- Run times in that `.ci/run` (`run_seconds`, one thread a run): sndr 1467, 1412 and 1508 s at
  tt, ss and ff (392 to 428 time points a clock period), the two-tone run 1083 s, an
  offset sample 197 to 234 s; the whole `.ci/run` 2682 s of wall time and 225.2 CPU-minutes,
  against the 20 minutes and about 160 CPU-minutes of its budget (ci-time, open).

![held output spectrum at tt](doc/sndr-spectrum.png)
![switch Ron against signal](doc/switch-ron.png)

The plots are drawn by `make plots` (doc/plots.py) from the run folders of that `.ci/run` (clean
clone of 8a238c3).

## Set-up

The project runs on the tools of its machine: ngspice 45, xschem 3.4.7, Yosys 0.69 (with its
built-in read_slang), Magic 8.3, Netgen 1.5, KLayout 0.30, Icarus Verilog 13, OpenROAD with the
stock ORFS flow under /opt/orfs/flow, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off
command `signoff`. `.ci/run` prints the versions it finds. The Python packages
(`requirements.txt`) are installed by the first `make` target that needs them.

    make sim CORNER=tt      # the main job: the sndr bench at a corner (BENCH=pm1 for another bench)
    make test               # the tests: pytest, then signoff run on signoff/int1.toml and signoff/emejit.toml

`make sim CORNER=tt` builds everything that signoff/emejit.toml names (the leaf netlists, int1's
layout and merged extraction, the logic's netlist) in under a minute, then runs the whole loop for
about 13 minutes on one thread on a quiet machine (25 minutes on a loaded one). ngspice prints
nothing while it runs; at the end signoff prints one line of the bench's figures for the corner
and a line for each row it judges.

The project needs the sign-off command `signoff`: only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that fails is listed, with its reason, in `signoff/pending`,
which `make test` prints after the run.

Other commands of the specification: `make netlist`, `make mc` (the offset bench over 30 mismatch
samples), `make layout` (int1 drawn by Magic into build/layout/int1.gds, about 5 s), then
`make drc lvs pex` (int1's checks through signoff/int1.toml, under a minute each: DRC with the
kit's KLayout deck, without its antenna and density rules), `make model CORNER=tt` (the model's
block runs, its figures and at tt a whole loop on transistors beside them: about 15 minutes at tt
and 5 at ss or ff), `make sjnr JITTER=100p` (the model's in-band SJNR against OSR, about 10
minutes, doc/sjnr-osr.png) and `make datasheet` (doc/datasheet.md from the runs' result files,
seconds). Outside CI: `make accuracy CORNER=tt` (the sndr bench at the project's tolerances and
ten times tighter) and `make crossings` (the blocks' short benches at the crossing corners and the
whole loop at 0 dBFS at ss and ff, doc/crossings.md).

## Files

`xschem/` leaf cells (ota, cmfb, tgate, gboost, nswitch, bias, and the phase generator with its
gate cells pginv, pgnand2, pgnor2, pgdly, pgdrv and the Ds timer pgtimer), `spice/` the levels
above them (int1, int2, sampler, emejit), `layout/` the Magic script that draws int1, `rtl/` the
logic (doc/logic.md), `tb/` its testbenches, `flow/` its ORFS flow, `model/` the real-number
SystemVerilog model, `bench/` the ngspice benches, their numpy post scripts and the measurement
code, the model's bench and testbench, `signoff/` the sign-off configurations (emejit, and int1
alone as drawn), `tests/` pytest for the measurement code and `tests/faults/` the planted faults,
`doc/` the datasheet, the design notes, the review table (`doc/design_review.rst`), the design
failures met, the attempt records, the switch sizes, the crossings, the int1 layout note and the
plots.
