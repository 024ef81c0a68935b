# The cells: function and rules

The library's cells (kocgen: architecture, Section 10), with the rules each one's layout and
benches must keep. A cell joins `[library] cells` in signoff/kocgen.toml and the block in the
change that builds it; until then it stands in signoff/pending.

| cell | function | state node and keeper | built |
|---|---|---|---|
| C2_1 | Y = AB + Y(A+B) | mirror stage x, output inverter, weak keeper Y -> x (l = 0.50 um) | yes: DRC, LVS, pex, LEF, original, abutment |
| C2R_1 | as C2_1; R high forces Y low | Y low needs x high, which a PMOS gated by R cannot give (design review, O4): e.g. a NOR output stage `Y = !(x \| R)` with an explicit pull-up of x | no |
| ACP2_1 | A common, B plus: Y rises on A and B, falls on A alone | explicit pull-up of x | no |
| MUTEX2_1 | R1, R2 -> G1, G2; at most one grant | cross-coupled NAND2 and a grant stage that waits for the other grant's pin (rule M1 below) | no |
| C2_2, C2_4 | C2 at 2x, 4x drive | fingered output stage | no |
| C3_1 | three-input C-element | mirror stage of three | no |
| C2S_1 | as C2_1; S high forces Y high | set device | no |
| HSLC_1 | four-phase latch controller | C-elements and inverters in one cell | no |
| CINV2_1 | C-element with inverted output | state node inside the cell (rule C1 below) | no |

## Rules from the second review

Both were run as schematic ngspice decks at the typical corner; the study "Second review: two
cases on unbuilt cells" gives the circuits and figures.

**M1. MUTEX2_1: a grant rises only once the other grant's pin is below mid-rail.** In the
plain Seitz mutex (cross-coupled NAND2 and the metastability filter), a hand-over from a
grant loaded with 300 fF to one loaded with 5 fF kept both grants above VDD/2 for 513 ps
(run mutex_handover, tt). Each grant is therefore a NOR of its own NAND output and the
other grant's pin, its pull-up sourced from the other NAND output. In that run both-high
time was 0 in both directions. The mutex bench runs both hand-overs with the largest load on
the old grant and the smallest on the new one, besides the skew list.

**C1. CINV2_1: the state node is never the output pin.** With the state on the pin, two
neighbours falling 1.2 V through 60 fF of coupling flipped the held state for good (run
cinv2_crosstalk, tt). The state node x stays inside the cell; an inverter x -> w feeds the
keeper and a full-size inverter w -> Y drives the pin, so Y = NOT C(A, B). This replaces the
plan's "state node drives the output directly" for CINV2_1.
