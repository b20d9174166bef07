* kniq_rx: input receiver of the link clock.
*
* What it does: takes the differential link clock INP/INN (from its source impedance) to the
* full-swing complementary line input T0 (OUTP follows INP, OUTN follows INN). In kniq_line a shaping cell follows it; REF is the
* loop-side tap output of cell 0's T0P (kniq_ana's ref), not this block's output.
*
* Topology: two two-inverter chains, INP -> xn -> OUTP and INN -> xp -> OUTN, with a weak
* cross-coupled inverter pair on the middle nodes (xn, xp) and another on the outputs, so that a
* skew between INP and INN is pulled out and OUTP/OUTN stay complementary.
*
* Devices (twice the fins of the first design, since the shaping cell it drives has twice its fins;
*   design note "Random jitter, attempt 2: twice the cells' current and devices, band capacitors
*   doubled"):
*   first stage (N1*, N2*): lvt l=20n nfin=4 each side: a light load on the 50 ohm source.
*   second stage (N3*, N4*): lvt l=20n nfin=12: drives the shaping delay cell's input (12+12 fins)
*     and its wire, with the edge that the 6-fin stage gave the 6-fin cell's input.
*   keepers (N5*..N8*): rvt l=20n nfin=2, weak enough to flip with the input.
*   Figures: benches/line.py drives it from a 15 ps-edge pulse through 50 ohm on each side; t0
*   (cell 0's output) is the line's reference point, so the receiver's own delay is not part of
*   the line delay.
*
.subckt kniq_rx INP INN OUTP OUTN VDD VSS
* first stage
N1p xn INP VDD VDD pmos_lvt l=20n nfin=4
N1n xn INP VSS VSS nmos_lvt l=20n nfin=4
N2p xp INN VDD VDD pmos_lvt l=20n nfin=4
N2n xp INN VSS VSS nmos_lvt l=20n nfin=4
* second stage
N3p OUTP xn VDD VDD pmos_lvt l=20n nfin=12
N3n OUTP xn VSS VSS nmos_lvt l=20n nfin=12
N4p OUTN xp VDD VDD pmos_lvt l=20n nfin=12
N4n OUTN xp VSS VSS nmos_lvt l=20n nfin=12
* cross-coupled keepers on the middle nodes
N5p xn xp VDD VDD pmos_rvt l=20n nfin=2
N5n xn xp VSS VSS nmos_rvt l=20n nfin=2
N6p xp xn VDD VDD pmos_rvt l=20n nfin=2
N6n xp xn VSS VSS nmos_rvt l=20n nfin=2
* cross-coupled keepers on the outputs
N7p OUTP OUTN VDD VDD pmos_rvt l=20n nfin=2
N7n OUTP OUTN VSS VSS nmos_rvt l=20n nfin=2
N8p OUTN OUTP VDD VDD pmos_rvt l=20n nfin=2
N8n OUTN OUTP VSS VSS nmos_rvt l=20n nfin=2
* wire loads on every local net
Cw_xn xn VSS {c_wire*wire_k}
Cw_xp xp VSS {c_wire*wire_k}
Cw_outp OUTP VSS {c_wire*wire_k}
Cw_outn OUTN VSS {c_wire*wire_k}
.ends kniq_rx
