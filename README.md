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
its drive at 1.08 V and -20 C. The boosted lines stay within the 1.65 V oxide limit at tt, ss and
ff, and exceed it after a fast power-up with slow devices at 1.32 V and -20 C.

## Results

Every figure below is printed by the `signoff run` of `.ci/run` on a clean clone of commit
ed85d7c (2026-12-22, 17:15 to 19:00, empty HOME; every bench at every corner its row names), unless the row says
otherwise. That run ended SIGNOFF OPEN (39 of 44 spec items, the 3 planted faults caught): every row that it missed is in `signoff/pending` with its
reason. The first integrator is simulated from its extraction (its drawn layout, capacitance only,
with Magic's fingers merged into multi-finger devices by `layout/pexmerge.py`) in every transistor
bench; every other block is simulated from its schematic with estimated wire loads, and the jitter
figures come from the real-number model. A row marked open is in `signoff/pending`. Figures at a
corner that a row does not judge are in parentheses.

| row (limit) | tt | ss | ff | bench | status |
|---|---|---|---|---|---|
| sndr: in-band SNDR (>= 58 dB, every corner, extracted int1) | 90.3 dB | 84.9 dB | 102.1 dB | sndr | met (the simulator's floor, see below) |
| sndr_typical (>= 58 dB at tt) and stretch (62 dB at tt) | 90.3 dB | | | sndr | met |
| power (<= 5 mW at tt) | 4.66 mW | (3.36 mW) | (6.12 mW) | sndr | met |
| full-band THD / SFDR (printed) | -62.6 / 48.0 dB | -63.6 / 41.4 dB | -58.4 / 55.3 dB | sndr | no row |
| twotone_sndr, twotone_sndr_typical: two tones in band, IM3 in band (>= 58 dB, project's own) | 72.7 dB (model bench's run) | 72.8 dB (IM3 -73.2 dBc) | | twotone, model | met; ff open (twotone-corners) |
| a1 / a2 as the loop realises them (design 1 / 2, printed) | 1.027 / 2.021 | 1.047 / 1.966 | 1.039 / 2.053 | sndr | no row (loop-coefficients) |
| load_reset: left on the next stage after its reset (<= 0.1 %) | 1.1e-6 % | 1.1e-6 % | 6.3e-7 % | sndr | met |
| switch_gate_oxide: largest oxide voltage in the whole loop, power-up included (<= 1.65 V) | 1.551 V | 1.489 V | 1.608 V | sndr | met at tt, ss and ff; exceeded after a fast power-up with slow devices at 1.32 V and -20 C |
| noise: input-referred, 0.1 to 2 MHz (<= 120 uVrms) | 94.9 uVrms | 102.6 uVrms | 88.3 uVrms | noise | met |
| noise terms (project's own): int1 dump <= 60 / output gate <= 70 / Co-Cf <= 25 uVrms | 46.0 / 65.5 / 20.2 | 46.2 / 72.1 / 25.4 | 44.3 / 60.2 / 15.6 | noise | output gate and Co-Cf open at ss |
| pm_int1: OTA1 phase margin in its loop (>= 60 deg, extracted int1, int2 behind R2) | 71.1 deg | 69.2 deg | 68.3 deg | pm1 | met |
| pm_int2: OTA2 phase margin in its loop (>= 60 deg) | 72.1 deg | 77.4 deg | 69.5 deg | pm2 | met |
| common-mode loop margin, int1 / int2 (printed) | 63.1 / 75.0 deg | 65.1 / 75.3 deg | 62.3 / 76.8 deg | pm1, pm2 | no row |
| offset: mean -+ 3 sigma of 30 mismatch samples (within -15 to +15 mV, tt) | -5.88 to +6.83 mV (all 30 ran) | | | offset | met |
| offset_settled: drift of the held output over its averaging window (<= 0.5 mV) | at most 0.245 mV | | | offset | met |
| d1_residue: worst single int1 dump, left on Co (<= 2 %, project's own) | 1.35 % | 2.17 % | 1.15 % | sndr | open at ss (two attempts) |
| dump residue, int1 alone, held value small / large (within -2 to +2 %) | -0.19 / -0.26 % | -1.12 / -0.93 % | 0.15 / 0.06 % | dump | met |
| Ds in the loop (8 to 12 ns), smallest non-overlap (>= 0.3 ns), d1 window (>= 7 ns) | 10.73 to 10.82 / 0.47 / 8.68 ns | 10.71 to 10.87 / 0.61 / 7.80 ns | 11.14 to 11.19 / 0.41 / 9.50 ns | sndr | met |
| phasegen bench: Ds / non-overlap / d1 window / power with the logic | 10.76 / 0.35 / 8.66 ns / 147 uW | 10.81 / 0.42 / 7.82 ns / (115 uW) | 11.15 / 0.30 / 9.49 ns / (187 uW) | phasegen | met (400 uW at tt) |
| switch time constants d1 / trk / d2 (<= 1.6 / 2.0 / 5.0 ns) | 0.55 / 0.52 / 1.51 ns | 0.81 / 0.76 / 4.42 ns | 0.40 / 0.43 / 0.95 ns | switches | met |
| held_linearity: held-value error against a line in v2 (<= 1 mV), int2 driving v2 | 0.49 mV | 0.93 mV | 0.48 mV | switches | met |
| jitter_advantage: model, every edge jittered (>= 12 dB; stretch 14 dB) | 1.96 dB | 1.94 dB | 2.03 dB | model | open (three attempts, doc/attempts/jitter-1 to 3) |
| the same with the sampling edges alone / against the plain sampler's full band (printed) | 6.71 / 8.88 dB | 5.68 / 8.86 dB | 7.91 / 8.96 dB | model | no row |
| model_inband_sndr: the model's own in-band SNDR (>= 58 dB, ss and ff, project's own) | (243.0 dB) | 192.4 dB | 243.6 dB | model | met |
| model_twotone_error: the model's two-tone SNDR against the transistors' from the same bench (<= 2 dB at tt, project's own) | 1.53 dB (74.26 against 72.74 dB) | (64.3 dB against 72.8 dB from the twotone bench) | (80.8 dB) | model | met |
| model_sndr_error: model against a fresh transistor run (<= 2 dB at tt) | 152.7 dB (243.0 against 90.3 dB) | | | model | open (three attempts, doc/attempts/model-sndr-error-1 to 3) |
| logic_bench, logic_reset: failed checks, unknown outputs (0, 0) | 0, 0 | | | ctrl_bench | met |
| logic_setup_slack, logic_hold_slack (>= 0 ns), logic_route (0 violations) | 3.956 ns, 0.092 ns, 0 | | | ctrl_flow | met |
| planted faults: OTA2's Miller capacitor (pm_int2), C2 at half its length (model_inband_sndr), valid one period early (logic_bench), int1's dump gates uncrossed (LVS) | caught | | | | met |

int1 alone (`signoff run signoff/int1.toml` in the same `.ci/run`): SIGNOFF PASS, DRC 0 errors with
the kit's KLayout deck (signoff runs neither its antenna nor its density rules on int1), LVS match,
capacitance-only extraction signed off on the merged netlist, area 114,513 um^2, OTA1's open-loop
gain 62.6, 62.5 and 62.8 dB at tt, ss and ff (bench int1_gain). The layout is drawn by
layout/int1.tcl (doc/int1-layout.md):

![int1 layout](doc/int1-layout.png)

How the figures came about, and what is not yet shown:

- The sndr figure is the simulator's floor: the same deck with every tolerance ten times tighter
  read 130.9 dB at tt and 101.5 dB at ss against 93.7 and 80.5 dB (design notes, "Accuracy of the
  sndr run", runs of 8d726bf), while power, timing, the d1 residue and the full-band THD moved by
  under 1 % or 2 dB. The two-tone row, whose in-band products are the circuit's own distortion,
  is the steadier figure, and the model's agreement row cannot be judged on the sndr figure
  (model_sndr_error, open).
- The model (model/emejit_model.sv, bench/model_bench.py) takes R, C, the OTAs' gains and dump
  time constants, Ds and the windows, the hold pedestal with its third- and fifth-order terms
  (placed as Co's charge sharing with the load would place them) and the int1 dump's residue from block runs at
  each corner. At tt the model bench also runs the whole loop on transistors twice, under the
  sndr and the two-tone conditions: the model's two-tone figure is compared with the
  transistors' (model_twotone_error, design notes, "The model's two-tone figure"), while the
  single-tone comparison (model_sndr_error) reads the simulator's floor and stays open with three
  attempts (doc/attempts/model-sndr-error-1 to 3). With every edge jittered it gives about 2 dB at every corner, the bound
  of design review J1 for this timing. Three attempts on the model reached 3.98, 4.81 and 3.39 dB
  at ss (doc/attempts/jitter-1 to jitter-3). `make sjnr JITTER=100p` draws the plain sampler and
  emejit against OSR (doc/sjnr-osr.png, doc/datasheet.md).
- The sampler bench runs among its real neighbours (design review G4). With the track gates at
  20u/60u and CB 12u (16.5u/50u and 10u before) its held-value error meets the 1 mV row at every
  corner; with the narrower gates it read 1.06 mV at ss (switch sizes note).
- The crossing corners (`make crossings`, doc/crossings.md): OTA1's gain falls to 55.9 dB hot at
  1.08 V, the noise row misses hot with worst-case passives (128.5 uVrms), and the whole loop at
  0 dBFS keeps its in-band SNDR with a full-band THD of -45 dB (crossings, open).
- Run times in that `.ci/run` (bench/runtimes.py, one thread a run): sndr 41 to 44 minutes a
  corner, an offset sample about 5.5 minutes, the model bench 141 ngspice minutes over its three
  corners (two whole loops at tt); the whole `.ci/run` 6245 s of wall time and 526.1
  CPU-minutes, against the 20 minutes and about 160 CPU-minutes of its budget (ci-time, open).
  Each run took about 1.7 times as long as in the quiet `.ci/run` of 11ca0f1 (21 to 26 minutes
  a sndr corner, 300.1 CPU-minutes in all): the model bench at tt runs three simulations on one
  of signoff's eight slots, and a `make sjnr` run (one thread, 31 minutes) shared the machine
  for the first half hour. The whole-loop runs that the rows need cannot fit the budget on this
  simulator (signoff/pending, ci-time; doc/attempts/ci-time-1 to 3).

![held output spectrum at tt](doc/sndr-spectrum.png)
![two-tone spectrum at ss](doc/twotone-spectrum.png)
![switch Ron against signal](doc/switch-ron.png)
![in-band SJNR against OSR](doc/sjnr-osr.png)

The spectrum and Ron plots are drawn by `make plots` (doc/plots.py), the two-tone spectrum by
`make datasheet`, from the run folders of that `.ci/run`; the SJNR plot by `make sjnr` on commit
ed85d7c (2026-12-22), the run's commit. The spectrum and Ron plots were not drawn again for this
run: they are those of 11ca0f1's `.ci/run`, before the wider track gates.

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
block runs, its figures and at tt two whole loops on transistors beside them, the sndr and the
two-tone deck, each on a thread of its own: 42 minutes of wall time at tt in ed85d7c's `.ci/run`, with the
machine shared with other runs, about 10 minutes at ss or ff), `make sjnr JITTER=100p` (the
model's in-band SJNR against OSR, 31 minutes on ed85d7c beside a `.ci/run`, doc/sjnr-osr.png) and `make datasheet` (doc/datasheet.md from the runs' result files,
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
