# Line bench: the operating point failed with the window search's pumps beside the line

**What failed.** The first version of the in-deck window search kept the line and the six pumps in
one circuit for the first `op` and the `.dc` sweep. At ss_0.665V_100C, 0 C, that `op` failed
(source stepping and the transient fallback both failed; "the operating point could not be
simulated successfully"), and every figure after it was void. The same deck had passed at that
corner and temperature before the lock code of the search was changed from 5 to 8, so passing was
luck.

**Cause.** The line deck sets `gminsteps=0`, so its operating points are found by source stepping
alone (the latches of the delay cells need that). The pumps need ngspice's dynamic gmin stepping:
their MOS capacitors (drain, source and body tied together) leave internal nodes that the plain
Newton iteration finds singular, and benches/pump.sp converges only through gmin stepping. With
both in one circuit and gmin stepping off, the pumps' operating point was left to source stepping,
which failed.

**Fix.** The pumps stand in place of the line, not beside it: `.if (find_win == 0)` holds the
line with its bias and loads, `.else` the window search. The first `op` and the sweep run on the
pumps alone with ngspice's default gmin stepping; after `alterparam find_win = 0` and `reset` the
control section sets `option gminsteps=0` for the line, whose operating points are then solved as
before. A scratch run at ss, 0 C, band 0 gave the window 0.1109 to 0.4894 V and 130.818 ps at its
low end, the same as the earlier passing run.
