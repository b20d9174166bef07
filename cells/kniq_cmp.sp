* kniq_cmp: clocked comparator of KNIQ: one bit a logic cycle from the detector's output.
*
* What it does: at CK's rising edge a StrongARM latch decides the sign of INP-INN; a NOR SR latch
* holds the result on Q for the whole cycle (until the next rising edge). Q = 1 when INP > INN.
*
* Topology:
*   clock:   a kit inverter makes ckb (low while CK is high: evaluate).
*   latch:   PMOS head switch on ckb; PMOS input pair (PMOS because the detector's common mode is
*            about 0.27 V); cross-coupled PMOS in series with the input pair and cross-coupled
*            NMOS to VSS; NMOS reset devices pull every internal node to VSS while CK is low.
*            lat_n rises when INP > INN, lat_p when INP < INN.
*   hold:    SR latch of two kit NOR2 gates, lat_n sets Q, lat_p resets it, both low holds.
*
* Devices and why:
*   Nin_* pmos_slvt l=20n nfin=32: threshold sigma 3.5 mV a device under the specification's
*     20 mV/sqrt(nfin); it moves the trip point one to one.
*   Nlat_pp/np pmos_lvt nfin=12: they carry the input pair's current early in the decision and
*     move the trip by 0.39 mV per mV; at 4 fins they set most of the offset (design note
*     "Comparator: the latch PMOS pair set the offset").
*   Nlat_pn/nn nmos_lvt nfin=4: 0.10 mV per mV. Reset devices nfin=2: no measurable effect.
*   Nhead pmos_lvt nfin=8: a switch. Kit cells INVx2 (clock), NOR2xp33 (SR latch).
*   Input-referred offset sigma: 6.0 mV, from one-device threshold shifts in a scratch run at
*     tt_0.70V_25C (slow 16 mV ramp over 64 cycles at 500 MHz, common mode 0.27 V), summed over
*     the device pairs: sqrt(2 x (3.5^2 + 2.25^2 + 1.0^2)) mV. Systematic trip point 0.28 mV.
*   Under mismatch (bench quad, tt_0.70V_25C, 20 mV/sqrt(nfin) on every device, inputs through
*     copies of the detector's 40k/40f filter, clocked at 500 MHz): trip -11.3 mV (seed 1, at a
*     0.155 V common mode) and -1.6 mV (seed 2); about 2 sigma and 0.3 sigma of the 6 mV estimate.
*   In bench det (the earlier shared detector's bench, out of the tree since commit 0a14e7e;
*     tt_0.70V_25C and ss_0.665V_100C) DET followed the sign of OUTP-OUTN at
*     -3 and +3 ps (cmp_ok = 1); 2.0 uA (tt), 1.8 uA (ss) from VDD at 500 MHz.
.subckt kniq_cmp INP INN CK Q VDD VSS
* clock inverter: ckb low while CK is high (evaluate)
xck_b VSS VDD CK ckb INVx2_ASAP7_75t_R
* StrongARM latch, PMOS input pair
Nhead head ckb VDD VDD pmos_lvt l=20n nfin=8
Nin_p drn_p INP head VDD pmos_slvt l=20n nfin=32
Nin_n drn_n INN head VDD pmos_slvt l=20n nfin=32
Nlat_pp lat_p lat_n drn_p VDD pmos_lvt l=20n nfin=12
Nlat_np lat_n lat_p drn_n VDD pmos_lvt l=20n nfin=12
Nlat_pn lat_p lat_n VSS VSS nmos_lvt l=20n nfin=4
Nlat_nn lat_n lat_p VSS VSS nmos_lvt l=20n nfin=4
* reset while CK is low: every internal node to VSS
Nrst_dp drn_p ckb VSS VSS nmos_lvt l=20n nfin=2
Nrst_dn drn_n ckb VSS VSS nmos_lvt l=20n nfin=2
Nrst_lp lat_p ckb VSS VSS nmos_lvt l=20n nfin=2
Nrst_ln lat_n ckb VSS VSS nmos_lvt l=20n nfin=2
* SR latch of kit NOR gates: lat_n high (INP won) sets Q, lat_p high resets it; both low holds
xsr_q VSS VDD lat_p q_b Q NOR2xp33_ASAP7_75t_R
xsr_qb VSS VDD lat_n Q q_b NOR2xp33_ASAP7_75t_R
* wire loads on every local net
Cw_ckb ckb VSS {c_wire*wire_k}
Cw_head head VSS {c_wire*wire_k}
Cw_drn_p drn_p VSS {c_wire*wire_k}
Cw_drn_n drn_n VSS {c_wire*wire_k}
Cw_lat_p lat_p VSS {c_wire*wire_k}
Cw_lat_n lat_n VSS {c_wire*wire_k}
Cw_q_b q_b VSS {c_wire*wire_k}
Cw_q Q VSS {c_wire*wire_k}
.ends kniq_cmp
