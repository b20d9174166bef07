* kniq_div8: TSPC divide-by-8 of KNIQ: CK (ref, the loop-side tap output of T0P, 2 to 4 GHz) to CKO, the logic clock CKL
* (250 to 500 MHz), which also clocks the comparator.
*
* What it does: a ripple counter of three true-single-phase-clock (TSPC) toggle flip-flops. Each
* stage is a positive-edge TSPC flip-flop whose D is its own Q (the first section inverts), so Q
* toggles on every rising edge of its clock:
*   section 1 (p1a, p1b, n1): samp = not Q while the clock is low;
*   section 2 (p2, n2a, n2b): eval precharged high while the clock is low, pulled low at the
*     rising edge when samp is high;
*   section 3 (p3, n3a, n3b): Q = not eval from the rising edge on; Q holds (dynamic) while the
*     clock is low.
* A static inverter after each stage gives the next stage's clock (ck2 = not st1_q, ck3 = not
* st2_q), so stages 2 and 3 toggle on the falling edge of the stage before: st1_q is CK/2, st2_q
* CK/4, st3_q CK/8, each with 50 % duty since each is a toggle. The inverter after stage 3
* (st3_qb, unused) gives stage 3 the same output load as stages 1 and 2. A kit BUFx2 makes CKO
* from st3_q: a cell edge for the logic and comparator, and their load kept off the dynamic Q.
* Any state of the three stage outputs is a valid count, so the divider starts from any state.
*
* Devices and why: every device lvt l=20n nfin=2, the smallest; the load of the first stage on
* CK is 4 gates of 2 fins. The first stage toggles at 5 GHz input at every corner with this
* size; lvt rather than slvt for less leakage on the dynamic nodes, which hold for up to two input
* periods (stage 3's clock is low for two input periods). Kit BUFx2 for the output.
* {c_wire*wire_k} on every inner net and on CKO.
*
* Figures (benches/div.sp: CK from a pulse with 20 ps edges through two kit INVx1, CKO loaded by
* a kit INVx2 and a kniq_cmp; the divider's own supply current):
*   corner          ratio at 1.5/2/4/5 GHz  duty_pct 4 GHz (1.5-5)  idd_ua 1.5/2/4/5 GHz       tr/tf_cko_ps  start_ok_states
*   tt_0.70V_25C    8 / 8 / 8 / 8           49.83 (49.79-49.93)  2.90 / 3.85 / 7.68 / 9.58   12.0 / 9.9    8
*   ss_0.665V_100C  8 / 8 / 8 / 8           49.76 (49.70-49.91)  2.65 / 3.52 / 6.96 / 8.68   17.4 / 14.1   8
*   ff_0.735V_0C    8 / 8 / 8 / 8           49.87 (49.83-49.95)  3.31 / 4.41 / 8.78 / 10.96  9.2 / 7.9     8
.subckt kniq_div8 CK CKO VDD VSS
* stage 1: clock CK; toggles on each rising edge of CK
Nst1_p1a st1_pu st1_q VDD VDD pmos_lvt l=20n nfin=2
Nst1_p1b st1_samp CK st1_pu VDD pmos_lvt l=20n nfin=2
Nst1_n1 st1_samp st1_q VSS VSS nmos_lvt l=20n nfin=2
Nst1_p2 st1_eval CK VDD VDD pmos_lvt l=20n nfin=2
Nst1_n2a st1_eval st1_samp st1_pd2 VSS nmos_lvt l=20n nfin=2
Nst1_n2b st1_pd2 CK VSS VSS nmos_lvt l=20n nfin=2
Nst1_p3 st1_q st1_eval VDD VDD pmos_lvt l=20n nfin=2
Nst1_n3a st1_q CK st1_pd3 VSS nmos_lvt l=20n nfin=2
Nst1_n3b st1_pd3 st1_eval VSS VSS nmos_lvt l=20n nfin=2
Nst1_ni ck2 st1_q VSS VSS nmos_lvt l=20n nfin=2
Nst1_pi ck2 st1_q VDD VDD pmos_lvt l=20n nfin=2
* stage 2: clock ck2; toggles on each rising edge of ck2
Nst2_p1a st2_pu st2_q VDD VDD pmos_lvt l=20n nfin=2
Nst2_p1b st2_samp ck2 st2_pu VDD pmos_lvt l=20n nfin=2
Nst2_n1 st2_samp st2_q VSS VSS nmos_lvt l=20n nfin=2
Nst2_p2 st2_eval ck2 VDD VDD pmos_lvt l=20n nfin=2
Nst2_n2a st2_eval st2_samp st2_pd2 VSS nmos_lvt l=20n nfin=2
Nst2_n2b st2_pd2 ck2 VSS VSS nmos_lvt l=20n nfin=2
Nst2_p3 st2_q st2_eval VDD VDD pmos_lvt l=20n nfin=2
Nst2_n3a st2_q ck2 st2_pd3 VSS nmos_lvt l=20n nfin=2
Nst2_n3b st2_pd3 st2_eval VSS VSS nmos_lvt l=20n nfin=2
Nst2_ni ck3 st2_q VSS VSS nmos_lvt l=20n nfin=2
Nst2_pi ck3 st2_q VDD VDD pmos_lvt l=20n nfin=2
* stage 3: clock ck3; toggles on each rising edge of ck3
Nst3_p1a st3_pu st3_q VDD VDD pmos_lvt l=20n nfin=2
Nst3_p1b st3_samp ck3 st3_pu VDD pmos_lvt l=20n nfin=2
Nst3_n1 st3_samp st3_q VSS VSS nmos_lvt l=20n nfin=2
Nst3_p2 st3_eval ck3 VDD VDD pmos_lvt l=20n nfin=2
Nst3_n2a st3_eval st3_samp st3_pd2 VSS nmos_lvt l=20n nfin=2
Nst3_n2b st3_pd2 ck3 VSS VSS nmos_lvt l=20n nfin=2
Nst3_p3 st3_q st3_eval VDD VDD pmos_lvt l=20n nfin=2
Nst3_n3a st3_q ck3 st3_pd3 VSS nmos_lvt l=20n nfin=2
Nst3_n3b st3_pd3 st3_eval VSS VSS nmos_lvt l=20n nfin=2
Nst3_ni st3_qb st3_q VSS VSS nmos_lvt l=20n nfin=2
Nst3_pi st3_qb st3_q VDD VDD pmos_lvt l=20n nfin=2
* output buffer: a kit cell edge on CKO
xob VSS VDD st3_q CKO BUFx2_ASAP7_75t_R
* wire loads on every inner net and on CKO
Cst1_pu st1_pu VSS {c_wire*wire_k}
Cst1_samp st1_samp VSS {c_wire*wire_k}
Cst1_eval st1_eval VSS {c_wire*wire_k}
Cst1_pd2 st1_pd2 VSS {c_wire*wire_k}
Cst1_pd3 st1_pd3 VSS {c_wire*wire_k}
Cst1_q st1_q VSS {c_wire*wire_k}
Cst2_pu st2_pu VSS {c_wire*wire_k}
Cst2_samp st2_samp VSS {c_wire*wire_k}
Cst2_eval st2_eval VSS {c_wire*wire_k}
Cst2_pd2 st2_pd2 VSS {c_wire*wire_k}
Cst2_pd3 st2_pd3 VSS {c_wire*wire_k}
Cst2_q st2_q VSS {c_wire*wire_k}
Cst3_pu st3_pu VSS {c_wire*wire_k}
Cst3_samp st3_samp VSS {c_wire*wire_k}
Cst3_eval st3_eval VSS {c_wire*wire_k}
Cst3_pd2 st3_pd2 VSS {c_wire*wire_k}
Cst3_pd3 st3_pd3 VSS {c_wire*wire_k}
Cst3_q st3_q VSS {c_wire*wire_k}
Cck2 ck2 VSS {c_wire*wire_k}
Cck3 ck3 VSS {c_wire*wire_k}
Cst3_qb st3_qb VSS {c_wire*wire_k}
Ccko CKO VSS {c_wire*wire_k}
.ends kniq_div8
