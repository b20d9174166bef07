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

**Cause, as far as the runs show.** At tt three things the model does not hold:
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

**Not fixed.** The row stays open (signoff/pending, model_agreement) with the figures of the runs
named there.
