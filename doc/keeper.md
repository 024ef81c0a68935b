# The keeper stall bench

A C-element's keeper holds the state node x while the inputs differ, so it is ratioed: grown
far enough, it stops the switching network from flipping x and the cell stalls. The
specification wants each drawn keeper at most half as wide as the width that stalls.

## The bench

benches/keeper_stall.py runs on the extracted netlist that signoff hands it, at both corners
(the [[bench]] entries keeper_C2_1, keeper_C2R_1 and keeper_ACP2_1). For each side of the
keeper it adds one device in parallel inside the cell, of the keeper's own length:

| side | added device | contest | switches when |
|---|---|---|---|
| NMOS | x to VSS, gate Y | the inputs first set Y high, then turn the pull-up of x on | Y falls below mid-rail by 12 ns |
| PMOS | x to VDD, gate Y | the inputs first set Y low, then turn the pull-down of x on | Y rises above mid-rail by 12 ns |

Each cell takes its weakest path: C2R_1 keeps R low, and ACP2_1 pulls x up through its
single A PMOS. The keeper side's width is bisected between the
drawn width, which must switch, and 64 times it, which must stall, until the two are 1% apart.
The bench prints the stall width of each side and `margin`, the smaller side's stall width over
its drawn width. A run that never switches, a run that still switches at 64 times the drawn
width, a failed ngspice run or an output with no value each fail the bench
(pytest test_keeper_bench).

## Results

`signoff run signoff/kocgen.toml` on 2026-12-21, keeper wn = wp = 0.15 um, l = 0.70 um, with
ACP2_1's lone B:

| cell | corner | NMOS side stall | PMOS side stall | margin (at least 2.0) |
|---|---|---|---|---|
| C2_1 | typ_1p20V_25C | 0.695 um | 4.51 um | 4.63 |
| C2_1 | slow_1p08V_125C | 0.810 um | 4.14 um | 5.40 |
| C2R_1 | typ_1p20V_25C | 0.695 um | 3.03 um | 4.63 |
| C2R_1 | slow_1p08V_125C | 0.810 um | 2.79 um | 5.40 |
| ACP2_1 | typ_1p20V_25C | 1.37 um | 4.51 um | 9.12 |
| ACP2_1 | slow_1p08V_125C | 1.62 um | 4.14 um | 10.78 |

The NMOS side is the weaker one everywhere, as the review found ("Design review table",
L1). With the 0.50 um keeper drawn before, C2_1 stalled at 0.547 and 0.630 um on the NMOS side
(margins 3.65 and 4.20), and a schematic bisection at ss, made before the layout, had found
0.62 um. C2R_1 shares C2_1's pull-up of two series PMOS, so its NMOS side stalls alike, and its
pull-down of three series NMOS makes its PMOS side stall sooner. ACP2_1 pulls x up through one
PMOS and down through two series NMOS, so its NMOS side stalls at about twice C2_1's width and
its PMOS side as C2_1's.

## Skewed corners (a study)

`python3 benches/studies/keeper_skewed.py` on 2026-12-20 runs the same bench at sf and fs
(1.20 V, 25 C) on the extracted netlists from `signoff extract`. These corners are not in the
specification, so the figures gate nothing. The run was made with the keeper of that day (l =
0.50 um) and ACP2_1's earlier circuit; the keeper energy study below gives the margins of the
drawn 0.70 um keeper at sf and fs:

| cell | corner | NMOS side stall | PMOS side stall | margin |
|---|---|---|---|---|
| C2_1 | sf | 0.653 um | 2.90 um | 4.35 |
| C2_1 | fs | 0.468 um | 3.62 um | 3.12 |
| C2R_1, ACP2_1 | sf | 0.653 um | 1.96 um | 4.35 |
| C2R_1, ACP2_1 | fs | 0.468 um | 2.42 um | 3.12 |

fs, with fast NMOS and slow PMOS, is the worst: the keeper NMOS is strong and the PMOS
pull-up weak. The long-channel keeper still holds a margin of 3.1 there, where the first keeper
of the design (0.30 um at 0.13 um) was already stalled ("Design review table", O1 and L1).

## Planted keeper faults

