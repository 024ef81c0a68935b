# Annotation: b / a / s and AS, AD, PS, PD

What kocgen writes into build/annotated/NAME.cdl ("kocgen: design", Annotation), and how
it was compared. Figures name the run that made them.

## Letters

1. Each region of each row: `b` (a row end, or each end of a break: contacted, one
   device), `aa` (shared, uncontacted), `as` (shared, contacted: the left device takes `a`,
   the right one `s`, so the contact counts once).
2. Each device takes the letters of its two sides, source first, where the source is the
   terminal that the cell's netlist names S.
3. The lecture gate of "Pass-transistor and ratioed logic", Section 1, in the order D C B A,
   with B's source named Y as the lecture's board draws it: NFET regions b, aa, as, as, b;
   D = ba, C = aa, B = as, A = bs; PFET regions b, as, as, aa, b (ctest
   Annotate.LectureGateLettersAsOnTheBoard). kocgen's derived netlist puts every drain at
   the output side, so without the board's naming B reads `sa`.

## Sizes

| region | length along the row | to each device |
|---|---|---|
| b | Cnt.c + Cont + Cnt.f = 0.34 um (the kit model's z1); each end of a break alike | all of it |
| aa | the boundary's gap, the wider of the two rows': Gat.b = 0.18 um, or 0.38 um where the other row is contacted there ("Design review table", R1) | half |
| as | the boundary's gap, at least Cnt.f + Cont + Cnt.f = 0.38 um (the kit model's z2) | half |

A region that passes a lone device's empty slot is one region of the row, measured whole: a
shared one from gate edge to gate edge across the slot, its gaps and the lone column's gate
length included. A row end or a break end beside an empty slot is drawn as any other, 0.34 um
from its gate (ctest Annotate.PassingRegionMeasuredWhole). The letters of the boundaries it
passes are `-`.

Height is the region's drawn height: the taller neighbour's width, or a contact's need where
that is taller. A region beside a narrower gate steps down to that gate's width Gat.d before
it, and its area counts the step. Area is length times height; perimeter is the whole
rectangle's, gate edges included, as the kit's model and Magic count it. These are the
placement's model sizes, used by `kocgen --place-only` (ctest Annotate.ModelSizesByHand and
Annotate.RegionTakesTheBoundarysGap).

Where the cell is drawn (`make library`), the annotation is written again from each region's
drawn length and height, after z3 has widened the gaps ("Routing: z3 on tracks by zone"). No
value is ever 0: the kit's sg13_lv_nmos and sg13_lv_pmos recompute all four from w and ng
when AS is 0 ("Design review table", O2).

## Comparisons (pytest tests/python/test_annotation.py, run by `make check`)

Both run on C2_1, whose rows match, and on A21OI of the routing set, whose rows differ at a
boundary. The junction comparison also runs on ACP2_1, whose B has an NMOS only and whose PMOS
row end runs past B's empty slot, and on LONEBREAK of the routing set, whose PMOS break spans
its lone NMOS's empty slot.

| figure | against | tolerance and why | C2_1, 2026-12-20 | A21OI, 2026-12-20 |
|---|---|---|---|---|
| per-net junction area and perimeter, NMOS and PMOS apart | `signoff extract` of the same cell (Magic) | 2%: both measure the same drawn Activ and split shared regions alike; 2% covers Magic's five printed digits and is under one 5 nm grid step on the shortest region | worst 0.00% | worst 0.00% |
| delay from one input to Y, rise and fall, inputs from sg13g2_inv_1, Y into sg13g2_inv_1 | the same bench on the extracted netlist | 20%: the extracted netlist has the wiring (3.45 fF in C2_1, 2.01 fF in A21OI) and pre_layout=0, the annotated one no wiring and the kit's pre_layout=1 | from A: rise 83.4 / 91.9 ps, fall 111.1 / 122.4 ps: 9.3% | from A1: rise 50.7 / 50.7 ps, fall 43.2 / 42.8 ps: 1.0% |

The same junction comparison on 2026-12-21, by `python3 tools/compare/junctions.py
build/annotated/ACP2_1.cdl ACP2_1.spice ACP2_1` on a fresh `signoff extract signoff/kocgen.toml
ACP2_1`, and the same for LONEBREAK with signoff/routing.toml, found every net equal to the
extraction (worst 0.00% in both).

The wiring figures are the sums of the Cw lines of build/extracted/CELL.spice after `signoff
extract signoff/kocgen.toml C2_1` and `signoff extract signoff/routing.toml A21OI`, by
`awk '/^Cw/ {s += $4} END {print s}'` (2026-12-20). The delays are printed by
`tools/compare/delay.py build/annotated/C2_1.cdl build/extracted/C2_1.spice` and
`tools/compare/delay.py build/routing/annotated/A21OI.cdl build/extracted/A21OI.spice --deck
benches/a21oi_delay.sp`, the same day.

Both comparisons fail on a swapped source and drain of one device, on a factor of 2, on a
value just past the tolerance, and on a missing or garbled netlist (same test file).
