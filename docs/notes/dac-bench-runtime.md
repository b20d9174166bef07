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
19, and each shift is taken against the code-0 time interpolated between them.
