# Shift DAC: the falling edge stops moving at the earlier end

**What failed.** kniq_sdac with shaped gate spans (commit ebbb4e3; bench act `--part nominal --dacs
shift`, 22 sampled codes, 20 periods a code, transistors) is near-linear from code 0 to about 96,
but above it the falling edge stops moving earlier while the rising edge goes on: from code 112 to
127 the falling edge moved 0.51 ps at tt (-19.26 to -19.77 ps) and 0.15 ps at ff (-12.42 to
-12.57 ps), the rising edge 5.19 and 3.94 ps. So the shift's steps fall at the top (126 -> 127:
0.251 ps at tt, 0.143 ps at ff, against 0.43 to 0.61 about the middle): step ratios 2.42 (tt) and
3.53 (ff) against the factor of 2 asked, and the high time grows there (+5.52 ps at tt, +7.67 ps
at ff at code 127).

**Cause.** bus_hi's switch. Its sink reaches OUT through the pmos_slvt switch (2 fins, gate gb at
VSS while G is high), whose source is OUT itself: with OUT at vdd/2 its drive is only about
0.35 V, and it, not the sink, set the current at the top codes. DC, OUT held at vdd/2, G high, tt
(operating points of the cell, scratch decks): 14.2 / 15.5 / 15.9 uA of net sink at codes 96 /
112 / 127 with the 2-fin switch, 17.4 / 27.5 / 36.0 uA with 6 fins; bench act's mismatch part at
tt (5 seeds) shows the same flat top on the 2-fin switch, its smallest bus_hi step 0.057 to 0.088
LSB at the top codes (step ratios 20 to 33 in current). bus_lo's nmos switch limits a little
(14.8 against 16.7 uA at code 127 with 6 fins). The gate spans had been chosen on DC currents of
the devices alone (no switch), so the top codes' current was never there.

**Fix.** Not landed in this change. Tried: bus_hi's switch at 6 fins (a wider pmos, more load on OUT at
every code alike), with the gate spans chosen again on currents taken through the switch. A
sampled run of the 6-fin switch alone with the same spans (docs/attempts/sdac-hi-switch-6-fins.patch;
bench act `--part nominal --dacs shift --sdac-cell` on that cell, 22 codes, 20 periods,
transistors, commit 825bd52's tree): at tt the shift +31.36 / -33.26 ps, steps 0.445 to 0.669 ps
(ratio 1.50, within the factor of 2), DNL -0.13 to +0.32, monotonic, but the falling edge now moves
more than the rising edge (+-37 against +26 / -29 ps), the high time's span 20.62 ps (+9.03 at code
0, -11.59 at 127); at ff +24.30 / -36.67 ps and not monotonic: from code 126 to 127 the falling
edge steps 1.77 ps later (the shift -0.745 ps), the high time's span 28.79 ps (+18.06 at code 0).
The trim on the tt table (scripts/trim_time.py, chop +-7.3 ps, 200 plants, model): 197 and 196
settled, 0 saturated, 3 and 4 neither, against 200 and 198 on the landed cell. So the switch was
the limit, but the spans and bus_hi's fins were chosen for the limited current: with 6 fins they
want choosing again (bus_hi weaker, its top code's sink smaller at ff), which was not done.