| fault | patch | result |
|---|---|---|
| keeper_equal_strength | keeper PMOS 0.74 um, as wide as each pull-down NMOS, both keeper devices at 0.13 um | logic passes: Y still rises, in 158 ps at tt and 299 ps at ss on the patched schematic with ideal inputs, against 76 and 115 ps with the 0.50 um keeper drawn then (a listed miss); keeper_equal_strength_margin is caught by the margin row, 1.15 at ss |
| keeper_past_stall | keeper at l = 0.50 um with its NMOS at 0.945 um, 1.5 times the 0.63 um stall width of that length at ss | caught by logic: after A and B fall, Y stays at 1.2 V where the model says 0 |

The switching times were read from a plain ngspice run of each schematic, A and B rising
together at 1 ns, by `.meas` of A's 50% crossing to Y's.

The 0.945 um keeper NMOS raises C2_1's NMOS row to 1.425 um, which leaves a single band
track. The router first proved no route there up to 3 more sites: each rail strap's endcap
along y blocked the next track over its contact, and with every gate contact on the one band
track, the output could no longer cross to the keeper's gate. With one band track, the straps
now take their endcaps along x ("Routing: z3 on tracks by zone"), and the patched cell routes in
7 sites.

## Keeper energy (a study)

A review found C2_1's internal energy per cycle at 1.95 times that of its kit build
(sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1), almost all of it on the falling output.
This study finds where that energy goes, sweeps the keeper's width and length, and picks the
keeper that the three C-elements should draw. Every figure in this section comes from one run,
`taskset -c 4,5,6,7 python3 benches/studies/keeper_energy.py --also 0.15/0.15/0.7` on
2026-12-21 (553 s on 4 cores, 2038 ngspice runs), unless it names another. The driver writes its
folders, `results.json` and `tables.md` to build/keeper_energy. These corners are not in the
specification, except tt and ss, so the figures gate nothing until the keeper is applied and the
signoff rows run again.

### How it is measured

Energy and delay use the characterisation's own deck (`char.arcs.deck`) on
build/extracted/C2_1.spice: each pin's sequence with arcs (B rises, A rises, B falls, A falls
for pin A), the driven pin on the declared edge at the middle index slew of 0.3294 ns, one
load of 64.8 fF. The internal energy of a step is taken as `make lib` takes it: the supply's
energy less the quiet leakage of the state before the step and the load's C * VDD^2 on a rise.
Energy per cycle is the mean over pins A and B of the output's rising and falling arc. The
pins' own energies are left out, for C2_1 and the kit build alike.

To split the energy by device, a copy of the netlist carries a 0 V source between each rail
and every device end, bulk group and wiring capacitor on it (ngspice's device current vectors
were not used). The sources on VDD carry the whole supply current, so their charges sum to the
cell's supply energy, and the study stops if the parts and the total differ by more than 3%.
The parts are:

| part | falling output (x rises) | rising output (x falls) |
|---|---|---|
| keeper | keeper NMOS into VSS: contention while x is pulled up against it | keeper PMOS from VDD: contention against the pull-down |
| output inverter | output PMOS from VDD: crowbar current, less the charge that x's rise returns through its gate | output NMOS into VSS: crowbar current |
| mirror stage and x | stage PMOS and keeper PMOS from VDD, less the keeper part: the charge of x and the inner stack node | stage PMOS from VDD |
| output node | the load's correction only | output PMOS from VDD, less crowbar and load: Y's own capacitance |
| rails | bulk terminals and wiring capacitors on VDD | as on the fall |

A terminal current includes the gate's capacitive current, so a part can be slightly negative.

The keeper's stall width depends on its length, not on its drawn width, because the bench
grows the side to a total width. Each side was therefore bisected once a length and corner,
by the bench's own `bisect` from a drawn width of 0.15 um. Where a long PMOS side still
switches at the bench's 64 times 0.15 um, the bisection starts again from 1.2 um. The margin of
a keeper is its stall width over its drawn width, the smaller side at the worst corner.

Crosstalk is the second review's case 2 ("Second review: two cases on unbuilt cells", Case 2)
on each cell, held with A = 1 and B = 0 in both states: 40 fF from Y to ground, 30 fF from the
node under attack to each of two aggressor nets driven by sg13g2_inv_4, inputs through
sg13g2_inv_1, a 20 ns watch and a 5 ps step bound. Each case runs with falling and with rising
aggressors. A state survives when x never crosses mid-rail and x and Y end within 10% of their
rails. The hold test sets each state, turns the inputs to disagree (A = 1, B = 0 and A = 0,
B = 1) and waits 1 us at 125 C (tt, sf and fs at 1.20 V, ss at 1.08 V). x must end within 10%
of its rail.

