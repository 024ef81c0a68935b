# The CI budget on 2 cores

The plan holds CI to 60 minutes on 2 cores, in parts ("kocgen: architecture", Section 14).
`taskset -c 0,1 make check` was run once in a fresh clone of 7f54ad9 with an empty HOME on
2026-12-20 and took 5,584 s (93 minutes), over the 60. The apt install of .ci/run is not in the
figure. The machine was not quiet: a clean-clone `.ci/run`, pinned to cores 2 to 7, ran beside
it for its first 46 minutes. Each part's time is read from the timestamps of make's own lines.

| part | make target | budget on 2 cores | measured |
|---|---|---|---|
| install and build (venv, generator, tests) | generator | 5 min | 77 s |
| generation, all cells (z3) | cells | 5 min | 430 s, over |
| routing set: generation | routing | 4 min with its drc and lvs | 73 s |
| characterisation, typical and slow | lib | 20 min | 2,765 s, over |
| unit tests | unit | | 43 s |
| Python tests, with the brute force | pytest | 1 min for the brute force | 125 s in all |
| `signoff run signoff/kocgen.toml` | signoff | 15 min | 1,597 s, over, and 260 s before it (below) |
| datasheets against the committed ones | datasheets-check | | 2 s |
| the routing set's drc, lvs and faults | signoff-routing | (drc and lvs in the 4 min above) | 212 s, of which drc and lvs 38 s |
| ORFS block | | 8 min | not built |

Characterisation is the largest part. Its eight cell and corner jobs share the two cores, and
C2R_1's recovery and removal bisection (two pin pairs, 16 grid points, 11 rounds each) makes
C2R_1 the longest job at each corner ("Characterisation", run time). MUTEX2_1's route takes
most of the generation line, about 6 minutes of one core.

In the signoff run, logic took 936 s and abutment 473 s on 2 cores, against 141 s and 22 s on the
6 cores of the clean-clone run. Before the signoff run started, make characterised C2_1 again
(260 s): the Python tests had extracted into build/extracted, which `signoff extract` empties,
so C2_1's netlist looked new. The tests now extract into folders of their own.
