# Bench det_pp on the cell with its phase-load dummies: the nominal trips at ss and ff, mismatch at tt

**What was out of date.** The trim error budget (the verification notes, section "Trim error budget") took the
detector's trips from the cell before its phase-load dummies (commit 3bc8e54): since the dummies
(commit 0270c22) only bench det_pp's loads and cmp parts at three corners and its nominal part at
tt had been run. The device lines of cells/kniq_qdet_pp.sp are unchanged from commit 0270c22 to
commit 07665a3 (header comments only), at which these runs were made.

## Runs

Transistors, schematic with estimated wire loads; bench det_pp at commit 07665a3 (the cell of
commit 0270c22); one ngspice a run (KNIQ_PARALLEL=1), two runs side by side on a machine shared
with other simulations (load 6 to 10 on 8 cores); 12 periods of settling a segment.

| Run | Command | Seeds | CPU, wall | State |
|---|---|---|---|---|
| nominal, ss | `tclsh scripts/deck.tcl det_pp ss_0.665V_100C 1 --part nominal --base-only --settle 12 --max-step 3p` | none | 802.5 s of CPU (the bench's cpu_s), 13 min 27 s wall | ran through |
| nominal, ff | the same at ff_0.735V_0C with `--max-step 2p` | none | 1133.1 s, 19 min 2 s | ran through |
| mismatch, tt, seeds 1 to 5 | `tclsh scripts/deck.tcl det_pp tt_0.70V_25C 1 --part mismatch --seeds 10 --settle 12 --max-step 3p`, stopped after seed 5 for the time | 1 to 5 | 3574 s of CPU, 60 min wall (about 12 min a seed) | ran through |
| mismatch, tt, seeds 6 and 7 | the same with `DECK_TEMP=25` (tt's own temperature, in a folder of its own; header, netlist and decks compared equal but for the seed) and `--seed-list 6,7` | 6, 7 | 1397 s of CPU, 23 min 21 s wall | ran through |
| reading | `python3 benches/det_pp.py --reread DIR --part mismatch --seed-list 1,2,3,4,5,6,7 --settle 12`, the seven seeds' waveforms in one folder | 1 to 7 | seconds | |

The tt nominal part on this cell was run at commit 0270c22 (design note "Per-phase detector: the
phases' loads changed with SEL", 975 s of CPU).

## No mismatch (base points; slices 1 to 3 read at zero error with slice 0's gain)

| Corner | Duty gain SEL 0 / 1 | Duty trips SEL 0 / 1 (slice 0), chopped: slice 0; slices 1 to 3 | Spacing gain SEL 2 / 3 | Spacing trips SEL 2 / 3 (slice 0), chopped: slices 0, 1; slices 2, 3 | Node resistance, duty / spacing modes |
|---|---|---|---|---|---|
| ss, dummies | +4.71 / -4.79 mV/ps | +0.90 / -0.78; +0.06; +0.06, +0.07, +0.07 ps | +7.84 / -7.85 mV/ps | +7.84 / -7.82; +0.01, +0.07; +0.05, +0.05 ps | 48.2, 49.8 / 41.4, 41.4 kohm |
| ss, before (3bc8e54) | +4.68 / -4.78 | +0.92 / -0.57; +0.18; +0.24, +0.24, +0.25 | +7.85 / -7.85 | +7.82 / -7.81; +0.01, +0.08; +0.05, +0.04 | 48.2, 49.5 / 41.4, 41.4 |
| ff, dummies | +5.37 / -5.25 mV/ps | -0.92 / +0.04; -0.44; -0.46, -0.46, -0.46 ps | +9.10 / -9.08 mV/ps | +6.29 / -6.31; -0.01, -0.00; -0.02, -0.02 ps | 30.5, 32.0 / 26.9, 27.0 kohm |
| ff, before (3bc8e54) | +5.39 / -5.30 | -0.90 / +0.18; -0.36; -0.37, -0.37, -0.37 | +9.09 / -9.07 | +6.30 / -6.31; -0.01, -0.00; -0.02, -0.02 | 30.7, 32.4 / 26.9, 27.0 |
| tt, dummies (0270c22) | +5.09 / -5.00 | +0.67 / -0.67; -0.00; -0.01 to -0.00 | +8.58 / -8.47 | +7.28 / -7.32; -0.02, +0.01; -0.05, -0.04 | |
| tt, before (3bc8e54) | +5.19 / -5.14 | +0.58 / -0.70; -0.06; -0.06, -0.05, -0.05 | +8.58 / -8.49 | +7.26 / -7.30; -0.02, +0.01; -0.04, -0.04 | 41.0, 42.4 / 35.1, 35.2 |

What moved:
- The chopped duty trips moved +0.05 to +0.06 ps at tt, -0.12 to -0.18 ps at ss and -0.08 to
  -0.09 ps at ff. At tt and ss toward zero, at ff away from it: the spread of the systematic over
  the corners was -0.37 to +0.25 ps and is now -0.46 to +0.07 ps. At ss and ff most of the move
  is SEL 1's trip (-0.21 and -0.14 ps; SEL 0's -0.02 ps), the state in which the bottom dummy
  dmb is joined to PA; why it moves the other way at tt (SEL 0 +0.09, SEL 1 +0.03 ps) was not
  looked into.
- The chopped XOR trips moved 0.01 ps or less at every corner; the gains under 2 %.

## Mismatch at tt (7 seeds x 4 slices, 28 samples)

delvtrand = agauss(0, 0.020 / sqrt(nfin), 1) on every device line; the same seed numbers draw
other offsets than on the cell before (the dummies' devices take draws too: xdut's Nbot_p +8.86,
-9.80, +5.35, +4.98 mV at seeds 1 to 4 against +5.08, +2.28, +7.01, -3.27 mV); seven distinct
draws.

| Figure | Dummies (7 seeds) | Before (3bc8e54, 10 seeds) |
|---|---|---|
| duty, chopped, pooled: mean / sigma, abs(mean) + 3 sigma | -0.19 / 0.63, 2.06 ps | +0.04 / 0.58, 1.78 ps |
| duty, each phase | 1.40 to 2.89 ps (PH90 -0.42 / 0.83) | 1.51 to 2.09 ps |
| XOR, chopped | -0.07 / 0.21 ps | -0.01 / 0.16 ps |
| spacings 0 to 2 at rest (three loops) | 1.81 to 2.11 ps a spacing (pooled -0.02 / 0.60, 1.81) | 0.91 to 1.58 ps |
| the fourth spacing | +0.05 / 0.50, 1.55 ps | -0.24 / 0.55, 1.89 ps |
| SEL 0 / SEL 1 trips, mean (sigma) | +0.48 (1.77) / -0.86 (1.11) ps | +0.70 (1.58) / -0.62 (0.76) ps |
| SEL 2 / SEL 3 trips, mean (sigma) | +7.09 (1.30) / -7.24 (1.26) ps | +7.19 (1.05) / -7.20 (1.03) ps |
| comparator residual after the chop, duty / spacing | 0.0075 / 0.0019 ps a mV | 0.0038 / 0.0025 |

What this says: the sigmas moved within what 28 and 40 samples resolve (about +-25 % at 28):
duty 0.63 against 0.58 ps, XOR 0.21 against 0.16 ps (at the edge of it). The per-phase and
per-spacing figures are seven values each and move with the draw: the worst phase is now PH90
(2.89 ps, one seed at -2.0 ps) and the worst spacing spacing 2 (2.11 ps), where the cell before
had its worst at 2.09 and 1.58 ps; the fourth spacing fell from 1.89 to 1.55 ps. Two different
draws, not one draw on two cells: whether the dummies moved the spread cannot be told from these
runs; only 20 or more seeds on the dummies' cell would. The comparator residual of the duty
modes doubled (one seed's gains; 0.05 ps at 6.5 mV, still nothing in a root-sum-square). The
datasheet's budget now takes tt's detector items from these runs.

## Not run

On the cell with the dummies: det_pp's mismatch at ss and ff (about 12 to 22 min a seed), its
groups part, 10 seeds at tt (7 ran, for the time), 20 seeds at any corner.

## Noticed, not changed

Since kniq_qdet_pp joined the library list of signoff/kniq.toml (commits c2cac3b and dc8b7a1) the
netlist that scripts/deck.tcl writes (cells.spice, every library cell of
signoff/kniq.toml) holds kniq_qdet_pp itself, and bench det_pp's decks include it before their own
copy of the cell (kniq_qdet_pp_nom.sp, kniq_qdet_pp_mm.sp): ngspice warns "redefinition of .subckt
kniq_qdet_pp, ignored" and runs the netlist's copy. In these runs the two are the same device
lines (compared in the run folders: the nominal copies equal, and under mismatch both carry
delvtrand on the same 62 lines, as the bench's mismatch pass writes both), so the figures stand;
a change made to the bench's own copy alone would be ignored. The groups part writes its
group cells under their own names, which this does not touch; it was not run here.
