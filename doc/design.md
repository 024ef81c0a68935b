# kocgen: design

kocgen makes asynchronous standard cells for IHP SG13G2: Muller C-elements and a mutex,
drawn on the kit's 3.78 um rows so that they abut sg13g2_stdcell and route in an OpenROAD
block. You describe a cell once, in a cell file. The C++17 generator `kocgen` derives its
devices, places them with z3, wires them with z3 and writes the layout and its abstract. The
schematic and Verilog source of each cell, the ngspice characterisation, the block and
the sign-off command `signoff` stand around the generator. `make library` builds the generator
and draws every cell, and `make check` runs everything that judges the result.

## The flow of one cell

`kocgen cells/C2_1/C2_1.cell` takes a cell through the stages below, in memory. Each stage has
a folder of its own in src/.

| stage | what it does | source | file written |
|---|---|---|---|
| read | loads the template and the cell file, and refuses a bad name or size with its file and line | src/template, src/netlist | |
| derive | takes each pull-down network as written, derives each pull-up and adds the keeper | src/netlist | build/kocgen/NAME/devices.cdl |
| check | checks the pull-ups and the rows' graphs with Boost.Graph | src/graph | |
| place | orders the columns and flips the devices in z3 | src/place | build/kocgen/NAME/place.txt |
| draw and route | draws the rows, then places contacts, poly and Metal1 in z3, with retries | src/draw, src/route, src/flow | build/kocgen/NAME/route.txt |
| annotate | gives each diffusion region its letters and each device AS, AD, PS and PD | src/annotate, src/cdl | build/annotated/NAME.cdl |
| write | writes the layout and its abstract | src/gds, src/lef, src/flow | build/gds/NAME.gds, build/lef/NAME.lef |

With `--place-only`, kocgen stops after placement and annotates from the placement's model
sizes. After kocgen, `signoff extract` gives each cell's extracted netlist, char/ characterises
it at both corners, ORFS places and routes the block with the new views, and `signoff run`
judges the library as a whole.

### The template

template/sg13g2.tmpl holds every kit value the generator uses: layer numbers, row height and
site, rails and tap strips, the NWell and pSD edges, the DRC rule values, the Metal1 and Metal2
pitches, the track grid of the ORFS platform and the device range of sg13_lv_nmos and
sg13_lv_pmos. `make template` writes it from the kit with template/extract.py, which reads each
value from a kit or platform file and types none. The reader in kocgen refuses a missing or
unknown key, a value off the 0.005 um grid, a zero or negative rule value, a device range out
of order and any kit other than ihp-sg13g2. Wells are tied under the rails as in the kit's
cells, so every cell is tapless and can sit next to a kit cell on both sides.

### Cell file and derivation

A cell file gives the ports, the stages and the keeper ("The cell file"). Each stage names its
output, its pull-down network (`&` for series, `|` for parallel) and how its pull-up is made:

| `pun` | pull-up | used in |
|---|---|---|
| `dual` | series and parallel swapped, as in complementary CMOS | inverters, the mutex's NANDs and grants |
| `mirror` | the pull-down's shape in PMOS, conducting only when every input is low | C2_1's state stage |
| an expression | stated as written | the state stages of C2R_1 and ACP2_1 |

A pull-up runs from VDD unless `pun_source` names another stage's output, as in MUTEX2_1's
grants. The keeper is a weak inverter from one net to the state node. `[[device]]` lines and
fingered devices are not supported yet, so every width must fit a single finger of its row.

The names of a cell are compared with their case folded, and a name that clashes, names a rail
or looks like a derived internal net (`n1`, `p12`) is refused. After derivation, a device whose
drain and source are one net is refused by name. Boost.Graph then checks that every `dual` and
`mirror` pull-up conducts as its pull-down demands for every input vector, and that every net
has two terminals and a channel path to a rail.

### Placement

