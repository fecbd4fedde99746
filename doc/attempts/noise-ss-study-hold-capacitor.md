# Noise at ss, a study: an output-only hold capacitor beside Co

This record is not counted as an attempt on the noise rows. The circuit that its runs simulated
was kept on a branch that was not merged, so none of its runs can be repeated from this
repository. It stays as a study of what the change would cost.

## What was changed

Each bank and side of the sampler gets a second hold capacitor, Ch = 4 pF, on the shared bottom
plate. Ch tracks v2 through its own trk gate and is read onto the output through its own out gate
beside Co, but it is never dumped. Co is cut from 4.00 to 3.78 pF, so that the charge Co carries
into int1 stays the one that C1 was sized for, and int1 and int2 are not touched. Only
spice/sampler.spice and the benches change.

| device (per bank and side) | as built | with Ch |
|---|---|---|
| Co | 51.58u square, 4.00 pF | 50.17u square, 3.78 pF |
| Co's trk gate | 16.5u/50u, nf = 5 | 15.6u/47.3u, nf = 5 (scaled with Co) |
| Ch | none | 51.58u square, 4.00 pF, on the shared bottom plate |
| Ch's trk gate | none | 16.5u/50u, nf = 5, on a boosted line of its own (gboost, CB 5u, 20 fF of wire) |
| Ch's out gate | none | 1.5u/4.5u, as Co's |
| held gain g = (Co+Ch)/(Co+Ch+CL) | 0.889 | 0.940 |
| Co·g (the charge into int1 per volt of v2) | 3.556 pF | 3.556 pF |

## Why it works

The in-band gain from the input to the held output is the ratio of the charge R1 takes in a
period to the charge Co gives back per volt of output, T/(R1·Co). With Co·g held at 3.556 pF,
a larger g means a smaller Co and a larger gain, while v1, v2 and every coefficient stay as they
are (k1 = 0.4, k2 = 1, a1 = 1, a2 = 2).

The output gates leave two independent errors. The first moves charge between the load and
Co + Ch together, so the held value is off by e and Co keeps -CL·e·Co/(Co+Ch). The second moves
charge between Co and Ch with the held value unchanged, and only Co's part of it goes on into
int1. Together, referred to the input, they give a power of kT·Co·(Co+CL)/CL·(R1/T)^2, which at
Co = 3.78 pF is 10 % below Co = 4 pF (5 % in rms). The noise bench measures the second part as
the noise across Co and Ch (top plate to top plate) in the hold phase, refers it as a charge into
int1, and adds it to the output gate's row (`term_out_split_uvrms` prints it alone). The Co to Cf
term now moves charge among three capacitors, but at the output only Co + Ch against Cf counts,
because the out phase shares Co's and Ch's charge again; its charge variance is
kT·(Co+Ch)·Cf/(Co+Ch+Cf).

The sampled kT/C of the bottom-plate switch stays common to the output and both feedback paths,
because Ch sits on the same bottom plate.

## Figures

Runs of 2026-12-21, one thread each, on the unmerged branch with this change. The as-built column
is the noise bench at ss on 64d9f49 and the README's results table of that day otherwise.

| figure | as built tt / ss / ff | with Ch tt / ss / ff | row |
|---|---|---|---|
| output gate (uVrms) | 65.6 / 72.2 / 60.3 | 62.0 / 68.6 / 56.9 | 70 |
| of which Co to Ch (uVrms) | | 15.5 / 16.2 / 14.7 | |
| Co to Cf (uVrms) | 20.1 / 25.4 / 15.5 | 17.6 / 22.2 / 13.6 | 25 |
| int1 dump (uVrms) | 51.8 / 52.1 / 49.6 | 50.1 / 50.5 / 48.0 | 60 |
| noise total (uVrms) | 98.6 / 106.1 / 92.2 | 94.7 / 102.0 / 88.7 | 120 |
| held_linearity (mV) | 0.89 / 0.79 / 0.71 | 0.78 / 0.93 / 0.81 | 1.0 |
| switch_trk (ns) | 0.62 / 0.91 / 0.51 | 0.65 / 0.94 / 0.55 | 2.0 |
| switch_d1 (ns) | 0.51 / 0.76 / 0.39 | 0.49 / 0.71 / 0.36 | 1.6 |
| switch_d2 (ns) | 1.51 / 4.42 / 0.95 | 1.51 / 4.42 / 0.95 | 5.0 |
| switch_gate_oxide (V) | 1.43 / 1.34 / 1.50 | 1.43 / 1.35 / 1.50 | 1.65 |
| pm_int2 (deg) | 74.2 / 83.5 / 70.8 | 67.9 / 77.0 / 64.6 | 60 |
| pm_int1 (deg, ss) | 81.4 | 81.4 | 60 |
| dump residue, held value small / large (%, ss) | -0.46 / -0.34 | -0.39 / -0.27 | -2 to 2 |

