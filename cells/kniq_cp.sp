* kniq_cp: current-steering charge pump with replica current matching, for the DLL's loop capacitor.
*
* What it does: while UP is high it sources Icp into VCTRL, while DN is high it sinks Icp from VCTRL.
* The source and sink currents never turn off: when UP (DN) is low they are steered into a dummy
* node dum that a unity-gain buffer holds at VCTRL, so switching shares little charge. A replica
* of one code step and a matching amplifier set the PMOS sources so that up and down currents are
* equal at the present VCTRL. Icp = (1 + code) x I_step, code = ICP[3:0] (ICP3 the MSB),
* I_step = 2 x I_U = 8 uA at tt (I_U: the datasheet's unit, 4 uA at tt). PRESET high ties VCTRL to
* VMID through the buffer: its input switches from VCTRL to VMID and a transmission gate ties its
* output (dum) to VCTRL. VMID itself only sees a gate: it comes from a high-impedance divider
* (53 kohm), which through a plain switch would need some 9 ns (one time constant) for the loop
* capacitor and which the capacitor's charge would pull far off.
*
* Topology:
*   sinks:    base slice (2 units, always on) and slices of 2, 4, 8, 16 units (ICP0..ICP3), nmos_lvt
*             l=40n, drains on snk; a slice's gate is switched to VBNCP (transmission gate) or VSS.
*   sources:  the same slices in pmos_lvt l=40n on src, gates switched to vpg or VDD.
*   steering: transmission gates src->VCTRL (UP), src->dum (UPB), VCTRL->snk (DN), dum->snk (DNB);
*             NMOS and PMOS in each, because VCTRL spans from near VSS to near VDD - 0.2 V.
*   buffer:   PMOS-input 5-transistor amplifier in unity gain, buf_in -> dum; buf_in is VCTRL, or
*             VMID during PRESET.
*   matching: replica (2-unit source, always-on gates, rep, always-on gates, 2-unit sink) with a MOS
*             capacitor on rep; a PMOS pair compares rep with VCTRL and its rep-side current, mirrored,
*             adds to the current of the vpg diode (a fixed unit from VBNCP plus that correction), so a
*             rep below VCTRL strengthens all sources until rep = VCTRL, i.e. Iup = Idn at VCTRL.
*   codes:    ICP0..3 and PRESET complemented by kit INVx1 inside.
*
* Devices (l=20n unless stated):
*   Current slices: units of nmos_lvt / pmos_lvt l=40n nfin=2 (the contract's unit); 2 units a code
*     step so that 4..128 uA covers the loop's needs across bands and corners (loop design below).
*   Slice gate switches: lvt 2 fins (transmission gate), 1-fin pull-off; they carry no DC current.
*   Steering gates: lvt 24 fins NMOS + 24 fins PMOS each. With 12 fins the highest code's window
*     ended at 0.412 V at ss; 24 fins keep the gate's drop small at 128 uA (benches/pump.sp).
*   Replica: sources and sinks of 2 units with 2-fin always-on gates (one code step, its gate drop
*     about that of the steering gates at the lock code); rep capacitor nmos_slvt l=200n nfin=160
*     (about 55 fF), the matching loop's dominant pole.
*   Matching amplifier: tail pmos_lvt l=40n 2 fins on VBPCP (one unit), pair pmos_slvt 4 fins each
*     (PMOS, because the window's low end near 0.15 V is where the sources and sinks mismatch
*     most and where an NMOS pair would have no headroom), mirrors nmos_lvt l=40n 2 fins; vpg diode
*     pmos_lvt l=40n 3 fins fed by one unit from VBNCP plus the 2 uA correction (range 4 to 8 uA).
*   Buffer: tail pmos_lvt l=40n 16 fins on VBPCP (8 units, 32 uA at tt: it slews the loop
*     capacitor during PRESET), pair pmos_slvt 8 fins, mirror nmos_slvt l=40n 8 fins; dum capacitor
*     nmos_slvt l=200n nfin=100 (about 35 fF) absorbs the steering transients.
*   Preset gates: buffer input mux lvt 2 fins; rep to dum lvt 2 fins (without it the replica
*     capacitor, left far off by a VCTRL that started near 0 V, took some 5 ns to discharge and VCTRL
*     overshot VMID by 40 mV meanwhile); dum to VCTRL lvt 8 fins (its drop is small against the
*     buffer's 32 uA).
*
* FIGURES_CP
.subckt kniq_cp UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 PRESET VCTRL VMID VBNCP VBPCP VDD VSS
* code and preset complements (kit inverters)
xicp0_inv VSS VDD ICP0 icp0_b INVx1_ASAP7_75t_R
xicp1_inv VSS VDD ICP1 icp1_b INVx1_ASAP7_75t_R
xicp2_inv VSS VDD ICP2 icp2_b INVx1_ASAP7_75t_R
xicp3_inv VSS VDD ICP3 icp3_b INVx1_ASAP7_75t_R
xpre_inv VSS VDD PRESET preset_b INVx1_ASAP7_75t_R
* sink slices: base (2 units) always on, ICPk slices 2, 4, 8, 16 units, gates switched to VBNCP or VSS
Nsnk_base snk VBNCP VSS VSS nmos_lvt l=40n nfin=4
Nsnk_0 snk gn0 VSS VSS nmos_lvt l=40n nfin=4
Nsnk_1 snk gn1 VSS VSS nmos_lvt l=40n nfin=8
Nsnk_2 snk gn2 VSS VSS nmos_lvt l=40n nfin=16
Nsnk_3 snk gn3 VSS VSS nmos_lvt l=40n nfin=32
Ngn0_tn VBNCP ICP0 gn0 VSS nmos_lvt l=20n nfin=2
Ngn0_tp VBNCP icp0_b gn0 VDD pmos_lvt l=20n nfin=2
Ngn0_off gn0 icp0_b VSS VSS nmos_lvt l=20n nfin=1
Ngn1_tn VBNCP ICP1 gn1 VSS nmos_lvt l=20n nfin=2
Ngn1_tp VBNCP icp1_b gn1 VDD pmos_lvt l=20n nfin=2
Ngn1_off gn1 icp1_b VSS VSS nmos_lvt l=20n nfin=1
Ngn2_tn VBNCP ICP2 gn2 VSS nmos_lvt l=20n nfin=2
Ngn2_tp VBNCP icp2_b gn2 VDD pmos_lvt l=20n nfin=2
Ngn2_off gn2 icp2_b VSS VSS nmos_lvt l=20n nfin=1
Ngn3_tn VBNCP ICP3 gn3 VSS nmos_lvt l=20n nfin=2
Ngn3_tp VBNCP icp3_b gn3 VDD pmos_lvt l=20n nfin=2
Ngn3_off gn3 icp3_b VSS VSS nmos_lvt l=20n nfin=1
* source slices, the same weights, gates switched to vpg or VDD
Nsrc_base src vpg VDD VDD pmos_lvt l=40n nfin=4
Nsrc_0 src gp0 VDD VDD pmos_lvt l=40n nfin=4
Nsrc_1 src gp1 VDD VDD pmos_lvt l=40n nfin=8
Nsrc_2 src gp2 VDD VDD pmos_lvt l=40n nfin=16
Nsrc_3 src gp3 VDD VDD pmos_lvt l=40n nfin=32
Ngp0_tn vpg ICP0 gp0 VSS nmos_lvt l=20n nfin=2
Ngp0_tp vpg icp0_b gp0 VDD pmos_lvt l=20n nfin=2
Ngp0_off gp0 ICP0 VDD VDD pmos_lvt l=20n nfin=1
Ngp1_tn vpg ICP1 gp1 VSS nmos_lvt l=20n nfin=2
Ngp1_tp vpg icp1_b gp1 VDD pmos_lvt l=20n nfin=2
Ngp1_off gp1 ICP1 VDD VDD pmos_lvt l=20n nfin=1
Ngp2_tn vpg ICP2 gp2 VSS nmos_lvt l=20n nfin=2
Ngp2_tp vpg icp2_b gp2 VDD pmos_lvt l=20n nfin=2
Ngp2_off gp2 ICP2 VDD VDD pmos_lvt l=20n nfin=1
Ngp3_tn vpg ICP3 gp3 VSS nmos_lvt l=20n nfin=2
Ngp3_tp vpg icp3_b gp3 VDD pmos_lvt l=20n nfin=2
Ngp3_off gp3 ICP3 VDD VDD pmos_lvt l=20n nfin=1
* steering transmission gates: src to VCTRL on UP, src to dum otherwise; VCTRL to snk on DN, dum to snk otherwise
Nsu_n src UP VCTRL VSS nmos_lvt l=20n nfin=24
Nsu_p src UPB VCTRL VDD pmos_lvt l=20n nfin=24
Nsd_n src UPB dum VSS nmos_lvt l=20n nfin=24
Nsd_p src UP dum VDD pmos_lvt l=20n nfin=24
Nku_n VCTRL DN snk VSS nmos_lvt l=20n nfin=24
Nku_p VCTRL DNB snk VDD pmos_lvt l=20n nfin=24
Nkd_n dum DNB snk VSS nmos_lvt l=20n nfin=24
Nkd_p dum DN snk VDD pmos_lvt l=20n nfin=24
* replica of one code step (2 units each side) through always-on gates: rep is held at VCTRL
Nrep_src rep_src vpg VDD VDD pmos_lvt l=40n nfin=4
Nrep_tn rep_src VDD rep VSS nmos_lvt l=20n nfin=2
Nrep_tp rep_src VSS rep VDD pmos_lvt l=20n nfin=2
Nrep_kn rep VDD rep_snk VSS nmos_lvt l=20n nfin=2
Nrep_kp rep VSS rep_snk VDD pmos_lvt l=20n nfin=2
Nrep_snk rep_snk VBNCP VSS VSS nmos_lvt l=40n nfin=4
Nrep_cap VSS rep VSS VSS nmos_slvt l=200n nfin=160
* matching amplifier: PMOS pair compares rep with VCTRL; the rep side, mirrored, adds to the vpg diode current
Nma_tail ma_tail VBPCP VDD VDD pmos_lvt l=40n nfin=2
Nma_r ma_mir rep ma_tail VDD pmos_slvt l=20n nfin=4
Nma_v ma_dump VCTRL ma_tail VDD pmos_slvt l=20n nfin=4
Nma_md ma_mir ma_mir VSS VSS nmos_lvt l=40n nfin=2
Nma_mo vpg ma_mir VSS VSS nmos_lvt l=40n nfin=2
Nma_dd ma_dump ma_dump VSS VSS nmos_lvt l=40n nfin=2
Nvpg_fix vpg VBNCP VSS VSS nmos_lvt l=40n nfin=2
Nvpg_d vpg vpg VDD VDD pmos_lvt l=40n nfin=3
* dummy-node buffer: PMOS-input unity-gain amplifier, dum follows buf_in (VCTRL, or VMID in preset)
Nbf_tail bf_tail VBPCP VDD VDD pmos_lvt l=40n nfin=16
Nbf_p bf_mir buf_in bf_tail VDD pmos_slvt l=20n nfin=8
Nbf_m dum dum bf_tail VDD pmos_slvt l=20n nfin=8
Nbf_md bf_mir bf_mir VSS VSS nmos_slvt l=40n nfin=8
Nbf_mo dum bf_mir VSS VSS nmos_slvt l=40n nfin=8
Ndum_cap VSS dum VSS VSS nmos_slvt l=200n nfin=100
* preset: buffer input from VMID, dum tied to VCTRL (the buffer drives VCTRL to VMID)
Nbi_vn VCTRL preset_b buf_in VSS nmos_lvt l=20n nfin=2
Nbi_vp VCTRL PRESET buf_in VDD pmos_lvt l=20n nfin=2
Nbi_mn VMID PRESET buf_in VSS nmos_lvt l=20n nfin=2
Nbi_mp VMID preset_b buf_in VDD pmos_lvt l=20n nfin=2
Npd_n dum PRESET VCTRL VSS nmos_lvt l=20n nfin=8
Npd_p dum preset_b VCTRL VDD pmos_lvt l=20n nfin=8
* preset: rep tied to dum as well, so that the matching loop starts from its balance when PRESET ends
Nrp_n rep PRESET dum VSS nmos_lvt l=20n nfin=2
Nrp_p rep preset_b dum VDD pmos_lvt l=20n nfin=2
* wire loads
Cw_icp0_b icp0_b VSS {c_wire*wire_k}
Cw_icp1_b icp1_b VSS {c_wire*wire_k}
Cw_icp2_b icp2_b VSS {c_wire*wire_k}
Cw_icp3_b icp3_b VSS {c_wire*wire_k}
Cw_preset_b preset_b VSS {c_wire*wire_k}
Cw_snk snk VSS {c_wire*wire_k}
Cw_gn0 gn0 VSS {c_wire*wire_k}
Cw_gn1 gn1 VSS {c_wire*wire_k}
Cw_gn2 gn2 VSS {c_wire*wire_k}
Cw_gn3 gn3 VSS {c_wire*wire_k}
Cw_src src VSS {c_wire*wire_k}
Cw_gp0 gp0 VSS {c_wire*wire_k}
Cw_gp1 gp1 VSS {c_wire*wire_k}
Cw_gp2 gp2 VSS {c_wire*wire_k}
Cw_gp3 gp3 VSS {c_wire*wire_k}
Cw_vpg vpg VSS {c_wire*wire_k}
Cw_dum dum VSS {c_wire*wire_k}
Cw_rep_src rep_src VSS {c_wire*wire_k}
Cw_rep rep VSS {c_wire*wire_k}
Cw_rep_snk rep_snk VSS {c_wire*wire_k}
Cw_ma_tail ma_tail VSS {c_wire*wire_k}
Cw_ma_mir ma_mir VSS {c_wire*wire_k}
Cw_ma_dump ma_dump VSS {c_wire*wire_k}
Cw_bf_tail bf_tail VSS {c_wire*wire_k}
Cw_bf_mir bf_mir VSS {c_wire*wire_k}
Cw_buf_in buf_in VSS {c_wire*wire_k}
Cw_vctrl VCTRL VSS {c_wire*wire_k}
.ends kniq_cp
