# Placement: z3, the graph bound and the brute-force referee

How kocgen orders a cell's columns and flips its devices ("kocgen: design", Placement),
and how the result is checked. Figures name the run that made them.

## The model

1. A column holds one NMOS and one PMOS of one gate net and one channel length. The
   derivation pairs them by column key (stage output and gate, e.g. `x.A`).
2. Variables: each column's position (a permutation) and each device's flip in both rows
   (flip 0: source left, drain right).
3. At each boundary of each row, a choice to share the diffusion. It is allowed only where
   the two facing terminals carry one net. This is the constraint that the planted fault
   tests/faults/dropped_share_constraint.patch drops.
4. A shared region is contacted when its net leaves the row (VDD, VSS, a port, any gate, a
   net of the other row) or has more than two terminals in the row; else it is uncontacted.
5. Width model, from the template's rule values (nm):

   | part | value | from |
   |---|---|---|
   | row end | 450 | Activ margin 110 (half of Act.b, or pSD.c less the pSD overhang) + Cnt.c 70 + Cont 160 + Cnt.f 110 |
   | shared, uncontacted | 180 | Gat.b |
   | shared, contacted | 380 | Cnt.f + Cont + Cnt.f |
   | break | 890 | two contacted ends (2 x 340) + Act.b 210 |

   A boundary is as wide as the wider row's gap. Width = two ends + every gate length +
   every boundary; sites = width / 0.48 um, rounded up.
6. Objective, lexicographic: fewest breaks (both rows), then fewest sites. No third objective.
7. Symmetry: a placement and its mirror are one answer (the first two columns keep their
   order). The rows' least breaks from Boost.Graph (each row's diffusion multigraph: per
   component, max(1, odd-degree nets / 2) trails) are asserted.
8. z3 4.13.3 (the pinned z3-solver wheel), fixed seeds (smt.random_seed and sat.random_seed
   0), a resource limit (rlimit, a count) from the cell file. `sat` is "minimal"; an rlimit
   reached with a placement is "not proved minimal: W sites found, lower bound L"; with none,
   an error naming the cell.

The rows are drawn at exactly these gaps before z3 widens any ("Routing: z3 on tracks by
zone"; ctest Draw.WidthModelEqualsTheDrawing on every cell file of the project). The router
widens gaps where its wiring needs room, so the drawn width can exceed the placement's. C2_1:
6 sites placed, 7 drawn.

## Runs

Placement, `taskset -c 0,1 build/cmake/kocgen --place-only CELL` (2 cores), and the
enumerator, `build/cmake/tools/bruteforce/bruteforce --template template/sg13g2.tmpl --cdl
devices.cdl` (one core), on 2026-12-20:

| cell or case | columns | breaks (least) | sites | z3 rlimit used / kept | z3 time | enumerator configurations / costed | enumerator time |
|---|---|---|---|---|---|---|---|
| C2_1 | 4 | 0 (0) | 6 | 43,135 / 200,000 | 0.06 s | 6,144 / 71 | 0.00 s |
| lecture gate | 4 | 0 (0) | 6 | 50,433 / 250,000 | 0.06 s | 6,144 / 21 | 0.00 s |
| three_gates | 5 | 2 (2) | 7 | 554,585 / 2,800,000 | 0.22 s | 122,880 / 96 | 0.00 s |
| merge_bait | 6 | 2 (2) | 8 | 1,111,911 / 5,600,000 | 0.53 s | 2,949,120 / 150 | 0.00 s |

The routing set's cases (tests/cases/routing) are compared the same way in the same test.
In every row z3's breaks and sites equal the enumerator's least, and the enumerator's
evaluation of z3's report is legal (tests/python/test_place_vs_bruteforce.py). The times
include process start; the z3 times are far under the review's figures for these column
counts ("Design review table", B2), because these cells are small.

The enumerator's exact speed-ups (mirror and pruning) against its own exhaustive search,
`taskset -c N build/cmake/tools/bruteforce/bruteforce --template template/sg13g2.tmpl --cdl
CASE [--exhaustive]`, one core each, 2026-12-20:

| case | configurations | exhaustive | pruned | costed when pruned | answer |
|---|---|---|---|---|---|
| tests/cases/bruteforce/c2_2.cdl (C2_1's devices twice, 8 columns) | 2,642,411,520 | 80.86 s | 0.00 s | 513 | 0 breaks, 11 sites, 384 orders, both |
| tests/cases/bruteforce/inv8.cdl (eight inverters) | 2,642,411,520 | 77.50 s | 1.04 s | 123,500 | 6 breaks, 13 sites, 40,320 orders, both |

Both netlists are test inputs of tests/python/test_bruteforce.py. The
enumerator's bound is a count: n! x 4^n configurations, at most 2.7e9 (8 columns: 2.64e9);
9 columns fail at once (tests/python/test_bruteforce.py).

## The planted fault

With the constraint of step 3 dropped (a patch applied by tests/python/test_place_fault.py
to a copy), z3 places merge_bait in 7 sites instead of 8, with the same two breaks: two nets
share a region. The enumerator's evaluation of that report says `legal = no`. The fault
cannot show as fewer breaks, because the graph bound is asserted; it shows where a merge
saves width. Its [[fault]] entry on LVS joins when MUTEX2_1 is built.
