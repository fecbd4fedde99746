# emejit: review table

Each finding of the design review of the plan (R1 to R12), with the test, bench figure or run that
shows its fix, or the step that will. Figures name the run that printed them; the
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
| R10 offset margin | OTA1 input pair 35 um^2 each (NMOS, L = 1u) | `offset` bench over 30 mismatch samples (`make mc`): in the `.ci/run` of 10bf0b3, 27 samples give mean -0.36 mV, sigma 2.83 mV, so mean +- 3 sigma within -8.85 to +8.13 mV (design 11 mV, limit 15) | three samples stop in ngspice: the row is open |
| R11 OTA2 power short | OTA2 budgeted 2.6 mW with k2 = 1 | `sndr` bench power_mw for the whole sampler | done (power row met at tt) |
| R12 CI time | each bench prints run_seconds; `.ci/run` prints the whole run's time | the offset bench runs 124 cycles a sample (32 + 64 at zero, 8 + 16 at 50 mV, after 4 of reset), over R12's 100 by the gain stretch that the specification adds | open: 86 and 91 minutes in the `.ci/run` of 10bf0b3 and 298389e on clean clones, every bench at every corner; `ci-time` in signoff/pending |

## Second review of the plan (cases 1 to 4)

The four cases of the second review of the plan, each with what held, what was done, the run that
shows it and its outcome, are in doc/design_review.rst, where that review's issue asked for them.
