# Closed loop: a second pole makes the lock ring

**What failed.** With the pump at ICP code 8, which the first-order loop design in kniq_cp's
header puts at 53 MHz (loop gain a = 0.084 a cycle, no ringing for a < 1), the closed loop at
tt_0.70V_25C (benches/loop.sp, band 3) did not settle as a first-order loop: from a start error of
28.4 ps it undershot to -4.0 ps at about 7.5 ns and crept back to +1.3 ps over the next 8 ns.
Code 4 (the first runs, before the loop design) undershot by about 1.1 ps after a 39 ps start.

**Cause.** A second pole near the loop's bandwidth that the sampled first-order model leaves out.
Candidates, not yet separated: the pump's replica matching loop (its 55 fF replica capacitor is
its dominant pole; while VCTRL moves fast the replica lags, and up and down currents differ for a
while) and the bias's path from VCTRL to VBN/VBP (the diode nodes drive the gates of all five
cells).

**Fix (first cut).** ICP code 6 (42 MHz by the same calculation, still inside the 40 to 60 MHz of
the design target): the undershoot fell to 2.6 ps after a 33 ps start (8 %). Separating and moving
the second pole (a faster matching loop, or a bias node with more current) is left for the
corner work; the phase-domain model must include it to agree with the transistors.
