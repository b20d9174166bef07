# Shift DAC: switches gated by G passed the "later" currents only over part of the swing

**What failed.** The first kniq_sdac (bus_lo joined to OUT by a pmos switch with gate G, bus_hi by
an nmos switch with gate G) moved the edges later by only +9.5 ps (rising) and +15.1 ps (falling)
at code 0, against -19.7 / -25.2 ps earlier at code 127; the rising edge alone was not monotonic
(9.53 ps later at code 0, 10.20 ps at code 16), and the high time changed by 11.1 ps across the
codes (+5.6 ps at 0, -5.5 ps at 127) (bench act, tt_0.70V_25C, transistors, a scratch state before
commit 5923200, which differs in these switches and in kniq_ddac's degeneration).

**Cause.** The "later" currents are a sink while the phase is low (passed by the pmos switch only
while OUT is above its threshold, about 0.2 V) and a source while it is high (passed by the nmos
switch only while OUT is below about VDD less a threshold): as the code grew them, the switch
limited them, and the rising edge's sink lost ground at the lowest codes.

**Fix.** A local inverter gives gb = not G; bus_lo is joined by an nmos switch with gate gb and
bus_hi by a pmos switch with gate gb, so each switch passes its bus's "later" current at every
level and its "earlier" current over the half of the swing where the edge crosses (two more
transistors, 36 in all). Figures after the fix: design note "Trim actuators: a duty DAC and a
shift DAC a phase".
