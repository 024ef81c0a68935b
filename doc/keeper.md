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

Each cell takes its weakest path: C2R_1 keeps R low, and ACP2_1 pulls x up through A with B
high, so only the second A column conducts. The keeper side's width is bisected between the
drawn width, which must switch, and 64 times it, which must stall, until the two are 1% apart.
The bench prints the stall width of each side and `margin`, the smaller side's stall width over
its drawn width. A run that never switches, a run that still switches at 64 times the drawn
width, a failed ngspice run or an output with no value each fail the bench
(pytest test_keeper_bench).

## Results

`signoff run signoff/kocgen.toml` on 2026-12-20, keeper wn = wp = 0.15 um, l = 0.50 um:

| cell | corner | NMOS side stall | PMOS side stall | margin (at least 2.0) |
|---|---|---|---|---|
| C2_1 | typ_1p20V_25C | 0.547 um | 3.27 um | 3.65 |
| C2_1 | slow_1p08V_125C | 0.630 um | 2.99 um | 4.20 |
| C2R_1 | typ_1p20V_25C | 0.547 um | 2.18 um | 3.65 |
| C2R_1 | slow_1p08V_125C | 0.630 um | 2.01 um | 4.20 |
| ACP2_1 | typ_1p20V_25C | 0.547 um | 2.18 um | 3.65 |
| ACP2_1 | slow_1p08V_125C | 0.630 um | 2.01 um | 4.20 |

The NMOS side is the weaker one everywhere, as the review found ("Design review table",
L1). A schematic bisection at ss, made before the layout, found C2_1's stall at 0.62 um on the
NMOS side and 3.0 um on the PMOS side (margin about 4.2); the extracted layout gives 0.630 and
2.99 um. C2R_1 and ACP2_1 share C2_1's pull-up of two series PMOS, so their NMOS sides stall alike;
their pull-downs are three series NMOS, so their PMOS sides stall sooner.

## Skewed corners (a study)

`python3 benches/studies/keeper_skewed.py` on 2026-12-20 runs the same bench at sf and fs
(1.20 V, 25 C) on the extracted netlists from `signoff extract`. These corners are not in the
specification, so the figures gate nothing:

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
| keeper_equal_strength | keeper PMOS 0.74 um, as wide as each pull-down NMOS, both keeper devices at 0.13 um | logic passes: Y still rises, in 158 ps at tt and 299 ps at ss on the patched schematic with ideal inputs, against 76 and 115 ps with the drawn keeper (a listed miss); keeper_equal_strength_margin is caught by the margin row, 1.15 at ss |
| keeper_past_stall | keeper NMOS 0.945 um, 1.5 times the 0.63 um stall width at ss | caught by logic: after A and B fall, Y stays at 1.2 V where the model says 0 |

The switching times were read from a plain ngspice run of each schematic, A and B rising
together at 1 ns, by `.meas` of A's 50% crossing to Y's.

The 0.945 um keeper NMOS raises C2_1's NMOS row to 1.425 um, which leaves a single band
track. The router first proved no route there up to 3 more sites: each rail strap's endcap
along y blocked the next track over its contact, and with every gate contact on the one band
track, the output could no longer cross to the keeper's gate. With one band track, the straps
now take their endcaps along x ("Routing: z3 on tracks by zone"), and the patched cell routes in
7 sites.
