# int1 dump residue, attempt 2: OTA1's Miller capacitors from 30u to 27u

## What was changed

doc/attempts/d1-residue-2.patch, applied to commit 05de148: OTA1's Cc from 30u to 27u a side
(cap_cmim, 1.35 to 1.09 pF) in spice/int1.spice and in the layout script (layout/int1.tcl), so
that the drawn int1 and its extraction follow. Rz was left at 590 Ohm. The rest of the circuit
was as on 05de148 (the track gates still 16.5u/50u).

## Why it was tried

What the worst dump leaves on Co is OTA1's input error when d1 opens. The waveforms of the sndr
run at tt (this step's run with the wider track gates) put Co's voltage at d1's opening at
-0.006 times the input voltage, within 2.3 uV rms over 124 dumps, which is the error that the
input current through R1 leaves on a summing node whose OTA has finite gain-bandwidth. 19 % less
Cc raises OTA1's gain-bandwidth by about a quarter, which the 2.16 % at ss needed.

## Figures

Run on 2026-12-22 in an uncommitted copy with the patch: `make drc lvs` (DRC 0 errors, LVS match),
`signoff sim signoff/emejit.toml pm1 --corner tt,ss,ff` and `signoff sim signoff/emejit.toml sndr
--corner ss`, one thread a run.

| figure | as built (11ca0f1's `.ci/run`) | attempt 2 |
|---|---|---|
| d1_residue at ss (row: at most 2 %) | 2.16 % | 2.08 % |
| d1 residue, least-squares part at ss | | -1.12 % |
| pm_int1 at tt / ss / ff (row: at least 60 degrees) | 71.1 / 69.2 / 68.4 | 63.4 / 63.1 / 61.1 |
| OTA1's loop crossover in the track phase at tt / ss (pm1 ugf_mhz) | | 343 / 343 MHz |
| full-band THD at ss | -62.1 dB | -59.5 dB |
| power at ss | 3.36 mW | 3.36 mW |

## Why it falls short

The residue at ss fell by 4 %, not by the fifth that the gain-bandwidth predicts, and OTA1's phase
margin fell by 7 to 8 degrees, to 1.1 degrees above its row at ff. So the residue at ss does not
follow OTA1's small-signal gain-bandwidth alone; which part of OTA1's response sets it (its
second stage, or its large-signal settling after the dump's current) was not separated. Less Cc
cannot go further without losing the phase-margin row. The patch was not taken.
