* KNIQ behavioural stand-ins, used only to close the loop before each transistor block was ready.
* They live under benches/ and never in cells/: each is an ideal model (XSPICE gates, behavioural
* current sources, an ideal capacitor), which no block of the IP may contain.
*
* kniq_pfd_bhv: tri-state PFD of ideal flip-flops, 30 ps reset delay, ideal bridges (10 ps edges);
*   EARLY samples FB on REF's rising edge; CLR high holds the reset (UP and DN low).
* kniq_cp_bhv: ideal up/down currents of icp_bhv, switched by UP and DN at vdd/2 (tanh, 20 mV wide);
*   PRESET pulls VCTRL to VMID through 1 kohm without loading VMID.
* kniq_lcap_bhv: an ideal capacitor of clcap_bhv.
* icp_bhv and clcap_bhv are the transistor blocks' figures at tt (benches/pump.sp: 56.5 uA at ICP code 6,
* 168.5 fF at VMID), so that each swap changes the circuit and not the loop's design.
.param icp_bhv=56.5u clcap_bhv=170f

.subckt kniq_pfd_bhv REF FB UP UPB DN DNB EARLY VDD VSS CLR
abr_in [REF FB CLR] [ref_d fb_d clr_d] bhv_adc
apu hi_d bhv_pullup
aup hi_d ref_d null rst_d up_d upn_d bhv_dff
adn hi_d fb_d null rst_d dn_d dnn_d bhv_dff
arst [up_d dn_d] both_d bhv_and
aclr [both_d clr_d] rst_d bhv_or
aearly fb_d ref_d null null early_d null bhv_dff
abr_out [up_d upn_d dn_d dnn_d early_d] [UP UPB DN DNB EARLY] bhv_dac
.model bhv_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model bhv_pullup d_pullup
.model bhv_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model bhv_and d_and(rise_delay=30p fall_delay=1p)
.model bhv_or d_or(rise_delay=1p fall_delay=1p)
.ends kniq_pfd_bhv

.subckt kniq_cp_bhv UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 PRESET VCTRL VMID VBNCP VBPCP VDD VSS
bpump VSS VCTRL I = {icp_bhv}*0.5*(tanh((v(UP)-v(VDD)/2)/0.02) - tanh((v(DN)-v(VDD)/2)/0.02))
bpre VCTRL VSS I = 0.5*(1+tanh((v(PRESET)-v(VDD)/2)/0.02))*(v(VCTRL)-v(VMID))/1k
.ends kniq_cp_bhv

.subckt kniq_lcap_bhv VCTRL VDD VSS
c1 VCTRL VSS {clcap_bhv}
.ends kniq_lcap_bhv
