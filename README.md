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

Files: `xschem/` leaf cells (ota, cmfb, tgate, phasegen, bias), `spice/` the levels above them
(int1, int2, sampler, emejit), `rtl/` the logic, `bench/` the ngspice benches and their numpy
post scripts, `model/` the measurement code (and the loop model used to refer sampled noise),
`signoff/` the sign-off configuration, `docs/` review, failures and design notes.

## Results

RESULTS_TABLE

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
