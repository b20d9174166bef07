* kniq_pfd: tri-state phase-frequency detector with a reset delay, complementary outputs for the
* pump's switches, and a sampled early/late decision.
*
* What it does: UP rises on REF's rising edge, DN on FB's; when both are high the reset (the AND of
* the two, through two kit NANDs) ends both, so the width difference UP - DN is the phase
* offset and both carry a short equal pulse at zero offset. UPB and DNB are the complements, aligned
* with UP and DN, for the pump's transmission-gate steering switches. EARLY is FB sampled by a kit
* flip-flop on REF's rising edge: 1 when FB rose before REF (the line is too fast), held for a cycle.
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
*              other), and a kit NAND2x1 (rst = NAND(rst_b, clr_b)), clr_b = CLR through a kit
*              INVx1. The NAND2x1 stands where an INVx1 was: one 3-fin PMOS raises rst, as the
*              inverter's did, so the overlap pulse is kept; its delay with the edge cell's sets the
*              pulse. The swapped pair: a kit NAND's A and B pins gate different places of its
*              NMOS stack and load up_i and dn_i unequally, and up_i and dn_i make UPB and DNB, on
*              whose timing the pump's switching charge depends: with one NAND2xp5 (A on up_i) the
*              PFD and pump put +0.216 fC a comparison on VCTRL at zero offset and the loop locked
*              with FB 7.30 ps early at tt (design note "Closed loop: the static phase error is the
*              reset NAND's unequal load on the PFD's two sides").
*   EARLY:     kit DFFHQNx1 (CLK = ref_ck, D = fb_ck) and a kit INVx1; dummy kit inverters on
*              ref_ck (INVx1) and fb_ck (INVxp67) make the gate load on the two paths equal
*              (7 fins each: two flip-flop clock or D inputs plus the dummy).
*
* Devices (all l=20n unless stated):
*   edge cells: precharge PMOS lvt 3 fins, clear NMOS lvt 3 fins, fire stack NMOS lvt 4 + 4 fins,
*     pull-up PMOS lvt 4 fins: REF (buffered) to up_fire_n falling in about 8 ps at tt.
*     Keeper rvt l=40n 1 fin each side: weak enough that the fire stack and pull-up win at once.
*   up_i / dn_i inverters lvt 4 fins (they drive the output inverter and the NAND);
*   output inverters lvt 8 fins: UP/UPB/DN/DNB each drive two 24-fin transmission-gate gates of the pump.
*   Alignment gates lvt 1 fin (NMOS and PMOS): sized so that the gate plus inverter matches the two
*     inverters; with 2 fins UP led UPB by 3.3 ps, with 1 fin by under 1 ps (scratch transient, tt,
*     1.5 fF loads).
*
* Figures (benches/pfd.sp: 4 GHz, 15 ps edges through two kit inverters, the pump and a kit
* flip-flop as loads, CLR low from a kit inverter; d = mean UP width - mean DN width, off = FB
* delay after REF). The table is from the design before CLR (an INVx1 in the reset); the run of
* the design with CLR is below it:
*   corner          gain (|off|<=10)  slope (|off|>=10)  offset  d at 0   bow     reset pulse  dead zone
*   tt_0.70V_25C    1.036 ps/ps       1.011 ps/ps        0.90 ps  1.13 ps  0.42 ps  40.0 ps     none
*   ss_0.665V_100C  1.037 ps/ps       1.013 ps/ps        1.36 ps  1.70 ps  0.54 ps  54.5 ps     none
*   ff_0.735V_0C    1.044 ps/ps       1.013 ps/ps        0.60 ps  0.79 ps  0.41 ps  31.4 ps     none
*   offset: the intercept of the line over |off| >= 10 ps (UP wider); bow: the largest distance of
*   any point from that line (nonlin_ps); reset pulse: the equal UP and DN pulse at off = 0; dead
*   zone: none means the gain of every +-off pair down to 0.5 ps stays within 20 % of the slope.
*   d crosses zero at off = -1.0 ps (tt), -1.6 ps (ss), -0.8 ps (ff): with matched pump currents the
*   loop settles with FB that much before REF. EARLY is high at off = -20 ps and low at +20 ps at
*   every corner (early_ok = 1), and every pulse width was found (bad_meas = 0).
*   With CLR (this netlist; benches/pfd.sp at tt_0.70V_25C, CLR high at the operating point and
*   released at 20 ps; ss and ff not re-run):
*   tt_0.70V_25C    1.016 ps/ps       1.006 ps/ps        0.90 ps  1.12 ps  0.30 ps  47.7 ps     none
*   The NAND2x1 in the reset is slower than the INVx1 it replaced: the reset pulse grew by 7.7 ps;
*   the offset did not move. EARLY correct, bad_meas = 0. With CLR high and FB 20 ps early, UP and DN
*   stayed at or below 0.11 mV (clr_ok = 1). The offset's cause is the pump's unequal load on UP
*   and DN (design note "PFD: UP wider than DN at zero offset").
*   With the reset NAND of equal loads (this netlist; benches/pfd.sp through `signoff sim ... pfd`,
*   commit 9f3be68's tree, every corner; gain, offset, bow, reset pulse, dead zone as above):
*   tt_0.70V_25C    1.017 ps/ps       1.005 ps/ps        1.37 ps           0.35 ps  44.4 ps     none
*   ss_0.665V_100C  1.018 ps/ps       1.001 ps/ps        2.08 ps           0.60 ps  60.6 ps     none
*   ff_0.735V_0C    1.023 ps/ps       1.007 ps/ps        0.94 ps           0.32 ps  34.8 ps     none
*   EARLY correct and bad_meas = 0 at every corner; clr_ok = 1 (UP and DN at most 0.11 / 0.11 /
*   0.13 mV). The widths' offset at vdd/2 grew, while the charge at zero offset that the pump puts
*   on VCTRL fell, and with it the closed loop's static error (-7.30 to -1.92 ps at tt).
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
Nup_p up_fire_n up_pre VDD VDD pmos_lvt l=20n nfin=4
Nup_e up_fire_n ref_ck up_foot VSS nmos_lvt l=20n nfin=4
Nup_f up_foot up_pre VSS VSS nmos_lvt l=20n nfin=4
Nup_kp up_fire_n up_i VDD VDD pmos_rvt l=40n nfin=1
Nup_kn up_fire_n up_i VSS VSS nmos_rvt l=40n nfin=1
* dn edge cell, the same on FB
Ndn_h dn_head rst VDD VDD pmos_lvt l=20n nfin=3
Ndn_hr dn_pre fb_ck dn_head VDD pmos_lvt l=20n nfin=3
Ndn_r dn_pre rst VSS VSS nmos_lvt l=20n nfin=3
Ndn_p dn_fire_n dn_pre VDD VDD pmos_lvt l=20n nfin=4
Ndn_e dn_fire_n fb_ck dn_foot VSS nmos_lvt l=20n nfin=4
Ndn_f dn_foot dn_pre VSS VSS nmos_lvt l=20n nfin=4
Ndn_kp dn_fire_n dn_i VDD VDD pmos_rvt l=40n nfin=1
Ndn_kn dn_fire_n dn_i VSS VSS nmos_rvt l=40n nfin=1
* up outputs: UPB through two inverters, UP through an always-on transmission gate and one inverter
Nup_ip up_i up_fire_n VDD VDD pmos_lvt l=20n nfin=4
Nup_in up_i up_fire_n VSS VSS nmos_lvt l=20n nfin=4
Nupb_p UPB up_i VDD VDD pmos_lvt l=20n nfin=8
Nupb_n UPB up_i VSS VSS nmos_lvt l=20n nfin=8
Nup_tn up_fire_n VDD up_t VSS nmos_lvt l=20n nfin=1
Nup_tp up_fire_n VSS up_t VDD pmos_lvt l=20n nfin=1
Nup_op UP up_t VDD VDD pmos_lvt l=20n nfin=8
Nup_on UP up_t VSS VSS nmos_lvt l=20n nfin=8
* dn outputs, the same
Ndn_ip dn_i dn_fire_n VDD VDD pmos_lvt l=20n nfin=4
Ndn_in dn_i dn_fire_n VSS VSS nmos_lvt l=20n nfin=4
Ndnb_p DNB dn_i VDD VDD pmos_lvt l=20n nfin=8
Ndnb_n DNB dn_i VSS VSS nmos_lvt l=20n nfin=8
Ndn_tn dn_fire_n VDD dn_t VSS nmos_lvt l=20n nfin=1
Ndn_tp dn_fire_n VSS dn_t VDD pmos_lvt l=20n nfin=1
Ndn_op DN dn_t VDD VDD pmos_lvt l=20n nfin=8
Ndn_on DN dn_t VSS VSS nmos_lvt l=20n nfin=8
* reset: both fired, through a kit NAND and a second kit NAND that CLR (inverted) also holds
* high: rst = AND(up_i, dn_i) OR CLR. The first NAND is two kit NAND2xp5 in parallel with their
* inputs swapped, so that up_i and dn_i each drive one A pin and one B pin (equal loads)
xrst_nand VSS VDD up_i dn_i rst_b NAND2xp5_ASAP7_75t_R
xrst_nand_s VSS VDD dn_i up_i rst_b NAND2xp5_ASAP7_75t_R
xrst_clr VSS VDD rst_b clr_b rst NAND2x1_ASAP7_75t_R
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
