# Closed loop: the loop's own charge curve at a held VCTRL

**What failed.** Bench loop (CI run of commit f280fa4, transistors) rests at two states at tt: at
-2.450 ps (VCTRL 0.25495 V) before the 40 ps input step and at -1.055 ps (VCTRL 0.24942 V) after
it; at ff the same step and other runs showed an error that leaves one point slowly, speeds up
and stops at another (design note "Closed loop: a second resting state after the step, which
moves with the static error"). An error that speeds up as it leaves a point is not an RC tail: the
loop's net charge a cycle, against the error, has a stretch where it grows as the error moves away.

**The bench.** Bench charge (benches/charge.py, benches/charge.sp; `tclsh scripts/deck.tcl charge
CORNER 1 [options]`, bench charge of benches/sweeps.toml): the whole IP as bench loop instantiates
it (both PFDs and pumps acting, the line and its taps, the bias, the loop capacitor, divider,
buffers, DACs, detector and comparator), 4 GHz, 50 % input, band and pump code of bench loop at
the corner (tt band 2, ff band 4, ICP 3), every correction code 0 (they move only the phase-side
taps, which no PFD input sees), and VCTRL held by the bench's voltage source on a copy of kniq_ana
whose net vctrl is a port (a bench instrument; no cell changed). One ngspice run a level, three at
once. A level's figures: the errors at both PFDs' inputs and the source's mean current, over 8
input cycles.

The first version released PRESET at 6 ns and measured from the fourth cycle after it: the
curve was taken on nodes still settling (at 0.2490 V the error went from -0.53 to -0.88 ps and
the current from 291 to 49 nA over the 3 ns after the release; VBN and the pumps' replica node rep
still moving with time constants of 1.5 to 2 ns). While PRESET is high the pumps' buffer ties its
output to VCTRL and pulls 30 uA from the held source, and at its fall rep starts from the buffer's
level. The bench now releases PRESET at 1 ns, as the first input edge comes, and measures from
8.5 ns after it; across the window the error still moves by 0.01 ps and the current by at most
8.5 nA (error_drift, current_drift).

**The curve at tt** (tt_0.70V_25C, band 2, ICP 3, tree of commit 6866155 = today's cells, tmax
4 ps and ngspice's reltol 1e-3 as bench loop; run build/sim/charge/tt_0.70V_25C; transistors;
docs/plots/charge_curve.png, from scripts/charge_plot.py):

| VCTRL (V) | 0.2482 | 0.2490 | 0.2498 | 0.2506 | 0.2514 | 0.2522 | 0.2530 | 0.2538 | 0.2546 | 0.2554 | 0.2562 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| error (ps) | -0.694 | -0.897 | -1.102 | -1.311 | -1.525 | -1.747 | -1.978 | -2.156 | -2.328 | -2.499 | -2.674 |
| current (nA) | +167.6 | +46.9 | +6.3 | +20.6 | +55.3 | +88.1 | +106.2 | +100.7 | +62.1 | -23.2 | -173.7 |

The falling PFD's error is the rising one's within 0.002 ps at every level. One zero, at -2.453 ps
(0.25518 V), where bench loop rested before the step (-2.450 ps, 0.25495 V), and a dip to +6.3 nA
at -1.102 ps (0.2498 V), where it rested after the step (-1.055 ps, 0.24942 V). Between them, from
-1.10 to -1.98 ps, the current grows as the error moves away from the dip: the runaway stretch.
At the dip the net current is 6 nA: on the loop capacitor's 129 fF at 0.25 V (kniq_lcap's table)
VCTRL moves by 0.05 mV a nanosecond, about 0.003 ps of error a cycle, which over the 45 cycles that bench loop's runs
showed is within their flatness; a loop with a little less charge at the dip (VCTRL's own ripple,
which the held source removes, or other codes) has a second zero there. So the two resting
states are a property of the loop's charge at a held VCTRL: a dip that touches zero and a zero,
with a stretch of positive slope (current against VCTRL) between them.

**The curve at ff** (ff_0.735V_0C, band 4, ICP 3, seven levels; each run stopped at tmax 4 ps on
"time step too small" while the bias started, as bench loop does at ff, and ran again at 3 ps):
run build/sim/charge/ff_0.735V_0C, tree of commit f839f09 (the same cells); transistors:

