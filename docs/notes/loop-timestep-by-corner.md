# Bench loop: the largest time step by corner, and one resting state after the step

**What failed.** At bench loop's 4 ps largest time step the loop rested at two states at tt
(-2.450 ps before the 40 ps input step, -1.055 ps after it; CI run of commit f280fa4, transistors),
and model_error_pct was 58.3 / 17.3 / 32.9 % at tt / ss / ff (limit 20 %). Design note "Closed
loop: the loop's own charge curve at a held VCTRL" found the cause in the solver, not the
circuit: at the 4 ps step the net charge of the PFDs and pumps a cycle bends into a dip and a
hump against the error, at a 1 ps step it is a straight line with one zero, and bench loop's deck
at tt with a 1 ps step came back after the step (-1.852 -> -1.850 ps) at some 1.7 times the CPU
of CI's longest bench. This note looks for the cheapest step control that gives the fine step's
answer, and lands it.

## Which step control

**A fine step only in the measured windows.** ngspice cannot change the largest step during a
run: each step is cut to the TMAX of the `.tran` line (ngspice's transient loop, the DCtran
routine: `delta = MIN(delta, CKTmaxStep)` at every time point; CKTmaxStep comes from the `.tran`
line when the analysis starts or resumes). Breakpoints at the fine spacing, from a source with
corners there, can shorten the steps in a window. But at every breakpoint that loop cuts the
integration order to 1 and the next step to a tenth of the smaller of the step before and the
time to the next breakpoint, and the step then grows by at most a factor of 2 a point. A 1 ps grid of
breakpoints thus costs some four points a ps, four times a 1 ps largest step, each starting at
first order. Measured on a small linear deck (scratch, build/h/bp: an RC ladder driven by a 4 GHz
trapezoid, trap, 30 ns): 8887 time points at a 4 ps largest step, 31445 at 1 ps, and 50085 at
4 ps with a PWL source (into a resistor) whose corners lie 1 ps apart from 10 to 20 ns: 41198
points more in those 10 ns, some 4.4 points a ps there against 1.05 a ps over the whole run at
the 1 ps largest step (0.30 at 4 ps).

Nor can a fine window start late: the static error is the mean over the 20 cycles before the
step, and the loop needs about five time constants (5 x 5.1 cycles at tt) to move from the coarse
step's zero of charge to the fine step's (0.58 ps apart at tt, below). A window that gives the
fine step's static error must start some 30 cycles before the lock window (about 10 ns, 2.5 ns
after PRESET's release), which leaves the fine step 74 % of the run: some 10 % saved against a
fine step throughout, and only with a breakpoint grid (four times dearer in its window) or a
change of step in mid-run, which ngspice does not offer. Not built.

So the candidates are one largest step for the whole run: 2 ps, 1.5 ps and 1 ps.

## The runs

Bench loop, `signoff sim signoff/kniq.toml loop --corner C --out build/signoff/RUN` (the block
runs, the model and the whole transistor loop), KNIQ_JOBS=1, two benches side by side on a
machine shared with other simulations (load 3 to 7 of 8 cores); transistors, except
model_error_pct and model_tau_cycles (the model against the transistors). 2 ps: the tree of commit
486e738 (the deck's tmax at 2 ps, and the new figures end_error_ps, end_wander_ps and
rest_shift_ps: the mean and max - min of the error over the run's last 20 cycles, and that mean
less the static error); 1 ps and 1.5 ps at ff: a copy of that tree with the deck's tmax at 1 ps
and at 1.5 ps (build/h/t1p, build/h/t15). Each deck is the one the landed benches/loop.py
writes at that step, but for comments and `tmax=1e-12` in place of `tmax=1p`. 4 ps: the clean-clone CI
run of 207ace0 (the same circuits; ff there stops at 4 ps and runs at 3 ps); the rest after the
step at 4 ps from the runs named in design note "Closed loop: a second resting state after the
step, which moves with the static error" (the same figures to the digit), and at tt also a
scratch 4 ps run of run_loop on this tree (tt_tmax4 below).

