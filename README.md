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
                   └─> phasegen (Ds from iref charging a cap_cmim; smp, trk, out, d2, d1, CMFB clocks)
    iref ──> bias (OTA, CMFB and phase-generator currents)

## Results

Figures of the first cut, on the schematic (the first integrator is not drawn yet), each printed
by the run named beside it: `signoff sim signoff/emejit.toml BENCH --corner C` on 2026-12-20 (the
bench's own deck and post script), except the offset, from the `signoff run` of `.ci/run` on a
clean clone of commit 31a6822. The logic's bank toggle changed after the sndr, noise, pm and
switch runs (an XOR cell replaced by a flop cleared by the integrator reset, same behaviour;
docs/failures.md); the noise and pm figures that `.ci/run` printed again after the change are
the same to the printed digits. A row marked open is in `signoff/pending` with its reason.

| row (limit) | tt | ss | ff | bench | status |
|---|---|---|---|---|---|
| sndr: in-band SNDR (>= 58 dB, every corner, extracted int1) | 84.4 dB; 79.7 dB in `.ci/run` | 66.3 dB | 78.8 dB | sndr | met on the schematic; extraction is step 2 |
| sndr stretch (62 dB at tt) | 84.4 dB; 79.7 dB in `.ci/run` | | | sndr | met on the schematic |
| power (<= 5 mW at tt) | 3.69 mW | (2.67 mW) | (4.83 mW) | sndr | met |
| full-band THD / SFDR (printed, design review R3) | -54.7 / 55.3 dB | -41.8 / 42.6 dB | -54.4 / 55.0 dB | sndr | no row; two-tone bench open |
| v1 / v2 swing, differential pp at -6 dBFS | 0.68 / 0.58 V | 0.57 / 0.56 V | 0.80 / 0.73 V | sndr | |
| noise: input-referred, 0.1 to 2 MHz (<= 120 uVrms) | 125 uVrms | 161 uVrms | 108 uVrms | noise | open |
| noise terms: continuous / int1 dump / int2 dump / output gate / Co-Cf / reset / common (printed, not summed) | 44 / 80 / 50 / 66 / 20 / 5 / 2.5 | 45 / 105 / 80 / 74 / 25 / 6 / 3 | 44 / 69 / 34 / 60 / 16 / 4 / 2 | noise | int1 dump over its budget |
| pm_int1: OTA1 phase margin in its loop (>= 60 deg, extracted) | 71.1 deg | 86.0 deg | 66.2 deg | pm1 | met on the schematic |
| pm_int2: OTA2 phase margin in its loop (>= 60 deg) | 72.5 deg | 92.5 deg | 64.1 deg | pm2 | met |
| common-mode loop margin, int1 / int2 (printed) | 61.9 / 69.5 deg | 64.8 / 72.7 deg | 59.6 / 70.6 deg | pm1, pm2 | no row |
| offset: abs(mean) + 3 sigma of 30 mismatch samples (within 15 mV, tt) | 7.98 mV over 29 samples (mean 1.11, sigma 2.29 mV); sample 9 stalls in ngspice | | | offset in `.ci/run` (`signoff run`, clean clone of 31a6822) | open: a sample that does not run fails the row |
| jitter_advantage (>= 12 dB, model) | not built | | | model | open (step 3) |
| model_sndr_error (<= 2 dB, model) | not built | | | model | open (step 3) |
| Ds, rising edge to sample (8 to 12 ns, project's own) | 10.08 ns | 10.57 ns | 9.85 ns | phasegen | met |
| int1 dump time constant (<= 1.6 ns, project's own) | 1.02 ns | 3.04 ns | 0.65 ns | switches | open at ss |
| phase generator and logic power | 188 uW | 150 uW | 236 uW | phasegen | met (400 uW budget) |

The sndr figure at tt moved from 84.4 dB (signoff sim, before the logic change) to 79.7 dB in
`.ci/run` (after it), with THD, SFDR and power the same to within 0.2 dB and 0.01 mW: at that
level the in-band error is close to what the transient's tolerances resolve (design review R4;
the tighter-tolerance rerun is open as sndr-accuracy). Runs of the sndr bench take about 20
minutes at tt (`run_seconds` 1291 in `.ci/run`), 33 to 35 minutes at ss and ff with other runs
beside them.

![held output spectrum at tt](docs/sndr-spectrum.png)
![switch Ron against signal](docs/switch-ron.png)

The plots are drawn by `make plots` (docs/plots.py) from the runs of `.ci/run` on a clean clone.

## Set-up

The tools are those of this machine kind (ngspice 45, xschem, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`); `.ci/run` installs the Python packages (`requirements.txt`).

    make sim CORNER=tt      # the main job: the sndr bench (sndr, power, THD, SFDR, swings) at a corner
    make test               # the tests: pytest, then signoff run signoff/emejit.toml

The project needs the sign-off command `signoff`: only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that fails is listed, with its reason, in `signoff/pending`,
which `make test` prints after the run.

Other commands of the specification: `make netlist`, `make mc` (the offset bench over 30 mismatch
samples). `make layout drc lvs pex model sjnr datasheet` are not built yet: each stops with a line
naming its row in `signoff/pending`.

## Files

`xschem/` leaf cells (ota, cmfb, tgate, phasegen, bias), `spice/` the levels above them
(int1, int2, sampler, emejit), `rtl/` the logic, `bench/` the ngspice benches and their numpy
post scripts, `model/` the measurement code (and the loop model used to refer sampled noise),
`signoff/` the sign-off configuration, `docs/` the design notes, the review table, the design
failures met, the switch sizes and the plots (`make plots` draws them from the runs' folders),
`doc/design_review.rst` the cases of the second review of the plan with their outcomes.
