# Bench det_pp: under mismatch at ff the 2 ps step stopped at the comparators' supply

**What failed.** Bench det_pp's mismatch part at ff_0.735V_0C on the sized cell (the cell of
commit 3bc8e54, bench of commit 5267b2a), `tclsh scripts/deck.tcl det_pp ff_0.735V_0C 1 --part
mismatch --seeds 5 --settle 12 --max-step 2p` with KNIQ_PARALLEL=1: seed 1 stopped in ngspice at
9.35 ns of 48 ns, "Timestep too small ... trouble with node vdcmp#branch" (the source that
supplies the four comparators), after about 210 s of CPU (the job, with seed 2 started behind it and stopped, 247 s). The bench exited non-zero and printed no
trips, as it must. The nominal part at ff runs at 2 ps (design note "Bench det_pp: time step too
small at a bench driver's node"); with mismatch on every device the step that ran without it no
longer does.

**Cause.** Not found: the branch is the comparators' supply, which switches with their clock (the
comparators are the slices' loads in this bench; their decisions are not read).

**Fix.** The run was made again with `--max-step 1.5p` (seeds 1 to 3 ran through, 1295 s of wall
time a seed on a shared machine, against about 800 s a seed at ss with 3 ps); design note "Trim
error budget by corner: the detector at ss and ff, the three loops' quantisation and the duty
sigma's owner" gives the run and its figures. The bench's default step (4 ps) is unchanged.