| figure | tt 4 ps (CI) | tt 2 ps | ss 4 ps (CI) | ss 2 ps | ff 3 ps (CI) | ff 2 ps | ff 1.5 ps | ff 1 ps |
|---|---|---|---|---|---|---|---|---|
| static_phase_error_ps | -2.45 | -1.8702 | +0.22 | +0.2752 | -1.84 | -2.4747 | -2.1127 | -2.1661 |
| end_error_ps (last 20 cycles) | -1.055 | -1.8670 | +0.221 | +0.2921 | -1.837 | -2.4436 | -2.1148 | -2.1638 |
| rest_shift_ps | +1.40 | +0.0032 | +0.003 | +0.0168 | +0.001 | +0.0311 | -0.0021 | +0.0023 |
| end_wander_ps | | 0.0070 | | 0.0102 | | 0.2185 | 0.0048 | 0.0052 |
| lock_error_ps | 2.45 | 1.8778 | 0.22 | 0.2886 | 1.84 | 2.4869 | 2.1175 | 2.1759 |
| lock_wander_ps | 0.013 | 0.0117 | 0.016 | 0.0357 | 0.011 | 0.0580 | 0.0152 | 0.0143 |
| power_mw | 1.03 | 1.02798 | 0.82 | 0.81692 | 1.40 | 1.40173 | 1.39864 | 1.39823 |
| model_error_pct | 58.3 | 26.133 | 17.3 | 13.704 | 32.9 | 28.006 | 32.381 | 31.755 |
| model_tau_cycles | | 5.148 | | 7.138 | | 5.568 | 5.504 | 5.513 |
| spacing_worst_ps | | 0.8344 | | 1.7669 | | 1.5636 | 0.8808 | 0.9125 |
| transient time points / Newton iterations | | 20658 / 80204 | | 20659 / 75121 | | 20664 / 83513 | 27045 / 102313 | 39804 / 140466 |
| bench wall / CPU (min) | 20.5 / 19.1 | 32.7 / 32.0 | 20.4 / 19.1 | 24.2 / 24.1 | 24.4 / 24.0 | 34.3 / 33.7 | 32.2 / 32.1 | 41.7 / 41.5 |

(CPU: bench_cpu_s, the bench and every process it waited for. ff ran at 2, 1.5 and 1 ps
with no stop.)

Scratch runs of benches/loop.py's run_loop at tt (band 2, ICP 3, the header and netlist of the
tt 2 ps run above; build/h/scratch; transistors; no model comparison):

| run | step | static error | end_error_ps | rest_shift_ps | end_wander_ps | points / iterations | analysis time |
|---|---|---|---|---|---|---|---|
| tt_tmax4 (4 ps, this tree) | +40 ps | -2.4501 ps | -1.0548 ps | +1.3953 ps | 0.0020 ps | 11241 / 50734 | 787 s |
| tt_step20 (2 ps) | +20 ps | -1.8702 ps | -1.8674 ps | +0.0028 ps | 0.0059 ps | 20658 / 80223 | 1175 s |

The 4 ps run repeats the two states (lock error 2.4543 ps, wander 0.0131 ps, power 1.03096 mW),
and rest_shift_ps reads them: +1.40 ps. At 2 ps the +20 ps step (which at 4 ps also ended at
-1.05 ps) comes back to -1.867 ps without an overshoot (-0.89, -1.38, -1.62, -1.76, -1.84,
-1.87 ps at cycles 3, 9, 15, 21, 30, 39 after it).

## What the runs say

- tt: at 2 ps the loop rests at -1.870 ps before the step and at -1.867 ps over the last 20
  cycles after the +40 ps step, and after a +20 ps step: one state, within 0.02 ps of the 1 ps
  run (-1.852 / -1.850 ps). The step response falls back onto it as one exponential.
  model_error_pct falls from 58.3 to 26.1 %: what is left lies in the first six cycles, where
  the transistors overshoot to +0.07 ps at cycle 3 (the model to -0.01 ps) and then lag the model
  by 0.2 to 0.3 ps at cycles 4 to 6 (step_compare.txt of the run); from cycle 10 on the two are
  within 0.1 ps.
- ss: +0.275 ps before, +0.292 ps after (+0.22 / +0.22 at 4 ps): one state; model_error_pct
  13.7 % (17.3). A finer step at ss was not run.
- ff at 2 ps: the loop rests at -2.475 ps, 0.31 ps from the 1 ps run and 0.63 ps from the 3 ps
  run of CI, and after the step it comes back, but not as one exponential: it falls to -1.72 ps
  15 cycles after the step, creeps at 0.01 to 0.04 ps a cycle to -1.93 ps at cycle 30, speeds up
  and reaches -2.48 ps at cycle 51 (the last 20 cycles take in the slide's end: end_wander
  0.22 ps). That is the slide over a near-zero of charge that the 4 ps charge curve at ff showed
  (a dip, then a hump), smaller: at ff's faster edges the 2 ps step's charge error still bends the
  curve near -1.7 ps. model_error_pct 28.0 %: the model falls straight to -2.47 ps, the
  transistors hang at -1.7 ps for some 20 cycles.
- ff at 1 ps: -2.166 ps before, -2.164 ps after, one exponential (the transistors within 0.1 ps of
  the model from cycle 8 on: -1.29 / -1.39, -1.59 / -1.63, -1.94 / -1.95 ps at cycles 8, 10, 15);
  model_error_pct 31.8 %, all of it in the first cycles: the step cycle's successor is -1.32 ps
  in the transistors against -0.64 ps in the model, and the transistors lag by 0.2 ps at cycles 3
  to 6. The model's first cycles after the step (its kick), not the resting state, now hold the
  row at tt and ff.
- ff at 1.5 ps: -2.113 ps before, -2.115 ps after, 0.053 ps from the 1 ps run, one exponential
  (the transistors within 0.1 ps of the model from cycle 8 on, 0.09 ps below it at cycles 15 to
  20); model_error_pct 32.4 %, again from the first cycles (-1.27 ps against the model's
  -0.58 ps in the cycle after the step cycle). At 1.5 ps ff has the fine step's answer to about
  0.05 ps, at 0.73 times the 1 ps run's iterations.

