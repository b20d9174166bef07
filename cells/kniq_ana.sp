* kniq_ana: the whole analog IP of KNIQ (parent; benches .include it, with kniq_line.sp).
*
* Topology (the block diagram of the datasheet):
*   CKP/CKN -> kniq_line (receiver, four delay cells, band switches) -> taps T0, T2, T4
*   REF = T0P and FB = T4N -> kniq_pfd (rising edges) -> UP/DN -> kniq_cp -> VCTRL on kniq_lcap
*   REF_N = T0N and FB_N = T4P -> a second kniq_pfd (the falling edges of T0P and T4N) -> a
*   second kniq_cp at the same code into the same VCTRL: the line locks at half a period
*   whatever the input duty (the first PFD alone would lock it at (1 - duty) x period)
*   CLR of both PFDs = PRESET or not EN (kit cells): cleared, UP and DN low, during the preset
*   VCTRL -> kniq_bias -> VBN/VBP (the cells' starving biases); fixed mirrors VBNCP/VBPCP for the
*   pump, the DACs and the detector; VMID, the preset level of VCTRL
*   REF -> kniq_div8 -> CKL (the logic clock, and the comparator's clock)
*   T0P, T2P, T0N, T2N -> kniq_buf -> PH0, PH90, PH180, PH270, with a kniq_dac at each buffer input
*   PH0..PH270 -> kniq_qdet (SEL) -> kniq_cmp (CKL) -> DET
* Every code input (B, ICP, PRESET, EN, SEL, the DAC codes) arrives from kit cells outside.
* Nets between blocks carry {c_wire*wire_k} each, for the wire that joins the blocks, on top of
* what the blocks put on their own outputs.
.subckt kniq_ana CKP CKN PH0 PH90 PH180 PH270 CKL EARLY DET B0 B1 B2 B3 ICP0 ICP1 ICP2 ICP3
+ PRESET EN SEL0 SEL1 A_S A_D0 A_D1 A_D2 A_D3 A_D4 B_S B_D0 B_D1 B_D2 B_D3 B_D4
+ C_S C_D0 C_D1 C_D2 C_D3 C_D4 D_S D_D0 D_D1 D_D2 D_D3 D_D4 VDD VSS
* The reference loop
xline CKP CKN t0p t0n t2p t2n t4p t4n B0 B1 B2 B3 vbn vbp VDD VSS kniq_line
* rising-edge PFD (REF = T0P, FB = T4N); its EARLY is the band search's
xpfd t0p t4n up upb dn dnb EARLY VDD VSS pfd_clr kniq_pfd
* falling-edge PFD (REF_N = T0N, FB_N = T4P); its EARLY drives only a dummy load equal to EARLY's
xpfdn t0n t4p upn upbn dnn dnbn early_n VDD VSS pfd_clr kniq_pfd
xearly_n_load VSS VDD early_n early_n_dummy INVx1_ASAP7_75t_R
* one pump a PFD, both at ICP, into the one loop capacitor
xcp up upb dn dnb ICP0 ICP1 ICP2 ICP3 PRESET vctrl vmid vbncp vbpcp VDD VSS kniq_cp
xcpn upn upbn dnn dnbn ICP0 ICP1 ICP2 ICP3 PRESET vctrl vmid vbncp vbpcp VDD VSS kniq_cp
xlcap vctrl VDD VSS kniq_lcap
xbias vctrl EN vbn vbp vbncp vbpcp vmid VDD VSS kniq_bias
* the PFDs' clear: pfd_clr = NAND(EN, not PRESET), high while PRESET is high or EN low
xclr_inv VSS VDD PRESET preset_n INVx1_ASAP7_75t_R
xclr_nand VSS VDD EN preset_n pfd_clr NAND2xp5_ASAP7_75t_R
* The logic clock
xdiv t0p CKL VDD VSS kniq_div8
* The output buffers and the correction DACs at their inputs
xbuf0 t0p PH0 VDD VSS kniq_buf
xbuf90 t2p PH90 VDD VSS kniq_buf
xbuf180 t0n PH180 VDD VSS kniq_buf
xbuf270 t2n PH270 VDD VSS kniq_buf
xdaca A_S A_D0 A_D1 A_D2 A_D3 A_D4 t0p vbncp vbpcp VDD VSS kniq_dac
xdacb B_S B_D0 B_D1 B_D2 B_D3 B_D4 t2p vbncp vbpcp VDD VSS kniq_dac
xdacc C_S C_D0 C_D1 C_D2 C_D3 C_D4 t0n vbncp vbpcp VDD VSS kniq_dac
xdacd D_S D_D0 D_D1 D_D2 D_D3 D_D4 t2n vbncp vbpcp VDD VSS kniq_dac
* The shared detector and its comparator
xqdet PH0 PH90 PH180 PH270 SEL0 SEL1 detp detn vbncp VDD VSS kniq_qdet
xcmp detp detn CKL DET VDD VSS kniq_cmp
* Wire between the blocks
cw_t0p t0p VSS {c_wire*wire_k}
cw_t0n t0n VSS {c_wire*wire_k}
cw_t2p t2p VSS {c_wire*wire_k}
cw_t2n t2n VSS {c_wire*wire_k}
cw_t4p t4p VSS {c_wire*wire_k}
cw_t4n t4n VSS {c_wire*wire_k}
cw_up up VSS {c_wire*wire_k}
cw_upb upb VSS {c_wire*wire_k}
cw_dn dn VSS {c_wire*wire_k}
cw_dnb dnb VSS {c_wire*wire_k}
cw_upn upn VSS {c_wire*wire_k}
cw_upbn upbn VSS {c_wire*wire_k}
cw_dnn dnn VSS {c_wire*wire_k}
cw_dnbn dnbn VSS {c_wire*wire_k}
cw_early_n early_n VSS {c_wire*wire_k}
cw_early_n_dummy early_n_dummy VSS {c_wire*wire_k}
cw_preset_n preset_n VSS {c_wire*wire_k}
cw_pfd_clr pfd_clr VSS {c_wire*wire_k}
cw_vctrl vctrl VSS {c_wire*wire_k}
cw_vmid vmid VSS {c_wire*wire_k}
cw_vbn vbn VSS {c_wire*wire_k}
cw_vbp vbp VSS {c_wire*wire_k}
cw_vbncp vbncp VSS {c_wire*wire_k}
cw_vbpcp vbpcp VSS {c_wire*wire_k}
cw_detp detp VSS {c_wire*wire_k}
cw_detn detn VSS {c_wire*wire_k}
.ends kniq_ana
