* kniq_bias: current-mirror bias from a resistor reference.
*
* What it does: makes the fixed mirror gates VBNCP (NMOS sinks) and VBPCP (PMOS sources) for the
* pump, the DACs and the detector, the preset level VMID, and the delay cells' starving biases
* VBN (NMOS foot gates) and VBP (PMOS head gates) from the control voltage VCTRL; a higher VCTRL
* gives more current and a faster line. EN high runs it; EN low turns every bias current off and
* parks VBN and VBNCP at VSS, VBP and VBPCP at VDD (VMID then falls to VSS).
*
* Topology:
*   enable:    a kit-device inverter makes enb from EN.
*   reference: VDD - PMOS switch (gate enb) - Rref - diode NMOS (VBNCP). I_U = (VDD - Vgs) / Rref.
*   PMOS leg:  a unit NMOS on VBNCP feeds a diode PMOS: VBPCP.
*   VMID:      VDD - PMOS switch - 112k - VMID - 100k - VSS (0.47 of VDD; the ratio does not move
*              with r_scale).
*   cells:     replica: a fixed NMOS on VBNCP and a source-degenerated NMOS on VCTRL feed one
*              diode PMOS (VBP); a PMOS on VBP copies that current into a diode NMOS (VBN). The
*              cells' heads and feet are 4 times these diodes.
*
* Devices (figures from a DC run of this block at tt, 25 C, on its own):
*   Nref, Npm_n: nmos_lvt l=40n nfin=2, the unit sink of the contract; Npm_d: pmos_lvt l=40n nfin=2,
*     the unit source. Rref = 94k: a unit sink with its drain at 0.3 V sinks 4.03 uA and a unit
*     source with its drain at VDD - 0.3 V sources 4.06 uA; 0.1 V from the rail they give 3.4 uA
*     and 4.4 uA (the output resistance of the l=40n devices).
*   Switches: lvt l=20n, 2 to 4 fins, only fully on or off.
*   VMID divider: 212k in all, 3.3 uA; VMID = 0.325 V at tt (the switch's drop included).
*   Nrep_fix: nmos_lvt l=40n nfin=5 on VBNCP, 10 uA: the fixed part of the cells' current, which
*     keeps the line lightly starved (the window moves a band's delay by about a quarter).
*   Nrep: nmos_slvt l=40n nfin=2 on VCTRL with 15k of source resistance: slvt so that it still
*     conducts at VCTRL = 0.20 V, degenerated so that its current rises close to linearly over
*     the window. The replica current is 10.7 uA at VCTRL = 0.20 V, 14 uA at 0.325 V, 17 uA at
*     0.45 V; the bias draws 33 to 46 uA in all.
*   Diodes Nrep_d (pmos_lvt), Nvbn_d (nmos_lvt) and mirror Nvbn_m: l=40n nfin=2.
*   VBN = 0.373 / 0.393 / 0.412 V and VBP = 0.282 / 0.253 / 0.223 V at VCTRL = 0.20 / 0.325 / 0.45 V.
*
.subckt kniq_bias VCTRL EN VBN VBP VBNCP VBPCP VMID VDD VSS
* enable inverter
Nenb_p enb EN VDD VDD pmos_rvt l=20n nfin=2
Nenb_n enb EN VSS VSS nmos_rvt l=20n nfin=2
* resistor reference into the unit diode NMOS
Nref_sw ref_top enb VDD VDD pmos_lvt l=20n nfin=4
Rref ref_top VBNCP {94k*r_scale}
Nref VBNCP VBNCP VSS VSS nmos_lvt l=40n nfin=2
Nref_off VBNCP enb VSS VSS nmos_lvt l=20n nfin=2
* PMOS leg: unit sink into the unit diode PMOS
Npm_n VBPCP VBNCP VSS VSS nmos_lvt l=40n nfin=2
Npm_d VBPCP VBPCP VDD VDD pmos_lvt l=40n nfin=2
Npm_off VBPCP EN VDD VDD pmos_lvt l=20n nfin=2
* VMID divider
Nmid_sw mid_top enb VDD VDD pmos_lvt l=20n nfin=2
Rmid_hi mid_top VMID {112k*r_scale}
Rmid_lo VMID VSS {100k*r_scale}
* cells' biases: replica of VCTRL plus a fixed part into diode PMOS (VBP), mirrored to diode NMOS (VBN)
Nrep_en rep_src EN VSS VSS nmos_lvt l=20n nfin=4
Nrep VBP VCTRL rep_deg VSS nmos_slvt l=40n nfin=2
Rdeg rep_deg rep_src {15k*r_scale}
Nrep_fix VBP VBNCP VSS VSS nmos_lvt l=40n nfin=5
Nrep_d VBP VBP VDD VDD pmos_lvt l=40n nfin=2
Nvbp_off VBP EN VDD VDD pmos_lvt l=20n nfin=2
Nvbn_m VBN VBP VDD VDD pmos_lvt l=40n nfin=2
Nvbn_d VBN VBN VSS VSS nmos_lvt l=40n nfin=2
Nvbn_off VBN enb VSS VSS nmos_lvt l=20n nfin=2
* wire loads on every local net
Cw_enb enb VSS {c_wire*wire_k}
Cw_ref_top ref_top VSS {c_wire*wire_k}
Cw_vbncp VBNCP VSS {c_wire*wire_k}
Cw_vbpcp VBPCP VSS {c_wire*wire_k}
Cw_mid_top mid_top VSS {c_wire*wire_k}
Cw_vmid VMID VSS {c_wire*wire_k}
Cw_rep_src rep_src VSS {c_wire*wire_k}
Cw_rep_deg rep_deg VSS {c_wire*wire_k}
Cw_vbp VBP VSS {c_wire*wire_k}
Cw_vbn VBN VSS {c_wire*wire_k}
.ends kniq_bias