A column holds one NMOS and one PMOS of one gate net and one channel length, or a lone device
whose gate has no partner in the other network (ACP2_1's B). A lone device's GatPoly stops
short of the other row, whose diffusion passes the empty slot or breaks there, and the gaps under
such a region add up to its gap. z3 chooses the order of the columns and which way round each device of both rows is drawn. Two neighbours may
share a diffusion only where their facing terminals carry one net, and a shared region is
contacted where its net leaves the row or has more than two terminals in it. The width of each
boundary comes from the template's rule values. The objective is lexicographic: fewest
diffusion breaks, then fewest sites. A placement and its mirror count as one, and each row's
least number of breaks, from its diffusion multigraph in Boost.Graph, is asserted.

z3 is pinned (the z3-solver wheel in requirements.txt) and runs with fixed seeds and a resource
limit (rlimit, a count) that the cell file commits. The report in place.txt says "minimal", or
"not proved minimal" with the sites found and the lower bound. An rlimit reached with no
placement is an error naming the cell.

The brute-force enumerator in tools/bruteforce/ shares no code with src/place/. It tries every
column order and flip with its own width model, prunes exactly, and refuses a cell of more than
2.7e9 configurations, which 8 columns of any kind just fit. A test holds z3's placements to the
enumerator's minimum and to its own evaluation of the report, on the project's cells and the
routing set. See "Placement: z3, the graph bound and the brute-force referee".

### Annotation

Each region of each row gets a letter pair: `b` for a row end or each end of a break, `aa` for
a shared uncontacted region and `as` for a shared contacted one, whose contact counts once.
Each device takes the letters of its two sides, source first. From the letters and the drawn
geometry each device gets AS, AD, PS and PD. Each side of a shared region takes half of it, and
no value is ever 0, because the kit's models recompute all four from w and ng when AS is 0. The
annotated netlist is for simulation before layout, and LVS uses the cell's own CDL source, which is never derived from the layout. See
"Annotation: b / a / s and AS, AD, PS, PD".

### Routing

The rows are drawn first, at exactly the placement's gaps. The Metal1 tracks come by zone from
the drawn Activ edges: over each row at 0.365 um, in the band between the rows where a gate
contact fits at 0.48 um, and beside a rail where the diffusion leaves room. z3 then chooses the
diffusion contacts, the gate contacts and their pads, poly jogs between columns of one gate net,
the Metal1 edges of each net and the pins, and may widen gaps in 10 nm steps. A pin is a run of
its own wire at least 0.705 um long, which holds a Via1 on the platform's Metal2 tracks at every
offset the cell can be placed at.

Where a width gives no route, the next placement of equal breaks and sites is tried, up to
4 orders a width, and then the width grows by one site, up to 3 sites. Up to 4 further steps ask
for fewer Metal1 edges, each given a quarter of what the first route spent. The cell file's
`[route] rlimit` bounds the whole retry loop, and each try is given a quarter of it or what
remains ("Design review table", K3). After z3, each contacted region is filled with contacts, notches of
one net are bridged, and the drawing is checked once more against the rules before it reaches
the layout. See "Routing: z3 on tracks by zone".

### Writers and outputs

| output | content |
|---|---|
| GDS | kocgen's own stream writer, a single top cell that carries the cell's name, the kit's layer numbers from the template and a fixed timestamp, so the bytes repeat |
| LEF | CLASS CORE, SITE CoreSite, SYMMETRY X Y, VDD and VSS with SHAPE ABUTMENT, pins on Metal1 and every other Metal1 shape under OBS |
| annotated CDL | the derived devices as sg13_lv_nmos and sg13_lv_pmos with AS, AD, PS and PD |
| place.txt, route.txt | the placement with its proof status and letters, and every order, width and refusal the router tried |

The files of a cell are built in memory and staged apart. They are moved into build/ only once
the whole cell has succeeded, after its earlier files are cleared. A cell that fails therefore
leaves none of its outputs, not even those of an earlier run. One call takes each cell name
once.

## Views

| view | file | made by | judged by |
|---|---|---|---|
| layout | build/gds/NAME.gds | kocgen | signoff drc, lvs, pex, original, abutment |
| abstract | build/lef/NAME.lef, committed as views/lef/NAME.lef | kocgen | signoff lef, and rebuilt (the committed copy equal to the built one) |
| schematic | cells/NAME/NAME.cdl | a source file of the cell, never derived from the layout | the LVS reference |
| annotated netlist | build/annotated/NAME.cdl | kocgen | the comparison with extraction ("Annotation: b / a / s and AS, AD, PS, PD") |
| Verilog | cells/NAME/NAME.v, a UDP with specify delays | a source file of the cell, its delays filled by `make specify` from the typical Liberty | signoff logic, and iverilog in the block |
| Liberty | build/lib/kocgen_CORNER.lib, committed as views/lib/kocgen_CORNER.lib | `make lib` | signoff liberty, arcs, and rebuilt (within 1%) |
| datasheet | cells/NAME/NAME.md | `make datasheets` | `make datasheets-check` against the committed copy |

The Verilog models decide state and arbitration on undelayed internal nets, and only their
ports carry the specify delays ("The block", Function with delays).

## The cells

| cell | function | built |
|---|---|---|
| C2_1 | two-input C-element with a weak long-channel keeper | yes |
| C2R_1 | C2_1 with reset, R high forces Y low | yes |
| ACP2_1 | asymmetric C-element, A common and B plus | yes |
| MUTEX2_1 | two-way mutex with NOR-gated grants | yes |
| C2_2, C2_4, C3_1, C2S_1, HSLC_1, CINV2_1 | drive variants, three inputs, set, latch controller, inverted output | not yet |

A cell joins `[library] cells` in signoff/kocgen.toml and the block in the change that builds
it. Until then it stands in the pending list. The functions, truth tables and the rules each
cell must keep are in "The cells: function and rules".

## Benches

| bench | cells and corners | figure | limit |
|---|---|---|---|
| keeper stall (benches/keeper_stall.py) | C2_1, C2R_1, ACP2_1, both corners | stall width over drawn width, the weaker keeper side | at least 2.0 |
| grants (benches/mutex_grants.sp, mutex_zero.sp) | MUTEX2_1, both corners, and 20 mismatch samples at zero skew | largest min(G1, G2) as a share of VDD | at most 0.5, one grant held at the end |
| stage latency (benches/stage_latency.py) | C2R_1 as placed in the block | OpenSTA's delay against ngspice | within 10% |
| area (tools/area/kit.py) | C2_1, C2R_1, ACP2_1 | area against the smallest sg13g2_stdcell build | reported |
| MUTEX2_1's kit build (benches/mutex_kit.py) | MUTEX2_1 and its sg13g2_stdcell build, both corners | area, grant delay, both_high_frac | reported |
| drive (benches/drive.py) | C2_1, C2R_1, ACP2_1 and their sg13g2_stdcell builds, both corners | delay, slew, input capacitance, leakage, energy per cycle, in OpenSTA, one point against ngspice | reported |

The limits of the keeper and grant benches are the specification's. The keeper bench is
described in "The keeper stall bench", the grant bench, the area table, MUTEX2_1's kit build
and the drive table in "The cells: function and rules", and the two schematic cases behind rules M1 and C1 in "Second review: two
cases on unbuilt cells".

## Characterisation

The Liberty of each corner (typ_1p20V_25C and slow_1p08V_125C) comes from ngspice runs on the
netlists that `signoff extract` gives for the drawn layouts. Every table point drives its pin
from a kit inverter, with a capacitor on its net that makes the index slew, on the kit's 7 x 7
grid with a transient step of at most 10 ps. Each cell's arcs come from sequences of input
steps, and the state is held in a Liberty `statetable`. C2R_1's recovery and removal values
are the safer of two searches, one on the declared edge (`[models] waveform`, the inverter's
edge recorded once) and one with kit inverters driving. The kit-driver study (`make
kit-driver`) simulates every table point again in decks of its own and holds it to 5% or 2 ps.
See "Characterisation".

## The block

arbiter_pipeline uses every built cell as a user would. Two four-phase clients share one
pipeline of four C2R_1 stages through MUTEX2_1, C2_1 cells return their acknowledges, an ACP2_1
sink ends the pipeline, and kit gates and latches sit between them. `make block` places and
routes it with ORFS on the stock ihp-sg13g2 platform, and signoff's `routed` check runs DRC and
LVS on the result. Its gate-level netlist runs in iverilog with the cells' specify delays, and
it is timed at both corners on a netlist whose handshake loops are opened at named pins. Its
density stays under the kit's minimum after ORFS fill, an open gap on signoff/pending. See
"The block".

## Sign-off and the pending list

`signoff run signoff/kocgen.toml` judges DRC, LVS, extraction, LEF, originality, abutment, the
routed block, logic, Liberty, arcs, the specification's rows, the rebuilt views and the planted
faults. Its last line is the verdict. Only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN`
means that every failure stands in signoff/pending with its reason.

signoff/kocgen.limits.toml is an equal copy of the locked specification, and signoff/kocgen.toml
includes it and adds the project's files, benches and faults. Only built cells are listed,
because `routed` needs a block that uses every listed cell and `abutment` judges every pair.
signoff/routing.toml judges the routing set (tests/cases/routing) by drc and lvs alone.

Each planted fault is a patch in tests/faults/ that signoff applies to a copy:

| fault | change | must fail |
|---|---|---|
| acp2_swapped_inputs | ACP2_1's plus and common inputs swapped in cell file and schematic | logic |
| dropped_share_constraint | the placer lets two nets share a diffusion (MUTEX2_1, and merge_bait in the routing set) | lvs |
| keeper_equal_strength | C2_1's keeper as strong as its pull-down path | logic, and the keeper margin row |
| keeper_past_stall | C2_1's keeper NMOS 1.5 times its stall width | logic |
| mutex_delayed_arbitration | MUTEX2_1's model arbitrating through its delayed ports | the model's testbench |

signoff/pending holds every signoff item that fails now, every listed miss of the project's
own tests, and every cell, fault, bench and step not built yet or over its budget line.
Rows under `kocgen:` and `routing:` are signoff's items, and rows under `todo:` use the
project's own keys (`todo:cell:C2_2`, `todo:budget:generation`). `make pending` prints the list,
CI prints it at the end, and no release is made while it holds a row.

## The CI budget

.ci/run installs every dependency, calls `make check` and prints the pending list. The
project's budget holds CI to 60 minutes on 2 cores (`taskset -c 0,1`), split into a line for
each part: install and build, generation, the routing set, characterisation, the tests,
`signoff run` and the block. In the run ci-2core, which did not yet build the block, the whole
CI took 4,093 s, over the 60 minutes, so the total and each part over its line stand in the
pending list. The lines, the measured figures and the part that gives way are in "The CI budget
on 2 cores".

## Documents

| title | file |
|---|---|
| The cell file | doc/cellfile.md |
| Placement: z3, the graph bound and the brute-force referee | doc/placement.md |
| Annotation: b / a / s and AS, AD, PS, PD | doc/annotation.md |
| Routing: z3 on tracks by zone | doc/routing.md |
| The cells: function and rules | doc/cells.md |
| The keeper stall bench | doc/keeper.md |
| Characterisation | doc/characterisation.md |
| The block | doc/block.md |
| The CI budget on 2 cores | doc/budget.md |
| Design review table | doc/design_review.rst |
| Second review: two cases on unbuilt cells | doc/studies/second-review-cases.md |
