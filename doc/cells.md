# The cells: function and rules

The library's cells ("kocgen: design", The cells), with the rules each one's layout and
benches must keep. A cell joins `[library] cells` in signoff/kocgen.toml and the block in the
change that builds it; until then it stands in signoff/pending.

| cell | function | state node and keeper | built |
|---|---|---|---|
| C2_1 | Y = AB + Y(A+B) | mirror stage x, output inverter, weak keeper Y -> x (l = 0.70 um) | yes: DRC, LVS, pex, LEF, original, abutment, logic |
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

C2R_1 has no lone device, so columns of their own save it nothing. Each network of the state
stage holds A, B and Rb once, and the Rb NMOS that cuts the pull-down shares its column with the
Rb PMOS that pulls x high. Both are needed, since a lone pull-up would fight the pull-down
whenever A and B are high during a reset.

## ACP2_1

| A | B | Y after |
|---|---|---|
| 0 | any | 0 |
| 1 | 1 | 1 |
| 1 | 0 | Y (held) |

The state node x is pulled low by A and B in series and pulled high by A alone, so B matters
only for the rising edge. B's NMOS has no PMOS partner and takes a column of its own. Its
GatPoly stops short of the PMOS row, where the VDD diffusion of A's PMOS ends beside the empty
slot. The placement is 7 sites with no break (6 with the 0.50 um keeper drawn before), and the
router draws it in 7 sites (3.36 um).
Before lone devices were placed, B needed a PMOS partner, so A took a second column and the
cell was drawn in 8 sites.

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
Every stage's pull-up is the dual of its pull-down, so MUTEX2_1 has no lone device and its
placement is unchanged by them.

The logic check runs a sequence of vectors in which both requests never rise in one step
(signoff/kocgen.toml says why). The grant bench (benches/mutex_grants.sp) drives both requests
from kit inverters at skews of +-100, 10, 1, 0.1, 0.01 and 0.001 ps and at 0, and runs both
hand-overs with 300 fF on the old grant and 5 fF on the new one, releasing the old request 2 ns
after it rose, before that grant has reached its rail. benches/mutex_grants.py
prints the largest min(G1, G2) over each run as a share of VDD and fails a run that ends
with no grant held or both. A second deck repeats zero skew over 20 mismatch samples.

| figure | typ_1p20V_25C | slow_1p08V_125C | limit |
|---|---|---|---|
| both_high_frac, all skews and hand-overs from a grant still rising | 0.2885 (hand-over a) | 0.1897 | at most 0.5 |
| both_high_frac at zero skew, worst of 20 mismatch samples | 0.0206 (sample 12) | | at most 0.5 |

Run: `signoff run signoff/kocgen.toml`, 2026-12-20 (spec/table.md). In that run's hand-over a
at the typical corner, ngspice's own `.meas` of the same peak read 0.34615 V, 0.2885 of VDD,
as the post script printed (pytest test_mutex_bench checks the two agree). The skews of 0.01
and 0.001 ps gave the same peak as zero skew, 0.0186 of VDD, in that run.

## MUTEX2_1 against its kit build

The smallest sg13g2_stdcell build of MUTEX2_1 that was found keeps the two cross-coupled
sg13g2_nand2_1 (request on A) and gives each grant an sg13g2_inv_1 and an sg13g2_nor3_1.
G1 = nor3(!o2, o1, G2) and G2 = nor3(!o1, o2, G1), so G1 = !o1 . o2 . !G2 as in MUTEX2_1.
The inverter makes !o2, because a kit gate cannot source its pull-up from o2. The nor3_1's
pins follow MUTEX2_1's series order, with !o2 on A, o1 on B and G2 on C, nearest the output.
These builds of the two grants were tried, each with the two sg13g2_nand2_1:

