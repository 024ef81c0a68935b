CINV2_1 state on the output pin under crosstalk (second review, case 2)
*
* What it shows
*   The second review's case 2: an inverting C-element whose state node is its
*   output pin, held high with A = 1, B = 0, so that both switching networks are
*   off and only the weak keeper holds the routed net. The net is 100 fF: 40 fF to
*   ground and 30 fF to each of two aggressor nets, both driven by a kit
*   sg13g2_inv_4 that falls 1.2 V at the same time. The deck measures the lowest
*   V(Y) and V(Y) 20 ns later, for two schematic forms side by side, each with its
*   own drivers, aggressors and loads:
*     p  plain: mirror stage at Y (VDD-PA-PB-Y, Y-NA-NB-VSS), keeper at Y
*        (inverter Y -> k, weak inverter k -> Y, l = 0.50u, w = 0.15u)
*     f  fixed: mirror stage at an internal node x, inverter x -> w, weak keeper
*        w -> x (as p), output inverter w -> Y. x = !C(A,B), w = C(A,B),
*        Y = !C(A,B): the same function, and the pin is not the state node.
*   Schematic only: no layout, no extraction, typical corner only.
*
* Sequence (A and B each driven by a kit sg13g2_inv_1 from an ideal 100 ps ramp)
*   0 ns   A = 0, B = 0        -> Y high
*   1 ns   A rises             -> A = 1, B = 0, Y held high by the keeper
*   3 ns   both aggressors fall 1.2 V (kit sg13g2_inv_4, ideal 50 ps ramp in)
*   23 ns  end of the 20 ns watch
*   25 ns  B rises             -> Y low      (function check)
*   28 ns  A falls             -> Y held low
*   31 ns  B falls             -> Y high
*
* Printed (X = p, f)
*   y_pre_X    V(Y) just before the aggressors fall (2.9 ns)
*   y_min_X    lowest V(Y) from 3 ns to 23 ns
*   drop_X     y_pre_X - y_min_X
*   y_step_X   V(Y) at 3.1 ns, just after the aggressor edge (the coupled step)
*   t_k_p      aggressor 50% -> keeper node k rising 50% (plain: keeper flips)
*   t_lost_p   aggressor 50% -> Y falling through 10% of VDD (plain)
*   below_f    time the fixed form's Y spends below VDD/2 (a glitch, if any)
*   y_end_X    V(Y) at 23 ns (20 ns after the aggression)
*   flip_X     1 if y_end_X is below VDD/2 (state lost), else 0
*   x_min_f, x_end_f   lowest and final V(x), the fixed form's state node
*   y_ab11_X, y_hold0_X, y_ab00_X   V(Y) at 27.5 ns, 30.5 ns, 33.5 ns
*   agg_fall   10%-90% fall time of one aggressor net (plain bench)
*
* How to run (typical corner: mos_tt, 1.20 V, 25 C)
*   Copy the kit's ngspice .spiceinit (libs.tech/ngspice/.spiceinit) beside this
*   deck in a run folder outside the repository, then in that folder:
*     PDK_ROOT=<kit root> PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b cinv2_crosstalk.sp
*   The .spiceinit puts the kit's model folder and stdcell SPICE folder on the
*   sourcepath from $PDK_ROOT, so the names below are relative.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2
.temp 25
.options method=gear

VDD vdd 0 {vdd}
VSS vss 0 0

* ideal ramps (inverted by the kit inverter: low here = input high)
VinA ina 0 PWL(0 1.2  1n 1.2  1.1n 0  28n 0  28.1n 1.2)
VinB inb 0 PWL(0 1.2  25n 1.2  25.1n 0  31n 0  31.1n 1.2)
* aggressor drivers' input: rises, so both aggressor nets fall
Vag  inag 0 PWL(0 0  3n 0  3.05n 1.2)

* ---- plain: state node is the pin Y ------------------------------------------
.subckt cinv_plain a b y vdd vss
XPA p1 a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XPB y  b p1  vdd sg13_lv_pmos w=1.12u l=0.13u
XNA y  a n1  vss sg13_lv_nmos w=0.74u l=0.13u
XNB n1 b vss vss sg13_lv_nmos w=0.74u l=0.13u
* keeper: inverter Y -> k, weak inverter k -> Y
XPI k y vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNI k y vss vss sg13_lv_nmos w=0.74u l=0.13u
XPK y k vdd vdd sg13_lv_pmos w=0.15u l=0.50u
XNK y k vss vss sg13_lv_nmos w=0.15u l=0.50u
.ends