C2_1 and C2R_1 run on their extracted netlists with the keeper's w and l edited (junction areas
scaled with the width). ACP2_1 runs on a schematic netlist of the redrawn circuit, written by
the driver from ACP2_1's CDL with its state stage replaced: x is pulled low by A and B in
series (A at x, 0.74 um) and high by A alone (1.12 um). It has no wiring parasitics.

### Where the falling output's energy goes

Pin A's arcs, the keeper drawn before (wn = wp = 0.15 um, l = 0.50 um) and the one of least
energy (l = 1.00 um), in fJ:

| part | 0.50 um, typ, fall | 0.50 um, typ, rise | 0.50 um, slow, fall | 0.50 um, slow, rise | 1.00 um, typ, fall | 1.00 um, typ, rise | 1.00 um, slow, fall | 1.00 um, slow, rise |
|---|---|---|---|---|---|---|---|---|
| keeper | 9.39 | 1.46 | 5.41 | 0.79 | 3.79 | 0.00 | 2.06 | -0.19 |
| output inverter | -1.03 | -0.93 | -0.71 | -0.64 | -1.05 | -0.99 | -0.72 | -0.69 |
| mirror stage and x | 14.38 | 0.00 | 11.34 | -0.01 | 16.25 | 0.00 | 12.71 | -0.01 |
| output node | -0.76 | 10.28 | -0.73 | 8.20 | -1.01 | 12.34 | -0.94 | 9.76 |
| rails | 0.68 | -0.74 | 0.55 | -0.60 | 0.78 | -0.82 | 0.64 | -0.66 |
| sum of the parts | 22.65 | 10.07 | 15.87 | 7.74 | 18.75 | 10.53 | 13.74 | 8.20 |
| internal energy | 22.65 | 10.07 | 15.86 | 7.74 | 18.75 | 10.53 | 13.74 | 8.20 |

Keeper contention is the part that the drawn keeper adds: 9.39 fJ of the 22.65 fJ fall at
typ_1p20V_25C (41%) and 5.41 of 15.86 fJ at slow_1p08V_125C (34%). x rises through two series
PMOS that turn on slowly with the A edge, and the keeper NMOS sinks current until Y falls. The output inverter's short-circuit current is not where the energy goes: its PMOS
returns more charge to VDD than its crowbar draws. The mirror stage's part is the charge of x
and the stack node, with the Miller charge of x against Y and A. Pin B's fall splits the same
way within 0.4 fJ.

A longer keeper trades contention for capacitance. At l = 1.00 um the keeper's fall part drops
to 3.8 fJ, but the keeper's larger gates add 2.1 fJ to Y's rise and 1.9 fJ to the charge of x,
through their capacitance from Y to x. At l = 2.00 um the contention is gone (0.2 fJ) and the
energy per cycle rises again.

### Sweep

wn = wp = 0.15 um, the kit's least width, in fJ and ps (delay from the pin's 50% to Y's 50%):

| l (um) | E, typ | E, slow | A rise, typ | A fall, typ | B rise, typ | B fall, typ | A rise, slow | A fall, slow | B rise, slow | B fall, slow | margin | at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 65.41 | 43.94 | 410 | 653 | 393 | 595 | 577 | 876 | 563 | 820 | 1.16 | fs |
| 0.18 | 49.84 | 34.12 | 381 | 551 | 368 | 509 | 550 | 745 | 539 | 707 | 1.48 | fs |
| 0.25 | 41.72 | 29.10 | 368 | 494 | 357 | 459 | 537 | 677 | 527 | 647 | 1.82 | fs |
| 0.35 | 36.16 | 25.68 | 361 | 452 | 351 | 423 | 530 | 630 | 520 | 605 | 2.42 | fs |
| 0.50 | 32.10 | 23.26 | 357 | 419 | 348 | 394 | 527 | 594 | 517 | 573 | 3.12 | fs |
| 0.70 | 29.77 | 21.97 | 357 | 397 | 347 | 376 | 527 | 572 | 517 | 553 | 4.05 | fs |
| 1.00 | 28.77 | 21.57 | 358 | 382 | 348 | 363 | 531 | 559 | 520 | 541 | 5.40 | fs |
| 1.20 | 28.81 | 21.75 | 360 | 378 | 350 | 360 | 534 | 556 | 523 | 538 | 6.35 | fs |
| 1.40 | 29.14 | 22.10 | 363 | 376 | 352 | 358 | 538 | 555 | 526 | 537 | 7.28 | fs |
| 1.70 | 29.96 | 22.84 | 366 | 375 | 355 | 358 | 543 | 557 | 531 | 538 | 8.63 | fs |
| 2.00 | 31.03 | 23.72 | 370 | 376 | 359 | 359 | 549 | 560 | 537 | 541 | 9.98 | fs |

