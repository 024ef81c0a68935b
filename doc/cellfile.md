# The cell file

A cell file (cells/NAME/NAME.cell) says what the cell is: its ports, its stages with their
pull-down networks and sizes, and its keeper. kocgen derives the pull-up and every device
from it ("kocgen: design", Cell file and derivation). The file is TOML, and every refusal names the file,
the line and the cause. C2_1's file is the example to start from:

    cell  = "C2_1"
    ports = ["A", "B", "Y"]
    probes = ["x"]

    [[stage]]                   # the state node
    out = "x"
    pdn = "A & B"
    pun = "mirror"
    wn = 0.74
    wp = 1.12

    [[stage]]                   # output inverter
    out = "Y"
    pdn = "x"
    pun = "dual"
    wn = 0.74
    wp = 1.12

    [keeper]                    # weak feedback inverter Y -> x, long channel
    node = "x"
    from = "Y"
    wn = 0.15
    wp = 0.15
    l = 0.70

    [place]
    rlimit = 200000

    [route]
    rlimit = 64000000

## Keys

| key | value | needed |
|---|---|---|
| `cell` | the cell's name, which names every output file (build/gds/NAME.gds, build/lef/NAME.lef) | always |
| `ports` | the signal ports, in order; VDD and VSS are implied | always |
| `[[stage]]` | one table for each stage, in order (below) | at least one |
| `[keeper]` | a weak inverter that holds a state node (below) | no |
| `[place]` | `rlimit`, z3's resource limit for placement | to draw the cell, or to place it alone |
| `[route]` | `rlimit`, z3's resource limit for the whole routing retry loop | to draw the cell |
| `probes` | internal nets that benches probe; each gets a text label in the layout | no |

A port that a stage drives is an output, and every other port is an input. Any other key is
refused, and so is a `[[device]]` table, which this release of kocgen does not read.

## Stages

Each `[[stage]]` drives one net through a pull-down network of NMOS to VSS and a pull-up
network of PMOS:

