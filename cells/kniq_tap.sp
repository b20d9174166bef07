* kniq_tap: the tap stage of the delay line, one on every delay-cell output.
*
* What it does: takes one cell output IN (a slow, weak node) to two separate full-swing outputs
* that follow it: OUTL for the loop and logic side (a PFD input; for REF also the divider's
* clock) and OUTB for the phase side (a phase buffer's input, where a correction DAC sits).
* Every cell output of kniq_line carries one kniq_tap, whether a phase or a loop input is taken
* from it or not, so that every cell drives the same load; what hangs on OUTL and OUTB does not
* reach the cell's output except through the gate-drain capacitance of two inverters in series.
*
* Topology: two independent two-inverter paths from IN:
*   IN -> (NL1, PL1) -> midl -> (NL2, PL2) -> OUTL
*   IN -> (NB1, PB1) -> midb -> (NB2, PB2) -> OUTB
* Separate first inverters keep the phase side off the loop side: a DAC code on OUTB moves
* midb's edge through NB2/PB2's gate-drain capacitance, but midl and OUTL only through IN, a
* cell output held by the cell's own drive.
*
* Devices (all l=20n):
*   NL1/PL1: slvt nfin=1 each (the loop side needs no more: NL2/PL2 are its only load).
*   NB1/PB1: slvt nfin=3 each, so that midb drives NB2/PB2 (six times the fins they had) with
*     an edge near the one that 1 fin gave the 1-fin NB2/PB2. The cell sees 2 + 6 slvt fins
*     (kniq_bandcap's fixed capacitor is smaller by that load). Not more: through NB1/PB1's and
*     NB2/PB2's gate-drain capacitance the phase side's swing reaches the cell output, which the
*     loop side shares, and the loop's step response leaves the model's (bench loop at tt, model
*     agreement 26.3 % with 6 fins here, 12.3 % with 3, 8.4 % with 1). With NB2/PB2 at 4 fins
*     the random-jitter estimate at ss was 0.482 ps with 3 fins here against 0.465 ps with 4
*     (design note "Random jitter: the trim DACs and the phase path's loads").
*   NL2/PL2: lvt nfin=3, so that OUTL's edges stay near 10 ps into a kit INVx1 (the PFD's input) and
*     the divider's clock input (4 gates of 2 fins).
*   NB2/PB2: lvt nfin=6, a weak stage whose edge a trim DAC on OUTB moves by a share of its own
*     current against this stage's. Everything on OUTB is six times what a 1-fin stage had (this
*     stage, the DACs' output devices and kniq_ddac's Cbi, which keeps OUTB's fixed capacitance
*     six times the earlier one; kniq_buf's input stage at twelve times its smallest), so that
*     OUTB's waveform, and the edge moves that a code gives, stay near the 1-fin design's, while the
*     white noise of every device on OUTB moves the edge sqrt(6) times less (design note "Random
*     jitter: the trim DACs and the phase path's loads").
*   {c_wire*wire_k} on midl, midb, OUTL and OUTB.
*
* Figures of the 1-fin phase side (transistors, tt, 4 GHz, band 3, VCTRL 0.40 V, with the loads of
* benches/line.py's --skew run of that time: PFDs, divider and dummy dividers on the loop side, the
* earlier duty DAC at code 0 and kniq_buf with 8 fF on the phase side; a scratch run of this
* block): OUTL edges 11.1 ps rising / 9.1 ps falling, OUTB edges 46.4 / 43.4 ps (10 to 90 %); the
* cell outputs' own edges 48 to 51 ps. A kniq_buf on every unused OUTB and a kit INVx1 on every
* unused OUTL moved the line's delay by 0.007 ps of 186.6 ps (one pulse, band 9, VCTRL 0.40 V, 1 ps
* step). The spacings this gives at the 4 GHz lock point: kniq_line.sp and the datasheet's Line
* section.
*
.subckt kniq_tap IN OUTL OUTB VDD VSS
* loop side
NL1n midl IN VSS VSS nmos_slvt l=20n nfin=1
NL1p midl IN VDD VDD pmos_slvt l=20n nfin=1
NL2n OUTL midl VSS VSS nmos_lvt l=20n nfin=3
NL2p OUTL midl VDD VDD pmos_lvt l=20n nfin=3
* phase side
NB1n midb IN VSS VSS nmos_slvt l=20n nfin=3
NB1p midb IN VDD VDD pmos_slvt l=20n nfin=3
NB2n OUTB midb VSS VSS nmos_lvt l=20n nfin=6
NB2p OUTB midb VDD VDD pmos_lvt l=20n nfin=6
* wire loads on every local net and on the outputs
Cw_midl midl VSS {c_wire*wire_k}
Cw_midb midb VSS {c_wire*wire_k}
Cw_outl OUTL VSS {c_wire*wire_k}
Cw_outb OUTB VSS {c_wire*wire_k}
.ends kniq_tap