Wider keepers only add contention. Energy per cycle at typ_1p20V_25C in fJ, with C2_1's
margin in brackets ("no switch": Y did not reach its rail in the energy run, and the bench
finds a margin under 1):

| l (um) | w = 0.22 um | w = 0.30 um | w = 0.45 um |
|---|---|---|---|
| 0.13 | 73.9 (0.79) | 152.4 (0.58) | no switch (0.39) |
| 0.18 | 64.3 (1.01) | 127.2 (0.74) | no switch (0.49) |
| 0.25 | 55.0 (1.24) | 91.7 (0.91) | no switch (0.61) |
| 0.35 | 47.0 (1.65) | 68.8 (1.21) | no switch (0.81) |
| 0.50 | 40.6 (2.13) | 54.2 (1.56) | 119.0 (1.04) |
| 0.70 | 36.8 (2.76) | 46.7 (2.02) | 75.3 (1.35) |
| 1.00 | 35.1 (3.68) | 43.2 (2.70) | 62.2 (1.80) |
| 1.20 | 35.1 (4.33) | 42.9 (3.18) | 60.1 (2.12) |
| 1.40 | 35.5 (4.96) | 43.3 (3.64) | 59.8 (2.43) |
| 1.70 | 36.7 (5.88) | 44.7 (4.31) | 61.3 (2.88) |
| 2.00 | 38.2 (6.81) | 46.7 (4.99) | 63.9 (3.33) |

C2_1's stall widths in um (the plot of this study is these tables; no image was made):

| l (um) | NMOS, tt | NMOS, ss | NMOS, sf | NMOS, fs | PMOS, tt | PMOS, ss | PMOS, sf | PMOS, fs |
|---|---|---|---|---|---|---|---|---|
| 0.13 | 0.203 | 0.203 | 0.265 | 0.174 | 0.85 | 0.82 | 0.70 | 1.02 |
| 0.18 | 0.268 | 0.321 | 0.399 | 0.223 | 1.28 | 1.17 | 1.08 | 1.46 |
| 0.25 | 0.358 | 0.408 | 0.459 | 0.272 | 1.73 | 1.58 | 1.50 | 1.96 |
| 0.35 | 0.434 | 0.496 | 0.533 | 0.362 | 2.35 | 2.14 | 2.07 | 2.62 |
| 0.50 | 0.547 | 0.630 | 0.653 | 0.468 | 3.27 | 2.99 | 2.90 | 3.62 |
| 0.70 | 0.694 | 0.810 | 0.814 | 0.607 | 4.51 | 4.14 | 4.03 | 4.95 |
| 1.00 | 0.916 | 1.091 | 1.064 | 0.810 | 6.35 | 5.83 | 5.72 | 6.98 |
| 1.20 | 1.064 | 1.276 | 1.230 | 0.953 | 7.61 | 6.91 | 6.83 | 8.34 |
| 1.40 | 1.221 | 1.460 | 1.396 | 1.091 | 8.79 | 7.98 | 7.90 | 9.60 |
| 1.70 | 1.442 | 1.728 | 1.645 | 1.294 | 10.35 | 9.45 | 9.53 | 11.39 |
| 2.00 | 1.663 | 1.996 | 1.903 | 1.497 | 11.98 | 10.50 | 10.87 | 13.09 |

The drawn keeper's row gives the figures of the tables above to the last digit. From l =
1.70 um, the PMOS side at tt stalls past 64 times 0.15 um, so the keeper stall bench of signoff
would fail such a keeper with "Y still switches" until its growth limit is raised.

Margins under 2 are not exact. Where the stall width is less than 0.15 um above the drawn
width, the bench's added device is narrower than the kit's least width, outside the model's
range, and it holds x harder than the same width drawn as one device: a single keeper NMOS of
0.30 um at l = 0.13 um still lets Y fall at tt, where the bench stalls at 0.203 um. At a margin
of 2 or more the added device is at least as wide as the drawn one, so the limit of 2.0 is not
touched by this.

### The keeper chosen