| VCTRL (V) | 0.2432 | 0.2448 | 0.2464 | 0.2480 | 0.2496 | 0.2512 | 0.2528 |
|---|---|---|---|---|---|---|---|
| error (ps) | +0.493 | +0.084 | -0.339 | -0.734 | -1.086 | -1.479 | -1.912 |
| current (nA) | +994.3 | +614.6 | +262.2 | +274.6 | +499.3 | +479.6 | -68.2 |

One zero, at -1.858 ps (0.25260 V), where bench loop rests at ff (-1.838 ps), and a dip to some
260 nA near -0.3 to -0.7 ps that does not reach zero, with the current growing again to 500 nA
from -0.73 to -1.09 ps. That is the ff run's path as its waveforms read: an error near +0.35 ps
sliding back slowly over the dip (260 nA on the loop capacitor's 168 fF at 0.25 V is about
0.10 ps a cycle at ff's line gain of 0.25 ps a millivolt; the run slid at 0.05), then faster over
the hump (500 nA, about 0.19 ps a cycle; the run reached 0.18) and stopping at the zero.

**Attempt 1: the other PFD's pulses** (variant rising_pump_only: the falling PFD's pump idle, UP
and DN low from kit inverters in the bench's copy, its PFD still acting; tt, 0.2498 / 0.2530 /
0.2562 V): -3.1 / +49.9 / -87.5 nA against +6.3 / +106.2 / -173.7 nA with both. Half of both
PFDs' current, with the same shape: each PFD and its pump carry the stretch alone; it does not come
from one PFD's pulses acting on the other.

**Attempt 2: the EARLY flip-flops** (variant no_early_ff: in a copy of kniq_pfd used by both
PFDs, the kit flip-flop replaced by a kit INVx1 on ref_ck and one on fb_ck, EARLY's inverter on
VSS; same levels): -193.3 / -61.4 / -127.6 nA, the errors the same within 0.001 ps. The
flip-flop's share of the charge is +199.6 / +167.6 / -46.1 nA at -1.10 / -1.98 / -2.67 ps: it
changes with the error near the lock (the flip-flop's D changes 1 to 3 ps before its clock, inside
its sampling window), and it makes the steep fall to the zero at -2.45 ps. Without it the current
still grows from -1.10 to -1.98 ps (by 132 nA against 100): the stretch stays. Not the cause alone.

**Attempt 3: the PFD and pump alone, and the time step** (scratch deck, not committed: one
kniq_pfd, one kniq_cp at ICP 3, kniq_bias, VCTRL held at 0.2522 V, REF and FB clean pulses
through two kit INVx2 each, FB offset swept; mean current over the last 8 of 32 cycles; tt,
transistors):

| FB offset (ps) | -0.7 | -0.9 | -1.1 | -1.3 | -1.5 | -1.7 | -1.9 | -2.1 | -2.3 | -2.5 | -2.7 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tmax 2 ps, reltol 1e-3 (nA) | +136.2 | +151.7 | +98.1 | +64.6 | +83.6 | +38.2 | -26.6 | -46.9 | -59.0 | -68.2 | -79.1 |
| tmax 0.5 ps, reltol 1e-4 (nA) | | | +117.2 | +91.3 | +65.3 | +39.3 | | | | | |

