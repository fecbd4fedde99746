# Noise at ss, attempt 1: Co and Cf at 6 pF with the integrators scaled

## What was changed

Every capacitor of the loop and both integrator resistors were scaled so that the four
coefficients stay as built (k1 = 0.4, k2 = 1, a1 = 1, a2 = 2). Co and Cf go from 4 to 6 pF,
so C1 = Co^2/(Co+CL)·k2/(a1·k1) goes from 8.9 to 13.85 pF and R1 = T/(k1·C1) from 14.0 to
9.03 kOhm. C2 = Cf/a2 goes from 2 to 3 pF and R2 = T·k1/(k2·C2) from 10.0 to 6.67 kOhm. The
switches that charge these capacitors were widened by the same 1.5 times (trk, d1, d2 and smp),
with the gboost capacitors of the trk and d1 lines at 15u and 13.5u.

| device | as built | attempt 1 |
|---|---|---|
| Co, Cf (cap_cmim) | 51.58u square, 4.0 pF | 63.19u square, 6.0 pF |
| C1 (int1) | 77u square, 8.9 pF | 96.02u square, 13.85 pF |
| R1 (int1, rppd 1u wide) | l = 53.6u, 14.0 kOhm | l = 34.45u, 9.03 kOhm |
| C2 (int2) | 36.5u square, 2.0 pF | 44.67u square, 3.0 pF |
| R2 (int2, rppd 1u wide) | l = 38.2u, 10.0 kOhm | l = 25.37u, 6.67 kOhm |
| trk gates | 16.5u/50u, nf = 5 | 24.75u/75u, nf = 8 |
| d1 gates (int1) | 25u/50u, nf = 5 | 37.5u/75u, nf = 8 |
| d2 gates (int2) | 9.9u/30u, nf = 3 | 14.85u/45u, nf = 5 |
| smp | 60u, nf = 6 | 90u, nf = 9 |

The noise bench's lone rppd replicas of R1 and R2 were given the new lengths so that it reads
the resistances it refers with.

## Why it should work

The output gate leaves kT/CL·Co/(Co+CL) on the held output, and the charge it takes from Co goes
on into int1. Referred to the input through the in-band gain T/(R1·Co), the term's power goes as
kT·(Co+CL)^3/(CL·Co^3·k2^2), so the only handle inside the loop's coefficients is Co against the
fixed 0.5 pF load. The loop model (bench/loop.py) predicted a fall of 4.7 % at 6 pF and 7.1 % at
8 pF. The Co to Cf term goes as 1/sqrt(Co) when Cf grows with it.

## Figures

Run on 2026-12-21 on commit 64d9f49 with the changes above in an uncommitted copy, one thread:
`signoff sim signoff/emejit.toml noise --corner ss`, and the same with `switches --corner tt`.
The baseline is the same command on 64d9f49 unchanged.

| figure (ss) | as built | attempt 1 | row |
|---|---|---|---|
| noise total | 106.1 uVrms | 97.6 uVrms | 120 |
| output gate | 72.2 uVrms | 69.3 uVrms | 70 |
| Co to Cf | 25.4 uVrms | 20.8 uVrms | 25 |
| int1 dump | 52.1 uVrms | 47.6 uVrms | 60 |
| continuous part | 45.3 uVrms | 39.1 uVrms | |
| held_linearity (switches, tt) | 0.89 mV | 1.14 mV | 1.0 mV |

## Why it falls short

Both noise rows are met at ss, the output gate by only 0.7 uVrms. The change needs int1 (C1, R1
and the d1 gates), so it could only be a proposal, and it adds about 28 pF of MIM capacitance
(about 18,600 um^2) over the sampler and both integrators. The switches bench at tt then misses its held-value
linearity row (1.14 mV against 1 mV). Attempt 3 reaches a lower output gate term without
touching int1, so this one was not run at tt and ff, and pm1, pm2 and the whole loop were not
run on it.
