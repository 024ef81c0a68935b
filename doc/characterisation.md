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

Every table point drives its input pin from a kit inverter, as a gate drives the pin in a block.
The inverter's input is an ideal ramp of 50 ps from rail to rail, and a capacitor on the net
between the inverter and the pin makes the index slew, because in a block a slow edge comes
mostly from the load on the driver's net. The pin's own charge, Miller charge of the gates that
switch with it included, loads the inverter as it would in a block, so a gate that switches
inside the cell bends the edge and moves the delay. The delay runs from the pin's 50% point to
the output's.

sg13g2_inv_1 drives every slew that its bare edge (no capacitor) is faster than. The 18.6 ps
slew takes sg13g2_inv_2 at the slow corner and, at the typical corner, on the pins that load
sg13g2_inv_1 most (C2_1 B, C2R_1 B and R). char/driver.py finds the capacitance of each edge of
each pin at each index slew by the secant method, so that the pin's slew between the library's
20% and 80% thresholds equals the index slew within 0.5% or 0.5 ps. The slew is set at the
pin's reference step, its first step of that edge that moves an output (its first step of that
edge where none does, as for ACP2_1's B falling), with the least load on the outputs. At the
typical corner the capacitor is about 19.5 fF for a rise and 28 fF for a fall at 96.6 ps, and
622 fF and 839 fF at 2507 ps.

One capacitor serves one edge, so each run holds two copies of the cell for each load, one
driven for the pin's rise and one for its fall. A step in another side state, or at another
load, keeps the capacitor of its reference step, and its slew at the pin is within 2.4% of the
index value (at 18.6 ps, where that is 0.4 ps). The capacitances of each pin are kept in
build/char/CORNER/NAME.json under `drives`, and each datasheet states how its index slew is
made.

The declared edge, the `[models] waveform` of signoff/kocgen.toml, is the rising edge of
sg13g2_inv_1 made this way at C2_1's pin A at 640.8 ps, as A rises with B high at the typical
corner. char/edge.py stretches it so that its span between the 20% and 80% thresholds equals
the index slew, and mirrors it for a falling edge. It is the edge that signoff's arcs check
drives from an ideal source, and one of the two stimuli of the recovery and removal searches.
Its shape is that of a capacitor charged through the inverter: from 0 to 1% of the swing in
0.02 slews, and from 99% to 100% in 0.98 slews, 3.59 slews in all. To record it again, run
`python3 -m char.waveform C2_1 A typ_1p20V_25C --slew 4`.

The grid is the kit's 7 x 7 delay template (input slew 0.0186 to 2.5074 ns, load 0.001 to
0.3 pF) with 50% delay thresholds. Recovery and removal use the kit's 4 x 4 constraint grid
(0.0186 to 2.5074 ns on both pins). The transient step is at most 10 ps, and finer on fast
edges (an eighth of the edge) because `.meas` interpolates between time points. The loads of a
slew share one ngspice run, as fourteen copies of the cell, each behind its own inverter and
capacitor on one input source. A driven step waits for the inverter's input ramp and six slews,
past 99.9% of the swing of a capacitor's edge.

## Arcs

Each cell's measurements are sequences of input steps in its entry, cells/NAME/char.py, written with the classes of char/cells.py. A step moves one input;
the driven pin moves through its kit inverter, the other inputs on ideal 10 ps edges. Before and
after every step the statetable of the cell gives the expected outputs, and a run whose output
ends a step more than 2% of the supply from its rail stops the characterisation. A step that
moves an output is an arc, with the side state written as its `when`:

| cell | arcs |
|---|---|
| C2_1 | A -> Y rise when B, fall when !B; B -> Y rise when A, fall when !A |
| C2R_1 | A -> Y rise when B & !R, fall when !B & !R; the same for B; R -> Y rise when A & B; R -> Y fall when A & B, when !A & B and when A & !B, the three states that hold Y high |
| ACP2_1 | A -> Y rise when B, fall when B and when !B; B -> Y rise when A (B never makes Y fall) |
| MUTEX2_1 | R1 -> G1 rise and fall when !R2; the hand-over R1 -> G1 fall and R1 -> G2 rise when R2; the same with 1 and 2 exchanged |

Steps in which the output holds give the input pin's own energy. MUTEX2_1's hand-over moves two
outputs in one step. Its whole energy is booked on the arc of the request's own grant (R1 -> G1
fall when R2), and the other arc (R1 -> G2 rise when R2) carries none, so that a timing tool
that adds both arcs' energies counts the step once.