| key | value | default |
|---|---|---|
| `out` | the net the stage drives: an output port or an internal net; one stage for each net | needed |
| `pdn` | the pull-down network, an expression (below) | needed |
| `pun` | the pull-up network: `"dual"`, `"mirror"` or an expression | needed |
| `pun_source` | the far end of the pull-up: `"VDD"` or another stage's output | `"VDD"` |
| `wn` | width of every NMOS of the stage, in um | needed |
| `wp` | width of every PMOS of the stage, in um | needed |
| `l` | channel length of every device of the stage, in um | the least length, 0.13 um |
| `feedback` | the nets of later stages (or the stage's own output) that the stage reads on purpose | none |

A stage reads ports and the outputs of earlier stages. A stage that reads a later stage's output,
or its own, is refused as a cycle unless that net is listed under its `feedback`, and every name
under `feedback` must be a stage's output. The mutex lists o2 under o1's stage and G2 under G1's,
because each pair is cross-coupled. No gate may be tied to VDD or VSS. Every input port must
drive a gate of some stage or the keeper, and every internal stage output must be read by a gate
or the keeper, so that no net floats.

## Expressions

An expression names the gates of a network and how their devices connect:

| form | meaning |
|---|---|
| `A` | one device whose gate is the net A |
| `A & B` | A and B in series; the first name sits at the stage output, the last at the rail |
| `A \| B` | A and B in parallel |
| `( ... )` | grouping |

`&` binds tighter than `|`, so `A & B | C` is `(A & B) | C`. A name is a letter or an underscore
followed by letters, digits and underscores, and must be a port or a stage output. White space is
ignored, and any other character is refused with its column. Nested chains of one kind are one
chain, so `A & (B & C)` is a stack of three. Each appearance of a name is a device of its own,
so `A & B & A` has two A devices in series. A branch repeated in parallel, such as
`A | A` or `(A & B) | (A & B)`, is refused with the line of `pdn` (or `pun` for a written pull-up),
because it puts two devices of one gate across the same two nets. So is a `dual` pull-up that
would hold one, as the dual of `(A & A) | B` does. To give an input more drive, widen the
stage's `wn` or `wp`, up to the row's limit.

kocgen places the devices in columns. Within a stage, the NMOS and the PMOS of one gate share a
column, in the order the names appear in each network. A device with no partner of its gate in
the other network (ACP2_1's B, which has an NMOS only) takes a column of its own. Its GatPoly
stops Gat.d short of the other row's Activ, and the other row's diffusion passes the empty slot
or breaks there, as the placer chooses. A `dual` or `mirror` pull-up pairs every device.

## Pull-ups

| `pun` | pull-up | used for |
|---|---|---|
| `"dual"` | the pull-down with `&` and `\|` swapped | static gates: inverters, NAND, NOR and their AOI forms |
| `"mirror"` | the pull-down's own shape, series staying series | a C-element's state node (C2_1's x), which pulls up only when every input is low |
| an expression | as written | a pull-up of neither form, such as C2R_1's `(A & B) \| Rb` and ACP2_1's `A` |

Every `dual` and `mirror` pull-up is checked against its pull-down for every input vector.

A stage's pull-up runs from VDD unless its `pun_source` names another stage's output. The
mutex's grants take it: G1's pull-up runs from o2, so G1 can rise only while o2 is high. The
source must be an earlier stage, or a later one listed under the stage's `feedback`. A mirror
pull-up always runs from VDD.

## Keeper

`[keeper]` draws a weak inverter from the net `from` to the state node `node`, as an NMOS to
VSS and a PMOS to VDD in a column of their own. Every key is needed:

| key | value |
|---|---|
| `node` | the state node it holds, a stage's output |
| `from` | the inverter's input, a stage's output or a port (the cell's output for a C-element) |
| `wn`, `wp` | the widths of its NMOS and PMOS, in um |
| `l` | the channel length of both, in um |

The three C-elements draw it at 0.15 um wide and 0.70 um long, and the keeper stall bench holds
each drawn keeper to at most half the width that stalls the cell ("The keeper stall bench").

## Probes

`probes` lists internal nets that the benches reach by name. Each probe gets a Metal1 text label
on the first contact of its net, so that the extracted netlist keeps the name. A probe must be a
stage output that is not a port, such as C2_1's x or the mutex's o1 and o2. A net inside a series
stack (n1, p1) is refused, because it has a contact only where the placement breaks the diffusion
there.

## z3 resource limits

Placement and routing run in z3, each under a resource limit, a count of z3's own steps rather
than a time. `[place] rlimit` bounds the placement and every reordering tried after it.
`[route] rlimit` bounds the whole routing retry loop, up to 16 tries of an order at a width.
Each try is given a quarter of it, or what the tries before it have left, and no try starts once
the count is spent. Within a try, the first step looks for any route, and up to four more each
ask for fewer Metal1 grid edges, each given a quarter of what the first step used, or what
remains of the try's quarter ("Routing: z3 on tracks by zone"). `[place] rlimit` must be a whole
number from 1 to 4,294,967,295, the most that z3 takes, and `[route] rlimit` from 1 to four
times that, so that a try's quarter fits. Each table holds `rlimit` alone.

kocgen reads a cell file without either table, but it will not place a cell without `[place]
rlimit` or route it without `[route] rlimit`. `kocgen --place-only` needs only the first.

To choose the limits for a new cell:

1. Give both generous values (ten times those of the nearest existing cell, for example).
2. Run `kocgen --place-only` on the cell and read `rlimit_used` in build/kocgen/NAME/place.txt.
3. Run `kocgen` on the cell and read the `rlimit used` of every step in build/kocgen/NAME/route.txt.
4. Keep about five times the count used for `[place]`. For `[route]`, keep four times a try's
   limit, where the try's limit is about five times the largest step. Write the used count in a
   comment beside the value.

The committed cells keep these margins, from their files' comments:

| cell | `[place]` used | `[place] rlimit` | `[route]` used, largest step | `[route] rlimit` |
|---|---|---|---|---|
| C2_1 | 42,168 | 200,000 | 3,070,035 | 64,000,000 |
| C2R_1 | 991,371 | 5,200,000 | 14,201,033 | 284,000,000 |
| ACP2_1 | 272,198 | 1,230,000 | 3,532,882 | 70,000,000 |
| MUTEX2_1 | 5,400,181 | 27,000,000 | 201,706,247 | 4,040,000,000 |

A placement that stops at its limit with a valid order is kept, and place.txt reports it as not
proved minimal. One that stops with no order fails the cell. A try whose first routing step
stops at its limit, or whose width z3 proves unroutable, gives way to the next order or width.
An improvement step that stops keeps the best route so far.

## Names

SPICE and LVS fold case, so kocgen compares every name of a cell with its case folded. The cell
name is at most 200 characters, because it names the output files. A cell file is refused, with
its file and line, when:

- two of its names are equal once case is folded (ports `A` and `a`, or a port `Y` and a
  stage output `y`);
- a port or stage output is a rail's name in any case (`vdd`, `Vss`), since VDD and VSS are
  implied;
- a port or stage output has the form of a derived internal net: `n` or `p` followed by
  digits only, in any case (`n1`, `P12`). kocgen names the nets inside series stacks so, and a
  state node called `n1` would give a device whose drain is its own source. A name that only
  starts like one, such as `n1x`, is accepted.

After derivation, any device whose drain and source are one net is refused by name.

## Sizes

Each width and length is in um, on the 0.005 um grid. A size that is not a number (`nan`) or
is infinite (`inf`) is refused with its line. The bounds come from the template, which reads
them from the kit:

| size | least | most |
|---|---|---|
| NMOS width (`wn`, keeper `wn`) | Act.a, 0.15 um | 0.96 um, the widest single finger the NMOS row holds |
| PMOS width (`wp`, keeper `wp`) | Act.a, 0.15 um | 1.24 um, the widest single finger the PMOS row holds |
| channel length (`l`, keeper `l`) | Gat.a, 0.13 um | 10 um, the range of sg13_lv_nmos and sg13_lv_pmos |

The NMOS row runs from 0.48 um (pSD.j from the VSS tap's pSD) to 1.44 um (NW.d from NWell),
and the PMOS row from 2.06 um (NW.c inside NWell) to 3.30 um (pSD.i inside pSD). The kit's
device range (10 um for both widths) is looser than the rows, so the rows bound the width.
A size that is not a finite number, or is past any bound or off the grid, is refused before
anything is placed or drawn. Up to these bounds the rows still leave a gate-contact track in
the band, whatever the other row holds ("Routing: z3 on tracks by zone").
