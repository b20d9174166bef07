# DAC bench: the first version ran 14 minutes, and its zero reference drifted

**What failed.** The first benches/dac.sp (DC copy of the DAC and two load DACs in the same
transient, 19 segments of four periods, lock search with five DACs in the circuit) took 13 min
56 s at tt. Its repeat of code 0 at the end differed from the first code-0 segment by 1.6 ps.

**Cause.** Each DAC instance costs about 2.5 s of simulation per ns of transient here (its 44
transistors and the kit inverters' parasitic networks), as much as a third of the whole line; the
DC copy and its drivers were simulated in every transient too. The drift was partly the bias
kicks of the first design (docs/notes/dac-bias-line-kicks.md) and partly the line itself: with
no DAC at all, PH2's falling edge still moved by 0.22 ps over 20 ns after the start.

**Fix.** The deck holds two circuits chosen by dc_part: the DC part (bias and one DAC) runs
alone, then `alterparam dc_part = 0` and `reset` load the line with two DACs only (T2P and T0P).
Segments are three periods, measured in the last one; code 0 is repeated at segments 0, 10 and
19, and each shift is taken against the code-0 time interpolated between them (the largest
difference between the code-0 segments, repeat_ps, is 0.08 to 0.36 ps over the corners). A run
now takes 4 to 6 minutes at each corner.

**A second fault of the lock search.** The search first took T4P's first edge after T0P's first
edge as its answer. At ss_0.665V_100C the line's latches started in the other state, T4P's first
edge answered T0P's second, and band 2 read 385 ps for 135 ps: the search settled on a point one
period off. Each delay is now taken from T0P's third edge to the next edge of the later tap
(modulo the period, which holds near lock), the bisection works on twice T0P to T2P, and the two
bands where it ends are compared on the whole line.
