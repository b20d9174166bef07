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
the DAC's 10 nA zero-code leakage) let seed 1's first deck converge, but on the tap structure
the operating point still failed for seeds 1 and 2 at some VCTRL levels (band 4 for seed 1).
With `rshunt=1e10` (10 Gohm, at most 70 pA a node) source stepping completed for the deck that
failed with 1e12 (46 s of operating point). The phase decks carry 1e10 from the start; the other
decks add 1e12 only when their operating point fails. Where a phase deck's operating point still
fails, it runs from a power-up (supplies ramping, `uic`) with everything 5 ns later: from 0 V the
line first switched near 2.8 ns and settled near 5.5 ns (seed 1, band 4, tt); a 2.5 ns allowance
left the first windows in the start-up transient and the lock check chased its delays.
