# Jitter advantage, attempt 2: the int1 packet split over two edges

## What was changed

In the model only (doc/attempts/jitter-2.patch, applied to model/emejit_model.sv of commit 3ea237e):
each sample's Co charge is dumped as two halves. One half runs one period after its own sampling
edge, as in attempt 1. The other runs half a period after the falling edge that follows the
sample. Both go through ideal delays into the same nominal d1 window, so that the two halves take
independent draws (the rising and the falling edge). In the circuit this needs Co split into two
halves with their own d1 gates.

## Figures

`git apply doc/attempts/jitter-2.patch` in a copy of 3ea237e, then `signoff sim signoff/emejit.toml
model --corner ss` (2026-12-22):

| figure (ss) | as built | attempt 2 | row |
|---|---|---|---|
| jitter advantage, every edge jittered | 1.99 dB | 4.81 dB | 12 dB |
| with the sampling edges alone | 5.89 dB | 5.87 dB | |
| against the plain sampler's full band | 8.92 dB | 11.73 dB | |

## Why it falls short

Two independent draws halve the packet term's power (3 dB), which is the M = 2 case of the
design review's bound (J1: 7.4 to 7.9 dB for M = 2 with a perfect sampling term). The sampling
edge's own term, v2's slope times the draw, is unchanged and now sets about half of the in-band
error. Reaching 12 dB needs four to eight independent edges a period and a stronger noise
transfer than a1 = 1, a2 = 2: a mode for after the specification is built.
