# Characterisation

The Liberty views of kocgen's cells are made by ngspice runs on the netlists that `signoff
extract` gives for the drawn layouts (build/extracted/NAME.spice, devices with their junctions
and the wiring's capacitance). The annotated CDL is never used. `make lib` extracts every cell,
runs char/characterise.py once for each cell and corner and then char/liberty.py once for each
corner:

| output | holds |
|---|---|
| build/char/CORNER/NAME.json | every measured record of one cell at one corner, and both constraint searches |
| build/char/CORNER/NAME.run/ | one folder for each ngspice run, with its deck and log |
| build/lib/kocgen_CORNER.lib | the Liberty of the corner |
| views/lib/kocgen_CORNER.lib | the committed copy, which signoff's `rebuilt` check compares with the built one |

Each ngspice run uses one thread and its own folder, so `make -j` shares the cores among the
cell and corner jobs. The corners are the locked ones, typ_1p20V_25C (tt, 1.20 V, 25 C) and
slow_1p08V_125C (ss, 1.08 V, 125 C).

## Input edge and grid

Every table point drives the input pin from an ideal PWL source of one declared edge, the
`[models] waveform` of signoff/kocgen.toml. The shape is the rising output of sg13g2_inv_1,
driven by an ideal ramp, at C2_1's pin A at the typical corner. char/edge.py stretches it so
that its span between the library's 20% and 80% slew thresholds equals the index slew, and
mirrors it for a falling edge. This is the edge that signoff's arcs check simulates again, and
the edge that OpenSTA's delay calculation assumes at a pin. No kit inverter runs in the loop,
and no ramp is searched or tuned. The pin's Miller charge shows in its capacitance, never as a
bent stimulus.

The edge has long tails. From 0 to 1% of the swing it takes 1.71 slews, and from 99% to 100%
another 1.89, so the whole edge lasts 8.92 slews (22.4 ns at the largest index slew). Each
driven step waits for the whole edge.

The grid is the kit's 7 x 7 delay template (input slew 0.0186 to 2.5074 ns, load 0.001 to
0.3 pF) with 50% delay thresholds. Recovery and removal use the kit's 4 x 4 constraint grid
(0.0186 to 2.5074 ns on both pins). The transient step is at most 10 ps, and finer on fast
edges (an eighth of the edge) because `.meas` interpolates between time points. The seven loads
of a slew share one ngspice run, as seven copies of the cell on one source.

To record the edge again, run `python3 -m char.waveform C2_1 A typ_1p20V_25C --slew 4`. It
searches the inverter's input ramp that gives the fifth index slew (640.8 ps) at the pin and
prints the normalised shape. A new shape changes every table, so you must characterise again.

## Arcs

Each cell's measurements are sequences of input steps in its entry, cells/NAME/char.py, written with the classes of char/cells.py. A step moves one input;
the driven pin moves on the declared edge, the other inputs on ideal 10 ps edges. Before and
after every step the statetable of the cell gives the expected outputs, and a run whose output
ends a step more than 2% of the supply from its rail stops the characterisation. A step that
moves an output is an arc, with the side state written as its `when`:

| cell | arcs |
|---|---|
| C2_1 | A -> Y rise when B, fall when !B; B -> Y rise when A, fall when !A |
| C2R_1 | A -> Y rise when B & !R, fall when !B & !R; the same for B; R -> Y rise when A & B; R -> Y fall, the slowest of the three states that hold Y high |
| ACP2_1 | A -> Y rise when B, fall when B and when !B; B -> Y rise when A (B never makes Y fall) |
| MUTEX2_1 | R1 -> G1 rise and fall when !R2; the hand-over R1 -> G1 fall and R1 -> G2 rise when R2; the same with 1 and 2 exchanged |

Steps in which the output holds give the input pin's own energy. MUTEX2_1's hand-over moves two
outputs in one step. Its whole energy is booked on the arc of the request's own grant (R1 -> G1
fall when R2), and the other arc (R1 -> G2 rise when R2) carries none, so that a timing tool
that adds both arcs' energies counts the step once.

MUTEX2_1's logic check runs `vectors` that never raise both requests in one step, because the
winner of two requests that rise together is decided by metastability, which no table can name.
The skew bench (mutex_MUTEX2_1) covers simultaneous requests.

## Energy, capacitance and leakage

The internal energy of a step is the energy drawn from the cell's own supply over the step's
window, less two terms:

- the quiet leakage of the state before the step, times the window. It comes from the
  leakage runs below, which `make lib` does first.
- the energy that the supply delivers into each output's load, C * VDD times how far the
  output rose: from the window's start to its end where the output ends high, and from the
  start to its highest point where it falls. An output that falls right after it rose first
  finishes the earlier rise, which ended its window a little short of the rail.

A step's window is its input edge and then 1 ns, and where an output moves, a further 12 ps for
every fF of the largest load (40 ps for MUTEX2_1, whose grants rise through two PMOS from a NAND
output). The current at the window's end is never taken as leakage. At the largest load an
output can still be moving there, and the earlier Liberty, which did take it, held 39 negative
energies in the 300 fF column at the slow corner (C2_1 A -> Y rise at 18.6 ps was -29.2 fJ). The
true swing matters as well, because an output at 300 fF ends its window at 98 to 99.9% of the
rail.

Input pin capacitance is the charge that the source delivers into the pin over one edge,
divided by the supply, at the second index slew and the least load. The Liberty gives the mean
of each edge and its range over the pin's steps.

Leakage is taken at operating points, one copy of the cell for every state path, with the
inputs held at the path's last vector and the outputs set to the levels that the path leaves
(`.nodeset`). A held transient does not serve: in C2_1 with A high and B low, the node between
the two NMOS floats and charges through subthreshold current, and its supply current still moved
by 30% between 40 ns and 60 ns. The Liberty gives every state's leakage (the mean over the paths
that reach it) and the cell's mean.

The input pins' own energy, from steps in which no output moves, may be negative. On a rising
input the gate-to-drain coupling of the pin's devices returns charge to the supply.

## Recovery and removal

C2R_1's reset R is checked against A falling while B is high, and against B falling while A is
high. With R released in time, A and B set Y high before A falls, and Y stays high. With R still
held when A falls, Y stays low. char/constraint.py bisects the offset between the two pins' 50%
points at which the outcome flips, to 2 ps, for each of the 16 grid points.

Each point is searched twice, once with both pins on the declared edge and once with both
driven by kit inverters (sg13g2_inv_4 at 18.6 ps, sg13g2_inv_1 elsewhere, each input ramp
searched to give the index slew at the pin with the other inputs held). The kit inverter's
edge sags where the pin feeds an inner gate that switches with it, so the two flips part by up
to 205 ps (slow corner, R against B, both pins at 2507 ps). Each table value is the safer of
the two: recovery the later release, removal the longer hold. At the typical corner, R at
18.6 ps and A at 1263 ps, the declared edge flips at 364.8 ps and the kit inverters at
398.2 ps, so the table's recovery is 398.2 ps and its removal -363.2 ps.

A search starts at a point once the points before it in both slews are finished. Its bracket is
seeded from them: from a plane through three neighbours inside the grid, with a bracket of
+-8 ps, and along the grid's edges by carrying on the last step in the root of the slew, with
+-25 ps. Both ends are checked, and an end that misses the flip moves out by twice the width.
A run stops 3 ns after the later pin has fallen (three slews past its 50% point). Where a kit
inverter's input ramp is 1 ns or slower, the run starts a quarter of the way up it, from an
operating point: over that quarter the inverter's output stays within 0.03% of the rail, so
nothing but the input moves.

Recovery is the offset at the nearest released run (R's fall first), removal the negated offset
at the nearest held run. Both tables are `timing_type` recovery_falling and removal_falling with
`fall_constraint` on pin R, with `when` the other input high.

## The state-holding model

Every cell holds its state in a Liberty `statetable`. Each output names its internal node (IQ,
or G1Q and G2Q for MUTEX2_1) in `state_function` and `internal_node`, and carries no `function`:

```
    pin (Y) {
      direction : output;
      state_function : "IQ";
      internal_node : "IQ";
```

OpenSTA reads both files without a warning and times each output's arcs from its `timing`
groups, with their `when` states. Yosys cannot resolve an internal node in a `function`, so the
earlier form, `function : "IQ"`, stopped `read_liberty` and ORFS synthesis with "Can't resolve
wire name IQ in C2_1". Yosys does not model `state_function` either, so you must read the files
as a library (`read_liberty -lib`), which gives a black box of each cell. ORFS synthesis does
that first, and its second read skips the cells because it passes `-ignore_miss_func`. A plain
`read_liberty` without `-lib` still stops, now with "Missing function on output Y of cell C2_1".
tests/python/test_liberty_readers.py runs these Yosys reads and OpenSTA on both committed files.

The other form, a latch whose enable is A == B, draws OpenSTA's warning 1121 (no latch enable
for A -> Y) and describes the C-element only through an enable that the cell does not have.

MUTEX2_1's statetable gives X X for two requests that were both low and rise together. That is
the metastable case, which the cell resolves but no table can predict.

## Driving from a kit inverter

A kit inverter in the loop can change a delay where an inner gate switches with the pin: the
inner gate's Miller charge bends the inverter's edge. `make kit-driver` (char/kit_driver.py)
drives every input of every cell from sg13g2_inv_1 at the six index slews that it reaches
(96.6 ps to 2507 ps, its input ramp searched for each slew with the other inputs held as at
the start of the pin's arc sequence), at all seven loads and both corners, and compares each
delay with the table's. The result is committed as
char/kit_driver.csv, and each datasheet states every pin whose delay moves by more than 5%.

The largest difference of each pin, from the run of 2026-12-21 (`make kit-driver JOBS=4`, 16 min
on 4 jobs), after ACP2_1 was redrawn with its lone B and the keeper lengthened to 0.70 um:

| pin | arc | slew, load, corner | table | sg13g2_inv_1 | difference |
|---|---|---|---|---|---|
| C2_1 A | A rise -> Y rise when B | 640.8 ps, 1 fF, slow | 286.5 ps | 335.4 ps | +17.1% |
| C2_1 B | B rise -> Y rise when A | 2507 ps, 23.4 fF, slow | 611.8 ps | 644.7 ps | +5.4% |
| C2R_1 A | A rise -> Y rise when B & !R | 1263 ps, 1 fF, slow | 467.9 ps | 533.6 ps | +14.1% |
| C2R_1 B | B fall -> Y fall when !A & !R | 2507 ps, 23.4 fF, slow | 868.4 ps | 917.9 ps | +5.7% |
| C2R_1 R | R rise -> Y fall | 2507 ps, 1 fF, typical | 352.6 ps | 474.5 ps | +34.6% |
| ACP2_1 A | A rise -> Y rise when B | 2507 ps, 23.4 fF, typical | 516.4 ps | 645.3 ps | +25.0% |
| ACP2_1 B | B rise -> Y rise when A | 2507 ps, 39 fF, typical | 429.2 ps | 449.8 ps | +4.8% |
| MUTEX2_1 R1 | R1 rise -> G1 rise when !R2 | 2507 ps, 1 fF, typical | 497.9 ps | 601.8 ps | +20.9% |
| MUTEX2_1 R2 | R2 rise -> G2 rise when !R1 | 2507 ps, 1 fF, typical | 483.2 ps | 576.6 ps | +19.3% |

Of the 1,848 points, 249 are faster with the kit inverter, by 2.23% at most. The difference is
largest at a small load and a slow input, where the cell's delay is short against the time that
the sagging edge spends near mid-rail. At C2R_1's R, 1263 ps and 39 fF (typical), the table
gives 407.8 ps for Y's rise and the kit inverter 466.0 ps. If your design drives such a pin from
a weak gate with a slow edge, time it with the datasheet's figure, or drive the pin from a
stronger gate.

## Between grid points

Timing tools interpolate the tables bilinearly. tests/python/test_char_tables.py simulates one
arc of each cell at both corners at the midpoint of every grid cell, in slew and in load (36
points an arc), and compares delay and slew with the interpolated table, against the
specification's 5% or 2 ps. The run of 2026-12-21 (`pytest -s tests/python/test_char_tables.py`,
after ACP2_1 was redrawn and the keeper lengthened to 0.70 um) found every midpoint within it:

| arc | typical, largest difference | slow, largest difference |
|---|---|---|
| C2_1 A -> Y rise when B | 5.00% (delay at 1885 ps, 12.2 fF: table 305.6 ps, run 321.7 ps) | 4.55% (slew at 952 ps, 12.2 fF) |
| C2R_1 A -> Y rise when B & !R | 4.40% (delay at 1885 ps, 12.2 fF) | 3.60% (delay at 1885 ps, 12.2 fF) |
| ACP2_1 A -> Y rise when B | 4.06% (slew at 952 ps, 12.2 fF) | 4.29% (slew at 952 ps, 12.2 fF) |
| MUTEX2_1 R1 -> G1 rise when !R2 | 2.75% (slew at 1885 ps, 12.2 fF) | 2.52% (slew at 1885 ps, 12.2 fF) |

So no point was added to the kit's grid. Note that C2_1's typical delay at 1885 ps and 12.2 fF
sits at the limit (16.1 ps against 5% of 321.7 ps), where the 0.50 um keeper gave 4.21%. A
grid point between 1263 and 2507 ps would widen the margin. The largest differences sit in the
widest cells of the grid, between 1263 and 2507 ps and between 1 and 23.4 fF.

## Checks of the figures

signoff's arcs check simulates one point of each delay and slew table again on the declared
edge, and the cell's work at each recovery and removal. The project's own tests cover what it
does not (`pytest -s` of test_char_tables, test_char_kit_driver and test_char_figures, 2026-12-21):

| figure | compared with | result |
|---|---|---|
| internal energy at the largest load | every output-arc energy of the slow Liberty's 300 fF column (140 points) against runs whose settling is three times as long, so that each output ends within 0.1% of its rail (test_char_tables); the test allows 5% or 0.2 fJ | largest difference 2.88% (C2R_1 R -> Y fall, 18.6 ps). No output-arc energy of either Liberty is negative, and a copy with one value negated fails the check |
| internal energy, its load term | the growth of the supply energy of C2_1's A -> Y rise from 1 fF to 300 fF, against (300 - 1) fF * VDD^2 from the formula; the test allows 5% | 434.72 fJ against 430.56 fJ |
| leakage | the operating point of C2_1 with A and B low against a transient held for 20 ns | 174.58 pW both |
| specify delays | each model's numbers against the typical Liberty's table at (0.0966 ns, 0.0234 pF), read apart | within 0.05 ps, the models' rounding to four decimals of a ns |
| kit-inverter delays | two points of char/kit_driver.csv in decks of the test's own: C2R_1 R -> Y rise at 1263 ps, 39 fF, and MUTEX2_1's hand-over R1 -> G1 fall at 640.8 ps, 23.4 fF, typical; the test allows 2% | 466.0 ps against the study's 466.0 ps (table 407.8 ps, +14.3%), and 336.2 ps against 337.3 ps (table 313.4 ps, +7.6%) |
| recovery and removal | C2R_1 at two grid points with both stimuli: Y held with A falling at the removal, released at the recovery, held 30% short of it | held and released as the table says, with both stimuli, at R 18.6 ps with A 1263 ps and at R 1263 ps with A 516.4 ps |

## Run time

`taskset -c 0,1 make lib` in a clean clone, after `make library`, on an otherwise idle machine
(2026-12-20) took 1,103 s on 2 cores, and the Liberty it wrote equals the committed one byte for
byte. The jobs' times, from build/char/CORNER.CELL.txt:

| cell | typical | slow |
|---|---|---|
| C2_1 | 69 s | 54 s |
| C2R_1 | 572 s, of which 369 s recovery and removal | 525 s, of which 317 s recovery and removal |
| ACP2_1 | 94 s | 80 s |
| MUTEX2_1 | 372 s | 339 s |

The arcs take 1,417 s of one core in all, the recovery and removal searches 686 s. MUTEX2_1 is
the longest arcs job because its grants settle slowly at 300 fF (a 3 to 4.7 ns slew), and every
step of its sequence waits for the largest load. Each recovery and removal search runs 104 to
111 copies for its 16 points, against 208 in the earlier search, which bisected every point
from a 3 ns bracket of its own. "The CI budget on 2 cores" holds the lines that these times are
measured against.
