===========================
emejit: design review table
===========================

Every review of emejit's plan and of its landed circuit, one row a finding: the failing case, its
severity, the fix or the reason for none, and the test, bench figure or run that covers it. The
reviews are the plan's design review (R1 to R12), its second review (cases 1 to 4), the review of
the landed first cut (F1 to F9, J1), the review of the plan for the last two steps (P1 to P5) and
the review of the drawn int1 and the closed corners (G1 to G12).
Severity: high breaks a binding row or hides a failure, medium costs margin or time, low is record
keeping. A row marked open has its item in ``signoff/pending``. Figures name the run that printed
them; where none is named, the README's results table gives it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 34 28

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Jitter row out of reach: every edge jittered, 100 ps, bin 389 of 4096; the loop gives 2 to
       3 dB against 12
     - high
     - The row stands as written; the model measures the built loop and records three attempts
     - ``model`` bench (jitter_advantage_db about 2 dB at every corner); doc/attempts/jitter-1 to
       jitter-3; open: ``emejit:spec:jitter_advantage``
   * - R2
     - Raw error powers would count the held output's low gain as advantage
     - high
     - Each error referred to its own output's signal
     - ``tests/test_measure.py::test_sjnr_is_unchanged_by_output_scale``
   * - R3
     - Tone in bin 7 of 128: harmonics fold out of band, so HD3 of -40 dBc passes 58 dB
     - high
     - sndr prints full-band THD and SFDR; a two-tone bench (bins 5 and 7 at -12 dBFS) holds
       in-band SNDR >= 58 dB as the project's own row
     - ``sndr`` bench (thd_db, sfdr_db); ``twotone`` bench, row ``twotone_sndr``;
       ``test_thd_and_sfdr_find_a_folded_third_harmonic``
   * - R4
     - A linear model cannot come within 2 dB; the transient's own error may set sndr
     - high
     - Non-linear block transfers feed the model (step 3); a tenfold-tighter rerun of sndr moves it
       by under 0.5 dB
     - ``make accuracy`` at tt and ss (design notes, "Accuracy of the sndr run"): the figure moves
       by 37 and 21 dB; open: ``sndr-accuracy``, ``emejit:spec:model_sndr_error``
   * - R5
     - Sampled noise larger than budgeted, separate bottom-plate switches make independent draws
     - high
     - Co and Cf of a bank share one bottom-plate node and switch; every sampled term printed
     - ``noise`` bench terms; the noise row's status is in its own row (F7)
   * - R6
     - Transmission gates near threshold at ss (1.08 V, -20 C, 0.6 V common mode)
     - high
     - Switch bench first, then gate drive at ss (F6)
     - ``switches`` bench rows switch_d1, switch_trk, switch_d2, held_linearity; switch_gate_oxide
       from the whole loop
   * - R7
     - Frozen-switch benches have no defined bias (CMFB node on capacitors only)
     - medium
     - pm1, pm2 and noise settle the CMFB in a transient, then hold its node through an inductor
     - Rows pm1_bias_settled, pm2_bias_settled, noise_bias_settled (op_dev_mv <= 10 mV)
   * - R8
     - Transistor-delay Ds moves from 10 ns to 16 to 18 ns at ss
     - high
     - Ds from the reference current charging a ramp capacitor (a cap_cmim and an NMOS gate, so
       that it follows the passives and the devices alike); d2 and out end at the next rising edge
     - ``phasegen`` bench rows phase_ds, phase_nonoverlap, phase_d1_window, phase_glitches, also
       at the four crossing corners (``make crossings``); the same figures from the whole loop (F1)
   * - R9
     - A flat extraction of int1 leaves pm1 no place to break the loop; Co drawn in int1 fails LVS
     - high
     - Co lives in the sampler; int1 brings o1 and v1 out as separate ports, joined above
     - pm1 breaks the loop at that join; int1.wiring_fF with the drawn int1
   * - R10
     - Offset budget without margin (14.4 mV at 3 sigma)
     - medium
     - OTA1 input pair 35 um^2 each (NMOS, 70u/0.5u), design 3 sigma <= 11 mV
     - ``offset`` bench over 30 mismatch samples
   * - R11
     - OTA2 power short for 150 MHz into 9 to 10 pF
     - medium
     - OTA2 budgeted 2.6 to 2.8 mW; its loop crosses over at 75 to 82 MHz, not the plan's 100 MHz
     - ``sndr`` bench power_mw (row power); ``pm2`` ugf_mhz; open: ``ota2-gbw``
   * - R12
     - CI time had no budget; 30 whole-loop mismatch samples dominate
     - medium
     - Each bench prints run_seconds; ``.ci/run`` prints its own time; a short offset bench
     - ``.ci/run`` output; open: ``ci-time`` until it fits its budget
   * - case 1
     - Jitter row predicted to miss and tested only after layout
     - high
     - As R1 and J1: the model step measures the built design and records attempts
     - ``model`` bench and the attempt records (R1, J1)
   * - case 2
     - OTA noise sampled by the dumps left out of budget and bench
     - high
     - The noise bench runs .noise in the d1 and hold phases and counts the noise left on Co and
       Cf; own row noise_int1_dump
     - ``noise`` bench term_d1_uvrms, term_d2_uvrms
   * - case 3
     - Output gate's noise on the 0.5 pF load not counted (160 uVrms through a held gain of 0.36)
     - high
     - k2 = 1 (held gain 0.89) chosen before sizing; the term counted, own row noise_output_gate
     - ``noise`` bench term_out_uvrms
   * - case 4
     - One bottom-plate switch does not make Co's and Cf's noise one draw: the top gates move
       charge between them after it opens
     - medium
     - The difference is counted through each capacitor's transfer; own row noise_co_cf
     - ``noise`` bench term_co_cf_uvrms, term_common_uvrms
   * - F1
     - Timing rows checked with an ideal reference current: the whole loop gives Ds of 8.86 ns and
       a 6.64 ns d1 window at tt
     - high
     - The phasegen bench drives the phase generator from the bias cell; the sndr run prints Ds and
       every window at each corner against the same rows
     - ``phasegen`` bench; ``sndr`` bench's timing figures and rows
   * - F2
     - The int1 dump does not complete: 12 % of the held value left on Co at ss, -4 % at tt and ff
     - high
     - Boosted d1 gates and OTA1's stage 2 at 1.5 times the current (its output pole up, its zero
       lower); the residue printed at every corner. In the whole loop at ss the booster never
       started until the d1 drivers' complement was made to fall with d1 (design failures). What
       was then left followed v1's slope over OTA1's gain-bandwidth, so OTA1's pair became
       70u/0.5u (about 1.55 times the gm at the same Cc) with stage 2 at 692 uA (design notes)
     - ``dump`` bench rows dump_residue_block, dump_residue_block_large (int1 alone); ``sndr``
       bench row d1_residue (whole loop, max 2 %), open while its worst single dump exceeds it
   * - F3
     - sndr cannot see distortion, and its margin at ss moved with two unseparated changes
     - high
     - A two-tone row at every corner (R3); a tighter-tolerance rerun at tt and ss (R4); no
       single low-tone bench, for CI time (P3)
     - ``twotone`` bench, row twotone_sndr at ss only (open: ``twotone-corners``, for CI time);
       ``make accuracy`` (open: ``sndr-accuracy``)
   * - F4
     - Benches break the rules for benches: ideal input sources, ideal clock into the logic, ideal
       reset switch, no wire loads
     - high
     - A source impedance on the inputs, the clock through a kit buffer, the next stage's reset by a
       kit transistor, estimated wire loads until a block is drawn
     - bench/fixture.spice, spice/emejit.spice, spice/int1.spice, spice/int2.spice,
       spice/sampler.spice
   * - F5
     - CI takes 91 minutes: 87 % in the 30 offset samples, 280 to 300 time points a period
     - high
     - A phase generator of small cells, CMFB clocks on edges that already cost points, a 24-period
       offset bench that prints its own settling; the whole-loop decks integrate with trap. The
       time points a period did not fall (design failures), so the time budget is open. ngspice
       stopped at the Ds trip in a few whole-loop runs (a Newton iteration diverged within one
       step until the device model returned NaN); the step cap of 0.2 ns and breakpoints through
       the trip window removed it in the .ci/run of 8a238c3 (all 30 offset samples ran), at the
       cost of more time points
     - ``.ci/run`` time; ``offset`` bench rows offset and offset_settled; each bench's run_seconds
       and points_per_period; open: ``ci-time``
   * - F6
     - Transmission gates near threshold at ss: d1, track and d2 time constants 3.0, 4.5, 7.5 ns
     - high
     - NMOS gates of the d1 and track gates boosted to about 1.15 to 1.2 times vdd (gboost), the
       shared bottom plates switched to vss by an NMOS (nswitch); the largest oxide voltage printed
     - ``switches`` bench rows switch_d1, switch_trk, switch_d2, held_linearity; ``sndr`` bench
       gate_oxide_max_v (row switch_gate_oxide, the whole loop with its power-up)
   * - F7
     - Noise misses at tt and ss (125 and 161 uVrms), int1 dump's OTA1 noise largest
     - high
     - The bench reads the noise across Co and Cf (top less bottom plate), which the first cut
       overstated; total met at every corner. The rows keep the second review's shares (output
       gate 70, Co to Cf 25 uVrms): both miss at ss by 2.2 and 0.4 uVrms, and a budget that
       would raise them (78 and 28, total 119.6) is proposed in the design notes, not adopted
     - ``noise`` bench, rows noise, noise_int1_dump, noise_output_gate, noise_co_cf; open:
       ``emejit:spec:noise_output_gate``, ``emejit:spec:noise_co_cf``
   * - F8
     - No failing-input tests; worst-picking figures not tested in both orders
     - medium
     - Tests with a missing and a garbled input for every post script and measurement, and
       unequal values in both orders for each worst-picking figure
     - ``tests/test_measure.py``, ``tests/test_post.py`` and the tests of G7
   * - F9
     - Two review tables, two document folders, a file naming an issue and a person
     - low
     - This one table in doc/, wording in the project's terms
     - This file
   * - J1
     - Jitter bound: built timing 2.1 dB, 7.4 to 8.8 dB cap for charge-packet feedback on one clock
     - high
     - The transistor timing stays as built; the model measures it and three attempts are recorded
     - ``model`` bench, doc/attempts/jitter-1 to jitter-3; open: ``emejit:spec:jitter_advantage``
   * - P1
     - The model's agreement row would measure the simulator's own error
     - high
     - Converge the sndr bench's tolerances or record why not; a two-tone agreement row
     - ``make accuracy`` (design notes, "Accuracy of the sndr run"); row model_twotone_error in the
       model bench at tt (met, 1.53 dB in ed85d7c's ``.ci/run``); open:
       ``emejit:spec:model_sndr_error`` (three attempts, doc/attempts/model-sndr-error-1 to 3)
   * - P2
     - A fault on the model could not be caught (the jitter row fails by design)
     - medium
     - The fault aims at a model row that passes with margin
     - tests/faults/int2_half_c2.patch against row model_inband_sndr (the model reads C2 from
       int2's netlist)
   * - P3
     - CI would not fit 30 minutes once the model lands
     - medium
     - Whole-loop runs of at most 8 minutes on one thread, CI at most 20 minutes after this step,
       one two-tone bench, no extra single-tone bench. Not met: a whole-loop run takes 13 to 25
       minutes on one thread, and the model bench at tt also runs the two-tone deck for P1's row
       (a second two-tone run beside the twotone bench at ss)
     - ``.ci/run`` time and its table of each bench's ngspice minutes; open: ``ci-time``
   * - P4
     - The logic flow's rows would judge what signoff checks
     - low
     - Not taken: the logic's bench and flow are command benches whose figures signoff holds
     - ``ctrl_bench`` and ``ctrl_flow`` benches, rows logic_bench to logic_route
   * - P5
     - Full scale is never run: at 0 dBFS v2 reaches 1.1 to 1.5 Vppd
     - medium
     - A 0 dBFS whole-loop run at ss and ff outside CI, with the swings against each OTA's range
     - ``make crossings`` (fullscale bench), recorded in doc/crossings.md: in-band SNDR met at ss
       and ff, full-band THD -45 dB; open: ``crossings``
   * - G1
     - ``make sim CORNER=tt`` on a fresh clone stops at once: the merged int1 extraction is built by
       ``make test`` only, and no README command installs the Python packages
     - high
     - Every target that simulates depends on ``prereq`` (netlists, int1's layout and merged
       extraction, the packages); ``make sim`` takes BENCH
     - ``.ci/run`` calls ``make sim BENCH=dump CORNER=tt`` on its clean clone before ``make test``
   * - G2
     - The sndr figure is the simulator's: its in-band error is spread over every in-band bin, and a
       tenfold-tighter run moves it by 37 dB
     - high
     - The sndr row holds with more than 20 dB of margin whatever the floor is; the README's sndr
       figures say that they are the simulator's floor; the model's agreement row is judged on what
       the run affords and stays open
     - ``make accuracy`` runs at tt and ss (doc/design.md, "Accuracy of the sndr run"); open:
       ``sndr-accuracy``, ``emejit:spec:model_sndr_error``
   * - G3
     - The next stage is not reset at ss: 27 % of each sample stays on the load
     - high
     - The next stage in its own file, its NMOS gate driven to a fixed 1.5 V, the PMOS beside it
     - ``sndr`` bench row load_reset_residue at every corner
   * - G4
     - The switches bench judges three rows on ideal parts (``sw`` reset, ideal v2, ideal summing
       nodes); the oxide row misses the running loop's 1.54 to 1.59 V
     - high
     - v2 driven through int2, the load reset by the next stage's gate, the dumps ended on the OTAs'
       summing nodes; the oxide row judged on the whole loop at every corner, power-up included
     - ``switches`` bench rows; row switch_gate_oxide on ``sndr.gate_oxide_max_v``
   * - G5
     - a1 and a2 carry the plate parasitics (about 1.04 and 2.05), and the model would assume 1 and 2
     - medium
     - The sndr run prints a1 and a2 as the circuit realises them; C2 resized where a2 was off by
       more than 2 % at tt
     - ``sndr`` bench figures loop_a1, loop_a2, printed without a row; open: ``loop-coefficients``
   * - G6
     - pm2 holds the boosted track line through 1 ohm; pm1 ends R2 on an ideal vcm
     - low
     - The line held through its own boost capacitor; R2 ended on int2's summing node
     - ``pm1``, ``pm2`` benches, rows pm_int1, pm_int2
   * - G7
     - No known-answer test for the power, the offset and gain, or the noise terms' kT/C referral;
       worst picks not tested in both orders
     - medium
     - Known-answer tests; the worst picks of the decks moved to post scripts and tested in both
       orders; the measurement code moved from model/ to bench/
     - ``tests/test_offset_post.py``, ``tests/test_noise_post.py``, ``tests/test_loop_coef.py``,
       ``tests/test_switches_post.py``, ``tests/test_pm_post.py``, ``tests/test_timing.py``
   * - G8
     - The record says more than was done: runs credited to a person, commits and run folders outside the
       repository, attempt records without a row figure, rows with unbuilt fixes not marked open
     - medium
     - Plain wording; the attempt records without a figure of their own marked as studies, so that
       the d1 residue has one attempt on record and the noise rows two; open rows marked with
       their pending keys; the DRC line names the rules that ran
     - This table; doc/attempts/; signoff/pending
   * - G9
     - dump, int1_gain and noise never ran at the crossings; the 0 dBFS runs were not recorded
     - medium
     - The three benches at the four crossing corners and the whole loop at 0 dBFS at ss and ff
     - ``make crossings``, doc/crossings.md: OTA1's gain and the noise rows miss hot at low
       supply or with worst-case passives; open: ``crossings``
   * - G10
     - CI starts its longest run last
     - medium
     - signoff/emejit.toml lists the whole-loop benches and the model first; ``.ci/run`` prints each
       bench's ngspice minutes beside the total
     - ``.ci/run`` output (bench/runtimes.py); open: ``ci-time``
   * - G11
     - Two pending items are settled by the specification (the bottom-plate switch at vss, the
       offset bench's short window)
     - low
     - The bottom-plate-switch item left signoff/pending; the offset bench keeps its drift row
     - signoff/pending; row offset_settled
   * - G12
     - Boosted lines exceed 1.65 V after a fast power-up, slow devices, 1.32 V, -20 C; documents
       claimed the whole range
     - high
     - Documents claim tt, ss and ff only
     - No bench runs the case; open: ``crossings``
