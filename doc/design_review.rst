Design review
=============

The plan was reviewed before any design work (R1 to R10). Cases from a second
reading of the plan and the specification follow (C1 to C3), then the review
of the project's plan amendments in doc/plan.rst (A1 to A5), then the faults
found by running the sweep bench as a new user and in a hostile environment
(F1 to F8). The F rows change the runner and the command line, not the
architecture. Last, the review of the trust-region stage after the polish and
of 25 mV training Vgs steps (T1 to T7), by one reviewer with the
requirements, the plan and the proposal. Last, the review of the plan note
"Logical effort as built" in doc/plan.rst (E1 to E7), by one reviewer with
the requirements and the plan, who ran 17 small ngspice decks of their own
on the committed extracted cells. Last, the third round of the architecture
review (S1 to S4) on the slew surface, paths and kit comparison, whose rows
here say what the first two surface cells (inv_2 and a21oi_1) cover. A row whose part
is not built yet says so in its last column and has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Playback deck loads the kit and a card whose wrapper is named
       sky130_fd_pr__nfet_01v8. ngspice warns "redefinition ... ignored" and
       keeps the first, so the kit is compared with itself.
     - high
     - Cards use our own names with a separate alias file. The runner fails
       on any "redefinition" line.
     - Runner side: tests/test_spice.py, redefinition case. Card names:
       tests/test_cards.py, kit and card in one strict deck, and the alias
       beside the kit as the failing control.
   * - R2
     - Level-8 card with js = jsw = 0 at Vgs = 0, Vds = 1.8 V, Vbs = -1.8 V.
       The drain terminal carries 3.6 pA of gmin current against a channel
       current near 1e-14 A.
     - high
     - The evaluator check compares with @m[id], and its decks set gmin.
       @m[id] is the channel current in the device's n-frame, never
       negative, so the check signs the pmos column.
     - tests/test_bsim3_check.py (gmin case); signoff bench evaluator.
   * - R3
     - The CI sample was built at two temperatures and judged at six.
     - high
     - The sample covers every temperature it is judged at.
     - laveff run --sample sweeps all six temperatures, fits the four
       training ones and builds the inv_2 and a21oi_1 effort tables at all
       six. CI runs it before signoff, and the effort benches judge its
       tables at every corner. Playback does not judge the sample cards yet
       (plan:sample).
   * - R4
     - inv_2 path 8-1-1-8-1 at 25 C: plain LE sums come out 11.5% and 14.9%
       high against ngspice.
     - high
     - Measured output-slew line and input-slew term, propagated stage by
       stage. Paths gated at 10% at every corner.
     - Slew line and input-slew terms are measured and written in every
       effort table (slew chains with driver fanout 1 and 8). The path bench
       is not built yet (plan:paths).
   * - R5
     - a21oi_1 A1 at 25 C: the kit table read at h x Cin is 5.5 to 11% slow
       before any model difference.
     - high
     - Kit lookup at the load measured in the chain, with a capacitor-loaded
       check. See A1 for the load definition.
     - Capacitor-loaded point per arc and edge in every effort bench; the
       charge into the load copies is kept for every chain of the effort
       runs. The kitref bench reads the kit at its index loads (C, not
       h x Cin) at tt_025 and tt_100 (tests/test_kitref.py).
   * - R6
     - eq. 3.9 at epsilon = 0.05 over 400 points never stops a kit fit.
     - high
     - Same per-point tolerance (0.05 x N / 17), both norms reported, caps by
       count in config/ga.toml.
     - tests/test_fit.py (stop norm); the caps come from the GA settings
       study in doc/ga_settings.rst.
   * - R7
     - nfet 0.65/0.15 at 25 C, just above vth: a 20% miss costs as much
       fitness as a 0.4% miss at Ion.
     - medium
     - Polish on the gate's own residual; subset keeps the first two points
       above vth.
     - tests/test_peer.py (allowance scoring against figures worked out in
       the test), tests/test_fit.py (first two points above vth of every
       curve).
   * - R8
     - The "W in metres" fault makes ngspice stop, and a crash is no catch.
     - medium
     - The card writer's own width and length ratios, printed by playback.
     - tests/test_cards.py (W off by 1e-6 and 1e6, the text figure against
       ngspice's @m[w]); fault w_in_metres fails spec card_width on its
       figure. The figures come from a bench of their own (cards), since
       the playback decks cannot run a card whose devices fall outside
       every bin.
   * - R9
     - The a21oi_1 length fault reaches no judged value.
     - medium
     - LE reads the committed netlists; extraction check is a separate step;
       two fault entries.
     - Extraction check: tests/test_layout.py, doubled length case, and the
       fault a21oi_1_length_check. Effort entry: fault
       a21oi_1_length_effort, whose build rebuilds the a21oi_1 rows of every
       effort table from the patched netlist, fails spec effort_a21oi_1.
   * - R10
     - alterparam cannot change a count of copies, and a .if block beside
       the kit's tt section aborts ngspice 45.
     - medium
     - Every h chain of one arc in one netlist and one transient.
     - decks/effort_chain.sp from laveff/effort/netlist.py, one deck per
       arc, side state and temperature; tests/test_effort_chain.py checks one
       chain delay against a deck written out line by line, not from the generator (1%);
       `laveff benchmark effort` compares the one netlist with one deck per h.
   * - C1
     - Playback saw only Vbs = -0.3, -0.9, -1.5 V. At Vgs = 0.625 V,
       Vds = 0.975 V, Vbs = 0 the kit nfet 1.0/1.0 at 25 C (8 mV above its
       vth) changes by 9.5% for a 5 mV gate shift (run: two .op decks,
       0.625 and 0.620 V), so a 5 mV threshold error at Vbs = 0 breaks the
       5% bound unseen.
     - high
     - Held-out grid repeats Vbs = 0 and -1.8 V with the Vgs and Vds
       midpoints. At 0 and 100 C playback also takes the training grid.
     - Grid: tests/test_grids.py (disjoint points, both Vbs ends). Playback:
       not built yet (step 4).
   * - C2
     - A card with right DC currents and capacitances 30% low passes every
       gating row, because only the stretch row effort_cards_CELL uses the
       cards in a transient.
     - high
     - effort_cards_CELL becomes a gate, and a C-V playback holds the card
       capacitances (doc/plan.rst).
     - Not built yet (steps 4 and 5).
   * - C3
     - h counted in copies but applied as Cload / Cin: a 6 Cin capacitor was
       thought to read about 9% low.
     - medium
     - Effective Cin per pin and edge, and a capacitor-loaded held-out point
       per effort bench. The load figure is corrected by A1.
     - Effective Cin from decks/pin_cap.sp (the h = 6 chain with a sensor
       at the device's output) per pin and edge in every table; the
       capacitor point stands in every effort bench. tests/test_effort_chain.py
       (capacitor against six copies within 5%, effective Cin below the
       full-swing figure).
   * - A1
     - inv_2 A at 25 C: full-swing charge per copy is 4.113 fF at h = 1, 6
       and 8, equal to pin_cap.sp, so "charge per copy" is no new figure. A
       capacitor of 6 x 4.113 fF gives 107.5 ps output fall against 95.5 ps
       with six copies (12.6%). nand3_1 A +15.4%, a21oi_1 A1 +11.8%.
     - high
     - Effective Cin: charge up to the driver output's 50% crossing, over h
       and half the swing, at h = 6. In the review's run this brought
       capacitor loads within -0.6% to +3.5% of the copies at h = 2, 6, 8.
     - Built as fixed, on the extracted netlists. inv_2 A at 25 C: full-swing
       4.70 fF, effective 4.42 fF (rise) and 3.75 fF (fall); the capacitor
       of 6 effective Cin gives 161.7 ps against 162.1 ps with six copies on
       the rise, 111.9 against 112.0 ps on the fall (laveff effort run of
       2026-12-23).
   * - A2
     - inv_2 at fanout 1 overshoots to 1.99 V and undershoots to -0.16 V;
       the nfet pulls at Vds above 1.8 V for 41% of its fall delay. The
       nand3_1 bottom nfet spends 24 to 27% of its delay below 0.075 V. No
       grid reached either region.
     - medium
     - Grids reach 2.0 V in Vgs and Vds, start at Vds = 0.025 V and take a
       0.2 V forward body bias, with held-out midpoints (config/grids.toml).
     - tests/test_grids.py; sweep run of 10.5 s per device and temperature
       on this machine.
   * - A3
     - The kit LE line already misses inv_2 h = 3 by 1.5% (fall) and 1.9%
       (rise) at 25 C, so a card gate against ngspice leaves the card about
       3% of the 5% bound.
     - low
     - No split. The specification holds the product against ngspice at
       5% or 2 ps, so that is the bound. The C-V playback row (C2) gates the
       capacitances on their own.
     - Not built yet (steps 4 and 5).
   * - A4
     - All six cells use the same two bins, so dropping a card on one LE
       miss takes every cell's card LE at that corner with it.
     - medium
     - An LE miss leaves out only that LE entry. A card bin goes only on a
       playback miss.
     - Not built yet (steps 4 and 5).
   * - A5
     - wrdata of @m...[vth] in a DC sweep without save gives one value per
       sweep.
     - low
     - The sweep deck saves vth by name before each analysis.
     - tests/test_sweep_kit.py, vth saved at every bias.
   * - F1
     - Two sweeps of nfet_01v8 at 25 C on one build folder, 0.42/0.15 and
       2.0/0.15, the first held back after ngspice. Both used
       build/run/nfet_01v8_025C/iv_nfet_01v8_025C, the second deleted and
       refilled it, and the first stored the 2.0/0.15 currents under its own
       label and cache key (op mismatch 505%).
     - high
     - Each deck runs in a folder named by deck, deck hash and process id,
       which no other process or deck shares. A passing run is cached from
       its own files and its folder removed.
     - tests/test_runs.py, both concurrent cases, compared with single runs
       (npz and every cache entry). Fails on the code before the fix.
   * - F2
     - The same sweep printed a 505% .op mismatch and exited 0.
     - high
     - A .op mismatch over op_check.limit_pct (0.1%) stops the sweep with
       both decks named; neither is cached and no npz is written.
     - tests/test_runs.py, op mismatch at 0.11% (fails) and 0.09% (passes).
   * - F3
     - Repeated --temp or --device values started one deck twice at once.
       --jobs 0 was taken.
     - low
     - Repeats are merged. --jobs below 1 is refused in one line.
     - tests/test_bad_input.py, repeated values and jobs cases.
   * - F4
     - A truncated cache .npz with a matching .sha256 raised BadZipFile on
       every later run.
     - medium
     - Any entry that cannot be read is removed and run again.
     - tests/test_cache.py, truncated and not-a-zip entries with matching
       digests.
   * - F5
     - Tracebacks from a garbled config/grids.toml, a build folder that is a
       file or under one, build/run or build/cache being a file, an
       unwritable cache after a sweep, and a killed worker.
     - medium
     - Every grid and bias is read and checked before any deck runs, with
       the file and key named. The build folders are made and written once
       before any deck. A cache that cannot be written keeps the result and
       says so. A dead worker gives one line.
     - tests/test_bad_input.py (six grid files, three file spots, a build
       under a file, an unwritable cache); tests/test_runs.py, killed
       worker.
   * - F6
     - A killed worker left its ngspice running with parent 1.
     - medium
     - ngspice starts in a process group of its own with a parent-death
       signal, and the group is killed when the wait is interrupted.
     - tests/test_runs.py, killed worker: the ngspice stand-in is gone and
       had its own group.
   * - F7
     - ngspice lines that the runner let through: a dropped instance line
       ("ignored!"), failed gmin or source stepping, a failed DC solution,
       KLU's singular matrix. A misspelled .option prints nothing.
     - high
     - Each line is a failure, and ngspice is stopped at its first failure
       line, because with gmin = 0 a singular matrix leaves it stepping gmin
       for ever. Every deck prints the option listing after its last
       analysis and echoes numdgt, and the runner compares them with what
       the deck asked for. An extra value on an instance line
       ("r2 b 0 1k 2k" takes 2k) prints nothing and is not caught.
     - tests/test_spice.py: a real deck for each line (KLU's only under
       ngdebug), a log test for the lines after the first, the gmin = 0
       deck, misspelled option and numdgt decks. The extra value is a listed
       miss (runner:extra_token).
   * - F8
     - The bare card writer put nsub beside k1 and k2, so every evaluator
       deck printed "nsub is ignored".
     - low
     - nsub is left out where ngspice ignores it, and a warning in a deck
       that loads one of our cards is a failure.
     - tests/test_bsim3_check.py.
   * - D1
     - lmfit's bounded parameters have zero slope at a bound, so a polish
       started with a gene at its bound returns it unchanged.
     - high
     - Every bounded L-M fit starts each parameter at least one gene
       resolution inside its range; genes are fitted as step counts, since
       lmfit refuses bounds closer than 1e-13.
     - tests/test_peer.py, four-parameter case started at a = 1.0.
   * - D2
     - Temperature coefficients fitted at one TNOM and written into a card
       of another shift vth by the wrong amount.
     - medium
     - Each card's coefficients are fitted at its own TNOM; scale_to gives
       the rule for a card of another TNOM.
     - tests/test_tempco.py, vth shift at 0 and 100 C to 0.1 mV, and the
       unscaled case missing.
   * - D3
     - Finer training Vgs steps near vth would land on the held-out Vgs.
     - medium
     - Held-out Vgs are the midpoints of the final training axis. The
       training grid has no refinement yet, so the case cannot arise today.
     - tests/test_grids.py, no held-out Vgs or Vds equals a training value.
   * - T1
     - A trust-region stage capped at 400 iterations costs up to 49,200
       residual calls a bin (182 s); twelve CI sample bins on 2 cores take
       26 to 42 min for the fits alone.
     - high
     - Caps in calls, a separate CI cap a step (config/ga.toml [refine],
       4000 calls, then 2000 once CI ran the effort benches too).
     - CI runs the sample; its stage time is printed by make check.
   * - T2
     - scipy's nfev leaves out the Jacobian's calls: 1,200 reported against
       45,640 made.
     - medium
     - The residual wrapper counts every call and stops on the cap; the
       record keeps the real count.
     - tests/test_peer.py, cap of 7 calls a step counted to the call.
   * - T3
     - A 25 mV band anchored at one vth a deck misses the held-out worst in
       8 of 18 records, since vth in one deck spans 0.62 to 1.02 V
       (nfet_01v8, -40 C).
     - high
     - One even 25 mV training Vgs axis with 12.5 mV held-out midpoints.
     - Not built (plan:vgs_refinement).
   * - T4
     - A band set by the kit vth needs the deck's own result before the deck
       can be written.
     - low
     - Goes away with the even axis of T3.
     - Not built (plan:vgs_refinement).
   * - T5
     - The gain was measured on one bin.
     - low
     - Both stages reported on every fitted bin in playback.
     - reports/cards.md after laveff refine on the release records.
   * - T6
     - The p = 2 step made one bin worse before p = 6 and 12 recovered.
     - low
     - The step, or the polished start, with the lowest training worst |r|
       is kept, chosen on training figures only.
     - tests/test_peer.py, a start that no step beats is kept.
   * - T7
     - "The three cell bins" is wrong: the cells use two bins, and
       pfet_01v8 1.0/0.15 is in the sample only.
     - low
     - The wording is "the three sample bins".
     - doc and help texts.
   * - T8
     - Held-out Vgs and Vds at a training Vbs were never played:
       pfet_01v8_hvt 0.65/0.15, -40 C, 6.51% at (1.125, 0.075, 1.2).
     - high
     - Playback judges the union grid; fits add near-vth points.
     - Playback bench; tests/test_grids.py, tests/test_fit.py.
   * - E1
     - A 2.5 ns window is too short for mux2i_1 S to Y at h = 8: at 25 C the
       rising output reaches 80% only at 5.225 ns, past the stop, and at
       25 C (A0 = 1, A1 = 0) it is at 1.025 V when the second edge starts.
     - high
     - mux2i_1 S gets its own window, edges 5 ns apart (windows in
       config/effort.toml); the settle check on the first edge and the 80%
       crossing of the second stay and fail a run that does not meet them.
     - laveff effort run of mux2i_1 with the longer window; the settle check
       in tests/test_effort_chain.py.
   * - E2
     - One row per arc and edge at the state with the largest summed
       training delay hides slower states: mux2i_1 S at 150 C, the state
       not chosen is 22% slower at h = 1 and 5.4% at h = 3.
     - high
     - Every side state has its own row, one marked slowest, and every row
       is judged by the effort bench.
     - tests/test_effort_table.py (one slowest mark per arc and edge); the
       effort benches print a figure per side state.
   * - E3
     - A first-order input-slew term misses inv_2 h = 3 with a fanout-4
       driver by 5.7% and extrapolates to +18.8% at a 448 ps input slew.
     - medium
     - None yet: the slew terms serve only the path bench, which is not
       built, and no gate uses them now.
     - plan:paths in signoff/pending; held-out slew points come with it.
   * - E4
     - The capacitor point sits at h = 6, where the effective Cin is
       measured, so it partly checks itself (inv_2: +2.5% at h = 1, -1.2%
       at h = 6 against copies).
     - medium
     - None yet; a second capacitor point at h = 3 is listed.
     - review:capacitor_h3 in signoff/pending.
   * - E5
     - The CI sample builds a21oi_1 at 25 C only, so a fault that shows at
       one corner only passes CI's fresh build there.
     - medium
     - None that fits CI's hour: the sample now builds inv_2 alone, at
       every temperature. The committed a21oi_1 tables are judged at every
       corner, and the length fault rebuilds its 25 C rows in CI.
     - plan:sample_effort in signoff/pending.
   * - E6
     - One start with 200 evaluations for the sample's temperature
       coefficients can miss playback at 0 C.
     - medium-low
     - Playback does not judge the sample cards (plan:sample), so no gate
       depends on them.
     - plan:sample in signoff/pending.
   * - E7
     - The first driver's extra copies drive nothing: one load copy each
       moves the inv_2 input slew at h = 6 by 6.5% and its delay by 1.0%.
     - low
     - None: the fit and the effort benches use the same chain, so the
       prediction is made and judged on one definition.
     - Not a gate.
   * - S1
     - inv_2 at h = 3, equal 20-80% input slew: a gate-driven chain gives
       52.59 ps on the fall at 25 C against 48.93 ps for a ramp into
       3 load_cin, so a surface stored relative to the ramp at natural slew
       misses every ramp-driven check by that offset.
     - high
     - The surface stores R(h, s) = d_ramp - tau (g h + p) and its slew
       twin. Ramp-driven figures are the LE line plus R; a gate-driven
       stage is the LE line plus R(h, s) - R(h, s_nat(h)), with s_nat a line
       of its own in every table row from the chain's measured input slews.
     - tests/test_effort_surface.py, the gate-driven form at s_nat(h) is the
       LE line, and LE + R at a grid point against a ramp deck written
       without the generator (tests/test_surface_deck.py). Paths use the
       gate-driven form when plan:paths is built.
   * - S2
     - 29 arc and side-state pairs at six corners with one deck each cost
       at least 270 model loads, 34 minutes on 2 cores in loads alone.
     - high
     - Every grid and held-out point of one cell and temperature sits in one
       deck; a bench runs one held-out deck a surface cell and corner. The
       cost of separate decks is measured in doc/plan.rst.
     - doc/plan.rst, "Slew surfaces"; CI stage times in the closing runs.
   * - S3
     - inv_2 fall at 25 C, 0.988 ns ramp into 0.988 fF: -18.63 ps, while the
       kit's last interval interpolated in (h, log s) gives -27.93 ps. A
       percentage cannot judge a delay at or below zero.
     - medium
     - Every held-out point is judged by its error over max(5% of |d|, 2 ps),
       printed as holdout_ratio with a bound of 1 in every effort spec row.
       The slew axis gains a middle line in every interval above 0.1 ns and
       the load axis in every interval.
     - tests/test_effort_surface.py, holdout_ratio at and past its limits in
       both orders, and interpolation in the last interval; the effort
       benches' held-out surface points.
   * - S4
     - The top of inv_2's index_2 is 0.33143 pF at 25 C and 0.34425 pF at
       100 C, so an axis built from the 25 C index leaves the 100 C top
       point outside; the kit also writes 0.3314308 and 0.331431.
     - medium
     - The load axis reaches the lowest and highest index_2 of both tt
       libraries, and a query within 1e-6 of a grid line is on it.
     - tests/test_effort_surface.py, the 100 C top point inside the axis,
       and 0.3314308 against a line at 0.331431.
   * - S5
     - Found by the project's CI on e8be389, not by the review: the
       a21oi_1_length_effort fault rebuilds the 25 C table with X3 twice as
       long, A1's Cin grows, and the held-out point at 0.5 fF maps to
       h = 0.179, below the surface's first h line 0.207. The bench stopped
       with no value, so the fault was not caught as a failed row.
     - high
     - The surface is read on its load axis in farads, as simulated, and h
       is taken from the table only for the LE line. Since the repair of the
       probe faults of 6e29ff5, a stored h that differs from load / load_cin
       of its table row by more than a millionth is refused on read, so a
       table rebuilt with another Cin needs its surface rebuilt, and the
       a21oi_1_length_effort fault rebuilds both.
     - tests/test_effort_surface.py, a table whose Cin doubled needs a
       rebuilt surface; tests/test_surface_checks.py, h just inside and past
       its limit; the signoff faults group.

Fourth round, on the changes for the remaining surfaces and CI time: one
surface deck an arc state, pytest on two workers, and the question whether
held-out chain decks should be split one a chain. The reviewer was given the
requirements, the plan and the proposed changes with their measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S6
     - The CI estimate of the changes was not a measured run, and splitting
       the chain decks, which it counted, was still open.
     - high
     - The chain decks are not split (S7). The landing CI run is timed on
       two cores and its stage times go in the closing note.
     - The clean-clone CI run before landing.
   * - S7
     - Held-out chain decks split one a chain (80.5 s against 152.5 s for
       a21oi_1 at 25 C) moved A2->Y fall at h = 6 and both capacitor chains
       by +0.48 to +0.51 ps. That edge starts from the DC solution, where
       the node between the A1 and A2 nfets is held only by leakage, so the
       solution moves with the size of the circuit.
     - medium
     - Not split: chain decks stay one an arc state, as in the build. The
       first-edge dependence on the DC solution stays open in
       signoff/pending (review:first_edge_dc) until an input conditioning
       cycle is measured against both layouts.
     - signoff/pending, review:first_edge_dc.
   * - S8
     - A surface put together from several decks could be written with one
       arc state or point missing, and the kit comparison and paths would
       take the slowest side state from fewer states.
     - medium
     - Before a file is written, every configured arc state must hold its
       full list of points with both output edges, or the build fails and
       writes nothing. Every bench and report reads a surface with the
       residual check, so a table and surface from different builds fail.
     - tests/test_effort_build.py, a surface short of one point is not
       written, and a five-deck build of a21oi_1 on a 2 by 2 grid writes one
       file with every arc state.
   * - S9
     - Under the a21oi_1 length fault the 25 C table is rebuilt and the
       stored surface is not, so the bench adds residuals of another line.
       Outside the fault, a table and a surface from different netlists
       combine without a word.
     - medium
     - Each effort bench prints surface_mismatch, the worst stored
       residual against the stored delay less the table row's LE line, over
       1 fs plus a millionth of the delay, and a spec row per cell
       (surface_match_*) holds it to 1 at every corner. An error in place of
       a figure would leave a planted table fault uncaught, because signoff
       counts a bench that stops as no value. The reports and the kit
       comparison read with the check and stop on a mismatch.
     - tests/test_effort_surface.py, the mismatch just past its limit and
       the row of a moved line on either edge; the signoff faults
       a21oi_1_length_effort and nor2_4_p_swapped.
   * - S10
     - Build decks load ``.lib sky130.lib.spice tt`` (8.8 s) and signoff's
       decks the kit's combined/continuous files (0.3 s), and no figure
       showed they give the same delay.
     - low
     - Run: the 65 held-out surface points of a21oi_1 at 25 C, one deck an
       arc state, on both model sets gave the same delays and slews to the
       printed digit (largest difference 0.0 ps), 2026-12-23.
     - The run named.
   * - S11
     - A worker pool returns decks in the order they finish, so a surface
       written in that order would change between runs with equal inputs.
     - low
     - Points are sorted by their tag, which follows the configured arcs,
       states and grid, before the file is written.
     - No test of two pool sizes.
   * - S12
     - Slow input into light load was never held out: a21oi_1 B1 fall,
       0 C, 1.22 ns, 0.62 fF, ratio 1.67.
     - high
     - Held-out points along the lightest load and slowest slew; slew
       intervals above 0.7 ns split twice.
     - Effort benches; tests/test_effort_surface.py.

Review of the proposed joint DC and C-V stage (doc/plan.rst, "Capacitance
part of the cards"), on 2026-12-24, by one reviewer with the requirements,
the plan and that section, who ran ngspice 45 AC decks on made-up capmod 3
cards. Nothing of the proposal is built, so every row stands open under
plan:cv_playback in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - J1
     - The proposal blames the DC Abulk. At Vds = 0 and Vgs = 1.8 V, a0
       from 0.5 to 2 moved Cgd from 0.589 to 0.586 fF, while eta0 from 0 to
       0.2 moved (Cgg/2 - Cgd) from 0.6% to 6.8% of Cgg. A made-up nfet
       whose DC truth has eta0 = 0.2 needs eta0 near 0.14 to bring Cgd to
       5%, and its DC worst above vth is then 16.8% with vth0 alone to
       compensate.
     - high
     - Not built as written. Next: a joint probe with ngspice on the two
       cell bins at 25 C, freeing eta0, etab, dsub, k2, dvt0 and dvt1 with
       the gate parameters and holding the DC training worst at its start.
       If it fails, a wrapper that splits charge (an instance with the
       charge genes and no current) from current (xpart = -1, no intrinsic
       charge) is the fallback, with its cost in every LE deck measured.
     - Reviewer's runs only.
   * - J2
     - A minimax over DC and C-V together lets a step raise the DC worst to
       cut the C-V worst. Bins that pass DC by 0.04 to 0.14 point (pfet_01v8
       1/0.3 at 25 C, 4.96%) would tip over, and if C-V cannot close, every
       bin is left out and no cell runs on the cards.
     - high
     - Accept a step only when the DC training worst does not rise, then
       minimise C-V. Keep the two verdicts apart, and decide in writing
       whether a bin that passes DC and misses C-V is written.
     - Not built.
   * - J3
     - Cgg and Cgd alone leave the Cgs and Cgb split free. k2 from -0.02
       to 0.2 left Cgg and Cgd unchanged and moved Cgb by 17% of Cgg, which
       lands on the internal stack nodes of nand3_1, nor2_4, a21oi_1 and
       o22ai_1.
     - medium
     - Add Cgs (or Cgb) to the residual and to the C-V playback, over Cgg.
     - Not built.
   * - J4
     - capmod 3 puts Cgg at 0.941 of eps_ox W L / tox in strong inversion,
       and moin and acde cannot move it. A tox taken from the kit's Cgg as
       if it were W L Cox would leave the card about 6% low.
     - medium
     - Take tox by inverting capmod 3's own Cgg at that bias, or free it in
       the joint stage with toxm held.
     - Not built.
   * - J5
     - The evaluator check as proposed varies mobmod, which no charge
       depends on, and runs at Vbs = 0 and Vds = 0 or 1.8 V only, with no
       tolerance named.
     - medium
     - Check cards with eta0 = 0.2, k2 = 0.2, dvt0 = 2, non-zero cgsl,
       ckappa, dlc and dwc, and a pfet; biases at Vds = 0.1, 0.3, 0.9 V and
       Vbs = -0.9, +0.2 V; a tolerance such as 1e-4 of Cgg.
     - Not built.
   * - J6
     - Cgd is not defined. In saturation -dQg/dVd was 0.000 fF while dQd/dVg
       was 0.317, 0.396 and 0.001 fF at xpart 0, 0.5 and 1.
     - medium
     - Define the quantity once for the deck and the evaluator, and set the
       card's xpart to the kit's if it is dQd/dVg.
     - Not built.
   * - J7
     - No CI cost is measured for the joint stage and the C-V decks, and
       CI is close to its hour.
     - medium
     - Measure it, with counted caps for release and CI.
     - Not built.
   * - J8
     - The joint stage runs from one start, while in all ten refitted bins
       the winning DC start was not the run of lowest GA norm.
     - low
     - Run it from the ten DC results, or the best three, and choose on
       training figures.
     - Not built.
   * - J9
     - C-V is fitted and judged at Vbs = 0 and Vds = 0 or 1.8 V only, not
       at the intermediate biases of switching stack nodes.
     - low
     - Add held-out C-V points at Vds = 0.3 and 0.9 V and Vbs = -0.6 V, or
       leave that to the cards-through-LE bench and say so.
     - Not built.
