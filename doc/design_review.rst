Design review table
===================

This is the project's one review table. It holds the findings of the review of the design,
in rounds (the first round O1 to B5, the routing round R1 to R5, and the third round K1 to
K5, with its note on block timing), the two cases of the second review, the cases found when
kocgen was tried with hostile cell files and templates (T1 to T8), and the block's own cases.
Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it with what it showed. A part that is not built yet says so, and its part
stands in signoff/pending under the key named.

Severity is serious where the case gives a wrong cell, a wrong figure or a check that
cannot fail, moderate where it gives a confusing error or stale files, and minor otherwise.

The runs named in the table:

- **signoff-tree**: ``signoff run signoff/kocgen.toml`` on this tree, 2026-12-20. Verdict
  SIGNOFF OPEN: drc, lvs, pex, lef, original, abutment, logic, lock and rebuilt passed on
  C2_1, C2R_1, ACP2_1 and MUTEX2_1, with MUTEX2_1's grant rows; routed, liberty, arcs, the
  keeper rows and one fault are open, each on signoff/pending.
- **kocgen-C2_1**: ``make library``, then build/kocgen/C2_1/route.txt, 2026-12-20.
- **routing-set**: ``signoff run signoff/routing.toml --only drc,lvs`` and the table of
  "Routing: z3 on tracks by zone", 2026-12-20.
- **char-kit**: ``make lib`` with every input driven from a kit inverter, then ``signoff run
  signoff/kocgen.toml`` on this tree, 2026-12-21. Verdict SIGNOFF OPEN: arcs 163 of 163,
  liberty 52 of 52, logic 21 of 21, rebuilt 6 of 6, routed 6 of 6; two faults are open, each
  on signoff/pending.
