# Line bench: the 4 GHz run with the real tap loads started 1.5 ns late

**What failed.** The line bench's 4 GHz run carries every tap output's real load (two kniq_pfd,
the divider and three dummy dividers, four kniq_dac at code 0, four buffers with 8 fF). Its
operating point fails (dynamic gmin, true gmin and source stepping, as in the closed loop: design
note "Closed loop: no operating point"), so it starts from zero with the supplies ramping. Measured
from 1.75 ns on, the phases had only three or four edges and the figures were nonsense (duties
over 100 %): the line's first edge at t0p came at 1.13 ns although the input ran from 0.52 ns.

**Cause.** The four DACs' bias filters (100 kohm and 10 fF each, on VBNCP and VBPCP) start at
0 V and, four in parallel (25 kohm), hold VBNCP and VBPCP low against the reference's 94 kohm for
over a nanosecond, and with VBNCP the fixed part of the cells' current; the cells do not switch
until it comes up (the DAC's header describes the same effect with its earlier 100 fF filters).

**Fix.** A bias-only operating point (kniq_bias at the same VCTRL, which converges) gives vbn, vbp,
vbncp and vbpcp; the 4 GHz deck sets them, and each DAC's filter nodes gn and gp, as initial
conditions (`.ic`) for its start from zero. The line then switches from the input's first edge
(t0p's first rising edge at 0.53 ns for an input from 0.20 ns, band 2, tt) and the run is measured
from 1.2 ns, over 6 cycles.

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