* ---- fixed: state node x inside, two inverters to the pin -------------------
.subckt cinv_fixed a b y vdd vss
XPA p1 a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XPB x  b p1  vdd sg13_lv_pmos w=1.12u l=0.13u
XNA x  a n1  vss sg13_lv_nmos w=0.74u l=0.13u
XNB n1 b vss vss sg13_lv_nmos w=0.74u l=0.13u
* first inverter x -> w (feeds the keeper and the output inverter)
XPI w x vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNI w x vss vss sg13_lv_nmos w=0.74u l=0.13u
* weak keeper w -> x
XPK x w vdd vdd sg13_lv_pmos w=0.15u l=0.50u
XNK x w vss vss sg13_lv_nmos w=0.15u l=0.50u
* output inverter w -> Y, full size
XPO y w vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNO y w vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* ---- two benches: drivers, cell, net load, aggressors ------------------------
XDAp ap ina vdd vss sg13g2_inv_1
XDBp bp inb vdd vss sg13g2_inv_1
XCp ap bp yp vdd vss cinv_plain
CGp yp 0 40f
CC1p yp ag1p 30f
CC2p yp ag2p 30f
XAG1p ag1p inag vdd vss sg13g2_inv_4
XAG2p ag2p inag vdd vss sg13g2_inv_4

XDAf af ina vdd vss sg13g2_inv_1
XDBf bf inb vdd vss sg13g2_inv_1
XCf af bf yf vdd vss cinv_fixed
CGf yf 0 40f
CC1f yf ag1f 30f
CC2f yf ag2f 30f
XAG1f ag1f inag vdd vss sg13g2_inv_4
XAG2f ag2f inag vdd vss sg13g2_inv_4

* fixed step: at most 2 ps (the characterisation allows up to 10 ps)
.tran 2p 34n 0 2p

* ---- measurements -----------------------------------------------------------
.meas tran agg_fall TRIG v(ag1p) VAL=1.08 FALL=1 TARG v(ag1p) VAL=0.12 FALL=1

.meas tran y_pre_p FIND v(yp) AT=2.9n
.meas tran y_min_p MIN v(yp) FROM=3n TO=23n
.meas tran y_step_p FIND v(yp) AT=3.1n
.meas tran t_k_p TRIG v(ag1p) VAL=0.6 FALL=1 TARG v(xcp.k) VAL=0.6 RISE=1
.meas tran t_lost_p TRIG v(ag1p) VAL=0.6 FALL=1 TARG v(yp) VAL=0.12 FALL=1
.meas tran drop_p PARAM='y_pre_p - y_min_p'
.meas tran y_end_p FIND v(yp) AT=23n
.meas tran flip_p PARAM='y_end_p < 0.6 ? 1 : 0'
.meas tran k_end_p FIND v(xcp.k) AT=23n
.meas tran y_ab11_p FIND v(yp) AT=27.5n
.meas tran y_hold0_p FIND v(yp) AT=30.5n
.meas tran y_ab00_p FIND v(yp) AT=33.5n

.meas tran y_pre_f FIND v(yf) AT=2.9n
.meas tran y_min_f MIN v(yf) FROM=3n TO=23n
.meas tran y_step_f FIND v(yf) AT=3.1n
.meas tran below_f TRIG v(yf) VAL=0.6 FALL=1 TD=3n TARG v(yf) VAL=0.6 RISE=1 TD=3n
.meas tran drop_f PARAM='y_pre_f - y_min_f'
.meas tran y_end_f FIND v(yf) AT=23n
.meas tran flip_f PARAM='y_end_f < 0.6 ? 1 : 0'
.meas tran x_min_f MIN v(xcf.x) FROM=3n TO=23n
.meas tran x_end_f FIND v(xcf.x) AT=23n
.meas tran y_ab11_f FIND v(yf) AT=27.5n
.meas tran y_hold0_f FIND v(yf) AT=30.5n
.meas tran y_ab00_f FIND v(yf) AT=33.5n

.control
set num_threads=1
run
echo "vdd = 1.2"
echo "c_net = 100e-15"
echo "c_coupled = 60e-15"
quit
.endc

.end
