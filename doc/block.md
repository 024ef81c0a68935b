# The block

arbiter_pipeline is a small asynchronous design built the way you would build one with
kocgen's cells. Two four-phase clients share one Muller pipeline through MUTEX2_1. The
pipeline has four C2R_1 stages and ends in an ACP2_1 sink, and C2_1 cells return each
client's acknowledge. Kit inverters, gates and latches sit between them. The design is
block/arbiter_pipeline.v, placed and routed by ORFS with block/config.mk. Every cell of
`[library] cells` in signoff/kocgen.toml is used at least once. A cell that joins the
library joins the block in the same change, because signoff's `routed` check needs a block
that uses every listed row cell.

## Ports

| port | direction | function |
|---|---|---|
| req1, req2 | input | request of client 1 or 2, four-phase |
| ack1, ack2 | output | acknowledge of client 1 or 2 |
| rst | input | reset, active high: forces every pipeline stage and every client latch low |
| sink_ready | input | the consumer may take the next token |
| sink_req | output | a token stands at the sink (the last stage's output) |
| sink_ack | output | the sink has taken the token |
| sink_id | output | the client that sent the token at the sink: 0 for client 1, 1 for client 2 |

## Function

A client raises its request and waits for its acknowledge. It then lowers the request and
waits for the acknowledge to fall before it may request again. MUTEX2_1 grants one request at
a time. A grant enters the pipeline only once the other client's acknowledge has returned to
zero (take1 = grant1 and not ack2, in an sg13g2_nor2b_1), so that the pipeline's input
returns to zero between two tokens even when the mutex hands over at once. The two takes
are merged in an sg13g2_or2_1 into the first stage's request.

Each stage is a C2R_1 whose inputs are the stage before it and the inverted stage after it.
A stage rises when the stage before is high and the stage after is low, and falls when the
stage before is low and the stage after is high. The pipeline holds two tokens at most. The
client's acknowledge is a C2_1 of its take and the first stage. It rises once the token has
entered the first stage and falls once that stage has passed it on and the client has let
go of its grant.

The sink's acknowledge is an ACP2_1. Its common input A is the last stage and its plus input
B is sink_ready, so the consumer holds off only the rising edge. The acknowledge falls as
soon as the last stage falls, and does not wait for sink_ready.

Each stage closes a latch (sg13g2_dllrq_1, transparent while GATE_N is low) when it rises, so
the client number travels with its token. The first latch takes take2. The bundling
constraint is that a latch's D settles before its stage rises. At the first stage D is
take2 itself, which reaches the stage only after the or2, and further on D is the latch
before, which closed one stage earlier. block/timing.py does not time this constraint.

While rst is high, every stage and every latch is low. The clients' acknowledges and the
sink's acknowledge follow, because both of their inputs are low. Release rst only while
req1, req2 and every acknowledge are low.

## Using kocgen cells in ORFS

The block uses the stock ihp-sg13g2 platform under $FLOW_HOME, which is never copied or
edited. block/config.mk adds kocgen's views and settings:

| variable | value | why |
|---|---|---|
| ADDITIONAL_LEFS | views/lef/NAME.lef | the committed abstracts, equal to the built ones |
| ADDITIONAL_TYP_LIBS | build/lib/kocgen_typ_1p20V_25C.lib | typical Liberty, read by every stage |
| ADDITIONAL_SLOW_LIBS | build/lib/kocgen_slow_1p08V_125C.lib | slow Liberty, read when CORNERS is set |
| ADDITIONAL_GDS | build/gds/NAME.gds | layouts merged into the final GDS |
| DONT_USE_CELLS | every cell of `[library] cells` | synthesis and repair never map logic onto them |
| ABC_CLOCK_PERIOD_IN_PS | 1000 | the block has no clock for the flow to read one from |
| DIE_AREA, CORE_AREA | 120 x 120 um; core from (18.72, 18.9) to (101.28, 98.28) | the kit's power ring needs a core of about 54 um or more, and the core's corner sits on the 3.78 um row and 0.48 um site grid |
| OR_SEED, NUM_CORES | 17, 2 | the same routing on every run |
| USE_FILL | 1 | ORFS's metal fill (see Density) |

Instantiate the cells by name in structural Verilog. Synthesis keeps them as they are, since
the Liberty gives each of them a statetable and DONT_USE_CELLS keeps them out of mapping. No
tap or endcap cell is needed, because every kit cell and every kocgen cell ties its wells
under its rails. ORFS adds an sg13g2_buf_1 at every port.

`make block` runs after `make cells` and `make lib`. It empties build/block and calls the
flow's stages once each, from `do-yosys-canonicalize` to `do-gds`, so a redrawn cell or a new
Liberty redoes the whole flow and nothing else does. The results are in
build/block/results/ihp-sg13g2/arbiter_pipeline/base (6_final.odb, 6_final.gds, 6_final.v,
6_final.spef) and the log in build/block.txt. `make check` builds the block before
`signoff run`.

In the run block-2core (below) the detailed router ended with 0 violations after its first
iteration with 9. The block holds 31 cells: the 8 kocgen cells, 14 kit cells and 9 port
buffers. Their area is 370 um^2, 6% of the core.

## Function with delays

block/sim.py runs the final gate-level netlist in iverilog with `-gspecify`. The kocgen cells
use cells/NAME/NAME.v with the specify delays that `make specify` takes from the typical
Liberty, and the kit cells use the kit's own models, whose path delays are all zero.

The testbench (tests/cases/block/arbiter_pipeline_tb.v) runs 40 rounds of one handshake from
each client. In the first 22 rounds one request follows the other by 50 to 300 ps in steps of
25 ps, each order in turn. In the last 18 the two start at seeded random offsets of up to 3 ns.
The sink holds sink_ready low for seeded random spells. The testbench records the order in
which the acknowledges rise and checks each token's sink_id at the sink against it. It also
checks that the two grants of MUTEX2_1 are never high together and that each acknowledge
rises once a handshake.

| figure | run block-sim |
|---|---|
| handshakes of each client | 40 of 40 |
| tokens entered and arrived | 80 and 80 |
| tokens out of order | 0 |
| both grants high | 0 |
| acknowledges that rose more than once a handshake | 0 |

MUTEX2_1's model decides arbitration on undelayed internal grants, and only its ports carry
the specify delays. An earlier model let each grant primitive read the other grant through
the delayed output port, so both grants rose whenever R2 followed R1 by less than a grant
delay. The MUTEX2_1 testbench (tests/cases/block/mutex_tb.v, `python3 block/sim.py mutex`)
passes 16 of 16 trials with requests 50 to 330 ps apart in either order. The old model is kept
as the planted bug tests/faults/mutex_delayed_arbitration.patch, under which the same
testbench sees both grants high in all 16 trials. C2_1, C2R_1 and ACP2_1 each have one state
primitive that reads only the input ports, so they are not exposed to this hazard.

## Timing

OpenSTA cannot time the block as it is. Every handshake is a loop through a C-element, and
OpenSTA breaks each loop itself at an arc of its own choosing, before it looks at
`set_disable_timing`. With the acknowledge inputs disabled on the netlist before layout, it
still broke the loops at the stages' forward arcs (A to Y) and reported "No paths found" from
req1 to sink_req. An arc that OpenSTA cuts reads 0 ps.

Time the block on a view of its netlist in which every loop is opened at a named pin instead:

1. block/loops.txt names the pins, one `instance/pin` a line. For this block they are the
   acknowledge inputs: B of each stage, and A of each take gate.
2. `python3 block/open_loops.py 6_final.v --cuts block/loops.txt -o opened.v --loops
   loops.txt` moves each named pin onto an input port of its own (u_stage1_B) and makes the
   net it left an output port. loops.txt pairs the two ports of each loop.
3. block/timing.tcl reads both corners' Liberty, opened.v and the routed SPEF, and times each
   loop from its input port to its output port, each client's request to its acknowledge and
   to sink_req, and the forward arc of u_stage2. The SPEF still lists each cut pin on its
   old net, and OpenSTA warns about exactly those pins.

`python3 block/timing.py` does all three on build/block. It fails on "No paths found", on any
arc of a kocgen cell that reads 0 ps or less at either corner, on a loop that OpenSTA still
had to cut, on any other OpenSTA warning or error, and on an unparsed line. The test
test_a_loop_left_closed_fails leaves u_stage2/B closed and sees it fail.

To bound a segment, add a path delay between the ports of the opened view, for example:

    set_max_delay 1.0 -from [get_ports u_stage1_B] -to [get_ports stage2_n]

The value is your cycle budget for that loop. A loop's delay is one round of its handshake:
from the acknowledge input of one stage, through that stage, the next stage and its inverter,
back to the same pin. The port drive and load are those of block/arbiter_pipeline.sdc (an
sg13g2_inv_1 and 5 fF).

The segments in the run block-timing, in ps:

| segment | typical | slow |
|---|---|---|
| loop at u_stage1/B | 419.3 | 684.0 |
| loop at u_stage2/B | 378.4 | 619.1 |
| loop at u_stage3/B | 389.7 | 636.3 |
| loop at u_stage4/B (through the sink) | 324.9 | 531.3 |
| loop at u_take1/A (client 2's acknowledge) | 518.4 | 838.8 |
| loop at u_take2/A (client 1's acknowledge) | 547.1 | 887.3 |
| req1 to ack1 | 1002.0 | 1624.0 |
| req2 to ack2 | 971.3 | 1575.0 |
| req1 to sink_req | 1441.0 | 2333.0 |
| req2 to sink_req | 1409.0 | 2282.0 |

The worst path from a request runs through the mutex's hand-over arc: the other client's
request falls and its grant rises.

### Stage latency against ngspice

The forward latency of one stage, request in to request out, is u_stage2's A to Y in the
routed block. OpenSTA gives it from the Liberty at the slew that reaches A and the load on Y
(its three pins and the wire). benches/stage_latency.py simulates the same stage on signoff's
extracted C2R_1 netlist. A is driven on the declared edge (`[models] waveform`) at OpenSTA's
slew, and Y is loaded with an extracted C2R_1, the kit's sg13g2_inv_1 and sg13g2_dllrq_1 from
the kit's SPICE netlists, and the wire's 2.477 fF from the SPEF.

| corner | edge | slew at A (ps) | load on Y (fF) | OpenSTA (ps) | ngspice (ps) | difference |
|---|---|---|---|---|---|---|
| typical | rise | 109.6 | 11.62 | 190.1 | 188.3 | +1.0% |
| typical | fall | 93.0 | 10.91 | 186.8 | 191.7 | -2.6% |
| slow | rise | 169.2 | 11.62 | 309.0 | 305.0 | +1.3% |
| slow | fall | 147.6 | 10.91 | 295.4 | 302.4 | -2.3% |

The two agree within 3%, inside the 10% that timing.py allows. The segment delays above are
sums of the same Liberty arcs, so this comparison holds for them too. No segment was
simulated whole.

## Density

signoff's `routed` check does not judge density. block/density.py runs the kit's density deck
(run_drc.py --density_only) on the final GDS, which carries ORFS's fill. In the run
block-density these layers stay under their minimum:

| layer | density | minimum |
|---|---|---|
| Activ | 19.32% | 35% |
| Metal1 | 22.49% | 35% |
| Metal2 | 17.47% | 35% |
| Metal3 | 18.99% | 35% |
| Metal4 | 19.67% | 35% |
| Metal5 | 21.58% | 35% |

GatPoly (17.52% against 15%), TopMetal1 (32.65%) and TopMetal2 (33.19%, both against 25%)
meet theirs. ORFS's fill (the platform's fill.json) places Metal1 to Metal5 shapes only, and
too few of them. A tape-out needs Activ and GatPoly fill and denser metal fill, as the kit's
KLayout filler (libs.tech/klayout/tech/scripts/filler.py with its ActGatP, Metal and TopMetal
macros) draws for a chip. Run on the block's GDS alone, that script wrote an unchanged
layout, so the gap stays open as todo:block:density on signoff/pending, and the deck's
density rules stay as the kit has them.

## Sign-off

signoff/kocgen.toml names the block in `[routed]`. The check confirms that the block uses
every row cell as it is drawn now, then runs the kit's DRC deck and LVS on the flattened
block.

## Runs

- **block-2core**: `taskset -c 0,1 make block` on this tree after `make lib`, with only the
  block out of date, 2026-12-21: 36 s wall. Every run in this tree gave the same routed
  database (the flow's checksum of 5_2_route.odb), and a clean clone in another folder gave
  the same 6_final.def, line for line but for its header. The databases' checksums differ
  between the two folders, whose paths the flow records.
- **block-routed**: `signoff run signoff/kocgen.toml`, 2026-12-21, after ACP2_1 was redrawn
  with its lone B and the keeper lengthened to 0.70 um: routed passed, with each cell used as
  now drawn, DRC clean in KLayout and the netlists matched uniquely in LVS (netgen, 244
  devices at the top level). Before that change, `--only routed` took 13 s on 8 cores and 18 s
  under `taskset -c 0,1`.
- **block-sim**, **block-timing**, **block-density**: `make block-check` (`python3
  block/sim.py block`, `python3 block/timing.py`, `python3 block/density.py`) on the same
  tree, 2026-12-21, with the Liberty characterised with kit inverters driving.
