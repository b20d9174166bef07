# Bench det_pp: the settled estimate leaned with the step before, and the mismatch plan kept it

**What failed.** Bench det_pp's mismatch plan (commit 46244ec) put a bias of its own into the
spacing modes' chopped (XOR) trip: +0.23 ps with no mismatch in any slice (`--part groups --seeds
2`, the comparator group), +0.28 ps on the first cell (10 seeds), and spread the four slices by
about 0.21 ps sigma, slices 0 and 2 against slices 1 and 3 (`--part groups --seeds 10`, tt_0.70V_25C,
the cell of commit 46244ec, the comparator group: 10 samples with no slice mismatch, 0.21 ps sigma
of the chopped XOR trip). Three spacing loops put three times the bias on the fourth spacing.

**Cause.** Two things together.

- The settled output of a segment was estimated from its window as mean(v) + R (C dv/dt + mean(v -
  vout) / Rflt) with R the 56 kohm load resistor (trimbench's estimate for kniq_qdet). The node's
  real resistance is the load in parallel with the steering devices' output resistance. Fitted so
  that a window six periods earlier in each segment gives the same estimate (below), it is 32.1 to
  36.7 kohm at tt over the ten seeds of that run (one value a transient), 30.4 to 43.8 kohm fitted
  a mode (the duty modes, which hold the top pair, higher than the spacing modes). With 56 kohm the estimate overshot toward the
  segment before: estimates of the same segment from windows 4, 6, ... 12 periods after its start
  drifted by 3.5 mV rms (seed 1 of that run, all segments and slices; 0.7 mV with 36.7 kohm), and
  after a 60 mV step the estimate at 12 periods still stood 4 mV (0.45 ps of spacing) short of
  the node's settled value. As a lean y_est = y + c (y_before - y), c is about -0.1 at 12 periods:
  the nominal plan's two sweep orders trip -0.40 and +0.33 ps (slices 0 and 1), which c = -0.14
  reproduces in a linear model of the plan.
- The plan's orders did not cancel it. Summed over a mode's two fitted points the lean is
  c (y_first_predecessor - y_last) / (1 - c): it vanishes only when the segment before a mode's
  first point reads what the mode's last point reads. SEL 2's first point followed SEL 1's last,
  a duty mode whose output differs from SEL 2's last point on every slice, with opposite signs on
  slices 0, 2 and slices 1, 3 (they see the PH90 and PH270 shifts with opposite signs): hence the
  bias and the slice-parity spread. The same linear model with c = -0.11 gives +0.26 ps and
  0.32 ps for the old plan.

**Fix (commits f3b0cbe, 15d5e16, 3bc8e54 and 318f2ba).**

- The estimate takes the node resistance fitted a mode and transient (benches/det_pp.py,
  fit_node_resistance, least squares over the mode's segments and every slice: the window WINDOW
  periods earlier must give the same settled value as the window itself; refused when the windows
  show no settling or the fit falls outside 0.2 to 2 times the load). Each run prints it
  (`<deck>_sel<N>_node_resistance_kohm`). The same waveforms of the groups run read again with it
  (`--reread DIR --old-plan`, commit 318f2ba): the comparator group's chopped XOR trip -0.04 ps
  mean, 0.03 ps sigma (was +0.21, 0.21 ps). Read with one resistance a transient (commit f3b0cbe,
  seeds 1 and 2) the gains came out 8.1 to 8.5 and 4.5 to 5.0 mV/ps (were 9.1 to 9.9 and 5.2 to
  5.4): the lean inflated them, and so shrank every trip's distance from the sweep's centre by
  the same ratio.
- The mismatch plan has two lead-in segments (not fitted), so that every mode's first point
  follows a segment that reads the mode's last point: SEL 0 lead -3, then +3, -3; SEL 1 -3, +3
  (after SEL 0's last); SEL 2 lead +3, then -3, +3; SEL 3 +3, -3 (after SEL 2's last). What is
  left of a lean is second order. Ten segments in place of eight: a seed costs about a quarter
  more.
- Tests (tests/test_det_pp.py): a plant whose estimate leans by c = -0.12 and +0.1 in both orders
  of the plan (every x mirrored) gives the chopped trips within 0.03 ps where the old plan is off
  by more than 0.25 ps; without a lean every mode's gain and trip come out exact on unequal trips;
  a two-node plant (load, steering output resistance, filter) gives the fitted resistance within
  3 % and each settled value within 0.3 mV, where the 56 kohm estimate misses by more than
  1.5 mV; garbled windows are refused.

trimbench's settled estimate (benches quad and duty, kniq_qdet) still takes the load resistor as
the node's resistance; its lean there was not measured.

Removed from the tree at commit 0a14e7e: `cells/kniq_qdet.sp`, `benches/trimbench.py` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