| each grant | whole build | MUTEX2_1 over it |
|---|---|---|
| inv_1 (!o2), nor3_1 | 43.55 um2 | 0.500 |
| nand2b_1 (o1 + !o2), nor2_1 with G2 | 47.17 um2 | 0.462 |
| nor2_1 (o1, G2), and2_1 with o2 | 47.17 um2 | 0.462 |
| nor2b_1 (!o1 . o2), nor2b_1 with G2 | 50.80 um2 | 0.429 |
| inv_1 (!o1), inv_1 (!G2), and3_1 | 61.69 um2 | 0.353 |

benches/mutex_kit.py runs the grant bench's deck (benches/mutex_grants.sp) on MUTEX2_1 and
on the kit build, at typ_1p20V_25C and slow_1p08V_125C, and reads the waveforms with
benches/mutex_grants.py. It adds two single-request cases, R1 alone and R2 alone, in which
the grant delay is timed from the request pin at 50% of VDD to the grant at 50%, rising, with
each grant driving one sg13g2_inv_1. Every netlist is the one that `signoff extract` writes to
build/extracted, for MUTEX2_1 and the kit cells alike. The decks load the kit's cornerMOSlv.lib
section alone, which is all that these netlists use. The script prints every figure as
`name = value`, lists what breaks the mutex's promise as findings, and fails only when a run
cannot be read.

| figure | corner | MUTEX2_1 | kit build |
|---|---|---|---|
| area | | 21.77 um2 | 43.55 um2 |
| grant delay, R1 to G1 and R2 to G2 | typ_1p20V_25C | 159.3 ps, 153.5 ps | 171.7 ps, 171.7 ps |
| grant delay, R1 to G1 and R2 to G2 | slow_1p08V_125C | 256.9 ps, 247.4 ps | 274.1 ps, 274.1 ps |
| both_high_frac, all skews and hand-overs from a grant still rising | typ_1p20V_25C | 0.2885 (hand-over a) | 0.2150 (hand-over a) |
| both_high_frac, all skews and hand-overs from a grant still rising | slow_1p08V_125C | 0.1897 (hand-over a) | 0.1496 (hand-over a) |
| both_high_frac at zero skew | typ_1p20V_25C | 0.0186 | 0.0837 |
| both_high_frac at zero skew | slow_1p08V_125C | 0.0181 | 0.0967 |
| cases that end with one grant held | both | 15 of 15 | 15 of 15 |

Run: `signoff extract signoff/kocgen.toml sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_inv_1
sg13g2_nand2b_1 sg13g2_nor2_1 sg13g2_nor2b_1`, then `taskset -c 1 python3 benches/mutex_kit.py`,
2026-12-21 (70.6 s of CPU, findings = 0). The areas are the kit's and kocgen's LEF sizes, and
`python3 tools/area/kit.py views/lef/MUTEX2_1.lef` printed the same five totals that day.

The kit build fails no figure. No case brings both grants past half VDD, every case ends with
one grant held, the earlier request wins at 100 and 10 ps of skew, and each hand-over ends
with the waiting request's grant. The kit build costs twice the area and 7 to 12% more grant
delay. Its grants pull up from VDD rather than from the other NAND output, and they lift
further while the pair resolves. Its peak grows from 0.0246 of VDD at 1 ps of skew to 0.0837 at
zero skew (typ_1p20V_25C), where MUTEX2_1 stays at 0.0195 or less. It hands over with a lower
both_high_frac than MUTEX2_1 does from a grant still rising.

Note that MUTEX2_1 grants G2 at every skew of 1 ps or less, even when R1 leads, at both corners.
The kit build, whose netlist is symmetrical, grants the earlier request down to 0.001 ps. An
arbiter may grant either request at such skews, so this is no failure, but MUTEX2_1's
extracted layout leans to G2 by between 1 and 10 ps. The kit build's zero-skew case went to G2
at typ_1p20V_25C and to G1 at slow_1p08V_125C, which only the simulator's rounding decides.

