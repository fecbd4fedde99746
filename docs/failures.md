# Design failures

Each design failure met while building emejit, with its cause and its fix. Newest last.

## Switch sizes scaled from 1 um devices came out about 3 times too resistive
- Seen: the track gate sized 30u/70u (l = 0.3u) measured 437 ohm at tt in bench/switches.sp,
  against 150 ohm predicted.
- Cause: the sizes were scaled from 1 um wide devices, whose conductance per um differs
  (narrow-width effect), and the kit's PMOS model gives less conductance per um in a wide
  single device (at tt, 0.9 V: 126 uS/um at W = 10 um, 69 at 30 um, 35 at 70 um).
- Fix: conductance re-measured on 10 um devices; no device is wider than 10 um, and a wide
  switch is several tgate instances in parallel (switch sizes note, section "Sizes").

## The tgate cell's parameters are not on its .subckt line
- Seen: xschem 3.4.7 writes no parameters on the .subckt line of a cell netlisted as the top.
- Cause: that xschem version's behaviour.
- Fix: the defaults (wn, wp, l) are a .param line inside the cell; an instance's wn=, wp=, l=
  still replace them (checked in ngspice, as the kit's cap_cmim works the same way).

## A netlist without transistors passed make
- Seen: with PDK=sky130A in the environment (this machine's default), the kit's xschemrc read
  sky130A's files, the project's symbols nfet and pfet came out as "IS MISSING", and the
  Makefile's check (a non-empty file) passed.
- Cause: the kit's xschemrc follows the environment's PDK.
- Fix: the Makefile exports PDK=ihp-sg13g2 and fails a netlist that holds "IS MISSING".

## The switch bench's DC sweep failed gmin stepping with the sampler present
- Seen: every point of the DC sweep failed gmin stepping; a run took 5 minutes.
- Cause: top plates and vout float while their switches are off.
- Fix: bench-only 1 Gohm resistors from the top plates to vcm and 10 Gohm from the outputs
  in bench/switches.sp; a run takes about 3 minutes.

## The int1 dump switch misses its window at ss (noted for the next step)
- Seen: bench/switches.sp at ss (1.08 V, -20 C): d1's time constant with 4 pF is 3.0 ns against
  an 8.5 ns window (about 6 % of the charge left), and its Ron varies 6-fold with signal; the
  track gate's is 4.5 ns against the 1.5 ns aim (held error 2.9 mV), d2's 7.5 ns in 38 ns.
- Cause: near the 0.6 V common mode both devices of a gate are close to threshold at 1.08 V and
  -20 C; a wider gate buys little (design review R6).
- Fix (next step, corners): gate boosting of smp, trk and d1 within the 1.65 V oxide limit.

## Yosys could not check the mapped logic
- Seen: `check -assert` failed with "bank used but has no driver".
- Cause: the kit's cells were black boxes without pin directions.
- Fix: the Liberty file is read with `read_liberty -lib` before mapping; each Yosys command is its
  own `-p` (a backslash-newline inside one quoted script broke the make recipe).

## The phasegen bench's glitch counter read zero without running
- Seen: `PPerror: syntax error`, and glitches = 0.
- Cause: a vector named `ne` is an ngspice operator, so the counting loop never ran; a second
  slip, `name_$s[i]`, indexed the list variable `s` instead of the vector.
- Fix: vectors renamed and copied to fixed names before indexing; the counter was then shown to
  count an injected 0.5 ns pulse and a 0.2 ns gap (2 glitches).

## Track gate opened too close to the output gate's closing
- Seen: tn_min 0.29 ns: trk opened only 0.29 ns before out and d2 closed (smp open 0.66 ns less
  a 0.37 ns trk lag); after the fix the p1/p2 gap set the minimum at 0.49 ns.
- Cause: delay lines too short for the drivers' edges.
- Fix: the second delay stage after the bank latch from L = 1 to 2 um (0.75 ns), the p1/p2 delay
  from L = 1 to 1.6 um (0.67 ns).

## The phasegen bench took 330 s
- Cause: a 20 ps output step.
- Fix: 100 ps gives the same figures within 5 ps in 150 s.

## A wide single PMOS carried less current than a narrow one
- Seen: in the OTA draft, one sg13_lv_pmos wider than about 15 to 20 um gave falling current
  (40 um carried less than 10 um); the stage-1 node sat at 0.37 V and the input pair went into
  triode. A check at tt: w = 40u in one finger gives 0.98 mA where four 10u fingers give 1.99 mA.
- Cause: the kit's PSP model of a single very wide finger.
- Fix: devices in fingers of at most 10 um: the project's nfet and pfet symbols take ng and give
  the kit's junction areas for it, so one fingered device simulates as its parallel units (and
  at a quarter of the cost of separate instances, which the first cut used).

## CMFB on the stage-1 loads gave positive feedback
- Cause: the path from the stage-1 loads to the output has two inverting stages.
- Fix: the CMFB drives the stage-2 sinks; stage 1 sets its own common mode through resistors to
  the load gates.

## The OTA's loaded DC gain was 49 dB
- Cause: the 10 kohm R2 load and 1.08 V leave no room for cascodes.
- Fix: a cross-coupled PMOS pair cancelling about 80 % of the stage-1 output conductance: 62 to
  64 dB at every corner.

## The frozen .op of pm1 drifted 22 mV from the settled transient
- Cause: a 1 Gohm hold on vcmfb let off-switch leakage (about 0.15 nA) pull it by 1.5 mV.
- Fix: an inductor (a DC short, open in the band) holds vcmfb at the settled value; with it,
  the .op failed on floating Co/Cf plates (ngspice then silently ran a transient op, in which the
  inductor is no short), fixed by `.option rshunt=1e9` in the frozen-switch benches.

## A larger OTA tail cut the common-mode margin from 60 to 39 degrees
- Cause: the tail's capacitance.
- Fix: reverted to 24 units; the tail keeps 30 mV above Vdsat at ss, short of the 50 mV rule
  (open in signoff/pending).

## The whole sampler's operating point failed
- Seen: the sndr bench's .op failed gmin and source stepping (NaN in the logic's nodes).
- Cause: with the CMFB's control node only on capacitors, the integrators' output common mode has
  no DC solution near its running value, and the off switches leave plates floating.
