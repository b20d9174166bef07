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

## Runs recorded in the datasheet before it was cut

The runs of this note, at all three corners (`make sim BENCH=loop CORNER=...`, benches/loop.py
through scripts/deck.tcl, on the circuit of commit 3913336: the tap stages and both PFDs, the
pair-mode correction integrators in d_cosim, the quadrature DAC not yet merged; transistors; 4 GHz,
50 % input, both pumps at ICP code 3, PRESET released at 7.5 ns, a 40 ps input step at 22.5 ns with
the codes held from 17 ns; the run bands of benches/loop.py's RUN_BAND then, tt 4, ss 1, ff 8):

| Corner | Band | VCTRL at release / VMID | Start | Lock error | Wander | Static error (falling PFD) | Line delay - T/2 | Power | VCTRL at the end | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 4 | 0.3217 / 0.3247 V | +25.83 ps | 1.15 ps | 1.69 ps | +0.37 ps (+0.32) | +0.35 ps | 1.048 mW | 0.491 V | 19.6 min |
| ss_0.665V_100C | 1 | 0.3054 / 0.3072 V | -5.98 ps | 4.41 ps | 0.02 ps | -4.40 ps (-4.40) | -4.40 ps | 0.734 mW | 0.297 V | 17.5 min |
| ff_0.735V_0C | 8 | 0.3381 / 0.3413 V | +33.31 ps | 2.54 ps | 1.66 ps | +1.60 ps (+1.56) | +1.58 ps | 1.470 mW | 0.560 V | 31.5 min (4 ps stopped at 1.27 ns; rerun at 2 ps) |

(CPU: user time of the whole bench, seven other simulations on the machine.) At ff band 8 ended at
0.560 V, past the window's top (0.553 V), and crept like tt. At ss band 1 started only 6 ps off
(bench model's block runs had predicted 12.9 ps) and locked in 1.6 ns, the line 4.4 ps short of half
a period at both PFDs. In the step cycle the rising PFD saw the step itself (-40.8 ps at tt, -44.4 ps
at ss). A 45 % input (tt, band 3, a scratch run of the same deck through `run_loop(..., duty=0.45)`):
start -11.13 ps, VCTRL at lock 0.337 V, the rising PFD's error -14.46 ps and the falling PFD's
+11.84 ps over the 20 cycles before the step, the line 1.31 ps short of half a period (1.0 %), wander
0.05 ps, power 0.975 mW; the step settled within 1 ps in 0.75 ns (peak 1.42 ps): band 3 locks
mid-window. The run band became the band rule's afterwards (design note "Closed loop: a 20 ps start
from VMID", its last part).
