# Characterisation

The Liberty views of kocgen's cells are made by ngspice runs on the netlists that `signoff
extract` gives for the drawn layouts (build/extracted/NAME.spice, devices with their junctions
and the wiring's capacitance). The annotated CDL is never used. `make lib` extracts every cell,
runs char/characterise.py once for each cell and corner and then char/liberty.py once for each
corner:

| output | holds |
|---|---|
| build/char/CORNER/NAME.json | the driver ramps and every measured record of one cell at one corner |
| build/char/CORNER/NAME.run/ | one folder for each ngspice run, with its deck and log |
| build/lib/kocgen_CORNER.lib | the Liberty of the corner |
| views/lib/kocgen_CORNER.lib | the committed copy, which signoff's `rebuilt` check compares with the built one |

Each ngspice run uses one thread and its own folder, so `make -j` shares the cores among the
cell and corner jobs. The corners are the locked ones, typ_1p20V_25C (tt, 1.20 V, 25 C) and
slow_1p08V_125C (ss, 1.08 V, 125 C).

## Drivers and grid

Every input is driven by a kit inverter from an ideal ramp, never by an ideal source. The
inverter is sg13g2_inv_1, or the weakest of sg13g2_inv_4 and sg13g2_inv_8 whose fastest edge at
the pin is under 70% of the index slew. Only the first index value, 18.6 ps, needs a stronger one:
sg13g2_inv_4 on every pin, sg13g2_inv_8 on ACP2_1's A at the slow corner. The table's input slew is the
slew measured at the cell's pin, between the kit's 20% and 80% thresholds.

The ramp into the driver that gives each index slew at a pin is searched once per pin and
corner (char/ramp.py), with the other inputs in a state where the pin moves no inner node. A
sweep of ramps gives the first estimate; then each open target is refined by log-log
interpolation between the nearest observations on either side, until the pin's slew lies within
0.5% or 0.5 ps of the index value.

That ramp is only the start for the arcs. Where a step moves the cell's inner nodes, their
charge through the pin's gates slows the pin's own edge: in C2_1 at the typical corner, A's rise
with B high came out 14% slower at the pin than the index (110 ps for 96.6 ps) and up to 28%
at 329 ps. So each driven step's ramp is tuned again in its own sequence (char/arcs.py, `tune`),
at the middle load (64.8 fF), to the same 0.5% or 0.5 ps. The load moves the pin's slew by
less than 1% at most grid points and by 2.3% at worst (1263 ps, falling, 1 fF against 300 fF).
Every record keeps the ramp that it used and the slew that it saw at the pin.

The grid is the kit's 7 x 7 delay template (input slew 0.0186 to 2.5074 ns, load 0.001 to
0.3 pF) with 50% delay thresholds. Recovery and removal use the kit's 4 x 4 constraint grid
(0.0186 to 2.5074 ns on both pins). The transient step is at most 10 ps, and finer on fast
edges (an eighth of the edge) because `.meas` interpolates between time points.

The normalised shape of the drivers' edge is given to signoff as `[models] waveform`, so that
its re-simulation of a table point uses the same edge. It is the rising edge at C2_1's pin A at
the fifth index slew (640.8 ps), from `python3 -m char.waveform C2_1 A typ_1p20V_25C --slew 4`.
No single shape fits every slew, because the edge's tails grow with it: from 80% to 99% of the
swing takes 0.7 slew units at 174 ps and 2.6 at 2507 ps, while the part between 20% and 80% keeps
nearly the same shape. A cell whose first stage is a series stack (ACP2_1's pull-up, both gated
by A) feels the tails. Signoff's re-simulation of C2_1 and ACP2_1 at both corners was run with
the shapes of the third, fourth, fifth and seventh index slews (2026-12-20). With the fifth,
every sampled point met its 5% or 2 ps, while each of the others missed one point, by 5.4% to
9.4%.

## Arcs

Each cell's measurements are sequences of input steps in char/cells.py. A step moves one input;
the driven pin moves through its driver, the other inputs through ideal 10 ps edges. Before and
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
window, less the leakage of the end state over that window, less C * VDD^2 of every load that the
step charges. Input pin capacitance is the charge that the driver delivers into the pin over one
edge, divided by the supply, at the second index slew and the least load. The Liberty gives the
mean of each edge and its range over the pin's steps.

Leakage is taken at operating points, one copy of the cell for every state path, with the
inputs held at the path's last vector and the outputs set to the levels that the path leaves
(`.nodeset`). A held transient does not serve: in C2_1 with A high and B low, the node between
the two NMOS floats and charges through subthreshold current, and its supply current still moved
by 30% between 40 ns and 60 ns. The Liberty gives every state's leakage (the mean over the paths
that reach it) and the cell's mean.

## Recovery and removal

C2R_1's reset R is checked against A falling while B is high, and against B falling while A is
high. With R released in time, A and B set Y high before A falls, and Y stays high; with R still
held when A falls, Y stays low. char/constraint.py bisects the offset between the two pins'
50% points at which the outcome flips, to 2 ps, for each of the 16 grid points. Recovery is the
offset at the nearest released run (R's fall first), removal the negated offset at the nearest
held run. Both tables are `timing_type` recovery_falling and removal_falling with
`fall_constraint` on pin R, with `when` the other input high.

## The state-holding model

Every cell holds its state in a Liberty `statetable`, and each output's `function` is its
internal node (IQ, or G1Q and G2Q for MUTEX2_1). OpenSTA reads it without a complaint and
signoff's liberty check accepts it. The other form, a latch whose enable is A == B, draws
OpenSTA's warning 1121 (no latch enable for A -> Y) and describes the C-element only through an
enable that the cell does not have. Plain Yosys `read_liberty` cannot resolve the internal node of a
statetable; signoff's Yosys step reads the files as a library, and that passes.

MUTEX2_1's statetable gives X X for two requests that were both low and rise together. That is
the metastable case, which the cell resolves but no table can predict.

## Where signoff's re-simulation differs

signoff's arcs check re-simulates one point of each table from an ideal source with the shape
of `[models] waveform`. Where a pin feeds an inner gate that switches with it, the inner gate's
Miller charge bends the kit inverter's edge at the pin, between 50% and 60% of the swing on
C2R_1's R. The table holds the driven edge, so the two simulations part there:

| point (typical unless named) | table, kit inverter | own deck, kit inverter | signoff, ideal edge |
|---|---|---|---|
| C2R_1 R -> Y rise when A & B, 1263 ps, 39 fF | 463.0 ps | 463.0 ps | 406.8 ps |
| the same, the bent edge copied into an ideal source | | 446.4 ps | |
| MUTEX2_1 R1 -> G1 fall when R2, 640.8 ps, 23.4 fF | 341.5 ps | 340.3 ps | 312.4 ps |
| C2R_1 removal of R against A, R 18.6 ps, A 1263 ps | -415.8 ps | held at 379 ps, released at 429 ps | released at 395 ps |

The own decks are in tests/python/test_char_figures.py, run by `make pytest` (2026-12-20). These
items stand in signoff/pending as `tool:` rows. Every other sampled point of the four cells at
both corners met its 5% or 2 ps in `signoff run signoff/kocgen.toml --only liberty,arcs,logic`
(147 of 155 arcs items, 2026-12-20).

## Checks of the figures

The same test file compares each kind of figure that is not a delay with a second calculation,
on the build's own records (`make pytest`, 2026-12-20):

| figure | compared with | result |
|---|---|---|
| internal energy, its load term | the growth of the supply energy of C2_1's A -> Y rise from 1 fF to 300 fF, against (300 - 1) fF * VDD^2 by hand; the test allows 5% | 436.1 fJ against 430.6 fJ. The internal energy itself, what is left, was compared only by signoff's arcs check (within 1.35) |
| leakage | the operating point of C2_1 with A and B low against a transient held for 20 ns | 163.14 pW both |
| specify delays | each model's numbers against the typical Liberty's table at (0.0966 ns, 0.0234 pF), read apart | within 0.05 ps, the models' rounding to four decimals of a ns |

## Run time

C2R_1 at the typical corner is the longest job, about 26 minutes, so `make lib` takes about that
long wherever there are more cores than jobs. On 2 cores it took 2,765 s (doc/budget.md). The
jobs' times in the working tree on 8 cores (2026-12-20), from build/char/CORNER.CELL.txt:

| cell | typical | slow |
|---|---|---|
| C2_1 | 274 s | 262 s |
| C2R_1 | 1557 s | 1337 s |
| ACP2_1 | 421 s | 374 s |
| MUTEX2_1 | 892 s | 815 s |

Recovery and removal take most of C2R_1's time: each of its two pin pairs bisects 16 grid points
over 11 rounds.
