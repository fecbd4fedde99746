# CI time, attempt 3: the offset deck cut from 24 to 21 periods (taken)

## What was changed

bench/offset.sp and bench/offset_post.py: the zero-input window starts four periods after the
integrators' release instead of six (samples of edges 8 to 11), the 50 mV step comes just before
edge 12 instead of 14, and its window starts five periods after the step instead of six (edges
17 to 20). The transient ends at 1060 ns instead of 1210 ns.

## Why it was tried

The 30 offset samples were the largest share of the CI run: 99 of its 300 CPU-minutes in the
clean-clone `.ci/run` of 11ca0f1. Mismatch sample 1's own deck at tt, run with ngspice to
1210 ns on commit 05de148, showed how fast the held output settles: at zero input the
bank-pair means stay within 0.02 mV from the fourth period after the release, and after the step a
window that starts five periods after it moves by 0.1 mV input-referred (0.39 mV from four
periods), against the offset_settled row's 0.5 mV.

## Figures

`signoff sim signoff/emejit.toml offset --corner tt --samples 30 -j 4`, with the wider track gates
of this step, 2026-12-22 (the machine carried 8 to 12 ngspice runs at once, so the run times are
long):

| figure | 11ca0f1's `.ci/run` (24 periods) | this deck (21 periods) |
|---|---|---|
| offset, mean -+ 3 sigma of 30 samples | -6.05 to +7.00 mV | -5.88 to +6.83 mV |
| offset_settled, worst of 30 | 0.075 mV | 0.245 mV |
| samples that ran to the end | 30 | 30 |
| periods simulated a sample | 24.2 | 21.2 |

## Why it falls short

It saves an eighth of the offset bench, about 12 CPU-minutes of the CI run's 300. The drift row
keeps half its margin, so the windows cannot start much earlier. The CI budget asks for about
half of the whole run; attempt 1 (the logic in Icarus) and attempt 2 (the step cap and the
tolerances) found no setting that cuts a whole-loop period's 1400 Newton iterations by that much.