## What was landed

benches/loop.py sets the run's largest step by corner (TMAX_S, by the corner name's process
part, corner_tmax; a corner it does not know fails): 2 ps at tt and ss, 1.5 ps at ff, the
cheapest steps that gave the fine step's resting state in these runs (tt within 0.02 ps of 1 ps,
ff within 0.05 ps; ss not run finer). The retries after a time step too small go on from there
at 1.5, 1 and 0.75 ps (each shorter than the run's); ff has passed at 3, 2, 1.5 and 1 ps, and
only its 4 ps run stopped. The deck's own `.param tmax=2p` stays as the value a run of
the deck alone would use. The three runs above at the landed steps (tt 2 ps, ss 2 ps, ff 1.5 ps)
are the landed decks but for comments and the written tmax. tests/test_loop_measure.py checks
corner_tmax and the new rest figures (a known rest after the step, both signs, the printed
figures, a rest window longer than the response refused).

## Cost

CPU seconds of one run depend on the machine's load (the tt 2 ps bench run and the tt_step20
scratch run did the same 80204 and 80223 iterations in 1648 and 1175 s), so the step's cost is
read from ngspice's counts. Against the 4 ps step on this tree (tt_tmax4: 11241 points, 50734
iterations) 2 ps takes 1.84 times the points and 1.58 times the iterations at tt (3.9
iterations a point against 4.5); at ss 1.59 times the iterations of the 4 ps run of commit
fa991cc (design note "Bench loop: where the CPU time goes"); at ff, against that note's 3 ps
rerun after the 4 ps stop (1529 + 66172 iterations), 1.23 times at 2 ps, 1.51 times at 1.5 ps and
2.07 times at 1 ps. Scaled onto CI's bench times of 207ace0 (the transient is about 13 of tt's 19.1 CPU
minutes and 21 of ff's 24.0): tt about 27 CPU minutes, ss about 27, ff about 35 (at 1 ps it would be about 46): CI's longest
bench grows from 24.4 minutes of wall to about 35, and the spec phase with it, by about 11
minutes (not run in CI).

## Not run

- A step of -20 ps: benches/loop.py's input (input_pwl) takes steps of 0 or more only, and the
  drivers were left as they are.
- A finer step at ss; 0.5 ps at ff (so the ff figures at 1 ps are not shown converged, as tt's
  were by bench charge; 3, 2, 1.5 and 1 ps gave -1.84, -2.47, -2.11 and -2.17 ps at ff).
- Bench charge at the 2 ps step at more than the one level of the last work (0.2498 V at tt:
  +154.9 nA and -1.208 ps, against +233.3 nA and -1.199 ps at 1 ps and +6.3 nA at 4 ps), and bench
  charge at ff below 4 ps.
- The whole `signoff run` and the faults with the new step.

## Runs recorded in the datasheet before it was cut

The landed steps in CI: the clean-clone CI run of commit 2e0a2b6 (`signoff run`; transistors, the
model's columns the model against them), when kniq_ana carried the per-phase trim with every duty
code at 256, every shift code at 64 and SEL at 1 from kit cells (from commit 362a710 to fb65a4e no
logic drove the codes). Rest after the step: the mean error over the run's last 20 cycles less the
static error; spacings at the buffers' outputs less 62.5 ps over the 19 cycles before the step:

| Corner | Band | Start | Lock error | Wander | Static error | Rest after the step | Spacings | Duties | Power | Model kick | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | -17.56 ps | 1.876 ps | 0.011 ps | -1.871 ps | +0.002 ps | -0.97 / +0.97 / -0.97 / +0.97 ps | 46.1 / 46.2 / 46.1 / 46.2 % | 1.229 mW | 0.92 ps | 26.0 % | 31.3 min |
| ss_0.665V_100C | 1 | -4.92 ps | 0.289 ps | 0.030 ps | +0.279 ps | +0.011 ps | +0.06 / -0.06 / +0.06 / -0.06 ps | 45.7 % each | 0.975 mW | 0.32 ps | 13.7 % | 31.5 min |
| ff_0.735V_0C | 4 | -21.74 ps | 2.125 ps | 0.020 ps | -2.115 ps | +0.001 ps | -1.02 / +1.02 / -1.02 / +1.02 ps | 46.4 % each | 1.693 mW | 1.53 ps | 32.2 % | 40.9 min |

One resting state at every corner, as in this note's runs (tt -1.871 against -1.870 ps, ff -2.115
against -2.113 ps at 1.5 ps). The spacings alternate with half the static error (PH180 is PH0's
complement): tap_skew_ps 0.97 / 0.06 / 1.02 ps against the 0.5 ps aimed at. The model agreed from
the eighth cycle after the step within 0.1 ps; the miss of model_agreement at tt and ff lay in the
first cycles, the model's kick, which the line's flight share then took to 9.34 / 6.45 / 4.06 %
(design note "Bench loop: the model's step response against the transistors", attempt 7).