- **budget-lib**: ``taskset -c 0,1 make lib`` in a clean clone on a quiet machine ("The CI
  budget on 2 cores").
- **block-routed**, **block-sim**, **block-timing**: the block's ``signoff run
  signoff/kocgen.toml --only routed``, ``python3 block/sim.py block`` and ``python3
  block/timing.py`` on this tree, 2026-12-21 ("The block", Runs).
- **ctest**: ``make unit`` (GoogleTest through ctest). **pytest**: ``make pytest``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - **O1.** The example keeper (wn = wp = 0.30 um, l = 0.13 um) stalls the state node
       at a keeper NMOS of about 0.35 um: margin about 1.2 against 2.0.
     - serious
     - The central C-elements draw a long-channel keeper (wn = wp = 0.15 um, l = 0.50 um).
     - signoff-tree, keeper benches: margins 3.65 (typical) and 4.20 (slow) for C2_1, C2R_1
       and ACP2_1 ("The keeper stall bench").
   * - **O2.** An annotated AS of 0 is thrown away by the kit's model, which recomputes all
       four values from w and ng.
     - serious
     - Each shared region is split half to each side, and no value is ever 0.
     - pytest test_annotation: ngspice kept every value of every device of C2_1 and of the
       lecture gate (relative 1e-6). Per net, C2_1's junctions equal signoff extract's
       (worst 0.00%, tolerance 2%). Delay from A, annotated against extracted: rise 85.2
       against 80.8 ps, fall 113.7 against 107.8 ps, 5.5% (tolerance 20%; command and date
       in "Annotation: b / a / s and AS, AD, PS, PD"). ctest Annotate.NoValueIsZero.
   * - **O3.** MUTEX2_1's Liberty has no hand-over arcs.
     - serious
     - MUTEX2_1's Liberty has its four arcs and the G1 or G2 fall of each hand-over, with
       ``vectors`` that never raise both requests in one step.
     - char-kit: liberty and arcs pass on MUTEX2_1 at both corners, with logic.
   * - **O4.** C2R_1 with a reset PMOS in the pull-up of x computes the set function.
     - serious
     - An inverter makes Rb = !R; an NMOS gated by Rb cuts the pull-down of x and a PMOS
       gated by Rb pulls x high ("The cells: function and rules", C2R_1).
     - signoff-tree: logic passed on C2R_1 at both corners, with drc, lvs, pex, lef,
       original and abutment.
   * - **O5.** Listing all ten cells from the start makes PASS unreachable (routed and
       abutment need every listed cell).
     - serious
     - ``[library] cells`` lists built cells only (the four central cells). Every unbuilt cell
       stands in signoff/pending.
     - signoff-tree: abutment passed on every pair and flip of the built cells and the kit's.
       block-routed: routed passed on a block that uses all four cells.
   * - **L1.** The keeper is near stall on its NMOS side, and stalls at fs.
     - serious
     - The bench grows each side of the keeper in turn and prints the smaller margin; sf and
       fs run as a study.
     - The NMOS side is the weaker one in every run; at fs the margin is 3.12 (study, "The
       keeper stall bench").
   * - **L2.** A keeper of equal strength still switches inside the logic check's step.
     - serious
     - Two fault entries: equal strength against logic and against the keeper margin row, and
       a keeper 1.5 times the stall width against logic.
     - Equal strength: logic passes (Y rises in 158 ps at tt, 299 ps at ss; a listed miss),
       the margin row catches it (1.15). Past stall: caught by logic (Y stays high after A
       and B fall).
   * - **L3.** The dropped-constraint fault changes nothing on C2_1, whose rows are Euler
       paths.
     - serious
     - The patch is planted on MUTEX2_1 and on merge_bait, as [[fault]] entries on LVS.
     - Listed misses (signoff/pending): on both cells the patched placer shares diffusions of
       different nets, but the router refuses the placement ("net n2 has one terminal only"
       on MUTEX2_1), so no layout reaches LVS. The entry dropped_share_constraint_refused
       shows that refusal. pytest test_place_fault: the patched placer put merge_bait in 7
       sites against the legal 8, and the enumerator's evaluation said ``legal = no``.
   * - **L4.** Unbuilt cells block routed.
     - serious
     - As O5.
     - As O5.
   * - **L5.** At zero skew a symmetric mutex netlist can hang metastable, and +0 and -0 are
       one run.
     - serious
     - Skews of +-100, 10, 1, 0.1, 0.01, 0.001 ps and 0 from kit inverters, 20 mismatch
       samples at 0; each run must end with exactly one grant.
     - signoff-tree: both_high_frac 0.2885 at the typical corner and 0.1897 at the slow one
       (at most 0.5); at zero skew, 0.0206 at worst over 20 samples, each ending with one
       grant.
   * - **B1.** z3 routing as an optimisation never proves its optimum.
     - serious
     - A feasibility model, then up to 4 steps for fewer Metal1 edges, each allowed a quarter
       of what the first route spent (a count). The report says whether the last step proved
       its bound.
     - kocgen-C2_1: both orders of 6 sites were proved unroutable before the first routed in
       7 sites. The feasibility step used 2,724,654 counts, and the first improvement step
       stopped at its share ("not proved").
   * - **B2.** Placement time grows about 4.5 times a column.
     - serious
     - No third objective, mirror symmetry broken, the graph bound asserted, an rlimit a
       cell (a count, about 5 times its use).
     - "Placement: z3, the graph bound and the brute-force referee", Runs: C2_1 in 0.06 s
       (43,135 of 200,000), merge_bait in 0.53 s; all minimal. No cell has over 6 columns
       yet, so the 10-column figure is neither met nor refuted.
   * - **B3.** CI on 2 cores went past 60 minutes.
     - serious
     - A 10 ps step, driver calibration once per pin, narrow fault builds and a budget table.
     - ci-2core: 4,093 s at d2c15bf; ci-2core-block: 3,038 s at 644af10; ci-2core-input:
       3,906 s at 98b3e9f; ci-2core-cells: 2,079 s at 25e5916, with the keeper stall bench's
       ngspice on one thread; each with other work on the other cores ("The CI budget on 2
       cores"). todo:budget:check has left signoff/pending; generation and characterisation
       stay there.
   * - **B4.** The brute-force enumerator faces 2.64e9 configurations at 8 columns.
     - serious
     - C++ at -O2, exact mirror symmetry and pruning, a count bound of 2.7e9.
     - pytest test_bruteforce: a limit of 6,143 fails and 6,144 passes on 4 columns; 9
       columns are refused at once. "Placement: ...", Runs: C2_2-like netlist 80.86 s
       exhaustive and 0.00 s pruned, eight inverters 77.50 s and 1.04 s, same answers (one
       core each, 2026-12-20).
   * - **B5.** A keeper sweep in 0.1 um steps cannot show a case just past 2.0.
     - serious
     - Bisection to 1%, 12 or 13 runs a side.
     - pytest test_keeper_bench: a stall at 1.99 times the drawn width fails the row and one
       at 2.03 times passes; the bisection lands within 1% of a known stall width.
   * - **Also seen.** Metal1 track 1 (0.42 um) breaks M1.b beside the rail, and the pin
       grid is the platform's, not the technology LEF's.
     - minor
     - Tracks come by zone and keep M1.e from the rails (R2). Pins take a Via1 on the
       platform's Metal2 tracks (R3).
     - As R2 and R3.
   * - **Second review, case 1.** MUTEX2_1: a hand-over from a grant loaded with 300 fF to
       one with 5 fF keeps both grants high.
     - serious
     - Rule M1 in "The cells: function and rules": each grant is a NOR of its own NAND
       output and the other grant's pin.
     - Run mutex_handover (study "Second review: two cases on unbuilt cells", tt): the plain
       Seitz mutex had both grants above VDD/2 for 512.9 ps; the NOR form 0 ps. On the drawn
       MUTEX2_1 (signoff-tree), the larger min(G1, G2) of the two hand-overs, from a grant
       still rising, was 0.2885 of VDD.
   * - **Second review, case 2.** CINV2_1: a state node on the output pin is flipped for
       good by crosstalk.
     - serious
     - Rule C1: the state node stays inside the cell, and Y is driven through two
       inverters with the keeper fed from the first.
     - Run cinv2_crosstalk (same study, tt): the plain cell lost its state; the fixed cell's
       Y dipped to 0.555 V for 37 ps and came back. Not built yet (todo:cell:CINV2_1,
       todo:case:cinv2_state_on_pin).
   * - **R1.** Annotated junctions are not the drawn ones where the rows differ (an ``aa``
       region beside a contacted one is drawn 0.38 um, sized 0.18 um).
     - serious
     - A region's length is its boundary's gap, the wider of the two rows'. The annotated
       CDL is written again from the drawn regions after routing.
     - ctest Annotate.RegionTakesTheBoundarysGap, Annotate.ModelSizesByHand; pytest
       test_annotation on A21OI, whose rows differ: junctions 0.00% from signoff extract's,
       delay from A1 within 1.0% ("Annotation: b / a / s and AS, AD, PS, PD").
   * - **R2.** A uniform Metal1 row grid can miss the gate-contact band between the rows.
     - serious
     - Tracks by zone from the drawn Activ edges and the rule values: over each row at
       0.365 um, in the band at 0.48 um, beside the rails where there is room.
     - ctest Draw.EveryZoneHasATrack (every cell file of the project), Draw.C2_1Tracks,
       Layout.TallestFingersLeaveAGateRow: the tallest NMOS finger the row holds, 0.96 um,
       leaves a gate-contact track beside a 1.24 um PMOS.
   * - **R3.** Pin access is counted in the cell's own frame, but the platform's tracks
       start at the die origin (several x offsets, mirrored too).
     - serious
     - A pin is a run of the port's wire 0.21 um tall and at least 0.705 um long, which holds
       a Via1 on a Metal2 track at every 5 nm offset, both ways round. The Via1's y is free
       along the vertical Metal2 track.
     - ctest Route.PinOffsets (a run one step short misses an offset); pytest
       test_pin_access, written apart from kocgen's count, on every pin of C2_1 and the
       routing set. block-routed: the detailed router reached every pin of the four cells
       in the block and ended with 0 violations.
   * - **R4.** Three routing-set gates (o22ai, a211oi, o211ai) have no kit twin to bound
       their width.
     - moderate
     - For these the bar is the placement plus one site.
     - routing-set: every case routes at its bar or under it, and passes drc and lvs.
   * - **R5.** The CI budget had no line for the routing set.
     - moderate
     - A 4-minute line on 2 cores.
     - routing-set: generation 47.2 s and drc and lvs 20.1 s on 2 cores, 67.3 s in all.
   * - **T1.** A state node named ``n1`` built with exit 0, and devices.cdl held
       ``MN_n1.A n1 A n1 VSS``, a device whose drain is its source.
     - serious
     - Names of the form of a derived internal net (``n`` or ``p`` and digits, any case)
       are refused. Any device whose drain and source are one net is refused by name.
       Mirror stages are now checked against their pull-down too.
     - ctest CellFile.StateNodeNamedLikeADerivedNet (tests/cases/refused/state_named_n1.cell),
       CellFile.DrainEqualToSourceRefused, CellFile.MirrorPullUpChecked.
   * - **T2.** A port ``vdd`` used as a gate built, and KLayout's SPICE reader joined it to
       VDD. Ports ``A`` and ``a`` were both accepted.
     - serious
     - Two names equal once case is folded are refused, and so is any name equal to a
       rail in any case.
     - ctest CellFile.NamesEqualOnceCaseIsFolded, CellFile.RailNameInAnyCaseRefused.
   * - **T3.** No upper bound on sizes: a keeper with ``l = 1e9`` ran 59 s and ended in
       ``std::bad_alloc``, naming neither file nor value.
     - moderate
     - Each width is bounded by the kit's device range and the widest single finger its
       row holds (0.96 um NMOS, 1.24 um PMOS), each length by the kit's range (10 um). The
       range is read from the kit's PCell parameters into the template. The refusal gives
       file, line and value before anything is placed.
     - ctest CellFile.SizesAtAndPastTheirBounds (each bound loads, one grid step past it
       fails; ``l = 1e9`` is refused at once), CellFile.KitRangeBoundsTheWidth,
       Template.RowFingerLimits.
   * - **T4.** Template values were not range-checked: ``m1_b = 0`` (which disarmed the
       router's final self-check), a negative ``gat_b``, ``act_b`` or ``m1_d_area``, and
       ``metal1_x_pitch = 0`` each built a GDS and LEF. ``kit = "nokit"`` was accepted.
     - serious
     - A zero or negative value is refused with its line (a track offset may be zero, and
       must be under its pitch). So are a device range out of order, a row with no room
       for a finger, and any kit but ihp-sg13g2.
     - ctest Template.RefusesZeroOrNegativeRuleValues, Template.TrackOffsetWithinItsPitch,
       Template.RefusesAnotherKit (with the made-up kit nokit),
       Template.RefusesADeviceRangeOutOfOrder, Template.RowFingerLimits.
   * - **T5.** A failed run left an earlier good cell's GDS, LEF, annotated CDL and
       place.txt beside the new devices.cdl.
     - moderate
     - A cell's outputs are built in memory, staged apart, and moved in only once the whole
       cell has succeeded, after the earlier ones are cleared. A cell that fails, even in
       its cell file, loses every earlier output.
     - ctest Outputs.*; pytest test_kocgen_command (a refused cell, a garbled cell file, a
       cell that fails to route, and a placement-only run after a full one).
   * - **T6.** Two cell files of one cell name in one call: the second overwrote the first,
       exit 0.
     - moderate
     - Refused before anything is built, naming both files.
     - pytest test_kocgen_command::test_two_files_of_one_cell_name_are_refused.
   * - **T7.** A placement stopped at its rlimit was blamed on diffusion breaks ("no route
       for any placement without a diffusion break (0 tried; ...):" and nothing more).
     - moderate
     - Breaks are drawn now, so such a placement is routed. Where that fails, the error names
       the placement's rlimit, its use, the breaks found and the least the rows' graphs allow.
     - ctest Layout.PlacementRlimitIsNamed (tests/cases/refused/placement_rlimit.cell,
       rlimit 5,000,000: "the placement stopped at its rlimit 5000000 ... not proved least").
   * - **T8.** tests/unit/test_layout.cpp replaced ``wn = 0.74`` with itself, so the half
       that should draw at the limit rebuilt the base cell.
     - minor
     - The limit moved to the cell file, which refuses a width past the row's single finger
       (0.96 um NMOS). The case at the limit is drawn as rows of its own, wider than C2_1's.
     - ctest CellFile.SizesAtAndPastTheirBounds (0.96 um loads, 0.965 um fails),
       Layout.TallestFingersLeaveAGateRow (the rows at 0.96 and 1.24 um).
   * - **K1.** Declared-edge constraints can be unsafe where a kit cell drives the pin: at
       the typical corner, R at 18.6 ps and A at 1263 ps, C2R_1 with kit inverters holds Y
       low with A falling 379 ps after R and lets it rise at 429 ps, while the declared edge
       already lets it rise at 364 ps.
     - serious
     - Each recovery and removal value is the safer of a declared-edge bisection and one with
       kit inverters driving, made as for the delays.
     - char-kit: at the typical corner, R at 18.6 ps and A at 1263 ps, the declared edge
       flips at 323.6 ps and the kit inverters at 328.3 ps; the table holds 328.3 ps
       recovery and -322.1 ps removal. pytest
       test_char_figures::test_c2r_1_constraints_hold_with_both_stimuli (two grid points,
       both stimuli: held at the removal, released at the recovery, held 30% short of it);
       signoff's arcs check on the declared edge.
   * - **K2.** The characterisation line could not hold: C2R_1's recovery and removal
       searches alone took 12 to 13 minutes of one core per corner, and the budget lines
       added up to 58 minutes against a measured 93.
     - moderate
     - Searches seeded from finished neighbouring grid points with narrow brackets checked at
       both ends, no calibration run, runs stopped once both pins have fallen; a line of
       their own in "The CI budget on 2 cores", set from a timed 2-core run.
     - budget-lib: the searches took 686 s of one core for both corners (343 s on 2
       cores, under their 6-minute line); the arcs 1,417 s (709 s on 2 cores) against their
       8 minutes, so todo:budget:characterise stays open.
   * - **K3.** An rlimit stop that refuses one order can outrun CI: MUTEX2_1 commits 1.01e9
       a step, and 4 orders at 4 widths is 16 stops, about 8 hours, before "no route".
     - serious
     - ``[route] rlimit`` bounds the whole retry loop. Each try is given a quarter of it, or
       what the tries before it left, and no try starts once it is spent. A try that stops at
       its limit refuses that order at that width alone. route.txt gives each try's order,
       width, result, limit and spend. MUTEX2_1 commits 4.04e9 for the loop (1.01e9 a try),
       and every cell and routing-set case draws the same layout as under the old rlimit of
       each step (kocgen on all 18 cell files, GDS and LEF compared byte for byte).
     - ctest Route.StoppedTryGivesWayToTheNext (tests/cases/routing/jog_share.cell: the first
       order at 6 sites stops at its share of 5,600,000, the second routes at 6 sites) and
       Route.LoopEndsWithinItsRlimit (every try stops, and the loop ends after 4 tries with
       its count spent). A step can report more than it was given, by up to 2.6 times on
       jog_share, which "Routing: z3 on tracks by zone" states.
   * - **K4.** Quiet leakage alone leaves large-load energies wrong by 2x: at slow, 18.6 ps,
       300 fF, C2_1's A -> Y rise was -29.2 fJ, 4.9 fJ with quiet leakage and C * VDD^2, and
       10.4 fJ with the output's true swing.
     - serious
     - Internal energy takes off the quiet leakage of the state before the step and
       C * VDD * (V_end - V_start) of each rising output, both voltages measured.
     - char-kit: no output-arc energy of either Liberty is negative. pytest
       test_char_tables::test_largest_load_energies_against_settled_runs (140 points of the
       slow 300 fF column within 3.54% of runs settled to 0.1%) and
       test_no_output_arc_energy_is_negative (a copy with one negative value fails).
   * - **K5.** A lone device's column breaks the width model: ACP2_1's B alone in the NMOS
       row needs a break of 0.89 um gate to gate across its empty PMOS slot, against 0.49 um
       for two column gaps.
     - serious
     - A lone device takes a column of its own, its GatPoly stopping Gat.d short of the other
       row's Activ. Across its empty slot the other row has one region, and the gaps and gate
       lengths under it must add up to that region's gap, in z3 (slack a boundary), in the
       drawing and in the enumerator alike. Annotation measures a region that passes the slot
       whole. ACP2_1 is written with B alone: 7 sites drawn (6 placed with the 0.50 um keeper,
       7 with the 0.70 um one), against 8 before.
     - ctest Place.LoneDeviceUnderABreak (tests/cases/routing/lone_break.cell: the PMOS break
       across B's slot, 3,070 nm as the width model's sum written out in
       the test), Draw.WidthModelEqualsTheDrawing (a longest
       path over every cell file, three with lone devices), Draw.LoneGateStopsShortOfTheOtherRow,
       Annotate.PassingRegionMeasuredWhole. pytest test_annotation: ACP2_1's and LONEBREAK's
       junctions equal the extraction (worst 0.00%). routing-set: LONEBREAK passes drc and lvs.
       pytest test_bruteforce: five lone cases against the sums in the test's comments, and the
       pruned search against the exhaustive one;
       test_place_vs_bruteforce: z3 equals the enumerator on ACP2_1, lone_shared and
       lone_break. The random draw of 200 cells with lone devices (seed 1): 200 equal.
   * - **Kit-driven delays.** Driven by sg13g2_inv_1, cells ran up to 35% slower than
       tables from an ideal source.
     - serious
     - Tables are driven from a kit inverter; net capacitance makes the slew.
     - pytest test_kit_driven_points; char/kit_driver.csv: 2,352 points within 5% or 2 ps.
   * - **Hand-over load.** Hand-over tables assume equal grant loads; 300 fF on the old grant
       triples the delay.
     - serious
     - Stated; OpenSTA 3.1.0 times no Liberty form of that load (todo:liberty:mutex_handover_load).
     - pytest test_kit_driven_points, test_opensta_related_output (both xfail).
   * - **Reset under constants.** C2R_1's R -> Y fall group had no ``when``; OpenSTA
       dropped it with A and B held high.
     - moderate
     - Each state that holds Y high has its own R -> Y fall group.
     - pytest test_liberty_case_analysis, both corners.
   * - **Block timing** (third round, also noted). A timing script with per-segment
       constraints can read "No paths found", or a 0 ps arc, wherever OpenSTA cuts a
       handshake loop inside a segment. OpenSTA chooses the cuts itself, before
       ``set_disable_timing``.
     - serious
     - The block is timed on a view of its netlist in which every loop is opened at a named
       pin (block/loops.txt, block/open_loops.py). block/timing.py fails on "No paths found",
       on a kocgen arc at 0 ps or less, on a loop that OpenSTA still cut, and on any other
       warning or unread line.
     - block-timing: 10 segments at both corners, no loop cut by OpenSTA. pytest
       test_block: test_opensta_cuts_closed_loops_where_it_likes (the closed netlist with its
       acknowledge inputs disabled still gives "No paths found"),
       test_a_loop_left_closed_fails, and a log with a 0.00 arc in the first or last place
       fails.
   * - **Block mutex model.** MUTEX2_1's Verilog model read each grant through the other's
       delayed output port, so under ``iverilog -gspecify`` both grants rose whenever R2
       followed R1 by less than a grant delay (a review testbench: 8 of 8 trials with R2 50
       to 330 ps after R1).
     - serious
     - The model arbitrates on undelayed internal grants and only its ports carry the
       specify delays. The other three models hold one state primitive that reads input
       ports only.
     - block-sim: 80 tokens in order and no two grants at once over 40 rounds, 22 of them
       with requests 50 to 300 ps apart. ``python3 block/sim.py mutex``: 16 of 16 trials;
       with tests/faults/mutex_delayed_arbitration.patch applied, both grants high in 16
       (pytest test_block and the signoff fault mutex_delayed_arbitration).
   * - **Block density.** The routed block with ORFS fill stays under the kit's density
       minimum on Activ and Metal1 to Metal5.
     - moderate
     - Stated as an open gap: "The block", Density, gives each layer and the fill that a
       tape-out needs. signoff's routed check does not judge density.
     - ``python3 block/density.py``: Activ 19.30%, Metal1 to Metal5 17.31% to 22.44%,
       against 35% (todo:block:density on signoff/pending). pytest
       test_the_density_deck_agrees_with_klayouts_own_area (Metal1 from a KLayout region).
