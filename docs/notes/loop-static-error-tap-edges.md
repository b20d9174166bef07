# Closed loop: static phase error from unequal tap edges

**What failed.** The first closed loop with every block as transistors (benches/loop.sp,
tt_0.70V_25C, band 3, ICP code 4) locked, but with FB's rising edge 10.5 ps before REF's at the
PFD's pins over the last 20 cycles: lock_error_ps = 10.61 against the specification's 10 ps, and
VCTRL settled at 0.378 V where the line bench put the 125 ps point of band 3 at 0.319 V.

**Cause.** Not the PFD and pump: a scratch deck of PFD, pump and bias with VCTRL held at 0.378 V
and REF and FB from equal kit-inverter drivers gave zero net charge at FB 0.6 ps early (net
charge per cycle -0.27, +0.02 and +0.37 fC at FB -8, 0 and +8 ps). REF was T0P, the receiver's
output, which rose in about 10 ps (10 to 90 %); FB was T4N, a delay cell's output, which rose in
about 55 ps. The PFD aligns the outputs of its input inverters, and an inverter is slower on a
slow input edge, so the loop settled where FB crossed vdd/2 about 10 ps early.

**Fix.** kniq_line gained a first delay cell (cell 0, with its own band load) between the
receiver and T0, so that every tap (T0, T2, T4) is a cell output with the same edge. The same
edges also keep the output buffers' delays equal between PH0/PH180 (from T0) and PH90/PH270
(from T2). The next run (same deck) settled with FB 1.4 ps to 2 ps before REF before the
integrators' first move.
