# The review table

One row for each finding of "kocgen: design review of the plan": the test or run in the
project that covers it, and what it showed. A finding whose part is not built yet says so,
and its part stands in signoff/pending.

Runs named here:
- **signoff-C2_1**: `signoff run signoff/kocgen.toml` on this tree (C2_1 only); verdict
  SIGNOFF OPEN, with drc, lvs, pex, lef, original, abutment, logic, lock and rebuilt passed and
  routed, liberty, arcs and spec open (each on signoff/pending).
- **kocgen-C2_1**: `make library`; build/kocgen/C2_1/route.txt: z3 placed 6 sites, z3 routed
  in 7 sites (3.36 um) after widening three gaps.
- **ctest**: `ctest --test-dir build/cmake` (GoogleTest cases Template.*, CellFile.*, Layout.*, Graph.*, Place.*, Gds*).
- **pytest**: `build/venv/bin/python -m pytest tests/python` (KLayout read-back, template, enumerator, z3 against the enumerator, the placer fault).

| finding | what the project does | test or run | what it showed |
|---|---|---|---|
| O1 keeper example fails its margin | C2_1's keeper is the plan's long-channel one: wn = wp = 0.15 um, l = 0.50 um (cells/C2_1/C2_1.cell) | keeper stall bench: **not built yet** (todo:bench:keeper_stall) | nothing yet; the margin row keeper_margin_C2_1 is open |
| O2 AS = 0 dropped by the kit's model | annotation splits each shared region half to each side and never writes 0 (src/annotate); build/annotated/C2_1.cdl from the drawn regions, --place-only from the placement's model sizes | pytest test_annotation: ngspice read-back of `@n.xdut.X....nsg13_lv_nmos[as]` and the other three for all 8 devices of C2_1 and of the lecture gate; ctest Annotate.NoValueIsZero | ngspice kept every annotated value (relative 1e-6); per net, C2_1's annotated junction area and perimeter equal signoff extract's to 5 digits (worst 0.00%, tolerance 2%); delay from A 85.2/113.7 ps (rise/fall) annotated against 80.8/107.8 ps extracted, 5.5% (tolerance 20%) |
| O3 MUTEX2_1 lacks hand-over arcs | not built yet: MUTEX2_1 and its Liberty | **not built yet** (todo:cell:MUTEX2_1) | nothing yet |
| O4 C2R_1 as planned sets instead of resets | the cell list no longer prescribes the structure ("The cells: function and rules") | **not built yet** (todo:cell:C2R_1) | nothing yet |
| O5 listing all ten cells blocks PASS | signoff/kocgen.toml lists built cells only: C2_1 | signoff-C2_1 | abutment judged C2_1 with itself and kit cells, 15 junctions, clean; routed fails only for the missing block, and is on signoff/pending |
| L1 keeper near stall on its NMOS side | the bench will grow each side in turn | **not built yet** (todo:bench:keeper_stall, todo:bench:keeper_skewed) | nothing yet |
| L2 strong-keeper fault does not fail logic | two fault entries planned | **not planted yet** (todo:fault:keeper_equal_strength, todo:fault:keeper_past_stall) | nothing yet |
| L3 dropped-constraint fault | the z3 placer shares a boundary only where the facing nets are one; the fault patch drops that; the router would draw the merged region with the left device's net | pytest test_place_fault (patch applied to a copy, merge_bait case); the [[fault]] on LVS of MUTEX2_1 **not built yet** (todo:fault:dropped_share_constraint) | patched z3 placed merge_bait in 7 sites against the legal 8, same 2 breaks; the enumerator's evaluation said `legal = no`. With the graph bound asserted the fault cannot show as fewer breaks, only where a merge saves width |
| L4 unbuilt cells block routed | as O5 | signoff-C2_1 | as O5 |
| L5 zero skew and symmetric hang | mutex bench planned with mismatch at zero | **not built yet** (todo:bench:mutex_skew) | nothing yet |
| B1 z3 routing never proves its optimum | z3 grid router: a feasibility model (Boolean use of points and edges, reachability with falling distances), gap widening chosen by z3 within the width, then up to 4 steps for fewer Metal1 edges, each under the cell's route rlimit (a count) | "Routing: z3 on the cell's grid", Runs; ctest Route.* | C2_1 on 2 cores (`taskset -c 0,1 kocgen`): 2.4 s in all, six unroutable widths proved unsat before the seventh routed; largest step 684,053 of the 3,500,000 kept; the last improvement step still found fewer edges, so the report says "not proved" |
| B2 placement time grows 4.5x a column | z3 placer with no third objective, mirror symmetry broken, the graph bound asserted, an rlimit per cell (a count, about 5x the measured use) | "Placement: z3, the graph bound and the brute-force referee", Runs | on 2 cores: C2_1 0.06 s (43,135 of 200,000), merge_bait (6 columns) 0.53 s (1,111,911); all minimal. No cell over 6 columns yet, so the review's 10-column figure is not met or refuted here |
| B3 CI past 60 minutes | narrow CI for now: build, unit tests, signoff | the clean-clone CI run of this change (its time is in the closing note of the change); `taskset -c 0,1 make check` **not timed yet** (todo:step:budget) | not measured yet |
| B4 brute force 2.64e9 configurations | tools/bruteforce, C++ -O2, exact mirror and pruning, a count bound n! x 4^n <= 2.7e9 | pytest test_bruteforce (limit 6143 fails and 6144 passes on 4 columns; 9 columns fail at once); "Placement: ...", Runs | 8-column C2_2-like netlist: 82.2 s exhaustive, under 0.01 s pruned, same answer; C2_1 and every case: 0.00 s |
| B5 keeper sweep too coarse or slow | bisection planned | **not built yet** (todo:bench:keeper_stall) | nothing yet |
| also: Metal1 track 1 under M1.b; pin grid from make_tracks.tcl | the router's tracks are the platform's Metal1 y grid (0.48 um) that keep M1.e from the 0.44 um rails: 0.96 to 2.88 um; nothing is routed at 0.48 or 3.36 um; pins are runs on the two band tracks between two Metal2 tracks (0.42 um), Via1-ready | ctest Layout.C2_1SizeAndPins, Layout.AccessPointsCountsOnlyWholeVias, Route.C2_1Routes; kocgen-C2_1 route.txt | pins A, B and Y have 2 access points each |
