# kocgen

kocgen makes asynchronous standard cells for IHP SG13G2: Muller C-elements, mutexes and
handshake controllers, drawn on the kit's 3.78 um rows so that they abut sg13g2_stdcell and
route in an OpenROAD block. It is a C++17 generator: it reads a cell file (the pull-down
networks, sizes and keeper), derives the pull-up and the devices, places both rows, wires
them on Metal1 and writes GDS and LEF. Around it stand the hand-written schematic and
Verilog of each cell, and the sign-off command `signoff`, which judges all of it.

The design is "kocgen: design" (doc/design.md), and its review is the "Design review table"
(doc/design_review.rst).

## Set-up

kocgen runs on a machine of the project's kind: the kit under $PDK_ROOT, ORFS under $FLOW_HOME
and the EDA tools of the table below on PATH. Install the apt packages first, as .ci/run does:

    apt-get update -qq
    apt-get install -y -qq --no-install-recommends cmake g++ make pkg-config rsync patch libboost-graph-dev libtomlplusplus-dev libgtest-dev python3-venv

Two commands then build and test everything:

1. `make library` makes the venv build/venv over $PYTHON_EXE and installs z3-solver and
   pytest into it from requirements.txt, so pip needs the network the first time. It then
   builds the generator with CMake into build/cmake, with kocgen at build/cmake/kocgen and the
   brute-force enumerator at build/cmake/tools/bruteforce/bruteforce, and draws every cell of
   the library into build/ (build/gds/NAME.gds, build/lef/NAME.lef, build/annotated/NAME.cdl
   with AS, AD, PS, PD, build/kocgen/NAME/place.txt and route.txt).
