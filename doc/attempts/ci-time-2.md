# CI time, attempt 2 (a study, not taken): the step cap and the transient's tolerances

## What was changed

Nothing in the repository. The decks of offset mismatch samples 1 and 2 at tt, as signoff wrote
them for commit 05de148 (`signoff sim signoff/emejit.toml offset --corner tt --samples 2`), were
cut to 410 ns (eight periods: power-up, the integrators' release at edge 4 and four periods of
the loop running) and run directly with ngspice, one thread each, with one setting changed at a
time:

- the step cap of `tran 1n 410n 0 CAP uic`: 0.2 ns (as built), 0.3 ns, 0.5 ns and none (1 ns,
  the print step);
- `vntol = 1e-5` (default 1e-6), `abstol = 1e-10` (default 1e-12), or `trtol = 20` (default 7),
  each on the `.option method=trap` line of the fixture, with the 0.2 ns cap.

## Why it was tried

Attempt 1 showed that the device loads take about nine tenths of a whole-loop run, so its time
follows the Newton iterations. The 0.2 ns cap forces 250 time points a period by itself, against
the 396 to 429 that a run takes, and looser tolerances could cut the iterations a point.

## Figures

Iterations and time points as ngspice's `rusage` printed them. The times are from eight (then
six) such runs at once on the 8 cores, so they carry the load; the iterations do not.

| setting | sample 1: points / iterations / s | sample 2: points / iterations / s |
|---|---|---|
| cap 0.2 ns (as built) | 3611 / 11,879 / 110 | 3604 / 11,626 / 97 |
| cap 0.3 ns | 3063 / 10,969 / 94 | 3065 / 10,889 / 109 |
| cap 0.5 ns | 2609 / 9519 / 92 | stopped at 264.35 ns, "timestep too small", node xclk.net1 |
| no cap (1 ns) | 2334 / 9273 / 77 | 2370 / 9622 / 79 |
| cap 0.2 ns, vntol = 1e-5 | 3629 / 11,721 / 94 | 3608 / 11,407 / 89 |
| cap 0.2 ns, abstol = 1e-10 | 3599 / 11,712 / 99 | 3607 / 11,485 / 95 |
| cap 0.2 ns, trtol = 20 | 2919 / 9904 / 78 | 2890 / 9674 / 80 |

## Why it falls short

Lifting the cap altogether saves about a fifth of the iterations (9273 against 11,879): the
longer steps take more iterations each. A 0.5 ns cap stopped sample 2 in the clock buffer 59 ns
after the integrators' release, as the design failure "The Newton iterate that stopped the loop
diverged in switching latches" describes, so the cap cannot be raised without the stops coming
back in some of the 30 mismatch draws. The tolerances on the node voltages and currents change
the iterations by 1 to 2 %. A larger trtol saves about 17 % of the iterations, but it loosens
the truncation error of every step, and the sndr figure is already the transient's accuracy
(design review G2), so it was not taken.

The iterations a period (about 1400) come from the edges that cross the loop every period, not
from the tolerances. None of these settings gives the half that the CI budget needs.
