# Bench quad on the per-phase trim: the first trim points read the DACs too strong and too fast

**What failed.** In the run of benches/ppbench.py at commit 44a5e09 (bench quad, tt_0.70V_25C,
seeds 1 to 4, four sessions side by side; transistors; stopped by hand after the first code
points, the waves kept for this note) the first move from the middle codes to the codes where
TrimPP settled on the first plant fell far short of what that plant predicted, and it had not
settled when its window began:

- the high times moved by about a quarter of the plant's move: seed 2's PH90 from 118.9 to about
  120.1 ps and PH180 from 115.9 to 118.5 ps, where the first plant aimed at about half a period
  less the slices' in-state offsets (every phase some 5 to 9 ps short before the trim); seed 1's
  PH180 from 117.4 to 120.0 ps;
- the phases after the code change (seed 2, PH270 -> PH0, a move of -10.2 ps) had 54, 22, 8 and
  2.3 % of the move left at 1, 2, 3 and 4 ns: a time constant of about 1.05 ns, where the bench
  assumed the ladders' 0.6 ns, so a 10 ps move was measured from 3.2 ns after the change with
  about 0.4 ps still to come.

**Cause.** The plant's duty DAC table is two straight lines from the middle code to bench act's
two end figures (+53.87 / -35.50 ps at tt). The cell's steps about the middle code are several
times smaller than their mean (one-code steps 0.026 to 0.621 ps, datasheet "Trim actuators"), so a
move of some tens of codes from 256 is a fraction of the straight line's; bench act's every-code
table of kniq_ddac was never written (its run folder is not kept). And the bench's scales of the
tables, solved a phase from the move between two points, were clipped to 0.25 to 4: a quarter
or less was refused and the old scale (1) kept, so the second plant would have repeated the first
one's error. The edges' time constant is the buffer input's settling through the DAC's gate
dividers and the tap stage, not the ladder alone.

**Fix (commit 2dd11d3).** The scales are taken from 0.05 to 10 of the tables; the settling after a
code change is DAC_TAU_S = 1.1 ns times ln(largest predicted edge move / 0.05 ps), 0.75 to 6 ns;
up to four code points after the pre-trim one. Each further point rebuilds the plant from the
last two points (the secant of the tables' scale), so the table's shape matters only for the
distance between points. A table of kniq_ddac at every code from bench act would make the first
point land closer and save a point (about 7 ns of transient a job); not run.
