* kniq_ana: the whole analog IP of KNIQ (parent; benches .include it, with kniq_line.sp).
*
* Topology (the block diagram of the datasheet):
*   CKP/CKN -> kniq_line (receiver, delay cells with band switches, a kniq_tap on every cell
*   output) -> the tap outputs: ref (t0p), ref_n (t0n), fb (t4n), fb_n (t4p) on the loop side;
*   bi0 (t0p), bi90 (t2p), bi180 (t0n), bi270 (t2n) on the phase side
*   ref and fb -> kniq_pfd (rising edges of t0p, t4n) -> UP/DN -> kniq_cp -> VCTRL on kniq_lcap
*   ref_n and fb_n -> a second kniq_pfd (the falling edges of t0p and t4n) -> a second kniq_cp at
*   the same code into the same VCTRL: the line locks at half a period whatever the input duty
*   (the first PFD alone would lock it at (1 - duty) x period)
*   CLR of both PFDs = PRESET or not EN (kit cells): cleared, UP and DN low, during the preset
*   VCTRL -> kniq_bias -> VBN/VBP (the cells' starving biases); fixed mirrors VBNCP/VBPCP for the
*   pumps and the detector slices' tails (the trim DACs take no bias line); VMID, the preset level of VCTRL
*   ckd (the receiver's output through a kit inverter, ahead of every banded cell) -> kniq_div8 ->
*   CKL (the logic clock, and the comparators' clock): it runs in every band
*   fb -> two dummy kit inverters -> a ripple of four kit toggle flip-flops -> FBACT (FB / 16, the
*   line-activity bit that the band search reads: it stands still when the line passes no clock)
*   bi0, bi90, bi180, bi270 -> kniq_buf -> PH0, PH90, PH180, PH270, with the per-phase trim's two
*   actuators on each buffer input: a kniq_ddac (duty: 9-bit code DUk, high time longer at a
*   larger code) and a kniq_sdac (shift: 7-bit code SHk, both edges earlier at a larger code, gated
*   by its own phase output PHk); each bi node is seen by its buffer and its two DACs alone, so no
*   code moves ref, fb, ref_n, fb_n, CKL or a cell's input
*   four detector slices kniq_qdet_pp, slice k on PHk (PA) and PHk+1 (PB), PH270's next being PH0,
*   on one SEL[1:0]: SEL 0 / 1 PHk's high time against half a period (chopped), SEL 2 / 3 the
*   rising spacing PHk -> PHk+1 against a quarter period (chopped) -> a kniq_cmp a slice (CKL) ->
*   DET0..DET3 (design note "Quadrature and duty: a measure a phase": four slices, not one
*   detector multiplexed over the phases)
* Equal loads on the phases: every PHk drives its own slice's PA side, the previous slice's PB side
* and its own shift DAC's gate inverter, and nothing else inside the IP.
* Equal loads on the loop-side tap outputs: ref, fb, ref_n and fb_n each drive a PFD input and a
* kit INVx1 loaded by another and a kit flip-flop (on fb the line-activity divider's first, on the
* other three a dummy), so that the PFDs compare edges made alike.
* Every code input (B, ICP, PRESET, EN, SEL, the duty and shift codes) arrives from kit cells outside.
* Nets between blocks carry {c_wire*wire_k} each, for the wire that joins the blocks, on top of
* what the blocks put on their own outputs.
.subckt kniq_ana CKP CKN PH0 PH90 PH180 PH270 CKL EARLY EARLY_N FBACT DET0 DET1 DET2 DET3
+ B0 B1 B2 B3 ICP0 ICP1 ICP2 ICP3 PRESET EN SEL0 SEL1
+ DU0_0 DU0_1 DU0_2 DU0_3 DU0_4 DU0_5 DU0_6 DU0_7 DU0_8 DU1_0 DU1_1 DU1_2 DU1_3 DU1_4 DU1_5 DU1_6 DU1_7 DU1_8
+ DU2_0 DU2_1 DU2_2 DU2_3 DU2_4 DU2_5 DU2_6 DU2_7 DU2_8 DU3_0 DU3_1 DU3_2 DU3_3 DU3_4 DU3_5 DU3_6 DU3_7 DU3_8
+ SH0_0 SH0_1 SH0_2 SH0_3 SH0_4 SH0_5 SH0_6 SH1_0 SH1_1 SH1_2 SH1_3 SH1_4 SH1_5 SH1_6
+ SH2_0 SH2_1 SH2_2 SH2_3 SH2_4 SH2_5 SH2_6 SH3_0 SH3_1 SH3_2 SH3_3 SH3_4 SH3_5 SH3_6
+ VDD VSS
* The reference loop
xline CKP CKN ref ref_n fb fb_n bi0 bi90 bi180 bi270 ckd B0 B1 B2 B3 vbn vbp VDD VSS kniq_line
* rising-edge PFD (ref, fb); its EARLY is the band search's first pass and the lock detector's
xpfd ref fb up upb dn dnb EARLY VDD VSS pfd_clr kniq_pfd
* falling-edge PFD (ref_n, fb_n); its EARLY is the port EARLY_N (the band search's second pass), and
* still carries the dummy load, equal to EARLY's, that it drove before it was a port
xpfdn ref_n fb_n upn upbn dnn dnbn early_n VDD VSS pfd_clr kniq_pfd
xearly_n_load VSS VDD early_n early_n_dummy INVx1_ASAP7_75t_R
* one pump a PFD, both at ICP, into the one loop capacitor
xcp up upb dn dnb ICP0 ICP1 ICP2 ICP3 PRESET vctrl vmid vbncp vbpcp VDD VSS kniq_cp
xcpn upn upbn dnn dnbn ICP0 ICP1 ICP2 ICP3 PRESET vctrl vmid vbncp vbpcp VDD VSS kniq_cp
xlcap vctrl VDD VSS kniq_lcap
xbias vctrl EN vbn vbp vbncp vbpcp vmid VDD VSS kniq_bias
* the PFDs' clear: pfd_clr = NAND(EN, not PRESET), high while PRESET is high or EN low
xclr_inv VSS VDD PRESET preset_n INVx1_ASAP7_75t_R
xclr_nand VSS VDD EN preset_n pfd_clr NAND2xp5_ASAP7_75t_R
* The logic clock: the divider on ckd, kniq_line's receiver output through a kit inverter, so that
* CKL runs in every band (kniq_line's header). A TSPC stage's clock input is not a fixed load: its
* devices' channels change with the stage's state, which toggles every cycle; on a tap it gave
* that tap's edge a period-2 step (0.63 ps pp of period-2 phase error at tt; design note "Closed
* loop: a period-2 phase error from the divider's clock load"), so it hangs on no tap.
xdiv ckd CKL VDD VSS kniq_div8
* Equal loads on the loop-side taps: ref, fb, ref_n and fb_n each drive one PFD input and one kit
* INVx1, itself loaded by a kit INVx1 (each of the four drives one PFD input and one INVx1)
xdumin_rf VSS VDD ref ref_d INVx1_ASAP7_75t_R
xdumld_rf VSS VDD ref_d ref_dd INVx1_ASAP7_75t_R
xdumin_fb VSS VDD fb fb_d INVx1_ASAP7_75t_R
xdumld_fb VSS VDD fb_d fb_dd INVx1_ASAP7_75t_R
xdumin_rn VSS VDD ref_n ref_n_d INVx1_ASAP7_75t_R
xdumld_rn VSS VDD ref_n_d ref_n_dd INVx1_ASAP7_75t_R
xdumin_fn VSS VDD fb_n fb_n_d INVx1_ASAP7_75t_R
xdumld_fn VSS VDD fb_n_d fb_n_dd INVx1_ASAP7_75t_R
* Line activity, FBACT: fb_dd (FB through the two dummy inverters above: a full-swing copy of FB
* that nothing else loads) divided by 16 in a ripple of four kit toggle flip-flops (D = QN). FBACT
* toggles every eighth FB rising edge, once a CKL cycle, while the line passes the input, and stands
* still when the cells have eaten the input's narrower half-cycle and FB no longer moves. The band
* search reads it: a trial in which the line passes no clock reads late (rtl/kniq_bandsearch.sv).
* The flip-flops sit two inverters from fb, so fb's own load stays the INVx1 of the other taps;
* ref_dd, ref_n_dd and fb_n_dd carry the same first flip-flop as a dummy, so the four chains stay alike.
xact0 VSS VDD fb_dd act0 act0 DFFHQNx1_ASAP7_75t_R
xact1 VSS VDD act0 act1 act1 DFFHQNx1_ASAP7_75t_R
xact2 VSS VDD act1 act2 act2 DFFHQNx1_ASAP7_75t_R
xact3 VSS VDD act2 FBACT FBACT DFFHQNx1_ASAP7_75t_R
xact_dum VSS VDD fb_n_dd act_dum act_dum DFFHQNx1_ASAP7_75t_R
xact_drf VSS VDD ref_dd act_drf act_drf DFFHQNx1_ASAP7_75t_R
xact_drn VSS VDD ref_n_dd act_drn act_drn DFFHQNx1_ASAP7_75t_R
* The output buffers and the per-phase trim's actuators at their inputs
xbuf0 bi0 PH0 VDD VSS kniq_buf
xbuf90 bi90 PH90 VDD VSS kniq_buf
xbuf180 bi180 PH180 VDD VSS kniq_buf
xbuf270 bi270 PH270 VDD VSS kniq_buf
* duty DAC k (code DUk, offset binary, middle 256) and shift DAC k (code SHk, middle 64, gated by PHk)
xddac0 DU0_0 DU0_1 DU0_2 DU0_3 DU0_4 DU0_5 DU0_6 DU0_7 DU0_8 bi0 VDD VSS kniq_ddac
xsdac0 SH0_0 SH0_1 SH0_2 SH0_3 SH0_4 SH0_5 SH0_6 bi0 PH0 VDD VSS kniq_sdac
xddac1 DU1_0 DU1_1 DU1_2 DU1_3 DU1_4 DU1_5 DU1_6 DU1_7 DU1_8 bi90 VDD VSS kniq_ddac
xsdac1 SH1_0 SH1_1 SH1_2 SH1_3 SH1_4 SH1_5 SH1_6 bi90 PH90 VDD VSS kniq_sdac
xddac2 DU2_0 DU2_1 DU2_2 DU2_3 DU2_4 DU2_5 DU2_6 DU2_7 DU2_8 bi180 VDD VSS kniq_ddac
xsdac2 SH2_0 SH2_1 SH2_2 SH2_3 SH2_4 SH2_5 SH2_6 bi180 PH180 VDD VSS kniq_sdac
xddac3 DU3_0 DU3_1 DU3_2 DU3_3 DU3_4 DU3_5 DU3_6 DU3_7 DU3_8 bi270 VDD VSS kniq_ddac
xsdac3 SH3_0 SH3_1 SH3_2 SH3_3 SH3_4 SH3_5 SH3_6 bi270 PH270 VDD VSS kniq_sdac
* The four detector slices (slice k: PA = PHk, PB = PHk+1) and a comparator a slice on CKL
xdet0 PH0 PH90 SEL0 SEL1 detp0 detn0 vbncp VDD VSS kniq_qdet_pp
xcmp0 detp0 detn0 CKL DET0 VDD VSS kniq_cmp
xdet1 PH90 PH180 SEL0 SEL1 detp1 detn1 vbncp VDD VSS kniq_qdet_pp
xcmp1 detp1 detn1 CKL DET1 VDD VSS kniq_cmp
xdet2 PH180 PH270 SEL0 SEL1 detp2 detn2 vbncp VDD VSS kniq_qdet_pp
xcmp2 detp2 detn2 CKL DET2 VDD VSS kniq_cmp
xdet3 PH270 PH0 SEL0 SEL1 detp3 detn3 vbncp VDD VSS kniq_qdet_pp
xcmp3 detp3 detn3 CKL DET3 VDD VSS kniq_cmp
* Wire between the blocks
cw_ref ref VSS {c_wire*wire_k}
cw_ref_n ref_n VSS {c_wire*wire_k}
cw_fb fb VSS {c_wire*wire_k}
cw_fb_n fb_n VSS {c_wire*wire_k}
cw_ref_d ref_d VSS {c_wire*wire_k}
cw_fb_d fb_d VSS {c_wire*wire_k}
cw_ref_n_d ref_n_d VSS {c_wire*wire_k}
cw_fb_n_d fb_n_d VSS {c_wire*wire_k}
cw_ckd ckd VSS {c_wire*wire_k}
cw_ref_dd ref_dd VSS {c_wire*wire_k}
cw_ref_n_dd ref_n_dd VSS {c_wire*wire_k}
cw_fb_dd fb_dd VSS {c_wire*wire_k}
cw_fb_n_dd fb_n_dd VSS {c_wire*wire_k}
cw_act0 act0 VSS {c_wire*wire_k}
cw_act1 act1 VSS {c_wire*wire_k}
cw_act2 act2 VSS {c_wire*wire_k}
cw_act_dum act_dum VSS {c_wire*wire_k}
cw_act_drf act_drf VSS {c_wire*wire_k}
cw_act_drn act_drn VSS {c_wire*wire_k}
cw_bi0 bi0 VSS {c_wire*wire_k}
cw_bi90 bi90 VSS {c_wire*wire_k}
cw_bi180 bi180 VSS {c_wire*wire_k}
cw_bi270 bi270 VSS {c_wire*wire_k}
cw_up up VSS {c_wire*wire_k}
cw_upn upn VSS {c_wire*wire_k}
cw_upbn upbn VSS {c_wire*wire_k}
cw_dnn dnn VSS {c_wire*wire_k}
cw_dnbn dnbn VSS {c_wire*wire_k}
cw_early_n early_n VSS {c_wire*wire_k}
cw_early_n_dummy early_n_dummy VSS {c_wire*wire_k}
cw_preset_n preset_n VSS {c_wire*wire_k}
cw_pfd_clr pfd_clr VSS {c_wire*wire_k}
cw_upb upb VSS {c_wire*wire_k}
cw_dn dn VSS {c_wire*wire_k}
cw_dnb dnb VSS {c_wire*wire_k}
cw_vctrl vctrl VSS {c_wire*wire_k}
cw_vmid vmid VSS {c_wire*wire_k}
cw_vbn vbn VSS {c_wire*wire_k}
cw_vbp vbp VSS {c_wire*wire_k}
cw_vbncp vbncp VSS {c_wire*wire_k}
cw_vbpcp vbpcp VSS {c_wire*wire_k}
cw_detp0 detp0 VSS {c_wire*wire_k}
cw_detn0 detn0 VSS {c_wire*wire_k}
cw_detp1 detp1 VSS {c_wire*wire_k}
cw_detn1 detn1 VSS {c_wire*wire_k}
cw_detp2 detp2 VSS {c_wire*wire_k}
cw_detn2 detn2 VSS {c_wire*wire_k}
cw_detp3 detp3 VSS {c_wire*wire_k}
cw_detn3 detn3 VSS {c_wire*wire_k}
.ends kniq_ana
