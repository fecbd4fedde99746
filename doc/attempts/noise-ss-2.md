# Noise at ss, attempt 2: Cf at 6 pF with int2 scaled

## What was changed

Only the int2 side of the sampler was scaled, since it needs no change to int1: Cf from 4 to
6 pF (63.19u square), C2 = Cf/a2 from 2 to 3 pF (44.67u square) and R2 = T·k1/(k2·C2) from 10.0
to 6.67 kOhm (rppd, l = 25.37u), so k2 and a2 stay as built. The Cf track gates went to
24.75u/75u in eight fingers and the d2 gates to 14.85u/45u in five, both 1.5 times wider, with
the trk line's gboost capacitor at 12.5u. The noise bench's R2 replica was given the new length.

## Why it was tried

The Co to Cf term is the charge kT·Co·Cf/(Co+Cf) that the top gates move between the two
capacitors after the bottom plate opens. A larger Cf alone lowers its effect on the held value
(the charge over Co) while its effect on int2 grows less, since int2's dump is shaped to first
order. It was expected to meet the Co to Cf row and to leave the output gate term alone, and so
to show how far the two rows can be separated.

## Figures

Run on 2026-12-21 on commit 64d9f49 with the changes above in an uncommitted copy, one thread:
`signoff sim signoff/emejit.toml noise --corner ss`.

| figure (ss) | as built | attempt 2 | row |
|---|---|---|---|
| noise total | 106.1 uVrms | 103.8 uVrms | 120 |
| output gate | 72.2 uVrms | 72.3 uVrms | 70 |
| Co to Cf | 25.4 uVrms | 23.1 uVrms | 25 |
| int2 dump | 24.4 uVrms | 21.8 uVrms | |
| continuous part | 45.3 uVrms | 42.6 uVrms | |

## Why it falls short

The Co to Cf row is met, but the output gate term does not move, as expected: it depends only
on Co, the load and R1. Every change that lowers it either raises Co's share of the held charge
(attempts 1 and 3) or lowers R1 against Co, and within the built coefficients both come back to
Co. This attempt was not run further.
