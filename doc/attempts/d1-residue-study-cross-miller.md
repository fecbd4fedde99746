# int1 dump residue, a study: cross-coupled Miller capacitors

This record is not counted as an attempt on the d1_residue row: its runs were made on ideal
elements in uncommitted copies of the decks, so it has no d1_residue figure of the circuit.

## What was changed

0.5 pF from each OTA1 output to the opposite stage-1 node, in series with 2 kOhm, beside the
Miller capacitors, to lower the differential Miller capacitance at low frequency only (ideal
elements in copies of the pm1 and sndr decks at ss, not committed).

## Figures

OTA1's gain-bandwidth at ss 194 MHz with a common-mode margin of 69 degrees (pm1 copy). A 1.8 us
copy of the sndr deck at ss fitted 0.92 ns on v1's slope (1.21 before), but -1.13 % of the held
value (+0.29 % before), and its worst single dumps left 5.6 to 6.4 % on Co. (design failures,
"Cross-coupled Miller capacitors slowed the int1 dump")

## Why it falls short

The two paths form a pole-zero doublet below the loop's crossover, whose slow part has not
settled at the end of the 7.5 ns window, so the dump itself stays unfinished. What a later step
could gain: a longer d1 window at ss (the window is Ds less the gate delays, and Ds is held to
12 ns at the crossings) or an OTA1 with a higher GBW per mW (a folded first stage), neither tried.
