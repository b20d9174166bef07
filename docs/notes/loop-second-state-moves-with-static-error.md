# Closed loop: a second resting state after the step, which moves with the static error

**What failed.** With the divider clocked through a kit inverter (design note "Closed loop: a
period-2 phase error from the divider's clock load", commit c4d910e), bench loop at tt_0.70V_25C
rested at -2.450 ps (VCTRL 0.25495 V) over the 20 cycles before the 40 ps input step and at
-1.055 ps (VCTRL 0.24942 V) over the last 20 of the 60 after it, both PFDs alike and flat from 15
cycles after the step on; model_error_pct 58.3 % (the model returns to -2.45 ps). At ss and ff the
loop came back (+0.218 -> +0.221 ps, -1.838 -> -1.837 ps). It is the kind of second state that the
design note "Closed loop: two resting states after the input step, against the PFD and pump
alone" found on the single-NAND reset (-7.30 and -5.04 ps), where the rising PFD's EARLY changed
between the two states and the PFD and pump alone, at either state, had one zero of charge.

**Attempt: EARLY's flip-flop behind inverters of its own (not landed).** In kniq_pfd, EARLY's kit
flip-flop takes its clock and D from ref_ck and fb_ck, the nodes that fire the edge cells, and a
flip-flop's clock and D loads follow its state. Changed: the flip-flop fed from kit INVx1 of its
own on ref_b and fb_b, the dummy inverters moved onto those nodes
(docs/attempts/pfd-early-behind-inverters.patch). Bench loop on that tree (`signoff sim
signoff/kniq.toml loop --corner C --out DIR`, the three corners side by side, KNIQ_JOBS=1,
transistors):

| Corner | Error before -> after the step | model_error_pct | Static error | Lock wander |
|---|---|---|---|---|
| tt_0.70V_25C | -2.124 -> -2.127 ps (was -2.450 -> -1.055) | 22.9 % (58.3) | -2.12 ps | 0.021 ps |
| ss_0.665V_100C | -0.044 -> +0.205 ps (+0.218 -> +0.221) | 18.0 % (17.3) | -0.04 ps | 0.272 ps |
| ff_0.735V_0C | -2.763 -> -1.726 ps (-1.838 -> -1.837) | 46.6 % (32.9) | -2.76 ps | 0.062 ps |

tt came back, ff now did not, by 1.04 ps (ss's window before the step was still settling after a
late move of the correction integrators, from -0.27 to +0.07 ps, towards the +0.205 ps where it
rested after). The second state moved to the other corner with the static error rather than going
away, so the flip-flop's input loads are not its cause, and the change was not kept.

**What the runs say about it** (every bench loop run of the three trees at hand: the CI run of
commit acef4ec, the divider fix, and this attempt):

| Tree | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| dividers on the taps (CI run of acef4ec) | -1.92 / back | +0.57 / back | -1.70 / back |
| divider behind its inverter (landed) | -2.45 / -1.06 | +0.22 / back | -1.84 / back |
| and EARLY behind inverters (attempt) | -2.12 / back | -0.04 / +0.21 (settling) | -2.76 / -1.73 |

The loop stayed away only where it had rested at -2.45 ps or below before the step, and then came
to rest at -1.06 or -1.73 ps. The 40 ps step overshoots (to about -0.1 ps at tt) and the error
falls back onto -1.06 ps from above, which a flat stretch of the net charge against the error,
entered from either side, would also give; a 20 ps step on the landed tree at tt rules that out
(benches/loop.py's run_loop with step_s = 20 ps, band 2, ICP 3, on this tree; transistors): the
error came up from -22.5 ps through -2.22, -1.40, -1.15 ps without an overshoot and rested at
-1.05 ps, the same state as after the 40 ps step, having passed -2.45 ps on the way. So the loop
has two states, the step moves it from the one it started in to the other, and something that a
disturbance of the phase flips holds the new one; it is not found (not the divider's clock load
and not EARLY's flip-flop input loads, both changed above; the correction integrators are held
from 17 ns on).

**The loop's slow nodes at the two states** (the same 20 ps run again with them written out; means
over 17.5 to 22.5 ns, before the step, and 33 to 38 ns, after it): VCTRL -5.61 mV, the pumps' rep
-4.61 mV and dum -5.16 / -5.20 mV (both follow VCTRL, as their loops make them), vpg +0.22 mV (the
matching loop's answer to the lower VCTRL, about 0.1 ps of error's worth), VBN -0.91 mV and VBP
+1.31 mV (the bias following VCTRL), VBNCP, VBPCP and VMID within 0.002 mV, and both EARLY outputs
and DET low in both states. So neither flip-flop nor the comparator changed state, and the shared
bias lines did not move: what holds the second state is not among these nodes.

**Next.** The fast nodes at the two states (the PFDs' edge cells and reset, the pumps' src and snk,
the tap stages' loop-side outputs), cycle by cycle against REF, from the same run; then the PFD and
pump driven by the line's own taps at the two states.
