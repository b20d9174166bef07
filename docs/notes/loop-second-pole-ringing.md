# Closed loop: a second pole makes the lock ring

**What failed.** With the pump at ICP code 8, which the first-order loop design in kniq_cp's
header puts at 53 MHz (loop gain a = 0.084 a cycle, no ringing for a < 1), the closed loop at
tt_0.70V_25C (benches/loop.sp, band 3) did not settle as a first-order loop: from a start error of
28.4 ps it undershot to -4.0 ps at about 7.5 ns and crept back to +1.3 ps over the next 8 ns.
Code 4 (the first runs, before the loop design) undershot by about 1.1 ps after a 39 ps start.

**Cause.** A second pole near the loop's bandwidth that the sampled first-order model leaves out:
the pump's replica matching loop. Its 55 fF replica capacitor (nmos_slvt l=200n nfin=160) was its
dominant pole; while VCTRL moved fast the replica lagged, and the up and down currents differed
for some nanoseconds. With ICP code 6 the loop still undershot by 2.6 ps after a 33 ps start (8 %).
A run with the pump as its behavioural stand-in (ideal, equal currents) showed no undershoot.

**Fix.** The replica capacitor went to 40 fins (about 14 fF). With ICP code 6 (42 MHz by the
first-order calculation) the loop at tt then settled from 52 ps without undershoot, and the
phase error stayed within 0.25 ps over the last 20 cycles (scratch copy of the project with the
DAC's bias filters at 10 fF, same deck).

## Runs recorded in the datasheet before it was cut

The loop design of that time (a calculation in kniq_cp's header from transistor figures of the
line before the tap stages: line gain -200 ps/V at 0.357 V, C = 179 fF there, PFD gain 1.036 before
CLR; 4 GHz, band 3, tt_0.70V_25C): one PFD and one pump, ICP code 6 (56.5 uA) a = 0.065 per input
cycle, bandwidth a f / (2 pi) = 42 MHz, time constant 3.8 ns; code 8 (72.6 uA) a = 0.084, 53 MHz,
the code that rang here. With both edges locking, two PFDs and two pumps at one code double a
(design note "Model: with both edges locking, ICP code 6 puts the bandwidth at the specification's
limit").
