* kniq_qdet: the shared duty and quadrature detector of KNIQ.
* Not in the IP since commit 362a710: kniq_ana's per-phase trim put a kniq_ddac and a kniq_sdac on
* each buffer input and four kniq_qdet_pp slices, each with its own kniq_cmp, in place of kniq_dac,
* kniq_qdac and kniq_qdet. The cell is kept because the logic's present pair-mode plant
* (model/kniq/plant.py) and bench cosim_integ still model the pair-mode trim that drove it, until
* the per-phase logic is built; no bench of the sign-off configuration uses it.
*
* What it does: one detector serves both correction loops. A select built of transmission gates
* feeds two stacked source-coupled pairs on one tail; the pairs steer the tail current into one of
* two integrating nodes, whose averages over many 4 GHz cycles give a differential output that is
* linear in the duty error (SEL=0, 1) or the quadrature error (SEL=2, 3). OUTP-OUTN:
*   SEL=0: > 0 when PH0's high time exceeds its low time (bottom pair P0/P180, top pair held);
*   SEL=1: > 0 when PH90's high time exceeds half the period (bottom pair P90/P270, top held);
*   SEL=2: > 0 when the spacing PH0 -> PH90 exceeds a quarter period (bottom P0/P180, top
*          P270/P90: the current goes to int_n while XOR(PH0, PH90) is high);
*   SEL=3: the same quantity with the opposite sign, with the pairs' inputs swapped (bottom
*          P90/P270, top P0/P180: XNOR). The detector's own quadrature offset keeps its sign in
*          SEL=2 and SEL=3, so the mean of the two trip points cancels it (see the bench figures).
*   The logic waits settle_ns (below) after each SEL change before it uses DET.
*
* Topology:
*   select:  SEL0/SEL1 buffered by kit inverters; kit NAND2 + inverter decode SEL=2 and SEL=3.
*            bot_p = P0 or P90, bot_n = P180 or P270 (SEL0); top_p = P270 (SEL=2), P0 (SEL=3) or
*            VDD (SEL1=0); top_n = P90, P180 or VSS. Every phase sees two transmission gates.
*   core:    tail sink on VBNCP; bottom pair bot_p/bot_n; two top pairs top_p/top_n on the bottom
*            devices' drains (a Gilbert stack); drains cross-wired to int_p and int_n.
*   load:    a resistor from VDD to each integrating node and a capacitor to VSS: the common
*            mode is self-set by the tail current through the resistors (no feedback loop), and
*            the capacitors average the phases.
*   output:  an RC ripple filter from int_p/int_n to OUTP/OUTN (the comparator's inputs).
*
* Devices and why:
*   Ntail nmos_lvt l=40n nfin=8: four units of the bias contract (15.1 uA measured at tt, its
*     drain near 0.15 V). The first sizing, 8 uA with a 0.40 V common mode, gave a 6 ps offset in
*     the quadrature modes from the top pair's dead zone; 16 uA with the lower common mode gave
*     about 3 to 4 ps, which the SEL=2/SEL=3 pair cancels (design note "Detector: offset from the
*     top pair's dead zone").
*   Nbot_*, Ntop_* nmos_slvt l=20n nfin=2: full-swing gates make them switches; slvt so that
*     the top devices still conduct at their gate crossing with their sources near 0.25 V.
*   Rload 56k: 0.43 V drop at 7.5 uA a side, output common mode about 0.27 V, low enough that the
*     top pair has no dead zone at vdd/2. The tail current comes from the resistor reference
*     of kniq_bias, so the drop (and the common mode) does not move with r_scale.
*     Resistor loads carry no threshold mismatch: a PMOS current-source load's mismatch would
*     add a differential current of several percent of the tail (at 20 mV/sqrt(nfin) and a
*     gm/I near 25 /V, about 35 % / sqrt(nfin) between two loads: many ps of duty offset unless
*     the loads had hundreds of fins), which no select code can chop for the duty modes.
*   Cint 30f: with 56k, tau = 1.7 ns.
*   Rflt 40k, Cflt 40f: tau = 1.6 ns; cuts the 4 GHz (duty) and 8 GHz (quadrature) ripple at
*     the integrating nodes by about 40 and 80 (computed from tau, not measured) before the
*     comparator samples it at a fixed phase.
*   Transmission gates nmos_lvt + pmos_lvt l=20n nfin=2: 4-fin gates did not speed the steering
*     (scratch run, tt); held-level devices and their off dummies nfin=2 balance top_p/top_n.
*
* Figures (benches/det.sp, transistors, schematic with estimated wire loads):
*   tt_0.70V_25C:   gain_q 7.89 mV/ps, offset_q +4.12 ps (SEL=2), -3.78 ps (SEL=3), after the
*                   SEL=2/SEL=3 mean 0.17 ps; gain_d 4.42 mV/ps, offset_d 0.70 ps; settle 7.9 ns;
*                   15.1 uA; output common mode 0.28 V.
*   ss_0.665V_100C: gain_q 6.61, offsets +4.60 / -3.98, mean 0.31 ps; gain_d 3.53, offset_d
*                   1.22 ps; settle 9.2 ns; 11.5 uA; 0.28 V.
*   ff_0.735V_0C:   gain_q 8.84, offsets +3.53 / -3.42, mean 0.05 ps; gain_d 5.04, offset_d
*                   0.47 ps; settle 6.1 ns; 20.5 uA; 0.28 V.
*   Mismatch in bench quad (tt_0.70V_25C, transistors, 20 mV/sqrt(nfin) on every device, on
*     replayed phases; trip points in ps of each mode's quantity, with the seed's comparator):
*     seed 2: SEL 0 -0.57, SEL 1 -1.19, SEL 2 +2.94, SEL 3 -2.74 ps (the SEL 2/3 mean +0.10 ps);
*     gains 6.5, 6.1, 12.9, -12.0 mV/ps; output common mode near 0.155 V (seed 1), below the
*     0.28 V of the nominal design: the tail's and the bias's draws set it.
*   Mismatch (scratch run of the bench deck, tt, SEL=0): +14.1 mV (one sigma, 2 fins) on one
*     bottom device moved the duty output by 2.64 mV, 0.60 ps of high time; about 0.85 ps sigma
*     for the pair. Other devices' mismatch was not run.
.subckt kniq_qdet P0 P90 P180 P270 SEL0 SEL1 OUTP OUTN VBNCP VDD VSS
* ---- select decode (kit cells) ----
xsel0_b VSS VDD SEL0 s0b INVx1_ASAP7_75t_R
xsel0_t VSS VDD s0b s0 INVx1_ASAP7_75t_R
xsel1_b VSS VDD SEL1 s1b INVx1_ASAP7_75t_R
xsel1_t VSS VDD s1b s1 INVx1_ASAP7_75t_R
xq2_b VSS VDD s1 s0b q2b NAND2xp5_ASAP7_75t_R
xq2_t VSS VDD q2b q2 INVx1_ASAP7_75t_R
xq3_b VSS VDD s1 s0 q3b NAND2xp5_ASAP7_75t_R
xq3_t VSS VDD q3b q3 INVx1_ASAP7_75t_R
* ---- transmission gates: bottom pair gates bot_p (P0 or P90) and bot_n (P180 or P270) ----
Nbp0_n bot_p s0b P0 VSS nmos_lvt l=20n nfin=2
Nbp0_p bot_p s0 P0 VDD pmos_lvt l=20n nfin=2
Nbp1_n bot_p s0 P90 VSS nmos_lvt l=20n nfin=2
Nbp1_p bot_p s0b P90 VDD pmos_lvt l=20n nfin=2
Nbn0_n bot_n s0b P180 VSS nmos_lvt l=20n nfin=2
Nbn0_p bot_n s0 P180 VDD pmos_lvt l=20n nfin=2
Nbn1_n bot_n s0 P270 VSS nmos_lvt l=20n nfin=2
Nbn1_p bot_n s0b P270 VDD pmos_lvt l=20n nfin=2
* ---- transmission gates: top pair gates top_p (high, P270 or P0) and top_n (low, P90 or P180) ----
Ntp2_n top_p q2 P270 VSS nmos_lvt l=20n nfin=2
Ntp2_p top_p q2b P270 VDD pmos_lvt l=20n nfin=2
Ntp3_n top_p q3 P0 VSS nmos_lvt l=20n nfin=2
Ntp3_p top_p q3b P0 VDD pmos_lvt l=20n nfin=2
Ntn2_n top_n q2 P90 VSS nmos_lvt l=20n nfin=2
Ntn2_p top_n q2b P90 VDD pmos_lvt l=20n nfin=2
Ntn3_n top_n q3 P180 VSS nmos_lvt l=20n nfin=2
Ntn3_p top_n q3b P180 VDD pmos_lvt l=20n nfin=2
* duty modes (SEL1 = 0): top_p held high, top_n held low; off dummies balance the two nodes' loads
Ntp_hi top_p s1 VDD VDD pmos_lvt l=20n nfin=2
Ntp_dum top_p VSS VSS VSS nmos_lvt l=20n nfin=2
Ntn_lo top_n s1b VSS VSS nmos_lvt l=20n nfin=2
Ntn_dum top_n VDD VDD VDD pmos_lvt l=20n nfin=2
* ---- stacked source-coupled pairs on one tail ----
Nbot_p src_p bot_p tail VSS nmos_slvt l=20n nfin=2
Nbot_n src_n bot_n tail VSS nmos_slvt l=20n nfin=2
Ntop_pp int_n top_p src_p VSS nmos_slvt l=20n nfin=2
Ntop_pn int_p top_n src_p VSS nmos_slvt l=20n nfin=2
Ntop_np int_p top_p src_n VSS nmos_slvt l=20n nfin=2
Ntop_nn int_n top_n src_n VSS nmos_slvt l=20n nfin=2
Ntail tail VBNCP VSS VSS nmos_lvt l=40n nfin=8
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
Cw_s0b s0b VSS {c_wire*wire_k}
Cw_s0 s0 VSS {c_wire*wire_k}
Cw_s1b s1b VSS {c_wire*wire_k}
Cw_s1 s1 VSS {c_wire*wire_k}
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
.ends kniq_qdet
