# Loop bench: a repeated time point stopped the measurement at 2 GHz

**What failed.** The first loop deck at 2 GHz (band 8, tt_0.70V_25C, 40 ns) could not be
measured: at 15.75 ns the time column of wrdata's file repeated (8 significant digits printed),
and read_wrdata / edges refused the file ("time does not increase strictly").

**Cause.** A scratch rerun of that deck to 16 ns with 15 digits printed showed the steps. The solver
was stepping at its largest step (tmax = 2 ps), and the times it accumulated, 2 ps at a time, had
drifted 3.9e-22 s below the exact instants: the point before 15.75 ns was 1.574999999999961e-08 s.
15.75 ns is a corner of the input clock's pulse sources (the start of a falling edge: t_clk = 2 ns
plus 27.5 periods), a breakpoint. The solver took the remaining 3.9e-22 s as a step of its own,
and since after a breakpoint a step may only double, the next 24 steps grew from 7.8e-22 s to
6.6e-15 s: 17 instants that 8 digits print as one. At the other 27 corners of the run the
accumulated time landed on the breakpoint itself. The co-simulation and the bridges were idle at
that instant (CKL low, no input of the logic changing), so no co-simulation event forced these
steps; rounding in the accumulated time against a source's breakpoint did.

**Fix.** read_wrdata (model/kniq/measure.py) keeps the last row of a repeated instant, refuses a
time that goes backwards and scale columns that differ, and the loop deck writes wrdata with
numdgt = 15 (instants 1e-22 s apart then print apart; the 4 GHz run of the new deck at tt has
none repeated). The bench prints `repeated_instants`, the rows that repeat the instant before them.
Tests in tests/test_measure.py.
