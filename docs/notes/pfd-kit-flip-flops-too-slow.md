# PFD: a first cut of kit flip-flops was too slow for 4 GHz

**What failed.** The first kniq_pfd used two DFFASRHQNx1_ASAP7_75t_R (D tied high, RESETN from a
kit NAND2 of the outputs and two inverters). In a scratch transient (tt, 4 GHz, FB 10 ps late,
outputs loaded with 2 fF) REF to UP took about 98 ps and the reset pulse that ends UP and DN was
about 105 ps wide, so UP and DN were high for some 115 ps of the 250 ps period. UP ended 8 ps before
DN although both flip-flops were reset by the same net, and the width difference came out 1.7 ps
for a 10 ps offset.

**Cause.** At 0.7 V the kit flip-flop's clock-to-output and reset-to-output delays are each some
70 to 80 ps, and its reset-to-output delay depends on its clock level: FB fell during the reset,
REF did not, so the two ends of the reset moved apart by as much as the offset.

**Fix.** Each flip-flop was replaced by an edge cell of kit devices: a precharged node (reset and
input low charge it) and a stacked NMOS pair that the input's rising edge fires, with a weak keeper,
as in a true-single-phase-clock flip-flop with its D tied high. The same transient gives REF to UP
about 35 ps, a reset pulse of about 38 ps and a width difference of 10.0 ps for 10 ps.
