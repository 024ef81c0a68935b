# Second review: two cases on unbuilt cells

The second review filed two cases against cells that are not built yet: MUTEX2_1 and
CINV2_1 ("kocgen: design", The cells). Each case was checked with one plain ngspice
deck on schematic netlists with the kit's device models. This page says what was run, what
it showed, and the rule each cell's description must carry.

## How the runs were made

1. ngspice 45, the kit's models through `.lib cornerMOSlv.lib mos_tt`, the kit's stdcell
   SPICE through `.include sg13g2_stdcell.spice`. Typical corner: mos_tt, 1.20 V, 25 C.
2. A run folder outside the repository, with the kit's ngspice `.spiceinit`
   (libs.tech/ngspice/.spiceinit) copied into it. That file puts the kit's model folder and
   stdcell SPICE folder on ngspice's sourcepath from `$PDK_ROOT`, so the decks name no path.
3. One ngspice thread a run (`set num_threads=1` and `OMP_NUM_THREADS=1`), fixed step 2 ps
   (`.tran 2p ... 0 2p`; characterisation allows up to 10 ps, "Characterisation", Input edge
   and grid).
4. Every figure below is a `name = value` line printed by the deck named with it.

Step check (run `mutex_handover` with its step edited to 1 ps and to 10 ps): the plain
mutex's both-high time was 512.9 ps (1 ps), 512.9 ps (2 ps) and 512.2 ps (10 ps); peaks
moved by less than 0.002 VDD. The 2 ps step is not what limits these figures.

## Case 1: MUTEX2_1 raises both grants in a hand-over with unequal loads

Claim: R1 = R2 = 1, G1 high, G1 loaded with 300 fF and G2 with 5 fF. R1 falls. o1 rises,
G1 starts to fall into its 300 fF, and G2 rises one gate later. Both grants stay above VDD/2
for about 0.4 ns.

### Circuit

Deck: `benches/studies/mutex_handover.sp`. Three forms, side by side, each with its own
drivers and loads (G1 300 fF, G2 5 fF):

| form | o1, o2 | G1 pull-up | G1 pull-down | devices |
|---|---|---|---|---|
| plain (p) | o1 = sg13g2_nand2_1(A = R1, B = o2), o2 = sg13g2_nand2_1(A = R2, B = o1) | sg13_lv_pmos gate o1, source o2 | sg13_lv_nmos gate o1 | 12 |
| series (s) | as plain | sg13_lv_pmos gate o1, source o2, then sg13_lv_pmos gate G2 in series to G1 | sg13_lv_nmos gate o1 | 14 |
| NOR (n) | as plain | as series | sg13_lv_nmos gate o1 parallel to sg13_lv_nmos gate G2 | 16 |

G2 is the mirror image in each form (swap 1 and 2). Every filter PMOS is w=1.12u l=0.13u,
every filter NMOS w=0.74u l=0.13u. In the NOR form each grant is a NOR of its own o node and
the other grant's pin, whose pull-up is sourced from the other o node: a grant can rise only
when the other grant's pin is low, and it is never left floating.

Drivers: R1 and R2 each come from a kit sg13g2_inv_1 fed by an ideal 100 ps ramp.

Sequence: R1 rises at 1 ns (single request). R2 rises at 3 ns and waits. R1 falls at 5 ns:
hand-over a, G1 (300 fF) falls and G2 (5 fF) rises. R1 rises at 9 ns and waits. R2 falls at
11 ns: hand-over b, G2 (5 fF) falls and G1 (300 fF) rises. The run ends at 16 ns.

Both-high time is the G1 falling 50% crossing minus the G2 rising 50% crossing (hand-over
a), or the G2 falling crossing minus the G1 rising crossing (hand-over b), and 0 if that is
negative. Peak is the largest min(V(G1), V(G2)) / VDD in the hand-over's window.

### Command

```
PDK_ROOT=<kit root> PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b mutex_handover.sp
```

About 10 s on one thread.

### Figures (run: mutex_handover, tt, 1.20 V, 25 C, 2 ps step)

