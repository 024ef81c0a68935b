# Adding a cell

A cell of the library is a folder cells/NAME/ and one line in `[library] cells` of
signoff/kocgen.toml. That list is the only one: the Makefile, the characterisation, the datasheet
writer, the block's config.mk and its timing and simulation scripts all read it, and signoff
judges every cell on it. NAME is the folder's name, the stem of its files and the `cell` key of
its cell file, and all three must be equal.

## The folder

You write every file of the folder except the datasheet:

| file | holds |
|---|---|
| NAME.cell | what the cell is: ports, stages, sizes, keeper and z3's limits ("The cell file") |
| NAME.cdl | the hand-written schematic, the LVS reference |
| NAME.v | the hand-written Verilog model, with one specify path for each timing arc |
| char.py | the characterisation entry |
| datasheet.toml | the datasheet's texts |
| NAME.md | the datasheet, written by `make datasheets` |

### The cell file

Start from the nearest existing cell file. Give `[place] rlimit` and `[route] rlimit` generous
values first, draw the cell once with

    build/cmake/kocgen --template template/sg13g2.tmpl --out build cells/NAME/NAME.cell

and then set both limits from the counts in build/kocgen/NAME/place.txt and route.txt ("The cell
file", z3 resource limits).

### The schematic

NAME.cdl is written from the circuit, never from the layout, because LVS compares the layout
with it. It holds one `.SUBCKT NAME` with the ports in the cell file's order followed by VDD and
VSS, a `*.PININFO` line, and the kit's sg13_lv_nmos and sg13_lv_pmos devices with the cell
file's widths and lengths. C2_1.cdl is the pattern.

### The Verilog model

NAME.v holds the module, a UDP for its state, and a specify block with one plain path
(`(A => Y) = (0, 0);`) for each arc of the characterisation entry. Write the delays as zero;
`make specify` fills them from the typical Liberty. A test holds the specify paths equal to the
entry's arcs.

### The characterisation entry

char.py defines the cell with the dataclasses of char/cells.py, under the cell's own name:

    from char.cells import Cell, Step, arc

    NAME = Cell(
        name="NAME", inputs=[...], outputs=[...],
        ...
    )

| field | holds |
|---|---|
| `inputs`, `outputs` | the pins, in the cell file's order |
| `statetable` | (inputs, internal nodes, rows) as the Liberty's statetable writes them |
| `functions` | the internal node of each output |
| `experiments` | for each input, the sequences it is driven through: a start vector and steps |
| `leakage` | each Liberty condition with the input paths that reach it from all zeros |
| `constraints` | (constrained pin, related pin, the pin held high) of each recovery and removal check |
| `settle_per_farad` | how long a step waits past its edge, per farad of load; 1.2e4 s/F unless the outputs settle slowly |
| `inner` | each state node and the output it inverts |
| `reason` | why the sequences are what they are, where it is not plain |

A `Step(pin, value, arcs)` drives one pin. `arc("Y", "rise", "B")` names the output edge the
step causes and the Liberty condition of the other inputs under which it is taken, and a step
with `hidden=True` drives the pin while the outputs hold, which gives the pin's own energy. The
first step of each edge of a pin that moves an output is where the net capacitance of its kit
inverter is set to each index slew, for the tables and for recovery and removal.

tests/python/test_char_cells.py checks every entry against its own statetable: each arc must be
an output edge under its condition, every output edge of a driven step must be measured, each
input must be driven both ways with the outputs held, and each leakage path must end in its
condition.

### The datasheet's texts

datasheet.toml holds what the writer cannot read from the Liberty, the LEF or signoff:

| key | holds |
|---|---|
| `about` | the sentence under the title, saying what the cell does |
| `power_up` | what to drive so that the outputs are known after power-up |
| `figures` | the specification rows shown on the page (keeper_margin_NAME, for example) |
| `kit` | the sg13g2_stdcell cells of a build of the same function, for the area ratio; left out where the kit has none |

Each row under `figures` must be of a kind the writer already describes (keeper_margin,
mutex_grants or mutex_zero_skew). A row of a new kind needs its sentence in the writer's
FIGURES table first.

## The list and the block

Add NAME to `[library] cells` in signoff/kocgen.toml. The list must stay a literal TOML list of
names, each once, because signoff reads it too.

Add an instance of the cell to block/arbiter_pipeline.v in the same change. signoff's `routed`
check needs a block that uses every listed cell, and tests/python/test_cell_list.py fails while
a listed cell is missing from the block or a folder under cells/ is missing from the list. If
the instance closes a handshake loop, name the pin at which timing opens it in block/loops.txt
("The block").

A cell with a keeper gets a keeper stall bench in signoff/kocgen.toml, as C2_1 has
(`[[bench]] keeper_NAME`). The specification's rows for the cell are kept in the locked
signoff/kocgen.limits.toml, which you do not edit.

## What to run

Run the steps in this order from the repository's top folder:

1. `make library` draws every cell. Copy build/lef/NAME.lef into views/lef/, because signoff
   holds the committed abstracts equal to the rebuilt ones and the block reads them.
2. `make lib` extracts and characterises every cell at both corners. Copy both Liberty files
   from build/lib into views/lib.
3. `make specify` fills NAME.v's specify delays.
4. `make kit-driver` adds the cell's rows to char/kit_driver.csv, which the datasheet needs.
5. `make block` places and routes the block with the new instance, and `make block-check`
   simulates and times it.
6. `make signoff` runs `signoff run signoff/kocgen.toml`, and `make datasheets` then writes
   cells/NAME/NAME.md from it.
7. `make check` runs everything again as CI does, and compares the datasheets with the
   committed ones.

Commit the folder, the list line, the block instance, views/, char/kit_driver.csv and the
datasheet together.

## Pending rows

signoff/pending holds every row that is not met or not built yet, each as a key and a reason of
three words or more, and no release is made while it holds a row. When the cell is built,
delete its `todo:cell:NAME` row. A signoff item of the new cell that still fails gets a row
under its signoff key, NAME:CHECK:ITEM (`kocgen:spec:keeper_margin_NAME`, for example), with
the reason. signoff wants a row under which nothing fails removed, so delete it once the item
passes.
