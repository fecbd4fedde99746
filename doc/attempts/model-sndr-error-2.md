# model_sndr_error, attempt 2: the transistors' run with gear integration

## What was changed

The transistors' side of the comparison: the sndr deck at tt as signoff wrote it for this step's
circuit (the wider track gates; `signoff sim signoff/emejit.toml sndr --corner tt,ff`,
2026-12-22), run again directly with ngspice (one thread) with the fixture's `.option
method=trap` line left out, so that the [spice] options' gear integration holds, at the same
tolerances and the same 0.2 ns step cap; then bench/sndr_post.py on its folder. The model was not
changed.

## Why it was tried

Trapezoidal integration does not damp the error that each step leaves, and the loop's switched
nodes are stepped hundreds of times a period, so its in-band floor could be the integration
method's and not the tolerances' alone. Gear damps it.

## Figures

| run (tt, 2026-12-22, one thread on a loaded machine) | trap (as built) | gear |
|---|---|---|
| transistors' in-band SNDR | 90.3 dB | 103.2 dB |
| full-band THD | -62.6 dB | -62.7 dB |
| power | 4.664 mW | 4.664 mW |
| d1 residue | 1.35 % | 1.35 % |
| time points a period | 413 | 518 |
| Newton iterations of the run | 248,989 | 342,831 |
| model (this step's model bench at tt) | 243.1 dB | 243.1 dB |
| sndr_error_db | 152.8 dB | 139.8 dB |

## Why it falls short

The in-band figure moved by 13 dB with the integration method while power, THD and the d1 residue
stayed within 0.1 dB or 1 %: it is still the simulator's, as with the tighter tolerances of
attempt 1. Gear costs 38 % more iterations, on a CI already over its time budget. The row cannot
be met by a model that reproduces the circuit (attempt 1, "Why it falls short").
