# Benches quad and duty: a lock deck and a phase deck a code point

**What failed.** Benches quad and duty ran each job as one continuous ngspice session of the whole
kniq_ana at a 1 ps largest step (design note "Benches quad and duty on the per-phase trim: the 1 ps
step costs six times the CPU aimed at"): some 27 to 45 core-minutes a job, 35 to 40 core-hours for
the 75 jobs of three corners, and no job reached a trimmed figure (the plant saturated, or the
session ran out of points).

**Cause.** Three costs stacked in one session, each of which only one part of the job needs:
- the 1 ps step, which only the lock condition needs (the net charge of the PFDs and pumps: 2 ps
  leaves some 80 nA, design note "Closed loop: the loop's own charge curve at a held VCTRL"),
  paid by every window of the job;
- the pumps' matching loops, which settle 1.5 to 2 ns after each VCTRL step, paid at every lock
  window;
- the DACs' settling after each code change (some 1.1 ns a time constant: 54, 22, 8 and 2.3 % of a
  10.2 ps move left after 1, 2, 3 and 4 ns), paid at every code point.

**Fix** (benches/ppbench.py, commit d3dab65). A job is now a lock deck and a phase deck a code point,
each of the two decks' tops derived from kniq_ana's own text (no cell changed):
- the lock deck: the loop side alone (both PFDs, both pumps, the bias, the PFDs' clear, the
  loop-side taps' loads and their wire) at a held VCTRL, at 1 ps; ref, fb, ref_n and fb_n from
  four kniq_tap of the bench's own, fb following ref by half a period and 0 ps, then 2 ps; two
  two-cycle windows of the pumps' mean current against the PFDs' measured input errors give the
  charge line and its zero, the error at which the loop rests;
- the phase decks: kniq_ana less the pumps, the loop capacitor, the divider and the comparators, at
  2 ps, VCTRL held; the first at the middle codes finds the VCTRL where the line's error (the mean
  at both PFDs' inputs) is the lock deck's zero and measures the pre-trim point there; each later
  one starts from its own operating point at the codes where TrimPP settles on the plant of the
  points before, so that the DACs' ladders take their DC state at those codes with no wait.
- With mismatch, a device's offset is drawn from the seed and the device's path
  (kniq.mismatch.Unique), so that both decks carry the same offsets on the same devices; agauss
  draws in the order in which ngspice expands a deck, and two decks that hold different parts of
  the IP would draw different offsets.

**Checks, runs and costs** (scratch runs of benches/ppbench.py's run_lock and run_job at
tt_0.70V_25C, transistors, four at once on an otherwise idle machine, on the tree of d3dab65
before its last edits: MAX_POINTS 2, the convergence test on exact codes):
- The lock deck without mismatch rests at -1.885 ps (charge slope 0.253 uA/ps); bench loop's
  closed loop rests at -1.871 ps at tt (CI run of 2e0a2b6). Seeds 1, 2 and 3: -2.200, +1.674 and
  +2.677 ps. Its CPU: 85 s (about 190 s where the operating point fails and the deck starts
  again as a power-up, seed 3).
- The phase deck at 1 and 2 ps: the same 2.25 ns window (a power-up start, whole kniq_ana,
  scratch build/step) gave spacings within 0.03 ps, high times within 0.01 ps and the slices'
  currents within 5 nA at 2 ps, at 0.6 of the CPU (42 against 67 s a nanosecond, three at once);
  at 4 ps the time step collapsed at the receiver's node xrx.xn after the power-up.
- From an operating point the line's error at both PFDs' inputs and the spacings at the buffers'
  outputs move by up to 3.7 ps over the first nanosecond and settle to some 0.3 ps in 2 ns, with
  a slower 0.3 ps over the next 2 ns (bench duty at 50 %, tt): a phase deck waits 8 cycles
  (WARM_CYCLES) before its first window. With 2 cycles, the first run's lock took three VCTRL
  steps and its last point drifted 1.46 ps within its window; with 8, one step at tt and ss.
- The whole IP's operating point does not converge without mismatch (dynamic and true gmin
  stepping, then source stepping fail; "trouble with node xdut.xline.xrx.xn"), nor with node sets
  taken from the end of a 4 ns static power-up, nor with 1 uV offsets on every device; with seed
  1's offsets it converges (33 s). The phase deck's does at tt without mismatch. A deck whose
  operating point fails starts again as a power-up (supplies ramped from 0, 5 ns later).
- Jobs (the tree above): duty at 40 % input, 596 s of CPU for the lock and two points: duties
  from 34.4 to 57.5 % before the trim to 49.21 / 50.26 / 49.85 / 48.96 % at the second point,
  spacings +0.88 / +1.72 / +2.48 / -5.05 ps; quad seed 2, 750 s: spacings from -7.06 / +4.04 /
  +10.86 / -7.84 ps to -0.60 / +0.85 / -1.39 / +1.13 ps and duties from 40.4 to 50.6 % to 48.4 to
  50.4 % at the second point. Neither had converged after two points; MAX_POINTS is 4 since.

**What it costs now.** A phase deck some 200 s of CPU (its operating point some 40 s, then some
4 ns at about 38 s a nanosecond), the first some 270 s; a job of three or four points some 12 to
19 core-minutes. Bench duty (15 jobs at three corners) fits CI at some 250 core-minutes; bench
quad (60 jobs) would need some 1100, more than CI's 8 cores hold beside its other benches in
120 minutes: it stays in benches/sweeps.toml (signoff/pending, quad-ci).

**In CI and after** (transistors): the clean-clone CI run of 6d1f302 ran bench duty at every corner
(75 / 77 / 89 CPU minutes at tt / ss / ff; 16 of 20 values within 49 to 51 % at each corner), and
bench quad ran on seeds 1 to 8 at tt after it (9.47 ps over seven seeds; datasheet, section
"Benches quad and duty on the per-phase trim", runs E and F). Still open: a search stops where
TrimPP settles on neither plant of its point (tt 40 %, ss 45 %, quad seed 1, each at its first
point), and a seed whose line cannot reach its lock in the corner's band fails (quad seed 8).
