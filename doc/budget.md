# The CI budget on 2 cores

The plan holds CI to 60 minutes on 2 cores, in parts ("kocgen: architecture", Section 14).
The parts below were timed on 2026-12-20, one make target after another, in a fresh clone with
an empty HOME, each as `taskset -c 0,1 make TARGET`. Together the targets make up
`make check`. The apt install of .ci/run is not in the figures.

| part | make target | budget on 2 cores | measured |
|---|---|---|---|
| install and build (venv, generator, tests) | generator | 5 min | 95.4 s |
| generation, all cells (z3) | cells | 5 min | 410.6 s, over |
| routing set: generation | routing | 4 min with its drc and lvs | 62.7 s |
| unit tests | unit | | 79.3 s |
| Python tests, with the brute force | pytest | 1 min for the brute force | 147.3 s in all |
| `signoff run signoff/kocgen.toml` | signoff | 15 min | not finished: drc and abutment alone ran 1,124 s side by side |
| the routing set's drc, lvs and faults | signoff-routing | (in the 4 min above) | not reached |
| characterisation, typical and slow | | 20 min | not built |
| ORFS block | | 8 min | not built |

MUTEX2_1's route takes most of the generation line: about 6 minutes of one core. On 2 cores
the kit's DRC deck and the abutment array ran far slower than on 8 (16 and 20 s there, in the
clean-clone CI run of the same day). The signoff run was stopped unfinished when the working
session ended, so its total and the routing set's checks have no 2-core figure yet.
