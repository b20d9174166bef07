# Benches quad and duty: an unconverged job was judged, and some of their tests could not fail

**What failed.** Benches quad and duty (the procedure of benches/ppbench.py) counted a job whose
search had not converged as a result. A job that ran out of its code points printed
`*_converged = 0` and a job whose trim settled on neither plant of a point printed
`*_plant_unsettled = 1` (its last point standing as both ends, with no dither), and both still
gave their trimmed spacings or duties to the bench's figure (qerr_trim_ps, duty_pct), which was
printed as a figure and could pass. The reason (the trim's error text) was not printed. Bench
quad also took 2 or 3 seeds and still named its result qerr_trim_ps, a 3 sigma figure on a sample
deviation of one or two degrees of freedom. The lock deck's printed offset of the bias device was
read and never checked (a missing line gave None), and a garbled wave file of the lock deck came
out as an exception that was not the bench's error.

**Cause.** The convergence flags were written as figures beside the trimmed ones, not as a
failure; the seed count was checked against the 2 that a sample deviation needs.

**Fix.** A job that ran out of points or whose trim settled on neither plant now fails
(JobFailed, its reason in the message): the bench prints why, the band it ran in
(`<job>_band = N`) and what it measured as text lines (`failed job ...`), leaves its values out
of the figures, prints its summary over the jobs that ran through as text (`partial, not a
result ...`) in place of the figures, and exits non-zero after printing every job. Bench quad
prints `quad_seeds = N` and refuses fewer than 4 seeds before any simulation. The lock deck's
printed offset must be there and equal the draw (within 1 uV), and its garbled waves are the
bench's error.

**The tests.** The lock deck's top was tested against the module's own list of kept blocks, so
a wrong list passed; the test now names the blocks kept and dropped itself. pytest's `approx`
allows an absolute 1e-12 by default, a whole ps on the times these tests compare: two of the
measured tables' checks passed with a wrong mean and a wrong shift scale under it. The module's
tests now compare with no such slack. run_job's stop, its fallback to the refitted tables, its
choice of end B, its lock search's secant step, refit, the trips' secant gain and the reading of
the lock deck's output have tests on fake sessions (no ngspice).

Not run at a corner since: earlier runs (design note "Benches quad and duty: a lock deck and
a phase deck a code point", runs E and F) had unconverged jobs, which now fail their bench.
