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
*     step so that 8 to 128 uA (tt) covers the loop's needs across bands and corners (loop design
*     below).
*   Slice gate switches: lvt 2 fins (transmission gate), 1-fin pull-off; they carry no DC current.
*   Steering gates: lvt 24 fins NMOS + 24 fins PMOS each. With 12 fins the highest code's window
*     ended at 0.412 V at ss; 24 fins keep the gate's drop small at 128 uA (benches/pump.sp).
*   Replica: sources and sinks of 2 units with 2-fin always-on gates (one code step, its gate drop
*     about that of the steering gates at the lock code); rep capacitor nmos_slvt l=200n nfin=40
*     (about 14 fF), the matching loop's dominant pole. With 160 fins (about 55 fF) the matching
*     loop was slow enough to be a second pole of the DLL: the closed loop undershot and crept back
*     over some 8 ns (design note "Closed loop: a second pole makes the lock ring"); with 40 fins
*     it settled without undershoot (benches/loop.sp, tt, ICP code 6).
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
* Figures (benches/pump.sp at each corner's own temperature; window: the unbroken range of VCTRL
* around VMID where |Iup - Idn| / max(Iup, Idn) <= 10 %, the narrowest of codes 0, 8 and 15;
* currents at VCTRL = VMID; supply: the code-8 pump with UP=1; preset: PRESET raised with VCTRL at
* 0.05 V on a kniq_lcap, time until VCTRL stays within 5 mV of VMID):
*   corner          VMID     window            code 0    code 8 up / down   code 15   supply    preset
*   tt_0.70V_25C    0.325 V  0.123 to 0.517 V   8.12 uA   72.67 / 72.58 uA  128.4 uA  123.8 uA  3.31 ns
*   ss_0.665V_100C  0.307 V  0.144 to 0.469 V   6.31 uA   56.15 / 55.87 uA   98.8 uA   95.9 uA  2.81 ns
*   ff_0.735V_0C    0.341 V  0.121 to 0.553 V  11.03 uA   98.81 / 98.67 uA  174.6 uA  168.4 uA  3.30 ns
*   With the earlier 160-fin replica capacitor the preset times were 3.26 / 2.81 / 3.23 ns and
*   every DC figure was the same. Code 15 sets both ends at every corner; code 8 alone matches
*   over 0.111 to 0.535 V (tt), 0.131 to 0.493 V (ss), 0.108 to 0.570 V (ff). The step
*   I_step = Icp / (1 + code) is 8.07 uA (tt), 6.2 uA (ss) and 11.0 uA (ff): it follows the
*   bias's resistor reference and r_scale.
*
* Loop design (4 GHz, band 3, tt_0.70V_25C), from measured figures:
*   Line gain Kdl: benches/line.sp at tt_0.70V_25C run at 25 C (signoff sim ... --at temp=25),
*     line_tuning.dat, band 3: 134.0 ps at VCTRL = 0.320 V, 115.2 ps at 0.419 V (chord -190 ps/V),
*     so 125 ps lies near 0.36 V. A scratch run of the same deck, band 3 at 0.34 to 0.40 V in 15 mV
*     steps, put 125 ps at 0.357 V with a local slope of -200 ps/V (-202 ps/V over 0.34 to 0.37 V,
*     -185 ps/V over 0.355 to 0.385 V). Kdl = -200 ps/V at VCTRL = 0.357 V is used.
*   C: kniq_lcap at 0.357 V, 179 fF (benches/pump.sp, tt: 177 fF at 0.35 V, 191 fF at 0.40 V).
*   Kpfd: 1.036 ps of width difference per ps of phase (benches/pfd.sp, tt, |off| <= 10 ps).
*   Icp: (1 + code) x I_step; code 8 gives 72.6 uA (benches/pump.sp, tt, mean of up and down).
*   Loop gain per input cycle a = Kpfd x Icp x |Kdl| / C = 1.036 x 72.6 uA x 200 ps/V / 179 fF
*     = 0.084 (0.081 without the PFD's gain).
*   Bandwidth f_bw = a x f_ref / (2 pi) = 0.084 x 4 GHz / (2 pi) = 53 MHz. Codes 7 and 9 give 47 and
*     59 MHz; with the chord (-190 ps/V, lock at 0.367 V, C = 182 fF) code 8 gives 50 MHz.
*   Time constant T_ref / a = 250 ps / 0.084 = 3.0 ns, 12 input cycles.
*   Stability: a = 0.084 << 1. The charge of cycle n moves the delay of the edge compared at cycle
*     n + 1, so the error obeys e[n+1] = (1 - a) e[n]: stable for 0 < a < 2 and free of ringing for
*     a < 1 (margin: a may grow twelvefold); even with one more cycle of latency,
*     e[n+1] = e[n] - a e[n-1], it stays stable up to a = 1. The sampling costs about a / 2 rad
*     (2.4 degrees) of phase margin, leaving about 88 degrees.
*   Code of the first loop (one pump; earlier design): ICP[3:0] = 6 (0110), 56.5 uA: a = 0.065, 42 MHz, time constant 3.8 ns; in
*     benches/loop.sp (band 3, 4 GHz) the parameter icp=6. Code 8 (53 MHz by the calculation above)
*     was run first: the closed loop (benches/loop.sp, tt) undershot by 4.0 ps after a 28 ps start
*     (14 %) and took some 8 ns to come back, a second, slower pole that this first-order
*     calculation leaves out; code 6 undershot by 2.6 ps after a 33 ps start (8 %). The pole was
*     the replica's matching loop: with its capacitor cut from 160 to 40 fins, code 6 settled
*     without undershoot. Design note "Closed loop: a second pole makes the lock ring".
*   At tt, 0 C and 100 C (benches/line.sp, band 3, chord through 125 ps: -210 and -141 ps/V, lock
*     near 0.369 and 0.363 V; C and Icp at 25 C) code 8 gives about 55 and 37 MHz (code 6: 7/9 of
*     these, 43 and 29 MHz).
*   The same code at the other corners, rough (benches/line.sp gives kdl there from the two window
*     ends only, a chord; lock VCTRL linear between them): ss_0.665V_100C at 100 C, band 1, lock near
*     0.386 V, chord -148 ps/V, C = 141 fF, Icp = 56.0 uA, Kpfd = 1.037: a = 0.061, 39 MHz (code 6: 30 MHz);
*     ff_0.735V_0C at 0 C, band 5, lock near 0.359 V, chord -168 ps/V, C = 247 fF, Icp = 98.7 uA,
*     Kpfd = 1.044: a = 0.070, 45 MHz (code 6: 35 MHz). The pump-current table of the logic is the place to hold
*     the bandwidth across bands and rates; the model takes these parameters from the benches.
*   Both-edge lock (two pumps, the figures above are of one pump with one PFD): kniq_ana has a
*     second PFD on the falling edges (T0N against T4P) and a second kniq_cp at the same ICP code
*     into the same VCTRL, so that the line locks at half a period whatever the input's duty. In
*     lock at 50 % duty both PFDs see the same error, so the charge a cycle doubles:
*     a = Kpfd x 2 Icp x |Kdl| / C. A second pump rather than a second steering pair on one set of
*     current slices: during acquisition the two PFDs' pulses overlap (errors up to half a period),
*     and a shared source would then split its current between the two pairs (a gain that changes
*     with the error); two pumps keep each PFD's charge its own, and the pump is the block the pump
*     bench measures. The cost is a second pump's supply (the matching amplifier, the buffer's
*     32 uA tail and the replica; at code 3 about 70 uA at tt, estimated from the code-8 figure).
*     To keep the loop design's gain (code 6 on one pump: 7 I_step, 42 MHz), both pumps run at
*     code 3: 2 x 4 = 8 I_step = 64.6 uA at tt, a = 1.036 x 64.6 uA x 200 ps/V / 179 fF = 0.075,
*     f_bw = 48 MHz, time constant 3.3 ns (13 input cycles); code 2 would give 6 I_step (36 MHz).
*     The pump-current table (the logic, from the model) sets one code for both pumps; for the
*     line with its tap stages the model's table holds code 2 in most entries (its own gain
*     figures), and benches/loop.py runs code 3 unless told another.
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
Nrep_cap VSS rep VSS VSS nmos_slvt l=200n nfin=40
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
