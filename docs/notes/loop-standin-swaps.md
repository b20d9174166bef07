# Closed loop: from stand-ins to transistors, one block at a time

The loop deck (benches/loop.sp) was closed first with behavioural stand-ins for the PFD, the pump
and the loop capacitor (benches/standins/standins.sp, run by `benches/loop.py --standins ...`),
then each stand-in was swapped for its transistor block. The stand-ins carry the transistor
blocks' figures at tt (56.5 uA at ICP code 6, 170 fF). Every other block was transistors
throughout. Runs at tt_0.70V_25C, 4 GHz, band 3, ICP code 6, from a discharged loop capacitor,
with the pump's replica capacitor at 40 fins and the DAC's bias filters at 10 fF, the DAC at its
intermediate sizing (current devices l=60n / 50n, 16-fin MSB), in scratch copies of the project.
The final DAC (l=66n / 42n, 17-fin MSB) gave, all as transistors: start 52.73 ps, lock_error
3.09 ps, lock_wander 0.28 ps, static error 2.97 ps.

| Stand-ins | start error | lock_error | lock_wander | static error | VCTRL at the end |
|---|---|---|---|---|---|
| PFD, pump, capacitor | 6.60 ps | 4.54 ps | 2.71 ps | -3.10 ps | 0.413 V |
| pump, capacitor | 82.24 ps | 3.14 ps | 0.86 ps | 2.87 ps | 0.392 V |
| capacitor | 74.04 ps | 3.20 ps | 0.13 ps | 3.13 ps | 0.392 V |
| none (all transistors) | 52.24 ps | 3.10 ps | 0.24 ps | 2.98 ps | 0.392 V |

With all three stand-ins the loop was still moving over the last 20 cycles (a wander of 2.71 ps,
above the specification's 2 ps), and its start error was small: the ideal PFD powers up in its
reset state and the ideal pump acts at once, so VCTRL had already risen before the first measured
cycle. Each swap after it kept the loop locked.

Failures met on the way, each in its own note: no operating point for the whole IP ("Closed loop:
no operating point"), a static error from unequal tap edges ("Closed loop: static phase error from
unequal tap edges"), a DAC step in the lock window ("Closed loop: a DAC step disturbs the lock"), a
second pole from the pump's matching loop ("Closed loop: a second pole makes the lock ring"), and
the DAC's bias filters stalling the bias at power-up ("DAC: bias filters stall the bias at
power-up").
