# Benches quad and duty on the per-phase trim: the 1 ps step costs six times the CPU aimed at

**What failed.** The aim for benches quad and duty in CI was about 3 core-minutes a job (a seed or
an input duty), some 13 s of CPU a nanosecond of the whole IP, about 12 ns of transient a job. The
whole IP at the 1 ps largest step costs about 89 s of CPU a nanosecond: bench quad at
tt_0.70V_25C, seed 1 of the first runs (benches/ppbench.py at commit ef96c85, transistors, one
ngspice at 98 % of a core, four side by side on a machine whose other cores were busy), its
wave file at 2.025 ns after 190 s and at 4.025 ns after 368 s (the operating point about 12 s); a
job of 18 to 22 ns of transient then takes some 27 to 33 core-minutes, nine to eleven times the aim.

**Cause.** The time points, not the circuit: ngspice at a 1 ps largest step takes about 1000
points a nanosecond (2127 points to 2.025 ns), about 0.09 s of CPU a point for the IP's 10 000
equations, as bench loop's deck does at 4 ps (11241 points in 1009 s of transient: about 300
points a nanosecond, 26.5 s a nanosecond). The 1 ps step is what the lock condition needs: bench
charge found that the net charge a cycle at bench loop's 4 ps carries a solver error of the size of
the charge curve's own change over 1 to 2 ps of phase error (a false dip, a second near-zero), 2 ps
still some 80 nA off (0.26 ps of error's worth), 1 ps within 4 nA of 0.5 ps (design note "Closed
loop: the loop's own charge curve at a held VCTRL"). The job's length is set by settling that
no bench choice removes: the pumps' matching loops after each VCTRL step (1.5 to 2 ns), the
DACs' ladders after a code change (about 0.6 ns a time constant, 3 to 4 ns for a move of 10 to
30 ps), and each detector slice after a SEL change (two cycles).

**What was not done.** One session cannot change its largest step between the lock and the trim
windows; a second session at 2 ps for the trim (a second operating point, about 30 % less CPU) and
a truncation-error setting (trtol) in place of the uniform 1 ps step were not tried: either needs
runs against the 1 ps session before it could stand. CI cannot carry 20 seeds and five input duties
at three corners at this cost (some 75 jobs, 35 to 40 core-hours): signoff/pending, quad-duty-ci.

**Since.** Commit d3dab65 splits a job into a lock deck at 1 ps and a phase deck a code point at 2 ps
(design note "Benches quad and duty: a lock deck and a phase deck a code point"): bench duty runs in
CI, bench quad stays out of it (signoff/pending, quad-ci).
