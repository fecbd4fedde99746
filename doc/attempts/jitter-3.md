# Jitter advantage, attempt 3: the int1 dump through a resistor over a whole period

## What was changed

In the model only (doc/attempts/jitter-3.patch, applied to model/emejit_model.sv of commit 3ea237e):
Co is dumped into int1 through a resistor for a whole period, from the d1 window's start after the
next rising edge to the rising edge after it, with a time constant of half a period, and Co is
larger by 1/(1 - exp(-w/tau)) (about 1.17 times) so that the charge delivered in the window is the
one that a1 = 1 asks for. A packet whose charge flows over a period should move its centroid less
with each edge's draw than a short dump does.

## Figures

`git apply doc/attempts/jitter-3.patch` in a copy of 3ea237e, then `signoff sim signoff/emejit.toml
model --corner ss` (2026-12-22):

| figure (ss) | as built | attempt 3 | row |
|---|---|---|---|
| jitter advantage, every edge jittered | 1.99 dB | 3.39 dB | 12 dB |
| with the sampling edges alone | 5.89 dB | 3.58 dB | |
| against the plain sampler's full band | 8.92 dB | 10.32 dB | |

## Why it falls short

The resistor's current starts at the full held voltage over R, so most of the charge still flows
in the first time constant after the opening edge, and the edge that ends the window cuts off a
charge that depends on its own draw. The packet stays a step timed by two edges of later
periods, shaped to first order. The design review's best figure with a resistor path (6.0 dB)
needed Co about 5.5 times larger, against 1.17 times here, which the noise and power budgets do
not allow.