Each kind of figure was compared at one point. The script reads hand-over a's peak and its
grants at the end again with ngspice's own `.meas` and stops when they differ. MUTEX2_1's
both_high_frac equals the sign-off run's in the MUTEX2_1 section. The grant delay R1 to G1 was
timed again by OpenSTA on the Liberty files, with a 30 ps edge into the driving sg13g2_inv_1
and R2 held low by case analysis (input files in build/mutex_kit/sta, not committed):

| netlist | corner | OpenSTA | ngspice |
|---|---|---|---|
| MUTEX2_1, kocgen's Liberty | typ_1p20V_25C | 165.5 ps | 159.3 ps |
| MUTEX2_1, kocgen's Liberty | slow_1p08V_125C | 263.9 ps | 256.9 ps |
| kit build, nand2_1 A fall and nor3_1 B rise | typ_1p20V_25C | 69.1 + 139.4 = 208.5 ps | 171.7 ps |
| kit build, nand2_1 A fall and nor3_1 B rise | slow_1p08V_125C | 106.5 + 214.5 = 321.0 ps | 274.1 ps |

kocgen's Liberty was characterised on the same extraction. The kit's Liberty reads 17 to 21%
slower than ngspice on the kit's extracted cells in this circuit, which is well inside the
factor of 2 that the comparison must catch.

## Area against the kit

Each cell against the smallest build of the same function that was found from
sg13g2_stdcell cells, by `python3 tools/area/kit.py views/lef/CELL.lef KIT_CELLS`, on
2026-12-21. kocgen's cells are the layouts of that day (`make library`), with the 0.70 um
keeper and ACP2_1's lone B.

| cell | kit build | kit area | kocgen area | ratio |
|---|---|---|---|---|
| C2_1 | nand2_1 (A, B), o21ai_1 (A, B, Y), nand2_1 of the two | 23.59 um2 | 12.70 um2 | 0.538 |
| C2R_1 | nand2_1 (A, B), o21ai_1 (A, B, Y), a21oi_1 of the two and R | 25.40 um2 | 19.96 um2 | 0.786 |
| ACP2_1 | o21ai_1 (B, Y, A), inv_1 | 14.52 um2 | 12.70 um2 | 0.875 |

For ACP2_1, nor2_1 with nor2b_1 (16.33 um2) and or2_1 with and2_1 (18.14 um2) were larger.
ACP2_1 took 14.52 um2 (a ratio of 1.000) while B needed a PMOS partner and A a second column.
C2R_1 took 18.14 um2 (0.714) with the 0.50 um keeper drawn before; the 0.70 um keeper costs it
a site ("The keeper stall bench", Keeper energy).

## Drive against the kit builds

Each C-element is timed against its kit build from "Area against the kit" on one bench. A kit
sg13g2_inv_1 drives each input, and the inputs of four sg13g2_inv_1 load Y. The drivers' own
inputs take 329.4 ps, the middle slew of the kit's grid, so each pin sees the edge of an
inv_1 rather than an ideal ramp. OpenSTA times every bench at both corners with the kit's
Liberty and build/lib/kocgen_CORNER.lib, and ngspice runs each bench once at typ_1p20V_25C
on the extracted netlists.

OpenSTA breaks a kit build's loop at an arc of its own choice and does not take
set_disable_timing there, so each kit build is timed as an open-loop copy. The feedback input
of its o21ai_1 is fed from an input port of its own: u_keep/B1 (port u_keep_B1) in the builds
of C2_1 and C2R_1, and u_keep/A2 (port u_keep_A2) in that of ACP2_1. The pin's capacitance is
put back on Y with set_load, so Y carries the load of the closed loop. The copies are
benches/drive/CELL_kit_open.v, written by `python3 benches/drive.py --netlists`. They are kept
beside the bench because they are its circuit and not the input of a test, and a run fails if
they differ from what the script makes.

