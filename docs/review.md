# emejit: review table

Each finding of the design review of the plan (R1 to R12), with the test, bench figure or run that
shows its fix, or the step that will. Then the cases of the second review of the plan (an issue
filed by a person), each with its test and outcome. Figures name the run that printed them; the
results table of the README has the rest.

## Design review, R1 to R12

| finding | fix in the design | shown by | status |
|---|---|---|---|
| R1 jitter row out of reach for this loop | the row stands; the model step measures it and records attempts | the real-number model (step 3): not built | open: `model` in signoff/pending |
| R2 jitter figure would count the low output gain | each error referred to its own output's signal | `tests/test_measure.py::test_sjnr_is_unchanged_by_output_scale` (passes in `make test`); the model itself is step 3 | measurement code done; model open |
| R3 sndr cannot see distortion | the sndr bench prints full-band THD and SFDR; a two-tone bench in the next step | `sndr` bench prints thd_db, sfdr_db (README table); `tests/test_measure.py::test_thd_and_sfdr_find_a_folded_third_harmonic` | first part done; two-tone open: `twotone` in signoff/pending |
| R4 linear model cannot match the transistors; numerical floor | non-linear block runs feed the model; a tighter-tolerance rerun of sndr | step 3 | open: `model`, `sndr-accuracy` in signoff/pending |
| R5 sampled noise larger than budgeted | Co and Cf of a bank share one bottom-plate node and one switch (smp, spice/sampler.spice); the noise bench prints every sampled term | `noise` bench: term_d1, term_d2, term_out, term_reset, term_co_cf, term_common (README table) | done; the noise row itself is open |
| R6 transmission gates lack drive at ss | switch bench first; l = 0.3u gates (lowest worst-case Ron per um at ss), fingers of at most 10 um | `switches` bench, rows switch_d1, switch_trk, switch_d2, held_linearity; at ss d1, trk and d2 miss (gate boosting is the next step) | tt met; ss open in signoff/pending |
| R7 frozen-switch benches have no defined bias | pm1, pm2 and noise settle the CMFB in a transient, then hold its node with an inductor (DC short) for the frozen .op | rows pm1_bias_settled, pm2_bias_settled, noise_bias_settled (op_dev_mv <= 10) | done |
| R8 timing moves over corners | Ds from the reference current discharging a cap_cmim; d2 and out end at the next rising edge | `phasegen` bench: rows phase_ds (8 to 12 ns at every corner), phase_nonoverlap, phase_d1_window, phase_glitches | done |
| R9 drawn int1 could not be broken | Co lives only in the sampler; int1 and int2 bring o and v out as separate ports, joined in spice/emejit.spice | pm1 and pm2 break the loop at that join (Middlebrook double injection); int1.wiring_fF comes with the drawn int1 | schematic part done; layout is step 2 |
| R10 offset margin | OTA1 input pair 35 um^2 each (NMOS, L = 1u) | `offset` bench over 30 mismatch samples (`make mc`): 29 samples give abs(mean) + 3 sigma = 7.98 mV (design 11 mV, limit 15) | one sample stalls in ngspice: the row is open |
| R11 OTA2 power short | OTA2 budgeted 2.6 mW with k2 = 1 | `sndr` bench power_mw for the whole sampler | done (power row met at tt) |
| R12 CI time | each bench prints run_seconds; `.ci/run` prints the whole run's time | the offset bench runs 124 cycles a sample (32 + 64 at zero, 8 + 16 at 50 mV, after 4 of reset), over R12's 100 by the gain stretch that the specification adds | open: 72 minutes on a clean clone without two sndr runs, about 100 with them; `ci-time` in signoff/pending |

## Second review of the plan (cases 1 to 4)

Four cases found by reading the plan and the specification. Each was checked against the plan
and, where a block exists, by the shortest run that shows it. All four held for the plan.

| case | what held for the plan | what was done | shown by | outcome |
|---|---|---|---|---|
| 1 the jitter row is predicted to miss, and is tested only after layout | the plan's own analysis gives 2 to 3 dB with every edge jittered, 7 to 8 dB with only the sampling edges, so retiming or splitting the int1 dump alone cannot reach 12 dB; only a stronger NTF is left, which moves coefficients, capacitor ratios, swings and noise | not built yet: the real-number model is step 3. The rule it must follow (every clock edge jittered, 12 dB at every corner, attempts recorded before the loop's coefficients are frozen) stands in the model's pending row | nothing simulated yet | not built yet (listed as `model` and `emejit:spec:jitter_advantage` in signoff/pending) |
| 2 the noise budget leaves out OTA noise sampled by the dumps | each dump leaves the OTA's virtual-ground noise, wideband and folded, on Co and Cf | the noise bench runs .noise in the d1 and hold phases and integrates the noise across Co and Cf from 0.1 MHz up; each is referred to the input through the loop's transfer for its injection point | noise bench: term_d1_uvrms is the largest term (README table); row noise_int1_dump (budget 60 uVrms) | measured; over its budget at tt, so the noise row stays open |
| 3 output-gate thermal noise on the 0.5 pF load is uncounted | kT/CL * Co/(Co+CL) per side, unshaped; through the plan's held gain of 0.36 it alone is about 160 uVrms in band | k2 = 1 (held gain 0.89) chosen before the transistors were sized (design notes, section "Loop values"); the noise bench integrates the noise on the load in the hold phase | noise bench: term_out_uvrms (README table); row noise_output_gate (budget 70 uVrms) | fixed |
| 4 a shared bottom-plate switch does not make Co's and Cf's noise one draw | after the bottom plate opens, the top gates still move charge between Co and Cf: kT*Co*Cf/(Co+Cf) per side, seen by the output and a1 as Co's error and by a2 as Cf's | the noise bench counts that term through the loop's transfer (first-order shaped), and prints the truly common kT/(Co+Cf) apart | noise bench: term_co_cf_uvrms, term_common_uvrms (README table); row noise_co_cf (budget 25 uVrms) | fixed |

