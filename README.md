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
                   └─> phasegen (small gate cells; Ds from iref discharging a cap_cmim;
                                 smp, trk, out, d2, d1 and the CMFB clocks)
    iref ──> bias (OTA, CMFB and phase-generator currents)

The track and int1-dump gates are CMOS transmission gates whose NMOS gate is boosted to about
1.15 to 1.2 times vdd by a gboost cell (a cap_cmim kicked from the phase, clamped to vdd), and the
shared bottom plates of Co and Cf are switched to vss by an NMOS (nswitch), so every switch keeps
its drive at 1.08 V and -20 C within the 1.65 V oxide limit.

## Results

Figures of the first cut, on the schematic (the first integrator is not drawn yet), each printed
by the `signoff run` of `.ci/run` on a clean clone of commit 10bf0b3 (2026-12-20, empty HOME;
every bench at every corner that its row names); the `.ci/run` of 298389e (clean clone, 2026-12-21,
docs, a schematic comment and the pending list changed only) printed the same figures to every digit, ended SIGNOFF
OPEN and took 5457 s. A row marked open is in `signoff/pending` with
its reason.

| row (limit) | tt | ss | ff | bench | status |
|---|---|---|---|---|---|
| sndr: in-band SNDR (>= 58 dB, every corner, extracted int1) | 79.7 dB | 60.6 dB | 79.2 dB | sndr | met on the schematic; extraction is step 2 |
| sndr stretch (62 dB at tt) | 79.7 dB | | | sndr | met on the schematic |
| power (<= 5 mW at tt) | 3.69 mW | (2.67 mW) | (4.83 mW) | sndr | met |
| full-band THD / SFDR (printed, design review R3) | -54.7 / 55.2 dB | -41.7 / 42.5 dB | -54.4 / 55.1 dB | sndr | no row; two-tone bench open |
| v1 / v2 swing, differential pp at -6 dBFS | 0.68 / 0.58 V | 0.57 / 0.56 V | 0.80 / 0.73 V | sndr | |
| noise: input-referred, 0.1 to 2 MHz (<= 120 uVrms) | 125 uVrms | 161 uVrms | 108 uVrms | noise | open |
| noise terms: continuous / int1 dump / int2 dump / output gate / Co-Cf / reset / common (printed, not summed) | 44 / 80 / 50 / 66 / 20 / 5 / 2.5 | 45 / 105 / 80 / 74 / 25 / 6 / 3 | 44 / 69 / 34 / 60 / 16 / 4 / 2 | noise | int1 dump over its budget |
| pm_int1: OTA1 phase margin in its loop (>= 60 deg, extracted) | 71.1 deg | 86.0 deg | 66.2 deg | pm1 | met on the schematic |
| pm_int2: OTA2 phase margin in its loop (>= 60 deg) | 72.5 deg | 92.5 deg | 64.1 deg | pm2 | met |
| common-mode loop margin, int1 / int2 (printed) | 61.9 / 69.5 deg | 64.8 / 72.7 deg | 59.6 / 70.6 deg | pm1, pm2 | no row |
| offset: mean -+ 3 sigma of 30 mismatch samples (within -15 to +15 mV, tt) | mean -0.36 mV, sigma 2.83 mV over 27 samples: -8.85 to +8.13 mV (mean - 3 sigma to mean + 3 sigma); samples 19, 26 and 27 stop in ngspice | | | offset | open: a sample that does not run fails the row |
| jitter_advantage (>= 12 dB, model) | not built | | | model | open (step 3) |
| model_sndr_error (<= 2 dB, model) | not built | | | model | open (step 3) |
| Ds, rising edge to sample (8 to 12 ns, project's own) | 10.08 ns | 10.58 ns | 9.85 ns | phasegen | met |
| int1 dump time constant (<= 1.6 ns, project's own) | 1.02 ns | 3.04 ns | 0.65 ns | switches | open at ss |
| phase generator and logic power | 188 uW | 150 uW | 236 uW | phasegen | met (400 uW budget) |

The sndr figure at ss is 60.6 dB here against 66.3 dB in a `signoff sim` run at ss before two
changes: the logic's bank toggle (an XOR cell replaced by a flop cleared by the integrator
reset) and the bias cell's reference capacitor; the run that would tell which moved it has not
been made, and the next step (corners) starts from it. At tt the in-band error is close to what
the transient's tolerances resolve (84.4 dB in that earlier run, 79.7 here, with THD, SFDR and
power the same to within 0.2 dB and 0.01 mW; design review R4, the tighter-tolerance rerun is
open as sndr-accuracy). Run times in that `.ci/run` (`run_seconds`): sndr 1280 s at tt and
1444 and 1472 s at ss and ff (beside other runs), an offset sample 1026 to 1308 s, noise 36 to
43 s, pm1 and pm2 25 to 42 s, switches and phasegen 100 to 125 s a corner; signoff's spec check
took 5155 s.

![held output spectrum at tt](doc/sndr-spectrum.png)
![switch Ron against signal](doc/switch-ron.png)

The plots are drawn by `make plots` (doc/plots.py) from the run folders of that `.ci/run` (clean
clone of 10bf0b3).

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
and ff); neither has been run on the present circuit. `make model sjnr datasheet` are not built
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
