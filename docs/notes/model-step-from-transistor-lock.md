# Bench loop: the model's step response against the transistors (loop.model_error_pct)

**What failed.** loop.model_error_pct (limit 20 %) was 272.8 % at ss_0.665V_100C (bench loop
at commit 3a3b795, `signoff sim signoff/kniq.toml loop --corner ss_0.665V_100C`; band 1 from the
old table, ICP code 3): model kick 4.27 ps against the transistors' 1.29 ps; at tt and ff no figure
(bands 4 and 8 locked near the top of the pump's window, too slow for five time constants).

**Attempts** (each the model against the transistor run named; figures from the model, M, against
transistors, T):

1. *The start (commit 3a3b795, run above).* The model started from the transistors' VCTRL and
   error 24 cycles before the step and ran on its own offsets: it drifted from -4.4 ps towards its
   own static error (about -1.7 ps at the step), and the comparison measured that drift: 272.8 %.
   The transistors' kick itself (1.29 ps) is close to the loop gain's: a = 0.034 a comparison at the
   VCTRL where they locked (0.297 V), 40 ps x 0.034 = 1.35 ps.
2. *The model at rest at the transistors' lock (model/kniq/stepmodel.py, commit 2d766c8).* VCTRL
   v0 (the transistors' mean over the 20 cycles before the step), the line's delay moved by a
   constant so that both PFDs' static errors are the transistors' (their mean sets D(v0) - T/2,
   their half-difference REF_N's skew), the PFD offset the one that holds that lock; the line's
   gain, C, Icp and the PFD measured at v0 (the whole IP locks above the bare line: 0.297 V against
   0.262 V at ss, 0.273 V against 0.250 V at tt). On the ss run of attempt 1, evaluated offline
   with its own block parameters: 28.5 %: kick 1.33 ps (T 1.29), but the transistors' error decays
   with about 8 input cycles against the model's 14.
3. *The pump's charge against VCTRL (commit of this note).* A scratch run at ss (kniq_pfd driving
   kniq_cp at code 3, FB 4.4 ps early held, VCTRL a source stepped by -7 mV) put +0.0128 fC more on
   VCTRL a comparison once settled (within 5 cycles): -1.8 fC/V, against -0.09 fC/V from the pump
   sweep's mismatch (two DC currents, UP alone and DN alone). A VCTRL below its lock pulls itself
   back through the pump, on top of the phase error's charge: a = Kpfd Icp |Kdl| / C - (dq0/dV) / C.
   The same run at zero offset gave 0.11 fC a comparison into VCTRL, which the PFD's widths do not
   show: it is the static error (the charge is zero at FB 5.2 ps early in the block, -4.4 ps in the
   closed loop at ss, -5.0 ps at tt, on both PFDs alike). Bench loop now measures dq0/dV with a
   second PFD and pump 10 mV higher in its PFD run and takes it into the model. Offline on the ss
   run of attempt 1 (-1.83 fC/V): 15.6 %. Bench loop at tt (run tt2, `--out build/signoff/tt2`,
   band 2): dq0/dV = -2.26 fC/V, a = 0.069, tau 6.8 cycles, model kick 2.07 ps against 1.64 ps,
   model_error_pct = 40.6 %. At ff (run ff2, same commit, band 4, largest time step 2 ps after
   the 4 ps run stopped): -2.60 fC/V, model kick 2.11 ps against 1.98 ps, 24.8 %. At ss (run ss4,
   commit d73559b, band 1): -1.71 fC/V, tau 9.7 cycles, model kick 1.36 ps against 1.29 ps,
   16.1 %, within the limit. At ff again (run ff3, commit 75fe1eb, the same circuit with the
   largest step 3 ps): model kick 2.12 ps against 2.10 ps, 33.3 %.

4. *The input as one PWL source a side, and the PFD and pump's charge curve (commits e89fc18 and
   2dee94a).* (a) The static error's shift after the step was the stimulus's: with the step made
   by two pulse trains in series with the clock, the solver met two more breakpoints in every
   flat stretch from the step on. Bench loop now writes the input as one PWL source a side with
   the same edges (benches/loop.py, input_pwl), so that every edge has one breakpoint at each end
   before the step and after it. The shift went from -0.22 to +0.02 ps at tt and from +0.71 to
   -0.01 ps at ff (tt at the deck's largest step of 4 ps, ff at 3 ps, before and after); the lock
   figures before the step moved by 0.08 ps or less (tt: lock error 5.13 against 5.06 ps, wander
   0.20 against 0.12 ps, static error -4.98 against -4.97 ps). The same
   shift had lowered the transistors' kick as the figures measure it: at tt 1.84 ps now against
   1.64 ps (VCTRL moved by 7.1 mV), at ff 1.98 ps against 2.10 ps. (b) The first cause to test, a PFD and pump whose charge is not linear in the phase error, is small: scratch runs at
   tt (commit be4d58d; kniq_pfd driving kniq_cp at code 3, VCTRL held at 0.27 V, FB's offset
   changing cycle by cycle) gave 31.4 uA of charge per ps between -9 and -1 ps (zero charge at
   -7.1 ps) and 29.6 uA per ps over the 40 ps from -5 to -45 ps; driven by the line's own taps
   (kniq_line at a held VCTRL with the input's edges moved, the same PFD and pump) 30.9 and
   31.7 uA per ps, -1.15 fC for the 40 ps pulse. Bench loop's PFD run now goes on with offsets
   of -30, -40 and -50 ps, and the model can take that curve q(e) in place of the line Icp (Kpfd e
   + off) (model/kniq/stepmodel.py, ChargeCurve; both PFDs' charges cancel at the transistors'
   static errors). Figures (bench loop, transistors T against model M; runs `signoff sim
   signoff/kniq.toml loop --corner C --out build/loop_C_pwl` at commit e89fc18, ss at 2dee94a,
   which differs by tests and an unused function; the curve figure was printed there as
   model_curve_error_pct, and since the commit of this entry bench loop prints it as
   model_error_pct, the linear one as model_linear_error_pct):

   | Corner | Band | T kick | M kick, linear / curve | model_error_pct, linear / curve | Shift after the step |
   |---|---|---|---|---|---|
   | tt_0.70V_25C | 2 | 1.84 ps | 2.07 / 1.88 ps | 30.9 / 27.8 % | +0.02 ps |
   | ss_0.665V_100C | 1 | 1.21 ps | 1.36 / 1.24 ps | 11.6 / 13.3 % | +0.01 ps |
   | ff_0.735V_0C | 4 | 1.98 ps | 2.12 / 1.94 ps | 23.1 / 23.1 % | -0.01 ps |

   With the curve the kicks agree within 2 % at tt and ff; what is left is the decay after the
   kick, and it misses in opposite directions: at tt the transistors' error falls by a factor of
   about 0.81 a cycle (1.84 to 0.65 ps in four cycles) against the model's 0.89 (1.88 to
   1.06 ps); at ff the transistors' falls like the model's for two cycles and then creeps (0.95 a
   cycle of VCTRL from the third cycle on: 1.62 ps at cycle 3, 1.10 ps at cycle 8), the model's
   goes on at 0.87. A single loop gain, however measured, cannot give both.
5. *Where the charge of the decay comes from (scratch runs at tt, commit be4d58d, the stimulus
   before 4a).* A copy of the tt loop run with ammeters on each pump, the capacitor and the bias
   (the same circuit; UP, DN, the pump's dum, rep and vpg nodes written too) shows that the
   capacitor's charge is the two pumps' within 1 % (the bias takes 1 fF's worth), that the 40 ps
   pulse gives -1.11 fC on the rising pump (the held block run: -1.19 fC), and that in the
   cycles after the kick each pump gives about 1.4 times the charge that the block runs' gain
   (30.7 uA a ps, -2.26 fC/V against VCTRL) gives for the same errors and VCTRL, with UP minus DN
   width moving 1.0 to 1.2 ps per ps of error as in the block run. About a third of the extra
   comes between the pulses (0.03 to 0.04 fC a cycle more than before the step, while the pump's
   dum node, which its buffer holds at VCTRL, is 1 to 2.7 mV off its lock offset and relaxes over
   some ten cycles). The pump's net charge is a small difference of switching charges ten times
   larger (+-0.3 fC in 25 ps bins against 0.05 fC of phase error). Block runs that do not show
   the extra charge: the PFD and pump with VCTRL held, driven by kit inverters or by the line's
   taps; VCTRL stepped by 7.6 mV with the offset held (-2.33 fC/V a comparison once settled,
   reached over some five cycles: the replica's matching loop); both PFDs and pumps on kniq_lcap
   and kniq_bias with VCTRL free, driven by the loop run's own errors (VCTRL came back 0.6 mV a
   cycle against the loop's 1.1 to 1.5 mV). The run that does show it: the whole IP with the loop
   opened (a copy of kniq_ana with both pumps on a VCTRL held at the loop's 0.273 V through
   ammeters, the line on the same held VCTRL, the codes held from PRESET's release, the input's
   edges moved one by one so that the PFDs see the loop run's deviations after its step): after
   the 40 ps pulse (-1.13 fC, as in the loop) the rising pump gives, beyond the block runs' 31 uA
   a ps of its error, 0.085 fC in the next cycle, 0.063, 0.045 and 0.041 fC in the three after it
   and about 0.02 fC still six to nine cycles on (even and odd cycles taken apart: the two-cycle
   pattern of the steady state is 0.022 fC on this pump), against 0.019 fC for one cycle in the
   held block run. With VCTRL held it is not VCTRL's motion: the large pulse leaves a memory in
   the IP that the block runs do not have. Seen moving with it in the loop run: VBNCP, the pumps'
   and DACs' bias mirror, +0.08 mV over more than ten cycles; the pump's dum node and vpg; not
   separated. A model that takes this memory from such an opened-IP run (the charge per cycle
   after one pulse of the step's size, the errors held), in place of a single loop gain, is the
   next step; not built.

6. *The bias path as a lag, on the random-jitter design (commit of this entry).* With the bias's
   filter capacitors (design note "Random jitter, attempt 3", section Landed) the bias path is no
   longer a short delay: bench model's bias run (VBN and VBP after a 10 mV VCTRL ramp, the line as
   the load, now 3 ns long) read as a first-order lag gives a dead time of 42.9 ps and a time
   constant of 182.5 ps at tt (90.5 and 251.7 ps at ss), where the model had taken a pure delay of
   169 ps (264 ps at ss), the time to half. The model now holds both (BlockParams bias_delay_s and
   bias_tau_s; dll.flight_share: an edge in flight sees the mean over its flight of the share
   1 - exp(-(t - t_cells) / tau) that has reached the cells; SampledDLL's weights alike). Evaluated
   on the bench loop runs of a scratch merge of the random-jitter design with attempt 4 (block runs
   and transistor loop of the same run; T and M): tt 95.3 % with the delay, 94.9 % with the lag
   and the charge curve (model kick 0.80 ps against the transistors' 0.45 ps); ss 40.8 % and 39.0 %.
   The lag is what the bias does, but it is not what misses:
   **the loop rests elsewhere after the step.** At tt the transistors' error before the step is
   -7.30 ps at VCTRL 0.27501 V (20 cycles, both PFDs alike); after it the loop settles within six
   cycles at -5.04 ps and VCTRL 0.26637 V and stays there for the remaining 58 cycles (both PFDs
   alike, no drift). The step moved the zero-charge point of the closed loop by +2.26 ps, along the
   line's own curve (Kdl = -242 ps/V: 8.6 mV is 2.1 ps): the loop does not come back, so the
   transistors' deviation stays near +2.3 ps while the model returns to the old static error. The
   block run (one PFD and pump, VCTRL held at 0.275 V) puts the zero at -6.85 ps and moves it by
   -0.64 ps for -8.6 mV (its slope against VCTRL, -2.27 fC/V): it shows no such memory. On the
   earlier design the same kind of memory was smaller (attempt 5: a decay faster than the model's).
   Which node holds it on this design was not found. Not the bias's filter capacitors: two scratch
   runs of bench loop at tt (copies of commit 123fd2b's tree, one with the 0.5 pF on VBNCP removed,
   one with the 0.3 pF on VBP and the 0.2 pF on VBN removed; transistors) rest the same way, from
   -7.31 to -5.04 ps (mean of the two PFDs over the 20 cycles before the step and the last 20,
   VCTRL 0.27506 -> 0.26635 V) and from -7.07 to -4.83 ps
   (0.27453 -> 0.26549 V), steady for 58 cycles after the step in both; without the VBNCP capacitor
   the two-cycle pattern of the steady state grows to +-0.3 ps. Nor the four TSPC dividers on the
   loop nodes (ref's and the three dummies, whose load on their clock inputs changes with their
   count): a third scratch run at tt (commit 18a4543's tree, bench loop with the dividers' outputs
   written as well) rested the same way (-7.30 -> -5.04 ps, VCTRL 0.27500 -> 0.26637 V), and every
   divider kept its count against REF's rising edges across the step (CKL and the dummy on fb in
   REF's cycle 3 of 8, the dummies on ref_n and fb_n in cycle 2, before and after); the dummies on
   fb and fb_n rise 2.1 ps later after the step, as fb itself does. Where the memory sits (the
   pumps' matching loops, their dum and vpg nodes, the PFDs' kit flip-flops) is still open.

7. *The line's own flight share in place of the bias path's lag (commit fcb305e).* On the IP
   with the per-phase trim at its middle codes and bench loop at its largest steps by corner, the
   miss lay in the first cycles after the step (design note "Bench loop: the largest time step by
   corner, and one resting state after the step"): 26.0 / 13.7 / 32.2 % at tt / ss / ff. Runs
   (kept, transistors; the model against them offline): bench loop at tt and at ff on the tree of
   commit 31244ed, `signoff sim signoff/kniq.toml loop --corner C --out ...`, KNIQ_JOBS=1, two
   benches side by side: 26.015 % at tt, 32.154 % at ff, as in CI.
   (a) *Not the charge.* The model already took each comparison's charge from the PFD run's curve
   (attempt 4; that run's largest step is 1 ps, bench charge's converged step, where the whole IP's
   charge against the error is one straight line). The model's VCTRL one cycle after the step
   (the step pulse's charge on C) is the transistors' within 2.3 % at tt (-9.00 against -8.79 mV)
   and 0.7 % at ff (-9.33 against -9.27 mV). What differed is how much of that change the next
   comparisons see. At tt the transistors' rising PFD sees +0.41 ps in the cycle after the step
   (-8.79 mV on VCTRL, about 2.1 ps once the line has settled); the falling PFD half a cycle
   earlier already saw +0.64 ps. The model (the bias path's dead time of 41.8 ps and lag of
   191.9 ps, read from VBN and VBP) gave +0.92 ps.
   (b) *REF moves too.* REF is the tap of cell 0, and the input reaches it through the line's
   shaping cell and cell 0, both starved by the same bias; so a change of VCTRL delays REF as well
   as FB, each by what its own flight holds. A comparison's error FB - REF sees the change of the
   line's delay only as far as FB's flight holds more of it than REF's. In the model REF is the
   input's edge and only FB's flight sees the change (dll.flight_share), which is too quick.
   (c) *The flight share, measured.* Bench loop now runs the line's flight share at the
   transistors' lock VCTRL (benches/model.py, line_step_deck and measure_line_step): two lines, each on
   its own kniq_bias, on one 4 GHz link clock (50 ohm, 15 ps edges), every tap loaded as bench
   model's line runs load it; the stepped line's VCTRL falls by 10 mV at 2 ns in 5 ps, the other's is
   held. For each comparison (REF with FB, REF_N with FB_N) the stepped line's FB - REF less the held
   line's, over its settled value, is the share S that comparison sees, against FB's launch
   (REF less half a period) less the instant of the change (stepmodel.flight_share_table; the
   twins' difference before the change is taken off). The model's comparisons then take S in place
   of the lag (stepmodel.FlightShare; the plant's bias path prompt, every change of the line's
   delay seen as S(t_launch - t_change)), and the model's time constant comes from the same shares
   (SampledDLL shares). Measured (scratch runs of the deck at the lock VCTRL of the runs above,
   0.25242 V at tt and 0.2520 V at ff, with their header and netlist; transistors), S against the
   lag's share at the same x:

   | x (tt) | -110 | 15 | 140 | 265 | 390 | 515 | 640 ps |
   |---|---|---|---|---|---|---|---|
   | S measured | 0.000 | 0.035 | 0.372 | 0.646 | 0.814 | 0.898 | 0.955 |
   | S of the lag | 0.000 | 0.170 | 0.559 | 0.770 | 0.880 | 0.938 | 0.967 |

   | x (ff) | -113 | 12 | 137 | 262 | 387 | 512 | 637 ps |
   |---|---|---|---|---|---|---|---|
   | S measured | 0.000 | 0.070 | 0.567 | 0.847 | 0.951 | 0.983 | 0.995 |
   | S of the lag | 0.000 | 0.321 | 0.770 | 0.923 | 0.974 | 0.991 | 0.997 |

   The settled change is 2.47 ps at tt and 2.55 ps at ff for the 10 mV (Kdl -247 and -255 ps/V).
   (d) *Figures offline* (the kept runs, their own block runs and the shares above; deviation from
   the static error, T transistors, M the model with the flight share, L with the lag):

   | Cycle after the step (tt) | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 10 | 15 |
   |---|---|---|---|---|---|---|---|---|---|
   | T | 0.410 | 1.653 | 1.945 | 1.889 | 1.701 | 1.481 | 1.005 | 0.641 | 0.326 |
   | M | 0.498 | 1.605 | 1.896 | 1.786 | 1.549 | 1.299 | 0.879 | 0.588 | 0.213 |
   | L | 0.916 | 1.795 | 1.856 | 1.665 | 1.420 | 1.188 | 0.817 | 0.559 | 0.219 |

   | Cycle after the step (ff) | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 10 | 15 |
   |---|---|---|---|---|---|---|---|---|---|
   | T | 0.841 | 2.151 | 2.127 | 1.856 | 1.541 | 1.252 | 0.846 | 0.595 | 0.145 |
   | M | 0.868 | 2.118 | 2.086 | 1.785 | 1.478 | 1.216 | 0.822 | 0.558 | 0.214 |
   | L | 1.532 | 2.161 | 1.940 | 1.631 | 1.355 | 1.125 | 0.778 | 0.540 | 0.219 |

   model_error_pct 9.34 % at tt (largest miss 0.18 ps at cycle 6 of 1.95 ps; model time constant
   4.59 cycles from the shares, 5.15 from the lag) and 4.08 % at ff (0.09 ps at cycle 17 of
   2.15 ps). At tt the whole post-loop part of the bench (benches/model.py's loop_bench, every
   block run again on the kept loop run) gave 9.343 %. What is left at tt is VCTRL's return: from
   the third cycle the transistors' VCTRL comes back more slowly than the model's (-4.62 against
   -4.04 mV at cycle 6, -1.88 against -1.47 mV at cycle 11), some 0.1 to 0.15 ps of error.
   (e) *The property of the figure.* A model whose loop gain is off by 2 (the pump's current, the
   charge curve and its VCTRL slope all scaled) misses the tt run by 76.4 % (twice) and 49.1 %
   (half; the lag: 91.2 and 48.8 %): half the gain gives half the kick but a slower decay, which
   at the transistors' peak makes up a little of it. tests/test_model_bench.py holds the known
   answers (twice: 50 % or more; half: 45 % or more, as before).
   (f) *Bench loop with the flight share* (commit fcb305e, `signoff sim signoff/kniq.toml loop
   --corner C --out build/signoff/loop_C2`, KNIQ_JOBS=1, two benches side by side; transistors,
   model_error_pct the model against them):

   | Corner | Band | Static error | Rest after the step | T kick | M kick, share / lag | model_error_pct, share / lag / linear | Model tau, share / lag | Flight change (10 mV) | Bench CPU |
   |---|---|---|---|---|---|---|---|---|---|
   | tt_0.70V_25C | 2 | -1.871 ps | +0.002 ps | 0.410 ps | 0.498 / 0.916 ps | **9.34** / 26.02 / 30.40 % | 4.59 / 5.15 cycles | 2.469 ps | 36.8 min |
   | ss_0.665V_100C | 1 | +0.279 ps | +0.011 ps | 0.147 ps | 0.210 / 0.322 ps | **6.45** / 13.70 / 15.61 % | 6.47 / 7.14 cycles | 1.894 ps | 28.3 min |
   | ff_0.735V_0C | 4 | -2.115 ps | +0.001 ps | 0.841 ps | 0.851 / 1.532 ps | **4.06** / 32.15 / 39.06 % | 5.11 / 5.50 cycles | 2.549 ps | 39.2 min |

   (Static error and rest after the step: transistors; T kick, M kick: the deviation from the
   static error in the cycle after the step; the lag and linear columns are the same run's model
   with the bias path's lag, and with the lag and the line charge Icp (Kpfd e + off); bench CPU:
   bench_cpu_s, the bench and every run it waited for, on a machine shared with other
   simulations.) Every corner lies within the limit in these runs, and the lock figures are those of the clean-clone CI run of commit 2e0a2b6 (and at tt and ff of the runs on commit 31244ed above) within 0.001 ps. The flight-share run costs some 100 s of CPU a corner (one more ngspice
   run in the bench's pool). The tree the runs were made on is commit fcb305e; the commits after
   it to this note change comments and docs only.
   The deck gives S once every 125 ps (at x near 12 to 21 ps plus multiples of 125 ps by corner),
   and the model interpolates linearly between: a scratch run of the deck at tt with the step a
   quarter period later (2.0625 ns; same header, netlist and VCTRL) put its points within 0.02 of
   that line (0.184 at 77 ps against 0.203, 0.520 at 202 ps against 0.509), and the two runs' points
   together moved the tt figure on the kept run from 9.34 to 9.15 %: not landed.
   Not run: the whole `signoff run` with the flight share; bench model's bandwidths with the
   measured share (they still take the lag).

**Cause, as far as the runs show.** Before attempt 4, at tt three things the model did not hold
(the first and the third were the stimulus's, attempt 4):
- The transistors' kick moves VCTRL by 7.6 mV, the model's by 9.0 mV (Icp Kpfd = 32.3 uA; the
  block run's charge gain is 30.7 uA; C = 144 fF of kniq_lcap alone): 26 % too large a kick at tt,
  while at ss and ff the kicks agree within 5 %. Not found: the pumps' and the bias's own
  capacitance on VCTRL, which the capacitor run leaves out, would act at every corner.
- After the kick the transistors' VCTRL comes back by a factor of about 0.75 a cycle, the model's by
  0.87: the charge a comparison per picosecond of error in the closed loop is about twice the block
  run's for errors of 1 to 2 ps, while the 40 ps kick's charge agrees with it within 10 %. The held
  VCTRL of the block run does not show it; not found yet.
- The static error after the step differs from the one before it, with VCTRL back within 0.1 mV:
  -0.22 ps at tt, -0.09 ps at ss, +0.45 ps at ff with the largest time step at 2 ps and +0.71 ps
  with it at 3 ps (runs above), 13 %, 7 %, 23 % and 34 % of the kicks on their own. That it moves
  with the time step points at the solver's grid rather than the circuit: the step is made by two
  pulse trains in series with the clock, whose cancelled edges add breakpoints from the step on.
  Reading the edges of the tt run by a cubic through four samples instead of a line through two
  moved the shift only from -0.22 to -0.18 ps. Not tried: one PWL source for the whole input (the
  same breakpoints before and after the step), or a smaller largest step. Every figure of the steady state repeats with a period of
  two input cycles (falling PFD 0.67 ps at tt, VCTRL 0.2 mV at REF's edges), which points at the
  dividers on the four loop nodes; not separated.

**Fix (attempt 7).** The model's comparisons take the line's measured flight share (the share
of a change of VCTRL that each comparison's FB - REF sees, REF coming through starved cells as
well) in place of the bias path's dead time and lag: model_error_pct 9.34 / 6.45 / 4.06 % at tt / ss / ff in
the bench loop runs of attempt 7 (f), against 20 %. CI has not run it.

**Before attempt 7, not fixed.** The row stayed open (signoff/pending, model_agreement) with the
figures of the runs named there. What is left is the decay: a model of the pump's charge against VCTRL with its own
dynamics (the matching loop's response to a VCTRL step, measured in a block run, in place of the
settled slope dq0/dV), and the loop's own environment (dividers, DACs, detector and logic on the
pump's bias mirrors), are the next places to look.

## Runs recorded in the datasheet before it was cut

The lock figures of attempts 3 and 4's bench loop runs (`signoff sim signoff/kniq.toml loop
--corner C --out DIR`, the band by the band rule, transistors T; the model M):

| Corner | Run (commit) | Band (searched) | Start | Lock error | Wander | Static error | Power | VCTRL in lock | M / T kick | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | tt2 (f4339d9) | 2 (2) | -15.54 ps | 5.06 ps | 0.12 ps | -4.97 ps | 0.927 mW | 0.273 V | 2.07 / 1.64 ps | 40.6 % | 26.2 min |
| ss_0.665V_100C | ss4 (d73559b) | 1 (1) | -5.94 ps | 4.41 ps | 0.02 ps | -4.40 ps | 0.737 mW | 0.297 V | 1.36 / 1.29 ps | 16.1 % | 25.9 min |
| ff_0.735V_0C | ff3 (75fe1eb) | 4 (5) | -18.16 ps | 6.07 ps | 0.04 ps | -6.05 ps | 1.262 mW | 0.284 V | 2.12 / 2.10 ps | 33.3 % | 34.3 min (4 ps stopped at 1.4 ns; rerun at 3 ps) |

With the input as one PWL source a side and the PFD run's charge curve (attempt 4, `--out
build/loop_C_pwl`, commit e89fc18, ss at 2dee94a): lock error 5.13 / 4.41 / 6.07 ps, wander 0.20 /
0.02 / 0.05 ps, static error -4.98 / -4.40 / -6.05 ps, power and VCTRL as above, M / T kick 1.88 /
1.84, 1.24 / 1.21 and 1.94 / 1.98 ps, model_error_pct 27.8 / 13.3 / 23.1 % (linear charge 30.9 /
11.6 / 23.1 %), shift after the step +0.02 / +0.01 / -0.01 ps at tt / ss / ff: the figure missed at
tt and ff on the decay after the kick, not on the kick. At ff a run at commit f4339d9 (rerun at
2 ps) gave lock error 6.37 ps, wander 0.06 ps and 24.8 % in 41.1 min. The runs on the cells that came
after (commit fc829be, the reset NAND of equal loads at 9f3be68, the divider's clock at f280fa4) are
in design notes "Random jitter, attempt 3: a fixed capacitor for the load that did not grow",
"Closed loop: the static phase error is the reset NAND's unequal load on the PFD's two sides" and
"Closed loop: a period-2 phase error from the divider's clock load".
