# model_sndr_error, attempt 3: the transistors' run with the step cap halved

## What was changed

The same deck as attempt 2 (the sndr deck at tt of this step's circuit, trap integration as
built), run directly with ngspice with the step cap at 0.1 ns instead of 0.2 ns (`tran 1n 8210n
0 0.1n uic`), then bench/sndr_post.py on its folder. The model was not changed.

## Why it was tried

Attempts 1 and 2 moved the figure with the tolerances and the integration method. The step cap
sets the longest step wherever the loop is quiet, so a shorter cap lowers the truncation error
that each quiet stretch leaves on the integrators' outputs.

## Figures

| run (tt, 2026-12-22, one thread on a loaded machine) | cap 0.2 ns (as built) | cap 0.1 ns |
|---|---|---|
| transistors' in-band SNDR | 90.3 dB | 99.9 dB |
| full-band THD | -62.6 dB | -62.5 dB |
| power | 4.664 mW | 4.665 mW |
| d1 residue | 1.35 % | 1.36 % |
| time points a period | 413 | 629 |
| Newton iterations of the run | 248,989 | 318,660 |
| sndr_error_db (model 243.1 dB) | 152.8 dB | 143.1 dB |

## Why it falls short

The in-band figure moved by 10 dB with the step cap alone, as it did with the tolerances and the
integration method, while the circuit's figures stayed put: three ways of tightening the
transient each raised it by 10 to 37 dB and none came near a converged value. The row stays open
as out of reach on this simulator within the CI's time: what the transistors put in band under
the sndr conditions is the transient's own error, and the model, which must reproduce the
circuit, has nothing there (its 243 dB is its own arithmetic). The project's agreement row on two
tones (model_twotone_error) compares the two where the circuit has a figure of its own.
