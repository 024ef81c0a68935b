# The cell file

A cell file (cells/NAME/NAME.cell) says what the cell is: its ports, its stages with their
pull-down networks and sizes, and its keeper. kocgen derives the pull-up and every device
from it ("kocgen: architecture", Section 5). C2_1's file is the example to start from.

## Names

SPICE and LVS fold case, so kocgen compares every name of a cell with its case folded. A
cell file is refused, with its file and line, when:

- two of its names are equal once case is folded (ports `A` and `a`, or a port `Y` and a
  stage output `y`);
- a port or stage output is a rail's name in any case (`vdd`, `Vss`), since VDD and VSS are
  implied;
- a port or stage output has the form of a derived internal net: `n` or `p` followed by
  digits only, in any case (`n1`, `P12`). kocgen names the nets inside series stacks so, and a
  state node called `n1` would give a device whose drain is its own source. A name that only
  starts like one, such as `n1x`, is accepted.

After derivation, any device whose drain and source are one net is refused by name, and
every `dual` and `mirror` pull-up is checked against its pull-down for every input vector.

## Pull-ups sourced from a net

A stage's pull-up runs from VDD unless its `pun_source` names another stage's output. The
mutex's grants take it: G1's pull-up runs from o2, so G1 can rise only while o2 is high. A
mirror pull-up always runs from VDD.

## Sizes

Each width and length is in um, on the 0.005 um grid. The bounds come from the template,
which reads them from the kit:

| size | least | most |
|---|---|---|
| NMOS width (`wn`, keeper `wn`) | Act.a, 0.15 um | 0.96 um, the widest single finger the NMOS row holds |
| PMOS width (`wp`, keeper `wp`) | Act.a, 0.15 um | 1.24 um, the widest single finger the PMOS row holds |
| channel length (`l`, keeper `l`) | Gat.a, 0.13 um | 10 um, the range of sg13_lv_nmos and sg13_lv_pmos |

The NMOS row runs from 0.48 um (pSD.j from the VSS tap's pSD) to 1.44 um (NW.d from NWell),
and the PMOS row from 2.06 um (NW.c inside NWell) to 3.30 um (pSD.i inside pSD). The kit's
device range (10 um for both widths) is looser than the rows, so the rows bound the width.
A cell file past any bound is refused before anything is placed or drawn. Up to these bounds
the rows still leave a gate-contact track in the band, whatever the other row holds
("Routing: z3 on tracks by zone").
