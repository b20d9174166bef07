# Bench duty: the line settles later at 40 % input

**What failed.** At 40 % input the first staircase window (0.7 ns after the operating point)
found no T4 edge within a period of T0's: T4P first switched at 1.2 ns, its delay settled by
about 1.5 ns, and the bench stopped ("T0 -> T4 rising: a gap of 406 ps exceeds the period").
At 50 % input the line had settled within two cycles.

**Cause.** Not studied: from the operating point (input static) the narrower high pulses take
several cycles to pass the cells. The line is also slower at 40 % input (T0P -> T4P rising 144,
falling 136 ps at 0.26 V, band 3, against about 125 ps at 50 %).

**Fix.** The first window opens 1.5 ns after the start in every phase deck.
