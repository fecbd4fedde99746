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

## Offset mismatch samples stop at the Ds timer's trip
- Seen: `.ci/run` on a clean clone of 31a6822: sample 9 of 30 stopped with "Timestep too
  small ... trouble with node iref" at 3.96 us. After a 1 pF reference capacitor was added to the
  bias cell (`.ci/run` of 10bf0b3), sample 9 ran but samples 19, 26 and 27 stopped the same way,
  at 5.91, 1.06 and 3.71 us, naming nodes iref, xdut.xctrl.n6 and iref. A sample that does not
  run fails the offset row.
- What the runs show (each sample's own deck, run directly with ngspice, 2026-12-20): every stop falls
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
- Cause: found later (note "The Newton iterate that stopped the loop diverged in switching
  latches"): a Newton iteration diverged within one long step until the device model returned
  NaN, and ngspice retried every shorter step from that iterate.
- Fix: the 0.2 ns step cap and the breakpoints of that note. The 1 pF reference capacitor stays
  as a filter of the reference input.

## signoff run looked for the logic's schematic where signoff sim did not
- Seen: `.ci/run` on a clean clone: "schematic of emejit_ctrl: there is no file
  build/xschem/emejit_ctrl.spice" for the sndr and phasegen rows (signoff sim had run them).
- Cause: the [[cell]] entry of emejit_ctrl named only its `netlist`; signoff run also reads each
  cell's schematic, whose default path is that of the xschem cells.
- Fix: the entry names build/rtl/emejit_ctrl.spice as its schematic too; a signoff run of the
  phasegen row with it passed (a configuration of that one row, not committed).

## The lean phase generator's done latch did not reset
- Seen: phasegen bench, first try of the rebuilt generator: no phase switched; done stayed high
  and the Ds ramp never started.
- Cause: the rising-edge pulse that resets done came from one long-channel inverter and lasted
  about 0.2 ns, too short to flip the NOR latch through its series PMOS.
- Fix: the pulse's delay is a pgdly stage (about 0.5 ns).

## Bank b's output gate flashed at bank a's sample
- Seen: phasegen bench, second try: out_b 0.51 ns wide, 20 glitches, edges up to 0.61 ns.
- Cause: a long-channel inverter loaded by three gates delayed ha far more on one edge than on
  the other, so the out window (lb) opened before the delayed bank latch had changed.
- Fix: every delay is a pgdly stage (long-channel inverter into a cap_cmim, then two restoring
  inverters, rising and falling delays within 10 %), and the out window opens 1.2 ns after the
  bank latch, a margin of about 0.5 ns over the latch's own delays.

## The inverter trip stage spread Ds over 4 ns
- Seen: phasegen bench with the bias cell: Ds 9.9, 12.6 and 8.5 ns at tt, ss and ff, 12.6 against
  the 12 ns row.
- Cause: the bias cell gives about 10 % less current at ss and the capacitor is 10 % larger, while
  an inverter's threshold near vdd/2 leaves the ramp as far to fall at every corner.
- Fix: the trip stage is an NMOS against a weak PMOS load: its threshold rises against vdd at ss
  and falls at ff, which cancels the ramp's spread (10.5, 10.5 and 10.7 ns).

## The whole loop stopped at the Ds trip with KLU
- Seen: signoff sim sndr at tt with `.options klu`: "Timestep too small; time = 3.13573e-07 ...
  trouble with node vinp", 8.5 ns after a rising edge, where the Ds timer trips.
- Cause: not found. The same deck ran through 400 ns with the default solver, and with KLU and
  rshunt = 1e12.
- Fix: the transient decks use the default solver; KLU was worth only 7 % (tool notes).

## The noise bench counted the bottom plates' noise as charge on Co and Cf
- Seen: the int1 dump term was 80 uVrms at tt and 105 at ss, and 60 % of the variance behind it
  lay above 1 GHz, where the .noise density across Co's top plates stayed near 1 nV/rtHz up to
  10 GHz; OTA1's loop crosses over near 100 MHz.
- Cause: the bench read v(coap, coan), the top plates against ground. The bottom-plate switch's
  thermal noise (4kT x 60 ohm is 1 nV/rtHz) moves both plates of Co together and leaves its
  charge alone, which is what the dump delivers.
- Fix: the bench reads the voltage across each capacitor, top less its shared bottom plate, on
  both sides (noiseless E sources). With the first-cut circuit (01df30d, only the bench changed)
  the int1 dump term became 45, 38 and 46 uVrms and the int2 dump term 20, 25 and 16 at tt, ss
  and ff; the total 95, 102 and 90 uVrms.

## The gate booster did not latch at ss
- Seen: in the first gboost draft, h rose only to 0.78 V at ss (1.08 V), so the boosted gates
  were weaker than unboosted ones (a prototype deck run directly with ngspice).
- Cause: the precharge pulse was about 0.15 ns, too short for MNP to pull the gate of the
  precharge PMOS down against MPR, and the kick came before h had reached vdd.
- Fix: the first two delay stages at l = 0.4u (a pulse of about 0.3 ns), MPR at 0.5u/1u, and
  the kick two slower stages (l = 0.8u) after the pulse ends.

## The switches miss their windows at ss: closed by boosted gates and a bottom plate at vss
- Seen: the note above on the int1 dump switch (d1 3.0 ns, trk 4.5 ns, d2 7.5 ns, held error
  2.9 mV at ss).
- Fix: the NMOS gates of the track and d1 gates are driven to about 1.2 x vdd by gboost, the
  shared bottom plates sit at vss behind an NMOS with the full supply on its gate (nswitch),
  and the d2 gates are 1.5 times wider. The switches bench on 3643fd5 meets the four rows at
  tt, ss and ff (switch sizes note).

## A lower OTA1 zero alone cost the track phase its margin at ss
- Seen: with Rz at 4u (1.1 kOhm) the int1 dump left -0.8 % on Co at every corner, but pm1 gave
  58.1 degrees at ss in the track phase, where the loop gain then crossed 0 dB a second time
  near 360 MHz.
- Cause: the zero cancelled the output pole, and the gain stayed near 0 dB up to where the
  kit's parasitic poles take the phase.
- Fix: Rz at 3u with OTA1's stage-2 current raised 1.5 times (w5 = 240u, w7 = 120u): pm1 gives
  81.4 degrees at ss and the dump bench -0.46 % at ss (ee20d3e).

## The frozen-switch benches stalled on the boosted lines
- Seen: pm1 stopped with 'timestep too small' 1.6 us into a settling transient, pm1 and pm2 at
  their first steps once an inductor of 1e12 H held the boosted line, and pm2 at ss and ff at
  its first steps with a resistor hold too.
- Cause: a boosted level exists only after a rising edge; in a DC operating point the gboost
  output and its precharge gate are held only by leakage. The 1e12 H inductor made the
  transient's matrix ill-conditioned. The pm2 stall, with an off gboost on bank a, was not
  traced further.
- Fix: the holds are 1 ohm to a source during the frozen runs and 1e15 ohm during the
  transients (noise, pm1), whose gboost is started by a rising phase so the level can be read;
  pm2 holds bank b's line at 1.2 x vdd and starts its transient from zero with the supplies
  ramped (uic), as the sndr bench does.

## OTA2 lost its margin at ff behind the boosted track gates
- Seen: pm2 gave 58.6 degrees at ff in the track phase (72.5 at tt in the first cut, 60.7 at tt
  before the fix).
- Cause: the boosted track gates and the bottom plates at vss put bank b's 8 pF on v2 through
  about 100 ohm instead of 300, so the load stays capacitive up to OTA2's crossover.
- Fix: OTA2's Cc from 1.35 to 1.73 pF (34u) and Rz from 2u to 3u: 70.8 degrees at ff (pm2 on a
  copy of its ff deck with only the OTA2 line changed).

## A boosted track line reached 1.70 V at power-up
- Seen: the whole circuit at tt (the sndr deck with the boosted lines saved, ee20d3e) held bank
  a's track line at 1.70 V 81 ns after the supply ramp, during reset; in steady operation it
  stays at 1.44 V.
- Cause: while its phase is high the boosted line floats on CB, and it follows part of the track
  channels' voltage through their gate capacitance. Before the common-mode loops settle, v2's
  common mode moves far from vcm, and the line went with it.
- Fix: a clamp PMOS (MPX, 4u/0.5u) from the line to vdd, gate on vdd, which conducts once the
  line is about |Vtp| above vdd. The same power-up then peaks at 1.57 V at tt; in steady
  operation the clamp leaks a 26 mV droop over a 34 ns window at ff (gboost alone, its track
  load).

## The whole loop stopped at the onset of the Ds trip
- Seen: `signoff sim signoff/emejit.toml sndr --corner tt` (commit ec1c71c, default solver):
  "Timestep too small; time = 4.26295e-06 ... trouble with node iref", 7.9 ns after a rising edge,
  in period 85 of 164. The offset bench's mismatch sample 1 (commit 4eb13e4) stopped the same way
  at 1.31393 us, 8.9 ns after an edge, naming xdut.xbias.pd.
- Cause: sample 1's own deck, rerun directly with ngspice with the Ds timer's nodes saved, shows ngspice taking
  1 ns steps along the linear ramp (the 1 ns cap of `tran 1n`) and accepting one from 7.88 to
  8.88 ns that carried the trip stage's output from 0.08 to 0.40 V, where its feedback NMOS turns
  on. From that point no step converged. The trip node holds a few fF, so the charge-based error
  estimate does not stop such a step. The first cut's stops (the note on the Ds trip above) fell at
  the same place in its timer.
- Fix (partial): the whole-loop decks cap the step at 0.3 ns (`tran 1n ... 0 0.3n`); the same
  deck then ran through the stop. It costs about a quarter more CPU time (259 s against 204 s to
  1.33 us). It is not enough: with it (commit 48649ab) the sndr run at tt and six of the first
  seven offset samples ran to the end, but offset sample 7 stopped at 314.0 ns and the sndr run at
  ss at 663.4 ns, both near the trip's onset and both naming iref.
  A trip stage whose output starts to move early and slowly enough for the step control to see
  it would make the cap unnecessary. A 55 fF cap_cmim on the trip node was tried for that and not
  kept: the weak PMOS load charges it slowly, and Ds at ss moved from 10.50 to 13.74 ns (phasegen
  bench). A stronger load switched off by done (2u/0.5u, gate on done), tried on the samples'
  own decks run directly with ngspice, let sample 7 run past its stop but stopped sample 1 at 510.7 ns, again naming
  iref; a 0.1 ns cap let sample 7 through (101.9 s of CPU to 360 ns, against 76.7 s for the
  switched load with the 0.3 ns cap). Every stop so far names iref or
  the bias cell's mirror gate and falls near the trip's onset, so the coupling of the timer's
  mirror (its drain is the ramp) back into the bias network is the next suspect.

## The lean phase generator did not cut the whole loop's time points
- Seen: sndr deck cut to 400 ns at tt, periods 5 to 7: 268 points a period with the new phase
  generator against 274 with the first cut's (the first cut's deck and netlists of 01df30d, run by
  hand). The falling clock edge now costs about 30 points instead of 59, but the trip and sample
  cluster grew from about 86 to 111 points over 8 to 13 ns after the edge, and the rising-edge
  cluster stayed near 75.
