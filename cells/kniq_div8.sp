* kniq_div8 draft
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
* output buffer
xob VSS VDD st3_q CKO BUFx2_ASAP7_75t_R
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
