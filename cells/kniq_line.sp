* kniq_line: the delay line with its tap stages (parent block).
*
* What it does: the receiver turns the link clock INP/INN into full-swing rx_p/rx_n; a shaping
* delay cell (cell s) and five delay cells (0 to 4), each loaded by its band switch (all share
* B0..B3), give the cell outputs t0 (cell 0), t1, t2, t3 and t4 (cell 4). In lock the line t0 to
* t4 is half an input period. A dummy delay cell on t4, with its own band switch, gives t4 the
* same load that the next cell puts on every other cell output.
*
* Every cell output (ts, t0, t1, t2, t3 and t4, both sides) carries one kniq_tap, so that every
* cell drives the same load (next cell, band switch, tap stage) and every cell from cell 0 on sees
* the same input edge (a cell output with that load; cell s alone is driven by the receiver). The
* tap stages' outputs are the line's outputs; nothing else hangs on a cell output:
*   REF  = loop side of t0p's tap (the PFD's REF)
*   CKD  = the receiver's output rx_p through a kit INVx1 (the divider's clock, below)
*   REF_N = loop side of t0n's tap, FB = loop side of t4n's tap, FB_N = loop side of t4p's tap
*   BI0, BI90, BI180, BI270 = phase side of the taps of t0p, t2p, t0n, t2n (the phase buffers'
*   inputs, where the correction DACs sit)
* A tap output with no user (the loop side of ts, t1, t2 and t3, the phase side of ts, t1, t3 and
* t4) carries only its wire: a tap output's load reaches the cell's output only through the
* gate-drain capacitance of the tap's two inverters in series. Measured (one input pulse, band 9,
* VCTRL 0.40 V, tt, time step 1 ps): a kniq_buf on each unused phase side and an INVx1 on each
* unused loop side moved the line delay t0p to t4p by 0.007 ps of 186.6 ps.
*
* Why cell s: with cell 0 driven straight by the receiver (edges near 10 ps), t0's edges were
* sharper than t2's (48.6 against 52.3 ps rising, 10 to 90 %, a scratch run at tt), so cell 1 saw
* another input edge than cell 3 and the two halves of the line differed; and before
* that, T0 taken at the receiver's output was far faster than the taps after it (design note
* "Closed loop: static phase error from unequal tap edges").
*
* Figures (benches/line.py, `tclsh scripts/deck.tcl line CORNER` with DECK_TEMP for the other
* temperature, commit fc829be: the cells, band capacitors and receiver at twice their fins, a fixed
* 0.65 fF a cell output, the bias filters; transistors, each tap output driving its next stage;
* delay t0p to t4p by one input pulse at the two ends of the pump's window, which the bench finds
* itself; 4 GHz lock and its local gain on the running line, +-10 mV):
*   corner          temp   window            range of f = 1/(2 x delay)  overlap  4 GHz: band, VCTRL, gain
*   tt_0.70V_25C      0 C  0.115 to 0.522 V  0.91 to 7.32 GHz            66.8 %   2, 0.257 V, -265 ps/V
*                   100 C  0.148 to 0.502 V  1.03 to 6.80 GHz            57.5 %   2, 0.199 V, -178 ps/V
*   ss_0.665V_100C    0 C  0.111 to 0.489 V  0.60 to 5.59 GHz            48.7 %   1, 0.312 V, -245 ps/V
*                   100 C  0.144 to 0.468 V  0.67 to 5.25 GHz            34.0 %   1, 0.273 V, -184 ps/V
*   ff_0.735V_0C      0 C  0.121 to 0.553 V  1.45 to 9.57 GHz            77.0 %   4, 0.245 V, -252 ps/V
*                   100 C  0.155 to 0.534 V  1.63 to 8.82 GHz            70.2 %   5, 0.254 V, -195 ps/V
*   Spacings at the 4 GHz lock point with every tap's real load (line.py --skew, rising edges, PH0
*   to PH90, 90 to 180, 180 to 270, 270 to 0; duties PH0 / PH90):
*     tt_0.70V_25C, 25 C, band 2, 0.244 V: +0.08 / -0.08 / +0.08 / -0.08 ps; 47.82 / 47.86 %
*     ss_0.665V_100C, 100 C, band 1, 0.278 V: -0.07 / +0.05 / -0.05 / +0.03 ps; 46.42 / 46.43 %
*     ff_0.735V_0C, 0 C, band 4, 0.245 V: -0.02 / +0.02 / -0.02 / +0.02 ps; 48.54 / 48.58 %
*   (falling edges within 0.2 ps). The line with its tap stages draws 294 uW at 4 GHz (tt).
*   The earlier design (cells at half their fins, no bias filters): 0.92 to 7.09 GHz, 70.5 % (tt,
*   0 C); 0.68 to 5.24 GHz, 39.5 % (ss, 100 C); spacings within 0.46 ps; 180 uW.
*   Before the tap stages (closed loop, tt, 4 GHz) the spacings were off by +8.5, -12.8, +11.0 and
*   -6.7 ps. Mismatch (benches/line_mismatch.py, 20 seeds, band 3, VCTRL 0.39 V, tt, the earlier
*   design's cells): the delay's sigma is 1.65 ps (1.3 %) from every device but the bias's, 5.1 ps
*   (4.0 %) from the bias's.
*
* Wire loads: every net here but the kit inverters' outputs is an output of a child block
* (receiver, delay cells, tap stages), which carries its {c_wire*wire_k}; this parent adds the
* inverters' own (CKD's is kniq_ana's, as for every net between blocks).
*
.subckt kniq_line INP INN REF REF_N FB FB_N BI0 BI90 BI180 BI270 CKD B0 B1 B2 B3 VBN VBP VDD VSS
xrx INP INN rx_p rx_n VDD VSS kniq_rx
* CKD, the logic clock's source: the receiver's output through a kit INVx1, ahead of every banded
* cell. A starved cell eats a pulse much shorter than its delay: at VMID in the slow bands the
* cells eat the input's narrower half-cycle, from cell s on (bench bsearch's trials at 4 GHz, 40 %
* input, tt: FB still from band 6, REF, after cells s and 0, from band 9). The divider clocked from
* REF stopped the logic's clock there, and a band-search trial in such a band held the logic, PRESET
* high, for good; from CKD it runs in every band. A matching INVx1 on rx_n, loaded by another INVx1
* (a stand-in for the divider's clock inverter), keeps the receiver's two outputs alike.
xckd VSS VDD rx_p CKD INVx1_ASAP7_75t_R
xckd_n VSS VDD rx_n ckd_n INVx1_ASAP7_75t_R
xckd_nl VSS VDD ckd_n ckd_nl INVx1_ASAP7_75t_R
cw_ckd_n ckd_n VSS {c_wire*wire_k}
cw_ckd_nl ckd_nl VSS {c_wire*wire_k}
* the shaping cell and cells 0 to 4, each with its band switch
xcells rx_p rx_n tsp tsn VBN VBP VDD VSS kniq_dcell
xbands tsp tsn B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell0 tsp tsn t0p t0n VBN VBP VDD VSS kniq_dcell
xband0 t0p t0n B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell1 t0p t0n t1p t1n VBN VBP VDD VSS kniq_dcell
xband1 t1p t1n B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell2 t1p t1n t2p t2n VBN VBP VDD VSS kniq_dcell
xband2 t2p t2n B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell3 t2p t2n t3p t3n VBN VBP VDD VSS kniq_dcell
xband3 t3p t3n B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell4 t3p t3n t4p t4n VBN VBP VDD VSS kniq_dcell
xband4 t4p t4n B0 B1 B2 B3 VDD VSS kniq_bandcap
* the dummy cell: t4's next-cell load
xdummy t4p t4n dum_p dum_n VBN VBP VDD VSS kniq_dcell
xbandd dum_p dum_n B0 B1 B2 B3 VDD VSS kniq_bandcap
* tap stages: IN OUTL (loop side) OUTB (phase side)
xtapsp tsp dls_p dbs_p VDD VSS kniq_tap
xtapsn tsn dls_n dbs_n VDD VSS kniq_tap
xtap0p t0p REF BI0 VDD VSS kniq_tap
xtap0n t0n REF_N BI180 VDD VSS kniq_tap
xtap1p t1p dl1_p db1_p VDD VSS kniq_tap
xtap1n t1n dl1_n db1_n VDD VSS kniq_tap
xtap2p t2p dl2_p BI90 VDD VSS kniq_tap
xtap2n t2n dl2_n BI270 VDD VSS kniq_tap
xtap3p t3p dl3_p db3_p VDD VSS kniq_tap
xtap3n t3n dl3_n db3_n VDD VSS kniq_tap
xtap4p t4p FB_N db4_p VDD VSS kniq_tap
xtap4n t4n FB db4_n VDD VSS kniq_tap
.ends kniq_line