- Cause: the points follow the sequence of events more than the phase generator's size: trip,
  done, d1 and p1 opening, the sample, trk opening, smp closing, out, d2 and p2 closing are five
  instants 0.3 to 0.7 ns apart, each followed by the integrators' own settling, and the d1 dump
  at the rising edge sets the OTA1 transient.
- Fix: open. With the 0.3 ns step cap that the trip needs (the note above), the sndr run at tt took
  1742 s at 362 accepted points a period, and an offset sample (36 periods) about 340 s, against
  the 8-minute budget of a whole-loop run.

## The whole loop still stopped near the Ds trip with the step capped
- Seen: offset mismatch sample 7 (commit 48649ab) stopped at 314 ns and the sndr run at ss at
  663 ns, both with "Timestep too small ... trouble with node iref", the phase generator's
  mirror gate (net ipg at the top level).
- Cause: that node is the gate of the timer's 1:1 mirror, fed by a current source from the bias
  cell and holding only the two 2u/2u gates. The ramp's fast edges (the regenerative pull-down at
  the trip, the precharge after it) kick it through the mirror's gate overlap, and Newton failed
  to follow. An ideal 1 pF from that node to vss let sample 7's own deck run to its end (1.81 us,
  559 s on a loaded machine).
- Fix: a 0.95 pF cap_cmim (Cg, 25 um square) from the timer's mirror gate to vss in pgtimer. The
  mirror settles in about 10 ns through the diode's gm, so start-up and Ds are unchanged (phasegen
  bench at tt: Ds 10.48 ns against 10.51 before).