| figure | plain | series | NOR |
|---|---|---|---|
| hand-over a (R1 falls, G1 300 fF -> G2 5 fF): peak min(G1, G2) / VDD | **0.851** | 0.383 | 0.359 |
| hand-over a: both above VDD/2 | **512.9 ps** | 0 | 0 |
| hand-over a: R1 pin 50% -> G2 50% | 182 ps | 670 ps | 726 ps |
| hand-over b (R2 falls, G2 5 fF -> G1 300 fF): peak min(G1, G2) / VDD | 0.0005 | 0.0022 | 0.0020 |
| hand-over b: both above VDD/2 | 0 | 0 | 0 |
| hand-over b: R2 pin 50% -> G1 50% | 1.437 ns | 2.380 ns | 2.408 ns |
| single request: R1 pin 50% -> G1 50% (300 fF) | 1.370 ns | 2.354 ns | 2.371 ns |
| V(G1), V(G2) at 16 ns | 1.188 V, 0.000 V | 1.063 V, 0.000 V | 1.059 V, 0.000 V |

### Result

**The case held.** In the plain Seitz mutex G2 crossed VDD/2 at 5.269 ns, while G1 was still
above VDD/2 until 5.782 ns: both grants were high for 513 ps, a little more than the claimed
0.4 ns, with both at 0.85 VDD at the worst instant. Only the direction in which the heavy
grant falls shows it; the other direction (light grant falls) was clean.

Both fixed forms remove the overlap: both-high time 0 in both directions, peak under 0.39 VDD
(the skew bench's limit, at most 0.5 VDD, is the specification's ("kocgen: design", Benches),
quoted here for scale, since that bench was not run). The cost, at these widths and the 300 fF
load: the grant rises through two series PMOS, so the 300 fF grant takes about 1 ns longer to
reach 50% and its tail is slower (1.06 V at 16 ns against 1.19 V). The NOR form is the one to
carry: it gives the same figure and its grants are always driven (in the series form a grant
floats while its own o node is low and the other grant is still high).

### Rule for MUTEX2_1's description

Each grant rises only once the other grant's pin is below mid-rail. One correct form,
simulated here: each grant is a NOR of its own o node and the other grant pin, with the
pull-up sourced from the other o node (series: PMOS gate own o node, source other o node;
PMOS gate other grant pin; parallel pull-down: NMOS gate own o node, NMOS gate other grant
pin). The `[[device]]` lines of the cell file carry all 16 devices. Its bench: this
hand-over with unequal grant loads (300 fF / 5 fF), in both directions, both-high time 0.

Not simulated for this case: the fixed form's behaviour with simultaneous requests (the skew
list and mismatch samples of the grant bench, "The cells: function and rules", MUTEX2_1), other
corners, widths other than those above (a wider series PMOS would win back the delay), layout
and extraction.

## Case 2: CINV2_1 keeps its state on the output pin, so crosstalk can flip it

Claim: A = 1, B = 0, Y held high. Both switching networks are off, so only the weak keeper
holds the routed net. A 100 fF net with 60 fF of it coupled to two neighbours; both
neighbours fall 1.2 V together; the output drops by about 0.7 V, below mid-rail, and the
state is lost for good.

### Circuit

Deck: `benches/studies/cinv2_crosstalk.sp`. Two forms, side by side, each with its own
drivers, aggressors and loads.

| form | state node | stages | devices |
|---|---|---|---|
| plain (p) | Y (the pin) | mirror stage at Y: sg13_lv_pmos A, B in series VDD to Y (w=1.12u), sg13_lv_nmos A, B in series Y to VSS (w=0.74u); inverter Y -> k (w=0.74u / 1.12u, l=0.13u); weak inverter k -> Y (w=0.15u, l=0.50u, both devices) | 8 |
| fixed (f) | x (inside) | mirror stage at x (as plain); inverter x -> w (0.74u / 1.12u); weak inverter w -> x (0.15u, l=0.50u); output inverter w -> Y (0.74u / 1.12u) | 10 |

