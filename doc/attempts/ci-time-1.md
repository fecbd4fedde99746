# CI time, attempt 1 (a study, not taken): the logic in Icarus through d_cosim in the whole-loop runs

## What was changed

doc/attempts/ci-time-1.patch, applied to commit f29cbec: the whole-loop decks instantiate
`emejit_ctrl_cosim` instead of `emejit_ctrl`. It runs the logic's gate netlist (the same
build/rtl/emejit_ctrl.spice, written as Verilog on the kit's cell models) in Icarus through
d_cosim, with adc and dac bridges, the flops' pin loads as capacitors and a kit sg13g2_buf_1 on
each output. The phasegen bench keeps the logic as transistors. signoff copies the compiled
netlist into each run folder by itself.

## Why it was tried

A deck of offset sample 1 cut to 410 ns and run directly with ngspice on this machine (one
thread) shows where a whole-loop run spends its time. The circuit has 3277 equations, and the
device loads take about nine tenths of the time. The logic holds 398 of the loop's 890 PSP
devices. With the logic replaced by ideal sources (a measurement copy only), the same deck took
32.0 s against 67.6 s, at about the same time points (3736 against 3611).

## Figures

| run (tt, 2026-12-22) | as built | with the patch |
|---|---|---|
| offset deck to 410 ns, run directly with ngspice | 67.6 s, 3611 points | 50.4 s, 6263 points |
| offset samples 1 and 2 (`signoff sim ... offset --samples 2`) | about 200 s a sample (11ca0f1's CI) | 156 s a sample, 667 points a period |
| sndr (`signoff sim signoff/emejit.toml sndr --corner tt`) | 21 to 26 minutes (11ca0f1's CI) | 1098 s, 137,185 points |

With the patch the sndr run at tt met every row (sndr 107.6 dB, power 4.657 mW, d1 residue
1.35 %), and offset samples 1 and 2 gave -1.69 and -1.84 mV. The ss and ff runs were not made.

## Why it falls short

Any XSPICE event-driven part in the deck raises the time points by about 70 %. A single adc and
dac bridge pair on the clock, beside the ideal-source logic and driving only a resistor, took
6383 to 6399 points against 3736. The extra points fall in the event clusters (0 to 2 ns and
10 to 14 ns after a rising edge, and after the falling edge), not at the logic's own events, and
the bridges' delays and edges did not move them (four settings tried). The device loads per
iteration halve, but the run time falls by only a quarter, against the half that the CI budget
needs. The patch was not taken. It is also a change of the plan, which has the transistor
benches simulate the logic as the kit's cell SPICE, so it would need its own review row.

A deck with KLU and a 0.5 ns step cap took 48.4 s (2609 points) on the same 410 ns, but both
settings stopped whole-loop runs before (design failures, "The whole loop stopped at the Ds trip
with KLU" and "The Newton iterate that stopped the loop diverged in switching latches").