Each copy of a cell carries one load on every output, so MUTEX2_1's hand-over tables assume
that the old grant carries the new grant's load. The new grant rises only once the old grant's
pin is below mid-rail (rule M1), so the hand-over's delay holds the old grant's fall into its
own load. With 300 fF on the old grant and 23.4 fF on the new one, R1 at 96.6 ps from
sg13g2_inv_1, the hand-over takes 1,330.6 ps against the table's 470.2 ps at the typical corner
(+183%) and 2,185.5 ps against 728.8 ps at the slow corner (+200%)
(tests/python/test_kit_driven_points.py, 2026-12-21). For a hand-over between grants of unequal
loads, read the table at the heavier of the two loads, which bounds the delay from above.
OpenSTA 3.1.0 times neither Liberty form that would carry the old grant's load:
tests/python/test_opensta_related_output.py shows that it looks a table over
`related_out_total_output_net_capacitance` up at no load on the related output, and that an arc
from an output pin is timed but draws its warning 1212, which signoff's liberty check fails.
A Verilog specify path cannot start at an output port either. This stands in signoff/pending
as todo:liberty:mutex_handover_load.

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
driven by kit inverters into the capacitors that give the constraint grid's slews at their
reference falls (R falling with A and B high, A falling with B high), as for the delays. The
two flips part by up to 13.6 ps (slow corner, R against B, R at 18.6 ps and B at 2507 ps).
Each table value is the safer of the two: recovery the later release, removal the longer hold.
At the typical corner, R at 18.6 ps and A at 1263 ps, the declared edge flips at 323.6 ps and
the kit inverters at 328.3 ps, so the table's recovery is 328.3 ps and its removal -322.1 ps.

A search starts at a point once the points before it in both slews are finished. Its bracket is
seeded from them: from a plane through three neighbours inside the grid, with a bracket of
+-8 ps, and along the grid's edges by carrying on the last step in the root of the slew, with
+-25 ps. Both ends are checked, and an end that misses the flip moves out by twice the width.
A run stops 3 ns after the later pin has fallen (three slews past its 50% point).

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
groups, with their `when` states. Every timing group names its side state in `when`, so with
inputs held by constants or by case analysis OpenSTA keeps the arcs of the state that holds:
tests/python/test_liberty_case_analysis.py times C2R_1's R rise -> Y fall with A and B tied high
and with both held by `set_case_analysis`. Yosys cannot resolve an internal node in a `function`, so the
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

## The kit-driver study

`make kit-driver` (char/kit_driver.py) simulates every point of every delay table again, in
decks of its own that share nothing with the characterisation's sequences. Each arc's side
state is a copy of its own, brought there by the steps before it, and each copy gets its own
net capacitance by the secant method, so that the pin's slew is the index slew in that state,
not only at the reference step. The driver is the same: sg13g2_inv_1 with a 50 ps input ramp,
or sg13g2_inv_2 where the bare edge of sg13g2_inv_1 is slower than the slew. Each delay, the
slowest state where one arc has several, is compared with the table against the
specification's 5% or 2 ps, and the result is committed as char/kit_driver.csv. A pin with a
point outside stands in signoff/pending under todo:kit_driver:CELL:PIN with its count and
largest difference, and a test holds the two equal. Another test holds the study's table
values equal to the committed Liberty, so a study older than the tables fails.

In the runs of 2026-12-21 (`make kit-driver JOBS=7`, 31 min on 7 jobs, and for C2R_1 on the
tables of this tree `python3 -m char.kit_driver --cell C2R_1` at each corner, 24 min), all
2,352 points lie within 5% or 2 ps. The largest difference of each pin:

| pin | arc | slew, load, corner | table | driven | difference |
|---|---|---|---|---|---|
| C2_1 A | A rise -> Y rise when B | 18.6 ps, 1 fF, slow | 120.9 ps | 119.7 ps | -0.93% |
| C2_1 B | B fall -> Y fall when !A | 18.6 ps, 300 fF, slow | 1375.5 ps | 1384.1 ps | +0.62% |
| C2R_1 A | A rise -> Y rise when B & !R | 18.6 ps, 1 fF, slow | 183.7 ps | 181.3 ps | -1.33% |
| C2R_1 B | B rise -> Y rise when A & !R | 18.6 ps, 1 fF, slow | 178.0 ps | 176.4 ps | -0.92% |
| C2R_1 R | R rise -> Y fall when !A & B | 18.6 ps, 300 fF, slow | 1300.6 ps | 1309.2 ps | +0.66% |
| ACP2_1 A | A fall -> Y fall when !B | 18.6 ps, 300 fF, slow | 1248.4 ps | 1255.7 ps | +0.59% |
| ACP2_1 B | B rise -> Y rise when A | 1263 ps, 1 fF, slow | 394.4 ps | 395.8 ps | +0.35% |
| MUTEX2_1 R1 | R1 fall -> G1 fall when R2 | 18.6 ps, 300 fF, slow | 1258.9 ps | 1266.7 ps | +0.62% |
| MUTEX2_1 R2 | R2 fall -> G2 fall when R1 | 18.6 ps, 300 fF, slow | 1247.3 ps | 1255.2 ps | +0.63% |

The largest differences sit at 18.6 ps, driven by sg13g2_inv_2 into 0.7 to 2.7 fF, where the
pin's slew in a state other than the reference one moves most. The typical corner stays within
0.45%.

The tables hold for a driver whose slow edge comes from its net's load. An inverter whose own
input ramps slowly gives a weaker edge at the pin, which the cell's inner gates bend further,
so a pin driven that way is slower than its table.

## Between grid points

