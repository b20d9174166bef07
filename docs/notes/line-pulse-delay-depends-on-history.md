# Line bench: one pulse's delay is not the running line's

**What failed.** The lock voltage that the line bench's secant search found from one input pulse
(band 2, tt_0.70V_25C: 125.0 ps at 0.279 V) gave 119.0 ps in the 4 GHz run with a continuous
input, 6 ps short of half a period; and the line's delay from one pulse changed by 3.6 ps (band 3,
VCTRL 0.39 V, tt) when the pulse was widened from 157 to 287 ps.

**Cause.** The starved cells remember their last edges: the internal nodes between the starving
devices and the inputs (head_a, foot_a and their twins) recover slowly after an edge, so an edge's
delay depends on how long ago the one before it passed. One pulse from a static line is not a line
running at its own rate.

**Fix.** The bench's 4 GHz lock voltage and local gain (vlock_4g_v, kdl_4g_ps_per_v) are found on
a running line (a continuous 4 GHz input from the operating point, the delay averaged over 4
cycles after 2); the 4 GHz run with every tap's real load starts there and lands within 0.3 ps of
half a period (125.25 ps, tt). The range figures keep the method of the first line bench (one
pulse from a static line, rising and falling delays averaged, a pulse of 0.75 x the expected
delay + 100 ps), so that they compare with it; the 2 GHz lock voltage and gain use one pulse too
(a running line at 2 GHz costs twice the time). The pulse width is a fixed function of the
expected delay, so the figures repeat.
