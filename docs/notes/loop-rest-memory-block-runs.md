# Closed loop: two resting states after the input step, against the PFD and pump alone

**What failed.** In bench loop at tt_0.70V_25C (the design up to commit c32f610, transistors) the
loop rests at -7.30 ps (VCTRL 0.2747 V) before the 40 ps input step and at -5.04 ps (VCTRL
0.2661 V) for the 58 cycles after it, with every node flat (design note "Bench loop: the model's
step response against the transistors", attempt 6). The loop's pump nodes at the two states, from earlier runs of bench loop at tt on the
same design (not repeated for this note): rep 0.2853 and 0.2782 V, dum 0.2738 and 0.2658 V.

**The PFD and pump alone at the two states.** Scratch decks (not committed; tree of commit c32f610,
transistors; the block deck of design note "Closed loop: the static phase error is the reset NAND's
unequal load on the PFD's two sides": one kniq_pfd, one kniq_cp at code 3, kniq_bias, VCTRL held,
REF and FB from kit inverters), each held for 24 cycles at one state's VCTRL and error and started
(.ic) from that state's rep and dum:

| State | VCTRL | FB offset | Charge a cycle (24 cycles) | rep - VCTRL | dum - VCTRL | loop's dum - VCTRL |
|---|---|---|---|---|---|---|
| before the step | 0.2747 V | -7.30 ps | -0.0117 fC, every cycle | +10.58 mV | -1.32 mV | -0.9 mV |
| after the step | 0.2661 V | -5.04 ps | +0.0751 fC, every cycle | +12.03 mV | -1.56 mV | -0.3 mV |

Both settle within the first cycles and hold: the PFD and pump have one zero, near the state
before the step (-0.0117 fC is 0.4 ps at 30.6 uA a ps). At the state after the step they put
+0.075 fC a cycle on VCTRL (2.5 ps of error's worth), which would move the loop back; in the loop
that charge is not there. rep follows VCTRL as in the loop (12.03 against the loop's 12.1 mV);
dum does not: the loop's dum sits 1.3 mV nearer VCTRL after the step than the block's. So the
second state is not the PFD's and pump's: something outside them holds it (the same finding as
attempt 6 with VCTRL and the error held; the loop's VBNCP, VBPCP and vpg at the two states were
not written out, and the block decks take VBNCP and VBPCP from their own kniq_bias).

**A boundary between the two states.** The rising PFD's EARLY (FB sampled by its kit flip-flop on
REF's rising edge) changes between -6.0 and -6.5 ps of FB offset in the block deck (tt, VCTRL
0.2747 V; FB stepped from -4 to -8 ps in 0.5 ps steps, 4 cycles each: EARLY low to -6.0 ps, high
from -6.5 ps): the state before the step has EARLY high, the state after it low. In the block deck
the charge runs straight through that boundary (30.6 uA a ps from -4 to -7 ps, no step in it), so
EARLY's flip-flop does not change the PFD's and pump's charge there; whether the loop's
environment does (EARLY's own load, the logic's inputs, the flip-flop's supply current on the IP's
rails) was not separated. The ramp back from -8 ps stopped on "time step too small" at 7.84 ns,
so hysteresis in the block was not measured.

**With the reset NAND of equal loads (commit 9f3be68).** The static error moves to -1.92 / +0.57
/ -1.70 ps at tt / ss / ff, far from the EARLY boundary near -6 ps, and after the 40 ps step the
loop comes back to it at every corner (bench loop on that tree, transistors; the mean error over
the run's last 20 cycles against the 20 before the step):

| Corner | Before the step | Last 20 cycles | VCTRL before / after |
|---|---|---|---|
| tt_0.70V_25C | -1.922 ps | -1.924 ps | 0.25260 / 0.25261 V |
| ss_0.665V_100C | +0.569 ps | +0.643 ps | 0.27580 / 0.27550 V |
| ff_0.735V_0C | -1.698 ps | -1.577 ps | 0.25158 / 0.25124 V |

**Not fixed.** What held the second state on the earlier design is not found; the landed change
removes the loop from where it showed. A run of the earlier design with VBNCP, VBPCP, vpg and
EARLY written at both states, and the block deck started from all of them, is the next step.