Timing tools interpolate the tables bilinearly. tests/python/test_char_tables.py simulates one
arc of each cell at both corners at the midpoint of every grid cell, in slew and in load (36
points an arc), and compares delay and slew with the interpolated table, against the
specification's 5% or 2 ps. Each midpoint slew has a net capacitance of its own, searched as
for the grid. The run of 2026-12-21 (`pytest -s tests/python/test_char_tables.py`, with the
tables driven from kit inverters) found every midpoint within it:

| arc | typical, largest difference | slow, largest difference |
|---|---|---|
| C2_1 A -> Y rise when B | 4.84% (delay at 1885 ps, 12.2 fF: table 316.5 ps, run 332.6 ps) | 4.45% (slew at 952 ps, 12.2 fF) |
| C2R_1 A -> Y rise when B & !R | 4.23% (delay at 1885 ps, 12.2 fF) | 3.67% (delay at 1885 ps, 12.2 fF) |
| ACP2_1 A -> Y rise when B | 4.22% (slew at 485 ps, 12.2 fF) | 4.13% (slew at 952 ps, 12.2 fF) |
| MUTEX2_1 R1 -> G1 rise when !R2 | 2.62% (slew at 1885 ps, 12.2 fF) | 2.58% (slew at 1885 ps, 12.2 fF) |

So no point was added to the kit's grid. Note that C2_1's typical delay at 1885 ps and 12.2 fF
sits close to the limit (16.1 ps against 5% of 332.6 ps, 16.6 ps). A grid point between 1263
and 2507 ps would widen the margin. The largest differences sit in the widest cells of the
grid, between 1263 and 2507 ps and between 1 and 23.4 fF.

## Checks of the figures

signoff's arcs check simulates one point of each delay and slew table again on the declared
edge, and the cell's work at each recovery and removal. The project's own tests cover what it
does not (`pytest -s` of test_char_tables, test_char_kit_driver, test_char_figures and
test_kit_driven_points, 2026-12-21):

| figure | compared with | result |
|---|---|---|
| internal energy at the largest load | every output-arc energy of the slow Liberty's 300 fF column (140 points) against runs whose settling is three times as long, so that each output ends within 0.1% of its rail (test_char_tables); the test allows 5% or 0.2 fJ | largest difference 2.87% (C2R_1 R -> Y fall, 18.6 ps). No output-arc energy of either Liberty is negative, and a copy with one value negated fails the check |
| internal energy, its load term | the growth of the supply energy of C2_1's A -> Y rise from 1 fF to 300 fF, against (300 - 1) fF * VDD^2 from the formula; the test allows 5% | 434.73 fJ against 430.56 fJ |
| leakage | the operating point of C2_1 with A and B low against a transient held for 20 ns | 174.58 pW both |
| specify delays | each model's numbers against the typical Liberty's table at (0.0966 ns, 0.0234 pF), read apart | within 0.05 ps, the models' rounding to four decimals of a ns |
| kit-inverter delays | two points of char/kit_driver.csv in decks of the test's own: C2R_1 R -> Y rise at 1263 ps, 39 fF, and MUTEX2_1's hand-over R1 -> G1 fall at 640.8 ps, 23.4 fF, typical; the test allows 2% | 415.3 ps against the study's 415.3 ps (table 415.4 ps), and 329.0 ps against 330.3 ps (table 330.2 ps) |
| kit-driven tables | test_kit_driven_points, decks of its own with sg13g2_inv_1, a 50 ps input ramp and a net capacitance searched for the index slew in each state: C2_1 A rise -> Y rise when B at 96.6 ps, 1 fF, and C2R_1 R rise -> Y fall at 2507 ps, 1 fF, in each of its three states, typical; the specification's 5% or 2 ps | 112.9 ps against 113.0 ps, and 362.5, 347.9 and 348.0 ps against 362.7, 348.3 and 348.4 ps |
| recovery and removal | C2R_1 at two grid points with both stimuli: Y held with A falling at the removal, released at the recovery, held 30% short of it | held and released as the table says, with both stimuli, at R 18.6 ps with A 1263 ps and at R 1263 ps with A 516.4 ps |

## Run time

`make lib JOBS=8` on 8 cores, after `make library`, with all eight cell and corner jobs at once
(2026-12-21), took 1,132 s wall. The jobs' times, from build/char/CORNER.CELL.txt:

| cell | typical | slow |
|---|---|---|
| C2_1 | 224 s | 221 s |
| C2R_1 | 935 s, of which 283 s recovery and removal | 969 s, of which 284 s recovery and removal |
| ACP2_1 | 236 s | 237 s |
| MUTEX2_1 | 1,110 s | 1,126 s |

The jobs take 5,057 s of one core in all, the recovery and removal searches 567 s of it. An
arcs run holds fourteen copies of the cell, each behind its own inverter, and the net
capacitance searches take 20 to 45 s a pin. MUTEX2_1 is the longest job because its
grants settle slowly at 300 fF (a 3 to 4.7 ns slew), and every step of its sequence waits for
the largest load. "The CI budget on 2 cores" holds the lines that these times are measured
against.