The three C-elements draw **wn = 0.15 um, wp = 0.15 um, l = 0.70 um**. The least energy of the
sweep is at l = 1.00 um (28.77 fJ at typ_1p20V_25C and 21.57 fJ at slow_1p08V_125C), and it
passes every check of the pick. But at 0.85 and 1.00 um kocgen draws C2_1 and the redrawn ACP2_1
in 8 sites instead of 7, and ACP2_1 must stay under the 8 sites of its kit build
(`build/cmake/kocgen --template template/sg13g2.tmpl` on a copy of each cell file with only `l`
changed, 2026-12-21, under build/keeper_energy/layout). l = 0.70 um is the least energy that
keeps both at 7 sites: 29.77 fJ at typ_1p20V_25C and 21.97 fJ at slow_1p08V_125C, against
32.10 and 23.26 fJ with the 0.50 um keeper drawn before. It costs 1.0 fJ a cycle (3.5%) against
l = 1.00 um. C2R_1 grows from 10 to 11 sites at 0.70 um and at every longer keeper tried.

The margins of the keepers checked in full, all on the NMOS side:

| l (um) | cell | margin, tt | margin, ss | margin, sf | margin, fs |
|---|---|---|---|---|---|
| 0.50 | C2_1 | 3.65 | 4.20 | 4.35 | 3.12 |
| 0.50 | C2R_1 | 3.65 | 4.20 | 4.35 | 3.12 |
| 0.50 | ACP2_1 | 7.21 | 8.32 | 8.38 | 6.35 |
| 0.70 | C2_1 | 4.63 | 5.40 | 5.43 | 4.05 |
| 0.70 | C2R_1 | 4.63 | 5.40 | 5.43 | 4.05 |
| 0.70 | ACP2_1 | 9.12 | 10.78 | 10.54 | 8.14 |
| 1.00 | C2_1 | 6.11 | 7.28 | 7.09 | 5.40 |
| 1.00 | C2R_1 | 6.11 | 7.28 | 7.09 | 5.40 |
| 1.00 | ACP2_1 | 12.07 | 14.54 | 13.80 | 10.91 |

The redrawn ACP2_1 pulls x up through a single PMOS, so its NMOS side stalls at 1.08 um (tt)
and 1.25 um (ss) with the 0.50 um keeper, twice the 0.547 and 0.630 um of the earlier circuit.

With each of these keepers, every crosstalk case on the output pin holds at tt, ss, sf and fs
in all three cells. Y dips to 0.52 V at worst (held high, ss) and recovers, and x moves by at
most 0.23 V. Every hold case ends with x within 0.9 mV of its rail.

C2_1's NMOS side stalls at 0.810 um at slow_1p08V_125C with l = 0.70 um. 1.5 times that is
past the 0.96 um of one NMOS finger ("The cell file", Sizes), so the planted keeper_past_stall
fault draws its keeper at l = 0.50 um, where 1.5 times the stall width is 0.945 um.

### Against the kit build

The kit build was run through the same deck on the kit cells' extracted netlists (the files
beside C2_1's in build/extracted, without wiring between the three cells) and on the kit's
schematic SPICE:

| build | corner | E (fJ) | A rise (ps) | A fall (ps) | B rise (ps) | B fall (ps) |
|---|---|---|---|---|---|---|
| kit build, extracted cells | typ_1p20V_25C | 26.94 | 332 | 484 | 330 | 492 |
| kit build, extracted cells | slow_1p08V_125C | 21.13 | 492 | 752 | 494 | 753 |
| kit build, schematic cells | typ_1p20V_25C | 29.64 | 338 | 510 | 340 | 513 |
| kit build, schematic cells | slow_1p08V_125C | 23.21 | 500 | 789 | 507 | 783 |

Energy per cycle across the index slews at the middle load, in fJ:

| build | corner | 0.0186 ns | 0.0966 ns | 0.174 ns | 0.3294 ns | 0.6408 ns | 1.263 ns | 2.5074 ns |
|---|---|---|---|---|---|---|---|---|
| C2_1, l = 0.50 um | typ_1p20V_25C | 29.38 | 29.74 | 30.42 | 32.10 | 35.73 | 42.78 | 55.95 |
| C2_1, l = 0.50 um | slow_1p08V_125C | 22.37 | 22.46 | 22.65 | 23.26 | 24.80 | 27.99 | 34.12 |
| C2_1, l = 1.00 um | typ_1p20V_25C | 27.81 | 27.84 | 28.08 | 28.77 | 30.41 | 33.76 | 40.32 |
| C2_1, l = 1.00 um | slow_1p08V_125C | 21.45 | 21.40 | 21.39 | 21.57 | 22.21 | 23.66 | 26.61 |
| kit build, extracted cells | typ_1p20V_25C | 26.88 | 26.46 | 26.54 | 26.94 | 28.33 | 32.00 | 39.93 |
| kit build, extracted cells | slow_1p08V_125C | 21.43 | 21.15 | 21.07 | 21.13 | 21.55 | 22.85 | 26.08 |

