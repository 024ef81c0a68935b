MUTEX2_1 hand-over with unequal grant loads (second review, case 1)
*
* What it shows
*   The second review's case 1: start with R1 = R2 = 1 and G1 high, load G1 with
*   300 fF and G2 with 5 fF, let R1 fall. In the classic Seitz mutex G2 rises one
*   gate after o1 rises, while G1 is still falling into its 300 fF. The deck
*   measures, in each hand-over, the largest min(V(G1), V(G2)) as a share of VDD
*   and the time both grants are above VDD/2. It runs three schematic forms side
*   by side, each with its own drivers and loads:
*     p  plain: cross-coupled sg13g2_nand2_1 and the metastability filter
*        (G1: PMOS gate o1 source o2, NMOS gate o1; G2 the mirror image)
*     s  series: as p, plus a PMOS gated by the other grant pin in series with
*        each filter PMOS (drain side); no extra pull-down
*     n  NOR: as s, plus an NMOS gated by the other grant pin in parallel with
*        each grant's pull-down, so each output stage is a NOR of (own o node,
*        other grant pin) whose pull-up is sourced from the other o node
*   Schematic only: no layout, no extraction, typical corner only.
*
* Sequence (R pins, each driven by a kit sg13g2_inv_1 from an ideal 100 ps ramp)
*   1 ns  R1 rises             -> G1 (single request)
*   3 ns  R2 rises, waits
*   5 ns  R1 falls             -> hand-over a: G1 falls (300 fF), G2 rises (5 fF)
*   9 ns  R1 rises, waits
*   11 ns R2 falls             -> hand-over b: G2 falls (5 fF), G1 rises (300 fF)
*
* Printed (X = p, s, n)
*   a_peak_X   largest min(V(G1), V(G2)) / VDD in hand-over a (5 ns to 9 ns)
*   a_both_X   time both grants are above VDD/2 in hand-over a, in s
*              (= G1 falling crossing - G2 rising crossing, 0 if negative)
*   a_dly_X    R1 pin falling 50% -> G2 rising 50%
*   b_peak_X, b_both_X, b_dly_X   the same for hand-over b (R2 -> G1)
*   g1_dly_X   R1 pin rising 50% -> G1 rising 50%, single request
*   end_g1_X, end_g2_X   grant voltages at 16 ns (G1 high, G2 low expected)
*
* How to run (typical corner: mos_tt, 1.20 V, 25 C)
*   Copy the kit's ngspice .spiceinit (libs.tech/ngspice/.spiceinit) beside this
*   deck in a run folder outside the repository, then in that folder:
*     PDK_ROOT=<kit root> PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b mutex_handover.sp
*   The .spiceinit puts the kit's model folder and stdcell SPICE folder on the
*   sourcepath from $PDK_ROOT, so the names below are relative.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2
.temp 25
.options method=gear

VDD vdd 0 {vdd}
VSS vss 0 0

* ideal ramps (inverted by the kit inverter: low here = request high)
Vin1 in1 0 PWL(0 1.2  1n 1.2  1.1n 0  5n 0  5.1n 1.2  9n 1.2  9.1n 0)
Vin2 in2 0 PWL(0 1.2  3n 1.2  3.1n 0  11n 0  11.1n 1.2)

* ---- plain Seitz mutex -------------------------------------------------------
.subckt mutex_plain r1 r2 g1 g2 vdd vss
Xnd1 o1 r1 o2 vdd vss sg13g2_nand2_1
Xnd2 o2 r2 o1 vdd vss sg13g2_nand2_1
* filter: XM d g s b
XPG1 g1 o1 o2 vdd sg13_lv_pmos w=1.12u l=0.13u
XNG1 g1 o1 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPG2 g2 o2 o1 vdd sg13_lv_pmos w=1.12u l=0.13u
XNG2 g2 o2 vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* ---- series form: filter PMOS, then a PMOS gated by the other grant pin -------
.subckt mutex_series r1 r2 g1 g2 vdd vss
Xnd1 o1 r1 o2 vdd vss sg13g2_nand2_1
Xnd2 o2 r2 o1 vdd vss sg13g2_nand2_1
XPG1 m1 o1 o2 vdd sg13_lv_pmos w=1.12u l=0.13u
XPH1 g1 g2 m1 vdd sg13_lv_pmos w=1.12u l=0.13u
XNG1 g1 o1 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPG2 m2 o2 o1 vdd sg13_lv_pmos w=1.12u l=0.13u
XPH2 g2 g1 m2 vdd sg13_lv_pmos w=1.12u l=0.13u
XNG2 g2 o2 vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* ---- NOR form: series form plus an NMOS gated by the other grant pin ---------
.subckt mutex_nor r1 r2 g1 g2 vdd vss
Xnd1 o1 r1 o2 vdd vss sg13g2_nand2_1
Xnd2 o2 r2 o1 vdd vss sg13g2_nand2_1
XPG1 m1 o1 o2 vdd sg13_lv_pmos w=1.12u l=0.13u
XPH1 g1 g2 m1 vdd sg13_lv_pmos w=1.12u l=0.13u
XNG1 g1 o1 vss vss sg13_lv_nmos w=0.74u l=0.13u
XNH1 g1 g2 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPG2 m2 o2 o1 vdd sg13_lv_pmos w=1.12u l=0.13u
XPH2 g2 g1 m2 vdd sg13_lv_pmos w=1.12u l=0.13u
XNG2 g2 o2 vss vss sg13_lv_nmos w=0.74u l=0.13u
XNH2 g2 g1 vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* ---- three benches: drivers, cell, loads (G1 300 fF, G2 5 fF) ----------------
XD1p r1p in1 vdd vss sg13g2_inv_1
XD2p r2p in2 vdd vss sg13g2_inv_1
XMp r1p r2p g1p g2p vdd vss mutex_plain
CG1p g1p 0 300f
CG2p g2p 0 5f
Bmnp mnp 0 V = min(v(g1p), v(g2p)) / {vdd}

