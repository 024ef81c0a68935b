# Routing: z3 on the cell's grid

How kocgen wires a placed cell (kocgen: architecture, Section 8). Figures name the run that
made them.

## What is drawn before z3

1. Activ of both rows from the placement; each contacted region has its contacts and a
   Metal1 strap over them (a VDD or VSS strap runs on to its rail).
2. A vertical GatPoly line at each column, through both rows.
3. The gaps are the rules' least: the placement's width model, plus, where a region is
   uncontacted, room for one gate contact's poly pad beside the next gate (0.265 um in
   place of Gat.b's 0.18 um).

## The grid and the model

| part | what |
|---|---|
| x | every contact column and every gate column; they move with the gaps |
| y | the platform's Metal1 tracks (make_tracks.tcl, 0.48 um) that keep M1.e from the 0.44 um rails: 0.96, 1.44, 1.92, 2.40 and 2.88 um; the two between the rows (1.44 and 1.92) are the band tracks |
| gate contacts | one a gate, on one of the band tracks; its poly pad keeps Gat.b from every other gate and pad |
| pins | a run on a band track from one Metal2 track (0.42 um) to the next, wide enough for a Via1 with its enclosures, joined to its net through a point it overlaps |
| widening | an integer a gap (10 nm steps), so that the rightmost edge keeps inside the cell's width |
| spacing | any two Metal1 shapes of different nets (points, straps, gate-contact Metal1, pins) keep M1.b, Euclidean at corners, as linear constraints on the widening |
| connection | every terminal of a net (its straps, its gate contacts, its pin) is reached from its first terminal along its own edges, with a distance that falls along the path |

z3 answers the feasibility question at the placed width. Unsat grows the width one site,
up to 3 sites (kWidthRetries); where no width of that column order routes in Metal1 alone,
the order and its mirror are excluded and the cell is placed again, up to 4 placements
(kPlaceRetries); a placement with a diffusion break is refused by name, since this release
draws no break. After the first route, up to 4 steps each ask for fewer Metal1 grid edges
under the same rlimit. The model fixes the contacts (one a gate, and those of the regions)
and has no vias, so there is nothing to improve in them: the steps improve wire instead,
and the report says whether the last step proved its bound or stopped.

After z3, the cell is drawn again at the widened gaps and every shape is checked once more
against M1.b, Gat.b, Cnt.b and M1.d; a fault there stops the cell rather than reaching the
layout. signoff's DRC, LVS and abutment then judge it.

## Runs

C2_1, `taskset -c 0,1 build/cmake/kocgen cells/C2_1/C2_1.cell` (2 cores), 2026-12-20:

| order tried | widths | result |
|---|---|---|
| keeper x.A x.B Y.x (z3's first) | 6, 7, 8, 9 sites | unsat each: Y must cross the x net's column from the N row to the P row |
| Y.x keeper x.A x.B | 6 sites | unsat: Y.x's and x.A's gate contacts need room beside the Y and x straps |
| Y.x keeper x.A x.B | 7 sites | sat: gaps widened 140, 0, 270, 0 and 70 nm; 15 Metal1 grid edges after 4 improvement steps (19, 18, 17, 16, 15), the last still sat: not proved least |

Whole run 2.2 s (re-run after the repairs of the cell file and the outputs, same command and day). Largest step 684,053 rlimit counts; the cell keeps 3,500,000 a step
(cells/C2_1/C2_1.cell). signoff: drc, lvs, pex, lef, original and abutment pass on this
layout (`signoff run signoff/kocgen.toml`, same day).

The lecture gate does not route in Metal1 alone in either of its Euler orders up to 3 more
sites (ctest Route.UnroutableWithinTheRetryCountFails): five pins and an NMOS net that
recurs leave no planar wiring on five tracks. It is a placement case, not a library cell.
