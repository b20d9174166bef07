# Bench act: two ways a DC sweep of the ladder DACs read wrong

**What failed.** (1) A scratch deck that set each code with `alter` and ran `op` (duty DAC under
study, 256 codes, tt_0.70V_25C) read one code's ladder voltage 118 LSB off its neighbours (codes 85
to 90, a different one in each version), each time after ngspice's "dynamic gmin stepping" note:
the operating point had stopped at a wrong solution without an error. (2) The first DC staircase
of bench act (all codes in one transient, OUT held at vdd/2 by a source, trap integration and
4 ns holds: a scratch state before commit 5923200) read the shift DAC's bus_hi current as not monotonic at 2 of 5 seeds
(worst step -0.33 LSB, tt). The current of the holding source alternated between -8.7 and
-13.7 uA from one time point to the next at a single code, and the mean over a window followed
whether the window held an odd or an even count of points.

**Cause.** (1) gmin stepping converging to a point that is not the circuit's solution, on a
ladder of 500 kohm legs with the pair's nodes near cut-off. (2) Trapezoidal integration rings
point to point in the current of an ideal voltage source that holds a node with capacitance on it.

**Fix.** The bench steps the codes in one transient (each code from the state of the one before)
and integrates that deck by Gear; holds are 6 ns (the ladder's time constant is about 0.6 ns by its R and C,
and the current still moved by about 3 nA in the last nanosecond of a 4 ns hold). The phase
transients keep trap (the project's rule for edges); they measure voltages, not source currents.
