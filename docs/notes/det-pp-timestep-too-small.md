# Bench det_pp: time step too small at a bench driver's node

**What failed.** Bench det_pp's nominal part on the sized cell (commit fe7fd92 at tt, commit
3bc8e54 at ff) stopped in ngspice with "Timestep too small" at node xd0a.n_m0_d, the inner node of
the bench's first kit inverter on PH0's source: at tt at 7.51 ns with the default largest step of
4 ps, at ff at 1.19 ns with 3 ps. The bench exited non-zero and printed no trips (deck.tcl reported
the failure); the ff run of commit 46244ec's cell had met the same at 4 ps.

**Cause.** Not found. The node is the bench's stimulus (a piecewise-linear source with 15 ps edges
into an INVx1), not the detector; the sized cell loads the phases more (48 gate fins of first
complements a phase in place of 12), which changes the drivers' edges but not that inverter's
load.

**Fix.** The runs were made again with a smaller largest step: `--max-step 3p` at tt and ss,
`--max-step 2p` at ff (1146 s of CPU against 784 s at ss). The mismatch run at tt used 3 ps and
ran through. The bench's default (4 ps) is unchanged; the commands in design note "Quadrature and
duty: a measure a phase" give the step of each run.
