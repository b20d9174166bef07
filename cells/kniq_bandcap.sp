* kniq_bandcap: 4-bit binary capacitor load (band switch) on one delay cell's outputs.
*
* What it does: adds (B3 B2 B1 B0) x 1.24 fF to each of OUTP and OUTN, on top of a fixed 0.46 fF on
* each; a larger code is slower. B3 is the MSB. The bit inputs come from kit cells in the users of
* this block.
*
* Topology: for each bit and each output, an ideal capacitor from the output to a switch node,
* and an NMOS from the switch node to VSS with the bit on its gate; and a fixed capacitor from each
* output to VSS.
*
* Devices (twice the first design's capacitors and switches, with the delay cells at twice their
* fins and current: design notes "Random jitter, attempt 2: twice the cells' current and devices,
* band capacitors doubled" and "Random jitter, attempt 3: a fixed capacitor for the load that did
* not grow"):
*   capacitors: 1.24, 2.48, 4.96, 9.92 fF (times c_scale). The unit sets the step between bands:
*     the step from band 0 to band 1 is the largest in frequency and must stay inside one band's
*     tuning span with the specification's overlap at the slow corner; the sum sets the slowest
*     band, which must reach 2 GHz at the fast corner. In the first design (cells at half the
*     fins) 0.8 fF a unit left too little overlap at the slow corner, 0.5 fF left the slowest band
*     at 239 ps (2.09 GHz) at ff, 100 C; 0.62 fF was kept, and is doubled here with the cells.
*   fixed capacitors (Cfix_p, Cfix_n): 0.46 fF (times c_scale) from each output to VSS: the part of
*     a cell output's load that does not grow with the cells (the tap stage's input, the wire, the
*     switch nodes' own capacitance in series with each bit's capacitor). Without it the doubled
*     line was faster than the first design (bench model, tt, at VMID: band 0 59.1 against 75.7 ps,
*     band 2 94.9 against 107.6 ps); 1.0 fF made bands 0 to 5 5 to 9 ps slower than the first
*     design (band 4 154.9 against 146.8 ps); with 0.65 fF (about 21 ps a femtofarad at VMID) bench
*     model at tt (commit fc829be) gave band 0 74.1, band 2 106.0, band 4 147.9, band 15
*     386.2 ps (the earlier design 75.7, 107.6, 146.8, 381.0 ps). Range and overlap: kniq_line.sp.
*     0.46 fF since the tap stage's phase-side input inverter has 3 fins a device in place of 1
*     (kniq_tap's header), which adds that part of the load. With that inverter at 4 fins: with
*     0.65 fF bench model at ss found no 4 GHz lock voltage in the band its search picked (band
*     0); with 0.28 fF and 0.40 fF its 4 GHz lock at ss was band 1 at 0.251 and 0.272 V (0.268 V
*     on the 1-fin tap with 0.65 fF), with 0.40 fF at tt band 2 at 0.254 V (0.243 V) and at ff
*     band 5 at 0.312 V (0.297 V) (scratch runs of bench model, transistors); 0.36 fF was kept
*     there; 0.46 fF takes out the 3-fin inverter's two fins more a device (some 0.048 fF a fin,
*     from kniq_buf's measured input capacitance at tt).
*   switches: nmos_lvt l=20n, nfin 2, 2, 4, 8 (a few ps of RC on each bit when on, and a small
*     off capacitance that band 0 carries too).
*
* The switch node of an off bit (swNp, swNn with its bit low) has no DC path: it hangs between its
* capacitor to the cell output and the off switch's drain junction, channel leakage and wire to
* VSS, so its level is set by the cell output's mean through the capacitor less what the leakage
* takes, and it has no defined operating point. That is accepted, not held, for these reasons.
* The bit's load on the output is the capacitor in series with the switch node's own capacitance
* (a fraction of a femtofarad against 1.24 to 9.92 fF), which hardly depends on where the node
* sits, as long as the node stays above VSS by more than the swing the capacitor couples onto it
* less a threshold (below that the off NMOS would conduct backwards with its source and drain
* exchanged, and the bit would load the output); a node that rests near the output's mean is far
* from that. In a whole-IP run (tt_0.70V_25C, 4 GHz, band 2, to 60 ns, transistors) the off bits'
* switch nodes sat at 295 to 335 mV and drifted by 4 mV over 40 ns while the loop's phase error
* stayed flat within 0.002 ps: the drift does not reach the delay. Holding the node (a keeper or a
* large resistor to VSS) would add a device and a leakage path on every bit of every cell for no
* measured gain; it was not done, and bench line was not rerun for it.
*
.subckt kniq_bandcap OUTP OUTN B0 B1 B2 B3 VDD VSS
* bit 0
Cb0p OUTP sw0p {1.24f*c_scale}
Nsw0p sw0p B0 VSS VSS nmos_lvt l=20n nfin=2
Cb0n OUTN sw0n {1.24f*c_scale}
Nsw0n sw0n B0 VSS VSS nmos_lvt l=20n nfin=2
* bit 1
Cb1p OUTP sw1p {2.48f*c_scale}
Nsw1p sw1p B1 VSS VSS nmos_lvt l=20n nfin=2
Cb1n OUTN sw1n {2.48f*c_scale}
Nsw1n sw1n B1 VSS VSS nmos_lvt l=20n nfin=2
* bit 2
Cb2p OUTP sw2p {4.96f*c_scale}
Nsw2p sw2p B2 VSS VSS nmos_lvt l=20n nfin=4
Cb2n OUTN sw2n {4.96f*c_scale}
Nsw2n sw2n B2 VSS VSS nmos_lvt l=20n nfin=4
* bit 3
Cb3p OUTP sw3p {9.92f*c_scale}
Nsw3p sw3p B3 VSS VSS nmos_lvt l=20n nfin=8
Cb3n OUTN sw3n {9.92f*c_scale}
Nsw3n sw3n B3 VSS VSS nmos_lvt l=20n nfin=8
* fixed load on each output: the part of a cell output's load that does not grow with the cells
Cfix_p OUTP VSS {0.46f*c_scale}
Cfix_n OUTN VSS {0.46f*c_scale}
* wire loads on every local net (OUTP and OUTN carry theirs from the delay cell that drives them)
Cw_sw0p sw0p VSS {c_wire*wire_k}
Cw_sw0n sw0n VSS {c_wire*wire_k}
Cw_sw1p sw1p VSS {c_wire*wire_k}
Cw_sw1n sw1n VSS {c_wire*wire_k}
Cw_sw2p sw2p VSS {c_wire*wire_k}
Cw_sw2n sw2n VSS {c_wire*wire_k}
Cw_sw3p sw3p VSS {c_wire*wire_k}
Cw_sw3n sw3n VSS {c_wire*wire_k}
.ends kniq_bandcap
