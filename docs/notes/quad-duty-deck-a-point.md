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
bench quad ran on seeds 1 to 8 at tt after it (9.47 ps over seven seeds; runs E and F below). Still open: a search stops where
TrimPP settles on neither plant of its point (tt 40 %, ss 45 %, quad seed 1, each at its first
point), and a seed whose line cannot reach its lock in the corner's band fails (quad seed 8).

## Runs recorded in the datasheet before it was cut

The runs of this procedure before its searches were bounded and an unconverged job was failed
(design notes "Benches quad and duty: their searches stopped short" and "Benches quad and duty: an
unconverged job was judged, and some of their tests could not fail"); under today's rules runs E
and F would fail their benches. Transistors, schematic with estimated wire loads; scratch runs of
benches/ppbench.py's run_lock and run_job (a script under build/ with the header and netlist of
`tclsh scripts/deck.tcl duty CORNER`, not committed) unless bench duty or quad itself is named; up
to eight ngspice at once; the figures are the jobs' last measured points. Runs A and B are the
jobs above (tree d3dab65 before its last edits; run A: duty 50 % at tt with two warm-up cycles,
732 s, pre-trim spacings -0.98 / +0.95 / -1.10 / +1.12 ps, not settled, its window drifting 1.46
ps).

| Run | Tree | Jobs | CPU | Last point |
|---|---|---|---|---|
| C | d3dab65 (four points) | quad seeds 3, 4, tt | 1729, 1281 s | seed 3: spacings +0.57 / +0.28 / -0.40 / -0.42 ps, duties 49.95 to 50.67 %; seed 4 (pre-trim -6.91 / -3.21 / +2.88 / +7.24 ps, 42.7 to 50.9 %): +0.38 / +0.14 / +0.57 / -1.07 ps, 49.71 to 49.97 % |
| C | d3dab65, bench duty | 40 to 60 %, ss | 5285 s the bench | every value 49.19 to 50.44 % |
| C | d3dab65, bench duty | 40 to 60 %, ff | 5407 s the bench | 40 %: PH90 48.39 %; 60 %: PH270 48.86 %; 55 %: TrimPP did not settle on its plant; 45 and 50 %: 49.75 to 50.37 % |
| D | 957319f (each phase's duty table through its measured points) | duty 40 % tt, 60 % ss, 40 % ff | 1089, 1103, 1238 s | 50.01 to 50.49 %, 49.03 to 50.15 %, 48.69 to 50.26 % |
| D | the same | duty 60 %, ff | 815 s | ended after two points (48.59 / 49.16 / 48.17 / 50.88 %): TrimPP did not settle on the measured tables' plant (the refitted tables stand in there since cbd26a4) |
| D | the same | quad seeds 7, 8, tt | | seed 7 stopped by the offsets' check, which took ngspice's six printed digits for a second draw (1 uV tolerance since cbd26a4); seed 8's lock search ran out of its three steps, its line 19 ps from the lock deck's error (six steps of at most 30 mV on 2-cycle windows since cbd26a4) |
| D | the same | quad seeds 5, 6, tt | 1157, 1382 s | seed 5: +0.52 / +0.01 / -0.43 / -0.09 ps, 49.58 to 50.04 %; seed 6 (pre-trim spacings up to 4.68 ps, 44.7 to 50.4 %): -0.65 / -0.78 / -0.09 / +1.51 ps, 49.78 to 50.19 % |
| E | 6d1f302, the clean-clone CI run (bench duty in signoff/kniq.toml) | duty 40 to 60 %, every corner | 4497 / 4640 / 5367 s the bench at tt / ss / ff | 16 of 20 values within 49 to 51 % at each corner; tt 40 % ended at its first point (41.84 / 42.08 / 55.77 / 56.30 %), the others 49.67 to 50.91 %; ss 45 % ended so (42.58 / 42.06 / 51.44 / 51.90 %), the others 49.36 to 50.21 %; ff after four points 40 % PH90 48.64 %, 45 % PH0 51.37 %, 55 % PH180 51.15 % and PH270 51.29 %, the others 49.64 to 50.95 %; converged 0 / 3 / 1 of five jobs; the lock deck at -1.886 / +0.355 / -2.300 ps |
| F | 2a94556 (the CI run's code), bench quad through deck.tcl | quad seeds 1 to 8, tt | 8020 s the bench (eight at once) | qerr_pretrim_ps 24.83 ps and qerr_trim_ps 9.47 ps over seeds 1 to 7 (PH0 / PH90 / PH180 / PH270: 1.88 / 1.51 / 9.47 / 9.27 ps; means +0.44 / -0.09 / -0.94 / +0.65 ps); seed 1 ended at its first point (-7.34 / +6.80 ps at PH180 / PH270); seeds 2 to 7 at end A within 1.07 ps on every spacing (end B, predicted, within 1.43 ps); converged 2 of 7; seed 8 failed, its line 1.7 ps short of the lock deck's +4.03 ps with VCTRL stepped down to 0.096 V in band 2; the lock's static error over the seven: mean -1.27 ps, sigma 5.44 ps |

The lock deck without mismatch rests at -1.885 ps at tt (bench loop's closed loop -1.871 ps, CI
run of 2e0a2b6), +0.355 ps at ss (+0.279) and -2.298 ps at ff (-2.115). Where a search ended short
of 50 % at ff, it did so at the duty DAC's top end (codes 466 to 488 of 511 for PH0 and PH90 at a
40 % input): nine codes there moved PH0's high time by 8.3 % (20.8 ps), some 2.3 ps a code, where
the row leaves 2.5 ps.
