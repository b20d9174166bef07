# Line bench: the range was measured over a fixed window, not the pump's

**What failed.** benches/line.sp took the ends of each band from fixed parameters, 0.20 and
0.45 V (the least window that the pump must give). The range rows are defined at the two ends of
the pump's control-voltage window at the same corner, where up and down currents still match within
10 %, and benches/pump.sp gives a much wider window: 0.123 to 0.517 V at tt_0.70V_25C, 0.144 to
0.469 V at ss_0.665V_100C, 0.121 to 0.553 V at ff_0.735V_0C. The line's figures therefore described
a window that no pump has, and would not follow a change of the pump.

**Cause.** Benches share no results, so the line bench cannot read the pump bench's figures, and a
copy of them as parameters goes stale.

**Fix.** The line deck finds the window itself, by the pump bench's own search: six kniq_cp (codes
8, 0 and 15, each sourcing and sinking) on their own kniq_bias, one .dc sweep of VCTRL, the
narrowest range around VMID where the currents match within 10 %. The pumps stand in place of the
line (`.if` / `.else` on a parameter `find_win`, see line-window-search-op-fails.md); after the
sweep, `alterparam find_win = 0` and `reset` bring in the line alone, so the line's transients run
as fast as before (a two-band scratch run: 38.7 s against 37.2 s with the fixed window, the
difference being the sweep). The deck prints the window it used (vwin_lo_v, vwin_hi_v) and prints an
`Error:` line, which voids the run, when VMID lies outside a code's matched range or when any point
gives no edges (a line that stops switching at a window end): it never prints a frequency figure
computed from a missing delay.

Since the line runs at 0 and 100 C at every corner, the window is found at the temperature of each
run. The windows found, and the line's result over them (benches/line.sp, every point with both
edges found, bad_points = 0):

| Corner | Temp | Window | Range | Least overlap |
|---|---|---|---|---|
| tt_0.70V_25C | 0 C | 0.115 to 0.522 V | 0.94 to 7.67 GHz | 64.5 % |
| tt_0.70V_25C | 100 C | 0.148 to 0.503 V | 1.06 to 7.08 GHz | 55.6 % |
| ss_0.665V_100C | 0 C | 0.111 to 0.489 V | 0.61 to 5.95 GHz | 49.7 % |
| ss_0.665V_100C | 100 C | 0.144 to 0.469 V | 0.69 to 5.55 GHz | 38.0 % |
| ff_0.735V_0C | 0 C | 0.121 to 0.553 V | 1.49 to 9.80 GHz | 75.8 % |
| ff_0.735V_0C | 100 C | 0.154 to 0.535 V | 1.68 to 9.03 GHz | 68.8 % |

The line still switches at the window's low end at every corner and temperature: the cells' fixed
bias current keeps them running there (band 0 at tt, 0 C: 106 ps at 0.115 V), though the tuning
curve flattens below about 0.2 V.