**No keeper of the sweep brings C2_1 to or under the kit build.** On the same deck and the
kit's extracted cells, today's C2_1 takes 1.09 to 1.40 times the kit build's energy at
typ_1p20V_25C (1.19 at the middle slew), the keeper of least energy (l = 1.00 um) 1.01 to 1.07
times (1.07), and the drawn l = 0.70 um keeper 1.11 times at the middle slew (29.77 against
26.94 fJ). At slow_1p08V_125C the l = 1.00 um keeper takes 0.1% to 3.5% more than the kit build,
and the drawn one 4.0% more at the middle slew (21.97 against 21.13 fJ). Against the kit's
schematic cells, both are under the kit build at the middle slew (28.77 and 29.77 against
29.64 fJ). The review's ratio of 1.95 was not derived again here, and this deck does not
reproduce it.

The rest of C2_1's energy is the switching of its two nodes, not contention. With the l =
1.00 um keeper, pin A's cycle of 29.3 fJ at typ_1p20V_25C is 16.3 fJ for charging x and the stack node
(with the Miller charge through the keeper and the output inverter), 12.3 fJ for Y's own
capacitance, 3.8 fJ of remaining keeper contention on the fall, and -3.1 fJ of returned gate
charge and load correction. A keeper that does not fight x at all would save the 3.8 fJ, but
in this sweep a weaker keeper always brought more gate capacitance on Y and x than it saved.

Crosstalk on the state node itself is a separate limit. With 60 fF of coupling on x, every
cell loses its state under the aggressor edge that pulls x towards the other rail, with either
keeper, at every corner. A C2_1 sweep of the coupling (tt and ss, keepers of 0.50 and
1.00 um) keeps x on its side of mid-rail up to 4 fF in all, crosses mid-rail at 10 fF, and
loses the state held high at 20 fF. The keeper's length changes these by under 0.02 V, so no
keeper can make x a routed net, and x stays inside the cell (C1 in "The cells: function and
rules", Rules from the second review). The case on x gates nothing in the pick.

### Checks of the study's figures

| figure | check | result |
|---|---|---|
| energy and delay of the probed deck | `char.arcs.run` on the unprobed extracted netlist, the same arcs, both corners | equal within 0.001 fJ and 0.02 ps |
| the same | `make lib`'s C2_1 records at the same point (build/char, written 07:12) | A rise 10.074 against 10.074 fJ, A fall 22.655 against 22.653 fJ, delays equal to 0.1 ps (typ) |
| energy by part | the parts summed against the internal energy in every run of the sweep | within 0.001 fJ everywhere (3% is the limit) |
| stall width | today's keeper against the signoff run and the skewed-corner study above | equal to the last printed digit at tt, ss, sf and fs, both sides, C2_1 and C2R_1 |
| stall width independent of the drawn width | the NMOS side at l = 0.50 um, tt, bisected from a 0.30 um keeper | 0.554 um against 0.547 um from 0.15 um (1.3%) |
| stall width near the bench's width floor | one drawn keeper NMOS of 0.30 um at l = 0.13 um, tt, no device added | Y still falls, where the bench stalls at 0.203 um |
| held x after 1 us | an operating point with the same held inputs, every cell and hot corner | equal within 0.01 mV |
| crosstalk step bound | the drawn keeper's crosstalk deck at tt run again with its step bound edited from 5 ps to 20 ps | no peak or end value moved by more than 16 mV |
| crosstalk dip on Y | the fixed form of the second review's case 2, 0.555 V | 0.52 to 0.60 V here, on the extracted cells |

### What the study leaves out

It sweeps one length for both keeper devices, as the cell file's `[keeper]` draws them, and
equal widths. The widths only add contention, so an unequal pair would not lower the energy
found here. The energy is taken at one load (64.8 fF), and the sweep at one slew. Only the
chosen and drawn keepers were run across the slews. The kit build's cells are joined
without wiring. The keeper's new layout was not extracted: the sweep edits the device sizes
on today's extraction, with junction areas scaled, so the wiring capacitance of a longer
keeper is missing. sf and fs run at 25 C only, and there are no mismatch samples.