XD1s r1s in1 vdd vss sg13g2_inv_1
XD2s r2s in2 vdd vss sg13g2_inv_1
XMs r1s r2s g1s g2s vdd vss mutex_series
CG1s g1s 0 300f
CG2s g2s 0 5f
Bmns mns 0 V = min(v(g1s), v(g2s)) / {vdd}

XD1n r1n in1 vdd vss sg13g2_inv_1
XD2n r2n in2 vdd vss sg13g2_inv_1
XMn r1n r2n g1n g2n vdd vss mutex_nor
CG1n g1n 0 300f
CG2n g2n 0 5f
Bmnn mnn 0 V = min(v(g1n), v(g2n)) / {vdd}

* fixed step: at most 2 ps (the characterisation allows up to 10 ps)
.tran 2p 16n 0 2p

* ---- measurements -----------------------------------------------------------
.meas tran g1_dly_p TRIG v(r1p) VAL=0.6 RISE=1 TARG v(g1p) VAL=0.6 RISE=1
.meas tran a_peak_p MAX v(mnp) FROM=5n TO=9n
.meas tran a_g1f_p WHEN v(g1p)=0.6 FALL=1 TD=5n
.meas tran a_g2r_p WHEN v(g2p)=0.6 RISE=1 TD=5n
.meas tran a_both_p PARAM='max(0, a_g1f_p - a_g2r_p)'
.meas tran a_dly_p TRIG v(r1p) VAL=0.6 FALL=1 TD=5n TARG v(g2p) VAL=0.6 RISE=1 TD=5n
.meas tran b_peak_p MAX v(mnp) FROM=11n TO=16n
.meas tran b_g2f_p WHEN v(g2p)=0.6 FALL=1 TD=11n
.meas tran b_g1r_p WHEN v(g1p)=0.6 RISE=1 TD=11n
.meas tran b_both_p PARAM='max(0, b_g2f_p - b_g1r_p)'
.meas tran b_dly_p TRIG v(r2p) VAL=0.6 FALL=1 TD=11n TARG v(g1p) VAL=0.6 RISE=1 TD=11n
.meas tran end_g1_p FIND v(g1p) AT=16n
.meas tran end_g2_p FIND v(g2p) AT=16n

.meas tran g1_dly_s TRIG v(r1s) VAL=0.6 RISE=1 TARG v(g1s) VAL=0.6 RISE=1
.meas tran a_peak_s MAX v(mns) FROM=5n TO=9n
.meas tran a_g1f_s WHEN v(g1s)=0.6 FALL=1 TD=5n
.meas tran a_g2r_s WHEN v(g2s)=0.6 RISE=1 TD=5n
.meas tran a_both_s PARAM='max(0, a_g1f_s - a_g2r_s)'
.meas tran a_dly_s TRIG v(r1s) VAL=0.6 FALL=1 TD=5n TARG v(g2s) VAL=0.6 RISE=1 TD=5n
.meas tran b_peak_s MAX v(mns) FROM=11n TO=16n
.meas tran b_g2f_s WHEN v(g2s)=0.6 FALL=1 TD=11n
.meas tran b_g1r_s WHEN v(g1s)=0.6 RISE=1 TD=11n
.meas tran b_both_s PARAM='max(0, b_g2f_s - b_g1r_s)'
.meas tran b_dly_s TRIG v(r2s) VAL=0.6 FALL=1 TD=11n TARG v(g1s) VAL=0.6 RISE=1 TD=11n
.meas tran end_g1_s FIND v(g1s) AT=16n
.meas tran end_g2_s FIND v(g2s) AT=16n

.meas tran g1_dly_n TRIG v(r1n) VAL=0.6 RISE=1 TARG v(g1n) VAL=0.6 RISE=1
.meas tran a_peak_n MAX v(mnn) FROM=5n TO=9n
.meas tran a_g1f_n WHEN v(g1n)=0.6 FALL=1 TD=5n
.meas tran a_g2r_n WHEN v(g2n)=0.6 RISE=1 TD=5n
.meas tran a_both_n PARAM='max(0, a_g1f_n - a_g2r_n)'
.meas tran a_dly_n TRIG v(r1n) VAL=0.6 FALL=1 TD=5n TARG v(g2n) VAL=0.6 RISE=1 TD=5n
.meas tran b_peak_n MAX v(mnn) FROM=11n TO=16n
.meas tran b_g2f_n WHEN v(g2n)=0.6 FALL=1 TD=11n
.meas tran b_g1r_n WHEN v(g1n)=0.6 RISE=1 TD=11n
.meas tran b_both_n PARAM='max(0, b_g2f_n - b_g1r_n)'
.meas tran b_dly_n TRIG v(r2n) VAL=0.6 FALL=1 TD=11n TARG v(g1n) VAL=0.6 RISE=1 TD=11n
.meas tran end_g1_n FIND v(g1n) AT=16n
.meas tran end_g2_n FIND v(g2n) AT=16n

.control
set num_threads=1
run
echo "vdd = 1.2"
echo "c_g1 = 300e-15"
echo "c_g2 = 5e-15"
quit
.endc

.end
