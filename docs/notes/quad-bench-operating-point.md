# Bench quad: the operating point fails for some mismatch draws; a power-up start is slow

**What failed.** The phase decks of benches quad and duty (the analog top less its reference loop,
VCTRL held) started at first from a supply ramp with `uic`: the line and its bias took about
2.5 ns to settle (the delay T0 -> T4 still moved by 2 ps a cycle at 1.5 ns), a third of the
deck's time. Started from an operating point instead, the line settles in two cycles, but the
operating point failed for seed 1 (gmin and source stepping and the transient operating point
all failed; "trouble with node xcmp.xck_b") and, on the tap structure, for most seeds.

**Cause.** Not found in detail: the latches of the delay cells and the comparator have several
DC solutions, and some draws leave the Newton iteration without a path.

**Fix.** `.option rshunt=1e12` (1 Tohm from every node to ground, at most 0.7 pA a node, far below
the DAC's 10 nA zero-code leakage): with it dynamic gmin stepping completes. The phase decks carry
it; the other decks add it only when their operating point fails (the log says so).