2. `make check` runs the tests: it characterises the cells, places and routes the block
   (`make block`), then runs the unit tests (ctest and GoogleTest), the Python tests (pytest,
   with KLayout's Python), `signoff run signoff/kocgen.toml`, whole, the comparison of the
   datasheets with the committed ones, and the routing set's
   `signoff run signoff/routing.toml --only drc,lvs,faults`.

`.ci/run` installs every dependency and calls `make check`, then prints signoff/pending.

JOBS is the number of jobs that make, CMake and ctest run at once: the generator's build, the
cells, the characterisation jobs, the routing set and the unit tests. It is the number of cores
(`nproc`) unless you set it, as in `make library JOBS=2`.

The steps took these times on 2 cores in the timed runs of "The CI budget on 2 cores":

| step | time | run |
|---|---|---|
| apt, venv, generator and tests' build (`make generator`, part of `make library`) | 74 s | ci-2core-kit |
| every cell (`make cells`, the rest of `make library`) | 450 s | ci-2core-kit |
| `make lib` | 2,126 s | ci-2core-kit |
| `make block` | 36 s | block-2core |
| `.ci/run`, which runs `make check` | 4,402 s | ci-2core-kit, with another CI run on the other cores for its first 41 minutes |

## Sign-off

The project needs the sign-off command `signoff` (it is on the machine; the project does not
ship it). `signoff run signoff/kocgen.toml` judges DRC, LVS, extraction, LEF, originality,
abutment, the routed block, logic, Liberty, arcs, the specification's rows, rebuilt views and
planted faults. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending, with its reason.

signoff/kocgen.limits.toml is an equal copy of the locked specification; signoff/kocgen.toml
is the implementation's part and includes it. signoff/routing.toml judges the routing set, the
compound gates of tests/cases/routing that try the router, by drc and lvs alone.

## Dependencies

| need | what | from |
|---|---|---|
| build | cmake, g++ (C++17, -O2, never -march=native), make, pkg-config | apt |
| graphs | Boost.Graph (libboost-graph-dev) | apt |
| cell and template files | toml++ (libtomlplusplus-dev) | apt |
| unit tests | GoogleTest (libgtest-dev) through ctest | apt |
| planted-bug patches in tests | patch | apt |
| Python tests | pytest, pinned in requirements.txt | pip, into build/venv |
| SMT solver | z3-solver, pinned in requirements.txt (C++ headers and library of the wheel) | pip, into build/venv |
| layout reading | KLayout's Python module ($PYTHON_EXE) | machine |
| simulation | ngspice with the kit's models | machine |
| kit | IHP SG13G2 under $PDK_ROOT | machine |
| place and route | OpenROAD flow scripts, ihp-sg13g2 platform, under $FLOW_HOME | machine |
| static timing | OpenSTA (`sta`) | machine |
| gate-level simulation | Icarus Verilog (`iverilog`, `vvp`) | machine |
| sign-off | `signoff` | machine |

A missing tool makes `.ci/run` fail with its name.

## Layout of the repository

| path | holds |
|---|---|
| src/ | the generator, one folder a stage (draw/ draws a placement, route/ routes it in z3, flow/ runs the retries and writes a cell's outputs); main.cpp is the command `kocgen` |
| cells/NAME/ | NAME.cell (what the cell is), NAME.cdl (hand-written schematic, the LVS reference), NAME.v (hand-written Verilog, its specify delays filled by `make specify`), char.py (the characterisation entry), datasheet.toml (the datasheet's texts), NAME.md (the datasheet, generated); the library's cells are `[library] cells` of signoff/kocgen.toml |
| template/ | extract.py (KLayout Python, reads the kit) and its output sg13g2.tmpl, generated |
| views/lef/ | committed LEF abstracts, written by kocgen; signoff's `rebuilt` holds them equal to the rebuilt ones |
| views/lib/ | committed Liberty of each corner, written by `make lib`; signoff's `rebuilt` holds them within 1% of the rebuilt ones |
| char/ | characterisation: ngspice decks on the extracted netlists, the Liberty writer, the specify filler and the kit-inverter study with its committed output kit_driver.csv ("Characterisation") |
| tools/datasheet/ | the datasheet writer; its output is cells/NAME/NAME.md |
| signoff/ | kocgen.toml, kocgen.limits.toml (locked copy), pending |
| tools/bruteforce/ | the brute-force placement enumerator, written apart from src/place/ |
| tools/compare/, tools/routing/, tools/area/ | the annotation's comparisons with extraction; the routing table; area against a kit build |
| tests/ | unit/ (GoogleTest), python/ (pytest), cases/ (inputs the project wrote: routing/ the routing set, refused/ cell files that kocgen must refuse, bruteforce/ the enumerator's timing netlists), faults/ (planted-bug patches) |
| benches/ | the project's ngspice benches and studies |
| block/ | the ORFS block arbiter_pipeline (Verilog, config.mk, SDC), its loop opener, timing script, gate-level simulation runner and density reader ("The block") |
| doc/ | the design (design.md), the review table (design_review.rst), the cell file, adding a cell, cell descriptions, how each stage works, the block, the CI budget, studies |

## Commands

    kocgen [--template template/sg13g2.tmpl] [--out build] [--place-only] cells/C2_1/C2_1.cell ...
    make routing      # draw the routing set into build/routing
    make block        # place and route the block with ORFS into build/block
    make block-check  # the block's gate-level simulation, timing at both corners and density
    make lib          # characterise every cell at both corners into build/lib
    make specify      # fill the Verilog models' specify delays from the typical Liberty
    make kit-driver   # every table point again in decks of its own, kit inverter driving (char/kit_driver.csv)
    make datasheets   # write cells/NAME/NAME.md from the Liberty and the last signoff run
    make template     # write template/sg13g2.tmpl again from the kit
    make pending      # print the open items

A cell's outputs are written together once the whole cell has succeeded. A cell that fails
in placement or routing leaves none of its outputs in the output folder, not even those of an
earlier run. A refused input (a cell file, the template, the output folder or an option) is
refused before anything is placed and leaves the earlier outputs as they were, and so does
Ctrl-C or SIGTERM, which stops kocgen at once with exit code 130 or 143. Several kocgen runs
may write into one output folder at once: they take turns on the lock file OUT/.kocgen.lock,
which stays in the folder. One call takes each cell name once. Every key of the cell file, its names and its size bounds are in
"The cell file", and the steps to add a cell to the library are in "Adding a cell".

## What is built

The four central cells, C2_1 (two-input C-element, weak keeper), C2R_1 (the same with reset),
ACP2_1 (asymmetric C-element) and MUTEX2_1 (mutex with NOR-gated grants), from their cell files
to DRC, LVS, extraction, LEF, originality, abutment and the logic check at both corners, with
MUTEX2_1's grant bench and the keeper stall bench of the three C-elements, and Liberty at
typ_1p20V_25C and slow_1p08V_125C from ngspice runs on the extracted netlists, every input
driven from a kit inverter whose net capacitance makes the index slew. The Liberty passes
signoff's liberty and arcs checks
and reads in OpenSTA and in Yosys as a library (`read_liberty -lib`). The block
arbiter_pipeline uses all four cells with kit gates and latches, is placed and routed by ORFS
and passes signoff's `routed` check. Its gate-level netlist runs every handshake in iverilog with
the cells' specify delays, and it is timed at both corners on a netlist with its handshake
loops opened ("The block"). Placement is z3's (fewest breaks, then fewest sites; proved
minimal), checked against the independent brute-force enumerator in tools/bruteforce/. A
device with no partner of its gate in the other network, such as ACP2_1's B, takes a column
of its own, so ACP2_1 is drawn in 7 sites against its kit build's 8.
Routing is z3's too: contacts, gate contacts, poly jogs, Metal1 and pins on tracks by zone,
with the gap widening chosen by z3 and diffusion breaks drawn. One `[route] rlimit` bounds a
cell's whole retry loop, a quarter of it for each try. The routing set of sixteen compound
gates routes at its bar (the kit's width, or the placement plus one site) or under it and
passes DRC and LVS ("Routing: z3 on tracks by zone"). The cells are timed against their kit
builds in OpenSTA (benches/drive.py) and MUTEX2_1 against its kit build in ngspice
(benches/mutex_kit.py), and the keeper's length comes from the keeper energy study ("The
cells: function and rules", "The keeper stall bench"). signoff/pending lists every cell, fault,
bench and step not built yet.

    bruteforce --template template/sg13g2.tmpl --cdl build/kocgen/C2_1/devices.cdl
    bruteforce --template template/sg13g2.tmpl --cdl build/kocgen/C2_1/devices.cdl --evaluate build/kocgen/C2_1/place.txt
