Design review: cases from the second review
===========================================

The second review filed two cases against cells that are not built yet. Each was run as
one plain ngspice deck on schematic netlists with the kit's models, at the typical corner
(mos_tt, 1.20 V, 25 C), with a 2 ps fixed step. The circuits, commands and full figures
are in the study "Second review: two cases on unbuilt cells". Neither run used layout or
extraction, and neither covered another corner.

MUTEX2_1: both grants high in a hand-over (held)
------------------------------------------------

:Case: R1 = R2 = 1, G1 high, G1 loaded with 300 fF and G2 with 5 fF. R1 falls. G2 rises
   one gate after o1, while G1 is still falling into its load. The review claimed both
   grants stay above VDD/2 for about 0.4 ns.
:Run: ``benches/studies/mutex_handover.sp``. It runs the plain Seitz mutex (cross-coupled
   sg13g2_nand2_1 and the metastability filter) and two fixed forms side by side.
:Showed: In the plain mutex both grants were above VDD/2 for 513 ps, and the peak
   min(G1, G2) was 0.85 VDD. The other direction was clean, since there the light grant
   falls. In the NOR form both-high time was 0 in both directions and the peak was
   0.36 VDD. The cost was about 1 ns more for the 300 fF grant to rise.
:Rule: Each grant rises only once the other grant's pin is below mid-rail. Each grant is
   a NOR of its own o node and the other grant pin, with the pull-up sourced from the
   other o node (16 devices). The cell's benches include this hand-over with unequal
   loads, in both directions.

CINV2_1: state on the output pin lost to crosstalk (held)
---------------------------------------------------------

:Case: A = 1, B = 0, Y held high by the weak keeper alone. The net is 100 fF, of which
   60 fF is coupled to two neighbours that fall 1.2 V together. The review claimed Y drops
   about 0.7 V, below mid-rail, and the state is lost for good.
:Run: ``benches/studies/cinv2_crosstalk.sp``. It runs the plain cell (mirror stage and
   keeper on Y) and the fixed cell side by side, each with two sg13g2_inv_4 aggressors.
:Showed: The plain cell's Y stepped from 1.20 V to 0.54 V. The keeper flipped within
   0.1 ns, and Y was 0.00 V 20 ns later: the state was lost. The fixed cell's Y dipped to
   0.555 V for 37 ps and came back. Its state node x moved by less than 8 mV, and Y was
   1.20 V 20 ns later.
:Rule: The state node is never a pin. State node x is inside the cell, the keeper is fed
   from the first inverter x -> w, and Y is driven by a full-size inverter from w. This
   keeps the function Y = !C(A, B). The plan's row for CINV2_1 ("state node drives the
   output directly", kocgen: architecture, Section 10) still says the opposite and is to
   be changed.

Cases not held
--------------

None. Both cases of the second review held.
