# int1 dump residue, a study: a smaller Miller capacitor in OTA1

This record is not counted as an attempt on the d1_residue row: no whole-loop run was made with
it, so it has no d1_residue figure.

## What was changed

OTA1's Miller capacitors from 1.35 pF (wc = 30u) to 0.86 pF (wc = 24u), with stage 2 at 692 uA,
in copies of the pm1 deck at ss (OTA1's instance line changed, not committed).

## Figures

OTA1's gain-bandwidth at ss rose from 140 to 208 MHz, which the budget of attempt 1 says would
meet the 2 % row. The common-mode loop's margin in the track phase fell from 64.4 to 51.5 degrees.
Rz at 5u brought it back to 55.2 degrees, and the track phase's differential loop gain then
crossed 0 dB again near 420 MHz with 38 degrees of margin. More capacitance on vcmfb (0.94 pF)
made the common-mode margin worse (43.6 degrees). (design failures, "A smaller OTA1 Miller
capacitor cost the common-mode margin")

## Why it falls short

Cc also sets the common-mode loop's damping near its 12 to 14 MHz crossover, so the GBW cannot
come from Cc without losing the common-mode loop, and no whole-loop run was made with it.
