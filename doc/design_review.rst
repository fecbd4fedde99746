==========================================
emejit: second review of the plan
==========================================

The second review of the plan (an issue filed by a person) found four cases by reading the plan
and the specification; nothing was simulated for it. Each case below held for the plan. For each:
what held, what the design and its benches now do, the run that shows it, and its outcome. The
review of the first design review (R1 to R12) is the table in ``docs/review.md``; the figures
named here are those of the README's results table, which names the run behind each.

Case 1: the jitter row is predicted to miss, and would be tested only after layout
=====================================================================================

What held
   The plan's own analysis gives this loop 2 to 3 dB of jitter advantage with every clock edge
   jittered, and 7 to 8 dB with only the sampling edges jittered, against the 12 dB row.
   Retiming or splitting the int1 dump cannot close that gap; only a stronger noise transfer
   function can, and that moves the coefficients, the capacitor ratios, the swings and the noise.

What is done
   Nothing simulated yet: the real-number model is a later step. Its pending row carries the rule
   the case asks for: the model runs with every clock edge jittered, and a loop and phase timing
   must reach 12 dB there at every corner, with each attempt recorded, before the loop's
   coefficients are frozen and before int1 is drawn.

Outcome
   Not built yet (listed: ``model`` and ``emejit:spec:jitter_advantage`` in signoff/pending).

Case 2: OTA noise sampled by the dumps was left out of the budget and the bench
=================================================================================

What held
   Each dump leaves the OTA's virtual-ground noise, in band and folded from its whole bandwidth,
   on Co (int1) and Cf (int2). A frozen tracking-phase .noise run cannot see it.

What is done
   The noise bench runs .noise in the d1 dump and hold phases as well, integrates the noise left
   across Co and Cf from 0.1 MHz up, and refers each term to the input through the loop's
   transfer for its injection point (``model/loop.py``). The int1 dump term has its own row,
   ``noise_int1_dump`` (budget 60 uVrms).

Shown by
   The noise bench: the int1 dump term is the largest, 80 uVrms at tt and 105 at ss; the total is
   125 uVrms at tt against 120.

Outcome
   Still open (and listed): the bench now counts the term, and the noise row and
   ``noise_int1_dump`` are open in signoff/pending until OTA1's noise bandwidth in the dump, the
   d1 gate and Co are re-budgeted.

Case 3: the output gate's thermal noise on the 0.5 pF load was not counted
=============================================================================

What held
   After the out gate closes, Co drives the load through that gate alone; its noise, kT/CL times
   Co/(Co + CL) per side, is not shaped by the loop. Through the plan's held gain of 0.36 it alone
   came to about 160 uVrms in band.

What is done
   Before any transistor was sized, the second integrator's feedback coefficient was set to
   k2 = 1 (held gain 0.89, design notes, section "Loop values"), which divides the term by about
   2.5. The noise bench integrates the noise on the load in the hold phase; the term has its own
   row, ``noise_output_gate`` (budget 70 uVrms).

Shown by
   The noise bench: 66 uVrms at tt, 74 at ss, 60 at ff.

Outcome
   Fixed: the term is counted, and is well under the limit on its own; its budget row misses at
   ss by 4 uVrms (the slow corner's lower held gain) and is listed in signoff/pending.

Case 4: one bottom-plate switch does not make Co's and Cf's sampled noise one draw
====================================================================================

What held
   When the shared bottom-plate switch opens, only the sum of Co's and Cf's charges is frozen;
   the top gates still move charge between them until the track gate opens. The difference,
   kT(1/Co + 1/Cf) per side in voltage, is seen as Co's error by the output and a1 and as Cf's by
   a2, so the loop shapes it to first order only.

What is done
   The noise bench counts that difference through the loop's transfer for each capacitor, and
   prints the truly common part, kT/(Co + Cf), apart. The term has its own row, ``noise_co_cf``
   (budget 25 uVrms).

Shown by
   The noise bench: 20 uVrms at tt, 25.4 at ss, 16 at ff; the common part 2 to 3 uVrms.

Outcome
   Fixed: the term is counted in the noise sum; its budget row misses at ss by 0.4 uVrms and is
   listed in signoff/pending.