Each arc is timed from every state that the cell holds. The other inputs and the opened pin
are held at that state by case analysis, and the arcs from every pin that does not move are
disabled, because OpenSTA takes a pin's slew as the largest over all arcs into it, held ones
included. A kocgen cell's inputs are held only where its Liberty has more than one arc from the
pin for that edge of Y, so that `when` picks the arc of the state. A delay runs from the input pin's
50% point to Y's, and the table gives the slowest over the states (the script prints the state
of each). The Y slew is the slowest of its edge.

The input capacitance is the sum of the Liberty `capacitance` of the pins on the input net.
Leakage is the mean over the states that the cell holds, each the sum of the `leakage_power`
of every gate whose `when` holds. The drivers and the loads count in neither.

The energy per cycle is the internal energy of the steps A rise, B rise, A fall and B fall (B
rise, A rise, B fall and A fall for ACP2_1), with R low, in which Y rises and falls once. It is
read from the Liberty tables in Python with char/libread.py, not from OpenSTA's power report.
Each step adds the following:

- Every gate whose output moves adds the internal_power table of that arc, from the group whose
  `when` holds, at the slew that OpenSTA gives its input pin and at the load on its output net.
- Every input pin that moves while its gate's output holds adds the pin's own table. kocgen's
  pins have one, and the kit's have none.
- Every rise of a net inside a kit build (n1, n2 and the opened pin on Y) adds C VDD^2. The
  kit's Liberty books this as switching power, and a kocgen cell holds such nets inside.

The load on Y and the drivers' energy are left out.

| cell | input | corner | Y rise delay, kocgen (ps) | kit (ps) | Y fall delay, kocgen (ps) | kit (ps) | C in, kocgen (fF) | kit (fF) |
|---|---|---|---|---|---|---|---|---|
| C2_1 | A | typ_1p20V_25C | 137.5 | 141.7 | 159.8 | 228.8 | 2.65 | 6.26 |
| C2_1 | A | slow_1p08V_125C | 210.8 | 211.6 | 238.5 | 345.6 | 2.57 | 5.86 |
| C2_1 | B | typ_1p20V_25C | 130.9 | 146.0 | 153.3 | 222.2 | 2.96 | 6.32 |
| C2_1 | B | slow_1p08V_125C | 202.8 | 219.2 | 231.8 | 333.2 | 2.86 | 5.92 |
| C2R_1 | A | typ_1p20V_25C | 179.0 | 212.5 | 179.5 | 239.4 | 3.07 | 6.26 |
| C2R_1 | A | slow_1p08V_125C | 278.1 | 318.5 | 269.5 | 362.8 | 2.99 | 5.86 |
| C2R_1 | B | typ_1p20V_25C | 170.4 | 217.2 | 170.1 | 232.9 | 2.81 | 6.32 |
| C2R_1 | B | slow_1p08V_125C | 267.7 | 326.5 | 258.6 | 350.5 | 2.71 | 5.92 |
| C2R_1 | R | typ_1p20V_25C | 202.3 | 146.0 | 154.2 | 83.5 | 3.59 | 2.88 |
| C2R_1 | R | slow_1p08V_125C | 321.0 | 212.3 | 240.6 | 122.5 | 3.46 | 2.72 |
| ACP2_1 | A | typ_1p20V_25C | 135.7 | 132.9 | 117.5 | 112.9 | 2.88 | 3.21 |
| ACP2_1 | A | slow_1p08V_125C | 207.8 | 201.5 | 178.3 | 170.6 | 2.78 | 3.03 |
| ACP2_1 | B | typ_1p20V_25C | 129.5 | 154.0 | never | never | 1.39 | 3.37 |
| ACP2_1 | B | slow_1p08V_125C | 200.7 | 235.3 | never | never | 1.34 | 3.13 |

