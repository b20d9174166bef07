# Trim DACs: an undegenerated pair's convex current

**What failed.** With the pair undegenerated (design note "Trim DACs: a bias that tracks the tap
stage"), scratch decks of bench act's chain (commit 13aaffa's netlist with the cell under study,
transistors, 12 to 14-period holds) showed two faults of the 8-bit duty DAC:
- pmos_sram 6 fins and nmos_sram 6 fins of l=40n, pmos divider 0.9, nmos divider 0.7, 1.0 fF on the
  input: the phase stopped at code 255 at ss_0.665V_100C and at ff_0.735V_0C (the input's low level
  0.35 V at ss, 0.58 V at ff). The source then carried +29.0 / +47.3 / +79.0 uA at ss / tt / ff
  (DC, the input held at vdd/2), where code 192 carried +10.6 / +14.1 / +23.1 uA.
- pmos 3 fins, nmos 4 fins, 1.5 fF: at ff the high time moved +41.7 ps at code 240 and +71.7 ps at
  255 (2 ps a code; the input's low level 0.21 then 0.29 V), and -30.3 ps at 16 and -46.5 ps at 0
  (1 ps a code).

**Cause.** An undegenerated device's current rises about as the square of its gate's distance
above threshold, and the ladder moves the gate linearly with the code: the current, and the steps,
are largest at the ends. Near the ends at ff the input's static level also nears the buffer's
threshold, where each microampere moves an edge further.

**Fix.** A ninth bit (one more driver, 20 transistors), which halves every step; the pmos divider at
0.875 and 3 fins, so that ff reaches its range with the input's low level at 0.25 V (scratch run:
+52.5 ps at code 511, +41.8 ps at 496). Bench act samples a one-code step at each end.
