* kniq_pfd: tri-state phase-frequency detector with a reset delay, complementary outputs for the
* pump's switches, and a sampled early/late decision.
*
* What it does: UP rises on REF's rising edge, DN on FB's; when both are high the reset (the AND of
* the two, through a pair of kit NANDs and a NAND of the cell's own devices) ends both, so the width
* difference UP - DN is the phase offset and both carry a short equal pulse at zero offset. UPB and
* DNB are the complements, aligned with UP and DN, for the pump's transmission-gate steering
* switches. EARLY is FB sampled by a kit flip-flop on REF's rising edge: 1 when FB rose before REF
* (the line is too fast), held for a cycle.
* CLR high holds the reset: both edge cells cleared, UP and DN low, UPB and DNB high, whatever REF
* and FB do; the pump then steers both currents into its dummy node. kniq_ana drives CLR high while
* PRESET is high or EN low, so the IP has a defined state from power-up (before CLR the PFD could
* power up with DN high and drain VCTRL). With CLR low its DC operating point expects REF and FB
* low (the precharged, not-fired state); with CLR high it has one.
*
* Two instances in kniq_ana: one on the rising edges (REF = ref, FB = fb: the loop-side tap outputs of T0P
* and T4N), whose EARLY goes to the logic, and one on the falling edges (ref_n and fb_n, of T0N
* and T4P), whose EARLY only loads a
* dummy; each drives its own kniq_cp.
*
* Topology:
*   inputs:    REF and FB each through a kit INVx1 and INVx2 (ref_ck, fb_ck), so that the receiver
*              and the line see a small load and both paths are equal.
*   edge cell: (one for REF, one for FB) up_pre is precharged high through two PMOS in series (gates
*              rst and ref_ck) and pulled low by rst; up_fire_n is pulled high by a PMOS on up_pre
*              and low by an NMOS stack (gates ref_ck and up_pre), so REF rising fires it and rst
*              clears it; a weak keeper (inverter of up_i back onto up_fire_n) holds it in between.
*   outputs:   up_fire_n -> inverter (up_i) -> inverter -> UPB, and up_fire_n -> always-on
*              transmission gate (up_t) -> inverter -> UP: two stages each, so UP and UPB cross
*              together. DN and DNB the same from dn_fire_n.
*   reset:     rst = AND(up_i, dn_i) OR CLR: rst_b = NAND(up_i, dn_i) from two kit NAND2xp5 in
*              parallel with their inputs swapped (up_i on the A pin of one and the B pin of the
*              other), and rst = NAND(rst_b, clr_b) of lvt devices (Nrc_*), clr_b = CLR through a
*              kit INVx1. The swapped pair: a kit NAND's A and B pins gate different places of its
*              NMOS stack and load up_i and dn_i unequally, and up_i and dn_i make UPB and DNB, on
*              whose timing the pump's switching charge depends: with one NAND2xp5 (A on up_i) the
*              PFD and pump put +0.216 fC a comparison on VCTRL at zero offset and the loop locked
*              with FB 7.30 ps early at tt (design note "Closed loop: the static phase error is the
*              reset NAND's unequal load on the PFD's two sides"). The pair stays for that load; the
*              second NAND, a kit NAND2x1 (rvt) up to commit 3c478a9, is the cell's own (below).
*   EARLY:     kit DFFHQNx1 (CLK = ref_ck, D = fb_ck) and a kit INVx1; dummy kit inverters on
*              ref_ck (INVx1) and fb_ck (INVxp67) make the gate load on the two paths equal
*              (7 fins each: two flip-flop clock or D inputs plus the dummy).
*
* The reset pulse (UP and DN at zero offset, mean width at vdd/2) is the fired edge cell's loop:
* up_fire_n falling -> up_i -> rst_b -> rst -> up_pre -> up_fire_n rising. A scratch transient of
* bench pfd's circuit (tt_0.70V_25C, off = 0, seventh cycle, transistors) timed each stage at vdd/2:
*   stage                          commit 3c478a9's tree   this netlist
*   up_fire_n -> up_i (inverter)   9.6 ps                  5.4 ps
*   up_i -> rst_b (NAND2xp5 pair)  12.8 ps                 8.7 ps
*   rst_b -> rst (second NAND)     12.6 ps (kit NAND2x1)   3.9 ps (lvt, Nrc_*)
*   rst -> up_pre (clear NMOS)     4.6 ps                  4.1 ps
*   up_pre -> up_fire_n (pull-up)  6.1 ps                  5.4 ps
*   up_fire_n low                  45.8 ps                 27.6 ps
* The reset must not be made shorter than its edge cells' and outputs' settling: where the clear
* starts while up_fire_n and up_t still settle from the fire, the side that fired earlier (more
* settled) clears and falls later, and the transfer bows near zero: the kit NAND2x1 alone replaced
* by the lvt NAND, with these nodes' devices as they were, gave a 31.5 ps pulse at tt with a gain
* of 1.10 over |off| <= 10 ps and a bow of 0.90 ps (attempt 1 of design note "PFD: a shorter reset
* pulse"). UP and DN must also reach the rail at the pump within the pulse (below).
*
* Devices (all l=20n unless stated):
*   edge cells: precharge PMOS lvt 3 fins, clear NMOS lvt 3 fins, fire stack NMOS lvt 8 + 8 fins,
*     pull-up PMOS lvt 8 fins: the fire and the clear settle up_fire_n within the short pulse. With
*     4 + 4 and 4 fins and a 31.5 ps pulse up_fire_n was still 35 to 43 mV above VSS when rst rose
*     (tt, scratch transient above), and 0.4 ps of each side's clear depended on when it had fired.
*     The 8-fin stack loads ref_ck and fb_ck alike (the EARLY flip-flop's balance is kept).
*     Keeper rvt l=40n 1 fin each side: weak enough that the fire stack and pull-up win at once.
*   up_i / dn_i inverters lvt 9 fins: they drive the output inverter and the NAND pair, and with
*     9 fins UPB and DNB keep their timing against UP and DN (table below) after the 2-fin gates.
*   output inverters lvt 8 fins: UP/UPB/DN/DNB each drive two 24-fin transmission-gate gates of the pump.
*   Alignment gates lvt 2 fins (NMOS and PMOS): with 1 fin, up_t (a 1-fin gate into the 16 fins of
*     the output inverter) settled slowly, and UP's fall depended on how long UP had been high
*     (0.5 ps at off = +-10 ps with a 31.5 ps pulse). With 2 fins and the 4-fin up_i inverter UP
*     rose 3.9 ps before UPB fell (tt); the up_i inverter at 9 fins brings them back (table). The
*     pump's switching charge follows this alignment closely: in scratch variants of this netlist
*     (these edge cells, 2-fin gates, an 8-fin up_i inverter) the lock deck's zero (below) was
*     +0.40 ps at tt, and with the gates' PMOS at 1 fin, where UPB's rise led UP's fall by some
*     2 ps more, -7.31 ps.
*   Lead of UPB over UP and of DNB over DN at vdd/2 (scratch transient of bench pfd's circuit,
*   off = 0, transistors; rise: UP rising after UPB falling; fall: UP falling after UPB rising):
*   corner          UP rise / fall        DN rise / fall        (commit 3c478a9's tree)
*   tt_0.70V_25C    +0.79 / +1.67 ps      +1.70 / +0.85 ps      (+0.67 / +2.36, +2.09 / +1.10)
*   ss_0.665V_100C  +0.92 / +2.22 ps      +2.22 / +0.86 ps      (+0.29 / +3.31, +2.34 / +1.30)
*   ff_0.735V_0C    +0.62 / +1.27 ps      +1.31 / +0.77 ps      (+0.68 / +1.70, +1.73 / +0.89)
*   Reset NAND (Nrc_*): PMOS on rst_b 6 fins raises rst (the four edge-cell gates of 3 fins and
*     their wire) in 3.9 ps at tt, against 12.6 ps for the kit NAND2x1's one 3-fin rvt PMOS; the
*     NMOS stack 3 + 3 fins (rst's fall ends the reset, with time to spare) and the 2-fin PMOS on
*     clr_b (CLR holds rst high statically) keep rst_b's load at the NAND2x1 A pin's 9 fins.
*
* Figures (benches/pfd.sp: 4 GHz, 15 ps edges through two kit inverters, the pump and a kit
* flip-flop as loads, CLR high at the operating point and released at 20 ps; d = mean UP width -
* mean DN width, off = FB delay after REF; this netlist through `signoff sim ... pfd` at each
* corner, the tree of the commit that brought it (parent 3c478a9), transistors; in brackets the
* same bench on commit 3c478a9's tree):
*   corner          gain (|off|<=10)  slope (|off|>=10)  offset          bow             reset pulse     dead zone
*   tt_0.70V_25C    1.030 (1.017)     1.005 (1.005)      0.84 (1.37) ps  0.39 (0.35) ps  26.7 (44.4) ps  none
*   ss_0.665V_100C  1.035 (1.018)     1.007 (1.001)      1.33 (2.08) ps  0.56 (0.60) ps  35.3 (60.6) ps  none
*   ff_0.735V_0C    1.030 (1.023)     1.006 (1.007)      0.56 (0.94) ps  0.35 (0.32) ps  21.6 (34.8) ps  none
*   offset: the intercept of the line over |off| >= 10 ps (UP wider); bow: the largest distance of
*   any point from that line (nonlin_ps); reset pulse: the equal UP and DN pulse at off = 0; dead
*   zone: none means the gain of every +-off pair down to 0.5 ps stays within 20 % of the slope.
*   EARLY correct (early_ok = 1) and every pulse width found (bad_meas = 0) at every corner; with
*   CLR high and FB 20 ps early UP and DN stayed at or below 0.16 / 0.15 / 0.20 mV (clr_ok = 1).
*   With doubled wire loads (-D wire=2) at ss_0.665V_100C: reset pulse 39.6 ps, gain 1.036, bow
*   0.54 ps, no dead zone. The offset's cause is the pump's unequal load on UP and DN (design note
*   "PFD: UP wider than DN at zero offset").
*   At the pump (the same bench's circuit, scratch transient, off = 0, transistors): UP and DN stay
*   above 98 % of VDD for at least 12.5 ps (tt), 16.2 ps (ss) and 9.6 ps (ff) of the pulse, UPB and
*   DNB below 2 % for at least 17.4, 22.7 and 13.9 ps. The pump's charge a cycle against offset
*   (same circuit, ss, VCTRL held at 0.33 V): the gain of the +-0.5 ps pair is 1.09 times that of
*   the +-20 ps pair (1.06 on commit 3c478a9's tree): no dead zone at the pump either.
*   The lock deck of benches/ppbench.py (both PFDs and pumps, no mismatch, run_lock through
*   signoff's environment): zero of the charge line -1.75 / +0.42 / -2.26 ps at tt / ss / ff
*   (-1.89 / +0.36 / -2.20 ps on commit 3c478a9's tree). Under threshold mismatch (the same lock
*   deck with benches/ppbench.py's draws, seeds 1 to 8) the zero's sigma is 2.15 / 2.99 / 1.70 ps
*   (3.54 / 4.98 / 2.79 ps on commit 3c478a9's tree): it falls with the pulse.
.subckt kniq_pfd REF FB UP UPB DN DNB EARLY VDD VSS CLR
* input buffers, equal on both inputs
xref_b1 VSS VDD REF ref_b INVx1_ASAP7_75t_R
xref_b2 VSS VDD ref_b ref_ck INVx2_ASAP7_75t_R
xfb_b1 VSS VDD FB fb_b INVx1_ASAP7_75t_R
xfb_b2 VSS VDD fb_b fb_ck INVx2_ASAP7_75t_R
* up edge cell: up_pre precharged high while rst and REF are low; REF rising pulls up_fire_n low
Nup_h up_head rst VDD VDD pmos_lvt l=20n nfin=3
Nup_hr up_pre ref_ck up_head VDD pmos_lvt l=20n nfin=3
Nup_r up_pre rst VSS VSS nmos_lvt l=20n nfin=3
Nup_p up_fire_n up_pre VDD VDD pmos_lvt l=20n nfin=8
Nup_e up_fire_n ref_ck up_foot VSS nmos_lvt l=20n nfin=8
Nup_f up_foot up_pre VSS VSS nmos_lvt l=20n nfin=8
Nup_kp up_fire_n up_i VDD VDD pmos_rvt l=40n nfin=1
Nup_kn up_fire_n up_i VSS VSS nmos_rvt l=40n nfin=1
* dn edge cell, the same on FB
Ndn_h dn_head rst VDD VDD pmos_lvt l=20n nfin=3
Ndn_hr dn_pre fb_ck dn_head VDD pmos_lvt l=20n nfin=3
Ndn_r dn_pre rst VSS VSS nmos_lvt l=20n nfin=3
Ndn_p dn_fire_n dn_pre VDD VDD pmos_lvt l=20n nfin=8
Ndn_e dn_fire_n fb_ck dn_foot VSS nmos_lvt l=20n nfin=8
Ndn_f dn_foot dn_pre VSS VSS nmos_lvt l=20n nfin=8
Ndn_kp dn_fire_n dn_i VDD VDD pmos_rvt l=40n nfin=1
Ndn_kn dn_fire_n dn_i VSS VSS nmos_rvt l=40n nfin=1
* up outputs: UPB through two inverters, UP through an always-on transmission gate and one inverter
Nup_ip up_i up_fire_n VDD VDD pmos_lvt l=20n nfin=9
Nup_in up_i up_fire_n VSS VSS nmos_lvt l=20n nfin=9
Nupb_p UPB up_i VDD VDD pmos_lvt l=20n nfin=8
Nupb_n UPB up_i VSS VSS nmos_lvt l=20n nfin=8
Nup_tn up_fire_n VDD up_t VSS nmos_lvt l=20n nfin=2
Nup_tp up_fire_n VSS up_t VDD pmos_lvt l=20n nfin=2
Nup_op UP up_t VDD VDD pmos_lvt l=20n nfin=8
Nup_on UP up_t VSS VSS nmos_lvt l=20n nfin=8
* dn outputs, the same
Ndn_ip dn_i dn_fire_n VDD VDD pmos_lvt l=20n nfin=9
Ndn_in dn_i dn_fire_n VSS VSS nmos_lvt l=20n nfin=9
Ndnb_p DNB dn_i VDD VDD pmos_lvt l=20n nfin=8
Ndnb_n DNB dn_i VSS VSS nmos_lvt l=20n nfin=8
Ndn_tn dn_fire_n VDD dn_t VSS nmos_lvt l=20n nfin=2
Ndn_tp dn_fire_n VSS dn_t VDD pmos_lvt l=20n nfin=2
Ndn_op DN dn_t VDD VDD pmos_lvt l=20n nfin=8
Ndn_on DN dn_t VSS VSS nmos_lvt l=20n nfin=8
* reset: both fired, through a kit NAND and a second NAND of lvt devices that CLR (inverted) also
* holds high: rst = AND(up_i, dn_i) OR CLR. The first NAND is two kit NAND2xp5 in parallel with
* their inputs swapped, so that up_i and dn_i each drive one A pin and one B pin (equal loads)
xrst_nand VSS VDD up_i dn_i rst_b NAND2xp5_ASAP7_75t_R
xrst_nand_s VSS VDD dn_i up_i rst_b NAND2xp5_ASAP7_75t_R
Nrc_p rst rst_b VDD VDD pmos_lvt l=20n nfin=6
Nrc_pc rst clr_b VDD VDD pmos_lvt l=20n nfin=2
Nrc_n1 rst rst_b rc_m VSS nmos_lvt l=20n nfin=3
Nrc_n2 rc_m clr_b VSS VSS nmos_lvt l=20n nfin=3
xclr_inv VSS VDD CLR clr_b INVx1_ASAP7_75t_R
* EARLY: FB sampled on REF rising; dummy inverters even out the loads on ref_ck and fb_ck
xearly_ff VSS VDD ref_ck fb_ck early_qn DFFHQNx1_ASAP7_75t_R
xearly_inv VSS VDD early_qn EARLY INVx1_ASAP7_75t_R
xref_dummy VSS VDD ref_ck ref_dummy INVx1_ASAP7_75t_R
xfb_dummy VSS VDD fb_ck fb_dummy INVxp67_ASAP7_75t_R
* wire loads
Cw_ref_b ref_b VSS {c_wire*wire_k}
Cw_ref_ck ref_ck VSS {c_wire*wire_k}
Cw_fb_b fb_b VSS {c_wire*wire_k}
Cw_fb_ck fb_ck VSS {c_wire*wire_k}
Cw_up_head up_head VSS {c_wire*wire_k}
Cw_up_pre up_pre VSS {c_wire*wire_k}
Cw_up_fire_n up_fire_n VSS {c_wire*wire_k}
Cw_up_foot up_foot VSS {c_wire*wire_k}
Cw_dn_head dn_head VSS {c_wire*wire_k}
Cw_dn_pre dn_pre VSS {c_wire*wire_k}
Cw_dn_fire_n dn_fire_n VSS {c_wire*wire_k}
Cw_dn_foot dn_foot VSS {c_wire*wire_k}
Cw_up_i up_i VSS {c_wire*wire_k}
Cw_up_t up_t VSS {c_wire*wire_k}
Cw_dn_i dn_i VSS {c_wire*wire_k}
Cw_dn_t dn_t VSS {c_wire*wire_k}
Cw_rst_b rst_b VSS {c_wire*wire_k}
Cw_rst rst VSS {c_wire*wire_k}
Cw_rc_m rc_m VSS {c_wire*wire_k}
Cw_clr_b clr_b VSS {c_wire*wire_k}
Cw_early_qn early_qn VSS {c_wire*wire_k}
Cw_ref_dummy ref_dummy VSS {c_wire*wire_k}
Cw_fb_dummy fb_dummy VSS {c_wire*wire_k}
Cw_up UP VSS {c_wire*wire_k}
Cw_upb UPB VSS {c_wire*wire_k}
Cw_dn DN VSS {c_wire*wire_k}
Cw_dnb DNB VSS {c_wire*wire_k}
Cw_early EARLY VSS {c_wire*wire_k}
.ends kniq_pfd