Polarity of the fixed form: x = !C(A, B), w = C(A, B), Y = !w = !C(A, B). The cell still
computes the inverted C-element, and the keeper is fed from the first inverter. A single
inverter from x would give C(A, B), the wrong function, unless the mirror stage were fed
inverted inputs (two more inverters).

Load on Y in each bench: 40 fF to ground, 30 fF to aggressor net 1, 30 fF to aggressor net
2 (100 fF, 60 fF coupled). Each aggressor net is driven by a kit sg13g2_inv_4; both inverters
take one ideal 50 ps ramp, so both nets fall 1.2 V at once (10%-90% fall 22 ps, run
cinv2_crosstalk, `agg_fall`). A and B come from kit sg13g2_inv_1 drivers fed by ideal
100 ps ramps.

Sequence: A = B = 0, so Y is high. A rises at 1 ns: A = 1, B = 0, Y held. Both aggressors
fall at 3 ns. The watch ends at 23 ns (20 ns later). Then a function check: B rises at
25 ns (Y low), A falls at 28 ns (Y held low), B falls at 31 ns (Y high).

### Command

```
PDK_ROOT=<kit root> PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b cinv2_crosstalk.sp
```

About 13 s on one thread.

### Figures (run: cinv2_crosstalk, tt, 1.20 V, 25 C, 2 ps step)

| figure | plain | fixed |
|---|---|---|
| V(Y) before the aggression | 1.204 V | 1.200 V |
| V(Y) at 3.1 ns, just after the edge | 0.543 V | 0.601 V |
| lowest V(Y), 3 ns to 23 ns | **0.000 V** | 0.555 V |
| time V(Y) spent below VDD/2 | for good | 37 ps |
| V(Y) at 23 ns | **0.000 V** | 1.200 V |
| state flipped | **yes** | no |
| state node | k rose through 0.6 V 102 ps after the aggressor edge; Y fell through 0.12 V 2.38 ns after it | x stayed above 1.192 V |
| function check: V(Y) with A = B = 1, held, A = B = 0 | 0.000 V, 0.000 V, 1.191 V | 0.000 V, 0.000 V, 1.200 V |

### Result

**The case held.** The coupled step took the plain cell's Y from 1.20 V to 0.54 V (a
0.66 V drop; the claim said about 0.7 V). That is below the feedback inverter's threshold:
k rose within 0.1 ns, the weak keeper turned round and pulled Y to VSS, and Y stayed at 0 V
with A = 1, B = 0. The state was lost for good.

In the fixed form the same aggression pulled Y down to 0.555 V for 37 ps, and the output
inverter restored it; the state node x did not move by more than 8 mV and Y was 1.200 V at
23 ns. The dip on Y is ordinary crosstalk noise on a driven net, not a state loss. Whether a
37 ps dip to 0.555 V upsets the gate that Y feeds is a routing and noise question for the
block, and was not simulated.

### Rule for CINV2_1's description

The state node is never a pin. CINV2_1 keeps its state on an internal node x (mirror stage and
weak keeper at x), with the keeper fed from the first inverter and the pin driven by a
full-size output inverter from that node: Y = !!x. The first description of CINV2_1 ("state
node drives the output directly") said the opposite and had to be changed to this, which this
study did not do itself. "The cells: function and rules" now carries the rule as C1. Its bench:
this aggression on the held-high output, V(Y) at 20 ns above VDD/2 and x unmoved.

Not simulated for this case: the held-low state with rising aggressors, coupling onto
the internal nodes, other corners, keeper sizing against the stall bench, layout and
extraction.

## What was not done (both cases)

1. Schematic netlists only: no layout, no `signoff extract`, no wiring parasitics other
   than the named load and coupling capacitors. Device junction areas are those the kit's
   subcircuits compute (or, in the kit cells, the stdcell SPICE values).
2. One corner: mos_tt, 1.20 V, 25 C. Not the slow corner that the project's benches run
   ("kocgen: design", Benches).
3. No mismatch samples, no Monte Carlo.
4. Sizes of the fixed forms are first choices (the kit's nand2_1 and inv_1 widths), not
   optimised.
