# Bench loop: where the CPU time goes

**What failed.** Bench loop (`python3 benches/model.py --loop`) is the longest chain of CI: in the
CI run of commit fcc9acb the bench took 26 core-minutes at tt, 26 at ss and 34 at ff, the
transistor loop about 22 of them at tt (ff stops on a time step too small at 4 ps and runs again
at 3 ps), against an aim of about 12 for the transistor loop at every corner. On this machine, shared with other simulations, the bench at ff also
ran past its `minutes = 50` of wall time once and was stopped (run `base` below, commit aa51448;
its 3 ps run had about 29 CPU minutes behind it then).

**Where the time goes** (bench loop at commit aa51448, which only adds `rusage all` to the deck's
control section: `signoff sim signoff/kniq.toml loop --corner tt_0.70V_25C,ss_0.665V_100C,ff_0.735V_0C
-j 3 --out build/signoff/base`; transistors; ngspice's own statistics from loop_run.log):

| | tt | ss | ff (3 ps run) |
|---|---|---|---|
| time points (41 ns) | 12129 | 12132 | 15730 |
| Newton iterations | 56274 (4.6 a point) | 51191 (4.2) | 71633 (4.6) |
| device load / factor / solve, share of the analysis time | 71 / 16 / 8 % | 71 / 16 / 8 % | 72 / 15 / 7 % |
| analysis time (machine shared, see below) | 2328 s | 2150 s | 1937 s |

- The run is bound by its largest step: 9200 of tt's 12126 steps are 4 ps (tmax, 62.5 points a
  cycle), and the rest cluster at the input's edges: 74 points a cycle in every part of the run
  (power-up and preset 73, settling 74, lock window 74, after the step 74). The PWL input's four
  breakpoints a cycle (each end of each 15 ps edge) add about 11.6 points a cycle (15 %): after a
  breakpoint ngspice restarts at a tenth of the step and first order. In the settled loop (8 to
  22.5 ns of tt's r1 run, 10 ps bins of the input cycle) the 20 ps from the rising edge's start hold
  10.4 points and the 30 ps about the falling edge 13.9, against 2.5 a 10 ps bin elsewhere; the PFDs' reset pulses, the line's taps and
  the dividers add none (the solver steps through them at 4 ps), and the cycle of eight that
  carries CKL's edge, the comparator's decision and the bridges' events holds one point more
  than the other seven.
- The co-simulation costs nothing measurable: the first 5 ns at tt with d_cosim and both bridges
  replaced by fixed codes (the codes the logic gives until its first decision) took 5691
  iterations and 118.4 s, against 5703 and 118.6 s with them, run side by side (scratch copies of
  the written deck; transistors).
- Newton iterations are not set by the tolerances: on the same 5 ns, `abstol=1e-10` saved 3 % of
  the iterations and `reltol=2e-3` 2 %; neither was taken. Nor are the points set by the
  truncation error: ngspice lowers trtol from 7 to 1 when XSPICE devices are present ("Reducing
  trtol to 1 for xspice 'A' devices" in the log), and `xtrtol=7` gave 1457 points against 1460.
- Each iteration evaluates 1288 BSIM-CMG devices (1196 in kniq_ana, 92 in the bench's 45 kit
  cells) over 10613 equations.
- What the figures need of the run's length (same runs): the lock window is the 20 cycles before
  t_step = 22.5 ns; before it the logic makes its first decision (SEL 0 -> 1, DAC A +1) at
  15.17 ns at tt, 14.40 ns at ff and 7.70 ns at ss, the loop has settled within 1 ps of its static
  error 3.84, 0.10 and 6.09 ns after PRESET's release at 7.5 ns, the error is still drifting back
  by 0.02 ps after the DAC move when the window opens at tt (that drift is the window's wander),
  and the release itself waits for the bias: VCTRL is still 2.9 mV under VMID at 7.5 ns at ss. After the step
  the comparison needs ceil(5 tau) cycles of model time constant: 29 at tt (tau 5.69 cycles),
  41 at ss (8.04) and 30 at ff (5.97, run r1 below), and the run measured 72.
- CPU seconds of one run depend on what else the machine runs: the device load per iteration was
  29.2 ms in tt's base run and 17.5 ms in its r1 run, for the same work. Side by side on the same
  5 ns the deck took 222.9 s with Sparse 1.3 and 187.7 s with KLU (5709 and 5703 iterations).
  The figures below count iterations and take the cost of one from the side-by-side runs.

**What was cut** (commit fa991cc):
1. KLU in place of Sparse 1.3 (`.option klu`): the same solution (over the first 5 ns at tt every
   REF, FB, REF_N and FB_N edge within 2e-4 ps, VCTRL within 2e-8 V), factor and solve time
   down from 24 % to 11 % of the run, 16 % less CPU at the same iterations (side-by-side runs
   above). KLU breaks only `.noise` on this machine ("Known here: signoff, ngspice, ASAP7
   and the flow on this machine", section ngspice); this deck runs a transient alone.
2. t_stop 41 ns -> 38 ns: 60 cycles measured after the step against the 41 that ss needs (46 %
   margin; 36 ns would leave 52, 27 % margin, and save another 5 %). Up to 38 ns the run is the
   same, and every figure came out the same to the printed digit.
3. benches/loop.py prints `cycles_after_step` (to read the comparison's margin by) and keeps the
   log of an attempt that stopped on a time step too small (`loop_run_tmax4ps.log`).

**CPU before and after** (the transistor loop; runs base at aa51448 and r1 at fa991cc):

| | tt | ss | ff |
|---|---|---|---|
| before: points / iterations | 12129 / 56274 | 12132 / 51191 | 461 + 15730 / 1529 + 71633 (4 ps stopped at 1.55 ns, then 3 ps) |
| after: points / iterations | 11241 / 52148 | 11245 / 47389 | 461 + 14575 / 1529 + 66172 |
| after: analysis time of r1 | 1128 s | 1084 s | 33 + 1417 s |
| CPU after / before at equal machine load (iterations x the KLU factor 0.843) | 0.781 | 0.780 | 0.780 |
| core-minutes of the transistor loop, the fcc9acb figures scaled by that | 22 -> 17.2 | 26 -> 20.3 (bench) | 34 -> 26.5 (bench) |

At ss and ff the fcc9acb figures are the whole bench's (its block runs took 4.7 to 7.0 CPU minutes
of this session's runs), so the loop's own minutes there are lower than the last row says. The
whole bench's user CPU in the r1 runs, on a machine shared with other simulations: 21.1 min (tt),
21.3 (ss), 27.1 (ff). The aim of about 12 core-minutes is not met at any corner: see "What is left".

**Figures before and after** (bench loop's printed figures; transistors except model_error_pct and
model_tau_cycles, which are the model against the transistors; tt and ss: runs base and r1, both
`signoff sim ... --corner C --out build/signoff/RUN`; ff before: the base run timed out, so its
transistor figures are from a scratch rerun of the same written deck at 3 ps (benches/loop.py's
measure on its waveforms) and its model_error_pct is the CI run's of 49a4df2 (same circuits and
deck); ff after: `tclsh scripts/deck.tcl loop ff_0.735V_0C` at fa991cc, the same command and
variables without the sign-off's wall-time limit):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band | 2 | 2 | 1 | 1 | 4 | 4 |
| start_error_ps | -17.2739 | -17.2739 | -3.7989 | -3.7989 | -21.7132 | -21.7132 |
| settle_ns | 3.8414 | 3.8414 | 0.0985 | 0.0985 | 6.0882 | 6.0882 |
| lock_error_ps | 7.3032 | 7.3032 | 4.0808 | 4.0808 | 6.3787 | 6.3787 |
| lock_wander_ps | 0.0169 | 0.0169 | 0.0245 | 0.0245 | 0.0254 | 0.0254 |
| static_phase_error_ps | -7.2972 | -7.2972 | -4.0647 | -4.0647 | -6.3687 | -6.3687 |
| power_mw | 1.04017 | 1.04017 | 0.82375 | 0.82375 | 1.41149 | 1.41149 |
| step_peak_ps | 2.3450 | 2.3450 | 1.1175 | 1.1175 | 1.8760 | 1.8760 |
| model_error_pct | 94.937 | 94.937 | 38.810 | 38.810 | 27.2 (CI) | 27.158 |
| model_tau_cycles | 5.687 | 5.687 | 8.035 | 8.035 | not run | 5.968 |
| cycles_after_step | 72 (not printed then) | 60 | 72 | 60 | 72 | 60 |

No figure moved. ff after was also run as `signoff sim signoff/kniq.toml loop --corner ff_0.735V_0C`
(run r1s, commit 40d6cc9, whose deck differs from fa991cc's in comments alone): the same figures to
the digit, the same 461 + 14575 points and 1529 + 66172 iterations, 24.8 min of wall time for the
whole bench (the `minutes = 50` limit held this time), 24.7 min of user CPU. vctrl_end_v, VCTRL at the run's end, is read 3 ns earlier: ss 0.30148 -> 0.30146 V,
tt and ff the same.

**Tried and not taken.**
- The input as a behavioural source without breakpoints (the same trapezoid computed from
  `time`): 12.5 % fewer time points and 10 % fewer iterations over the first 5 ns at tt, but
  REF, FB, REF_N and FB_N edges moved by +0.2 to +0.65 ps against the PWL input's, alternating
  cycle by cycle (a 4 ps grid meets a 250 ps cycle at two phases): the edges' corners, no longer
  hit, are cut by the grid. Dropped.
- A largest step of 3.5 ps at ff, and every attempt at the ff stop itself: design note
  'Bench loop: "time step too small" at ff with the 4 ps largest step'.

**What is left.** With the largest step held at 4 ps (the deck's 62 steps a cycle, never coarser)
the run costs about 74 points a cycle and 4.2 to 4.6 Newton iterations a point; neither the
solver's tolerances nor the co-simulation move the iterations. Its length is held by the logic
(its first decision comes at 14.4 to 15.2 ns at tt and ff, and a hold before it would leave the
run without the logic's action at those corners), by the bias start (PRESET's release at
7.5 ns, VCTRL still short of VMID at ss) and by the step comparison. 12 core-minutes at tt would
need 30 % fewer iterations again. Not done: the hold and the step 1 ns earlier (about 3 %,
but the window would take more of the drift after the DAC move at tt); the ff stop.
The behavioural-input trial shows how much the line's edges depend on where the solver's points
fall against the input's corners: tenths of a ps at the 4 ps step. Two more signs of the same
kind: the static error that two extra breakpoints a cycle moved by tenths of a ps (design note
"Bench loop: the model's step response against the transistors", attempt 4), and a one-cycle
disturbance of +0.22 ps at tt and ss in the cycle at 17.09 ns, just after the hold input's PWL
breakpoints at 17.0 and 17.02 ns (no code changes there); neither separated from other causes.
