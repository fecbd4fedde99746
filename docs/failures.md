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
