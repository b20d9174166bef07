* kniq_qdet_pp: one slice of the per-phase duty and quadrature detector. In the IP since commit
* 362a710: kniq_ana has four (xdet0..xdet3, slice k on PA = PHk and PB = PHk+1), on one SEL0/SEL1,
* each into its own kniq_cmp (xcmp0..xcmp3, clocked by CKL) that gives DETk.
*
* What it does: four slices, slice k on PA = PHk and PB = PHk+1 (PH0 -> PH90 -> PH180 -> PH270 ->
* PH0), measure each phase's own high time and each rising-edge spacing k -> k+1. Every phase is
* compared against its own local complement (a kit inverter from the phase inside the slice), not
* against its pair partner (the earlier shared detector, out of the tree since commit 0a14e7e; its
* figures stand in the datasheet) nor against a DC vdd/2 (the earlier attempt, design note
* "Duty: a loop a phase against vdd/2"). OUTP-OUTN, integrated over many 4 GHz cycles:
*   SEL=0: > 0 when PA's high time exceeds half the period (bottom pair PA/PA_b, top pair held);
*   SEL=1: the same quantity with the opposite sign (bottom pair pa_b/pa_bb, pa_bb a second
*          complement from pa_b: the pair's p side sees an overlap of its two gates at the start
*          of its high interval and a gap at its end, as in SEL 0, so that what the pair does
*          with them cancels as an offset; until commit 2271329 SEL 1 swapped PA and pa_b, which
*          reversed that order and left the pair's and tail's spread in the trip: design note
*          "Per-phase detector: the duty chop left the pair's and tail's spread");
*   SEL=2: > 0 when XOR(PA, PB) is high for more than half the period (bottom PA/PA_b, top
*          PB_b/PB), i.e. when s - T/4 + (h_B - h_A)/2 > 0, s the rising spacing PA -> PB, h the
*          high times: with equal duties, when the spacing exceeds a quarter period;
*   SEL=3: the same quantity with the opposite sign, bottom and top swapped (bottom PB/PB_b, top
*          PA/PA_b: XNOR). As in the earlier detector's SEL 2/3, the offset of the top pair's switching
*          against the bottom pair's keeps its sign in trip points of SEL 2 and 3, and an offset
*          of the loads or the comparator changes sign with the output: the mean of the two trip
*          points cancels both. The same holds for SEL 0/1 (the bottom pair's and the loads'
*          offsets).
*   Four slices on one SEL[1:0] serve the four phases at once (four comparators, four DET bits):
*   the logic's round stays four slots (SEL 0, 1, 2, 3), as with the earlier detector, rather than the 16
*   slots that one detector with all 16 modes (4 select bits) would need (design note
*   "Quadrature and duty: a measure a phase").
*
* Topology (one slice):
*   complements: inverters from PA (pa_b), from pa_b (pa_bb, SEL 1 only), from PB (pb_b) and from
*            pb_b (pb_bb, a twin). In the four slices each phase drives two first complements
*            (its own slice's and the previous slice's).
*   select:  SEL0/SEL1 buffered by kit inverters; kit NAND2 + inverter decode SEL=1, 2 and 3.
*            bot_p: PA (SEL 0, 2), pa_b (SEL 1), PB (SEL 3); bot_n: pa_b (SEL 0, 2), pa_bb (SEL 1),
*            pb_b (SEL 3); top_p: pb_b (SEL 2), PA (SEL 3), VDD (SEL1=0); top_n: PB (SEL 2),
*            pa_b (SEL 3), VSS (SEL1=0). PA sees two transmission gates (and the two
*            phase-load dummies' below) and an off dummy,
*            pa_b three and pa_bb's inverter, PB and pb_b two and an off dummy gate each: the two complements carry equal loads, and
*            with the four slices in one mode every phase carries the same load (its own slice's
*            gates and the previous slice's).
*   phase-load dummies: in SEL 0 / 1 / 2 / 3 the real gates put 1 / 0 / 2 / 2 pair-input nodes on
*            each phase (SEL 0: bot_p; SEL 1: none; SEL 2: bot_p and the previous slice's top_n;
*            SEL 3: top_p and the previous slice's bot_p). Two dummies on PA, switched opposite,
*            make it one bottom-pair node and one top-pair node in every SEL: dmt, a replica of a
*            top node, joined to PA while SEL1 = 0 (SEL 0 and 1, when the top pair is held), and
*            dmb, a replica of a bottom node, joined to PA in SEL 1. Each is held at VSS while it
*            is off (no floating node).
*   core:    as the earlier detector: tail sink on VBNCP; bottom pair bot_p/bot_n; two top pairs top_p/top_n
*            on the bottom devices' drains (a Gilbert stack); drains cross-wired to int_p, int_n.
*   load:    a resistor from VDD to each integrating node and a capacitor to VSS (self-set
*            common mode, no feedback loop).
*   output:  an RC ripple filter from int_p/int_n to OUTP/OUTN (the comparator's inputs).
*
* Devices and why:
*   loads, filter and top pairs: the earlier detector's (56k / 30f, 40k / 40f, top pairs nmos_slvt
*     nfin=2): about its settling (7.97 against 7.9 ns on the first cell) and common mode, the top
*     pair out of its dead zone (design note "Detector: offset from the top pair's dead zone").
*   bottom pair nmos_slvt nfin=4 and tail nmos_lvt l=80n nfin=14 (the earlier detector: 2 fins, and 8 at
*     40 nm): the pair and tail carried 0.33 ps of the duty modes' chopped sigma (bench det_pp
*     --part groups, commit 46244ec's cell, tt, 10 seeds), the tail the largest single share
*     (scratch runs: -0.55 ps for +14 mV); 14 fins at 80 nm draw 14.3 uA at a 0.12 V drain from
*     kniq_bias's VBNCP, as 8 fins at 40 nm do, with 5.3 mV of sigma against 7.1.
*   complement inverters: hand-written lvt, 12n/12p from the phases (xinv_a, xinv_b), 6n/6p the
*     second (xinv_c, xinv_d); the cell of commit 46244ec had kit INVx1 (3n/3p rvt). With both
*     gates of the bottom pair swinging rail to rail, the pair's common source sits alike in both
*     halves of the period, which a DC reference did not give (16 to 18 ps of high time short).
*     The chopped duty trip keeps -3/4 of xinv_a's rise-minus-fall delay and +1/4 of xinv_c's, so
*     their threshold offsets, over the phase's edge, set the duty floor: INVx1's was 0.66 ps
*     sigma of the 0.79 ps (groups run above). The sensitivity is the offset over the phase's
*     slope and does not fall with size (each added fin slows the phase's edge): scratch runs
*     estimate 0.66 / 0.43 / 0.37 / 0.34 ps for 3/3 rvt, 8/8, 12/12, 20/20 lvt (design note
*     "Per-phase detector: the complement inverters carried the duty floor, and the phase's edge
*     limits their sizing"); 12/12 costs each phase 48 gate fins (two first complements) in place
*     of 12, about 3.6 fF more at the kit's 0.1 fF a fin. 12n/14p tripped the duty modes +0.70 ps
*     at tt (commit fe7fd92); 12n/12p is the PMOS share that the scratch runs' slope put near zero.
*     A spacing sees both slices' complements alike. xinv_d (pb_b -> pb_bb) is xinv_c's twin, so
*     that pa_b and pb_b carry equal loads.
*   transmission gates: nmos_lvt + pmos_lvt l=20n nfin=2, as in the earlier detector.
*   phase-load dummies (Ndpt*, Ndpb*): each a copy of the real node's devices, so that it loads PA
*     as the real node does: the joining TG (lvt 2n + 2p), the node's other TGs and hold devices
*     as off devices (lvt 2 fins each: 4 on dmt, 4 on dmb, one of them the hold-off nmos), and the
*     pair's input gates with source and drain at VSS (dmt: two nmos_slvt nfin=2 as Ntop_pp and
*     Ntop_np; dmb: one nmos_slvt nfin=4 as Nbot_p); the real gates' sources sit near 0.1 to
*     0.2 V, so these dummies load a little more (SEL 1, both dummies, reads +0.05 to +0.07 ps of
*     delay against SEL 2 and 3 at tt, ss, ff). Without them (the cell of commit 3cfa57c; bench det_pp --part loads,
*     phases through kniq_tap and kniq_buf, tt / ss / ff): the phases' delays moved 0.62 / 0.80 /
*     0.52 ps (rising) and 0.74 / 0.90 / 0.67 ps (falling) between SEL states, their high times
*     0.12 / 0.10 / 0.15 ps; the duty chop's two states differed by +0.05 / +0.04 / +0.06 ps of
*     high time; at rest in SEL 2 or 3 a phase's high time stood +0.07 to +0.12 ps off the duty
*     loop's chopped mean. With them (tt / ss / ff): 0.045 to 0.066 ps of delay, 0.011 to 0.014 ps
*     of high time, the chop's states -0.006 to -0.010 ps apart, at most 0.011 ps off at rest in
*     any SEL, 0.003 to 0.005 ps in SEL 0 and 1 (design note
*     "Per-phase detector: the phases' loads changed with SEL").
*
* Figures (bench det_pp: benches/det_pp.sp run in segments by benches/det_pp.py, four slices on
*   phases from pulse sources through kit inverters, 8 fF a phase, four kniq_cmp, kniq_bias;
*   transistors, schematic with estimated wire loads; trips in ps of each mode's quantity, measured
*   from the phases' edges at the slices' inputs; design note "Quadrature and duty: a measure a
*   phase"):
*   this cell with the phase-load dummies (commit 0270c22), no mismatch, tt, base points, 12 periods
*     of settling a segment (commit 0270c22's bench): SEL 0 / 1 gains +5.09 / -5.00 mV/ps, trips
*     +0.67 / -0.67 ps, chopped -0.00 ps on slice 0 (slices 1 to 3: -0.01 to -0.00 ps); SEL 2 / 3
*     gains +8.58 / -8.47 mV/ps, trips +7.28 / -7.32 ps, chopped -0.02 / +0.01 ps (slices 0, 1) and
*     -0.05 / -0.04 ps (slices 2, 3). Against the cell without them (below) the duty modes' chopped
*     trips moved +0.05 to +0.06 ps (likely the complements no longer seeing PA's edge differ
*     between the chop's two states), the spacing modes' 0.01 ps or less; ss, ff and mismatch were
*     not run on this cell;
*   the cell of commit 3bc8e54 (no phase-load dummies), no mismatch, base points, 12 periods of
*   settling a segment, the settled output with the node resistance fitted a mode (41 to 42 / 35 kohm at tt in the duty /
*   spacing modes, 48 to 50 / 41 at ss, 31 to 32 / 27 at ff):
*     SEL 0 / 1 gains +5.19 / -5.14 (tt), +4.68 / -4.78 (ss), +5.39 / -5.30 mV/ps (ff); chopped duty
*       trips -0.06 / +0.18 / -0.36 ps on slice 0 (slices 1 to 3: -0.06 to -0.05, +0.24 to
*       +0.26, -0.37 ps): what is left of the complements' rise against fall;
*     SEL 2 / 3 gains +8.58 / -8.49 (tt), +7.85 / -7.85 (ss), +9.09 / -9.07 mV/ps (ff); trips +-7.3
*       (tt), +-7.8 (ss), +-6.3 ps (ff) (the top pair's lag, twice the first cells': the 4-fin
*       bottom pair and 80 nm tail); chopped within -0.04 to +0.01 ps (tt), +0.01 to +0.08 ps (ss),
*       -0.02 to -0.00 ps (ff) on the four slices (ff with --max-step 2p);
*   the cell of commit 3bc8e54, mismatch, tt, 10 fixed seeds x 4 slices: chopped duty trip +0.04 ps
*     mean, 0.58 ps sigma (1.78 ps at abs(mean) + 3 sigma; each phase 1.51 to 2.09 ps); chopped
*     spacing trip -0.01 ps, 0.16 ps; the rising spacings at rest with three loops 0.91 to 1.58 ps
*     and the fourth, their remainder, 1.89 ps at abs(mean) + 3 sigma;
*   the cell of commit 46244ec (kit INVx1 complements, 2-fin bottom pair, 8-fin 40 nm tail; bench
*     det_pp with the 56 kohm estimate): duty trips +0.06 to +0.35 / +0.85 to +1.12 / -0.28 to
*     -0.05 ps (tt / ss / ff); under mismatch (tt, 9 seeds x 4 slices) chopped duty +0.32 ps mean,
*     0.79 ps sigma, 0.66 ps of it the complements' (--part groups, 10 seeds), spacing +0.25 ps,
*     0.44 ps (+0.23 ps of it the bench's own bias), the fourth spacing at rest 3.23 ps;
*   the first cell (SEL 1 on pa_b / PA, until commit 2271329; commit 4d43576, 16 periods): chopped
*     duty trips +1.8 / +3.1 / +0.2 ps (tt / ss / ff), under mismatch (tt, 10 seeds x 4 slices)
*     1.18 ps of sigma, 1.50 ps of it the pair and tail's (bench det_pp --part groups, commit
*     c28375f); chopped spacing trip 0.42 ps of sigma; settle 7.97 ns (SEL 0 -> 2, 10 %), output
*     common mode 0.302 V; a neighbour's high time +-2 ps moves the spacing trips by about -+1 ps
*     (the XOR reads s + (h_B - h_A)/2).
.subckt kniq_qdet_pp PA PB SEL0 SEL1 OUTP OUTN VBNCP VDD VSS
* ---- local complements (hand-written lvt inverters; sizes in the header) ----
Ninv_a_n pa_b PA VSS VSS nmos_lvt l=20n nfin=12
Ninv_a_p pa_b PA VDD VDD pmos_lvt l=20n nfin=12
Ninv_b_n pb_b PB VSS VSS nmos_lvt l=20n nfin=12
Ninv_b_p pb_b PB VDD VDD pmos_lvt l=20n nfin=12
* the second complement: SEL 1 compares pa_b against pa_bb
Ninv_c_n pa_bb pa_b VSS VSS nmos_lvt l=20n nfin=6
Ninv_c_p pa_bb pa_b VDD VDD pmos_lvt l=20n nfin=6
* its twin on pb_b: the two complements carry equal loads (an unequal pair made the spacing modes'
* chop leave +1.1 to +1.7 ps: bench det_pp, tt, commit 2271329)
Ninv_d_n pb_bb pb_b VSS VSS nmos_lvt l=20n nfin=6
Ninv_d_p pb_bb pb_b VDD VDD pmos_lvt l=20n nfin=6
* ---- select decode (kit cells) ----
xsel0_b VSS VDD SEL0 s0b INVx1_ASAP7_75t_R
xsel0_t VSS VDD s0b s0 INVx1_ASAP7_75t_R
xsel1_b VSS VDD SEL1 s1b INVx1_ASAP7_75t_R
xsel1_t VSS VDD s1b s1 INVx1_ASAP7_75t_R
xq1_b VSS VDD s1b s0 q1b NAND2xp5_ASAP7_75t_R
xq1_t VSS VDD q1b q1 INVx1_ASAP7_75t_R
xq2_b VSS VDD s1 s0b q2b NAND2xp5_ASAP7_75t_R
xq2_t VSS VDD q2b q2 INVx1_ASAP7_75t_R
xq3_b VSS VDD s1 s0 q3b NAND2xp5_ASAP7_75t_R
xq3_t VSS VDD q3b q3 INVx1_ASAP7_75t_R
* ---- bottom pair gates: bot_p = PA (SEL0=0), pa_b (SEL=1), PB (SEL=3) ----
Nbpa_n bot_p s0b PA VSS nmos_lvt l=20n nfin=2
Nbpa_p bot_p s0 PA VDD pmos_lvt l=20n nfin=2
Nbpac_n bot_p q1 pa_b VSS nmos_lvt l=20n nfin=2
Nbpac_p bot_p q1b pa_b VDD pmos_lvt l=20n nfin=2
Nbpb_n bot_p q3 PB VSS nmos_lvt l=20n nfin=2
Nbpb_p bot_p q3b PB VDD pmos_lvt l=20n nfin=2
* ---- bottom pair gates: bot_n = pa_b (SEL0=0), PA (SEL=1), pb_b (SEL=3) ----
Nbna_n bot_n s0b pa_b VSS nmos_lvt l=20n nfin=2
Nbna_p bot_n s0 pa_b VDD pmos_lvt l=20n nfin=2
Nbnac_n bot_n q1 pa_bb VSS nmos_lvt l=20n nfin=2
Nbnac_p bot_n q1b pa_bb VDD pmos_lvt l=20n nfin=2
Nbnb_n bot_n q3 pb_b VSS nmos_lvt l=20n nfin=2
Nbnb_p bot_n q3b pb_b VDD pmos_lvt l=20n nfin=2
* ---- top pair gates: top_p = pb_b (SEL=2), PA (SEL=3); top_n = PB (SEL=2), pa_b (SEL=3) ----
Ntp2_n top_p q2 pb_b VSS nmos_lvt l=20n nfin=2
Ntp2_p top_p q2b pb_b VDD pmos_lvt l=20n nfin=2
Ntp3_n top_p q3 PA VSS nmos_lvt l=20n nfin=2
Ntp3_p top_p q3b PA VDD pmos_lvt l=20n nfin=2
Ntn2_n top_n q2 PB VSS nmos_lvt l=20n nfin=2
Ntn2_p top_n q2b PB VDD pmos_lvt l=20n nfin=2
Ntn3_n top_n q3 pa_b VSS nmos_lvt l=20n nfin=2
Ntn3_p top_n q3b pa_b VDD pmos_lvt l=20n nfin=2
* duty modes (SEL1 = 0): top_p held high, top_n held low; off dummies balance the two nodes' loads
Ntp_hi top_p s1 VDD VDD pmos_lvt l=20n nfin=2
Ntp_dum top_p VSS VSS VSS nmos_lvt l=20n nfin=2
Ntn_lo top_n s1b VSS VSS nmos_lvt l=20n nfin=2
Ntn_dum top_n VDD VDD VDD pmos_lvt l=20n nfin=2
* off dummy gates: PB and pb_b carry three gates' junctions as PA and pa_b do; PA's third in place
* of SEL 1's gate, which now takes pa_bb
Ndpa_n PA VSS VSS VSS nmos_lvt l=20n nfin=2
Ndpa_p PA VDD VDD VDD pmos_lvt l=20n nfin=2
Ndb_n PB VSS VSS VSS nmos_lvt l=20n nfin=2
Ndb_p PB VDD VDD VDD pmos_lvt l=20n nfin=2
Ndbb_n pb_b VSS VSS VSS nmos_lvt l=20n nfin=2
Ndbb_p pb_b VDD VDD VDD pmos_lvt l=20n nfin=2
* pb_bb carries what pa_bb does (one gate's junctions)
Ndbbb_n pb_bb VSS VSS VSS nmos_lvt l=20n nfin=2
Ndbbb_p pb_bb VDD VDD VDD pmos_lvt l=20n nfin=2
* ---- phase-load dummies, switched opposite to the real gates: PA drives one bottom-pair node and
* one top-pair node in every SEL (with the previous slice's gates on the same phase as its PB) ----
* a top-node replica on PA while SEL1 = 0 (SEL 0 and 1, when the top pair is held): the TG, the
* junctions of the top node's other TG and its hold devices (off), the two top devices' gates
Ndpt_n dmt s1b PA VSS nmos_lvt l=20n nfin=2
Ndpt_p dmt s1 PA VDD pmos_lvt l=20n nfin=2
Ndptx_n dmt VSS VSS VSS nmos_lvt l=20n nfin=2
Ndptx_p dmt VDD VDD VDD pmos_lvt l=20n nfin=2
Ndpth_p dmt VDD VDD VDD pmos_lvt l=20n nfin=2
Ndpth_n dmt s1 VSS VSS nmos_lvt l=20n nfin=2
Ndptg_a VSS dmt VSS VSS nmos_slvt l=20n nfin=2
Ndptg_b VSS dmt VSS VSS nmos_slvt l=20n nfin=2
* a bottom-node replica on PA in SEL 1 (when the bottom pair takes pa_b and pa_bb): the TG, the
* junctions of the bottom node's two other TGs (off), the bottom device's gate
Ndpb_n dmb q1 PA VSS nmos_lvt l=20n nfin=2
Ndpb_p dmb q1b PA VDD pmos_lvt l=20n nfin=2
Ndpbx_n dmb q1b VSS VSS nmos_lvt l=20n nfin=2
Ndpbx_p dmb VDD VDD VDD pmos_lvt l=20n nfin=2
Ndpby_n dmb VSS VSS VSS nmos_lvt l=20n nfin=2
Ndpby_p dmb VDD VDD VDD pmos_lvt l=20n nfin=2
Ndpbg VSS dmb VSS VSS nmos_slvt l=20n nfin=4
* ---- stacked source-coupled pairs on one tail ----
Nbot_p src_p bot_p tail VSS nmos_slvt l=20n nfin=4
Nbot_n src_n bot_n tail VSS nmos_slvt l=20n nfin=4
Ntop_pp int_n top_p src_p VSS nmos_slvt l=20n nfin=2
Ntop_pn int_p top_n src_p VSS nmos_slvt l=20n nfin=2
Ntop_np int_p top_p src_n VSS nmos_slvt l=20n nfin=2
Ntop_nn int_n top_n src_n VSS nmos_slvt l=20n nfin=2
Ntail tail VBNCP VSS VSS nmos_lvt l=80n nfin=14
* ---- loads: resistors to VDD set the common mode; capacitors average the phases ----
Rload_p VDD int_p {56k*r_scale}
Rload_n VDD int_n {56k*r_scale}
Cint_p int_p VSS {30f*c_scale}
Cint_n int_n VSS {30f*c_scale}
* ---- ripple filter to the outputs ----
Rflt_p int_p OUTP {40k*r_scale}
Rflt_n int_n OUTN {40k*r_scale}
Cflt_p OUTP VSS {40f*c_scale}
Cflt_n OUTN VSS {40f*c_scale}
* ---- wire loads on every local net ----
Cw_pa_b pa_b VSS {c_wire*wire_k}
Cw_pb_b pb_b VSS {c_wire*wire_k}
Cw_pa_bb pa_bb VSS {c_wire*wire_k}
Cw_pb_bb pb_bb VSS {c_wire*wire_k}
Cw_s0b s0b VSS {c_wire*wire_k}
Cw_s0 s0 VSS {c_wire*wire_k}
Cw_s1b s1b VSS {c_wire*wire_k}
Cw_s1 s1 VSS {c_wire*wire_k}
Cw_q1b q1b VSS {c_wire*wire_k}
Cw_q1 q1 VSS {c_wire*wire_k}
Cw_q2b q2b VSS {c_wire*wire_k}
Cw_q2 q2 VSS {c_wire*wire_k}
Cw_q3b q3b VSS {c_wire*wire_k}
Cw_q3 q3 VSS {c_wire*wire_k}
Cw_bot_p bot_p VSS {c_wire*wire_k}
Cw_bot_n bot_n VSS {c_wire*wire_k}
Cw_top_p top_p VSS {c_wire*wire_k}
Cw_top_n top_n VSS {c_wire*wire_k}
Cw_src_p src_p VSS {c_wire*wire_k}
Cw_src_n src_n VSS {c_wire*wire_k}
Cw_tail tail VSS {c_wire*wire_k}
Cw_int_p int_p VSS {c_wire*wire_k}
Cw_int_n int_n VSS {c_wire*wire_k}
Cw_outp OUTP VSS {c_wire*wire_k}
Cw_outn OUTN VSS {c_wire*wire_k}
Cw_dmt dmt VSS {c_wire*wire_k}
Cw_dmb dmb VSS {c_wire*wire_k}
.ends kniq_qdet_pp
