# The CI budget on 2 cores

The project's budget holds CI to 60 minutes on 2 cores, in parts ("kocgen: design", The CI
budget). Each line below is the project's budget line, and each figure comes from a timed run
on an otherwise idle machine on 2026-12-20:

- **ci-2core**: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of d2c15bf.
  It passed (exit 0) in 4,093 s, 68.2 minutes, over the 60. The figure includes the apt step
  of .ci/run, with every package already installed. Each part's time is read from the
  modification times of what it writes (build/done, build/routing/done, build/lib,
  build/signoff) and from pytest's own total.
- **lib-2core**: `taskset -c 0,1 make lib` in a clean clone of 5b32304 after `make library`.
  It took 1,103 s, and the Liberty it wrote equals the committed one byte for byte.
- **block-2core**: `taskset -c 0,1 make block` in the working tree on 2026-12-21, after `make
  lib`, with only the block out of date. It took 36 s. The same tree's `taskset -c 0,1 signoff
  run signoff/kocgen.toml --only routed` took 18 s (13 s on 8 cores).
- **ci-2core-block**: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of
  644af10, the commit that added the block, on 2026-12-21. It passed in 3,038 s, 50.6 minutes.
  The machine was not idle: another CI run and other work used the six other cores. The parts
  are read as in ci-2core.
- **ci-2core-input**: the same command in a clean clone of 98b3e9f, which adds the refused
  inputs, the retry loop's rlimit and the one list of cells, on 2026-12-21, with another CI run
  on the six other cores for its first 31 minutes. It passed in 3,906 s, 65.1 minutes, over the
  60. pytest took 598 s, of which the tests new in 98b3e9f take 58 s when run alone under
  `taskset -c 0,1` on an idle machine.
- **ci-2core-cells**: the same command in a clean clone of 25e5916, which adds lone devices, the
  redrawn ACP2_1, the 0.70 um keeper and the benches against the kit's builds, on 2026-12-21,
  with another CI run on all eight cores for its first 23 minutes. It passed in 2,079 s, 34.7
  minutes. `signoff run` reported 79 s for logic, 102 s for arcs and 106 s for the spec group,
  which overlap. The keeper stall bench now runs ngspice on one thread (`set num_threads=1`);
  before, ngspice ran its default of more than one thread in each of the bench's runs beside
  signoff's own. That is the one change to what `signoff run` executes, and the drop from about
  1,580 s is most likely its effect, but it was not measured apart.
- **ci-2core-kit**: the same command in a clean clone of 2fd1347, with the tables characterised
  from kit inverters, on 2026-12-21, with another CI run (of 9de7e5b, under `taskset -c 2-7`) on
  the six other cores for its first 41 minutes. It passed in 4,402 s, 73.4 minutes, over the
  60 and under the 100 that a run must stay within. `make lib` took 2,126 s, and its jobs 3,661 s
  of one core (C2R_1 681 and 737 s, MUTEX2_1 827 and 817 s).

| part | make target | budget on 2 cores | ci-2core | ci-2core-block | ci-2core-input | ci-2core-cells | ci-2core-kit |
|---|---|---|---|---|---|---|---|
| install and build (apt, venv, generator, tests) | generator | 5 min | 59 s | 43 s | 50 s | 85 s | 74 s |
| generation, all cells (z3) | cells | 5 min | 336 s, over | 343 s, over | 373 s, over | 268 s | 450 s, over |
| routing set: generation | routing | 4 min with its drc and lvs | 49 s | 56 s | 61 s | 59 s | 84 s |
| characterisation arcs, typical and slow | lib | 8 min | 1,219 s for the whole of `make lib`, over (below) | 878 s for the whole of `make lib` | 953 s for the whole of `make lib` | 839 s for the whole of `make lib` | 2,126 s for the whole of `make lib`, over |
| recovery and removal searches (C2R_1) | lib | 6 min | (below) | | | | |
| ORFS block | block | 8 min | not built | 44 s | 53 s | 47 s | 61 s |
| unit tests | unit | | 67 s | 40 s | about 40 s | 44 s | 64 s |
| Python tests, with the brute force | pytest | 1 min for the brute force | 523 s in all | 351 s in all | 598 s in all | 418 s in all | 1,065 s in all |
| `signoff run signoff/kocgen.toml` | signoff | 15 min | 1,606 s, over | about 1,130 s, over | about 1,580 s, over | about 180 s | about 290 s |
| datasheets against the committed ones | datasheets-check | | 2 s | 1 s | 3 s | 2 s | 3 s |
| the routing set's drc, lvs and faults | signoff-routing | (drc and lvs in the 4 min above) | 232 s, of which drc and lvs 37 s | 140 s | 199 s | 125 s | 183 s |

## Characterisation

The tables are now characterised with a kit inverter and its net capacitor before every copy
of the cell, two copies a load. The latest timed run is lib-8core-kit: `make lib JOBS=8` on 8
cores in the working tree after `make library`, on 2026-12-21, with all eight jobs at once. It
took 1,132 s wall, and the jobs took, in one core's seconds:

| cell | typical | slow |
|---|---|---|
| C2_1 | 224 | 221 |
| C2R_1 | 935, of which 283 recovery and removal | 969, of which 284 recovery and removal |
| ACP2_1 | 236 | 237 |
| MUTEX2_1 | 1,110 | 1,126 |

That is 5,057 s of one core, with eight jobs sharing eight cores. The recovery and removal
searches take 567 s of it, inside their 6-minute line on 2 cores, and the arcs about 4,490 s. In
ci-2core-kit, two jobs at a time, the jobs took 3,661 s of one core and `make lib` 2,126 s on
2 cores, against 14 minutes for the arcs and the searches together, so todo:budget:characterise
stays open. That run did not time the arcs and the searches apart. The whole 2-core CI took
73.4 minutes, over its 60 (todo:budget:check).

## Which part gives way

The total is 8.2 minutes over. `signoff run` is the largest part over its line (11.8 minutes
over): it reports 989 s for its logic check and 1,483 s for its arcs check, which overlap. That
part is the sign-off command's own, so the project's lines give way around it. Characterisation
comes next, 6.3 minutes over its 14, all in the arcs. Until a part fits its line it stands in
signoff/pending (todo:budget:characterise, todo:budget:signoff, todo:budget:generation,
todo:budget:check). The ORFS block was not built in ci-2core. In ci-2core-block it took 44 s,
and `signoff run` reported 218 s for its routed check, which overlaps the other checks on the
two cores, against 18 s when run alone (block-2core). ci-2core-block ended 17.6 minutes sooner than ci-2core
on the same two cores, most of it in `make lib` (341 s less) and `signoff run` (about 476 s
less). ci-2core-input, on the tree that followed, took 3,906 s again, with 247 s more in
pytest and about 450 s more in `signoff run` than ci-2core-block. The runs differ by more than
their changes, because the other cores were loaded differently, and none was repeated on an idle
machine.

ci-2core-cells passed in 34.7 minutes, inside the 60, and `signoff run` took about 3 minutes of
its 15, so todo:budget:check and todo:budget:signoff have left signoff/pending. `make cells` took
268 s in that run, under its 5 minutes for the first time, after 336 to 373 s in the three runs
before it. One run under the line is not yet a margin, so todo:budget:generation stays open with
both figures. `make lib` took 839 s, and the jobs took 1,591 s of one core in all (C2R_1 850 s
with its recovery and removal searches, MUTEX2_1 537 s). The run does not split the arcs from
the searches, so todo:budget:characterise stays open until a run times them apart.