## The first cut missed the two-tone row at ss
- Seen: `signoff sim signoff/emejit.toml twotone --corner ss` on commit 2dca642 (the first cut's
  circuit with the new two-tone bench): in-band SNDR 53.7 dB against 58, third-order products at
  -51.9 dBc, 1378 s.
- Cause: the distortion that the single-tone run hides out of band (full-band THD -41.7 dB at ss in
  the first cut): the near-threshold transmission gates at 1.08 V and -20 C and the incomplete int1
  dump (design review F2, F6).
- Fix: the boosted d1 and track gates, the bottom plates at vss and OTA1's faster settling; the
  row's figure at every corner comes from the `.ci/run` named in the README.

## First DRC runs of the drawn OTA1 and its gates
- Seen: `signoff run` of OTA1 alone (its own configuration, not committed), `--only drc`:
  V1.c (76), V1.c1 (38) and M2.c1 (8) at the gate contacts and at the start of each drain bus,
  NW.d, NW.e and LU.b at the left end of the PMOS rails, M2.b (2) where the input pair's two
  drain buses reach their tracks. The first run of the gates gave NW.d on the small gates,
  and the first int1 run NW.b between neighbouring gates and M3.b at each gate's vss pin.
- Cause: the via1 pads on the generator's 0.16 um gate bar were drawn 0.2 um tall, which
  leaves 0.005 um round the 0.19 um cut against 0.01; the buses began at the centre of their
  first via; the supply rails ran out of the n-well, with their taps; the via2 pads (0.4 um) of
  the drain buses came within 0.11 um of the other bus; the n-well of a 1 um gate came within
  0.17 um of its NMOS, neighbouring wells were 0.6 um apart (0.62), and the vss pin had a 0.1 um
  gap between its via pad and its wire.
- Fix: gate vias get 0.3 x 0.22 um metal1 pads, raised 0.03 um so they keep 0.18 um from the
  strips; buses start 0.25 um before their first via; the well covers the supply columns and
  starts 0.4 um below the first tap; the pair's buses sit 0.43 um apart with 0.21 um via pads;
  the gate's well starts 0.2 um below its PMOS rail and gates are 1.5 um apart. Every later run
  of int1 had no DRC error.

## The resistors did not match in LVS
- Seen: the first LVS of OTA1: "the resistor ... has no EXTBlock (111/0), so it is no device",
  rppd 0 in the layout against 4 in the schematic.
- Cause: Magic writes rppd without the EXTBlock layer, which the kit's LVS deck needs to
  recognise the device (a known trap of Magic on this kit).
- Fix: `make layout` runs layout/extblock.py after Magic, which copies each resistor cell's pSD
  shape to EXTBlock, as the kit's rppd PCell draws it. OTA1 and then int1 matched.

## The int1 configuration could not judge a row from the pm1 deck
- Seen: `signoff run signoff/int1.toml` on the extracted int1 with the pm1 deck as its bench:
  "pm_int1_extracted: bias has no layout yet; met on the schematic", SIGNOFF FAIL, although
  every corner met 60 degrees.
- Cause: a row of a configuration of kind analog is judged only on drawn cells, and the pm1
  deck takes int1's bias from the bias cell, which is not drawn.
- Fix: bench/int1_gain.sp biases int1 from the bench alone (10 uA into ib and an NMOS replica
  of one sink unit for vb, as the bias cell makes them), and the configuration's rows are
  OTA1's DC gain and the settled bias from it. The configuration then ended SIGNOFF PASS. The
  pm1 figures on the extracted int1 stay in the layout note as the loop's margins.

## The gate boosters lengthened the summing-node lines
- Seen: the first int1 layout with the two gboost cells (LVS match) had 170 and 150 fF of
  wiring on g1p and g1n and 150 and 175 fF on v1p and v1n, against 145, 123, 126 and 152 fF
  before the boosters (`make pex`).
- Cause: the boosters took the left end of the upper row, but R1 and C1 still began at the left
  of the lower row, so the g1 and v1 lines of the channel ran from there past both boosters to
  the d1 gates and OTA1.
- Fix: the lower row starts past the two boosters, under the d1 gates: 145, 123, 126 and 152 fF
  (commit 0022b6f).

## The boosted lines carried more wiring than estimated
- Seen: with the boosters drawn, d1ah and d1bh carried 52 and 57 fF of wiring, 11 fF of it
  from d1ah to d1ab, where the schematic estimated 20 fF a line.
- Cause: inside the booster h ran beside inb, and in int1's channel d1ah ran beside d1bb. The
  inverse enable falls while h rises, so its coupling loads CB about twice over. The lines
  themselves are long, because bank b's line passes bank a's booster.
- Fix: h is the lowest line inside the booster, with vss beside it, and d1bh and d1ah are the
  top lines of int1's channel: 42 and 50 fF, of which 3.5 and 3.7 fF to the enables (commit
  0022b6f). That is still above the estimate. The dump bench on the extracted int1 at ss leaves
  -0.94 % on Co, against -0.46 % on the schematic without wire loads (row dump_residue_block,
  within 2 %).

## pm1 stalled at ss once the wire loads were dropped
- Seen: with the four estimated wire loads removed from spice/int1.spice (commit 21e4b71),
  `signoff sim signoff/emejit.toml pm1 --corner ss` stops with 'timestep too small' within
  the first 6 ps of its first transient (node vb1), and so does the same bench on the
  extracted int1. reltol=1e-4 only moved the stop to 5.1 ns. tt and ff run.