Commands: `signoff sim signoff/emejit.toml BENCH --corner C` for noise and switches and pm2 at
every corner, pm1 and dump at ss.

The whole loop was run at tt and ss on the same branch (`signoff sim signoff/emejit.toml sndr
--corner tt`, then `--corner ss`, 1928 s and 1615 s); ff was not run. The as-built
column is the README's `.ci/run` of ac62eb4.

| figure (sndr bench) | as built tt / ss | with Ch tt / ss | row |
|---|---|---|---|
| in-band SNDR (dB) | 79.2 / 85.4 | 81.4 / 72.5 | 58 |
| power (mW) | 4.19 / (3.03) | 4.21 / (3.04) | 5, at tt |
| full-band THD / SFDR (dB) | -54.6, 49.1 / -58.1, 41.7 | -52.8, 48.4 / -56.6, 40.2 | |
| d1_residue (%) | 2.09 / 2.51 | 1.97 / 2.39 | 2 |
| vout_pp at -6 dBFS (V) | | 0.438 / 0.350 | |
| Ds, non-overlap, d1 window (ns) | | 10.34 to 10.55, 0.45, 8.27 / 10.42 to 10.56, 0.59, 7.48 | |

Every row of the whole loop that was met stays met, and d1_residue at tt comes under 2 %, but at ss the in-band SNDR falls from 85.4 to
72.5 dB. The in-band bins of the held samples (`sndr_samples.txt`) lie at -76 to -100 dBc and rise
towards the band edge (bins 10 to 12 at -80, -80 and -76 dBc), where the two ss runs of the other
working trees on the same day (96.0 and 88.7 dB) lie at -88 to -120 dBc. The image of the bank mismatch (bin 57) is at -40 dBc in all
three. So Ch adds an in-band error at ss that the loop shapes only partly; its source was not
found in this step. One candidate is that Ch, unlike Co and Cf, is not emptied before it tracks
again, so OTA2 charges it from the value held two periods earlier while it also charges the two
emptied capacitors, and the switches bench's held-value error at ss rose from 0.79 to 0.93 mV.

## What it costs

- MIM area: four more capacitors of 4 pF (one a bank and side) less 0.22 pF on each of the four
  Co, about 10,100 um^2 more, so the sampler's capacitors grow from about 21,300 to 31,400 um^2.
- OTA2 tracks 12 pF a side instead of 8: pm_int2 falls by about 6 degrees at every corner, and
  OTA2's loop crosses over at 65 to 71 MHz (`ugf_mhz`) against 75 to 82 MHz, further from the
  plan's 100 MHz that the open item on OTA2's bandwidth lists.
- Two more gboost cells, four more track gates and four more out gates. The phase generator's
  trk and out lines and their complements drive half as many gates again. With the phasegen
  bench's estimated loads raised to match (trk 0.2 pF, its complement 0.5 pF, out 0.06 pF, its
  complement 0.08 pF), the smallest non-overlap at ff is 0.28 ns against 0.3 (smp opening to trk
  opening, `tn_smp_trk_ns`; 0.34 ns before) and 0.37 ns at ss; Ds, the d1 window, glitches and
  power still meet their rows (`signoff sim signoff/emejit.toml phasegen --corner ff`, and `--corner ss`, with those loads).
  At tt it is 0.32 ns (0.40 ns before). So the change loses the
  phase_nonoverlap row at ff until the track drivers are resized. The loop's own non-overlap is 0.45 ns at tt and 0.59 ns at
  ss (sndr bench); ff was not run.
- The in-band SNDR at ss falls from 85.4 to 72.5 dB (above).
- The held output is 6 % larger (gain 0.94 against 0.89), so the next stage sees a larger swing
  at full scale.

## On the way

With Ch's track gates on the same boosted line as Co's and Cf's (six gates, CB 12u), every noise
row was met at tt, ss and ff, but the switches bench at tt
gave a held-value error of 1.18 mV against 1 mV. Runs at tt on scratch copies separated the
cause: the same error came with Ch on the line but never read out (1.11 mV), with Ch on its own
bottom plate (1.18 mV), with smaller out gates (1.16 mV) and with a dummy d1 gate on Ch's top
plate (1.13 mV), while Co cut to 3.78 pF without Ch gave 0.87 mV. A boosted line of its own for
Ch's gates brought it to 0.77 mV (0.78 mV with the 20 fF line load of the branch). The noise bench then stopped in its first femtoseconds at ss
with the new line's wire at 10 fF, and ran with 20 fF, the estimate of the other track lines
(design failures).

## Why it was not kept

The change meets both noise rows but is not in the product. The specification's sampler holds
its output on the feedback capacitors themselves, so that no buffer sits in the loop, and Ch is a
hold capacitor that is not one. It also cost rows that are met without it: the phasegen bench's
smallest non-overlap at ff fell to 0.28 ns against 0.3 ns with the tracks' new loads, and the
whole loop's in-band SNDR at ss fell from 85.4 to 72.5 dB for a cause that was not found. The
branch that held it was not merged.