With bench loop's kind of time step the block's curve is jagged: it rises twice as the offset
falls (-0.7 to -0.9, -1.3 to -1.5 ps), and its slope runs from 50 to 330 nA a ps. With the finer
step it is a straight line of 130 nA a ps (one pump's 32 uA over a 250 ps cycle is 128 nA a ps)
through -2.00 ps. So at tmax 2 ps and reltol 1e-3 the solver's error in one PFD and pump's net
charge is some 20 to 30 nA, 0.15 to 0.2 ps of error's worth, and it changes with the offset: the
size of the stretch's excursion in the whole IP (about 100 nA for two PFDs).
**Attempt 4: the whole IP at the fine step** (bench charge, tt, `--tmax 1e-12 --reltol 1e-4`,
scratch runs of benches/charge.py outside deck.tcl with deck.tcl's tt header and netlist; transistors;
a level took 14 minutes of wall time against 8 to 9 at bench loop's step, three runs side by side):

| VCTRL (V) | 0.2498 | 0.2514 | 0.2530 | 0.2546 | 0.2562 |
|---|---|---|---|---|---|
| error at bench loop's step / fine (ps) | -1.102 / -1.199 | -1.525 / -1.595 | -1.978 / -1.985 | -2.328 / -2.372 | -2.674 / -2.777 |
| current at bench loop's step / fine (nA) | +6.3 / +233.2 | +55.3 / +109.5 | +106.2 / -17.2 | +62.1 / -138.0 | -173.7 / -258.5 |

(0.2514 and 0.2546 V at a 1 ps largest step and reltol 1e-3, run build/h/charge_tt_fine3: the
setting that matters, below.)

At the fine step the current falls at every step as VCTRL rises, across the dip and the hump
(by 124, 127, 121 and 121 nA over the four 1.6 mV steps from 0.2498 to 0.2562 V, some 0.3 uA a
ps of error for the two PFDs, against the 0.26 uA a ps of two pumps' 32 uA over a 250 ps cycle):
a straight line, no stretch at these levels, one zero at -1.93 ps (0.25278 V, by linear
interpolation). The line's error at a held level moved too (-0.10 ps at 0.2498 and 0.2562 V).
Five levels 1.6 mV apart do not rule out a stretch narrower than 0.4 ps between them.

Which setting matters (the same deck at 0.2498 V, one level a run): reltol 1e-4 with the 4 ps
largest step gave +6.25 nA and -1.1022 ps, the coarse run's figures to the digit (reltol alone
changes nothing); the largest step at 2 ps gave +154.9 nA and -1.208 ps, at 1 ps +233.3 nA
and -1.199 ps (with reltol 1e-4 as well +233.2 nA, -1.199 ps). At 0.5 ps +237.0 nA and -1.206 ps: within 4 nA and 0.007 ps of the 1 ps run, so 1 ps is converged to about 0.015 ps of error's worth. The error has settled to
0.01 ps by the 2 ps step; the current, a small difference of two large pulses, has not.

**Cause.** Not an element of the circuit: the transient solver's error at bench loop's settings
(trap, largest step 4 ps, reltol 1e-3). The net charge of a PFD and pump a cycle is the small
difference of two pulses of some 1.4 fC each (32 uA for some 45 ps); an error of 1 % in it is
15 aC, 0.24 ps of error's worth at 64 aC a ps (two pumps), and where the solver puts its time
points near the UP and DN edges moves with the time between REF and FB. At the coarse step that
error changes with the offset by as much as the loop's charge changes with it over 1 to 2 ps
(the block deck: 20 to 30 nA a PFD), so the curve bends into a dip and a hump, the loop gets a
second near-zero, and which one it rests at depends on where it comes from: the two resting
states and the slides that speed up follow from it. The move after the hold's edge in a
2 GHz run was not examined here; a small disturbance near a dip of such a curve would
move the loop over its runaway stretch.

**Mend / next.** What holds the second state is bench loop's largest time step, not a cell: no
cell was changed, and bench line, djit and model, which simulate nothing that changed, were not
rerun. The mend is bench loop at a largest step of 1 ps or less, at every corner. It is not landed
here: its figures at every corner (lock, static error, model_error_pct, power) and the runs with
steps of +20, -20 and +40 ps need new runs, each at some 1.7 times the CPU of today's (a level of
bench charge took 14 against 8 to 9 minutes of wall time), and CI's longest bench would grow with
it. A run of bench loop's deck at tt with the 1 ps step (benches/loop.py's run_loop on a scratch
copy of benches/loop.sp, band 2, ICP 3, the 40 ps step, reltol 1e-4 too, which does not matter)
(scratch run build/h/lf/run_tt, transistors, 47 minutes of wall time): static error -1.852 ps
over the 20 cycles before the step, -1.850 ps over the run's last 20 (back, +0.003 ps; at 4 ps it
rested at -1.055 after -2.450 ps), lock error 1.86 ps, wander 0.015 ps, power 1.027 mW, worst
spacing 0.84 ps, step peak 1.93 ps, DAC A at code 1; no model comparison was made. Next: that run
at every corner, with
steps of +20, -20 and +40 ps and 40 flat cycles after the last movement; bench charge at
ss_0.665V_100C (not run) and at ff at the 1 ps step (not run).
