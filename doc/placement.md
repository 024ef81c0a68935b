# Placement: z3, the graph bound and the brute-force referee

How kocgen orders a cell's columns and flips its devices ("kocgen: design", Placement),
and how the result is checked. Figures name the run that made them.

## The model

1. A column holds one NMOS and one PMOS of one gate net and one channel length. The
   derivation pairs them by column key (stage output and gate, e.g. `x.A`). A device with no
   partner of its gate net in the other network (ACP2_1's B) has a column of its own, with an
   empty slot in the other row. Its GatPoly stops Gat.d short of the other row's Activ.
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

   A boundary is as wide as the wider row's gap, and never under Gat.b. Width = two ends +
   every gate length + every boundary; sites = width / 0.48 um, rounded up.

   Across an empty slot, the row without a device has one region from column i-1 to column
   i+1, and the gaps and gate lengths under it must add up to that region's gap. The other
   row's two gaps give 180 + 130 + 180 = 490 nm there, so a region that passes shared costs
   nothing, while a break across the slot needs 890 nm gate to gate and widens the rightmost
   gap of its span by the rest. z3 gets a slack variable a boundary for this. A cell without
   lone devices keeps the plain sum above, so its constraints are the same as before.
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
widens gaps where its wiring needs room, so the drawn width can exceed the placement's. C2_1
with its earlier 0.50 um keeper: 6 sites placed, 7 drawn; with the 0.70 um keeper, 7 and 7.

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
`taskset -c 0 build/cmake/tools/bruteforce/bruteforce --template template/sg13g2.tmpl --cdl
CASE [--exhaustive]`, one core, one run after the other, 2026-12-21:

| case | configurations | exhaustive | pruned | costed when pruned | answer |
|---|---|---|---|---|---|
| tests/cases/bruteforce/c2_2.cdl (C2_1's devices twice, 8 columns) | 2,642,411,520 | 106.68 s | 0.00 s | 513 | 0 breaks, 11 sites, 384 orders, both |
| tests/cases/bruteforce/inv8.cdl (eight inverters) | 2,642,411,520 | 107.75 s | 2.00 s | 123,500 | 6 breaks, 13 sites, 40,320 orders, both |
| tests/cases/bruteforce/acp2_1_lone.cdl (ACP2_1 with x.B lone) | 3,072 | 0.00 s | 0.00 s | 26 | 0 breaks, 6 sites, 4 orders, both |
| tests/cases/bruteforce/inv9_lone6.cdl (nine inverters, six lone) | 1,486,356,480 | 78.02 s | 0.93 s | 14,820 | 4 breaks, 11 sites, 10,368 orders, both |

The netlists are test inputs of tests/python/test_bruteforce.py. The exhaustive times are
about a third longer than the enumerator's before lone devices (80.86 s and 77.50 s on
2026-12-20, same costed counts), because each step now carries each row's last device. The
enumerator's bound is a count of configurations, at most 2.7e9, given under Lone devices.

## Lone devices

A lone device is one whose gate net has no partner in the other row, such as the NMOS of
ACP2_1's B (x is pulled down by A and B in series and up by A alone). It holds a column
alone, and the other row's diffusion passes the empty slot, shared where the facing nets are
equal, or breaks there. The placer and the enumerator place the columns by the same
constraints, where X_p is the left edge of column p's gate and L_p its length:

| constraint | applies to |
|---|---|
| X_0 ≥ END | the first column |
| X_p ≥ X_p-1 + L_p-1 + Gat.b (180 nm) | each later column, whatever its rows hold |
| X_b ≥ X_a + L_a + the row value of the facing nets | each pair of consecutive devices a < b of one row, with any empty slots between them |
| W ≥ X_a + L_a + END | the last device a of each row |

The row value is that of step 5 (break, contacted or uncontacted), with the contacted rule
applied to the devices present. The width W is the least that meets every constraint, and
the sites are W / 0.48 um, rounded up. Each pair of consecutive devices of a row whose facing
nets differ is one break, and the objective is that of step 6. With every column full, each
gap is the wider row's value (never under Gat.b), which is the sum of step 5.

As an example, take ACP2_1 with a 0.50 um keeper (tests/cases/bruteforce/acp2_1_lone.cdl) in the
order x.B x.A keeper Y.x, where x.B is an NMOS only. The
gates stand at 450, 760 (Gat.b after x.B, and n1 uncontacted in the NMOS row), 1270 (x
contacted in both rows) and 2150 nm (VSS and VDD contacted, after the keeper's 500 nm), so
W = 2150 + 130 + 450 = 2730 nm, 6 sites. Every column holds an NMOS, and the NMOS row's only
Euler path has the regions VSS, x (contacted) and n1 (uncontacted), so no order is narrower.

### The placement report

place.txt keeps its keys. In `nmos_flip` and `nmos_devices` (and the PMOS ones) an empty
slot is written `-`. `nmos_regions` keeps n + 1 entries, one a boundary, and boundary k lies
left of column k:

| entry at boundary k | written when |
|---|---|
| `-` | column k - 1 has no device in the row, so the boundary lies inside a region that started further left |
| `NET:end` | k = 0 (the left net of the row's first device), or no device of the row stands at column k or right of it (column k - 1's right net) |
| `NET:shared`, `NET:contacted` or `LEFT/RIGHT:break` | otherwise, for the region from column k - 1 to the row's next device |

ACP2_1 in that order has `pmos_flip = - 0 1 0`, `pmos_devices = - MP_x.A MP_keeper MP_Y.x`
and `pmos_regions = VDD:end - x:contacted VDD:contacted Y:end`, where the PMOS row's left
end passes the empty slot.

### The enumerator

A column of devices.cdl may hold one device. The enumerator counts n! configurations,
times 4 for each full column and 2 for each lone one, and refuses a netlist whose count passes
2.7e9 before it starts. Eight columns of any kind fit (at most 8! × 4^8 = 2.64e9). Nine full columns (9.5e10)
and nine with five lone (2.97e9) are refused, and nine with six lone (1.49e9) are searched.

The search carries, for each row, the right net of the row's last device and the distance
from that device to the last gate placed, so that a row value spans the empty slots. For
each gap still open, the pruning bound takes the least gap of any two adjacent columns, that
is Gat.b or the row value in a row where both hold a device. A placement and its mirror meet
the same constraints in reverse, so the mirror symmetry stays exact. Both speed-ups are
checked against `--exhaustive` on every lone case below and on random lone netlists.

`--evaluate` checks that each `-` stands exactly where a row has no device, that each
device is the column's own, and that each region's net and kind agree with the facing nets
across any empty slots. It then recomputes breaks, width_nm and sites from the constraints
above. A `-` where a device stands, or a `-` left out, makes the report illegal (exit 1). An
entry it cannot read is an error (exit 2).

The cases below are test inputs in tests/cases/bruteforce, each with its least written out
in tests/python/test_bruteforce.py:

| case | lone devices | least breaks | least sites | width |
|---|---|---|---|---|
| lone_break.cdl | an NMOS under a PMOS break, which spans the slot | 1 | 5 | 2050 nm |
| lone_shared.cdl | an NMOS under a shared PMOS region | 0 | 4 | 1850 nm |
| lone_end.cdl | a PMOS at the end of its row | 0 | 4 | 1850 nm |
| lone_pair.cdl | an NMOS and a PMOS side by side | 0 | 5 | 2160 nm |
| acp2_1_lone.cdl | ACP2_1's x.B | 0 | 6 | 2730 nm |

### The random draw

tools/bruteforce/random_draw.py draws cell files from a fixed seed and compares z3 with the
enumerator on each. A cell has one to three stages, read from the inputs A to E and the
earlier stages' outputs. Each network is a series-parallel expression of one to three
distinct gates, and the pull-up is written out (75 % of stages), `dual` (15 %) or `mirror`
(10 %). A written pull-up's gates are drawn apart from the pull-down's, so they mostly differ
and leave lone devices.
Some stages take their pull-up from an earlier stage or a longer channel, and some cells a
keeper. A draw is kept when it has 3 to 8 columns and at least one lone device. Each cell is
placed with `kocgen --place-only` ([place] rlimit 400,000,000), the enumerator finds the
least on its devices.cdl and evaluates its place.txt, and one line a draw is printed:

    draw K = columns C lone M: z3 B/S, enumerator B/S, equal

A draw ends in `equal` or `differs` (z3's breaks and sites against the least), `illegal`
(the report fails the evaluation), `refused by kocgen` (with kocgen's message) or
`kocgen failed`. The last line gives the score, the number of draws that are equal. The cells
and kocgen's outputs go to the run folder build/random_draw/seedS_nN, never into the
repository. The score measures the placer and gates nothing. The script exits with 1 only
when a tool fails or prints no figures.

The draw of 2026-12-21, `taskset -c 0,1 build/venv/bin/python tools/bruteforce/random_draw.py
--draws 200 --seed 1` (414 s, with kocgen's cell-file check counting the pull-up networks'
gates too), gave:

| draws | equal | differs | illegal | refused by kocgen | kocgen failed |
|---|---|---|---|---|---|
| 200 | 200 | 0 | 0 | 0 | 0 |

score = 200 of 200 equal. The draws hold 3 to 8 columns and 1 to 8 lone devices, and z3 used
at most 159,012,414 rlimit counts. An earlier run the same day, before that check was mended,
had kocgen refuse 151 draws with "input port X drives no gate" for an input that drives only
PMOS gates; its 49 placed draws were all equal too.

## The planted fault

With the constraint of step 3 dropped (a patch applied by tests/python/test_place_fault.py
to a copy), z3 places merge_bait in 7 sites instead of 8, with the same two breaks: two nets
share a region. The enumerator's evaluation of that report says `legal = no`. The fault
cannot show as fewer breaks, because the graph bound is asserted; it shows where a merge
saves width. The patch drops the constraint in both forms, next to each other and across an
empty slot. Its [[fault]] entries on LVS, for MUTEX2_1 and merge_bait, are listed misses in
signoff/pending: the router refuses the merged placements, so no layout reaches LVS.
