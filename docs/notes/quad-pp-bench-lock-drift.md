# Benches quad and duty on the per-phase trim: the lock's windows read the pumps still settling

**What failed.** The first runs of benches/ppbench.py (commit ef96c85, bench quad at
tt_0.70V_25C, seeds 1 to 4; transistors) searched for the held VCTRL at which the held source's
mean current (both PFDs' and pumps' net charge a cycle) is zero, with 4-cycle windows 0.75 ns
after each VCTRL step and a tolerance of 20 nA. Seed 1 had not reached it after four windows (8 ns
of transient): its one-cycle currents after a step drifted from -143 to -26 nA over one window
and from -3 to +83 nA over the next, so each secant step was taken on a reading still moving, and
the search went on past 50 to 80 nA. Seed 4 started 4.5 uA from its lock (some 58 mV of VCTRL on
the nominal slope: the seed's pump and line draws).

**Cause.** After a VCTRL step the line follows within about 0.25 ns (kniq_bias's VCTRL -> VBP and
VBN poles), but the pumps' matching loops (the replica nodes) settle with the 1.5 to 2 ns that
bench charge found after PRESET's release (design note "Closed loop: the loop's own charge curve
at a held VCTRL"); the net current, a small difference of two pulses, follows them.

**Fix (commits 995a50c, 44a5e09).** Tolerance 60 nA (0.2 ps of phase error's worth at the two
pumps' 0.3 uA a ps), up to six windows, 0.5 ns after each step (a longer wait would not remove a
1.5 to 2 ns tail), and the pre-trim window's own mean current must be within 120 nA (the job fails
otherwise). Every figure window prints its net current: in the run of commit 44a5e09 seed 1's
pre-trim window read -75 nA (about -0.25 ps of error's worth), its lock windows +88, then -65.
The residual is printed with each job (`*_lock_current_na`, `*_end_*_lock_current_na`); a lock
that waits out the matching loops (some 4 ns a step) would double the lock's cost.
