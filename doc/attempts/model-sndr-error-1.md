# model_sndr_error, attempt 1: the transistors' run with every tolerance ten times tighter

## What was changed

The transistors' side of the comparison: the sndr deck with reltol 1e-4, abstol 1e-13, vntol
1e-7 and chgtol 1e-15 instead of the project's reltol 1e-3 and ngspice's defaults
(`python3 bench/variants.py accuracy`, then `signoff sim build/accuracy/accuracy.toml sndr
--corner tt,ss`, on commit 8d726bf, 2026-12-22, one thread a run). The model was not changed.
These runs were made in the corners step and are described in the design notes, section
"Accuracy of the sndr run"; this record sets them against the model's figure.

## Why it was tried

The row compares the model's in-band SNDR under the sndr conditions with the transistors'. The
model's figure at tt is 242.7 dB (the model bench at tt in the clean-clone `.ci/run` of 11ca0f1),
its own numerical floor: the tone in bin 7 of 128 puts every harmonic out of band, and the model
has no noise. The transistors' figure at the project's tolerances, 91.8 dB in that same model
bench, is spread over every in-band bin (design review G2). If that spread is the transient's
tolerance noise, tighter tolerances move it towards the model.

## Figures

| run | tt | ss |
|---|---|---|
| transistors, project's tolerances (8a238c3's clean-clone `.ci/run`, the same circuit) | 93.7 dB, 1467 s | 80.5 dB, 1412 s |
| transistors, every tolerance ten times tighter (8d726bf) | 130.9 dB, 3310 s | 101.5 dB, 3346 s |
| model (11ca0f1's `.ci/run`) | 242.7 dB | 190.7 dB |
| sndr_error_db | 111.8 dB (was 149.0 dB) | not a row at ss |

Power, the d1 residue and the full-band THD moved by under 1 % or 2 dB between the two
transistor runs, so those are the circuit's.

## Why it falls short

The transistors' in-band figure rose by 37 dB at tt with tenfold tighter tolerances and is still
111.8 dB from the model, so at every tolerance tried it is the simulator's error, not the
circuit's. The tighter run took 2.3 times the time points and more than twice the CPU of a
whole-loop run that is already past the CI budget (signoff/pending, ci-time). A periodic,
noise-free circuit puts its distortion on the harmonics of bin 7, all out of band; the bank
alternation moves a harmonic into band only from the eighth (bins 56, 70 and 63 land on bins 8,
6 and 1), far below any floor the transient reaches. So the row cannot be met by a model that
reproduces the circuit and not the simulator; the agreement on the circuit's own distortion is
judged on the two-tone conditions instead (row model_twotone_error).
