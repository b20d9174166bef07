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
*   pump, the DACs and the detector; VMID, the preset level of VCTRL
*   ref -> a kit inverter -> kniq_div8 -> CKL (the logic clock, and the comparator's clock)
*   bi0, bi90, bi180, bi270 -> kniq_buf -> PH0, PH90, PH180, PH270, with a kniq_dac (duty) and a
*   kniq_qdac (quadrature, gated by its phase output) on each buffer input; each bi node is seen
*   by its buffer and its two DACs alone, so no code moves ref, fb, ref_n, fb_n, CKL or a cell's
*   input
*   PH0..PH270 -> kniq_qdet (SEL) -> kniq_cmp (CKL) -> DET
* Equal loads on the loop-side tap outputs: ref, fb, ref_n and fb_n each drive a PFD input and a
* kit INVx1 (on ref the divider's clock inverter, on the other three a dummy INVx1 loaded by
* another), so that the PFDs compare edges made alike.
* Every code input (B, ICP, PRESET, EN, SEL, the DAC codes, the q code) arrives from kit cells outside.
* Nets between blocks carry {c_wire*wire_k} each, for the wire that joins the blocks, on top of
* what the blocks put on their own outputs.
.subckt kniq_ana CKP CKN PH0 PH90 PH180 PH270 CKL EARLY EARLY_N DET B0 B1 B2 B3 ICP0 ICP1 ICP2
+ ICP3 PRESET EN SEL0 SEL1 A_S A_D0 A_D1 A_D2 A_D3 A_D4 B_S B_D0 B_D1 B_D2 B_D3 B_D4
+ C_S C_D0 C_D1 C_D2 C_D3 C_D4 D_S D_D0 D_D1 D_D2 D_D3 D_D4 Q_S Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 VDD VSS
* The reference loop
xline CKP CKN ref ref_n fb fb_n bi0 bi90 bi180 bi270 B0 B1 B2 B3 vbn vbp VDD VSS kniq_line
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
* The logic clock: the divider clocked through a kit inverter from ref. A TSPC stage's clock
* input is not a fixed load: its devices' channels change with the stage's state, which toggles
* every cycle, so a divider straight on a tap gave that tap's edge a period-2 step, and the PFD
* compared REF and FB through the states of two dividers whose relative phase the start-up
* decides (0.63 ps pp of period-2 phase error at tt against 0.02 ps in a run that started
* otherwise; design note "Closed loop: a period-2 phase error from the divider's clock load").
xdivin VSS VDD ref ref_d INVx1_ASAP7_75t_R
xdiv ref_d CKL VDD VSS kniq_div8
* Equal loads on the loop-side taps: fb, ref_n and fb_n each drive the same kit inverter as ref,
* itself loaded by a kit inverter (each of the four drives one PFD input and one INVx1)
xdumin_fb VSS VDD fb fb_d INVx1_ASAP7_75t_R
xdumld_fb VSS VDD fb_d fb_dd INVx1_ASAP7_75t_R
xdumin_rn VSS VDD ref_n ref_n_d INVx1_ASAP7_75t_R
xdumld_rn VSS VDD ref_n_d ref_n_dd INVx1_ASAP7_75t_R
xdumin_fn VSS VDD fb_n fb_n_d INVx1_ASAP7_75t_R
xdumld_fn VSS VDD fb_n_d fb_n_dd INVx1_ASAP7_75t_R
* The output buffers and the correction DACs at their inputs
xbuf0 bi0 PH0 VDD VSS kniq_buf
xbuf90 bi90 PH90 VDD VSS kniq_buf
xbuf180 bi180 PH180 VDD VSS kniq_buf
xbuf270 bi270 PH270 VDD VSS kniq_buf
xdaca A_S A_D0 A_D1 A_D2 A_D3 A_D4 bi0 vbncp vbpcp VDD VSS kniq_dac
xdacb B_S B_D0 B_D1 B_D2 B_D3 B_D4 bi90 vbncp vbpcp VDD VSS kniq_dac
xdacc C_S C_D0 C_D1 C_D2 C_D3 C_D4 bi180 vbncp vbpcp VDD VSS kniq_dac
xdacd D_S D_D0 D_D1 D_D2 D_D3 D_D4 bi270 vbncp vbpcp VDD VSS kniq_dac
* The quadrature DACs (kniq_qdac): one signed code q, rising edges only; Q_S = 1 enables pair B's
* cells (bi90, bi270: pair B's centre earlier), Q_S = 0 pair A's (bi0, bi180) through a kit inverter
xqsb VSS VDD Q_S q_sb INVx1_ASAP7_75t_R
xqdac0 q_sb Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 bi0 PH0 vbpcp VDD VSS kniq_qdac
xqdac90 Q_S Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 bi90 PH90 vbpcp VDD VSS kniq_qdac
xqdac180 q_sb Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 bi180 PH180 vbpcp VDD VSS kniq_qdac
xqdac270 Q_S Q_D0 Q_D1 Q_D2 Q_D3 Q_D4 bi270 PH270 vbpcp VDD VSS kniq_qdac
* The shared detector and its comparator
xqdet PH0 PH90 PH180 PH270 SEL0 SEL1 detp detn vbncp VDD VSS kniq_qdet
xcmp detp detn CKL DET VDD VSS kniq_cmp
* Wire between the blocks
cw_ref ref VSS {c_wire*wire_k}
cw_ref_n ref_n VSS {c_wire*wire_k}
cw_fb fb VSS {c_wire*wire_k}
cw_fb_n fb_n VSS {c_wire*wire_k}
cw_ref_d ref_d VSS {c_wire*wire_k}
cw_fb_d fb_d VSS {c_wire*wire_k}
cw_ref_n_d ref_n_d VSS {c_wire*wire_k}
cw_fb_n_d fb_n_d VSS {c_wire*wire_k}
cw_q_sb q_sb VSS {c_wire*wire_k}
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
cw_detp detp VSS {c_wire*wire_k}
cw_detn detn VSS {c_wire*wire_k}
.ends kniq_ana
