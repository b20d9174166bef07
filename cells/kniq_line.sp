* kniq_line: the delay line (parent block).
*
* What it does: the receiver turns the link clock INP/INN into full-swing rx_p/rx_n; a first
* delay cell (cell 0, the shaper) makes T0 from it, and four delay cells, each loaded by its band
* switch (all five share B0..B3), give T2 after cell 2 and T4 after cell 4. In lock the line T0 to
* T4 is half an input period. A dummy delay cell on T4 gives T4 the same cell input load that T2
* sees, so that every cell drives the same load.
*
* Why cell 0: T0 is both the PFD's REF and the source of PH0/PH180, while FB = T4N and PH90/PH270
* come from cell outputs. With T0 taken straight from the receiver, T0's edges took about 10 ps
* (10 to 90 %) against some 55 ps for a cell's at 4 GHz in band 3, and the inverters after the taps
* (the PFD's input buffers, the output buffers) are slower on a slow edge: the first closed loop
* locked with FB 10.5 ps before REF at the pins (design note "Closed loop: static phase error from
* unequal tap edges"). With cell 0 every tap is a cell output with its band load, so the taps'
* edges, and the delays of whatever follows them, match.
*
* Figures (benches/line.sp, transistors, taps each driving kniq_buf with 8 fF; delay T0 to T4 at
* the two ends of the pump's control-voltage window, which the bench finds in its own deck; with
* cell 0 in place):
*   corner          temp   window            range of f = 1 / (2 x delay)   least band overlap
*   tt_0.70V_25C      0 C  0.115 to 0.522 V  0.94 to 7.67 GHz               64.5 %
*                   100 C  0.148 to 0.503 V  1.06 to 7.08 GHz               55.6 %
*   ss_0.665V_100C    0 C  0.111 to 0.489 V  0.61 to 5.95 GHz               49.7 %
*                   100 C  0.144 to 0.469 V  0.69 to 5.55 GHz               38.0 %
*   ff_0.735V_0C      0 C  0.121 to 0.553 V  1.49 to 9.80 GHz               75.8 %
*                   100 C  0.154 to 0.535 V  1.68 to 9.03 GHz               68.8 %
*   At tt, 25 C, band 3 gives 125 ps near VCTRL = 0.357 V with a local gain of -200 ps/V (the
*   loop design in kniq_cp's header). Before cell 0 (window then fixed at 0.20 to 0.45 V) the line
*   drew 120 to 127 uA from VDD at 4 GHz in band 3.
*
* Wire loads: every net here is an output of a child block, which carries its {c_wire*wire_k}
* (the receiver on rx_p/rx_n, each delay cell on its outputs, the dummy cell on dum_p/dum_n), so
* this parent adds none of its own. The dummy's outputs carry only their wire loads.
*
.subckt kniq_line INP INN T0P T0N T2P T2N T4P T4N B0 B1 B2 B3 VBN VBP VDD VSS
xrx INP INN rx_p rx_n VDD VSS kniq_rx
xcell0 rx_p rx_n T0P T0N VBN VBP VDD VSS kniq_dcell
xband0 T0P T0N B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell1 T0P T0N t1p t1n VBN VBP VDD VSS kniq_dcell
xband1 t1p t1n B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell2 t1p t1n T2P T2N VBN VBP VDD VSS kniq_dcell
xband2 T2P T2N B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell3 T2P T2N t3p t3n VBN VBP VDD VSS kniq_dcell
xband3 t3p t3n B0 B1 B2 B3 VDD VSS kniq_bandcap
xcell4 t3p t3n T4P T4N VBN VBP VDD VSS kniq_dcell
xband4 T4P T4N B0 B1 B2 B3 VDD VSS kniq_bandcap
xdummy T4P T4N dum_p dum_n VBN VBP VDD VSS kniq_dcell
.ends kniq_line
