# Annotation: b / a / s and AS, AD, PS, PD

What kocgen writes into build/annotated/NAME.cdl (kocgen: architecture, Section 7), and how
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
| b | Cnt.c + Cont + Cnt.f = 0.34 um (the kit model's z1) | all of it |
| aa | Gat.b = 0.18 um | half |
| as | Cnt.f + Cont + Cnt.f = 0.38 um (the kit model's z2) | half |

Height is the taller neighbour's width. Area is length times height; perimeter is the whole
rectangle's, gate edges included, as the kit's model and Magic count it. These are the
placement's model sizes, used by `kocgen --place-only`.

Where the cell is drawn (`make library`), the annotation takes each region's drawn length
and height instead: the router may widen a gap beyond the model (C2_1's A-B region is
0.265 um drawn, not 0.18 um, to keep Gat.b between a gate contact's poly pad and the next
gate; z3 widened three more gaps by 140, 270 and 70 nm to route), and a region beside a
narrower gate steps down to that gate's width for Gat.d. No value is ever 0: the kit's
sg13_lv_nmos and sg13_lv_pmos recompute all four from w and ng when AS is 0 (design
review, O2).

## Comparisons (pytest tests/python/test_annotation.py, run by `make check`)

| figure | against | tolerance and why | C2_1, 2026-12-20 |
|---|---|---|---|
| per-net junction area and perimeter, NMOS and PMOS apart | `signoff extract signoff/kocgen.toml C2_1` (Magic) | 2%: both measure the same drawn Activ and split shared regions alike; 2% covers Magic's five printed digits and is under one 5 nm grid step on the shortest region | worst 0.00% |
| delay from A to Y, rise and fall, inputs from sg13g2_inv_1, Y into sg13g2_inv_1 | the same bench on the extracted netlist | 20%: the extracted netlist has 2.26 fF of wiring and pre_layout=0, the annotated one no wiring and the kit's pre_layout=1 | rise 85.2 / 80.8 ps, fall 113.7 / 107.8 ps: 5.5% |

The wiring figure is the sum of the Cw lines of build/extracted/C2_1.spice, after
`signoff extract signoff/kocgen.toml C2_1`, by
`awk '/^Cw/ {s += $4} END {print s}' build/extracted/C2_1.spice` (2026-12-20). The delays are
printed by `tools/compare/delay.py build/annotated/C2_1.cdl build/extracted/C2_1.spice` on
the same day.

Both comparisons fail on a swapped source and drain of one device, on a factor of 2, on a
value just past the tolerance, and on a missing or garbled netlist (same test file).
