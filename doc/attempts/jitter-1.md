# Jitter advantage, attempt 1: the int1 packet timed from its own sample's edge

## What was changed

In the model only (doc/attempts/jitter-1.patch, applied to model/emejit_model.sv of commit 3ea237e):
the int1 dump of each sample runs one period after its own sampling edge, through an ideal delay,
instead of in the d1 window after the next rising edge. The packet then takes its own sample's
draw, and the correlation with the next sample's edge, which the design review (J1) found
positive, goes away. Every other parameter still comes from the block runs.

## Figures

`git apply doc/attempts/jitter-1.patch` in a copy of 3ea237e, then `signoff sim signoff/emejit.toml
model --corner ss` (2026-12-22):

| figure (ss) | as built | attempt 1 | row |
|---|---|---|---|
| jitter advantage, every edge jittered | 1.99 dB | 3.98 dB | 12 dB |
| with the sampling edges alone | 5.89 dB | 3.96 dB | |
| against the plain sampler's full band | 8.92 dB | 10.90 dB | |

The as-built column is the same command on 3ea237e unchanged.

## Why it falls short

The packet is still a permanent step of a1 y dt in v2, which the loop shapes to first order only,
and it now takes the same draw as the sample, so that the two errors add in power instead of in
part cancelling. What remains is the first-order packet term that J1 bounds near 4.4 dB plus
10 log10(M) with M independent edges a period. In the circuit the delay would also need a delay
line of about 50 ns whose own jitter adds to the draw, which the model leaves out.
