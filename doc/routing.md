# Routing: z3 on tracks by zone

kocgen wires a placed cell the way the kit's own cells are wired ("kocgen: design",
Routing). The rows are drawn first (src/draw), z3 then chooses the contacts, gate contacts,
poly jogs, Metal1 and pins on a grid (src/route), and src/flow runs the retries around both,
fills the contacts and checks the result. signoff's DRC, LVS and abutment judge what comes out.

## The drawn rows

1. The NMOS row sits on its floor (0.48 um, pSD.j from the VSS tap's pSD) and the PMOS row
   hangs from its ceiling (3.30 um, pSD.i inside pSD). A region is as tall as its taller
   neighbour, and a contacted region at least as tall as a contact with Cnt.c round it.
2. Every gap is the placer's width model before any widening: a row end 0.45 um, a shared
   uncontacted region 0.18 um (Gat.b), a shared contacted region 0.38 um, a break 0.89 um. The
   ctest Draw.WidthModelEqualsTheDrawing holds the two equal on every cell file of the project.
3. Beside a gate whose device is narrower than the region, the region steps down to that
   width Gat.d before the gate. A contact above the narrow width then needs its gap widened,
   and the drawing tells z3 by how much.
4. A diffusion break is drawn as two Activ ends, each with its own contact, at least Act.b
   apart.

## Tracks by zone

You can read the tracks of every cell in its route.txt. They come from the drawn Activ
edges and the template's rule values:

| zone | tracks |
|---|---|
| NMOS, PMOS | from the rail side of each row, one contact with Cnt.c in from the Activ edge, at 0.365 um (a contacted wire's 0.34 um, widened so that a pin on one track keeps M1.b from a wire on the next) |
| band | between the rows, where a gate contact keeps Cnt.e and its pad Gat.d from both rows, at 0.48 um (a pad, Gat.b and the next pad) |
| rail | 0.52 um from a rail's centre (M1.e beside the 0.44 um rail), added only where the diffusion leaves room |

C2_1 has tracks at 0.63 and 0.995 um over the NMOS row, 1.44 and 1.92 um in the band, and
2.42, 2.785 and 3.15 um over the PMOS row (ctest Draw.C2_1Tracks). The tallest NMOS finger
that the row holds, 0.96 um, still leaves one gate-contact track beside the tallest PMOS
finger, 1.24 um: the NMOS top at 1.44 um and the PMOS bottom at 2.06 um leave 0.62 um, of
which a gate contact needs 0.44 um (ctest Layout.TallestFingersLeaveAGateRow).

## The model

| part | what z3 chooses |
|---|---|
| x | every contact site and gate column; they move with the gaps z3 widens, in 10 nm steps, within the width |
| contacts | one contact a contacted region (or break end), on any track inside its Activ, with a Metal1 endcap along x or y; a VDD or VSS contact takes a strap to its rail, whose endcap goes along y, or along x where the band has a single track (it then leaves the next track free for crossings between the rows) |
| gate contacts | a pad on a band track, centred on its gate or beside it (flush with one edge), with a Metal1 endcap along x or y |
| poly jogs | a poly strip on a band track between two neighbouring columns of one gate net, so that one pad serves both |
| Metal1 | points and edges of the grid, one net a point |
| pins | a run of the port's own wire on one track, 0.21 um tall and at least 0.705 um long |
| spacing | Metal1 of different nets keeps M1.b, pads and jogs keep Gat.b from other columns' poly, Euclidean at corners |
| connection | every used point of a net is reached from its first terminal along its own edges, with a depth that falls along the path |

Each net keeps to the grid columns of its terminals and three more on either side. In a
development run on 2026-12-20 (the set and C2_1 drawn side by side on 8 cores), that bound cut
the summed time from 357 s to 79 s. With one column, four cases came out wider than their bar,
and with two, nor4 did.

A pin takes a Via1 at every offset of the platform's Metal2 tracks. The tracks start at the
die origin and a site (0.48 um) is no multiple of their pitch (0.42 um), so a placed cell sees
several x offsets, and a mirrored one sees them reflected. A run 0.705 um long holds a Via1
(0.19 um with its 0.05 um endcaps) at a track on every 5 nm offset, both ways round. Metal2
runs vertically, so the Via1's y is free along its track and the rows' shift of the Metal1 y
tracks does not bind it. The pytest test_pin_access checks every pin of every drawn cell at
every offset, apart from kocgen's own count.

## Retries, rlimits and what follows z3

Where a width gives no route, the next placement of equal breaks and sites is tried, the
failed orders and their mirrors excluded, up to 4 orders a width. Then the width grows one
site, up to 3 sites, so a cell has 16 tries at most.

The cell file's `[route] rlimit` bounds the whole loop. Each try is given a quarter of it, or
what the tries before it have left, and no try starts once the count is spent. A try that z3
proves unroutable (unsat), or that stops at its limit with no route, refuses that order at
that width alone, and the loop goes on. route.txt gives each try's order, width, result,
limit and spend, and the loop's total (`rlimit_used`). Once the tries or the count run out,
the error names the cell, the bounds and every try.

After the first route of a try, up to 4 steps ask for fewer Metal1 grid edges. Each step is
given a quarter of what the first route spent, or what remains of the try's limit, so the
answer repeats. z3 checks a limit only between its own steps, and it counts the encoding of
the new bound into the step, so a step can report more than it was given. C2R_1's first step
was given 858,403 and used 1,521,741, and the first step of jog_share's second try was given
662,896 and used 1,732,316 (route.txt of each, 2026-12-21). A try, and so the loop, can
pass its limit by that much.

tests/cases/routing/jog_share.cell shows a stop that gives way. Its share of 5,600,000 lies
between what its first order at 6 sites needs to be proved unroutable (6,310,555) and what
its second order needs to route (4,937,104). The first try stops at its share, and the second
routes at 6 sites (ctest Route.StoppedTryGivesWayToTheNext). With a quarter of that rlimit,
every try stops, and the loop ends after 4 tries with its count spent
(Route.LoopEndsWithinItsRlimit).

After z3, each contacted region is filled with as many contacts as fit inside its own Activ
and under its own net's Metal1, at the contact pitch. Two shapes of one net closer than M1.b
are bridged. The drawing is then checked once more against M1.b, Gat.b, Cnt.b and M1.d, and
every pin against every track offset. A fault there stops the cell before it reaches the
layout.

## The routing set

tests/cases/routing/ holds compound gates that try the router. They are test cases, never
library cells. signoff/routing.toml judges them by drc and lvs alone, against the netlist that
kocgen derives from each cell file, and plants the dropped-constraint fault on merge_bait.
`make check` runs its drc, lvs and faults after the library's run. The bar is
the kit's width for the same function, and the placement plus one site where the kit has no
such cell ("Design review table", R4).

Run on 2026-12-20 with `python3 tools/routing/table.py` (each case by
`taskset -c 0,1 build/cmake/kocgen`, one after another). The placement's rlimit is that of the
placement that routed.

| case | kit cell, sites | bar, sites | placed sites, breaks | drawn sites | orders, widths tried | rlimit used: place, route (largest step) | time on 2 cores |
|---|---|---|---|---|---|---|---|
| a211oi | none | 7 | 6, 0 | 6 | 1, 1 | 41,092, 6,068,369 | 3.9 s |
| a21oi | sg13g2_a21oi_1, 5 | 5 | 5, 0 | 5 | 1, 1 | 14,859, 3,675,045 | 2.1 s |
| a221oi | sg13g2_a221oi_1, 8 | 8 | 8, 1 | 8 | 2, 1 | 42,844, 6,602,180 | 7.5 s |
| a22oi | sg13g2_a22oi_1, 6 | 6 | 6, 0 | 6 | 2, 1 | 25,530, 7,370,487 | 8.0 s |
| jog | none | 7 | 6, 0 | 6 | 2, 1 | 25,530, 6,310,555 | 5.6 s |
| lecture_gate | none | 7 | 6, 0 | 6 | 1, 1 | 50,433, 5,762,050 | 2.7 s |
| merge_bait | none | 9 | 8, 2 | 9 | 4, 2 | 1,111,911, 13,816,191 | 33.2 s |
| nand3 | sg13g2_nand3_1, 5 | 5 | 5, 0 | 5 | 1, 1 | 12,219, 3,106,408 | 1.5 s |
| nand4 | sg13g2_nand4_1, 6 | 6 | 6, 0 | 6 | 1, 1 | 38,186, 5,883,902 | 3.5 s |
| nor3 | sg13g2_nor3_1, 5 | 5 | 5, 0 | 5 | 1, 1 | 14,677, 3,571,652 | 2.0 s |
| nor4 | sg13g2_nor4_1, 6 | 6 | 6, 0 | 6 | 1, 1 | 42,227, 6,919,715 | 5.5 s |
| o21ai | sg13g2_o21ai_1, 5 | 5 | 5, 0 | 5 | 1, 1 | 13,945, 3,365,672 | 1.8 s |
| o22ai | none | 7 | 6, 0 | 6 | 3, 1 | 21,336, 7,885,965 | 12.3 s |

Every case routes at its bar or under it, and passes signoff's drc and lvs
(`signoff run signoff/routing.toml --only drc,lvs`, same day). The jog case is an a22oi with
one input on both pairs, and its route joins the two columns of A with a poly jog. merge_bait,
which needs two breaks, is in the set for the planted fault. oneband is C2_1 with a 0.96 um
NMOS in its state stage, which leaves one band track: it routed in 7 sites (its bar) in
2.9 s on one core, `build/cmake/kocgen --out build/routing tests/cases/routing/oneband.cell`,
same day, after the table above was made, and passes drc and lvs.

lone_break holds a lone NMOS (the B of an ACP2_1 state stage) under a PMOS break: the NOR's
series PMOS give the PMOS row four odd nets, and the least width puts its break across B's
empty slot, where the break's 0.89 um costs 0.2 um more than the NMOS row's gaps. It placed in
7 sites (3,070 nm, the sum written out in ctest Place.LoneDeviceUnderABreak) and routed in 9 sites
in 28 s on one core, `taskset -c 2 build/cmake/kocgen --out OUT
tests/cases/routing/lone_break.cell` with OUT a scratch folder, 2026-12-21. It passes drc and lvs (`signoff run
signoff/routing.toml --only drc,lvs`, same day, 16 and 32 items).

The budget, measured the same day on 2 cores from an empty build/routing, with merge_bait:
`taskset -c 0,1 make routing JOBS=2` took 47.2 s and `taskset -c 0,1 signoff run
signoff/routing.toml --only drc,lvs` 20.1 s, 67.3 s in all against the project's budget line of
4 minutes for the routing set ("Design review table", R5). The set's faults are not in that
line: they compile the patched generator in a copy of the project.

## C2_1

`make library`, 2026-12-21, with the 0.70 um keeper: the first order of 7 sites (keeper x.A x.B
Y.x) was proved unroutable, and the second (Y.x keeper x.A x.B) routed in 7 sites (3.36 um).
Its feasibility step used 1,928,200 rlimit counts, and the first improvement step stopped at
its share, so the 31 Metal1 grid edges are not proved least. With the 0.50 um keeper drawn
before, both orders of 6 sites were proved unroutable and the first routed in 7 (2026-12-20).
drc, lvs, pex, lef, original and abutment pass on this layout (`signoff run
signoff/kocgen.toml`, same day), and views/lef/C2_1.lef was written again.
