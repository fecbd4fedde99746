# int1 dump residue, attempt 1: OTA1's gain-bandwidth raised 1.55 times

## What was changed

OTA1's input pair went from 35u/1u to 70u/0.5u (the same area, so the offset budget holds), its
cross-coupled PMOS loads from 2.6u to 4.4u to win back the stage-1 gain of the shorter pair, its
stage 2 from 519 to 692 uA a side and Rz from 850 to 590 Ohm (spice/int1.spice, layout/int1.tcl;
design notes, "OTA1 and the int1 dump"). The budget behind it: what is left on Co is OTA1's input
error when d1 opens, -1.21 ns times v1's slope at ss, and 1.21 ns is one over OTA1's GBW, so the
2 % row needs about 1.26 times the GBW at ss.

## Figures

| run | tt | ss | ff |
|---|---|---|---|
| clean-clone .ci/run of ac62eb4 (before, int1 schematic) | 2.09 % | 2.51 % | 1.78 % |
| `signoff sim signoff/emejit.toml sndr`, 7dc065b (int1 schematic, first Ds timer) | stopped | 1.76 % | stopped |
| `signoff sim signoff/emejit.toml sndr --corner tt,ss,ff`, 74fc6ae (drawn int1, rebuilt Ds timer, 0.2 ns step cap), 2026-12-21 | 1.35 % | 2.09 % | 1.15 % |

pm1 on the drawn int1 (74fc6ae): 71.5, 69.1 and 68.3 degrees, common-mode margin 63.6, 65.5 and
63.0 degrees at tt, ss and ff. Power at tt 4.66 mW.

## Why it falls short

At ss the drawn int1 leaves 2.09 % against the 2 % row, where the same OTA1 on the schematic left
1.76 %. The two runs differ in the drawn int1's wiring and in the rebuilt Ds timer (its d1 window
at ss is 7.84 ns against 7.5), and their shares were not separated by a run. The part of the
residue in proportion to the held value (the bench's least-squares figure) is -1.07 % at ss
against -0.99 % before, and the rest of the worst dump is the scatter from dump to dump that
follows v1's slope, which attempt 1 cut at tt and ff but not enough at ss. The stage-2 current
cannot grow much further: power at ff is already 6.1 mW, and at tt 4.66 of the 5 mW limit.
