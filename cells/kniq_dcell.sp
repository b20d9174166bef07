* kniq_dcell: differential current-starved delay cell with a cross-coupled inverter latch.
*
* What it does: delays the complementary pair INP/INN by one cell (OUTP follows INP). A higher
* VCTRL raises the starving current through VBN and VBP and makes the cell faster.
*
* Topology: two starved inverters, INP -> OUTN and INN -> OUTP. Each has its own PMOS head
* (gate VBP) above its input PMOS and its own NMOS foot (gate VBN) below its input NMOS.
* A cross-coupled inverter latch between OUTP and OUTN keeps the outputs complementary and
* sharpens their crossing.
*
* Devices (twice the fins of the first design throughout, for the random jitter: a cell's white
* noise at the same delay falls with the square root of its current when its load grows with it;
* the band capacitors are doubled with it, kniq_bandcap; design notes "Random jitter, attempt 2:
* twice the cells' current and devices, band capacitors doubled" and "Random jitter, attempt 3: a
* fixed capacitor for the load that did not grow"):
*   input inverters (Np*, Nn*): lvt l=20n nfin=12. At 4 fins (a quarter of that) the cell at the
*     window's high end was limited by its inputs at the slow corner, and the band's span shrank
*     below the step between bands 0 and 1; at 6 fins, and now 12 with heads and feet of twice
*     their fins, the starving devices limit it at every corner.
*   heads and feet (Nh*, Nf*): lvt l=40n nfin=16, half of the bias block's 32-fin diodes (8 fins,
*     a quarter, in the first design): a limit of twice the 8-fin cell's (43 uA at VCTRL = 0.20 V
*     to 69 uA at 0.45 V a side, tt, at the same bias voltages: the fins are in parallel). Twice
*     the minimum length for lower flicker noise. Lightly starved: the fixed part of the bias
*     carries most of the current, and the window moves a band's delay by a quarter to a third.
*   latch (Nl*): rvt l=20n nfin=2, weak against the inputs so that it flips with them.
*   Figures (benches/line.py, transistors, the line's cells): see kniq_line.sp.
*
.subckt kniq_dcell INP INN OUTP OUTN VBN VBP VDD VSS
* starved inverter A: INP -> OUTN
Nha head_a VBP VDD VDD pmos_lvt l=40n nfin=16
Npa OUTN INP head_a VDD pmos_lvt l=20n nfin=12
Nna OUTN INP foot_a VSS nmos_lvt l=20n nfin=12
Nfa foot_a VBN VSS VSS nmos_lvt l=40n nfin=16
* starved inverter B: INN -> OUTP
Nhb head_b VBP VDD VDD pmos_lvt l=40n nfin=16
Npb OUTP INN head_b VDD pmos_lvt l=20n nfin=12
Nnb OUTP INN foot_b VSS nmos_lvt l=20n nfin=12
Nfb foot_b VBN VSS VSS nmos_lvt l=40n nfin=16
* cross-coupled latch between OUTP and OUTN
Nlatch_pp OUTP OUTN VDD VDD pmos_rvt l=20n nfin=2
Nlatch_pn OUTP OUTN VSS VSS nmos_rvt l=20n nfin=2
Nlatch_np OUTN OUTP VDD VDD pmos_rvt l=20n nfin=2
Nlatch_nn OUTN OUTP VSS VSS nmos_rvt l=20n nfin=2
* wire loads on every local net
Cw_head_a head_a VSS {c_wire*wire_k}
Cw_foot_a foot_a VSS {c_wire*wire_k}
Cw_head_b head_b VSS {c_wire*wire_k}
Cw_foot_b foot_b VSS {c_wire*wire_k}
Cw_outp OUTP VSS {c_wire*wire_k}
Cw_outn OUTN VSS {c_wire*wire_k}
.ends kniq_dcell