- Cause: numerical, not traced further. With the loads back the schematic gives 81.4 degrees
  at ss, and either pair alone (50 fF on g1p and g1n, or 20 fF on d1ah and d1bh) is enough
  (copies of spice/int1.spice, not committed).
- Fix: pm1's settling transient starts from zero with the supplies ramped over 20 ns (uic), as
  pm2's does, and bank a's dump phase rises at 30 ns, after the ramp. `signoff sim
  signoff/emejit.toml pm1` at b981d88's bench: 81.4, 79.3 and 76.7 degrees at ss, tt and ff.

## The regenerative Ds trip stopped the whole loop in ngspice
- Seen: a `.ci/run` on a clean clone of 6dbf9fa (stopped early): 5 of the 17 whole-loop runs that
  had got that far (sndr at tt and ss, offset samples 1, 6 and 8) stopped with "Timestep too
  small", each 8.3 to 9.2 ns after a rising edge, at the onset of the Ds trip, naming iref, the
  clock buffer's inner node or a logic node. The mirror-gate capacitor above had not removed it.
- Cause: the trip stage's feedback NMOS (MNf), which pulled the ramp down as soon as the trip
  began. The decks of offset samples 8, 6 and 1 and of sndr at ss, rerun directly with ngspice with MNf's gate
  tied off (the same devices, so the same mismatch draws), ran past the times at which they had
  stopped.
- Fix: MNf removed. The two inverters after det square the edge, and the phasegen bench gives Ds
  of 10.48, 10.43 and 10.81 ns at tt, ss and ff with every phase row met.

## The noise bench stopped at ff once int1 lost its wire-load estimates
- Seen: `.ci/run` on a clean clone of b981d88: the noise bench at ff stopped 2.5 ps into its
  settling transient ("Timestep too small", node vb1). Started from zero with a supply ramp, as
  pm1 now is, it ran but its frozen .op sat 219 mV from the transient at ff (row
  noise_bias_settled) and the continuous term read 50.7 mV.
- Cause: the same fragility as pm1's at ss: int1 is drawn, so its schematic carries no wire load,
  and the summing nodes and boosted lines hold too little capacitance for the frozen benches'
  start.
