# The cells: function and rules

The library's cells ("kocgen: design", The cells), with the rules each one's layout and
benches must keep. A cell joins `[library] cells` in signoff/kocgen.toml and the block in the
change that builds it; until then it stands in signoff/pending.

| cell | function | state node and keeper | built |
|---|---|---|---|
| C2_1 | Y = AB + Y(A+B) | mirror stage x, output inverter, weak keeper Y -> x (l = 0.50 um) | yes: DRC, LVS, pex, LEF, original, abutment, logic |
| C2R_1 | Y = !R (AB + Y(A+B)) | x cut from its pull-down and pulled high by Rb = !R (below) | yes: DRC, LVS, pex, LEF, original, abutment, logic |
| ACP2_1 | Y = A (B + Y): A common, B plus | explicit pull-up of x by A alone (below) | yes: DRC, LVS, pex, LEF, original, abutment, logic |
| MUTEX2_1 | R1, R2 -> G1, G2; at most one grant | cross-coupled NAND2 and NOR-gated grants (below, and rule M1) | yes: DRC, LVS, pex, LEF, original, abutment, logic, the grant bench |
| C2_2, C2_4 | C2 at 2x, 4x drive | fingered output stage | no |
| C3_1 | three-input C-element | mirror stage of three | no |
| C2S_1 | as C2_1; S high forces Y high | set device | no |
| HSLC_1 | four-phase latch controller | C-elements and inverters in one cell | no |
| CINV2_1 | C-element with inverted output | state node inside the cell (rule C1 below) | no |

## C2R_1

| A | B | R | Y after |
|---|---|---|---|
| any | any | 1 | 0 |
| 0 | 0 | 0 | 0 |
| 1 | 1 | 0 | 1 |
| 0 | 1 | 0 | Y (held) |
| 1 | 0 | 0 | Y (held) |

Y low needs the state node x high, and a PMOS gated by R conducts only while R is low
("Design review table", O4). An inverter therefore makes Rb = !R. The state stage is C2_1's mirror stage
with an NMOS gated by Rb at the foot of its pull-down and a PMOS gated by Rb across its
pull-up. While R is high, the pull-down is cut and x is pulled high at full strength, so the
state is 0 whatever A and B do, and the keeper agrees with it. After R falls, Y stays low until
A and B are both high. A NOR output stage `Y = !(x | R)` would pull Y low one gate sooner, but
it does not set the state on its own, and its two series PMOS weaken Y's rise. The output stays
a plain inverter, and R reaches Y through Rb, x and the inverter.

## ACP2_1

| A | B | Y after |
|---|---|---|
| 0 | any | 0 |
| 1 | 1 | 1 |
| 1 | 0 | Y (held) |

The state node x is pulled low by A and B and pulled high by A alone, so B matters only for
the rising edge. This release places full columns, each with one NMOS and one PMOS of one
gate, so B needs a PMOS too. A therefore takes a second column: the pull-down is A, B and A
in series, and the pull-up is A in series with A and B in parallel. Both conduct exactly as
the plain asymmetric stage does. The extra column costs a site, and a half column (an NMOS
with no PMOS partner) would save it.

## MUTEX2_1

| R1 | R2 | G1, G2 after |
|---|---|---|
| 0 | 0 | 0, 0 |
| 1 | 0 | 1, 0 |
| 0 | 1 | 0, 1 |
| 1 | 1 | held: the grant of the earlier request; one of the two after simultaneous requests |

The cross-coupled NAND2s o1 = !(R1 o2) and o2 = !(R2 o1) resolve the requests. Each grant
is a NOR of its own NAND output and the other grant's pin, and its pull-up runs from the other
NAND's output rather than from VDD (the cell file's `pun_source`). G1 therefore rises only
once o1 is low, o2 is high and G2 is low: the filter of the Seitz mutex, gated by the other
grant as rule M1 asks. The NOR's two pull-downs make the old grant fall before the new one
can rise. 16 devices in 8 columns, one diffusion break.

The logic check runs a sequence of vectors in which both requests never rise in one step
(signoff/kocgen.toml says why). The grant bench (benches/mutex_grants.sp) drives both requests
from kit inverters at skews of +-100, 10, 1, 0.1, 0.01 and 0.001 ps and at 0, and runs both
hand-overs with 300 fF on the old grant and 5 fF on the new one. benches/mutex_grants.py
prints the largest min(G1, G2) over each run as a share of VDD and fails a run that ends
with no grant held or both. A second deck repeats zero skew over 20 mismatch samples.

| figure | typ_1p20V_25C | slow_1p08V_125C | limit |
|---|---|---|---|
| both_high_frac, all skews and hand-overs | 0.2885 (hand-over a) | 0.1897 | at most 0.5 |
| both_high_frac at zero skew, worst of 20 mismatch samples | 0.0206 (sample 12) | | at most 0.5 |

Run: `signoff run signoff/kocgen.toml`, 2026-12-20 (spec/table.md). In that run's hand-over a
at the typical corner, ngspice's own `.meas` of the same peak read 0.34615 V, 0.2885 of VDD,
as the post script printed (pytest test_mutex_bench checks the two agree). The skews of 0.01
and 0.001 ps gave the same peak as zero skew, 0.0186 of VDD, in that run.

## Area against the kit

Each cell against the smallest build of the same function that was found from
sg13g2_stdcell cells, by `python3 tools/area/kit.py views/lef/CELL.lef KIT_CELLS`, on
2026-12-20. kocgen's cells are the layouts of that day (`make library`).

| cell | kit build | kit area | kocgen area | ratio |
|---|---|---|---|---|
| C2_1 | nand2_1 (A, B), o21ai_1 (A, B, Y), nand2_1 of the two | 23.59 um2 | 12.70 um2 | 0.538 |
| C2R_1 | nand2_1 (A, B), o21ai_1 (A, B, Y), a21oi_1 of the two and R | 25.40 um2 | 18.14 um2 | 0.714 |
| ACP2_1 | o21ai_1 (B, Y, A), inv_1 | 14.52 um2 | 14.52 um2 | 1.000 |

For ACP2_1, nor2_1 with nor2b_1 (16.33 um2) and or2_1 with and2_1 (18.14 um2) were larger.
Its ratio of 1.000 is the cost of the second A column above.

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
earlier description of CINV2_1, in which the state node drove the output directly.
