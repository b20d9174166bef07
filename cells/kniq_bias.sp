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
*   reference: VDD - PMOS switch (gate enb) - Rref - diode NMOS (VBNCP). Its current is 16 I_U,
*              I_U = (VDD - Vgs) / (16 Rref), into 16 unit diodes in parallel.
*   PMOS leg:  16 unit NMOS on VBNCP feed 16 unit diode PMOS: VBPCP.
*   VMID:      VDD - PMOS switch - 112k - VMID - 100k - VSS (0.47 of VDD; the ratio does not move
*              with r_scale).
*   cells:     replica: a fixed NMOS on VBNCP and a source-degenerated NMOS on VCTRL feed one
*              diode PMOS (VBP); a PMOS on VBP copies that current into a diode NMOS (VBN). The
*              cells' heads and feet (16 fins each) are half of these diodes (32 fins).
*   filters:   0.5 pF from VBNCP to VSS, 0.3 pF from VBP to VDD, 0.2 pF from VBN to VSS (times
*              c_scale), each on the rail its mirror's sources sit on, so that a supply ripple is
*              not coupled into the gate-source voltage.
*
* Sized for matching: every device that carries a bias current is 16 times the first design's
* (fins and current; same lengths, so the same current densities, mirror ratios and bias
* voltages): a diode's threshold offset, 20 mV / sqrt(nfin), falls by 4. The first design (2-fin
* diodes and mirrors) spread the line's delay by 18.6 ps, 14.2 % (sigma over 20 seeds, band 3,
* VCTRL 0.39 V, tt) through the bias alone, against 1.4 ps from every other device; the DC
* currents of a cell's head and foot moved by 17.6 % and 22.0 % (root sum of each device's share)
* and a unit sink's by 21.9 %.
* Now (DC, tt, VCTRL 0.39 V, each device at +1 sigma in turn): head 4.5 %, foot 5.6 %, unit sink
* 5.8 %; the largest shares are Nref's (3.0 % on the cells, 5.8 % on a unit sink), Nvbn_d's (3.2 %
* on the feet), Nrep_fix's and Nrep_d's (2.3 % each). The line's delay spread (benches/line_mismatch.py,
* tt, same seeds): 5.14 ps (4.0 %) from the bias alone, 1.65 ps from every other device, 5.12 ps
* from all: still three times the cells' own (design note "Bias: threshold mismatch of its 2-fin
* mirrors spread the line's delay"). The price is the bias's current, 16 times the first design's.
*
* Devices (figures from a DC run of this block at tt, 25 C, on its own):
*   Nref: nmos_lvt l=40n nfin=32, 16 unit sinks of the contract (nmos_lvt l=40n nfin=2); Npm_n
*     (32 fins) on VBNCP into Npm_d (pmos_lvt l=40n nfin=32), 16 unit sources. Rref = 94k / 16
*     = 5.875k. A unit sink with its drain at 0.35 V sinks 4.09 uA (the contract's I_U = 4 uA).
*   Switches carrying current (Nref_sw, Nrep_en): lvt l=20n nfin=64, 16 times the first design's,
*     so that their drops stay as they were; the off switches (2 fins) carry no current.
*   VMID divider: 212k in all, 3.3 uA; VMID = 0.325 V at tt (the switch's drop included).
*   Nrep_fix: nmos_lvt l=40n nfin=80 on VBNCP, 160 uA: the fixed part of the cells' current,
*     which keeps the line lightly starved.
*   Nrep: nmos_slvt l=40n nfin=32 on VCTRL with 937.5 ohm of source resistance (15k / 16): slvt so
*     that it still conducts at VCTRL = 0.20 V, degenerated so that its current rises close to
*     linearly over the window.
*   Diodes Nrep_d (pmos_lvt), Nvbn_d (nmos_lvt) and mirror Nvbn_m: l=40n nfin=32.
*   The replica current is 16 x 10.7 uA at VCTRL = 0.20 V, 16 x 14 uA at 0.325 V, 16 x 17 uA at
*     0.45 V, as in the first design a sixteenth the size. The bias draws 471 / 570 / 677 uA
*     from VDD at VCTRL = 0.20 / 0.325 / 0.45 V (0.33 to 0.47 mW; the first design 33 to 46 uA).
*   Filter capacitors, for the random jitter (design note "Random jitter, attempt 1: filter
*     capacitors on the bias (VBNCP, VBP, VBN)"): the bias's white noise above the loop's bandwidth
*     reached the cells through VBP (0.46 ps of the estimate's 0.70 ps at tt, over half of it the
*     reference's through the fixed part's 2.5 times mirror). VBNCP's node impedance is 700 ohm at
*     tt: 0.5 pF puts a pole near 450 MHz on the reference (VBNCP is not on the loop's path). On VBP
*     and VBN the capacitors sit on the loop's path: an AC run of the bias with the line (tt,
*     VCTRL 0.2513 V) gave the VCTRL-to-VBP pole at 0.93 GHz with 0.3 pF, and VCTRL-to-VBN at
*     0.66 GHz with 0.3 pF on each (0.2 pF chosen for VBN), more than ten times the loop's
*     bandwidth. They took VBP's share of the estimate from 0.46 to 0.17 ps and VBN's from 0.15 to
*     0.09 ps (bench noise, tt, band 2, the cells of the first design).
*   VBN = 0.373 / 0.393 / 0.412 V and VBP = 0.282 / 0.253 / 0.223 V at VCTRL = 0.20 / 0.325 / 0.45 V,
*     the first design's to the millivolt; VBNCP = 0.312 V, VBPCP = 0.362 V; a unit source
*     (pmos_lvt l=40n nfin=2, drain at 0.35 V) sources 4.12 uA.
*
.subckt kniq_bias VCTRL EN VBN VBP VBNCP VBPCP VMID VDD VSS
* enable inverter
Nenb_p enb EN VDD VDD pmos_rvt l=20n nfin=2
Nenb_n enb EN VSS VSS nmos_rvt l=20n nfin=2
* resistor reference into the unit diode NMOS
Nref_sw ref_top enb VDD VDD pmos_lvt l=20n nfin=64
Rref ref_top VBNCP {5.875k*r_scale}
Nref VBNCP VBNCP VSS VSS nmos_lvt l=40n nfin=32
Nref_off VBNCP enb VSS VSS nmos_lvt l=20n nfin=2
* PMOS leg: unit sink into the unit diode PMOS
Npm_n VBPCP VBNCP VSS VSS nmos_lvt l=40n nfin=32
Npm_d VBPCP VBPCP VDD VDD pmos_lvt l=40n nfin=32
Npm_off VBPCP EN VDD VDD pmos_lvt l=20n nfin=2
* VMID divider
Nmid_sw mid_top enb VDD VDD pmos_lvt l=20n nfin=2
Rmid_hi mid_top VMID {112k*r_scale}
Rmid_lo VMID VSS {100k*r_scale}
* cells' biases: replica of VCTRL plus a fixed part into diode PMOS (VBP), mirrored to diode NMOS (VBN)
Nrep_en rep_src EN VSS VSS nmos_lvt l=20n nfin=64
Nrep VBP VCTRL rep_deg VSS nmos_slvt l=40n nfin=32
Rdeg rep_deg rep_src {937.5*r_scale}
Nrep_fix VBP VBNCP VSS VSS nmos_lvt l=40n nfin=80
Nrep_d VBP VBP VDD VDD pmos_lvt l=40n nfin=32
Nvbp_off VBP EN VDD VDD pmos_lvt l=20n nfin=2
Nvbn_m VBN VBP VDD VDD pmos_lvt l=40n nfin=32
Nvbn_d VBN VBN VSS VSS nmos_lvt l=40n nfin=32
Nvbn_off VBN enb VSS VSS nmos_lvt l=20n nfin=2
* filter capacitors on the bias nets (each on the rail its mirror's sources sit on)
Cf_vbncp VBNCP VSS {0.5p*c_scale}
Cf_vbp VBP VDD {0.3p*c_scale}
Cf_vbn VBN VSS {0.2p*c_scale}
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
