# emejit_ctrl: the logic

emejit_ctrl is the sampler's only logic: one SystemVerilog module (rtl/emejit_ctrl.sv) that the
Makefile's Yosys rule maps to about 25 sg13g2 standard cells, so that every transistor bench
simulates it as cells. It synchronises the release of rst_n, toggles the bank select that the
phase generator follows, and tells the next stage when the held output can be used.

## Ports

Every output comes straight from a flop clocked by the rising edge of clk and cleared, directly or
through irst_n, by rst_n. Outside reset an output therefore changes only a clock-to-Q after a
rising edge, and never glitches.

| port | direction | to | behaviour |
|---|---|---|---|
| clk | in | | 20 MHz sample clock |
| rst_n | in | | reset, active low, asynchronous: every output is cleared at once, with no clock edge needed |
| irst_n | out | phase generator | integrator reset, active low: low with rst_n, high from the second rising edge with rst_n high (the release edge) |
| bank | out | phase generator | 1 in the periods in which bank A samples, 0 for bank B; 0 while irst_n is low, 1 from the first edge after the release edge, then toggles on every edge |
| valid | out | next stage | output-valid strobe: rises a clock-to-Q after the 32nd rising edge after the release edge and stays high, whole periods at a time, until the next reset |
| held_bank | out | next stage | the bank whose held output is on vout: equal to bank while valid is high, 0 otherwise |

A period runs from one rising edge to the next. In the period that starts at edge k, the bank
selected by bank samples at kT + Ds and drives vout from kT + Ds + tn until just after edge k + 1;
the next stage reads vout just before edge k + 1. valid is high in exactly the periods whose read
is a settled sample, so a next stage clocked by the same edge takes vout and valid together at
edge k + 1, and held_bank with them if it corrects the two banks apart (their gain mismatch puts
an image near fs/2 minus the tone).

For example, the bench fixture releases rst_n at 130 ns, between its edges 2 and 3. Edge 4
(205 ns) is the release edge, bank A samples first after edge 5, and valid rises at edge 36: the
first of the 128 samples that the sndr bench records after its 32 settling cycles is also the
first valid one.

The settling counter stops once it reaches its last count, so its cells switch only during the
32 settling periods and not while the whole-loop benches record the held output.

## Reset

When rst_n falls, the synchroniser's flops clear at once and irst_n clears bank, the counter,
valid and held_bank, within two clock-to-Q delays and with no clock edge. A second reset in
mid-run therefore drops valid in the period where it occurs, and the sequence then restarts
exactly as after power-up. A reset shorter than a clock period, spanning no rising edge, has the
same effect.

## Verification

The logic has two Icarus testbenches (iverilog -g2012) in tb/, which tb/run.sh runs on the RTL and
on the gate-level netlist that signoff names for the cell (build/rtl/emejit_ctrl.spice, written
as Verilog by rtl/spice2verilog.py and simulated on the kit's cell models). Each figure is the sum
of the two.

- emejit_ctrl_tb counts every output against values that it computes from the rising edges it has
  seen since rst_n rose. It checks all four outputs 1 ns after each rising edge and 1 ns before the
  next one (the read window), flags any output that moves later than 1 ns after an edge without
  rst_n falling, and checks that every output is low 1 ns after rst_n falls. Its sequence is a
  power-up release between two edges, a second reset while valid is high, a 10 ns reset that spans
  no edge during settling, releases 2 ns after and 2 ns before an edge, and a reset held over one
  edge only. Beside the logic it runs the real-number model of the sampler (model/emejit_model.sv)
  from the logic's irst_n, on a DC input of 0.1 V with the loop's design values, and counts a
  failure for every period that valid marks whose held output is more than 1 % from
  vin T / (R1 Co), the value at which the int1 dumps carry the input's charge. It prints
  `failures`.
- emejit_ctrl_reset_tb starts with every flop unknown and rst_n unknown for three edges, then holds
  rst_n low for two periods with the clock running, releases it and runs 40 periods. It counts the
  outputs that are X or Z once while rst_n is low and once after the sequence, and prints
  `unknown_outputs`, the sum.

The planted fault tests/faults/ctrl_valid_early.patch raises valid one period early. The testbench
catches it with 40 failures (20 on the RTL and 20 on the netlist), on a copy of commit dd1e2dd
with the patch applied, after `make build/rtl/emejit_ctrl.spice` and `sh tb/run.sh`.

## Place and route

flow/run.sh runs the same gate-level netlist through the stock ORFS flow for ihp-sg13g2
(/opt/orfs/flow) in build/flow, on two threads, and flow/report.tcl reads the routed result. The
flow keeps its own port buffers, clock tree and hold delays, which the transistor benches do not
simulate. Its settings (flow/config.mk, flow/constraint.sdc):

| setting | value | reason |
|---|---|---|
| clock | 50 ns (20 MHz), 0.1 ns uncertainty | |
| derate | 0.95 early, 1.05 late, cells and nets | |
| corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), repaired together | |
| outputs | settled within 5 ns of the rising edge (output delay 45 ns), hold against 0 ns | the Ds timer starts at the edge, and the phase generator selects its phases with bank |
| rst_n | false path | asynchronous, released through the synchroniser |
| core | 60 um square | the platform's TopMetal2 straps need a core at least 54 um wide |
| CTS | clusters of 8, buffers every 100 um | the Liberty fanout limit of 8 |
| tracks | 0.48 um in x, 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 | on the cells' grid |
| fill | sg13g2_fill_1 and fill_2 only | decap cells placed after routing leave DRC errors |

The slack figures are the worst of both corners, timed on the extracted SPEF with the SDC above.
`violations` is the detailed router's DRC count plus the antenna violations of the final layout.

## Results

Every figure below is from commit aa5b8c8.

| row (limit) | figure | command | run time |
|---|---|---|---|
| logic_bench (0 failures) | 0 (0 RTL, 0 netlist) | `signoff sim signoff/emejit.toml ctrl_bench --out build/runs/ctrl_bench` | 1 s |
| logic_reset (0 outputs) | 0 (0 RTL, 0 netlist) | same run | |
| logic_setup_slack (>= 0 ns) | 3.956 ns (slow), 4.513 ns at fast | `signoff sim signoff/emejit.toml ctrl_flow --out build/runs/ctrl_flow` | 61 s |
| logic_hold_slack (>= 0 ns) | 0.092 ns (fast), 0.373 ns at slow | same run | |
| logic_route (0 violations) | 0 (0 DRC, 0 antenna) | same run | |

The worst setup path is irst_n's output path against its 5 ns budget, and the worst hold path is
a counter bit's own feedback at the fast corner.

At transistor level, the phasegen bench simulates the logic's netlist with the phase generator
(`signoff sim signoff/emejit.toml phasegen --corner tt,ss,ff -j 2 --out build/runs/pg2`, commit
aa5b8c8, 95 to 107 s a corner). Its rows are met at every corner: Ds 10.76, 10.81 and 11.15 ns,
smallest non-overlap 0.40, 0.49 and 0.34 ns, d1 window 8.66, 7.82 and 9.49 ns at tt, ss and ff, no
glitches, and 143.6 uW at tt (112.8 and 183.9 uW at ss and ff). The new flops and the two
next-stage inputs add about 4 to 7 uW, since that bench's 650 ns keep the counter counting
throughout. The bench ends before valid rises, so no committed transistor bench shows valid's
rise yet.