| cell | corner | Y rise slew, kocgen (ps) | kit (ps) | Y fall slew, kocgen (ps) | kit (ps) | leakage, kocgen (pW) | kit (pW) | energy per cycle, kocgen (fJ) | kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| C2_1 | typ_1p20V_25C | 78.5 | 80.5 | 71.0 | 106.3 | 179.7 | 308.6 | 21.67 | 29.41 |
| C2_1 | slow_1p08V_125C | 114.7 | 115.5 | 106.3 | 161.2 | 761.3 | 1328.2 | 16.80 | 23.07 |
| C2R_1 | typ_1p20V_25C | 85.6 | 166.8 | 74.0 | 115.4 | 253.1 | 311.0 | 24.49 | 32.91 |
| C2R_1 | slow_1p08V_125C | 125.9 | 240.2 | 110.9 | 175.1 | 1210.9 | 1211.0 | 19.09 | 25.85 |
| ACP2_1 | typ_1p20V_25C | 79.4 | 80.0 | 61.4 | 57.8 | 174.8 | 192.3 | 21.22 | 16.45 |
| ACP2_1 | slow_1p08V_125C | 116.1 | 114.6 | 92.8 | 87.9 | 796.1 | 817.8 | 16.52 | 12.89 |

| bench | Y rise delay | Y fall delay | Y rise slew | Y fall slew | Y slews, capacitor for the loads | C of the pin whose rise moves Y | C of the pin whose rise holds Y | energy per cycle | leakage, inputs low |
|---|---|---|---|---|---|---|---|---|---|
| limit | 15% | 15% | 30% | 30% | none | 20% | none | 20% | 25% |
| C2_1 kocgen | +3.3% | +3.3% | -21.3% | -19.8% | +10.6%, +7.3% | -5.5% | +29.1% | +5.5% | -0.0% |
| C2_1 kit | +11.6% | +13.2% | -23.9% | -19.6% | +5.6%, +10.2% | +3.5% | +30.2% | -1.4% | +9.9% |
| C2R_1 kocgen | +3.2% | +2.8% | -20.6% | -19.9% | +9.0%, +6.7% | -7.9% | +24.8% | +5.8% | -0.0% |
| C2R_1 kit | +13.2% | +13.8% | -20.0% | -16.6% | +6.0%, +12.7% | +3.5% | +30.2% | +3.5% | +11.2% |
| ACP2_1 kocgen | +6.4% | +6.1% | -20.9% | -20.1% | +10.8%, +10.5% | -12.6% | +1.1% | -1.7% | +0.0% |
| ACP2_1 kit | +2.2% | +7.3% | -18.3% | -22.6% | +16.0%, +7.9% | -8.3% | +20.0% | -12.4% | +10.0% |

The ngspice check runs the cycle on the closed bench, with the build on a supply of its own.
The build comes from the netlists of `signoff extract` (build/extracted/CELL.spice, for the kit
cells too, which `make pytest` extracts first) and the inverters from the kit's netlist. Each driver's input is a straight ramp of
the same 20-80% slew, and an operating point with every input low gives the leakage.

The last table gives each bench's difference from ngspice, and the run prints both figures of
every point (build/drive/table.md holds them). The delays differ by +2.8% to +6.4% for
kocgen's cells and by +2.2% to +13.8% for the kit builds, so the kit's Liberty makes its builds
slower than ngspice finds them on the kit's own extracted cells. OpenSTA's Y slews differ by
-21.3% to -19.8% for kocgen's cells and by -23.9% to -16.6% for the kit builds. The four load
inverters draw more charge late in Y's edge than their Liberty capacitance gives, and with a
capacitor of that value in their place the slews differ by +6.7% to +10.8% and by
+5.6% to +16.0%. A pin's charge on a rise that holds Y depends on the other inputs (C2_1 A capacitance
differs by +29.1%), so only the pin whose rise moves Y is held to the limit. The energy per
cycle differs by -1.7% to +5.8% for kocgen's cells and by -12.4% to +3.5% for the kit
builds, whose Liberty gives no energy to an input that moves while its gate's output holds.

Run: `python3 benches/drive.py --doc`, 2026-12-21, 23 s of CPU.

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