- Fix: the bench puts int1's extracted wiring on those four nets (145, 123, 42 and 50 fF, from
  build/extracted/int1.spice), since the sign-off still simulates int1's schematic. `signoff sim
  signoff/emejit.toml noise`: 98.6, 106.1 and 92.2 uVrms at tt, ss and ff, every noise row met.
## The whole loop stopped at the Ds trip
- Seen: `.ci/run` on a clean clone of b981d88 (the corners step: a phase generator of small cells
  with an NMOS-against-PMOS Ds trip, boosted switches, the bench fixture with a kit clock buffer):
  sndr at tt and ss stopped with "Timestep too small" at 7.66 and 7.51 us, and offset samples 11,
  20 and 24 of 30, each inside the Ds trip's transition; sndr at ff ran (88.9 dB, 2310 s). The
  step fell to 3.75e-22 s before ngspice gave up, and the node it named differed from stop to stop
  (iref, vinp, clk, the clock buffer's inner node, a logic node). The corners step was reverted in
  41feec5's tree for it and restored in the next commit. With method = trap (becb0c8's `.ci/run`
  on a clean clone), offset samples 12 and 25 of 30 stopped the same way.
- What the runs show (decks rebuilt by `signoff sim` on 2026-12-21 and run directly with ngspice on
  this machine, one thread each): the stops are the same from machine to machine (sndr at tt
  stopped at 7.66396 us, as in CI). Offset sample 11 with vntol = 1e-7 and abstol = 1e-13 stopped
  at 264.3 ns, and that stop stayed put with itl4 = 100, gmin = 1e-10 and pivtol = 1e-9; every
  other setting tried (vntol and abstol tighter, chgtol, trtol, rshunt, pivrel, KLU, trap) changed
  the run from its first nanoseconds and moved its stops elsewhere or past the run's end. With
  `set ngdebug`, offset sample 12's deck (trap) prints "non-convergence, node iref is nan" at its
  stop: a Newton iterate turned to NaN, every node with it, and ngspice started each smaller step
  from that iterate, so no step size could converge; the node named is only the first in ngspice's
  order. At the last accepted point every node was within -0.14 to 1.41 V, the step was at its
  0.3 ns cap and the trip's first inverter output (detb) had moved 0.6 V in that step; in the trips
  before it detb moved 0.5 to 0.8 V in one step. Smaller steps there (a dummy source's
  breakpoints every 0.1 ns around the trip: 51 ps steps, 75 % more time points) still left 0.5 V a
  step, since the trip's inverter switches within about 50 ps. Which device model returns the NaN
  is not found.
- Tried: the whole-loop decks ran a transient that stopped once more from the start with the
  step cap at 0.25 ns (commit 3839471). Offset samples 12 and 25 then ran to their ends on the
  second try (sample 12 at -4.17 mV; with the other 28, mean -0.12 mV and sigma 2.56 mV, computed
  from the post scripts' figures), but signoff counts a run whose log shows a stopped transient
  as giving no value, and rightly: the stop is a failure of the run, so the rerun was taken out.
- Kept: method = trap for the whole-loop decks, which takes fewer time points (offset sample 24:
  12,703 with trap, 17,648 with gear at vntol = 1e-7 and abstol = 1e-13; sndr at tt: 59,431 with
  trap, 1766 s) with the same figures (sndr at ss 64.8 dB with trap, 64.4 dB with gear at those
  tolerances, before the driver change below).
- Closed: the note "The Newton iterate that stopped the loop diverged in switching latches" below
  (the 0.2 ns step cap and the breakpoints).

## The int1 dump's gate booster never started at ss in the whole loop
- Seen: sndr at ss (the deck of the corners step with method = trap, run directly with ngspice): 64.8 dB in
  band but THD -28 dB and a d1 residue of 27.7 % (2.1 % at tt). A 1.3 us copy of the deck with
  more nodes saved showed the boosted d1 line at 0.55 to 0.62 V through the dump window at ss
  (1.44 V at tt), so the dump's NMOS halves stayed nearly off and Co emptied through the PMOS
  halves with a time constant of about 4 ns; the residue grew from 9 to 27 % over the first 25
  periods. The switches bench, which drives gboost with aligned edges, had met every row at ss.
- Cause: gboost precharges its line only while its in is high and its inb already low (about
  0.3 ns, until its own delayed copy of in rises). In the loop, d1ab (the PMOS gates of four
  50 um dump gates, from a 5u/10u stage one inverter after d1) fell 0.24 ns after d1 rose at ss,
  so the precharge window closed before it opened and the kick lifted the line from 0 V.
- Fix: the d1 drivers' complement stage is 20u/40u (four fingers) and their first stages 4u/8u;
  the skew falls to 0.07 ns at ss, the line reaches 1.36 V and the dump residue is -2.7 to
  +0.7 % over the same periods (the same short deck with the new sizes). The phasegen bench
  still meets every row at tt, ss and ff with both driver changes (Ds 10.43 to 10.80 ns,
  non-overlap at least 0.34 ns at ff against 0.3, d1 window at least 7.47 ns, 100 to 168 uW). The track gates' booster reaches only about
  0.7 V at ss in the loop as well (skew 0.13 ns; its complement drives eight 50 um PMOS gates);
  with the track drivers' true output cut from 4u/8u to 1u/2u (it drives gboost's input alone)
  the skew is 0.04 ns and the line 1.31 V at ss (the same short deck).

## The Ds timer and the held value miss at the crossing corners
- Seen: `make crossings`' short benches (signoff sim on ac62eb4's schematics, doc/crossings.md):
  Ds 12.74 ns at fast devices, 1.32 V, 85 C with slow passives (limit 12 ns); a d1 window of
  6.27 ns (limit 7) and a held-value error of 1.19 mV (limit 1 mV) at slow devices, -20 C with
  fast passives. Every row holds at the locked corners, where process and passives move together.
- Cause: the Ds ramp is a current into a cap_cmim, and the trip was sized so that the NMOS
  threshold cancels the capacitor's spread when both move the same way; against each other the
  two spreads add. The held-value miss comes where the track gates are slowest and the capacitors
  smallest; the shares were not separated.
- Fix: the rebuilt Ds timer (note "The Ds timer followed the passives and the temperature"): Ds
  9.94 to 11.62 ns and a d1 window of at least 7.47 ns at the seven corners. The held-value miss
  stays open (signoff/pending, row crossings).

## The Newton iterate that stopped the loop diverged in switching latches
- Seen: offset mismatch samples 12 and 25 (64d9f49) stopped at 314.27 ns and 1.46 us, and, with
  the drawn int1 in the loop and the shorter offset deck, samples 9, 11 and 14 of the first 19
  stopped at 214.2, 564.3 and 82.9 ns, each with "timestep too small".
- What the runs show: ngspice run directly under gdb with the floating-point invalid-operation trap
  enabled (a preloaded library calling feenableexcept) stops at the first NaN. In every case it is
  raised inside the PSP model's evaluation (psp103.osdi), in a device of a stage that switches in
  that step: the d1a gate booster's kick NMOS (sample 12), a gate of the phase generator's output
  logic (sample 25), the trip's second inverter (sample 9) and the done latch (sample 14). The
  solution vector of that iteration, read from the model's arguments, held node voltages of
  1e6 to 3e8 V around the d1a booster: the Newton iteration had diverged over several steps
  within one 0.3 ns time step that held a latch's whole transition. The OSDI interface evaluates
  the model at the last iterate, not at a prediction from the accepted points, so every shorter
  retry started from NaN.
- Cause: a latch or booster that regenerates within one step, where the capacitive diagonal
  (C over a 0.3 ns step) no longer dominates its feedback gain, with a device model that has no
  voltage limiting, and a simulator that cannot step back from a NaN iterate.
- Fix: the bench fixture places breakpoints through the Ds trip window (8 to 13 ns after each
  rising edge) and in the 4 ns after each falling edge, and the whole-loop decks cap the step at
  0.2 ns instead of 0.3 ns. The breakpoints alone were not enough: samples 9, 11 and 14, rerun by
  hand with them, ran to their ends (about 9400 time points against 8500), but in the mismatch
  run with them (`signoff sim ... offset --samples 30`, 0e8ef53) samples 12 and 15 stopped at
  264.2 and 164.4 ns, sample 15 in a 0.3 ns step across the done delay stages (dd reached
  1.5e9 V in the diverged iterate). Their decks with a 0.2 ns cap ran to their ends (11,173 and
  10,994 time points) and with 0.15 ns as well (12,754 and 12,753). The 0.2 ns cap costs about
  17 % more time points than 0.3 ns. `pivrel = 1e-2` (the sparse
  solver's pivot threshold, default 1e-3) is set for every bench: the noise bench's first
  transient step from its frozen .op diverged the same way with the drawn int1 and ran with it
  (also with KLU or gmin = 1e-10); it did not by itself stop the loop's divergences.

- Fix: for Ds and the d1 window, a ramp capacitance that follows the devices and a trip level that
  holds over temperature (the note "The Ds timer followed the passives and the temperature"
  below). The held-value miss stays open (signoff/pending, row crossings).

## The Ds timer followed the passives and the temperature
- Seen: the Ds timer alone (pgtimer and the bias cell, done from a square wave, ramp and trip
  time from done falling; run directly with ngspice on ac62eb4's cells): 8.81 ns at tt, 6.73 ns at
  slow_fastpass, 7.98 ns at ss and 9.09 ns at slow_hot. The passives corner alone moved it by
  19 % and temperature by 14 %, where the slow corners leave about 10 % either way once the gate
  delays that Ds and the d1 window carry are counted.
- Cause: the ramp capacitance was a cap_cmim alone, which moves 10 % with the passives whatever
  the devices do; and the trip stage, a short NMOS against a weak PMOS load, sat below its
  zero-temperature-coefficient bias, so its trip level fell when hot (0.59 to 0.52 V at ss) and
  the ramp had further to go.
- Fix: two thirds of the ramp capacitance is an NMOS gate (Cn), and MNt is a 1u/1u NMOS against
  the reference current mirrored into a PMOS source, near its zero-temperature-coefficient bias.
  The timer alone then moves by 4 % with the passives and by -3 % with temperature, and the
  phasegen bench meets every row at the seven corners (Crossings of the corner ranges, runs on the
  rebuilt Ds timer).

## A short-channel reference mirror spread Ds under mismatch
- Seen: with the timer's mirrors at 1u/0.3u, the phasegen bench met every row at the seven
  corners with about twice the margin of the 2u/2u mirror (phasegen decks run directly with ngspice, Ds 9.78 to 11.14 ns, d1
  window at least 7.58 ns), but the timer alone at tt over 12 mismatch draws of the kit's models
  (seeds 1 to 12) gave a ramp and trip time of 9.32 ns with a sigma of 10.4 %, against 2.5 % for
  the first cut's timer.
- Cause: a 0.3 um^2 mirror device has about 3.5 times the threshold spread of a 4 um^2 one, and
  the ramp current follows the difference between the two.
- Fix: the mirrors stay at 2u/2u. The corners then fit with about 0.4 ns to spare at each end.

## A mismatch sample still stopped at the rebuilt Ds trip
- Seen: offset mismatch samples built from the offset bench's deck of 2f416ce (the kit's
  mismatch models, ngspice on this machine): seeds 12, 20, 24, 25, 26 and 27 ran to their end,
  and seed 11 stopped with "Timestep too small ... trouble with node iref" at 1.26456 us, 9.56 ns
  after a rising edge. The same deck with the timer's nodes saved shows vt falling at 0.09 V/ns with the
  step at its 0.3 ns cap, det at 0.52 V and rising, and detb leaving vdd (0.24 V in the last
  accepted step). trip had not moved yet. In the periods before, trip rose 9.93 ns after the edge.
- Cause: not found. As in the first cut, the stop falls where the first inverter after det starts
  to switch. The slower det did not stop detb from swinging within one or two steps, because MN1
  (2u/0.13u) has a high gain at that point.
- Tried, run directly with ngspice: the same deck with MN1 at 0.5u/1u passed the stop (to 1.27 us, where the debug
  run ended), and detb then falls over 0.6 to 0.8 ns. It also delays the trip by 0.1 to 0.6 ns,
  most at the fast and hot corners (timer alone), which would take Ds at fast_slowpass past 12 ns,
  so it was not kept.
- Fix: the 0.2 ns step cap and the breakpoints (note "The Newton iterate that stopped the loop
  diverged in switching latches"): the mismatch run of 74fc6ae ran all 30 samples to their ends.


## The int1 dump's residue followed v1's slope
- Seen: the clean-clone run of ac62eb4 left 2.09, 2.51 and 1.78 % of the held value on Co at
  the end of the worst int1 dump (sndr at tt, ss and ff), against the 2 % row d1_residue.
- Cause: at the end of d1 Co's top plates sit on OTA1's summing nodes, so Co keeps OTA1's input
  error. A fit over the 128 recorded dumps of that run at ss (a numpy fit outside the post script, from its phases.dat and
  sndr.dat) gives -1.21 ns times v1's slope at that instant plus 0.29 % of the held value, with
  5 uV rms left over. The error is the ramp that R1 drives through C1 over OTA1's gain-bandwidth
  (140 MHz at ss), not unfinished settling.
- Fix: OTA1's gm raised about 1.55 times at the same Cc (pair 70u/0.5u, cross-coupled PMOS 4.4u),
  stage 2 at 692 uA a side and Rz at 590 Ohm (design notes, "OTA1 and the int1 dump"). A 1.8 us
  copy of the sndr deck at ss (not committed) fits 0.80 ns instead of 1.21 ns on the same dumps.

## A smaller OTA1 Miller capacitor cost the common-mode margin
- Seen: copies of the pm1 deck at ss with OTA1's line changed (not committed): Cc from 1.35 to
  0.86 pF (wc = 24u) raised OTA1's gain-bandwidth from 140 to 208 MHz, but the common-mode loop's
  margin in the track phase fell from 64.4 to 53.0 degrees (51.5 with the stage 2 of 692 uA).
  Rz at 5u gave 55.2 degrees, and the track phase's differential loop gain then crossed 0 dB
  again near 420 MHz with 38 degrees of margin. More capacitance on vcmfb (0.94 pF) made the
  common-mode margin worse (43.6 degrees).
- Cause (most likely, not traced further): for the common mode, Cc couples the output to the stage-1 node, whose common-mode
  impedance rises above the pole of the load gates behind Ra and Rb, so a smaller Cc lowers the
  damping of the common-mode loop near its 12 to 14 MHz crossover.
- Fix: the gain-bandwidth comes from a wider and shorter input pair at the same Cc, which left the
  common-mode margin at 67 to 70 degrees (pm1, every corner).

## Cross-coupled Miller capacitors slowed the int1 dump
- Seen: 0.5 pF from each OTA1 output to the opposite stage-1 node, in series with 2 kOhm (ideal
  elements in a copy of the decks, not committed), lowered the differential Miller capacitance
  at low frequency only: 194 MHz of gain-bandwidth at ss with a common-mode margin of 69 degrees.
  A 1.8 us copy of the sndr deck at ss then fitted 0.92 ns on v1's slope, but -1.13 % of the held
  value (+0.29 % before) and worst single dumps of 5.6 to 6.4 %.
- Cause: the pair of paths forms a pole-zero doublet below the loop's crossover, whose slow
  component is still there at the end of the 7.5 ns window.
- Fix: not kept; the pair's gm was raised instead.

## The whole loop stopped at the Ds trip at tt and ff with the new OTA1
- Seen: `signoff sim signoff/emejit.toml sndr` on commit 7dc065b (OTA1 resized for the int1
  dump's residue): "Timestep too small ... trouble with node iref" at 3.46396 us at tt and
  2.91454 us at ff, 9.2 and 9.5 ns after a rising edge, at the onset of the Ds trip. The run at ss
  went to its end. The clean-clone run of ac62eb4 had run all three corners to their ends.
  A copy of the tt deck with the fixture's trap line left out (gear, run directly with ngspice,
  not the project's deck) stopped earlier, at 1.31396 us, 9.2 ns after an edge, naming xdut.bank.
- Cause: not found; it is the stop of the note "The whole loop stopped at the Ds trip", where a
  Newton iterate turns to NaN at the trip's onset. Three stops in four whole-loop runs of the
  new OTA1, against none in the three of ac62eb4's clean-clone run, suggest that the new OTA1
  makes it likelier. One suspect, not tested: the cross-coupled PMOS now cancel more of the
  stage-1 conductance (4.4u against 2.6u), so an iterate far from the solution can see a
  negative conductance there.
- Fix: the 0.2 ns step cap and the breakpoints (note "The Newton iterate that stopped the loop
  diverged in switching latches"). With them and the rebuilt Ds timer, sndr with this OTA1 ran to
  its end at tt, ss and ff (`signoff sim signoff/emejit.toml sndr --corner tt,ss,ff`, 74fc6ae).

## int1_gain stopped at its start at tt with the new OTA1
- Seen: `signoff run signoff/int1.toml` on commit 7dc065b: the int1_gain bench at tt stopped
  2.5 ps into its settling transient ("Timestep too small", node ib), on the extracted int1;
  ss and ff ran (62.4 and 62.7 dB).
- Cause: the same fragility as pm1's and the noise bench's starts from the .op (notes above):
  not traced further.
- Fix: the transient starts from zero with the supplies ramped over 20 ns (uic), as pm1's does.
  The stopped deck, changed only so, gave 62.5 dB at tt (run directly with ngspice, commit 7dc065b's extraction).

## The clean clone had no merged int1 netlist
- Seen: `make netlist layout build/layout/int1.pex.spice` in a fresh worktree stopped with
  "extracted of int1: there is no file build/layout/int1.pex.spice"; after that was mended (83beaa8),
  the `.ci/run` of 214cd4c on a clean clone (2026-12-21) ended `signoff run signoff/int1.toml` in
  SIGNOFF FAIL with the same message for pex and int1_gain. In the working tree the file was there
  from an earlier run, so the checks run in it had passed.
- Cause: two slips in the Makefile. The rule's `signoff extract` read signoff/int1.toml, whose
  extracted key names the file that the rule writes, and refused to run without it; and the test
  target named $(INT1_PEX) before the variable was set further down, so make read it as empty and
  never built the file.
- Fix: the rule extracts through a copy of int1's configuration without the extracted key
  (build/layout/int1.magic.toml, 83beaa8), and the int1 layout names are set at the top of the
  Makefile (8a238c3). The clean-clone `.ci/run` of 8a238c3 built the file and signed int1 off.

## make sim stopped at once on a fresh clone
- Seen: `make sim CORNER=tt` on a fresh clone (design review G1) stopped with "extracted of int1:
  there is no file build/layout/int1.pex.spice"; `make mc`, `make accuracy` and `make crossings`
  the same, and no README command installed the Python packages that the post scripts import.
- Cause: those targets depended on `netlist` alone, and the merged int1 netlist and the packages
  were built or installed by `make test` and `.ci/run` only.
- Fix: every target that simulates depends on `prereq` (the netlists, int1's GDS and merged
  extraction, and requirements.txt installed once), and `.ci/run` calls `make sim BENCH=dump
  CORNER=tt` on the clean clone before `make test`, so that a missing prerequisite fails CI.

## The next stage kept a quarter of each sample at ss
- Seen: in the sndr run at ss the held output fell from 0.135 V to 0.037 V in the 4 ns reset
  window (design review G3), so 27 % of each sample stayed on the load and about 3 % of the
  previous sample entered the next held value and, through Co, the int1 dump.
- Cause: the fixture's reset gate (6u and 12u at 0.13u, driven to vdd) has about 0.5 V of gate
  drive at 0.6 V on 1.08 V and -20 C.
- Fix: the next stage has its own file (bench/nextstage.spice): a 20 um NMOS whose gate the
  bench drives to a fixed 1.5 V at every corner, within the 1.65 V oxide limit, beside the PMOS.
  A deck of the gate alone at ss with 0.5 pF charged 0.15 V off vcm, run directly with ngspice,
  left nothing measurable after 4 ns (the old gate left 39 %). The sndr run prints the residue
  left on the load as a row of its own.

## The noise bench stopped in its first picoseconds at three crossing corners
- Seen: `signoff sim build/crossings/crossings.toml noise` (commit 8d726bf, 2026-12-22) stopped at
  0.04 to 0.3 ps into its settling transient at slow_fastpass, fast_slowpass and fast_hot_lowvdd
  ("Timestep too small", nodes vb2 and ib1); slow_hot and the three locked corners ran.
- Cause: the settling transient started from the .op, as pm1's and int1_gain's once did, and
  stopped the same way. A tighter step cap, trap integration and a smaller gmin did not help
  (copies of the slow_fastpass deck run directly with ngspice).
- Fix: the transient starts from zero with the supplies ramped over 20 ns (uic), and the gate
  boosters are kicked after the ramp (d1a at 30 ns, trka at 45 ns). The same command then ran at
  all seven corners (tt 94.98, ss 102.73, ff 88.37 uVrms, against 94.7, 102.0 and 88.3 before).

## The logic's testbench released its reset on a clock edge
- Seen: the self-checking testbench of emejit_ctrl counted 94 failures on the gate-level netlist
  and none on the RTL.
- Cause: the bench's power-up release of rst_n at 2.5 periods fell exactly on one of its own
  rising edges (25 + 50k ns); the RTL counted that edge and the kit's cell models did not.
- Fix: the release falls halfway between two edges (3 periods), as in the bench fixture.

## The ORFS power grid did not fit a small core
- Seen: the logic's flow stopped at PDN-0185 with a core at 20 % utilisation.
- Cause: the platform's TopMetal2 straps need a core at least 54 um wide.
- Fix: a die of 100 um and a core of 60 um square (flow/config.mk).

## signoff voided the logic's first command bench
- Seen: `signoff sim signoff/emejit.toml ctrl_bench` refused the run: the command never read
  $SIGNOFF_NETLIST.
- Cause: the bench simulated the RTL only.
- Fix: rtl/spice2verilog.py writes the netlist that signoff names back as Verilog on the kit's
  cell models, and the testbenches and the flow run on it too. OpenSTA's Verilog reader rejected
  `input wire` declarations (STA-0171), so the script writes plain `input` and `output`.

## pm1's frozen .op failed with int2 behind int1
- Seen: with R2 ended on int2's summing node (design review G6), gmin and source stepping
  failed at pm1's .op, and ngspice fell back to a transient operating point that left every
  output at 0 V, so the margins could not be measured.
- Cause: two integrators with no DC feedback in a row.
- Fix: `.option gmin=1e-11` in bench/pm1.sp. An inductor across v2 made it worse; rshunt of
  1e8 also converged but moved OTA1's DC gain by 1 dB.

## int2's dump loop alone has a pole just outside -1
- Seen: in the switches bench, whose int2 has no int1 dump beside it, an error at half the
  sample rate grew by about 3.5 % a period.
- Cause: without int1's path the int2 loop has its pole at 1 - a2, and the top-plate parasitics
  put a2 a little above 2.
- Fix: the bench starts its sine under a raised-cosine envelope over 1 us and prints the part
  that alternates from bank to bank (held_alt_mv, at most 0.03 mV). In the whole loop the poles
  are those of the design notes.

## The int2 step was read with the wrong summing-node term
- Seen: the first fit of a2 in the sndr run read 2.18 on a 2.00 pF C2, with fit residuals of 5
  to 6 mV.
- Cause: each interval ended after d2 opened and left out OTA2's input error, which put the end
  of each interval inside the next int1 dump's transient.
- Fix: each interval ends just before the switch opens, and the summing node's voltage enters
  with its own fitted capacitance for each state of Cf. The residuals fell below 1 mV and a2 read
  2.05, for which C2 grew to 2.05 pF. The fit still moves a1 and a2 by about 2 % with the part of
  each window that it takes as settled (signoff/pending, loop-coefficients).

## The noise bench read a different int1-dump term with the next stage's reset gate on its load
- Seen: with bench/nextstage.spice in place of the bare load capacitors (reset gate held off),
  `signoff sim signoff/emejit.toml noise --corner tt,ss,ff` on 3a8e74b ran at every corner but
  read the int1-dump term at ff as 20.3 against 44.3 uVrms (tt and ss moved by under 2 %).
- Cause: not found. In the d1 phase the output gates are open, so the load should not reach Co.
- Fix: none yet; the bench keeps its bare load capacitors, which are the next stage's own
  capacitance with its reset gate off.

## The model bench stopped at the switches deck's probes inside int1
- Seen: `signoff sim signoff/emejit.toml model --corner tt` on 87d69cf stopped with "no such
  vector xint1.xbd1a.pg" in the switches deck, and so did the model bench of that commit's
  `.ci/run`, which was stopped.
- Cause: the model bench writes its own decks from signoff's header and netlist. The drawn int1
  comes as Magic's flat netlist, whose net is xint1.xbd1a_pg, and signoff renames such probes in
  its own runs, which the model bench did not.
- Fix: the model bench renames a probe below an instance inside int1 the same way (tested in
  tests/test_model.py).

## The logic in d_cosim cut a whole-loop run by a quarter, not a half
- Seen: with the logic's gate netlist in Icarus through d_cosim (doc/attempts/ci-time-1.patch on
  f29cbec), `signoff sim signoff/emejit.toml sndr --corner tt` took 1098 s at 836 time points a
  period, against 21 to 26 minutes at 396 to 429 points a period in 11ca0f1's CI, while the logic
  as transistors holds 398 of the loop's 890 devices and half of each run's time (a 410 ns copy
  with ideal sources in its place ran in 32.0 s against 67.6 s).
- Cause: any XSPICE event-driven part in the deck (one adc and dac bridge pair was enough) raised
  the time points by about 70 % in the loop's own event clusters, whatever the bridges' delays.
- Fix: not taken (doc/attempts/ci-time-1); the CI time stays open (signoff/pending, ci-time).

## The model missed the circuit's two-tone distortion at tt by 25 dB
- Seen: the model read 97.4 dB in band with two tones at tt (block runs of `signoff sim
  signoff/emejit.toml model --corner tt`, 2026-12-22), the transistors 72.7 dB (`signoff sim
  signoff/emejit.toml twotone --corner tt`), with their error on the third-order products (bin 9
  at -70.6 dBc, bin 3 at -77.9 dBc).
- Cause: the model's hold pedestal was a gain and an offset only. The switches bench's held output
  carries a cubic term in v2 (0.0121 V/V^3 at tt), taken to be Co's charge sharing with a load whose
  junctions depend on the voltage (not separated by a run from the track gates' share); the int1 and int2 dumps' residues and OTA1's static gain are linear to a
  few uV in the loop (design notes, "The model's two-tone figure").
- Fix: the model takes the held output's odd terms from the switches bench (pedestal_cubic and
  pedestal_quintic). With the cubic alone it read 79.9 dB on the same block runs; with the fifth
  order too, which the junctions' curvature at the loop's smaller swing needs, 74.3 dB, 1.5 dB
  from the transistors (row model_twotone_error, at most 2 dB).

## A step cap of 0.5 ns stopped a mismatch sample in the clock buffer
- Seen: offset mismatch sample 2's deck at tt, cut to 410 ns and run with `tran 1n 410n 0 0.5n
  uic` (doc/attempts/ci-time-2): "Timestep too small" at 264.35 ns on ngspice's error output,
  node xclk.net1, and the transient's data ended there.
- Cause: the latch divergence of the note "The Newton iterate that stopped the loop diverged in
  switching latches": a longer step that holds a whole transition.
- Fix: the 0.2 ns cap stays; the study is not taken.
