# Closed loop: the lock creeps near the top of the pump's window (tt, band 4)

**What failed.** The loop bench at tt_0.70V_25C in band 4 (chosen so that the start from VMID is
20 ps or more off: +25.8 ps) met the lock rows (lock error 1.15 ps, wander 1.69 ps, limit 2),
but the error had not settled: it fell through zero about 1.5 ns before the input's phase step
and went on creeping after it (-0.5 ps at the step, -2.4 ps 10 ns later), with VCTRL still
rising from 0.46 to 0.49 V. The 40 ps step moved VCTRL by -4.2 mV and the error by only +0.3 ps.

**Cause.** Band 4 locks 4 GHz near the top of the pump's window (0.517 V at tt), where the line's
gain has fallen (the delay flattens as the cells' current saturates): the loop's gain a falls with
it, so the last picoseconds settle slowly, and a pump mismatch that grows towards the window's top
sets a static error of its own (about -2.4 ps where the creep ends). The first part of the lock,
from 25.8 ps down to 3 ps in 7 ns, ran at low VCTRL where the gain is high.

**Fix.** None in the circuit yet. The wander still meets its row. For the model's comparison and
for a loop that settles in a known time, the run band should lock in the middle of the window;
with the bands as they are that gives a start of only about 4 ps at tt (band 3). Bands that
overlap less, or a lock band chosen nearer the middle at the cost of the start error, are the
choices; the model's per-band gain (local, at the lock voltage) makes the loop's time constant
in each band visible before a transistor run.

**Seen again at ss.** With the band rule's first margin (15 % of the window) bench loop at
ss_0.665V_100C ran band 2 (commit f4339d9, `--out build/signoff/ss3`): its bare-line lock is
0.396 V (window 0.144 to 0.468 V), the whole IP locked at 0.410 V and crept to 0.433 V by the end,
the line's gain there -86 ps/V against -160 ps/V in band 1, and the model's time constant 34 cycles
(no model_error_pct). Lock error 0.89 ps, wander 1.28 ps. The rule's margin is now 25 %.
