# Line: the output phases were not in quadrature, from unequal tap loads

**What failed.** In the closed loop at 4 GHz with a 50 % input and no mismatch (tt_0.70V_25C,
every code at 0 but one LSB of DAC A), the spacings PH0 -> PH90 -> PH180 -> PH270 -> PH0 were off
by +8.5, -12.8, +11.0 and -6.7 ps; at 2 GHz (band 8) by +10.1, -15.1, +12.7 and -7.7 ps. The first
two cells took 71 to 73.5 ps, the last two about 59 ps. And a one-code move of DAC A kicked the
loop's phase error by about 1.5 ps.

**Cause.** The cells did not drive the same load. T2P and T2N each carried a phase buffer, a
correction DAC and the DAC's switched nets; T0P carried a buffer, DAC A, the PFD's REF input and
the divider's clock; t1 and t3 carried only the next cell and their band switch; T4 the dummy cell
and the PFD. A DAC on a cell output also moved that cell's edges, and with them the next cell's
input and, on T0P, the loop's reference. Cell 0 was driven by the receiver, whose edges are far
sharper than a cell's, so cell 1 saw another input edge than cell 3.

**Fix.** A tap stage (cells/kniq_tap.sp) on every cell output of kniq_line, the same everywhere:
two separate two-inverter paths from the cell output, one to the loop side (OUTL: REF, REF_N, FB,
FB_N) and one to the phase side (OUTB: the buffer inputs bi0, bi90, bi180, bi270, where the DACs
sit). A cell's load is now the next cell, its band switch and one tap stage's two 1-fin slvt
inverters, whatever is taken from the tap; a DAC code moves only its bi node, and reaches a cell
output only through the gate-drain capacitance of two inverters. A shaping cell (cell s) before
cell 0 gives cell 0 a cell's input edge like every cell after it, and the dummy cell on t4 got
its own band switch. On the loop side the four PFD inputs carry the same load: the divider on
ref, a dummy divider on each of fb, ref_n and fb_n. The spacings at the 4 GHz lock point: see
the line bench's tap_err_*_ps and the datasheet's Line section.
