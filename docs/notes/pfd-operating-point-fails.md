# PFD bench: the operating point failed (NaN) with the PFD and kit flip-flops in one deck

**What failed.** With the edge-cell PFD, its EARLY flip-flop and the bench's kit flip-flop on EARLY,
ngspice's operating point failed at tt: dynamic gmin stepping, true gmin stepping and source stepping
all failed and every node ended as NaN. Small changes to device sizes elsewhere in the PFD made it
pass or fail again, so passing runs were luck.

**Cause.** Two things were found. The PFD's reset loop (edge cell, output inverter, NAND, reset
inverter, back to the edge cell) has a mid-rail DC solution besides the valid ones: one run converged
with UP at 0.37 V. And nodes reached only through off transistors of the BSIM-CMG (OSDI) devices get
no gmin, so near that point the Newton matrix is close to singular and the iteration diverges.
`.options itl1=500`, `gminsteps=200`, `srcsteps=100`, and `rshunt` of 1e12 and 1e11 ohm did not help.
A dummy flip-flop that sampled REF on FB (to even out the loads on the two inputs) made it worse.

**Fix.** The dummy flip-flop was replaced by two dummy kit inverters that add the same gate load
(REF: 2 + 2 + 3 fins, FB: 2 + 3 + 2 fins). The PFD bench sets `.options rshunt=1e10` (100 pS from
every node to ground, 70 pA at 0.7 V, far below any current of the PFD or pump); with it the
operating point converges at every offset and corner run, with UP and DN low. Any deck that holds
kniq_pfd and kit flip-flops (the closed loop) may need the same option.
