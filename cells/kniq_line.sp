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
*   REF  = loop side of t0p's tap (the PFD's REF, the divider's clock)
*   REF_N = loop side of t0n's tap, FB = loop side of t4n's tap, FB_N = loop side of t4p's tap
*   BI0, BI90, BI180, BI270 = phase side of the taps of t0p, t2p, t0n, t2n (the phase buffers'
*   inputs, where the correction DACs sit)
* Where a tap output has no user, it carries a dummy of its users' input: a kniq_buf (output on
* its wire load alone) on a phase side, a kit INVx1 (the PFD's input gate) on a loop side. The
* divider and the DACs are not copied onto unused outputs: a tap output's load reaches the cell's
* output only through the gate-drain capacitance of the tap's two inverters in series.
*
* Why cell s: with t0 driven straight by the receiver (edges near 10 ps), cell 1 saw a sharper
* input edge than cell 3 and the first half of the line differed from the second; and before
* that, T0 taken at the receiver's output was far faster than the taps after it (design note
* "Closed loop: static phase error from unequal tap edges").
*
* FIGURES
*
* Wire loads: rx_p/rx_n, the cell outputs and the dummy cell's outputs carry the {c_wire*wire_k}
* of the block that drives them (receiver, delay cells); the dummy INVx1s' outputs (local nets of
* this parent) carry one each here.
*
.subckt kniq_line INP INN REF REF_N FB FB_N BI0 BI90 BI180 BI270 B0 B1 B2 B3 VBN VBP VDD VSS
xrx INP INN rx_p rx_n VDD VSS kniq_rx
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
* dummy users of unused tap outputs: phase side, a phase buffer; loop side, a kit INVx1
xdb_dbs_p dbs_p dbs_p_o VDD VSS kniq_buf
xdb_dbs_n dbs_n dbs_n_o VDD VSS kniq_buf
xdb_db1_p db1_p db1_p_o VDD VSS kniq_buf
xdb_db1_n db1_n db1_n_o VDD VSS kniq_buf
xdb_db3_p db3_p db3_p_o VDD VSS kniq_buf
xdb_db3_n db3_n db3_n_o VDD VSS kniq_buf
xdb_db4_p db4_p db4_p_o VDD VSS kniq_buf
xdb_db4_n db4_n db4_n_o VDD VSS kniq_buf
xdl_dls_p VSS VDD dls_p dls_p_o INVx1_ASAP7_75t_R
xdl_dls_n VSS VDD dls_n dls_n_o INVx1_ASAP7_75t_R
xdl_dl1_p VSS VDD dl1_p dl1_p_o INVx1_ASAP7_75t_R
xdl_dl1_n VSS VDD dl1_n dl1_n_o INVx1_ASAP7_75t_R
xdl_dl2_p VSS VDD dl2_p dl2_p_o INVx1_ASAP7_75t_R
xdl_dl2_n VSS VDD dl2_n dl2_n_o INVx1_ASAP7_75t_R
xdl_dl3_p VSS VDD dl3_p dl3_p_o INVx1_ASAP7_75t_R
xdl_dl3_n VSS VDD dl3_n dl3_n_o INVx1_ASAP7_75t_R
* wire loads on the dummy inverters' outputs
Cw_dls_p_o dls_p_o VSS {c_wire*wire_k}
Cw_dls_n_o dls_n_o VSS {c_wire*wire_k}
Cw_dl1_p_o dl1_p_o VSS {c_wire*wire_k}
Cw_dl1_n_o dl1_n_o VSS {c_wire*wire_k}
Cw_dl2_p_o dl2_p_o VSS {c_wire*wire_k}
Cw_dl2_n_o dl2_n_o VSS {c_wire*wire_k}
Cw_dl3_p_o dl3_p_o VSS {c_wire*wire_k}
Cw_dl3_n_o dl3_n_o VSS {c_wire*wire_k}
.ends kniq_line