- Fix: the whole-sampler benches start from zero with the supply ramped over 20 ns (uic), as a
  power-up, under reset; the frozen-switch benches use the inductor hold above.

## The whole-sampler transient took over 3 hours
- Seen: 100 ns of the sndr bench took 150 s.
- Cause: `tran 20p` capped ngspice's step at 20 ps (5,000 points per 100 ns), and about 850
  PSP devices (the OTA's 179 units, the switches' parallel instances).
- Fix: `tran 1n` (the step follows the edges), fingered devices (about 420 left, most in the phase
  generator), reltol 1e-3: the 8.2 us sndr run takes about 20 minutes.

## Two offset mismatch samples stopped with "timestep too small" in the logic
- Seen: `make mc`, samples 4 and 8: "Timestep too small ... trouble with node
  xdut.xctrl.xu1.net1" at 2.66 us and 1.51 us; a sample that does not finish fails the offset row.
- Cause: the bank toggle, enabled by irst_n, mapped to an sg13g2_xor2_1 whose internal node
  stalled ngspice's step in those mismatch draws.
- Fix: the bank flop is cleared by irst_n itself and toggles through an inverter (same
  behaviour: bank A samples first, one period after the release); both seeds then ran through
  3 us without a stall (ngspice on the samples' own decks), and the phasegen bench gives the same
  windows.

## Offset mismatch samples stop at the Ds timer's trip (open)
- Seen: `.ci/run` on a clean clone of 31a6822: sample 9 of 30 stopped with "Timestep too
  small ... trouble with node iref" at 3.96 us. After a 1 pF reference capacitor was added to the
  bias cell (`.ci/run` of 10bf0b3), sample 9 ran but samples 19, 26 and 27 stopped the same way,
  at 5.91, 1.06 and 3.71 us, naming nodes iref, xdut.xctrl.n6 and iref. A sample that does not
  run fails the offset row.
- What the runs show (each sample's own deck, ngspice by hand, 2026-12-20): every stop falls
  12.46 ns into a clock period, 7.4 ns after the rising edge, where the phase generator's Ds
  ramp (xpg.vt, 0.51 V) crosses the trip inverter's threshold (xpg.t1 rising at 0.8 V/ns). The
  step is cut from about 0.15 ns down to 1.25e-21 s without Newton converging, so the named node
  is only where the last iteration moved most (different nodes for the same stop under other
  options). The capacitor did not remove the hazard; that it moved the stops to other samples by changing
  the mismatch draws of the devices after it is a guess, not checked. Sample 26
  stopped at the same 1.06246 us with the KLU solver, with itl4 = 100, with gmin = 1e-10 and
  with abstol = 1e-10; with rshunt = 1e12 it passed that cycle and stopped at 1.46 us, and
  sample 27 at 5.86 us (samples 1, 2, 3, 5 and 19 ran through); method = trap and vntol = 1e-5
  passed its first stop (runs to 1.2 us only). So some mismatch draws make that trip hard for
  ngspice in every cycle; no simulator option tried removes it.
- Cause: not found yet. Newton fails there at every step size, which points at the trip
  inverter's devices (a model discontinuity at that bias in those draws) rather than the step.
- Fix: the next step: the Ds timer's trip stage (a faster regenerative comparator in place of
  the slow ramp through an inverter, which the leaner phase generator for CI time replaces
  anyway), then the whole mismatch run again. The 1 pF reference capacitor stays as a filter of
  the reference input. The offset row stays open in signoff/pending.

## signoff run looked for the logic's schematic where signoff sim did not
- Seen: `.ci/run` on a clean clone: "schematic of emejit_ctrl: there is no file
  build/xschem/emejit_ctrl.spice" for the sndr and phasegen rows (signoff sim had run them).
- Cause: the [[cell]] entry of emejit_ctrl named only its `netlist`; signoff run also reads each
  cell's schematic, whose default path is that of the xschem cells.
- Fix: the entry names build/rtl/emejit_ctrl.spice as its schematic too; a signoff run of the
  phasegen row with it passed (a configuration of that one row, not committed).

## The corners step's whole loop stopped at the Ds trip (work reverted)
- Seen: `.ci/run` on a clean clone of b981d88 (the corners step: a phase generator of small cells
  with an NMOS-against-PMOS Ds trip, boosted switches, the bench fixture with a kit clock buffer):
  sndr at tt and ss stopped with "Timestep too small" at 7.66 and 7.51 us, and offset samples 11
  and 20 of 30 at other times, each 8.4 to 9.3 ns after a rising edge, at the Ds trip; sample 24
  stopped at 83 ns, during reset, in the trip's transition as well (below). sndr at ff ran
  (88.9 dB, d1 residue 1.87 %, 2310 s). The named node differed from stop to stop (iref, the
  clock buffer's inner node, a logic node). A capacitor on the timer's mirror gate (offset sample 7
  of an earlier run) and the trip without its regenerative pull-down (offset samples 8, 6 and 1 of
  the 6dbf9fa run) let those decks, rerun by hand, run to their ends, but the next `.ci/run` stopped
  at the trip again; the sndr deck at ss was stopped by hand before it showed either way. With
  reltol 1e-4, three decks had not stopped after several times the time their stops had taken at
  1e-3, and were stopped by hand before their ends; that run time is more than CI can take.
- What the runs show: offset sample 24's deck of that run (the trip without its pull-down)
  stops at 82.7 ns after 19 s, so it is a short reproducer. With every node saved up to 82.5 ns,
  the only nodes moving are the trip's: the ramp vt at 0.567 V falling at 0.047 V/ns, det at
  0.64 V rising at 0.36 V/ns, detb at 1.02 V falling at 0.92 V/ns, so the stop falls inside the
  first inverter's transition. The same deck runs to its end (1.81 us) with method = trap (273 s,
  12,703 time points, offset 0.58 mV, gain 0.855, drift 0.079 mV) and with vntol = 1e-7 and
  abstol = 1e-13 at reltol 1e-3 (380 s, 17,648 points); with reltol 1e-4 it ran past the stop
  and had not finished after 11 minutes; without the PSP NQS module it stops at the same time.
  These runs were made by hand on the deck's copy, on a machine running other jobs.
- Cause: not found. Newton fails at every step size at the trip, which points at a model
  discontinuity met by some trajectories rather than at the step control.
- Fix: open. The corners step is kept in the history (01df30d to 11cf3df) and reverted in the
  tree, so that the sndr rows, met by the first cut, are still judged; its next attempt starts
  from the Ds trip (signoff/pending, row corners-step).
